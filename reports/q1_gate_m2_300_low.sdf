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
 // case q1_gate_m2_300_low: crosstalk at the worst alignments (min: same direction, max:
 // opposite direction), added to the quiet delays OpenSTA computes
 (CELL
  (CELLTYPE "sg13g2_dfrbp_1")
  (INSTANCE u_vdrv)
  (DELAY
   (INCREMENT
    (IOPATH (posedge CLK) Q (-0.014170::0.014988) (-0.011420::0.011210))
   )
  )
 )
 (CELL
  (CELLTYPE "coupled")
  (INSTANCE)
  (DELAY
   (INCREMENT
    (INTERCONNECT u_vdrv/Q u_vrcv/GATE (-0.000076::0.000170) (-0.000060::0.000162))
   )
  )
 )
)
