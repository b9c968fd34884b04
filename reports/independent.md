# The kit's playback against an independent simulation path

Written by scripts/independent_check.py.  Independent path: urcouplingreduce/independent.py (its own SPEF reader, deck decks/independent.sp, ngspice runner, ASCII raw reader and measurements; .tran step 2 ps against the kit's 5 ps).  Quiet state: aggressor outputs held low.  Both place the aggressors from a calibration run (victim still), so they compare at the same physical alignment; 'exact' is the independent path after 3 more rounds moving each aggressor driver pin onto its nominal skew.  Kit: the full net, skew 0 and its worst skews (its own search).

Runs: 170 independent ngspice runs, 2054 CPU-s (709 s wall on 3 workers); the kit's runs: 2 s wall (finished runs in WORK/kit are reused).

## Agreement by figure class (kit minus independent, calibrated placement)

| class | figures | worst abs | worst rel | gate | fails |
|---|---|---|---|---|---|
| delay | 30 | 0.105 ps (spine_rc fall same delay) | 0.03% | independent simulation, time figures: 0.2% or 0.5 ps | 0 |
| wire_delay | 30 | 0.099 ps (spine_rc fall same wire_delay) | 4.04% | independent simulation, wire delay: 0.3 ps | 0 |
| slew | 30 | 0.315 ps (q2_gate_m2_60 rise same slew) | 1.08% | independent simulation, time figures: 0.2% or 0.5 ps | 0 |
| clk_to_q | 30 | 0.082 ps (spine_rc rise same clk_to_q) | 0.03% | independent simulation, time figures: 0.2% or 0.5 ps | 0 |
| delta | 20 | 0.166 ps (spine_rc fall same delta) | 0.69% | independent simulation, time figures: 0.2% or 0.5 ps | 0 |
| peak | 10 | 2.472 mV (q2_scd_m2_80 glitch_high peak) | 0.66% | independent simulation, glitch peak: 1.0% or 1 mV | 0 |
| width | 10 | 0.424 ps (q2_scd_m2_80 glitch_high width) | 0.74% | independent simulation, time figures: 0.2% or 0.5 ps | 0 |
| aggressor_delay | 22 | 0.079 ps (q2_gate_m2_60 aggressor_delay agg2_fall) | 0.17% | independent simulation, time figures: 0.2% or 0.5 ps | 0 |
| worst delay | 20 | 0.137 ps (spine_rc worst fall same delay) | 0.07% | independent simulation, time figures: 0.2% or 0.5 ps | 0 |
| worst wire_delay | 20 | 0.240 ps (q2_gate_m2_60 worst rise opposite wire_delay) | 7.69% | independent simulation, wire delay: 0.3 ps | 0 |
| worst slew | 20 | 0.164 ps (q2_gate_m2_60 worst rise opposite slew) | 0.22% | independent simulation, time figures: 0.2% or 0.5 ps | 0 |
| worst clk_to_q | 20 | 0.148 ps (q2_gate_m2_60 worst rise opposite clk_to_q) | 0.07% | independent simulation, time figures: 0.2% or 0.5 ps | 0 |
| worst delta | 20 | 0.105 ps (q2_gate_m2_60 worst fall same delta) | 0.71% | independent simulation, time figures: 0.2% or 0.5 ps | 0 |
| worst peak | 10 | 0.750 mV (q2_gate_m2_60 worst glitch_high peak) | 0.59% | independent simulation, glitch peak: 1.0% or 1 mV | 0 |
| worst width | 10 | 0.245 ps (q2_rstb_m3_200_low worst glitch_low width) | 0.71% | independent simulation, time figures: 0.2% or 0.5 ps | 0 |

## Aggressor placement (driver-pin crossing minus its aim, largest |error|)

| case | kit | independent, calibrated | kit - independent | independent, exact |
|---|---|---|---|---|
| spine_rc | 15.67 ps | 15.64 ps | 0.069 ps | 0.175 ps |
| q1_gaten_m3_600_3agg | 11.22 ps | 11.21 ps | 0.051 ps | 0.012 ps |
| q2_scd_m2_80 | 13.81 ps | 13.82 ps | 0.103 ps | 0.014 ps |
| q2_gate_m2_60 | 5.68 ps | 5.71 ps | 0.045 ps | 0.006 ps |
| q2_rstb_m3_200_low | 1.17 ps | 1.15 ps | 0.045 ps | 0.009 ps |

## Disagreements over 0.5 ps / 0.5 mV (calibrated placement)

- q2_scd_m2_80 glitch_low peak: kit 284.756 mV, independent 286.640 mV (-1.884 mV); the independent run again at the kit's 5 ps step: 284.847 mV (kit minus that -0.091 mV)
- q2_scd_m2_80 glitch_high peak: kit -409.879 mV, independent -412.351 mV (+2.472 mV); the independent run again at the kit's 5 ps step: -409.914 mV (kit minus that +0.035 mV)
- q2_scd_m2_80 worst glitch_high peak: kit -414.600 mV, independent -415.100 mV (+0.500 mV); the independent run again at the kit's 5 ps step: -414.608 mV (kit minus that +0.008 mV)
- q2_gate_m2_60 glitch_high peak: kit -314.038 mV, independent -314.676 mV (+0.638 mV); the independent run again at the kit's 5 ps step: -314.044 mV (kit minus that +0.006 mV)
- q2_gate_m2_60 worst glitch_low peak: kit 219.793 mV, independent 220.350 mV (-0.557 mV); the independent run again at the kit's 5 ps step: 219.809 mV (kit minus that -0.016 mV)
- q2_gate_m2_60 worst glitch_high peak: kit -314.259 mV, independent -315.009 mV (+0.750 mV); the independent run again at the kit's 5 ps step: -314.253 mV (kit minus that -0.006 mV)

## The kit's figures against exact placement (differences over 0.5 ps / 0.5 mV)

The kit calls its points skew 0 (or its worst skews) where its aggressor driver pins actually cross as the placement table shows; played exactly there:

| case | figure | kit | independent, exact | exact - kit |
|---|---|---|---|---|
| q2_scd_m2_80 | fall opposite slew | 112.506 | 71.502 | -41.004 ps |
| spine_rc | fall same clk_to_q | 422.344 | 431.709 | +9.364 ps |
| spine_rc | fall same delta | -52.708 | -43.736 | +8.972 ps |
| spine_rc | rise same clk_to_q | 511.795 | 520.734 | +8.939 ps |
| spine_rc | fall same delay | 428.691 | 437.601 | +8.910 ps |
| spine_rc | rise same delta | -55.967 | -47.631 | +8.336 ps |
| spine_rc | rise same delay | 518.372 | 526.689 | +8.317 ps |
| spine_rc | fall same slew | 163.323 | 170.463 | +7.140 ps |
| spine_rc | rise same slew | 208.089 | 213.695 | +5.606 ps |
| q1_gaten_m3_600_3agg | fall same delta | -45.646 | -40.816 | +4.830 ps |
| q1_gaten_m3_600_3agg | fall same delay | 380.238 | 385.006 | +4.768 ps |
| q1_gaten_m3_600_3agg | rise same delta | -51.746 | -47.133 | +4.613 ps |
| q1_gaten_m3_600_3agg | rise same delay | 450.732 | 455.324 | +4.592 ps |
| q1_gaten_m3_600_3agg | fall same slew | 132.536 | 137.086 | +4.551 ps |
| q2_scd_m2_80 | rise same delta | -19.519 | -15.072 | +4.447 ps |
| q1_gaten_m3_600_3agg | fall same clk_to_q | 373.854 | 378.300 | +4.446 ps |
| q2_scd_m2_80 | rise same delay | 291.158 | 295.577 | +4.419 ps |
| q2_scd_m2_80 | rise same clk_to_q | 289.786 | 294.152 | +4.366 ps |
| q1_gaten_m3_600_3agg | rise same clk_to_q | 444.781 | 449.125 | +4.345 ps |
| q2_scd_m2_80 | fall same delta | -17.665 | -13.504 | +4.161 ps |
| q2_scd_m2_80 | fall same delay | 252.461 | 256.555 | +4.094 ps |
| spine_rc | worst rise same slew | 131.090 | 127.058 | -4.032 ps |
| q1_gaten_m3_600_3agg | rise same slew | 172.041 | 175.989 | +3.948 ps |
| q2_scd_m2_80 | fall same clk_to_q | 251.155 | 255.094 | +3.939 ps |
| spine_rc | worst fall same slew | 96.756 | 92.962 | -3.794 ps |
| q1_gaten_m3_600_3agg | worst rise opposite slew | 444.905 | 441.598 | -3.307 ps |
| q2_scd_m2_80 | worst fall opposite slew | 118.218 | 114.944 | -3.275 ps |
| q2_scd_m2_80 | worst fall same slew | 72.198 | 69.352 | -2.846 ps |
| q2_scd_m2_80 | worst rise same slew | 79.648 | 76.835 | -2.813 ps |
| q1_gaten_m3_600_3agg | fall opposite slew | 334.105 | 331.519 | -2.585 ps |
| spine_rc | worst fall opposite clk_to_q | 897.531 | 894.957 | -2.574 ps |
| spine_rc | worst fall opposite delay | 916.266 | 913.702 | -2.565 ps |
| spine_rc | worst fall opposite delta | 434.868 | 432.365 | -2.503 ps |
| spine_rc | worst fall opposite slew | 846.186 | 843.691 | -2.495 ps |
| spine_rc | worst rise opposite clk_to_q | 1112.870 | 1110.711 | -2.158 ps |
| spine_rc | worst rise opposite delay | 1131.781 | 1129.623 | -2.158 ps |
| spine_rc | worst rise opposite slew | 1112.231 | 1110.085 | -2.146 ps |
| spine_rc | worst rise opposite delta | 557.442 | 555.303 | -2.139 ps |
| q2_gate_m2_60 | worst fall opposite slew | 78.881 | 76.748 | -2.133 ps |
| q2_gate_m2_60 | fall opposite slew | 78.881 | 76.748 | -2.133 ps |
| q2_gate_m2_60 | fall same delta | -11.574 | -9.543 | +2.030 ps |
| q2_gate_m2_60 | rise same delta | -12.372 | -10.396 | +1.975 ps |
| q2_gate_m2_60 | fall same delay | 246.370 | 248.325 | +1.955 ps |
| q2_gate_m2_60 | rise same delay | 283.617 | 285.557 | +1.940 ps |
| q2_gate_m2_60 | rise same clk_to_q | 282.607 | 284.522 | +1.915 ps |
| q2_scd_m2_80 | worst rise opposite slew | 155.970 | 154.099 | -1.871 ps |
| q2_gate_m2_60 | fall same clk_to_q | 245.375 | 247.246 | +1.871 ps |
| spine_rc | worst fall same delta | -290.362 | -288.513 | +1.849 ps |
| q2_scd_m2_80 | fall same slew | 31.087 | 32.886 | +1.798 ps |
| spine_rc | worst fall same delay | 191.036 | 192.824 | +1.788 ps |
| spine_rc | worst glitch_high width | 343.841 | 345.512 | +1.670 ps |
| spine_rc | worst fall same clk_to_q | 190.160 | 191.791 | +1.630 ps |
| q2_scd_m2_80 | rise opposite slew | 85.537 | 83.924 | -1.614 ps |
| q2_scd_m2_80 | rise same slew | 36.937 | 38.405 | +1.469 ps |
| spine_rc | worst rise same delta | -362.320 | -360.916 | +1.404 ps |
| q1_gaten_m3_600_3agg | worst fall opposite slew | 573.855 | 572.468 | -1.387 ps |
| spine_rc | worst rise same delay | 212.019 | 213.404 | +1.385 ps |
| spine_rc | glitch_high width | 343.698 | 345.045 | +1.347 ps |
| q2_gate_m2_60 | worst rise same slew | 62.658 | 61.325 | -1.332 ps |
| spine_rc | worst glitch_low width | 276.933 | 278.221 | +1.289 ps |
| spine_rc | glitch_low width | 276.933 | 278.221 | +1.289 ps |
| q2_gate_m2_60 | worst fall same slew | 54.317 | 53.029 | -1.288 ps |
| spine_rc | worst glitch_high peak | -738.570 | -737.296 | +1.274 mV |
| spine_rc | worst rise same clk_to_q | 211.105 | 212.377 | +1.273 ps |
| q2_scd_m2_80 | worst rise opposite delay | 380.865 | 379.636 | -1.229 ps |
| q1_gaten_m3_600_3agg | worst fall same slew | 225.931 | 224.718 | -1.213 ps |
| q2_scd_m2_80 | worst rise opposite delta | 70.188 | 68.987 | -1.201 ps |
| q1_gaten_m3_600_3agg | worst fall opposite delay | 676.076 | 674.894 | -1.182 ps |
| q2_gate_m2_60 | rise opposite slew | 100.744 | 99.600 | -1.144 ps |
| q1_gaten_m3_600_3agg | worst fall opposite delta | 250.192 | 249.072 | -1.120 ps |
| q2_scd_m2_80 | worst rise opposite clk_to_q | 377.204 | 376.113 | -1.091 ps |
| q1_gaten_m3_600_3agg | worst fall opposite clk_to_q | 656.465 | 655.436 | -1.029 ps |
| q2_gate_m2_60 | rise same slew | 30.019 | 31.020 | +1.001 ps |
| q1_gaten_m3_600_3agg | worst rise opposite delay | 817.458 | 816.511 | -0.947 ps |
| q1_gaten_m3_600_3agg | worst rise opposite clk_to_q | 797.723 | 796.778 | -0.945 ps |
| q1_gaten_m3_600_3agg | worst rise opposite delta | 314.980 | 314.055 | -0.925 ps |
| q2_gate_m2_60 | fall same slew | 26.365 | 27.276 | +0.911 ps |
| q2_gate_m2_60 | worst rise opposite slew | 106.739 | 105.965 | -0.774 ps |
| q1_gaten_m3_600_3agg | fall opposite delay | 662.611 | 661.842 | -0.770 ps |
| q1_gaten_m3_600_3agg | worst rise same slew | 288.888 | 288.127 | -0.761 ps |
| q2_scd_m2_80 | rise opposite delay | 374.894 | 374.164 | -0.730 ps |
| q1_gaten_m3_600_3agg | fall opposite clk_to_q | 642.840 | 642.112 | -0.728 ps |
| q2_gate_m2_60 | worst glitch_high peak | -314.259 | -314.975 | -0.716 mV |
| q2_scd_m2_80 | rise opposite clk_to_q | 371.464 | 370.756 | -0.708 ps |
| q1_gaten_m3_600_3agg | fall opposite delta | 236.727 | 236.019 | -0.708 ps |
| spine_rc | fall opposite delay | 889.392 | 888.690 | -0.701 ps |
| q2_scd_m2_80 | rise opposite delta | 64.217 | 63.515 | -0.701 ps |
| spine_rc | fall opposite clk_to_q | 870.533 | 869.832 | -0.701 ps |
| spine_rc | glitch_high peak | -738.452 | -737.784 | +0.669 mV |
| q2_gate_m2_60 | worst rise opposite wire_delay | 3.715 | 3.065 | -0.650 ps |
| spine_rc | fall opposite delta | 407.993 | 407.353 | -0.640 ps |
| q2_scd_m2_80 | worst fall same delta | -56.454 | -55.824 | +0.631 ps |
| spine_rc | worst glitch_low peak | 651.770 | 651.147 | -0.624 mV |
| spine_rc | glitch_low peak | 651.770 | 651.147 | -0.624 mV |
| spine_rc | rise same wire_delay | 6.576 | 5.955 | -0.622 ps |
| q1_gaten_m3_600_3agg | worst glitch_low peak | 409.242 | 409.859 | +0.617 mV |
| q2_scd_m2_80 | glitch_high peak | -409.879 | -409.280 | +0.599 mV |
| q2_scd_m2_80 | worst fall same clk_to_q | 213.303 | 213.879 | +0.576 ps |
| q1_gaten_m3_600_3agg | rise opposite delay | 801.745 | 801.179 | -0.566 ps |
| q1_gaten_m3_600_3agg | rise opposite clk_to_q | 782.019 | 781.455 | -0.564 ps |
| q2_scd_m2_80 | worst fall same delay | 213.672 | 214.235 | +0.563 ps |
| q2_scd_m2_80 | worst fall opposite clk_to_q | 315.905 | 316.460 | +0.555 ps |
| q1_gaten_m3_600_3agg | rise opposite delta | 299.267 | 298.723 | -0.544 ps |

## Every figure

| case | figure | kit | independent | kit - ind. | bound | gate | exact | kit - exact |
|---|---|---|---|---|---|---|---|---|
| spine_rc | rise quiet delay | 574.339 | 574.320 | +0.019 | 1.149 | ok | 574.320 | +0.019 |
| spine_rc | rise quiet wire_delay | 18.915 | 18.912 | +0.003 | 0.300 | ok | 18.912 | +0.003 |
| spine_rc | rise quiet slew | 550.445 | 550.443 | +0.003 | 1.101 | ok | 550.443 | +0.003 |
| spine_rc | rise quiet clk_to_q | 555.424 | 555.407 | +0.016 | 1.111 | ok | 555.407 | +0.016 |
| spine_rc | rise same delay | 518.372 | 518.447 | -0.075 | 1.037 | ok | 526.689 | -8.317 |
| spine_rc | rise same wire_delay | 6.576 | 6.569 | +0.007 | 0.300 | ok | 5.955 | +0.622 |
| spine_rc | rise same slew | 208.089 | 208.085 | +0.004 | 0.500 | ok | 213.695 | -5.606 |
| spine_rc | rise same clk_to_q | 511.795 | 511.878 | -0.082 | 1.024 | ok | 520.734 | -8.939 |
| spine_rc | rise opposite delay | 1087.425 | 1087.413 | +0.012 | 2.175 | ok | 1087.077 | +0.348 |
| spine_rc | rise opposite wire_delay | 18.913 | 18.913 | -0.000 | 0.300 | ok | 18.913 | +0.000 |
| spine_rc | rise opposite slew | 550.519 | 550.513 | +0.007 | 1.101 | ok | 550.512 | +0.007 |
| spine_rc | rise opposite clk_to_q | 1068.512 | 1068.500 | +0.012 | 2.137 | ok | 1068.164 | +0.348 |
| spine_rc | rise same delta | -55.967 | -55.873 | -0.094 | 0.500 | ok | -47.631 | -8.336 |
| spine_rc | rise opposite delta | 513.086 | 513.093 | -0.007 | 1.026 | ok | 512.757 | +0.329 |
| spine_rc | fall quiet delay | 481.398 | 481.337 | +0.062 | 0.963 | ok | 481.337 | +0.062 |
| spine_rc | fall quiet wire_delay | 18.782 | 18.784 | -0.002 | 0.300 | ok | 18.784 | -0.002 |
| spine_rc | fall quiet slew | 409.635 | 409.628 | +0.008 | 0.819 | ok | 409.628 | +0.008 |
| spine_rc | fall quiet clk_to_q | 462.617 | 462.553 | +0.064 | 0.925 | ok | 462.553 | +0.064 |
| spine_rc | fall same delay | 428.691 | 428.796 | -0.105 | 0.858 | ok | 437.601 | -8.910 |
| spine_rc | fall same wire_delay | 6.347 | 6.445 | -0.099 | 0.300 | ok | 5.892 | +0.454 |
| spine_rc | fall same slew | 163.323 | 163.323 | +0.000 | 0.500 | ok | 170.463 | -7.140 |
| spine_rc | fall same clk_to_q | 422.344 | 422.350 | -0.006 | 0.845 | ok | 431.709 | -9.364 |
| spine_rc | fall opposite delay | 889.392 | 889.334 | +0.058 | 1.779 | ok | 888.690 | +0.701 |
| spine_rc | fall opposite wire_delay | 18.859 | 18.858 | +0.001 | 0.300 | ok | 18.858 | +0.001 |
| spine_rc | fall opposite slew | 412.199 | 412.186 | +0.013 | 0.824 | ok | 412.166 | +0.033 |
| spine_rc | fall opposite clk_to_q | 870.533 | 870.475 | +0.057 | 1.741 | ok | 869.832 | +0.701 |
| spine_rc | fall same delta | -52.708 | -52.541 | -0.166 | 0.500 | ok | -43.736 | -8.972 |
| spine_rc | fall opposite delta | 407.993 | 407.997 | -0.003 | 0.816 | ok | 407.353 | +0.640 |
| spine_rc | glitch_low peak | 651.770 | 651.728 | +0.042 | 6.517 | ok | 651.147 | +0.624 |
| spine_rc | glitch_low width | 276.933 | 277.010 | -0.077 | 0.554 | ok | 278.221 | -1.289 |
| spine_rc | glitch_high peak | -738.452 | -738.496 | +0.043 | 7.385 | ok | -737.784 | -0.669 |
| spine_rc | glitch_high width | 343.698 | 343.707 | -0.008 | 0.687 | ok | 345.045 | -1.347 |
| spine_rc | aggressor_delay agg1_rise | 97.576 | 97.531 | +0.045 | 0.500 | ok | 97.531 | +0.045 |
| spine_rc | aggressor_delay agg1_fall | 103.035 | 103.014 | +0.020 | 0.500 | ok | 103.014 | +0.020 |
| spine_rc | aggressor_delay agg2_rise | 84.844 | 84.869 | -0.025 | 0.500 | ok | 84.869 | -0.025 |
| spine_rc | aggressor_delay agg2_fall | 80.121 | 80.172 | -0.051 | 0.500 | ok | 80.172 | -0.051 |
| spine_rc | worst rise same delay | 212.019 | 211.961 | +0.058 | 0.500 | ok | 213.404 | -1.385 |
| spine_rc | worst rise same wire_delay | 0.914 | 0.926 | -0.011 | 0.300 | ok | 1.026 | -0.112 |
| spine_rc | worst rise same slew | 131.090 | 130.970 | +0.120 | 0.500 | ok | 127.058 | +4.032 |
| spine_rc | worst rise same clk_to_q | 211.105 | 211.035 | +0.069 | 0.500 | ok | 212.377 | -1.273 |
| spine_rc | worst rise same delta | -362.320 | -362.359 | +0.039 | 0.725 | ok | -360.916 | -1.404 |
| spine_rc | worst rise opposite delay | 1131.781 | 1131.762 | +0.019 | 2.264 | ok | 1129.623 | +2.158 |
| spine_rc | worst rise opposite wire_delay | 18.911 | 18.911 | +0.000 | 0.300 | ok | 18.911 | -0.000 |
| spine_rc | worst rise opposite slew | 1112.231 | 1112.224 | +0.007 | 2.224 | ok | 1110.085 | +2.146 |
| spine_rc | worst rise opposite clk_to_q | 1112.870 | 1112.851 | +0.018 | 2.226 | ok | 1110.711 | +2.158 |
| spine_rc | worst rise opposite delta | 557.442 | 557.442 | -0.000 | 1.115 | ok | 555.303 | +2.139 |
| spine_rc | worst fall same delay | 191.036 | 190.899 | +0.137 | 0.500 | ok | 192.824 | -1.788 |
| spine_rc | worst fall same wire_delay | 0.876 | 0.879 | -0.003 | 0.300 | ok | 1.033 | -0.157 |
| spine_rc | worst fall same slew | 96.756 | 96.699 | +0.057 | 0.500 | ok | 92.962 | +3.794 |
| spine_rc | worst fall same clk_to_q | 190.160 | 190.021 | +0.140 | 0.500 | ok | 191.791 | -1.630 |
| spine_rc | worst fall same delta | -290.362 | -290.438 | +0.075 | 0.581 | ok | -288.513 | -1.849 |
| spine_rc | worst fall opposite delay | 916.266 | 916.204 | +0.062 | 1.832 | ok | 913.702 | +2.565 |
| spine_rc | worst fall opposite wire_delay | 18.735 | 18.736 | -0.001 | 0.300 | ok | 18.745 | -0.009 |
| spine_rc | worst fall opposite slew | 846.186 | 846.175 | +0.011 | 1.692 | ok | 843.691 | +2.495 |
| spine_rc | worst fall opposite clk_to_q | 897.531 | 897.468 | +0.063 | 1.795 | ok | 894.957 | +2.574 |
| spine_rc | worst fall opposite delta | 434.868 | 434.867 | +0.001 | 0.870 | ok | 432.365 | +2.503 |
| spine_rc | worst glitch_low peak | 651.770 | 651.728 | +0.042 | 6.517 | ok | 651.147 | +0.624 |
| spine_rc | worst glitch_low width | 276.933 | 277.010 | -0.077 | 0.554 | ok | 278.221 | -1.289 |
| spine_rc | worst glitch_high peak | -738.570 | -738.480 | -0.090 | 7.385 | ok | -737.296 | -1.274 |
| spine_rc | worst glitch_high width | 343.841 | 343.912 | -0.070 | 0.688 | ok | 345.512 | -1.670 |
| q1_gaten_m3_600_3agg | rise quiet delay | 502.478 | 502.456 | +0.021 | 1.005 | ok | 502.456 | +0.021 |
| q1_gaten_m3_600_3agg | rise quiet wire_delay | 19.717 | 19.716 | +0.001 | 0.300 | ok | 19.716 | +0.001 |
| q1_gaten_m3_600_3agg | rise quiet slew | 433.200 | 433.195 | +0.005 | 0.866 | ok | 433.195 | +0.005 |
| q1_gaten_m3_600_3agg | rise quiet clk_to_q | 482.761 | 482.740 | +0.021 | 0.965 | ok | 482.740 | +0.021 |
| q1_gaten_m3_600_3agg | rise same delay | 450.732 | 450.766 | -0.035 | 0.902 | ok | 455.324 | -4.592 |
| q1_gaten_m3_600_3agg | rise same wire_delay | 5.951 | 5.965 | -0.014 | 0.300 | ok | 6.198 | -0.247 |
| q1_gaten_m3_600_3agg | rise same slew | 172.041 | 171.989 | +0.052 | 0.500 | ok | 175.989 | -3.948 |
| q1_gaten_m3_600_3agg | rise same clk_to_q | 444.781 | 444.802 | -0.021 | 0.890 | ok | 449.125 | -4.345 |
| q1_gaten_m3_600_3agg | rise opposite delay | 801.745 | 801.725 | +0.019 | 1.603 | ok | 801.179 | +0.566 |
| q1_gaten_m3_600_3agg | rise opposite wire_delay | 19.725 | 19.725 | +0.000 | 0.300 | ok | 19.724 | +0.001 |
| q1_gaten_m3_600_3agg | rise opposite slew | 434.585 | 434.585 | +0.000 | 0.869 | ok | 434.378 | +0.208 |
| q1_gaten_m3_600_3agg | rise opposite clk_to_q | 782.019 | 782.000 | +0.019 | 1.564 | ok | 781.455 | +0.564 |
| q1_gaten_m3_600_3agg | rise same delta | -51.746 | -51.690 | -0.056 | 0.500 | ok | -47.133 | -4.613 |
| q1_gaten_m3_600_3agg | rise opposite delta | 299.267 | 299.269 | -0.002 | 0.599 | ok | 298.723 | +0.544 |
| q1_gaten_m3_600_3agg | fall quiet delay | 425.885 | 425.823 | +0.062 | 0.852 | ok | 425.823 | +0.062 |
| q1_gaten_m3_600_3agg | fall quiet wire_delay | 19.530 | 19.531 | -0.001 | 0.300 | ok | 19.531 | -0.001 |
| q1_gaten_m3_600_3agg | fall quiet slew | 322.613 | 322.606 | +0.007 | 0.645 | ok | 322.606 | +0.007 |
| q1_gaten_m3_600_3agg | fall quiet clk_to_q | 406.354 | 406.291 | +0.063 | 0.813 | ok | 406.291 | +0.063 |
| q1_gaten_m3_600_3agg | fall same delay | 380.238 | 380.254 | -0.016 | 0.761 | ok | 385.006 | -4.768 |
| q1_gaten_m3_600_3agg | fall same wire_delay | 6.384 | 6.376 | +0.008 | 0.300 | ok | 6.706 | -0.322 |
| q1_gaten_m3_600_3agg | fall same slew | 132.536 | 132.468 | +0.068 | 0.500 | ok | 137.086 | -4.551 |
| q1_gaten_m3_600_3agg | fall same clk_to_q | 373.854 | 373.878 | -0.024 | 0.748 | ok | 378.300 | -4.446 |
| q1_gaten_m3_600_3agg | fall opposite delay | 662.611 | 662.551 | +0.060 | 1.325 | ok | 661.842 | +0.770 |
| q1_gaten_m3_600_3agg | fall opposite wire_delay | 19.771 | 19.771 | +0.000 | 0.300 | ok | 19.729 | +0.041 |
| q1_gaten_m3_600_3agg | fall opposite slew | 334.105 | 334.104 | +0.001 | 0.668 | ok | 331.519 | +2.585 |
| q1_gaten_m3_600_3agg | fall opposite clk_to_q | 642.840 | 642.780 | +0.060 | 1.286 | ok | 642.112 | +0.728 |
| q1_gaten_m3_600_3agg | fall same delta | -45.646 | -45.568 | -0.078 | 0.500 | ok | -40.816 | -4.830 |
| q1_gaten_m3_600_3agg | fall opposite delta | 236.727 | 236.728 | -0.002 | 0.500 | ok | 236.019 | +0.708 |
| q1_gaten_m3_600_3agg | glitch_low peak | 406.105 | 406.157 | -0.052 | 4.062 | ok | 406.428 | -0.323 |
| q1_gaten_m3_600_3agg | glitch_low width | 208.512 | 208.502 | +0.010 | 0.500 | ok | 208.377 | +0.135 |
| q1_gaten_m3_600_3agg | glitch_high peak | -485.903 | -485.896 | -0.007 | 4.859 | ok | -485.737 | -0.166 |
| q1_gaten_m3_600_3agg | glitch_high width | 258.539 | 258.539 | +0.000 | 0.517 | ok | 258.746 | -0.207 |
| q1_gaten_m3_600_3agg | aggressor_delay agg1_rise | 86.938 | 86.962 | -0.023 | 0.500 | ok | 86.962 | -0.023 |
| q1_gaten_m3_600_3agg | aggressor_delay agg1_fall | 80.083 | 80.118 | -0.035 | 0.500 | ok | 80.118 | -0.035 |
| q1_gaten_m3_600_3agg | aggressor_delay agg2_rise | 91.240 | 91.223 | +0.016 | 0.500 | ok | 91.223 | +0.016 |
| q1_gaten_m3_600_3agg | aggressor_delay agg2_fall | 97.531 | 97.527 | +0.004 | 0.500 | ok | 97.527 | +0.004 |
| q1_gaten_m3_600_3agg | aggressor_delay agg3_rise | 73.355 | 73.389 | -0.034 | 0.500 | ok | 73.389 | -0.034 |
| q1_gaten_m3_600_3agg | aggressor_delay agg3_fall | 68.562 | 68.605 | -0.043 | 0.500 | ok | 68.605 | -0.043 |
| q1_gaten_m3_600_3agg | worst rise same delay | 244.975 | 244.934 | +0.041 | 0.500 | ok | 244.851 | +0.124 |
| q1_gaten_m3_600_3agg | worst rise same wire_delay | 9.051 | 9.081 | -0.030 | 0.300 | ok | 8.963 | +0.088 |
| q1_gaten_m3_600_3agg | worst rise same slew | 288.888 | 288.839 | +0.048 | 0.578 | ok | 288.127 | +0.761 |
| q1_gaten_m3_600_3agg | worst rise same clk_to_q | 235.924 | 235.853 | +0.071 | 0.500 | ok | 235.887 | +0.037 |
| q1_gaten_m3_600_3agg | worst rise same delta | -257.503 | -257.522 | +0.020 | 0.515 | ok | -257.606 | +0.103 |
| q1_gaten_m3_600_3agg | worst rise opposite delay | 817.458 | 817.439 | +0.020 | 1.635 | ok | 816.511 | +0.947 |
| q1_gaten_m3_600_3agg | worst rise opposite wire_delay | 19.735 | 19.735 | -0.000 | 0.300 | ok | 19.733 | +0.002 |
| q1_gaten_m3_600_3agg | worst rise opposite slew | 444.905 | 444.765 | +0.140 | 0.890 | ok | 441.598 | +3.307 |
| q1_gaten_m3_600_3agg | worst rise opposite clk_to_q | 797.723 | 797.703 | +0.020 | 1.595 | ok | 796.778 | +0.945 |
| q1_gaten_m3_600_3agg | worst rise opposite delta | 314.980 | 314.982 | -0.002 | 0.630 | ok | 314.055 | +0.925 |
| q1_gaten_m3_600_3agg | worst fall same delay | 212.378 | 212.275 | +0.103 | 0.500 | ok | 212.319 | +0.059 |
| q1_gaten_m3_600_3agg | worst fall same wire_delay | 8.977 | 8.989 | -0.012 | 0.300 | ok | 8.819 | +0.158 |
| q1_gaten_m3_600_3agg | worst fall same slew | 225.931 | 225.917 | +0.014 | 0.500 | ok | 224.718 | +1.213 |
| q1_gaten_m3_600_3agg | worst fall same clk_to_q | 203.401 | 203.286 | +0.115 | 0.500 | ok | 203.500 | -0.099 |
| q1_gaten_m3_600_3agg | worst fall same delta | -213.506 | -213.547 | +0.041 | 0.500 | ok | -213.503 | -0.003 |
| q1_gaten_m3_600_3agg | worst fall opposite delay | 676.076 | 676.008 | +0.068 | 1.352 | ok | 674.894 | +1.182 |
| q1_gaten_m3_600_3agg | worst fall opposite wire_delay | 19.611 | 19.610 | +0.001 | 0.300 | ok | 19.458 | +0.153 |
| q1_gaten_m3_600_3agg | worst fall opposite slew | 573.855 | 573.846 | +0.009 | 1.148 | ok | 572.468 | +1.387 |
| q1_gaten_m3_600_3agg | worst fall opposite clk_to_q | 656.465 | 656.399 | +0.066 | 1.313 | ok | 655.436 | +1.029 |
| q1_gaten_m3_600_3agg | worst fall opposite delta | 250.192 | 250.186 | +0.006 | 0.500 | ok | 249.072 | +1.120 |
| q1_gaten_m3_600_3agg | worst glitch_low peak | 409.242 | 409.219 | +0.023 | 4.092 | ok | 409.859 | -0.617 |
| q1_gaten_m3_600_3agg | worst glitch_low width | 205.748 | 205.759 | -0.011 | 0.500 | ok | 205.351 | +0.397 |
| q1_gaten_m3_600_3agg | worst glitch_high peak | -488.245 | -488.284 | +0.039 | 4.883 | ok | -488.166 | -0.079 |
| q1_gaten_m3_600_3agg | worst glitch_high width | 257.225 | 257.228 | -0.003 | 0.514 | ok | 257.345 | -0.120 |
| q2_scd_m2_80 | rise quiet delay | 310.677 | 310.649 | +0.028 | 0.621 | ok | 310.649 | +0.028 |
| q2_scd_m2_80 | rise quiet wire_delay | 3.332 | 3.346 | -0.014 | 0.300 | ok | 3.346 | -0.014 |
| q2_scd_m2_80 | rise quiet slew | 83.459 | 83.386 | +0.073 | 0.500 | ok | 83.386 | +0.073 |
| q2_scd_m2_80 | rise quiet clk_to_q | 307.345 | 307.303 | +0.042 | 0.615 | ok | 307.303 | +0.042 |
| q2_scd_m2_80 | rise same delay | 291.158 | 291.191 | -0.033 | 0.582 | ok | 295.577 | -4.419 |
| q2_scd_m2_80 | rise same wire_delay | 1.372 | 1.364 | +0.008 | 0.300 | ok | 1.425 | -0.053 |
| q2_scd_m2_80 | rise same slew | 36.937 | 36.794 | +0.142 | 0.500 | ok | 38.405 | -1.469 |
| q2_scd_m2_80 | rise same clk_to_q | 289.786 | 289.827 | -0.041 | 0.580 | ok | 294.152 | -4.366 |
| q2_scd_m2_80 | rise opposite delay | 374.894 | 374.829 | +0.064 | 0.750 | ok | 374.164 | +0.730 |
| q2_scd_m2_80 | rise opposite wire_delay | 3.430 | 3.429 | +0.001 | 0.300 | ok | 3.408 | +0.022 |
| q2_scd_m2_80 | rise opposite slew | 85.537 | 85.411 | +0.127 | 0.500 | ok | 83.924 | +1.614 |
| q2_scd_m2_80 | rise opposite clk_to_q | 371.464 | 371.401 | +0.063 | 0.743 | ok | 370.756 | +0.708 |
| q2_scd_m2_80 | rise same delta | -19.519 | -19.457 | -0.062 | 0.500 | ok | -15.072 | -4.447 |
| q2_scd_m2_80 | rise opposite delta | 64.217 | 64.180 | +0.036 | 0.500 | ok | 63.515 | +0.701 |
| q2_scd_m2_80 | fall quiet delay | 270.126 | 270.058 | +0.068 | 0.540 | ok | 270.058 | +0.068 |
| q2_scd_m2_80 | fall quiet wire_delay | 3.299 | 3.299 | -0.001 | 0.300 | ok | 3.299 | -0.001 |
| q2_scd_m2_80 | fall quiet slew | 65.632 | 65.596 | +0.036 | 0.500 | ok | 65.596 | +0.036 |
| q2_scd_m2_80 | fall quiet clk_to_q | 266.827 | 266.759 | +0.068 | 0.534 | ok | 266.759 | +0.068 |
| q2_scd_m2_80 | fall same delay | 252.461 | 252.432 | +0.029 | 0.505 | ok | 256.555 | -4.094 |
| q2_scd_m2_80 | fall same wire_delay | 1.307 | 1.333 | -0.026 | 0.300 | ok | 1.461 | -0.154 |
| q2_scd_m2_80 | fall same slew | 31.087 | 30.925 | +0.162 | 0.500 | ok | 32.886 | -1.798 |
| q2_scd_m2_80 | fall same clk_to_q | 251.155 | 251.099 | +0.055 | 0.502 | ok | 255.094 | -3.939 |
| q2_scd_m2_80 | fall opposite delay | 319.524 | 319.453 | +0.071 | 0.639 | ok | 319.173 | +0.351 |
| q2_scd_m2_80 | fall opposite wire_delay | 3.729 | 3.724 | +0.005 | 0.300 | ok | 3.593 | +0.136 |
| q2_scd_m2_80 | fall opposite slew | 112.506 | 112.639 | -0.132 | 0.500 | ok | 71.502 | +41.004 |
| q2_scd_m2_80 | fall opposite clk_to_q | 315.795 | 315.729 | +0.066 | 0.631 | ok | 315.580 | +0.215 |
| q2_scd_m2_80 | fall same delta | -17.665 | -17.626 | -0.039 | 0.500 | ok | -13.504 | -4.161 |
| q2_scd_m2_80 | fall opposite delta | 49.398 | 49.395 | +0.003 | 0.500 | ok | 49.115 | +0.283 |
| q2_scd_m2_80 | glitch_low peak | 284.756 | 286.640 | -1.884 | 2.866 | ok | 284.467 | +0.289 |
| q2_scd_m2_80 | glitch_low width | 57.318 | 56.898 | +0.420 | 0.500 | ok | 57.809 | -0.490 |
| q2_scd_m2_80 | glitch_high peak | -409.879 | -412.351 | +2.472 | 4.124 | ok | -409.280 | -0.599 |
| q2_scd_m2_80 | glitch_high width | 65.955 | 65.531 | +0.424 | 0.500 | ok | 66.446 | -0.492 |
| q2_scd_m2_80 | aggressor_delay agg1_rise | 63.911 | 63.942 | -0.031 | 0.500 | ok | 63.942 | -0.031 |
| q2_scd_m2_80 | aggressor_delay agg1_fall | 60.223 | 60.274 | -0.051 | 0.500 | ok | 60.274 | -0.051 |
| q2_scd_m2_80 | aggressor_delay agg2_rise | 88.185 | 88.160 | +0.026 | 0.500 | ok | 88.160 | +0.026 |
| q2_scd_m2_80 | aggressor_delay agg2_fall | 95.159 | 95.168 | -0.010 | 0.500 | ok | 95.168 | -0.010 |
| q2_scd_m2_80 | worst rise same delay | 250.449 | 250.425 | +0.024 | 0.501 | ok | 250.873 | -0.424 |
| q2_scd_m2_80 | worst rise same wire_delay | 0.730 | 0.703 | +0.027 | 0.300 | ok | 0.674 | +0.055 |
| q2_scd_m2_80 | worst rise same slew | 79.648 | 79.642 | +0.006 | 0.500 | ok | 76.835 | +2.813 |
| q2_scd_m2_80 | worst rise same clk_to_q | 249.719 | 249.722 | -0.003 | 0.500 | ok | 250.199 | -0.479 |
| q2_scd_m2_80 | worst rise same delta | -60.228 | -60.224 | -0.004 | 0.500 | ok | -59.776 | -0.452 |
| q2_scd_m2_80 | worst rise opposite delay | 380.865 | 380.807 | +0.058 | 0.762 | ok | 379.636 | +1.229 |
| q2_scd_m2_80 | worst rise opposite wire_delay | 3.661 | 3.660 | +0.000 | 0.300 | ok | 3.523 | +0.138 |
| q2_scd_m2_80 | worst rise opposite slew | 155.970 | 155.873 | +0.097 | 0.500 | ok | 154.099 | +1.871 |
| q2_scd_m2_80 | worst rise opposite clk_to_q | 377.204 | 377.147 | +0.057 | 0.754 | ok | 376.113 | +1.091 |
| q2_scd_m2_80 | worst rise opposite delta | 70.188 | 70.158 | +0.029 | 0.500 | ok | 68.987 | +1.201 |
| q2_scd_m2_80 | worst fall same delay | 213.672 | 213.556 | +0.116 | 0.500 | ok | 214.235 | -0.563 |
| q2_scd_m2_80 | worst fall same wire_delay | 0.368 | 0.342 | +0.026 | 0.300 | ok | 0.355 | +0.013 |
| q2_scd_m2_80 | worst fall same slew | 72.198 | 72.143 | +0.056 | 0.500 | ok | 69.352 | +2.846 |
| q2_scd_m2_80 | worst fall same clk_to_q | 213.303 | 213.214 | +0.090 | 0.500 | ok | 213.879 | -0.576 |
| q2_scd_m2_80 | worst fall same delta | -56.454 | -56.503 | +0.049 | 0.500 | ok | -55.824 | -0.631 |
| q2_scd_m2_80 | worst fall opposite delay | 320.258 | 320.201 | +0.057 | 0.640 | ok | 320.322 | -0.065 |
| q2_scd_m2_80 | worst fall opposite wire_delay | 4.353 | 4.359 | -0.006 | 0.300 | ok | 3.863 | +0.490 |
| q2_scd_m2_80 | worst fall opposite slew | 118.218 | 118.134 | +0.084 | 0.500 | ok | 114.944 | +3.275 |
| q2_scd_m2_80 | worst fall opposite clk_to_q | 315.905 | 315.842 | +0.063 | 0.632 | ok | 316.460 | -0.555 |
| q2_scd_m2_80 | worst fall opposite delta | 50.132 | 50.142 | -0.011 | 0.500 | ok | 50.264 | -0.132 |
| q2_scd_m2_80 | worst glitch_low peak | 288.215 | 288.592 | -0.376 | 2.886 | ok | 288.562 | -0.347 |
| q2_scd_m2_80 | worst glitch_low width | 55.354 | 55.252 | +0.102 | 0.500 | ok | 55.541 | -0.187 |
| q2_scd_m2_80 | worst glitch_high peak | -414.600 | -415.100 | +0.500 | 4.151 | ok | -415.077 | +0.477 |
| q2_scd_m2_80 | worst glitch_high width | 64.355 | 64.257 | +0.098 | 0.500 | ok | 64.544 | -0.189 |
| q2_gate_m2_60 | rise quiet delay | 295.989 | 295.953 | +0.036 | 0.592 | ok | 295.953 | +0.036 |
| q2_gate_m2_60 | rise quiet wire_delay | 2.243 | 2.259 | -0.016 | 0.300 | ok | 2.259 | -0.016 |
| q2_gate_m2_60 | rise quiet slew | 61.845 | 61.780 | +0.064 | 0.500 | ok | 61.780 | +0.064 |
| q2_gate_m2_60 | rise quiet clk_to_q | 293.746 | 293.694 | +0.052 | 0.587 | ok | 293.694 | +0.052 |
| q2_gate_m2_60 | rise same delay | 283.617 | 283.587 | +0.030 | 0.567 | ok | 285.557 | -1.940 |
| q2_gate_m2_60 | rise same wire_delay | 1.010 | 0.971 | +0.039 | 0.300 | ok | 1.035 | -0.025 |
| q2_gate_m2_60 | rise same slew | 30.019 | 29.704 | +0.315 | 0.500 | ok | 31.020 | -1.001 |
| q2_gate_m2_60 | rise same clk_to_q | 282.607 | 282.616 | -0.009 | 0.565 | ok | 284.522 | -1.915 |
| q2_gate_m2_60 | rise opposite delay | 334.866 | 334.809 | +0.057 | 0.670 | ok | 334.509 | +0.358 |
| q2_gate_m2_60 | rise opposite wire_delay | 2.374 | 2.365 | +0.009 | 0.300 | ok | 2.346 | +0.028 |
| q2_gate_m2_60 | rise opposite slew | 100.744 | 100.738 | +0.006 | 0.500 | ok | 99.600 | +1.144 |
| q2_gate_m2_60 | rise opposite clk_to_q | 332.492 | 332.444 | +0.048 | 0.665 | ok | 332.162 | +0.330 |
| q2_gate_m2_60 | rise same delta | -12.372 | -12.366 | -0.006 | 0.500 | ok | -10.396 | -1.975 |
| q2_gate_m2_60 | rise opposite delta | 38.878 | 38.856 | +0.021 | 0.500 | ok | 38.555 | +0.322 |
| q2_gate_m2_60 | fall quiet delay | 257.944 | 257.868 | +0.075 | 0.516 | ok | 257.868 | +0.075 |
| q2_gate_m2_60 | fall quiet wire_delay | 2.216 | 2.203 | +0.012 | 0.300 | ok | 2.203 | +0.012 |
| q2_gate_m2_60 | fall quiet slew | 49.314 | 49.165 | +0.149 | 0.500 | ok | 49.165 | +0.149 |
| q2_gate_m2_60 | fall quiet clk_to_q | 255.728 | 255.665 | +0.063 | 0.511 | ok | 255.665 | +0.063 |
| q2_gate_m2_60 | fall same delay | 246.370 | 246.322 | +0.048 | 0.500 | ok | 248.325 | -1.955 |
| q2_gate_m2_60 | fall same wire_delay | 0.995 | 0.998 | -0.002 | 0.300 | ok | 1.079 | -0.084 |
| q2_gate_m2_60 | fall same slew | 26.365 | 26.083 | +0.282 | 0.500 | ok | 27.276 | -0.911 |
| q2_gate_m2_60 | fall same clk_to_q | 245.375 | 245.325 | +0.050 | 0.500 | ok | 247.246 | -1.871 |
| q2_gate_m2_60 | fall opposite delay | 288.348 | 288.265 | +0.083 | 0.577 | ok | 288.145 | +0.203 |
| q2_gate_m2_60 | fall opposite wire_delay | 2.684 | 2.647 | +0.037 | 0.300 | ok | 2.558 | +0.126 |
| q2_gate_m2_60 | fall opposite slew | 78.881 | 78.879 | +0.002 | 0.500 | ok | 76.748 | +2.133 |
| q2_gate_m2_60 | fall opposite clk_to_q | 285.664 | 285.618 | +0.046 | 0.571 | ok | 285.587 | +0.077 |
| q2_gate_m2_60 | fall same delta | -11.574 | -11.546 | -0.028 | 0.500 | ok | -9.543 | -2.030 |
| q2_gate_m2_60 | fall opposite delta | 30.404 | 30.396 | +0.008 | 0.500 | ok | 30.277 | +0.127 |
| q2_gate_m2_60 | glitch_low peak | 219.440 | 219.901 | -0.461 | 2.199 | ok | 219.566 | -0.126 |
| q2_gate_m2_60 | glitch_low width | 43.985 | 43.901 | +0.084 | 0.500 | ok | 44.012 | -0.027 |
| q2_gate_m2_60 | glitch_high peak | -314.038 | -314.676 | +0.638 | 3.147 | ok | -314.403 | +0.365 |
| q2_gate_m2_60 | glitch_high width | 49.875 | 49.749 | +0.126 | 0.500 | ok | 49.826 | +0.048 |
| q2_gate_m2_60 | aggressor_delay agg1_rise | 88.751 | 88.728 | +0.023 | 0.500 | ok | 88.728 | +0.023 |
| q2_gate_m2_60 | aggressor_delay agg1_fall | 95.369 | 95.370 | -0.000 | 0.500 | ok | 95.370 | -0.000 |
| q2_gate_m2_60 | aggressor_delay agg2_rise | 49.025 | 49.046 | -0.021 | 0.500 | ok | 49.046 | -0.021 |
| q2_gate_m2_60 | aggressor_delay agg2_fall | 47.101 | 47.180 | -0.079 | 0.500 | ok | 47.180 | -0.079 |
| q2_gate_m2_60 | worst rise same delay | 257.251 | 257.254 | -0.004 | 0.515 | ok | 257.347 | -0.097 |
| q2_gate_m2_60 | worst rise same wire_delay | 0.975 | 1.009 | -0.033 | 0.300 | ok | 0.979 | -0.004 |
| q2_gate_m2_60 | worst rise same slew | 62.658 | 62.629 | +0.029 | 0.500 | ok | 61.325 | +1.332 |
| q2_gate_m2_60 | worst rise same clk_to_q | 256.275 | 256.246 | +0.030 | 0.512 | ok | 256.368 | -0.093 |
| q2_gate_m2_60 | worst rise same delta | -38.738 | -38.699 | -0.039 | 0.500 | ok | -38.606 | -0.132 |
| q2_gate_m2_60 | worst rise opposite delay | 338.216 | 338.124 | +0.092 | 0.676 | ok | 337.868 | +0.348 |
| q2_gate_m2_60 | worst rise opposite wire_delay | 3.715 | 3.475 | +0.240 | 0.300 | ok | 3.065 | +0.650 |
| q2_gate_m2_60 | worst rise opposite slew | 106.739 | 106.576 | +0.164 | 0.500 | ok | 105.965 | +0.774 |
| q2_gate_m2_60 | worst rise opposite clk_to_q | 334.501 | 334.649 | -0.148 | 0.669 | ok | 334.803 | -0.302 |
| q2_gate_m2_60 | worst rise opposite delta | 42.227 | 42.171 | +0.056 | 0.500 | ok | 41.915 | +0.313 |
| q2_gate_m2_60 | worst fall same delay | 223.188 | 223.218 | -0.030 | 0.500 | ok | 223.233 | -0.045 |
| q2_gate_m2_60 | worst fall same wire_delay | 1.011 | 1.085 | -0.073 | 0.300 | ok | 1.025 | -0.014 |
| q2_gate_m2_60 | worst fall same slew | 54.317 | 54.262 | +0.055 | 0.500 | ok | 53.029 | +1.288 |
| q2_gate_m2_60 | worst fall same clk_to_q | 222.176 | 222.133 | +0.043 | 0.500 | ok | 222.208 | -0.031 |
| q2_gate_m2_60 | worst fall same delta | -34.756 | -34.651 | -0.105 | 0.500 | ok | -34.635 | -0.121 |
| q2_gate_m2_60 | worst fall opposite delay | 288.348 | 288.265 | +0.083 | 0.577 | ok | 288.145 | +0.203 |
| q2_gate_m2_60 | worst fall opposite wire_delay | 2.684 | 2.647 | +0.037 | 0.300 | ok | 2.558 | +0.126 |
| q2_gate_m2_60 | worst fall opposite slew | 78.881 | 78.879 | +0.002 | 0.500 | ok | 76.748 | +2.133 |
| q2_gate_m2_60 | worst fall opposite clk_to_q | 285.664 | 285.618 | +0.046 | 0.571 | ok | 285.587 | +0.077 |
| q2_gate_m2_60 | worst fall opposite delta | 30.404 | 30.396 | +0.008 | 0.500 | ok | 30.277 | +0.127 |
| q2_gate_m2_60 | worst glitch_low peak | 219.793 | 220.350 | -0.557 | 2.204 | ok | 220.213 | -0.420 |
| q2_gate_m2_60 | worst glitch_low width | 43.803 | 43.688 | +0.115 | 0.500 | ok | 43.770 | +0.033 |
| q2_gate_m2_60 | worst glitch_high peak | -314.259 | -315.009 | +0.750 | 3.150 | ok | -314.975 | +0.716 |
| q2_gate_m2_60 | worst glitch_high width | 49.784 | 49.575 | +0.209 | 0.500 | ok | 49.623 | +0.161 |
| q2_rstb_m3_200_low | rise quiet delay | 292.067 | 292.006 | +0.061 | 0.584 | ok | 292.006 | +0.061 |
| q2_rstb_m3_200_low | rise quiet wire_delay | 2.265 | 2.253 | +0.012 | 0.300 | ok | 2.253 | +0.012 |
| q2_rstb_m3_200_low | rise quiet slew | 55.273 | 55.113 | +0.159 | 0.500 | ok | 55.113 | +0.159 |
| q2_rstb_m3_200_low | rise quiet clk_to_q | 289.802 | 289.752 | +0.049 | 0.580 | ok | 289.752 | +0.049 |
| q2_rstb_m3_200_low | rise same delay | 289.943 | 289.893 | +0.050 | 0.580 | ok | 289.952 | -0.009 |
| q2_rstb_m3_200_low | rise same wire_delay | 2.014 | 2.016 | -0.002 | 0.300 | ok | 2.019 | -0.005 |
| q2_rstb_m3_200_low | rise same slew | 51.245 | 51.157 | +0.088 | 0.500 | ok | 51.109 | +0.136 |
| q2_rstb_m3_200_low | rise same clk_to_q | 287.928 | 287.876 | +0.052 | 0.576 | ok | 287.933 | -0.005 |
| q2_rstb_m3_200_low | rise opposite delay | 294.736 | 294.684 | +0.051 | 0.589 | ok | 294.757 | -0.021 |
| q2_rstb_m3_200_low | rise opposite wire_delay | 2.622 | 2.599 | +0.024 | 0.300 | ok | 2.600 | +0.022 |
| q2_rstb_m3_200_low | rise opposite slew | 59.116 | 59.041 | +0.075 | 0.500 | ok | 58.995 | +0.121 |
| q2_rstb_m3_200_low | rise opposite clk_to_q | 292.113 | 292.086 | +0.027 | 0.584 | ok | 292.157 | -0.043 |
| q2_rstb_m3_200_low | rise same delta | -2.124 | -2.113 | -0.011 | 0.500 | ok | -2.054 | -0.071 |
| q2_rstb_m3_200_low | rise opposite delta | 2.669 | 2.679 | -0.010 | 0.500 | ok | 2.751 | -0.082 |
| q2_rstb_m3_200_low | fall quiet delay | 255.222 | 255.153 | +0.069 | 0.510 | ok | 255.153 | +0.069 |
| q2_rstb_m3_200_low | fall quiet wire_delay | 2.260 | 2.264 | -0.003 | 0.300 | ok | 2.264 | -0.003 |
| q2_rstb_m3_200_low | fall quiet slew | 44.681 | 44.499 | +0.182 | 0.500 | ok | 44.499 | +0.182 |
| q2_rstb_m3_200_low | fall quiet clk_to_q | 252.962 | 252.890 | +0.073 | 0.506 | ok | 252.890 | +0.073 |
| q2_rstb_m3_200_low | fall same delay | 253.378 | 253.315 | +0.063 | 0.507 | ok | 253.369 | +0.009 |
| q2_rstb_m3_200_low | fall same wire_delay | 2.053 | 2.051 | +0.002 | 0.300 | ok | 2.054 | -0.001 |
| q2_rstb_m3_200_low | fall same slew | 41.496 | 41.414 | +0.082 | 0.500 | ok | 41.379 | +0.117 |
| q2_rstb_m3_200_low | fall same clk_to_q | 251.325 | 251.264 | +0.061 | 0.503 | ok | 251.315 | +0.010 |
| q2_rstb_m3_200_low | fall opposite delay | 257.319 | 257.265 | +0.055 | 0.515 | ok | 257.324 | -0.004 |
| q2_rstb_m3_200_low | fall opposite wire_delay | 2.511 | 2.511 | +0.000 | 0.300 | ok | 2.511 | +0.000 |
| q2_rstb_m3_200_low | fall opposite slew | 47.482 | 47.395 | +0.087 | 0.500 | ok | 47.357 | +0.125 |
| q2_rstb_m3_200_low | fall opposite clk_to_q | 254.808 | 254.754 | +0.055 | 0.510 | ok | 254.813 | -0.004 |
| q2_rstb_m3_200_low | fall same delta | -1.845 | -1.838 | -0.006 | 0.500 | ok | -1.785 | -0.060 |
| q2_rstb_m3_200_low | fall opposite delta | 2.097 | 2.112 | -0.015 | 0.500 | ok | 2.170 | -0.073 |
| q2_rstb_m3_200_low | glitch_low peak | 22.215 | 22.255 | -0.040 | 1.000 | ok | 22.252 | -0.037 |
| q2_rstb_m3_200_low | glitch_low width | 35.542 | 35.384 | +0.158 | 0.500 | ok | 35.394 | +0.148 |
| q2_rstb_m3_200_low | glitch_high peak | -32.504 | -32.607 | +0.103 | 1.000 | ok | -32.605 | +0.101 |
| q2_rstb_m3_200_low | glitch_high width | 39.278 | 39.037 | +0.242 | 0.500 | ok | 39.041 | +0.237 |
| q2_rstb_m3_200_low | aggressor_delay agg1_rise | 82.125 | 82.121 | +0.004 | 0.500 | ok | 82.121 | +0.004 |
| q2_rstb_m3_200_low | aggressor_delay agg1_fall | 88.589 | 88.618 | -0.029 | 0.500 | ok | 88.618 | -0.029 |
| q2_rstb_m3_200_low | aggressor_delay agg2_rise | 40.128 | 40.163 | -0.036 | 0.500 | ok | 40.163 | -0.036 |
| q2_rstb_m3_200_low | aggressor_delay agg2_fall | 39.345 | 39.376 | -0.030 | 0.500 | ok | 39.376 | -0.030 |
| q2_rstb_m3_200_low | worst rise same delay | 288.528 | 288.489 | +0.039 | 0.577 | ok | 288.489 | +0.039 |
| q2_rstb_m3_200_low | worst rise same wire_delay | 2.185 | 2.193 | -0.009 | 0.300 | ok | 2.190 | -0.005 |
| q2_rstb_m3_200_low | worst rise same slew | 53.920 | 53.813 | +0.107 | 0.500 | ok | 53.777 | +0.144 |
| q2_rstb_m3_200_low | worst rise same clk_to_q | 286.344 | 286.296 | +0.048 | 0.573 | ok | 286.299 | +0.045 |
| q2_rstb_m3_200_low | worst rise same delta | -3.539 | -3.516 | -0.022 | 0.500 | ok | -3.517 | -0.022 |
| q2_rstb_m3_200_low | worst rise opposite delay | 295.735 | 295.682 | +0.053 | 0.591 | ok | 295.678 | +0.058 |
| q2_rstb_m3_200_low | worst rise opposite wire_delay | 2.317 | 2.292 | +0.025 | 0.300 | ok | 2.288 | +0.028 |
| q2_rstb_m3_200_low | worst rise opposite slew | 56.890 | 56.765 | +0.125 | 0.500 | ok | 56.721 | +0.169 |
| q2_rstb_m3_200_low | worst rise opposite clk_to_q | 293.419 | 293.390 | +0.028 | 0.587 | ok | 293.389 | +0.029 |
| q2_rstb_m3_200_low | worst rise opposite delta | 3.668 | 3.677 | -0.008 | 0.500 | ok | 3.672 | -0.004 |
| q2_rstb_m3_200_low | worst fall same delay | 252.121 | 252.045 | +0.076 | 0.504 | ok | 252.046 | +0.075 |
| q2_rstb_m3_200_low | worst fall same wire_delay | 2.195 | 2.194 | +0.001 | 0.300 | ok | 2.188 | +0.007 |
| q2_rstb_m3_200_low | worst fall same slew | 43.501 | 43.439 | +0.063 | 0.500 | ok | 43.409 | +0.093 |
| q2_rstb_m3_200_low | worst fall same clk_to_q | 249.927 | 249.851 | +0.075 | 0.500 | ok | 249.859 | +0.068 |
| q2_rstb_m3_200_low | worst fall same delta | -3.101 | -3.108 | +0.007 | 0.500 | ok | -3.107 | +0.006 |
| q2_rstb_m3_200_low | worst fall opposite delay | 258.124 | 258.075 | +0.049 | 0.516 | ok | 258.075 | +0.049 |
| q2_rstb_m3_200_low | worst fall opposite wire_delay | 2.316 | 2.310 | +0.005 | 0.300 | ok | 2.308 | +0.008 |
| q2_rstb_m3_200_low | worst fall opposite slew | 45.269 | 45.185 | +0.084 | 0.500 | ok | 45.139 | +0.130 |
| q2_rstb_m3_200_low | worst fall opposite clk_to_q | 255.808 | 255.765 | +0.043 | 0.512 | ok | 255.767 | +0.041 |
| q2_rstb_m3_200_low | worst fall opposite delta | 2.901 | 2.922 | -0.021 | 0.500 | ok | 2.922 | -0.021 |
| q2_rstb_m3_200_low | worst glitch_low peak | 22.489 | 22.545 | -0.056 | 1.000 | ok | 22.544 | -0.055 |
| q2_rstb_m3_200_low | worst glitch_low width | 34.545 | 34.299 | +0.245 | 0.500 | ok | 34.304 | +0.240 |
| q2_rstb_m3_200_low | worst glitch_high peak | -32.774 | -32.969 | +0.195 | 1.000 | ok | -32.969 | +0.195 |
| q2_rstb_m3_200_low | worst glitch_high width | 38.397 | 38.159 | +0.238 | 0.500 | ok | 38.162 | +0.235 |
