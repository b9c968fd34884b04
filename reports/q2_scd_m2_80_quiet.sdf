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
 // case q2_scd_m2_80: the quiet delays the kit measures (aggressors still), in place
 // of those OpenSTA computes
 (CELL
  (CELLTYPE "sg13g2_dfrbp_2")
  (INSTANCE u_vdrv)
  (DELAY
   (ABSOLUTE
    (IOPATH (posedge CLK) Q (0.307377::0.307377) (0.266878::0.266878))
   )
  )
 )
 (CELL
  (CELLTYPE "coupled")
  (INSTANCE)
  (DELAY
   (ABSOLUTE
    (INTERCONNECT u_vdrv/Q u_vrcv/SCD (0.003332::0.003332) (0.003297::0.003297))
   )
  )
 )
)
