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
 // case q2_clk_m3_400_3agg: the quiet delays the kit measures (aggressors still), in place
 // of those OpenSTA computes
 (CELL
  (CELLTYPE "sg13g2_dfrbp_2")
  (INSTANCE u_vdrv)
  (DELAY
   (ABSOLUTE
    (IOPATH (posedge CLK) Q (0.387307::0.387307) (0.328304::0.328304))
   )
  )
 )
 (CELL
  (CELLTYPE "coupled")
  (INSTANCE)
  (DELAY
   (ABSOLUTE
    (INTERCONNECT u_vdrv/Q u_vrcv/CLK (0.015459::0.015459) (0.015225::0.015225))
   )
  )
 )
 (CELL
  (CELLTYPE "sg13g2_dfrbp_1")
  (INSTANCE u_vrcv)
  (DELAY
   (ABSOLUTE
    (IOPATH (posedge CLK) Q (0.275364::0.275364) ())
   )
  )
 )
)
