(DELAYFILE
 (SDFVERSION "3.0")
 (DESIGN "coupled")
 (VENDOR "urcouplingreduce")
 (PROGRAM "urcouplingreduce.sdf")
 (VERSION "0.1")
 (DIVIDER /)
 (VOLTAGE 1.2::1.2)
 (TEMPERATURE 25::25)
 (TIMESCALE 1ns)
 // case q2_gate_m2_60: crosstalk at the worst alignments (min: same direction, max:
 // opposite direction), added to the quiet delays OpenSTA computes
 (CELL
  (CELLTYPE "sg13g2_dfrbp_2")
  (INSTANCE u_vdrv)
  (DELAY
   (INCREMENT
    (IOPATH (posedge CLK) Q (-0.037477::0.040756) (-0.033555::0.029938))
   )
  )
 )
 (CELL
  (CELLTYPE "coupled")
  (INSTANCE)
  (DELAY
   (INCREMENT
    (INTERCONNECT u_vdrv/Q u_vrcv/GATE (-0.001268::0.001471) (-0.001216::0.000469))
   )
  )
 )
)
