# Whole timed paths: OpenSTA with the kit's SDF against ngspice

Launch clock -> victim driver CLK -> Q -> receiver pin (and on through the receiving flop or latch to its Q where the pin clocks it).  OpenSTA 3.1 reads the shipped Liberty, the case's Verilog, SDC and SPEF, then the kit's SDF (INCREMENT IOPATH on the victim driver, INTERCONNECT on the wire; min = worst same-direction, max = worst opposite-direction crosstalk of the reduced model) with no Warning or Error line.  ngspice: the independent simulation's whole-path runs at transistor level (full net), quiet and at the model's worst skews.  Errors relative to ngspice; gate 10%.

| case | path | quiet OpenSTA / ngspice | min OpenSTA / ngspice | max OpenSTA / ngspice | errors quiet, min, max | ok |
|---|---|---|---|---|---|---|
| spine_rc | u_vrcv/CLK rise | 590.7 / 574.3 | 227.1 / 212.0 | 1148.2 / 1131.7 | +2.9%, +7.1%, +1.4% | yes |
| spine_rc | u_vrcv/CLK fall | 505.1 / 481.3 | 213.5 / 190.9 | 940.0 / 916.2 | +4.9%, +11.8%, +2.6% | **NO** |
| spine_rc | u_vrcv/Q rise (victim rise) | 929.1 / 913.1 | 472.0 / 457.6 | 1486.6 / 1470.5 | +1.8%, +3.1%, +1.1% | yes |
| q1_gaten_m2_50 | u_vrcv/GATE_N rise | 272.6 / 263.4 | 239.6 / 231.8 | 310.6 / 301.6 | +3.5%, +3.4%, +3.0% | yes |
| q1_gaten_m2_50 | u_vrcv/GATE_N fall | 249.1 / 235.6 | 220.3 / 208.5 | 276.9 / 263.3 | +5.8%, +5.7%, +5.1% | yes |
| q1_gaten_m2_50 | u_vrcv/Q fall (victim fall) | 436.8 / 424.4 | 406.9 / 397.3 | 465.0 / 452.7 | +2.9%, +2.4%, +2.7% | yes |
| q1_scd_m3_1000_3agg | u_vrcv/SCD rise | 700.4 / 685.9 | 256.4 / 243.1 | 1229.1 / 1214.6 | +2.1%, +5.5%, +1.2% | yes |
| q1_scd_m3_1000_3agg | u_vrcv/SCD fall | 593.7 / 572.3 | 226.5 / 206.1 | 1013.1 / 991.7 | +3.7%, +9.9%, +2.2% | yes |
| q1_gate_m2_300_low | u_vrcv/GATE rise | 307.8 / 300.1 | 292.5 / 285.9 | 322.9 / 315.3 | +2.5%, +2.3%, +2.4% | yes |
| q1_gate_m2_300_low | u_vrcv/GATE fall | 278.7 / 264.8 | 265.2 / 253.4 | 290.1 / 276.2 | +5.2%, +4.7%, +5.0% | yes |
| q1_rstb_m3_250 | u_vrcv/RESET_B rise | 420.4 / 403.0 | 222.6 / 210.7 | 674.8 / 657.3 | +4.3%, +5.6%, +2.7% | yes |
| q1_rstb_m3_250 | u_vrcv/RESET_B fall | 366.3 / 346.7 | 208.2 / 189.7 | 558.3 / 538.7 | +5.6%, +9.7%, +3.6% | yes |
| q1_clk_m2_1000 | u_vrcv/CLK rise | 735.4 / 717.8 | 296.9 / 280.7 | 1301.3 / 1283.8 | +2.4%, +5.8%, +1.4% | yes |
| q1_clk_m2_1000 | u_vrcv/CLK fall | 621.4 / 596.9 | 259.2 / 236.1 | 1061.8 / 1037.2 | +4.1%, +9.8%, +2.4% | yes |
| q1_clk_m2_1000 | u_vrcv/Q rise (victim rise) | 1103.6 / 1087.3 | 628.4 / 613.7 | 1669.5 / 1653.2 | +1.5%, +2.4%, +1.0% | yes |
| q1_gaten_m3_600_3agg | u_vrcv/GATE_N rise | 513.8 / 502.5 | 254.9 / 245.0 | 828.8 / 817.5 | +2.3%, +4.1%, +1.4% | yes |
| q1_gaten_m3_600_3agg | u_vrcv/GATE_N fall | 444.0 / 425.8 | 228.8 / 212.3 | 694.2 / 676.0 | +4.3%, +7.8%, +2.7% | yes |
| q1_gaten_m3_600_3agg | u_vrcv/Q fall (victim fall) | 710.3 / 691.6 | 485.0 / 468.6 | 960.7 / 942.0 | +2.7%, +3.5%, +2.0% | yes |
| q1_scd_m2_150 | u_vrcv/SCD rise | 295.9 / 287.3 | 240.7 / 233.3 | 360.8 / 352.2 | +3.0%, +3.2%, +2.4% | yes |
| q1_scd_m2_150 | u_vrcv/SCD fall | 269.2 / 254.4 | 223.3 / 209.4 | 316.8 / 302.1 | +5.8%, +6.6%, +4.9% | yes |
| q2_gaten_m3_600_3agg | u_vrcv/GATE_N rise | 475.6 / 461.1 | 261.6 / 247.7 | 757.7 / 743.2 | +3.2%, +5.6%, +2.0% | yes |
| q2_gaten_m3_600_3agg | u_vrcv/GATE_N fall | 413.9 / 390.8 | 238.0 / 215.6 | 631.4 / 608.2 | +5.9%, +10.4%, +3.8% | **NO** |
| q2_gaten_m3_600_3agg | u_vrcv/Q fall (victim fall) | 656.9 / 635.3 | 463.7 / 443.2 | 872.9 / 851.2 | +3.4%, +4.6%, +2.5% | yes |
| q2_scd_m2_80 | u_vrcv/SCD rise | 325.4 / 310.7 | 264.6 / 250.5 | 395.6 / 380.8 | +4.7%, +5.7%, +3.9% | yes |
| q2_scd_m2_80 | u_vrcv/SCD fall | 289.3 / 270.1 | 232.3 / 213.6 | 339.4 / 320.3 | +7.1%, +8.8%, +6.0% | yes |
| q2_gate_m3_1200 | u_vrcv/GATE rise | 575.6 / 555.9 | 334.1 / 315.0 | 927.3 / 907.6 | +3.5%, +6.1%, +2.2% | yes |
| q2_gate_m3_1200 | u_vrcv/GATE fall | 495.2 / 466.8 | 291.3 / 264.2 | 746.0 / 717.5 | +6.1%, +10.3%, +4.0% | **NO** |
| q2_clk_m2_300_3agg | u_vrcv/CLK rise | 356.2 / 345.3 | 285.7 / 275.5 | 442.3 / 431.3 | +3.2%, +3.7%, +2.5% | yes |
| q2_clk_m2_300_3agg | u_vrcv/CLK fall | 316.8 / 298.4 | 255.9 / 238.2 | 379.9 / 361.5 | +6.2%, +7.4%, +5.1% | yes |
| q2_clk_m2_300_3agg | u_vrcv/Q rise (victim rise) | 604.0 / 592.7 | 530.2 / 519.9 | 689.3 / 677.9 | +1.9%, +2.0%, +1.7% | yes |
| q2_rstb_m3_200_low | u_vrcv/RESET_B rise | 311.1 / 292.0 | 305.0 / 288.5 | 314.7 / 295.7 | +6.5%, +5.7%, +6.4% | yes |
| q2_rstb_m3_200_low | u_vrcv/RESET_B fall | 274.3 / 255.2 | 270.6 / 252.1 | 277.2 / 258.1 | +7.5%, +7.3%, +7.4% | yes |
| q2_clk_m3_400_3agg | u_vrcv/CLK rise | 419.8 / 402.7 | 276.7 / 260.4 | 617.2 / 600.2 | +4.2%, +6.2%, +2.8% | yes |
| q2_clk_m3_400_3agg | u_vrcv/CLK fall | 368.4 / 343.5 | 239.8 / 215.6 | 520.2 / 495.4 | +7.2%, +11.2%, +5.0% | **NO** |
| q2_clk_m3_400_3agg | u_vrcv/Q rise (victim rise) | 693.9 / 678.0 | 531.0 / 516.0 | 891.5 / 875.6 | +2.3%, +2.9%, +1.8% | yes |
| q2_rstb_m2_1000 | u_vrcv/RESET_B rise | 512.8 / 493.3 | 345.8 / 329.0 | 748.7 / 729.2 | +4.0%, +5.1%, +2.7% | yes |
| q2_rstb_m2_1000 | u_vrcv/RESET_B fall | 442.9 / 417.3 | 304.6 / 279.7 | 602.0 / 576.4 | +6.1%, +8.9%, +4.4% | yes |
| q2_gate_m2_60 | u_vrcv/GATE rise | 311.9 / 296.0 | 272.7 / 257.3 | 354.1 / 338.2 | +5.4%, +6.0%, +4.7% | yes |
| q2_gate_m2_60 | u_vrcv/GATE fall | 276.4 / 257.9 | 240.5 / 223.3 | 306.8 / 288.3 | +7.2%, +7.7%, +6.4% | yes |
| q2_clk_tm2_2000_rlc | u_vrcv/CLK rise | 669.0 / 654.0 | 419.7 / 405.5 | 976.6 / 961.6 | +2.3%, +3.5%, +1.6% | yes |
| q2_clk_tm2_2000_rlc | u_vrcv/CLK fall | 566.6 / 544.2 | 356.9 / 335.0 | 785.5 / 763.0 | +4.1%, +6.5%, +2.9% | yes |
| q2_clk_tm2_2000_rlc | u_vrcv/Q rise (victim rise) | 1017.0 / 998.1 | 755.6 / 737.6 | 1328.8 / 1309.9 | +1.9%, +2.4%, +1.4% | yes |
| q1_gaten_tm1_1500_3agg_rlc | u_vrcv/GATE_N rise | 776.7 / 765.9 | 468.8 / 459.3 | 1123.7 / 1113.0 | +1.4%, +2.1%, +1.0% | yes |
| q1_gaten_tm1_1500_3agg_rlc | u_vrcv/GATE_N fall | 652.7 / 635.1 | 402.4 / 386.5 | 911.2 / 893.6 | +2.8%, +4.1%, +2.0% | yes |
| q1_gaten_tm1_1500_3agg_rlc | u_vrcv/Q fall (victim fall) | 972.5 / 951.6 | 720.4 / 701.6 | 1237.0 / 1216.1 | +2.2%, +2.7%, +1.7% | yes |
| q2_scd_tm2_2500_rlc | u_vrcv/SCD rise | 778.4 / 760.3 | 463.7 / 446.1 | 1166.6 / 1148.4 | +2.4%, +3.9%, +1.6% | yes |
| q2_scd_tm2_2500_rlc | u_vrcv/SCD fall | 653.8 / 629.3 | 388.0 / 364.1 | 930.7 / 906.0 | +3.9%, +6.6%, +2.7% | yes |

