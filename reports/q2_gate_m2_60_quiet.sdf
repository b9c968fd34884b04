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
 // case q2_gate_m2_60: the quiet delays the kit measures (aggressors still), in place
 // of those OpenSTA computes
 (CELL
  (CELLTYPE "sg13g2_dfrbp_2")
  (INSTANCE u_vdrv)
  (DELAY
   (ABSOLUTE
    (IOPATH (posedge CLK) Q (0.293778::0.293778) (0.255782::0.255782))
   )
  )
 )
 (CELL
  (CELLTYPE "coupled")
  (INSTANCE)
  (DELAY
   (ABSOLUTE
    (INTERCONNECT u_vdrv/Q u_vrcv/GATE (0.002244::0.002244) (0.002216::0.002216))
   )
  )
 )
)
