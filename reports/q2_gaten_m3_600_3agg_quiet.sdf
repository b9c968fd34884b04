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
 // case q2_gaten_m3_600_3agg: the quiet delays the kit measures (aggressors still), in place
 // of those OpenSTA computes
 (CELL
  (CELLTYPE "sg13g2_dfrbp_2")
  (INSTANCE u_vdrv)
  (DELAY
   (ABSOLUTE
    (IOPATH (posedge CLK) Q (0.434136::0.434136) (0.364168::0.364168))
   )
  )
 )
 (CELL
  (CELLTYPE "coupled")
  (INSTANCE)
  (DELAY
   (ABSOLUTE
    (INTERCONNECT u_vdrv/Q u_vrcv/GATE_N (0.026927::0.026927) (0.026657::0.026657))
   )
  )
 )
 (CELL
  (CELLTYPE "sg13g2_dllrq_1")
  (INSTANCE u_vrcv)
  (DELAY
   (ABSOLUTE
    (IOPATH (negedge GATE_N) Q () (0.244571::0.244571))
   )
  )
 )
)
