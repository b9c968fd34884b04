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
 // case q1_gaten_m3_600_3agg: crosstalk at the worst alignments (min: same direction, max:
 // opposite direction), added to the quiet delays OpenSTA computes
 (CELL
  (CELLTYPE "sg13g2_dfrbp_1")
  (INSTANCE u_vdrv)
  (DELAY
   (INCREMENT
    (IOPATH (posedge CLK) Q (-0.246838::0.314958) (-0.202956::0.250107))
   )
  )
 )
 (CELL
  (CELLTYPE "coupled")
  (INSTANCE)
  (DELAY
   (INCREMENT
    (INTERCONNECT u_vdrv/Q u_vrcv/GATE_N (-0.010667::0.000020) (-0.010552::0.000079))
   )
  )
 )
 (CELL
  (CELLTYPE "sg13g2_dllrq_1")
  (INSTANCE u_vrcv)
  (DELAY
   (INCREMENT
    (IOPATH (negedge GATE_N) Q () (-0.009482::0.000185))
   )
  )
 )
)
