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
 // case q2_clk_m2_300_3agg: the quiet delays the kit measures (aggressors still), in place
 // of those OpenSTA computes
 (CELL
  (CELLTYPE "sg13g2_dfrbp_2")
  (INSTANCE u_vdrv)
  (DELAY
   (ABSOLUTE
    (IOPATH (posedge CLK) Q (0.336704::0.336704) (0.289956::0.289956))
   )
  )
 )
 (CELL
  (CELLTYPE "coupled")
  (INSTANCE)
  (DELAY
   (ABSOLUTE
    (INTERCONNECT u_vdrv/Q u_vrcv/CLK (0.008606::0.008606) (0.008530::0.008530))
   )
  )
 )
 (CELL
  (CELLTYPE "sg13g2_dfrbp_1")
  (INSTANCE u_vrcv)
  (DELAY
   (ABSOLUTE
    (IOPATH (posedge CLK) Q (0.247531::0.247531) ())
   )
  )
 )
)
