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
 // case q1_clk_m2_1000: the quiet delays the kit measures (aggressors still), in place
 // of those OpenSTA computes
 (CELL
  (CELLTYPE "sg13g2_dfrbp_1")
  (INSTANCE u_vdrv)
  (DELAY
   (ABSOLUTE
    (IOPATH (posedge CLK) Q (0.663745::0.663745) (0.543241::0.543241))
   )
  )
 )
 (CELL
  (CELLTYPE "coupled")
  (INSTANCE)
  (DELAY
   (ABSOLUTE
    (INTERCONNECT u_vdrv/Q u_vrcv/CLK (0.054084::0.054084) (0.053721::0.053721))
   )
  )
 )
 (CELL
  (CELLTYPE "sg13g2_dfrbp_1")
  (INSTANCE u_vrcv)
  (DELAY
   (ABSOLUTE
    (IOPATH (posedge CLK) Q (0.369568::0.369568) ())
   )
  )
 )
)
