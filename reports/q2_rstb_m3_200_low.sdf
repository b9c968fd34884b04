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
 // case q2_rstb_m3_200_low: crosstalk at the worst alignments (min: same direction, max:
 // opposite direction), added to the quiet delays OpenSTA computes
 (CELL
  (CELLTYPE "sg13g2_dfrbp_2")
  (INSTANCE u_vdrv)
  (DELAY
   (INCREMENT
    (IOPATH (posedge CLK) Q (-0.003458::0.003616) (-0.003035::0.002846))
   )
  )
 )
 (CELL
  (CELLTYPE "coupled")
  (INSTANCE)
  (DELAY
   (INCREMENT
    (INTERCONNECT u_vdrv/Q u_vrcv/RESET_B (-0.000080::0.000051) (-0.000066::0.000056))
   )
  )
 )
)
