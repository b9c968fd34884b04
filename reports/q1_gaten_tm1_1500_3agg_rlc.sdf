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
 // case q1_gaten_tm1_1500_3agg_rlc: crosstalk at the worst alignments (min: same direction, max:
 // opposite direction), added to the quiet delays OpenSTA computes
 (CELL
  (CELLTYPE "sg13g2_dfrbp_1")
  (INSTANCE u_vdrv)
  (DELAY
   (INCREMENT
    (IOPATH (posedge CLK) Q (-0.301860::0.346752) (-0.240591::0.255698))
   )
  )
 )
 (CELL
  (CELLTYPE "coupled")
  (INSTANCE)
  (DELAY
   (INCREMENT
    (INTERCONNECT u_vdrv/Q u_vrcv/GATE_N (-0.004671::0.000306) (-0.008033::0.002782))
   )
  )
 )
 (CELL
  (CELLTYPE "sg13g2_dllrq_1")
  (INSTANCE u_vrcv)
  (DELAY
   (INCREMENT
    (IOPATH (negedge GATE_N) Q () (-0.001367::0.006018))
   )
  )
 )
)
