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
 // case q2_rstb_m2_1000: crosstalk at the worst alignments (min: same direction, max:
 // opposite direction), added to the quiet delays OpenSTA computes
 (CELL
  (CELLTYPE "sg13g2_dfrbp_2")
  (INSTANCE u_vdrv)
  (DELAY
   (INCREMENT
    (IOPATH (posedge CLK) Q (-0.142841::-0.004973) (-0.116196::0.129104))
   )
  )
 )
 (CELL
  (CELLTYPE "coupled")
  (INSTANCE)
  (DELAY
   (INCREMENT
    (INTERCONNECT u_vdrv/Q u_vrcv/RESET_B (-0.021432::0.240907) (-0.021363::0.030020))
   )
  )
 )
)
