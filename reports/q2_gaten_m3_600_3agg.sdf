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
 // case q2_gaten_m3_600_3agg: crosstalk at the worst alignments (min: same direction, max:
 // opposite direction), added to the quiet delays OpenSTA computes
 (CELL
  (CELLTYPE "sg13g2_dfrbp_2")
  (INSTANCE u_vdrv)
  (DELAY
   (INCREMENT
    (IOPATH (posedge CLK) Q (-0.186791::0.286201) (-0.149542::0.215230))
   )
  )
 )
 (CELL
  (CELLTYPE "coupled")
  (INSTANCE)
  (DELAY
   (INCREMENT
    (INTERCONNECT u_vdrv/Q u_vrcv/GATE_N (-0.026512::-0.004086) (-0.025478::0.002196))
   )
  )
 )
 (CELL
  (CELLTYPE "sg13g2_dllrq_1")
  (INSTANCE u_vrcv)
  (DELAY
   (INCREMENT
    (IOPATH (negedge GATE_N) Q () (-0.017003::-0.001462))
   )
  )
 )
)
