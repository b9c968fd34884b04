# The kit's playback against an independent simulation path

Written by scripts/independent_check.py.  Independent path: urcouplingreduce/independent.py (its own SPEF reader, deck decks/independent.sp, ngspice runner, ASCII raw reader and measurements; .tran step 2 ps against the kit's 5 ps).  Quiet state: aggressor outputs held low.  Both place the aggressors from a calibration run (victim still), so they compare at the same physical alignment; 'exact' is the independent path after 3 more rounds moving each aggressor driver pin onto its nominal skew.  Kit: the full net, skew 0 and its worst skews (its own search).

Runs: 170 independent ngspice runs, 769 CPU-s (199 s wall on 4 workers); the kit's runs: 176 s wall (finished runs in WORK/kit are reused).

## Agreement by figure class (kit minus independent, calibrated placement)

| class | figures | worst abs | worst rel | gate | fails |
|---|---|---|---|---|---|
| delay | 30 | 0.105 ps (spine_rc fall same delay) | 0.03% | independent simulation, time figures: 0.2% or 0.5 ps | 0 |
| wire_delay | 30 | 0.099 ps (spine_rc fall same wire_delay) | 4.22% | independent simulation, wire delay: 0.3 ps | 0 |
| slew | 30 | 0.326 ps (q2_gate_m2_60 rise same slew) | 1.10% | independent simulation, time figures: 0.2% or 0.5 ps | 0 |
| clk_to_q | 30 | 0.082 ps (spine_rc rise same clk_to_q) | 0.03% | independent simulation, time figures: 0.2% or 0.5 ps | 0 |
| delta | 20 | 0.166 ps (spine_rc fall same delta) | 0.56% | independent simulation, time figures: 0.2% or 0.5 ps | 0 |
| peak | 10 | 2.470 mV (q2_scd_m2_80 glitch_high peak) | 0.66% | independent simulation, glitch peak: 1.0% or 1 mV | 0 |
| width | 10 | 0.424 ps (q2_scd_m2_80 glitch_high width) | 0.74% | independent simulation, time figures: 0.2% or 0.5 ps | 0 |
| aggressor_delay | 22 | 0.079 ps (q2_gate_m2_60 aggressor_delay agg2_fall) | 0.17% | independent simulation, time figures: 0.2% or 0.5 ps | 0 |
| worst delay | 20 | 0.164 ps (q2_gaten_m3_600_3agg worst fall same delay) | 0.08% | independent simulation, time figures: 0.2% or 0.5 ps | 0 |
| worst wire_delay | 20 | 0.241 ps (q2_gate_m2_60 worst rise opposite wire_delay) | 9.51% | independent simulation, wire delay: 0.3 ps | 0 |
| worst slew | 20 | 0.179 ps (q2_gate_m2_60 worst rise opposite slew) | 0.22% | independent simulation, time figures: 0.2% or 0.5 ps | 0 |
| worst clk_to_q | 20 | 0.150 ps (q2_gate_m2_60 worst rise opposite clk_to_q) | 0.07% | independent simulation, time figures: 0.2% or 0.5 ps | 0 |
| worst delta | 20 | 0.118 ps (q2_gate_m2_60 worst fall same delta) | 0.69% | independent simulation, time figures: 0.2% or 0.5 ps | 0 |
| worst peak | 10 | 0.750 mV (q2_gate_m2_60 worst glitch_high peak) | 0.59% | independent simulation, glitch peak: 1.0% or 1 mV | 0 |
| worst width | 10 | 0.243 ps (q2_rstb_m3_200_low worst glitch_low width) | 0.71% | independent simulation, time figures: 0.2% or 0.5 ps | 0 |

## Aggressor placement (driver-pin crossing minus its aim, largest |error|)

| case | kit | independent, calibrated | kit - independent | independent, exact |
|---|---|---|---|---|
| spine_rc | 15.67 ps | 15.64 ps | 0.079 ps | 0.182 ps |
| q2_gaten_m3_600_3agg | 17.32 ps | 17.35 ps | 0.053 ps | 0.053 ps |
| q2_scd_m2_80 | 13.84 ps | 13.82 ps | 0.073 ps | 0.014 ps |
| q2_gate_m2_60 | 5.71 ps | 5.72 ps | 0.085 ps | 0.008 ps |
| q2_rstb_m3_200_low | 1.15 ps | 1.15 ps | 0.066 ps | 0.008 ps |

## Disagreements over 0.5 ps / 0.5 mV (calibrated placement)

- q2_scd_m2_80 glitch_low peak: kit 284.756 mV, independent 286.642 mV (-1.886 mV); the independent run again at the kit's 5 ps step: 284.849 mV (kit minus that -0.093 mV)
- q2_scd_m2_80 glitch_high peak: kit -409.830 mV, independent -412.300 mV (+2.470 mV); the independent run again at the kit's 5 ps step: -409.865 mV (kit minus that +0.035 mV)
- q2_scd_m2_80 worst glitch_high peak: kit -414.549 mV, independent -415.051 mV (+0.501 mV); the independent run again at the kit's 5 ps step: -414.557 mV (kit minus that +0.008 mV)
- q2_gate_m2_60 glitch_high peak: kit -314.037 mV, independent -314.675 mV (+0.638 mV); the independent run again at the kit's 5 ps step: -314.043 mV (kit minus that +0.006 mV)
- q2_gate_m2_60 worst glitch_low peak: kit 219.793 mV, independent 220.346 mV (-0.553 mV); the independent run again at the kit's 5 ps step: 219.805 mV (kit minus that -0.011 mV)
- q2_gate_m2_60 worst glitch_high peak: kit -314.258 mV, independent -315.008 mV (+0.750 mV); the independent run again at the kit's 5 ps step: -314.252 mV (kit minus that -0.006 mV)

## The kit's figures against exact placement (differences over 0.5 ps / 0.5 mV)

The kit calls its points skew 0 (or its worst skews) where its aggressor driver pins actually cross as the placement table shows; played exactly there:

| case | figure | kit | independent, exact | exact - kit |
|---|---|---|---|---|
| q2_scd_m2_80 | fall opposite slew | 112.472 | 71.434 | -41.038 ps |
| spine_rc | fall same clk_to_q | 422.344 | 431.709 | +9.364 ps |
| q2_gaten_m3_600_3agg | rise same delta | -57.469 | -48.189 | +9.280 ps |
| q2_gaten_m3_600_3agg | rise same delay | 403.594 | 412.857 | +9.262 ps |
| spine_rc | fall same delta | -52.708 | -43.736 | +8.972 ps |
| spine_rc | rise same clk_to_q | 511.794 | 520.732 | +8.937 ps |
| spine_rc | fall same delay | 428.691 | 437.601 | +8.910 ps |
| q2_gaten_m3_600_3agg | fall same delta | -51.905 | -43.019 | +8.886 ps |
| q2_gaten_m3_600_3agg | fall same delay | 338.919 | 347.754 | +8.834 ps |
| q2_gaten_m3_600_3agg | rise same clk_to_q | 395.969 | 404.334 | +8.365 ps |
| spine_rc | rise same delta | -55.965 | -47.632 | +8.333 ps |
| spine_rc | rise same delay | 518.371 | 526.685 | +8.314 ps |
| q2_gaten_m3_600_3agg | fall same clk_to_q | 330.959 | 338.483 | +7.524 ps |
| spine_rc | fall same slew | 163.323 | 170.463 | +7.140 ps |
| q2_gaten_m3_600_3agg | fall same slew | 80.157 | 86.721 | +6.565 ps |
| q2_gaten_m3_600_3agg | rise same slew | 103.655 | 109.894 | +6.239 ps |
| spine_rc | rise same slew | 208.091 | 213.691 | +5.600 ps |
| q2_scd_m2_80 | rise same delta | -19.525 | -15.072 | +4.453 ps |
| q2_scd_m2_80 | rise same delay | 291.184 | 295.610 | +4.426 ps |
| q2_scd_m2_80 | rise same clk_to_q | 289.811 | 294.185 | +4.374 ps |
| q2_scd_m2_80 | fall same delta | -17.650 | -13.506 | +4.144 ps |
| q2_scd_m2_80 | fall same delay | 252.526 | 256.603 | +4.077 ps |
| spine_rc | worst rise same slew | 131.085 | 127.050 | -4.036 ps |
| q2_scd_m2_80 | fall same clk_to_q | 251.218 | 255.142 | +3.924 ps |
| spine_rc | worst fall same slew | 96.756 | 92.962 | -3.794 ps |
| q2_scd_m2_80 | worst fall opposite slew | 118.168 | 114.907 | -3.261 ps |
| q2_gaten_m3_600_3agg | worst fall same slew | 131.712 | 128.532 | -3.179 ps |
| q2_scd_m2_80 | worst fall same slew | 72.217 | 69.334 | -2.883 ps |
| q2_scd_m2_80 | worst rise same slew | 79.668 | 76.826 | -2.842 ps |
| q2_gaten_m3_600_3agg | worst fall opposite delay | 608.250 | 605.422 | -2.829 ps |
| q2_gaten_m3_600_3agg | worst fall opposite delta | 217.426 | 214.649 | -2.777 ps |
| q2_gaten_m3_600_3agg | worst rise same slew | 199.958 | 197.319 | -2.638 ps |
| q2_gaten_m3_600_3agg | worst rise opposite clk_to_q | 720.338 | 717.719 | -2.619 ps |
| spine_rc | worst fall opposite clk_to_q | 897.531 | 894.957 | -2.574 ps |
| spine_rc | worst fall opposite delay | 916.266 | 913.702 | -2.565 ps |
| spine_rc | worst fall opposite delta | 434.868 | 432.365 | -2.503 ps |
| spine_rc | worst fall opposite slew | 846.186 | 843.691 | -2.495 ps |
| q2_gaten_m3_600_3agg | worst rise opposite delay | 743.179 | 740.703 | -2.476 ps |
| q2_gaten_m3_600_3agg | worst rise opposite delta | 282.115 | 279.657 | -2.458 ps |
| q2_gaten_m3_600_3agg | worst rise opposite slew | 591.347 | 588.965 | -2.382 ps |
| q2_gaten_m3_600_3agg | worst fall opposite slew | 449.938 | 447.668 | -2.270 ps |
| q2_gate_m2_60 | worst fall opposite slew | 78.911 | 76.746 | -2.164 ps |
| q2_gate_m2_60 | fall opposite slew | 78.911 | 76.746 | -2.164 ps |
| spine_rc | worst rise opposite clk_to_q | 1112.868 | 1110.710 | -2.158 ps |
| spine_rc | worst rise opposite delay | 1131.779 | 1129.621 | -2.158 ps |
| spine_rc | worst rise opposite slew | 1112.232 | 1110.085 | -2.146 ps |
| spine_rc | worst rise opposite delta | 557.443 | 555.304 | -2.139 ps |
| q2_gate_m2_60 | fall same delta | -11.587 | -9.541 | +2.047 ps |
| q2_gate_m2_60 | fall same delay | 246.410 | 248.382 | +1.972 ps |
| q2_gate_m2_60 | rise same delta | -12.357 | -10.397 | +1.959 ps |
| q2_gate_m2_60 | rise same delay | 283.664 | 285.589 | +1.924 ps |
| q2_gate_m2_60 | rise same clk_to_q | 282.653 | 284.554 | +1.901 ps |
| q2_gate_m2_60 | fall same clk_to_q | 245.415 | 247.303 | +1.888 ps |
| q2_scd_m2_80 | worst rise opposite slew | 155.969 | 154.099 | -1.870 ps |
| spine_rc | worst fall same delta | -290.362 | -288.513 | +1.849 ps |
| spine_rc | worst fall same delay | 191.036 | 192.824 | +1.788 ps |
| q2_scd_m2_80 | fall same slew | 31.100 | 32.878 | +1.778 ps |
| spine_rc | worst glitch_high width | 343.841 | 345.512 | +1.670 ps |
| spine_rc | worst fall same clk_to_q | 190.160 | 191.791 | +1.630 ps |
| q2_scd_m2_80 | rise opposite slew | 85.518 | 83.923 | -1.594 ps |
| q2_gaten_m3_600_3agg | worst fall same clk_to_q | 214.625 | 216.128 | +1.503 ps |
| q2_gaten_m3_600_3agg | worst fall opposite clk_to_q | 579.397 | 577.906 | -1.491 ps |
| q2_scd_m2_80 | rise same slew | 36.937 | 38.405 | +1.468 ps |
| q2_gaten_m3_600_3agg | fall opposite slew | 237.170 | 235.723 | -1.448 ps |
| q2_gaten_m3_600_3agg | worst fall same delta | -175.020 | -173.575 | +1.445 ps |
| spine_rc | worst rise same delta | -362.318 | -360.911 | +1.407 ps |
| q2_gaten_m3_600_3agg | worst fall same delay | 215.805 | 217.197 | +1.393 ps |
| spine_rc | worst rise same delay | 212.019 | 213.406 | +1.388 ps |
| q2_gate_m2_60 | worst rise same slew | 62.688 | 61.330 | -1.358 ps |
| spine_rc | glitch_high width | 343.698 | 345.045 | +1.347 ps |
| q2_gaten_m3_600_3agg | worst fall opposite wire_delay | 28.853 | 27.516 | -1.337 ps |
| q2_gaten_m3_600_3agg | fall same wire_delay | 7.960 | 9.271 | +1.311 ps |
| q2_gaten_m3_600_3agg | fall opposite delay | 588.312 | 587.008 | -1.303 ps |
| spine_rc | worst glitch_low width | 276.933 | 278.221 | +1.289 ps |
| spine_rc | glitch_low width | 276.933 | 278.221 | +1.289 ps |
| q2_gate_m2_60 | worst fall same slew | 54.271 | 52.992 | -1.279 ps |
| spine_rc | worst rise same clk_to_q | 211.104 | 212.379 | +1.275 ps |
| spine_rc | worst glitch_high peak | -738.570 | -737.296 | +1.274 mV |
| q2_gaten_m3_600_3agg | fall opposite delta | 197.487 | 196.236 | -1.252 ps |
| q2_scd_m2_80 | worst rise opposite delay | 380.899 | 379.669 | -1.230 ps |
| q2_scd_m2_80 | worst rise opposite delta | 70.191 | 68.987 | -1.203 ps |
| q2_gaten_m3_600_3agg | fall opposite clk_to_q | 561.029 | 559.852 | -1.176 ps |
| q2_gate_m2_60 | rise opposite slew | 100.740 | 99.599 | -1.141 ps |
| q2_scd_m2_80 | worst rise opposite clk_to_q | 377.239 | 376.146 | -1.093 ps |
| q2_gaten_m3_600_3agg | rise opposite delay | 711.234 | 710.219 | -1.015 ps |
| q2_gaten_m3_600_3agg | rise opposite clk_to_q | 684.251 | 683.239 | -1.013 ps |
| q2_gaten_m3_600_3agg | rise opposite delta | 250.171 | 249.173 | -0.998 ps |
| q2_gate_m2_60 | rise same slew | 30.030 | 31.020 | +0.990 ps |
| q2_gate_m2_60 | fall same slew | 26.355 | 27.279 | +0.924 ps |
| q2_gaten_m3_600_3agg | rise same wire_delay | 7.625 | 8.522 | +0.897 ps |
| q2_gate_m2_60 | worst rise opposite slew | 106.755 | 105.966 | -0.789 ps |
| q2_scd_m2_80 | rise opposite delay | 374.926 | 374.196 | -0.729 ps |
| q2_gate_m2_60 | worst glitch_high peak | -314.258 | -314.974 | -0.716 mV |
| q2_scd_m2_80 | rise opposite clk_to_q | 371.496 | 370.788 | -0.708 ps |
| q2_scd_m2_80 | rise opposite delta | 64.218 | 63.515 | -0.703 ps |
| spine_rc | fall opposite delay | 889.392 | 888.690 | -0.701 ps |
| spine_rc | fall opposite clk_to_q | 870.533 | 869.832 | -0.701 ps |
| spine_rc | glitch_high peak | -738.452 | -737.784 | +0.669 mV |
| q2_gaten_m3_600_3agg | glitch_high peak | -587.440 | -586.780 | +0.660 mV |
| q2_gate_m2_60 | worst rise opposite wire_delay | 3.716 | 3.065 | -0.651 ps |
| spine_rc | fall opposite delta | 407.993 | 407.353 | -0.640 ps |
| q2_scd_m2_80 | worst fall same delta | -56.463 | -55.830 | +0.633 ps |
| spine_rc | worst glitch_low peak | 651.770 | 651.147 | -0.624 mV |
| spine_rc | glitch_low peak | 651.770 | 651.147 | -0.624 mV |
| spine_rc | rise same wire_delay | 6.577 | 5.954 | -0.623 ps |
| q2_scd_m2_80 | glitch_high peak | -409.830 | -409.230 | +0.600 mV |
| q2_scd_m2_80 | worst fall same clk_to_q | 213.345 | 213.924 | +0.579 ps |
| q2_scd_m2_80 | worst fall same delay | 213.713 | 214.278 | +0.566 ps |
| q2_gaten_m3_600_3agg | worst rise same clk_to_q | 247.335 | 247.889 | +0.554 ps |
| q2_scd_m2_80 | worst fall opposite clk_to_q | 315.958 | 316.509 | +0.551 ps |
| q2_gaten_m3_600_3agg | glitch_high width | 203.089 | 203.631 | +0.542 ps |

## Every figure

| case | figure | kit | independent | kit - ind. | bound | gate | exact | kit - exact |
|---|---|---|---|---|---|---|---|---|
| spine_rc | rise quiet delay | 574.336 | 574.317 | +0.019 | 1.149 | ok | 574.317 | +0.019 |
| spine_rc | rise quiet wire_delay | 18.915 | 18.912 | +0.003 | 0.300 | ok | 18.912 | +0.003 |
| spine_rc | rise quiet slew | 550.445 | 550.443 | +0.003 | 1.101 | ok | 550.443 | +0.003 |
| spine_rc | rise quiet clk_to_q | 555.421 | 555.405 | +0.016 | 1.111 | ok | 555.405 | +0.016 |
| spine_rc | rise same delay | 518.371 | 518.445 | -0.074 | 1.037 | ok | 526.685 | -8.314 |
| spine_rc | rise same wire_delay | 6.577 | 6.568 | +0.009 | 0.300 | ok | 5.954 | +0.623 |
| spine_rc | rise same slew | 208.091 | 208.081 | +0.010 | 0.500 | ok | 213.691 | -5.600 |
| spine_rc | rise same clk_to_q | 511.794 | 511.877 | -0.082 | 1.024 | ok | 520.732 | -8.937 |
| spine_rc | rise opposite delay | 1087.423 | 1087.410 | +0.013 | 2.175 | ok | 1087.076 | +0.347 |
| spine_rc | rise opposite wire_delay | 18.913 | 18.913 | -0.000 | 0.300 | ok | 18.913 | -0.000 |
| spine_rc | rise opposite slew | 550.519 | 550.513 | +0.007 | 1.101 | ok | 550.512 | +0.007 |
| spine_rc | rise opposite clk_to_q | 1068.510 | 1068.497 | +0.014 | 2.137 | ok | 1068.163 | +0.347 |
| spine_rc | rise same delta | -55.965 | -55.872 | -0.093 | 0.500 | ok | -47.632 | -8.333 |
| spine_rc | rise opposite delta | 513.087 | 513.093 | -0.006 | 1.026 | ok | 512.759 | +0.328 |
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
| spine_rc | worst rise same delay | 212.019 | 211.961 | +0.058 | 0.500 | ok | 213.406 | -1.388 |
| spine_rc | worst rise same wire_delay | 0.914 | 0.926 | -0.011 | 0.300 | ok | 1.027 | -0.113 |
| spine_rc | worst rise same slew | 131.085 | 130.965 | +0.120 | 0.500 | ok | 127.050 | +4.036 |
| spine_rc | worst rise same clk_to_q | 211.104 | 211.035 | +0.069 | 0.500 | ok | 212.379 | -1.275 |
| spine_rc | worst rise same delta | -362.318 | -362.356 | +0.039 | 0.725 | ok | -360.911 | -1.407 |
| spine_rc | worst rise opposite delay | 1131.779 | 1131.759 | +0.020 | 2.264 | ok | 1129.621 | +2.158 |
| spine_rc | worst rise opposite wire_delay | 18.911 | 18.911 | +0.000 | 0.300 | ok | 18.911 | -0.000 |
| spine_rc | worst rise opposite slew | 1112.232 | 1112.223 | +0.009 | 2.224 | ok | 1110.085 | +2.146 |
| spine_rc | worst rise opposite clk_to_q | 1112.868 | 1112.848 | +0.020 | 2.226 | ok | 1110.710 | +2.158 |
| spine_rc | worst rise opposite delta | 557.443 | 557.442 | +0.001 | 1.115 | ok | 555.304 | +2.139 |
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
| q2_gaten_m3_600_3agg | rise quiet delay | 461.063 | 461.046 | +0.017 | 0.922 | ok | 461.046 | +0.017 |
| q2_gaten_m3_600_3agg | rise quiet wire_delay | 26.927 | 26.931 | -0.004 | 0.300 | ok | 26.931 | -0.004 |
| q2_gaten_m3_600_3agg | rise quiet slew | 307.831 | 307.819 | +0.012 | 0.616 | ok | 307.819 | +0.012 |
| q2_gaten_m3_600_3agg | rise quiet clk_to_q | 434.136 | 434.115 | +0.022 | 0.868 | ok | 434.115 | +0.022 |
| q2_gaten_m3_600_3agg | rise same delay | 403.594 | 403.629 | -0.034 | 0.807 | ok | 412.857 | -9.262 |
| q2_gaten_m3_600_3agg | rise same wire_delay | 7.625 | 7.607 | +0.018 | 0.300 | ok | 8.522 | -0.897 |
| q2_gaten_m3_600_3agg | rise same slew | 103.655 | 103.613 | +0.042 | 0.500 | ok | 109.894 | -6.239 |
| q2_gaten_m3_600_3agg | rise same clk_to_q | 395.969 | 396.021 | -0.052 | 0.792 | ok | 404.334 | -8.365 |
| q2_gaten_m3_600_3agg | rise opposite delay | 711.234 | 711.227 | +0.007 | 1.422 | ok | 710.219 | +1.015 |
| q2_gaten_m3_600_3agg | rise opposite wire_delay | 26.983 | 26.978 | +0.005 | 0.300 | ok | 26.981 | +0.002 |
| q2_gaten_m3_600_3agg | rise opposite slew | 308.538 | 308.528 | +0.010 | 0.617 | ok | 308.422 | +0.116 |
| q2_gaten_m3_600_3agg | rise opposite clk_to_q | 684.251 | 684.249 | +0.002 | 1.368 | ok | 683.239 | +1.013 |
| q2_gaten_m3_600_3agg | rise same delta | -57.469 | -57.417 | -0.052 | 0.500 | ok | -48.189 | -9.280 |
| q2_gaten_m3_600_3agg | rise opposite delta | 250.171 | 250.182 | -0.010 | 0.500 | ok | 249.173 | +0.998 |
| q2_gaten_m3_600_3agg | fall quiet delay | 390.824 | 390.773 | +0.052 | 0.782 | ok | 390.773 | +0.052 |
| q2_gaten_m3_600_3agg | fall quiet wire_delay | 26.657 | 26.660 | -0.004 | 0.300 | ok | 26.660 | -0.004 |
| q2_gaten_m3_600_3agg | fall quiet slew | 230.195 | 230.187 | +0.008 | 0.500 | ok | 230.187 | +0.008 |
| q2_gaten_m3_600_3agg | fall quiet clk_to_q | 364.168 | 364.112 | +0.056 | 0.728 | ok | 364.112 | +0.056 |
| q2_gaten_m3_600_3agg | fall same delay | 338.919 | 338.957 | -0.038 | 0.678 | ok | 347.754 | -8.834 |
| q2_gaten_m3_600_3agg | fall same wire_delay | 7.960 | 7.986 | -0.026 | 0.300 | ok | 9.271 | -1.311 |
| q2_gaten_m3_600_3agg | fall same slew | 80.157 | 80.080 | +0.077 | 0.500 | ok | 86.721 | -6.565 |
| q2_gaten_m3_600_3agg | fall same clk_to_q | 330.959 | 330.971 | -0.012 | 0.662 | ok | 338.483 | -7.524 |
| q2_gaten_m3_600_3agg | fall opposite delay | 588.312 | 588.256 | +0.055 | 1.177 | ok | 587.008 | +1.303 |
| q2_gaten_m3_600_3agg | fall opposite wire_delay | 27.283 | 27.282 | +0.001 | 0.300 | ok | 27.156 | +0.127 |
| q2_gaten_m3_600_3agg | fall opposite slew | 237.170 | 237.161 | +0.010 | 0.500 | ok | 235.723 | +1.448 |
| q2_gaten_m3_600_3agg | fall opposite clk_to_q | 561.029 | 560.974 | +0.054 | 1.122 | ok | 559.852 | +1.176 |
| q2_gaten_m3_600_3agg | fall same delta | -51.905 | -51.816 | -0.089 | 0.500 | ok | -43.019 | -8.886 |
| q2_gaten_m3_600_3agg | fall opposite delta | 197.487 | 197.484 | +0.004 | 0.500 | ok | 196.236 | +1.252 |
| q2_gaten_m3_600_3agg | glitch_low peak | 480.752 | 481.069 | -0.317 | 4.811 | ok | 480.468 | +0.284 |
| q2_gaten_m3_600_3agg | glitch_low width | 169.115 | 169.030 | +0.085 | 0.500 | ok | 169.521 | -0.406 |
| q2_gaten_m3_600_3agg | glitch_high peak | -587.440 | -587.713 | +0.273 | 5.877 | ok | -586.780 | -0.660 |
| q2_gaten_m3_600_3agg | glitch_high width | 203.089 | 203.006 | +0.083 | 0.500 | ok | 203.631 | -0.542 |
| q2_gaten_m3_600_3agg | aggressor_delay agg1_rise | 86.579 | 86.596 | -0.017 | 0.500 | ok | 86.596 | -0.017 |
| q2_gaten_m3_600_3agg | aggressor_delay agg1_fall | 80.066 | 80.103 | -0.037 | 0.500 | ok | 80.103 | -0.037 |
| q2_gaten_m3_600_3agg | aggressor_delay agg2_rise | 93.126 | 93.082 | +0.044 | 0.500 | ok | 93.082 | +0.044 |
| q2_gaten_m3_600_3agg | aggressor_delay agg2_fall | 99.209 | 99.207 | +0.003 | 0.500 | ok | 99.207 | +0.003 |
| q2_gaten_m3_600_3agg | aggressor_delay agg3_rise | 80.318 | 80.346 | -0.028 | 0.500 | ok | 80.346 | -0.028 |
| q2_gaten_m3_600_3agg | aggressor_delay agg3_fall | 74.845 | 74.889 | -0.044 | 0.500 | ok | 74.889 | -0.044 |
| q2_gaten_m3_600_3agg | worst rise same delay | 247.760 | 247.731 | +0.029 | 0.500 | ok | 248.151 | -0.391 |
| q2_gaten_m3_600_3agg | worst rise same wire_delay | 0.425 | 0.397 | +0.028 | 0.300 | ok | 0.262 | +0.163 |
| q2_gaten_m3_600_3agg | worst rise same slew | 199.958 | 199.945 | +0.013 | 0.500 | ok | 197.319 | +2.638 |
| q2_gaten_m3_600_3agg | worst rise same clk_to_q | 247.335 | 247.334 | +0.001 | 0.500 | ok | 247.889 | -0.554 |
| q2_gaten_m3_600_3agg | worst rise same delta | -213.303 | -213.315 | +0.011 | 0.500 | ok | -212.895 | -0.409 |
| q2_gaten_m3_600_3agg | worst rise opposite delay | 743.179 | 743.142 | +0.037 | 1.486 | ok | 740.703 | +2.476 |
| q2_gaten_m3_600_3agg | worst rise opposite wire_delay | 22.841 | 22.848 | -0.007 | 0.300 | ok | 22.984 | -0.143 |
| q2_gaten_m3_600_3agg | worst rise opposite slew | 591.347 | 591.333 | +0.014 | 1.183 | ok | 588.965 | +2.382 |
| q2_gaten_m3_600_3agg | worst rise opposite clk_to_q | 720.338 | 720.294 | +0.044 | 1.441 | ok | 717.719 | +2.619 |
| q2_gaten_m3_600_3agg | worst rise opposite delta | 282.115 | 282.096 | +0.019 | 0.564 | ok | 279.657 | +2.458 |
| q2_gaten_m3_600_3agg | worst fall same delay | 215.805 | 215.641 | +0.164 | 0.500 | ok | 217.197 | -1.393 |
| q2_gaten_m3_600_3agg | worst fall same wire_delay | 1.179 | 1.158 | +0.021 | 0.300 | ok | 1.069 | +0.110 |
| q2_gaten_m3_600_3agg | worst fall same slew | 131.712 | 131.685 | +0.027 | 0.500 | ok | 128.532 | +3.179 |
| q2_gaten_m3_600_3agg | worst fall same clk_to_q | 214.625 | 214.483 | +0.142 | 0.500 | ok | 216.128 | -1.503 |
| q2_gaten_m3_600_3agg | worst fall same delta | -175.020 | -175.132 | +0.112 | 0.500 | ok | -173.575 | -1.445 |
| q2_gaten_m3_600_3agg | worst fall opposite delay | 608.250 | 608.191 | +0.059 | 1.216 | ok | 605.422 | +2.829 |
| q2_gaten_m3_600_3agg | worst fall opposite wire_delay | 28.853 | 28.893 | -0.040 | 0.300 | ok | 27.516 | +1.337 |
| q2_gaten_m3_600_3agg | worst fall opposite slew | 449.938 | 449.933 | +0.005 | 0.900 | ok | 447.668 | +2.270 |
| q2_gaten_m3_600_3agg | worst fall opposite clk_to_q | 579.397 | 579.299 | +0.099 | 1.159 | ok | 577.906 | +1.491 |
| q2_gaten_m3_600_3agg | worst fall opposite delta | 217.426 | 217.419 | +0.007 | 0.500 | ok | 214.649 | +2.777 |
| q2_gaten_m3_600_3agg | worst glitch_low peak | 483.440 | 483.664 | -0.224 | 4.837 | ok | 483.494 | -0.053 |
| q2_gaten_m3_600_3agg | worst glitch_low width | 167.095 | 167.014 | +0.081 | 0.500 | ok | 167.095 | -0.000 |
| q2_gaten_m3_600_3agg | worst glitch_high peak | -588.448 | -588.545 | +0.097 | 5.885 | ok | -588.125 | -0.323 |
| q2_gaten_m3_600_3agg | worst glitch_high width | 202.448 | 202.443 | +0.004 | 0.500 | ok | 202.844 | -0.396 |
| q2_scd_m2_80 | rise quiet delay | 310.708 | 310.682 | +0.026 | 0.621 | ok | 310.682 | +0.026 |
| q2_scd_m2_80 | rise quiet wire_delay | 3.332 | 3.346 | -0.014 | 0.300 | ok | 3.346 | -0.014 |
| q2_scd_m2_80 | rise quiet slew | 83.459 | 83.387 | +0.072 | 0.500 | ok | 83.387 | +0.072 |
| q2_scd_m2_80 | rise quiet clk_to_q | 307.377 | 307.336 | +0.041 | 0.615 | ok | 307.336 | +0.041 |
| q2_scd_m2_80 | rise same delay | 291.184 | 291.226 | -0.042 | 0.582 | ok | 295.610 | -4.426 |
| q2_scd_m2_80 | rise same wire_delay | 1.373 | 1.364 | +0.009 | 0.300 | ok | 1.425 | -0.052 |
| q2_scd_m2_80 | rise same slew | 36.937 | 36.798 | +0.139 | 0.500 | ok | 38.405 | -1.468 |
| q2_scd_m2_80 | rise same clk_to_q | 289.811 | 289.861 | -0.050 | 0.580 | ok | 294.185 | -4.374 |
| q2_scd_m2_80 | rise opposite delay | 374.926 | 374.862 | +0.063 | 0.750 | ok | 374.196 | +0.729 |
| q2_scd_m2_80 | rise opposite wire_delay | 3.430 | 3.429 | +0.001 | 0.300 | ok | 3.408 | +0.022 |
| q2_scd_m2_80 | rise opposite slew | 85.518 | 85.410 | +0.108 | 0.500 | ok | 83.923 | +1.594 |
| q2_scd_m2_80 | rise opposite clk_to_q | 371.496 | 371.434 | +0.062 | 0.743 | ok | 370.788 | +0.708 |
| q2_scd_m2_80 | rise same delta | -19.525 | -19.456 | -0.068 | 0.500 | ok | -15.072 | -4.453 |
| q2_scd_m2_80 | rise opposite delta | 64.218 | 64.181 | +0.037 | 0.500 | ok | 63.515 | +0.703 |
| q2_scd_m2_80 | fall quiet delay | 270.176 | 270.109 | +0.067 | 0.540 | ok | 270.109 | +0.067 |
| q2_scd_m2_80 | fall quiet wire_delay | 3.297 | 3.298 | -0.001 | 0.300 | ok | 3.298 | -0.001 |
| q2_scd_m2_80 | fall quiet slew | 65.598 | 65.563 | +0.035 | 0.500 | ok | 65.563 | +0.035 |
| q2_scd_m2_80 | fall quiet clk_to_q | 266.878 | 266.810 | +0.068 | 0.534 | ok | 266.810 | +0.068 |
| q2_scd_m2_80 | fall same delay | 252.526 | 252.483 | +0.043 | 0.505 | ok | 256.603 | -4.077 |
| q2_scd_m2_80 | fall same wire_delay | 1.308 | 1.333 | -0.025 | 0.300 | ok | 1.461 | -0.152 |
| q2_scd_m2_80 | fall same slew | 31.100 | 30.922 | +0.179 | 0.500 | ok | 32.878 | -1.778 |
| q2_scd_m2_80 | fall same clk_to_q | 251.218 | 251.150 | +0.068 | 0.502 | ok | 255.142 | -3.924 |
| q2_scd_m2_80 | fall opposite delay | 319.571 | 319.503 | +0.068 | 0.639 | ok | 319.222 | +0.349 |
| q2_scd_m2_80 | fall opposite wire_delay | 3.729 | 3.724 | +0.005 | 0.300 | ok | 3.592 | +0.137 |
| q2_scd_m2_80 | fall opposite slew | 112.472 | 112.602 | -0.130 | 0.500 | ok | 71.434 | +41.038 |
| q2_scd_m2_80 | fall opposite clk_to_q | 315.842 | 315.779 | +0.063 | 0.632 | ok | 315.629 | +0.212 |
| q2_scd_m2_80 | fall same delta | -17.650 | -17.626 | -0.024 | 0.500 | ok | -13.506 | -4.144 |
| q2_scd_m2_80 | fall opposite delta | 49.395 | 49.394 | +0.001 | 0.500 | ok | 49.113 | +0.282 |
| q2_scd_m2_80 | glitch_low peak | 284.756 | 286.642 | -1.886 | 2.866 | ok | 284.469 | +0.287 |
| q2_scd_m2_80 | glitch_low width | 57.318 | 56.899 | +0.419 | 0.500 | ok | 57.809 | -0.491 |
| q2_scd_m2_80 | glitch_high peak | -409.830 | -412.300 | +2.470 | 4.123 | ok | -409.230 | -0.600 |
| q2_scd_m2_80 | glitch_high width | 65.950 | 65.526 | +0.424 | 0.500 | ok | 66.442 | -0.492 |
| q2_scd_m2_80 | aggressor_delay agg1_rise | 63.911 | 63.942 | -0.031 | 0.500 | ok | 63.942 | -0.031 |
| q2_scd_m2_80 | aggressor_delay agg1_fall | 60.223 | 60.274 | -0.051 | 0.500 | ok | 60.274 | -0.051 |
| q2_scd_m2_80 | aggressor_delay agg2_rise | 88.185 | 88.160 | +0.026 | 0.500 | ok | 88.160 | +0.026 |
| q2_scd_m2_80 | aggressor_delay agg2_fall | 95.159 | 95.168 | -0.010 | 0.500 | ok | 95.168 | -0.010 |
| q2_scd_m2_80 | worst rise same delay | 250.474 | 250.452 | +0.022 | 0.501 | ok | 250.902 | -0.427 |
| q2_scd_m2_80 | worst rise same wire_delay | 0.729 | 0.702 | +0.027 | 0.300 | ok | 0.674 | +0.056 |
| q2_scd_m2_80 | worst rise same slew | 79.668 | 79.632 | +0.036 | 0.500 | ok | 76.826 | +2.842 |
| q2_scd_m2_80 | worst rise same clk_to_q | 249.745 | 249.750 | -0.005 | 0.500 | ok | 250.228 | -0.483 |
| q2_scd_m2_80 | worst rise same delta | -60.234 | -60.230 | -0.004 | 0.500 | ok | -59.780 | -0.454 |
| q2_scd_m2_80 | worst rise opposite delay | 380.899 | 380.839 | +0.060 | 0.762 | ok | 379.669 | +1.230 |
| q2_scd_m2_80 | worst rise opposite wire_delay | 3.660 | 3.660 | -0.001 | 0.300 | ok | 3.523 | +0.137 |
| q2_scd_m2_80 | worst rise opposite slew | 155.969 | 155.873 | +0.096 | 0.500 | ok | 154.099 | +1.870 |
| q2_scd_m2_80 | worst rise opposite clk_to_q | 377.239 | 377.179 | +0.060 | 0.754 | ok | 376.146 | +1.093 |
| q2_scd_m2_80 | worst rise opposite delta | 70.191 | 70.157 | +0.033 | 0.500 | ok | 68.987 | +1.203 |
| q2_scd_m2_80 | worst fall same delay | 213.713 | 213.599 | +0.113 | 0.500 | ok | 214.278 | -0.566 |
| q2_scd_m2_80 | worst fall same wire_delay | 0.367 | 0.341 | +0.026 | 0.300 | ok | 0.354 | +0.013 |
| q2_scd_m2_80 | worst fall same slew | 72.217 | 72.126 | +0.092 | 0.500 | ok | 69.334 | +2.883 |
| q2_scd_m2_80 | worst fall same clk_to_q | 213.345 | 213.258 | +0.087 | 0.500 | ok | 213.924 | -0.579 |
| q2_scd_m2_80 | worst fall same delta | -56.463 | -56.509 | +0.046 | 0.500 | ok | -55.830 | -0.633 |
| q2_scd_m2_80 | worst fall opposite delay | 320.308 | 320.250 | +0.058 | 0.641 | ok | 320.371 | -0.063 |
| q2_scd_m2_80 | worst fall opposite wire_delay | 4.350 | 4.358 | -0.007 | 0.300 | ok | 3.862 | +0.488 |
| q2_scd_m2_80 | worst fall opposite slew | 118.168 | 118.096 | +0.072 | 0.500 | ok | 114.907 | +3.261 |
| q2_scd_m2_80 | worst fall opposite clk_to_q | 315.958 | 315.892 | +0.065 | 0.632 | ok | 316.509 | -0.551 |
| q2_scd_m2_80 | worst fall opposite delta | 50.132 | 50.141 | -0.009 | 0.500 | ok | 50.262 | -0.130 |
| q2_scd_m2_80 | worst glitch_low peak | 288.214 | 288.594 | -0.380 | 2.886 | ok | 288.562 | -0.347 |
| q2_scd_m2_80 | worst glitch_low width | 55.354 | 55.252 | +0.101 | 0.500 | ok | 55.544 | -0.190 |
| q2_scd_m2_80 | worst glitch_high peak | -414.549 | -415.051 | +0.501 | 4.151 | ok | -415.027 | +0.478 |
| q2_scd_m2_80 | worst glitch_high width | 64.351 | 64.252 | +0.099 | 0.500 | ok | 64.539 | -0.188 |
| q2_gate_m2_60 | rise quiet delay | 296.021 | 295.986 | +0.035 | 0.592 | ok | 295.986 | +0.035 |
| q2_gate_m2_60 | rise quiet wire_delay | 2.244 | 2.259 | -0.016 | 0.300 | ok | 2.259 | -0.016 |
| q2_gate_m2_60 | rise quiet slew | 61.848 | 61.782 | +0.066 | 0.500 | ok | 61.782 | +0.066 |
| q2_gate_m2_60 | rise quiet clk_to_q | 293.778 | 293.727 | +0.051 | 0.587 | ok | 293.727 | +0.051 |
| q2_gate_m2_60 | rise same delay | 283.664 | 283.619 | +0.046 | 0.567 | ok | 285.589 | -1.924 |
| q2_gate_m2_60 | rise same wire_delay | 1.012 | 0.971 | +0.041 | 0.300 | ok | 1.035 | -0.023 |
| q2_gate_m2_60 | rise same slew | 30.030 | 29.704 | +0.326 | 0.500 | ok | 31.020 | -0.990 |
| q2_gate_m2_60 | rise same clk_to_q | 282.653 | 282.648 | +0.005 | 0.565 | ok | 284.554 | -1.901 |
| q2_gate_m2_60 | rise opposite delay | 334.896 | 334.844 | +0.053 | 0.670 | ok | 334.541 | +0.355 |
| q2_gate_m2_60 | rise opposite wire_delay | 2.374 | 2.365 | +0.008 | 0.300 | ok | 2.346 | +0.028 |
| q2_gate_m2_60 | rise opposite slew | 100.740 | 100.743 | -0.003 | 0.500 | ok | 99.599 | +1.141 |
| q2_gate_m2_60 | rise opposite clk_to_q | 332.522 | 332.478 | +0.044 | 0.665 | ok | 332.195 | +0.328 |
| q2_gate_m2_60 | rise same delta | -12.357 | -12.367 | +0.010 | 0.500 | ok | -10.397 | -1.959 |
| q2_gate_m2_60 | rise opposite delta | 38.875 | 38.858 | +0.018 | 0.500 | ok | 38.555 | +0.320 |
| q2_gate_m2_60 | fall quiet delay | 257.998 | 257.923 | +0.075 | 0.516 | ok | 257.923 | +0.075 |
| q2_gate_m2_60 | fall quiet wire_delay | 2.216 | 2.203 | +0.013 | 0.300 | ok | 2.203 | +0.013 |
| q2_gate_m2_60 | fall quiet slew | 49.314 | 49.167 | +0.147 | 0.500 | ok | 49.167 | +0.147 |
| q2_gate_m2_60 | fall quiet clk_to_q | 255.782 | 255.719 | +0.062 | 0.511 | ok | 255.719 | +0.062 |
| q2_gate_m2_60 | fall same delay | 246.410 | 246.375 | +0.035 | 0.500 | ok | 248.382 | -1.972 |
| q2_gate_m2_60 | fall same wire_delay | 0.995 | 0.998 | -0.002 | 0.300 | ok | 1.079 | -0.084 |
| q2_gate_m2_60 | fall same slew | 26.355 | 26.083 | +0.272 | 0.500 | ok | 27.279 | -0.924 |
| q2_gate_m2_60 | fall same clk_to_q | 245.415 | 245.377 | +0.038 | 0.500 | ok | 247.303 | -1.888 |
| q2_gate_m2_60 | fall opposite delay | 288.405 | 288.321 | +0.084 | 0.577 | ok | 288.201 | +0.204 |
| q2_gate_m2_60 | fall opposite wire_delay | 2.685 | 2.646 | +0.039 | 0.300 | ok | 2.557 | +0.128 |
| q2_gate_m2_60 | fall opposite slew | 78.911 | 78.877 | +0.033 | 0.500 | ok | 76.746 | +2.164 |
| q2_gate_m2_60 | fall opposite clk_to_q | 285.720 | 285.675 | +0.045 | 0.571 | ok | 285.644 | +0.076 |
| q2_gate_m2_60 | fall same delta | -11.587 | -11.548 | -0.040 | 0.500 | ok | -9.541 | -2.047 |
| q2_gate_m2_60 | fall opposite delta | 30.407 | 30.398 | +0.009 | 0.500 | ok | 30.278 | +0.129 |
| q2_gate_m2_60 | glitch_low peak | 219.440 | 219.897 | -0.456 | 2.199 | ok | 219.562 | -0.121 |
| q2_gate_m2_60 | glitch_low width | 43.985 | 43.900 | +0.085 | 0.500 | ok | 44.012 | -0.027 |
| q2_gate_m2_60 | glitch_high peak | -314.037 | -314.675 | +0.638 | 3.147 | ok | -314.402 | +0.365 |
| q2_gate_m2_60 | glitch_high width | 49.874 | 49.749 | +0.126 | 0.500 | ok | 49.826 | +0.048 |
| q2_gate_m2_60 | aggressor_delay agg1_rise | 88.751 | 88.727 | +0.023 | 0.500 | ok | 88.727 | +0.023 |
| q2_gate_m2_60 | aggressor_delay agg1_fall | 95.368 | 95.370 | -0.002 | 0.500 | ok | 95.370 | -0.002 |
| q2_gate_m2_60 | aggressor_delay agg2_rise | 49.025 | 49.046 | -0.021 | 0.500 | ok | 49.046 | -0.021 |
| q2_gate_m2_60 | aggressor_delay agg2_fall | 47.101 | 47.180 | -0.079 | 0.500 | ok | 47.180 | -0.079 |
| q2_gate_m2_60 | worst rise same delay | 257.276 | 257.284 | -0.008 | 0.515 | ok | 257.377 | -0.101 |
| q2_gate_m2_60 | worst rise same wire_delay | 0.975 | 1.009 | -0.034 | 0.300 | ok | 0.979 | -0.004 |
| q2_gate_m2_60 | worst rise same slew | 62.688 | 62.644 | +0.043 | 0.500 | ok | 61.330 | +1.358 |
| q2_gate_m2_60 | worst rise same clk_to_q | 256.301 | 256.275 | +0.026 | 0.513 | ok | 256.398 | -0.098 |
| q2_gate_m2_60 | worst rise same delta | -38.745 | -38.702 | -0.043 | 0.500 | ok | -38.609 | -0.137 |
| q2_gate_m2_60 | worst rise opposite delay | 338.249 | 338.157 | +0.092 | 0.676 | ok | 337.900 | +0.348 |
| q2_gate_m2_60 | worst rise opposite wire_delay | 3.716 | 3.474 | +0.241 | 0.300 | ok | 3.065 | +0.651 |
| q2_gate_m2_60 | worst rise opposite slew | 106.755 | 106.576 | +0.179 | 0.500 | ok | 105.966 | +0.789 |
| q2_gate_m2_60 | worst rise opposite clk_to_q | 334.533 | 334.683 | -0.150 | 0.669 | ok | 334.836 | -0.303 |
| q2_gate_m2_60 | worst rise opposite delta | 42.228 | 42.171 | +0.056 | 0.500 | ok | 41.914 | +0.313 |
| q2_gate_m2_60 | worst fall same delay | 223.226 | 223.269 | -0.043 | 0.500 | ok | 223.278 | -0.051 |
| q2_gate_m2_60 | worst fall same wire_delay | 1.000 | 1.105 | -0.105 | 0.300 | ok | 1.020 | -0.020 |
| q2_gate_m2_60 | worst fall same slew | 54.271 | 54.238 | +0.033 | 0.500 | ok | 52.992 | +1.279 |
| q2_gate_m2_60 | worst fall same clk_to_q | 222.227 | 222.165 | +0.062 | 0.500 | ok | 222.258 | -0.031 |
| q2_gate_m2_60 | worst fall same delta | -34.771 | -34.653 | -0.118 | 0.500 | ok | -34.645 | -0.126 |
| q2_gate_m2_60 | worst fall opposite delay | 288.405 | 288.321 | +0.084 | 0.577 | ok | 288.201 | +0.204 |
| q2_gate_m2_60 | worst fall opposite wire_delay | 2.685 | 2.646 | +0.039 | 0.300 | ok | 2.557 | +0.128 |
| q2_gate_m2_60 | worst fall opposite slew | 78.911 | 78.877 | +0.033 | 0.500 | ok | 76.746 | +2.164 |
| q2_gate_m2_60 | worst fall opposite clk_to_q | 285.720 | 285.676 | +0.044 | 0.571 | ok | 285.644 | +0.076 |
| q2_gate_m2_60 | worst fall opposite delta | 30.407 | 30.398 | +0.009 | 0.500 | ok | 30.278 | +0.129 |
| q2_gate_m2_60 | worst glitch_low peak | 219.793 | 220.346 | -0.553 | 2.203 | ok | 220.206 | -0.413 |
| q2_gate_m2_60 | worst glitch_low width | 43.803 | 43.687 | +0.115 | 0.500 | ok | 43.770 | +0.032 |
| q2_gate_m2_60 | worst glitch_high peak | -314.258 | -315.008 | +0.750 | 3.150 | ok | -314.974 | +0.716 |
| q2_gate_m2_60 | worst glitch_high width | 49.784 | 49.575 | +0.209 | 0.500 | ok | 49.623 | +0.161 |
| q2_rstb_m3_200_low | rise quiet delay | 292.099 | 292.038 | +0.061 | 0.584 | ok | 292.038 | +0.061 |
| q2_rstb_m3_200_low | rise quiet wire_delay | 2.266 | 2.253 | +0.013 | 0.300 | ok | 2.253 | +0.013 |
| q2_rstb_m3_200_low | rise quiet slew | 55.275 | 55.115 | +0.160 | 0.500 | ok | 55.115 | +0.160 |
| q2_rstb_m3_200_low | rise quiet clk_to_q | 289.833 | 289.785 | +0.048 | 0.580 | ok | 289.785 | +0.048 |
| q2_rstb_m3_200_low | rise same delay | 289.974 | 289.925 | +0.049 | 0.580 | ok | 289.984 | -0.011 |
| q2_rstb_m3_200_low | rise same wire_delay | 2.013 | 2.016 | -0.003 | 0.300 | ok | 2.019 | -0.006 |
| q2_rstb_m3_200_low | rise same slew | 51.249 | 51.158 | +0.091 | 0.500 | ok | 51.111 | +0.139 |
| q2_rstb_m3_200_low | rise same clk_to_q | 287.960 | 287.909 | +0.052 | 0.576 | ok | 287.965 | -0.005 |
| q2_rstb_m3_200_low | rise opposite delay | 294.764 | 294.717 | +0.047 | 0.589 | ok | 294.790 | -0.026 |
| q2_rstb_m3_200_low | rise opposite wire_delay | 2.624 | 2.599 | +0.026 | 0.300 | ok | 2.600 | +0.024 |
| q2_rstb_m3_200_low | rise opposite slew | 59.124 | 59.042 | +0.081 | 0.500 | ok | 58.996 | +0.127 |
| q2_rstb_m3_200_low | rise opposite clk_to_q | 292.139 | 292.118 | +0.021 | 0.584 | ok | 292.190 | -0.051 |
| q2_rstb_m3_200_low | rise same delta | -2.125 | -2.113 | -0.012 | 0.500 | ok | -2.054 | -0.071 |
| q2_rstb_m3_200_low | rise opposite delta | 2.665 | 2.679 | -0.014 | 0.500 | ok | 2.752 | -0.087 |
| q2_rstb_m3_200_low | fall quiet delay | 255.284 | 255.216 | +0.069 | 0.510 | ok | 255.216 | +0.069 |
| q2_rstb_m3_200_low | fall quiet wire_delay | 2.260 | 2.263 | -0.003 | 0.300 | ok | 2.263 | -0.003 |
| q2_rstb_m3_200_low | fall quiet slew | 44.683 | 44.499 | +0.184 | 0.500 | ok | 44.499 | +0.184 |
| q2_rstb_m3_200_low | fall quiet clk_to_q | 253.024 | 252.952 | +0.072 | 0.506 | ok | 252.952 | +0.072 |
| q2_rstb_m3_200_low | fall same delay | 253.440 | 253.377 | +0.063 | 0.507 | ok | 253.431 | +0.009 |
| q2_rstb_m3_200_low | fall same wire_delay | 2.053 | 2.051 | +0.002 | 0.300 | ok | 2.054 | -0.001 |
| q2_rstb_m3_200_low | fall same slew | 41.504 | 41.416 | +0.088 | 0.500 | ok | 41.381 | +0.123 |
| q2_rstb_m3_200_low | fall same clk_to_q | 251.387 | 251.326 | +0.061 | 0.503 | ok | 251.377 | +0.010 |
| q2_rstb_m3_200_low | fall opposite delay | 257.385 | 257.328 | +0.057 | 0.515 | ok | 257.386 | -0.001 |
| q2_rstb_m3_200_low | fall opposite wire_delay | 2.511 | 2.511 | +0.000 | 0.300 | ok | 2.511 | -0.000 |
| q2_rstb_m3_200_low | fall opposite slew | 47.479 | 47.397 | +0.082 | 0.500 | ok | 47.354 | +0.125 |
| q2_rstb_m3_200_low | fall opposite clk_to_q | 254.874 | 254.817 | +0.057 | 0.510 | ok | 254.875 | -0.001 |
| q2_rstb_m3_200_low | fall same delta | -1.844 | -1.838 | -0.006 | 0.500 | ok | -1.785 | -0.059 |
| q2_rstb_m3_200_low | fall opposite delta | 2.100 | 2.112 | -0.012 | 0.500 | ok | 2.170 | -0.070 |
| q2_rstb_m3_200_low | glitch_low peak | 22.219 | 22.254 | -0.036 | 1.000 | ok | 22.252 | -0.033 |
| q2_rstb_m3_200_low | glitch_low width | 35.539 | 35.384 | +0.155 | 0.500 | ok | 35.393 | +0.146 |
| q2_rstb_m3_200_low | glitch_high peak | -32.500 | -32.604 | +0.103 | 1.000 | ok | -32.601 | +0.101 |
| q2_rstb_m3_200_low | glitch_high width | 39.275 | 39.033 | +0.242 | 0.500 | ok | 39.038 | +0.237 |
| q2_rstb_m3_200_low | aggressor_delay agg1_rise | 82.125 | 82.121 | +0.004 | 0.500 | ok | 82.121 | +0.004 |
| q2_rstb_m3_200_low | aggressor_delay agg1_fall | 88.588 | 88.618 | -0.029 | 0.500 | ok | 88.618 | -0.029 |
| q2_rstb_m3_200_low | aggressor_delay agg2_rise | 40.128 | 40.163 | -0.036 | 0.500 | ok | 40.163 | -0.036 |
| q2_rstb_m3_200_low | aggressor_delay agg2_fall | 39.345 | 39.376 | -0.030 | 0.500 | ok | 39.376 | -0.030 |
| q2_rstb_m3_200_low | worst rise same delay | 288.561 | 288.522 | +0.039 | 0.577 | ok | 288.522 | +0.039 |
| q2_rstb_m3_200_low | worst rise same wire_delay | 2.186 | 2.193 | -0.007 | 0.300 | ok | 2.190 | -0.004 |
| q2_rstb_m3_200_low | worst rise same slew | 53.917 | 53.815 | +0.102 | 0.500 | ok | 53.779 | +0.139 |
| q2_rstb_m3_200_low | worst rise same clk_to_q | 286.375 | 286.329 | +0.046 | 0.573 | ok | 286.332 | +0.043 |
| q2_rstb_m3_200_low | worst rise same delta | -3.538 | -3.516 | -0.022 | 0.500 | ok | -3.516 | -0.022 |
| q2_rstb_m3_200_low | worst rise opposite delay | 295.766 | 295.715 | +0.052 | 0.591 | ok | 295.710 | +0.056 |
| q2_rstb_m3_200_low | worst rise opposite wire_delay | 2.317 | 2.291 | +0.025 | 0.300 | ok | 2.288 | +0.029 |
| q2_rstb_m3_200_low | worst rise opposite slew | 56.885 | 56.760 | +0.125 | 0.500 | ok | 56.717 | +0.168 |
| q2_rstb_m3_200_low | worst rise opposite clk_to_q | 293.449 | 293.423 | +0.026 | 0.587 | ok | 293.422 | +0.027 |
| q2_rstb_m3_200_low | worst rise opposite delta | 3.667 | 3.676 | -0.009 | 0.500 | ok | 3.672 | -0.004 |
| q2_rstb_m3_200_low | worst fall same delay | 252.183 | 252.108 | +0.075 | 0.504 | ok | 252.109 | +0.074 |
| q2_rstb_m3_200_low | worst fall same wire_delay | 2.194 | 2.194 | -0.000 | 0.300 | ok | 2.188 | +0.006 |
| q2_rstb_m3_200_low | worst fall same slew | 43.505 | 43.442 | +0.063 | 0.500 | ok | 43.410 | +0.095 |
| q2_rstb_m3_200_low | worst fall same clk_to_q | 249.989 | 249.914 | +0.075 | 0.500 | ok | 249.921 | +0.068 |
| q2_rstb_m3_200_low | worst fall same delta | -3.101 | -3.108 | +0.007 | 0.500 | ok | -3.107 | +0.005 |
| q2_rstb_m3_200_low | worst fall opposite delay | 258.186 | 258.138 | +0.048 | 0.516 | ok | 258.137 | +0.049 |
| q2_rstb_m3_200_low | worst fall opposite wire_delay | 2.316 | 2.310 | +0.005 | 0.300 | ok | 2.308 | +0.008 |
| q2_rstb_m3_200_low | worst fall opposite slew | 45.275 | 45.186 | +0.089 | 0.500 | ok | 45.140 | +0.135 |
| q2_rstb_m3_200_low | worst fall opposite clk_to_q | 255.870 | 255.827 | +0.043 | 0.512 | ok | 255.829 | +0.041 |
| q2_rstb_m3_200_low | worst fall opposite delta | 2.902 | 2.922 | -0.020 | 0.500 | ok | 2.922 | -0.020 |
| q2_rstb_m3_200_low | worst glitch_low peak | 22.492 | 22.545 | -0.053 | 1.000 | ok | 22.545 | -0.052 |
| q2_rstb_m3_200_low | worst glitch_low width | 34.542 | 34.299 | +0.243 | 0.500 | ok | 34.301 | +0.241 |
| q2_rstb_m3_200_low | worst glitch_high peak | -32.771 | -32.966 | +0.195 | 1.000 | ok | -32.966 | +0.195 |
| q2_rstb_m3_200_low | worst glitch_high width | 38.393 | 38.155 | +0.238 | 0.500 | ok | 38.158 | +0.235 |