Slack change at the receiver pin's checks (OpenSTA, with the SDF against without; a negative change is lost slack):

| case | receiver pin | check, edge: quiet slack -> with crosstalk (change) |
|---|---|---|
| q1_scd_m3_1000_3agg | u_vrcv/SCD | hold fall: 855.1 -> 488.8 ps (-366.3); hold rise: 1004.2 -> 561.4 ps (-442.8); setup fall: 9083.9 -> 8664.5 ps (-419.4); setup rise: 8963.1 -> 8434.3 ps (-528.8) |
| q1_gate_m2_300_low | u_vrcv/GATE | hold fall: 350.6 -> 339.1 ps (-11.5); hold rise: 369.2 -> 354.9 ps (-14.2); setup fall: 9598.0 -> 9586.7 ps (-11.4); setup rise: 9596.5 -> 9581.3 ps (-15.2) |
| q1_rstb_m3_250 | u_vrcv/RESET_B | recovery rise: 9390.4 -> 9136.0 ps (-254.3); removal rise: 584.2 -> 392.0 ps (-192.3) |
| q1_scd_m2_150 | u_vrcv/SCD | hold fall: 404.3 -> 359.3 ps (-45.0); hold rise: 434.6 -> 380.6 ps (-54.0); setup fall: 9535.8 -> 9488.1 ps (-47.6); setup rise: 9536.2 -> 9471.2 ps (-64.9) |
| q2_scd_m2_80 | u_vrcv/SCD | hold fall: 419.3 -> 362.8 ps (-56.5); hold rise: 455.5 -> 395.3 ps (-60.2); setup fall: 9521.5 -> 9471.3 ps (-50.1); setup rise: 9516.4 -> 9446.2 ps (-70.2) |
| q2_gate_m3_1200 | u_vrcv/GATE | hold fall: 631.8 -> 429.2 ps (-202.6); hold rise: 712.5 -> 471.6 ps (-240.9); setup fall: 9315.0 -> 9064.2 ps (-250.8); setup rise: 9247.2 -> 8895.5 ps (-351.7) |
| q2_rstb_m3_200_low | u_vrcv/RESET_B | recovery rise: 9567.6 -> 9563.9 ps (-3.7); removal rise: 412.7 -> 409.2 ps (-3.5) |
| q2_rstb_m2_1000 | u_vrcv/RESET_B | recovery rise: 9284.4 -> 9048.4 ps (-235.9); removal rise: 694.1 -> 529.9 ps (-164.3) |
| q2_gate_m2_60 | u_vrcv/GATE | hold fall: 336.1 -> 301.3 ps (-34.8); hold rise: 357.2 -> 318.5 ps (-38.7); setup fall: 9614.6 -> 9584.2 ps (-30.4); setup rise: 9610.7 -> 9568.4 ps (-42.2) |
| q2_scd_tm2_2500_rlc | u_vrcv/SCD | hold fall: 925.0 -> 659.6 ps (-265.3); hold rise: 1095.9 -> 781.8 ps (-314.2); setup fall: 9014.6 -> 8737.6 ps (-276.9); setup rise: 8871.6 -> 8483.4 ps (-388.2) |

With the kit's quiet delays in place of OpenSTA's (the ABSOLUTE SDF, then the crosstalk SDF on top) every arrival is within 0.11% of ngspice (q1_rstb_m3_250, u_vrcv/RESET_B fall min arrival): the errors above are OpenSTA's own quiet delay calculation with the shipped Liberty.

SDF entries as OpenSTA annotates them against the ngspice runs: largest error 0.31 ps (q2_clk_m3_400_3agg, SDF IOPATH fall max); gate 1% or 0.5 ps.
