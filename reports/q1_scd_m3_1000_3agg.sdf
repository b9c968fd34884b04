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
 // case q1_scd_m3_1000_3agg: crosstalk at the worst alignments (min: same direction, max:
 // opposite direction), added to the quiet delays OpenSTA computes
 (CELL
  (CELLTYPE "sg13g2_dfrbp_1")
  (INSTANCE u_vdrv)
  (DELAY
   (INCREMENT
    (IOPATH (posedge CLK) Q (-0.408551::0.529146) (-0.325495::0.417704))
   )
  )
 )
 (CELL
  (CELLTYPE "coupled")
  (INSTANCE)
  (DELAY
   (INCREMENT
    (INTERCONNECT u_vdrv/Q u_vrcv/SCD (-0.034225::-0.000395) (-0.040760::0.001744))
   )
  )
 )
)
