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
 // case q1_scd_m3_1000_3agg: the quiet delays the kit measures (aggressors still), in place
 // of those OpenSTA computes
 (CELL
  (CELLTYPE "sg13g2_dfrbp_1")
  (INSTANCE u_vdrv)
  (DELAY
   (ABSOLUTE
    (IOPATH (posedge CLK) Q (0.639751::0.639751) (0.526562::0.526562))
   )
  )
 )
 (CELL
  (CELLTYPE "coupled")
  (INSTANCE)
  (DELAY
   (ABSOLUTE
    (INTERCONNECT u_vdrv/Q u_vrcv/SCD (0.046160::0.046160) (0.045776::0.045776))
   )
  )
 )
)
