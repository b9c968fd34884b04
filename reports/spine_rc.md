# spine_rc: crosstalk, full net against reduced model

Victim: u_vdrv:Q (sg13g2_dfrbp_1) -> u_vrcv:CLK; wire R 278.2 ohm, total C 126.9 fF of which coupling 95.9 fF (76%).
Aggressors: agg1 sg13g2_buf_8/X -> sg13g2_dllrq_1/GATE_N (39%), agg2 sg13g2_inv_4/Y -> sg13g2_slgcp_1/GATE (37%).
Reduced model: PRIMA, q = 2 blocks, n = 12 states, s0 = 3e+09 rad/s.

## Playback (ngspice 45, tt, transistor-level cells), model against full net
Gates: times 5% or 2 ps, glitch peak 15 mV.

| figure | model | reference | error | bound | ok |
|---|---|---|---|---|---|
| rise quiet delay | 574.34 ps | 574.34 ps | 0.00 ps | 28.72 ps | yes |
| rise quiet wire_delay | 18.91 ps | 18.91 ps | 0.00 ps | 2.00 ps | yes |
| rise quiet slew | 550.45 ps | 550.45 ps | 0.00 ps | 27.52 ps | yes |
| rise same delay | 518.37 ps | 518.37 ps | -0.00 ps | 25.92 ps | yes |
| rise same wire_delay | 6.58 ps | 6.58 ps | -0.00 ps | 2.00 ps | yes |
| rise same slew | 208.09 ps | 208.09 ps | 0.00 ps | 10.40 ps | yes |
| rise opposite delay | 1087.42 ps | 1087.42 ps | 0.00 ps | 54.37 ps | yes |
| rise opposite wire_delay | 18.91 ps | 18.91 ps | 0.00 ps | 2.00 ps | yes |
| rise opposite slew | 550.52 ps | 550.52 ps | 0.00 ps | 27.53 ps | yes |
| rise same delta delay | -55.97 ps | -55.96 ps | -0.00 ps | 2.80 ps | yes |
| rise opposite delta delay | 513.09 ps | 513.09 ps | 0.00 ps | 25.65 ps | yes |
| fall quiet delay | 481.40 ps | 481.40 ps | 0.00 ps | 24.07 ps | yes |
| fall quiet wire_delay | 18.78 ps | 18.78 ps | 0.00 ps | 2.00 ps | yes |
| fall quiet slew | 409.64 ps | 409.64 ps | 0.00 ps | 20.48 ps | yes |
| fall same delay | 428.69 ps | 428.69 ps | -0.00 ps | 21.43 ps | yes |
| fall same wire_delay | 6.35 ps | 6.35 ps | -0.00 ps | 2.00 ps | yes |
| fall same slew | 163.32 ps | 163.32 ps | 0.00 ps | 8.17 ps | yes |
| fall opposite delay | 889.39 ps | 889.39 ps | 0.00 ps | 44.47 ps | yes |
| fall opposite wire_delay | 18.86 ps | 18.86 ps | 0.00 ps | 2.00 ps | yes |
| fall opposite slew | 412.20 ps | 412.20 ps | 0.00 ps | 20.61 ps | yes |
| fall same delta delay | -52.71 ps | -52.71 ps | -0.00 ps | 2.64 ps | yes |
| fall opposite delta delay | 407.99 ps | 407.99 ps | 0.00 ps | 20.40 ps | yes |
| glitch_low peak | 651.77 mV | 651.77 mV | 0.00 mV | 15.00 mV | yes |
| glitch_low width | 276.93 ps | 276.93 ps | 0.00 ps | 13.85 ps | yes |
| glitch_high peak | -738.46 mV | -738.45 mV | -0.00 mV | 15.00 mV | yes |
| glitch_high width | 343.70 ps | 343.70 ps | -0.00 ps | 17.18 ps | yes |

Signs (full net): rise opposite delta > 0: yes, rise same delta < 0: yes, fall opposite delta > 0: yes, fall same delta < 0: yes, glitch_low peak > 0: yes, glitch_high peak < 0: yes

Quiet state: aggressor outputs held low.  Aggressors aligned at skew 0: each aggressor's driver-pin crossing on the quiet victim driver pin's.  Glitch against the receiver pin's input threshold (Liberty header): glitch_low +651.8 mV **crosses** 600 mV, glitch_high -738.5 mV **crosses** 600 mV.  Receiver pin crossing its threshold more than once (delay to the last): none.

## OpenSTA quiet wire delay against ngspice (full net)
Delay calculator dmp_ceff_two_pole (closest to ngspice on resistive flop-driven nets); coupling caps grounded at factor 1 (OpenSTA has no crosstalk analysis).  Gate 10% or 4 ps.

| figure | OpenSTA | ngspice | error | bound | ok |
|---|---|---|---|---|---|
| rise quiet wire delay | 18.42 ps | 18.91 ps | -0.50 ps | 4.00 ps | yes |
| fall quiet wire delay | 18.39 ps | 18.78 ps | -0.39 ps | 4.00 ps | yes |

## Worst-case aggressor alignment (full net)

Quiet state: aggressor outputs held low.  Skew: each aggressor's driver-pin 50% crossing minus the quiet victim driver pin's.  A point where the receiver pin crosses its threshold more than once, or before the victim driver pin leaves its rail, is a functional failure, not a delay.

- rise window [-909, +369] ps: from the victim driver pin's departure from its rail (-344 ps) less the aggressor glitch's decay to 10% of its peak (565 ps), to the receiver pin's end of edge (+340 ps) plus the aggressor driver pin's lead (30 ps).
  - same: delay 212.0 ps, delta -362.3 ps (skew 0: -56.0) at (-361.5, -361.5) ps, 16 runs (17 for both edges); functional failures: -909..-363 ps (aggressors alone drive the receiver pin across 0.60 V; receiver pin crosses its 0.60 V threshold 3 times).
  - opposite: delay 1131.8 ps, delta +557.4 ps (skew 0: +513.1) at (+296.9, +56.9) ps, 16 runs (17 for both edges); functional failures: +71..+369 ps (receiver pin crosses its 0.60 V threshold 3 times).
- fall window [-1068, +277] ps: from the victim driver pin's departure from its rail (-272 ps) less the aggressor glitch's decay to 10% of its peak (796 ps), to the receiver pin's end of edge (+247 ps) plus the aggressor driver pin's lead (30 ps).
  - same: delay 191.0 ps, delta -290.4 ps (skew 0: -52.7) at (-286.0, -286.0) ps, 16 runs (17 for both edges); functional failures: -1068..-287 ps (aggressors alone drive the receiver pin across 0.60 V; receiver pin crosses its 0.60 V threshold 3 times).
  - opposite: delay 916.3 ps, delta +434.9 ps (skew 0: +408.0) at (+229.0, +60.7) ps, 16 runs (17 for both edges); functional failures: +69..+277 ps (receiver pin crosses its 0.60 V threshold 3 times).
- glitch_low: peak +651.8 mV (skew 0: +651.8), width 277 ps at relative skews (+0.0, +0.0) ps, 10 runs; **functional glitch** across 600 mV at clock: a false rising clock edge: the flop captures D.
- glitch_high: peak -738.6 mV (skew 0: -738.5), width 344 ps at relative skews (+0.0, +1.4) ps, 12 runs; **functional glitch** across 600 mV at clock: a falling then rising clock edge: the flop captures D on the return.

Model against net at the worst points:

| figure | model | reference | error | bound | ok |
|---|---|---|---|---|---|
| worst rise same delay at model skews | 212.02 ps | 212.02 ps | 0.00 ps | 10.60 ps | yes |
| worst rise same wire_delay at model skews | 0.91 ps | 0.91 ps | 0.00 ps | 2.00 ps | yes |
| worst rise same slew at model skews | 131.09 ps | 131.09 ps | -0.00 ps | 6.55 ps | yes |
| worst rise same delta delay at model skews | -362.32 ps | -362.32 ps | -0.00 ps | 18.12 ps | yes |
| worst rise same delta delay | -362.32 ps | -362.32 ps | -0.00 ps | 18.12 ps | yes |
| worst rise same skew | -361.50 ps | -361.50 ps | -0.00 ps | 2.00 ps | yes |
| worst rise opposite delay at model skews | 1131.78 ps | 1131.78 ps | 0.00 ps | 56.59 ps | yes |
| worst rise opposite wire_delay at model skews | 18.91 ps | 18.91 ps | 0.00 ps | 2.00 ps | yes |
| worst rise opposite slew at model skews | 1112.23 ps | 1112.23 ps | 0.00 ps | 55.61 ps | yes |
| worst rise opposite delta delay at model skews | 557.44 ps | 557.44 ps | 0.00 ps | 27.87 ps | yes |
| worst rise opposite delta delay | 557.44 ps | 557.44 ps | 0.00 ps | 27.87 ps | yes |
| worst rise opposite skew | 296.92 ps | 296.92 ps | -0.00 ps | 2.00 ps | yes |
| worst fall same delay at model skews | 191.04 ps | 191.04 ps | 0.00 ps | 9.55 ps | yes |
| worst fall same wire_delay at model skews | 0.88 ps | 0.88 ps | 0.00 ps | 2.00 ps | yes |
| worst fall same slew at model skews | 96.76 ps | 96.76 ps | -0.00 ps | 4.84 ps | yes |
| worst fall same delta delay at model skews | -290.36 ps | -290.36 ps | -0.00 ps | 14.52 ps | yes |
| worst fall same delta delay | -290.36 ps | -290.36 ps | -0.00 ps | 14.52 ps | yes |
| worst fall same skew | -286.04 ps | -286.04 ps | -0.00 ps | 2.00 ps | yes |
| worst fall opposite delay at model skews | 916.27 ps | 916.27 ps | 0.00 ps | 45.81 ps | yes |
| worst fall opposite wire_delay at model skews | 18.74 ps | 18.74 ps | 0.00 ps | 2.00 ps | yes |
| worst fall opposite slew at model skews | 846.19 ps | 846.19 ps | 0.00 ps | 42.31 ps | yes |
| worst fall opposite delta delay at model skews | 434.87 ps | 434.87 ps | 0.00 ps | 21.74 ps | yes |
| worst fall opposite delta delay | 434.87 ps | 434.87 ps | 0.00 ps | 21.74 ps | yes |
| worst fall opposite skew | 229.01 ps | 229.01 ps | -0.00 ps | 2.00 ps | yes |
| worst glitch_low peak at model skews | 651.77 mV | 651.77 mV | 0.00 mV | 15.00 mV | yes |
| worst glitch_low width at model skews | 276.93 ps | 276.93 ps | 0.00 ps | 13.85 ps | yes |
| worst glitch_low peak | 651.77 mV | 651.77 mV | 0.00 mV | 15.00 mV | yes |
| worst glitch_low skew | 0.00 ps | 0.00 ps | 0.00 ps | 2.00 ps | yes |
| worst glitch_high peak at model skews | -738.57 mV | -738.57 mV | -0.00 mV | 15.00 mV | yes |
| worst glitch_high width at model skews | 343.84 ps | 343.84 ps | -0.00 ps | 17.19 ps | yes |
| worst glitch_high peak | -738.57 mV | -738.57 mV | -0.00 mV | 15.00 mV | yes |
| worst glitch_high skew | 1.34 ps | 1.36 ps | -0.01 ps | 2.00 ps | yes |

## The kit's shipped timing tables against ngspice (full net)

Liberty NLDM cell_rise/cell_fall of each arc (timing sense from the Liberty), bilinear in the stimulus slew (SDC, 20-80%) and the net's total capacitance (ground + coupling grounded + receiver pin); ngspice: the victim's quiet CLK->Q at its driver pin, each aggressor's input -> driver pin with the victim still.  Error = (ngspice - table) / table; the cells' spice netlists have no layout parasitics (plain: median gate 25%).

| case | net | arc | cell | sense | slew ps | load fF | table ps | ngspice ps | error % |
|---|---|---|---|---|---:|---:|---:|---:|---:|
| spine_rc | victim | CLK rise -> Q rise (cell_rise, line 8729) | sg13g2_dfrbp_1 | rising_edge non_unate | 100.0 | 129.68 | 581.79 | 555.42 | -4.53 |
| spine_rc | victim | CLK rise -> Q fall (cell_fall, line 8755) | sg13g2_dfrbp_1 | rising_edge non_unate | 100.0 | 129.68 | 497.61 | 462.62 | -7.03 |
| spine_rc | agg1 | A rise -> X rise (cell_rise, line 8558) | sg13g2_buf_8 | positive_unate | 100.0 | 84.70 | 128.07 | 97.58 | -23.81 |
| spine_rc | agg1 | A fall -> X fall (cell_fall, line 8584) | sg13g2_buf_8 | positive_unate | 100.0 | 84.70 | 131.33 | 103.03 | -21.55 |
| spine_rc | agg2 | A fall -> Y rise (cell_rise, line 16756) | sg13g2_inv_4 | negative_unate | 100.0 | 77.72 | 111.68 | 84.84 | -24.03 |
| spine_rc | agg2 | A rise -> Y fall (cell_fall, line 16782) | sg13g2_inv_4 | negative_unate | 100.0 | 77.72 | 104.28 | 80.12 | -23.17 |

| arc kind | arcs | median error % | median abs % | worst % | worst case |
|---|---:|---:|---:|---:|---|
| sg13g2_buf_8 A->X fall | 1 | -21.55 | 21.55 | -21.55 | spine_rc |
| sg13g2_buf_8 A->X rise | 1 | -23.81 | 23.81 | -23.81 | spine_rc |
| sg13g2_dfrbp_1 CLK->Q fall | 1 | -7.03 | 7.03 | -7.03 | spine_rc |
| sg13g2_dfrbp_1 CLK->Q rise | 1 | -4.53 | 4.53 | -4.53 | spine_rc |
| sg13g2_inv_4 A->Y fall | 1 | -23.17 | 23.17 | -23.17 | spine_rc |
| sg13g2_inv_4 A->Y rise | 1 | -24.03 | 24.03 | -24.03 | spine_rc |
| all | 6 | -22.36 | 22.36 | -24.03 | spine_rc |

Median |error| over 6 arcs: 22.36% (gate: at most 25%, plain netlists; met).

## Crosstalk in timing: OpenSTA with the kit's SDF against the whole path

The SDF (spine_rc.sdf beside this report) adds the reduced model's worst-case crosstalk to OpenSTA's own delays: INCREMENT IOPATH on the victim driver's CLK -> Q (the change at its driver pin) and INCREMENT INTERCONNECT on the wire (the change of the wire delay), (min::max) = (worst same-direction :: worst opposite-direction delta); OpenSTA ignores the typ slot.  ngspice: the independent simulation's whole-path runs (full net, receiving cell live, its Q loaded by the SDC's output load), quiet and at the model's worst skews.  Arrivals from the launching clock edge; OpenSTA's quiet rows are without the SDF.  Gate 10% (the specification's, over whole timed paths).

| path | OpenSTA | ngspice | error | bound | ok |
|---|---|---|---|---|---|
| u_vrcv/CLK rise quiet max arrival | 590.71 ps | 574.30 ps | 16.41 ps | 57.43 ps | yes |
| u_vrcv/CLK rise quiet min arrival | 589.39 ps | 574.30 ps | 15.09 ps | 57.43 ps | yes |
| u_vrcv/CLK rise min arrival | 227.08 ps | 211.95 ps | 15.12 ps | 21.20 ps | yes |
| u_vrcv/CLK rise max arrival | 1148.16 ps | 1131.75 ps | 16.41 ps | 113.17 ps | yes |
| u_vrcv/CLK fall quiet max arrival | 505.14 ps | 481.33 ps | 23.81 ps | 48.13 ps | yes |
| u_vrcv/CLK fall quiet min arrival | 503.87 ps | 481.33 ps | 22.54 ps | 48.13 ps | yes |
| u_vrcv/CLK fall min arrival | 213.51 ps | 190.89 ps | 22.62 ps | 19.09 ps | **NO** |
| u_vrcv/CLK fall max arrival | 940.00 ps | 916.20 ps | 23.81 ps | 91.62 ps | yes |
| u_vrcv/Q rise (victim rise) quiet max arrival | 929.12 ps | 913.10 ps | 16.02 ps | 91.31 ps | yes |
| u_vrcv/Q rise (victim rise) quiet min arrival | 927.48 ps | 913.10 ps | 14.38 ps | 91.31 ps | yes |
| u_vrcv/Q rise (victim rise) min arrival | 471.98 ps | 457.62 ps | 14.36 ps | 45.76 ps | yes |
| u_vrcv/Q rise (victim rise) max arrival | 1486.56 ps | 1470.55 ps | 16.01 ps | 147.05 ps | yes |

The receiver pin clocks its cell: the victim net is a generated clock (divide by 2 at the victim driver pin, propagated) so that OpenSTA goes on through it to u_vrcv/Q, which the victim's rise moves (rise).  SDF carries no slew, so OpenSTA would time the receiving cell with its quiet slew at the pin; the move crosstalk makes there (the model's whole-path runs: pin to Q against quiet) goes as INCREMENT IOPATH on the receiving cell, for that Q edge (the other left without an entry).

Each SDF entry as OpenSTA annotates it (arc delay with the SDF minus without) against the same share of the stage delta in the ngspice runs:

| entry | OpenSTA | ngspice | error | bound | ok |
|---|---|---|---|---|---|
| SDF IOPATH rise min | -344.32 ps | -344.37 ps | 0.05 ps | 3.44 ps | yes |
| SDF IOPATH rise max | 557.45 ps | 557.44 ps | 0.00 ps | 5.57 ps | yes |
| SDF IOPATH fall min | -272.46 ps | -272.53 ps | 0.08 ps | 2.73 ps | yes |
| SDF IOPATH fall max | 434.91 ps | 434.92 ps | -0.00 ps | 4.35 ps | yes |
| SDF INTERCONNECT rise min | -18.00 ps | -17.98 ps | -0.02 ps | 0.50 ps | yes |
| SDF INTERCONNECT rise max | -0.00 ps | -0.00 ps | -0.00 ps | 0.50 ps | yes |
| SDF INTERCONNECT fall min | -17.91 ps | -17.90 ps | -0.01 ps | 0.50 ps | yes |
| SDF INTERCONNECT fall max | -0.05 ps | -0.05 ps | 0.00 ps | 0.50 ps | yes |
| SDF IOPATH receiving cell rise min | -93.18 ps | -93.13 ps | -0.05 ps | 0.93 ps | yes |
| SDF IOPATH receiving cell rise max | -0.01 ps | 0.00 ps | -0.01 ps | 0.50 ps | yes |
| SDF IOPATH receiving cell fall min | 0.00 ps | 0.00 ps | 0.00 ps | 0.50 ps | yes |
| SDF IOPATH receiving cell fall max | 0.00 ps | 0.00 ps | 0.00 ps | 0.50 ps | yes |
| SDF ABSOLUTE IOPATH rise min | 555.42 ps | 555.40 ps | 0.02 ps | 5.55 ps | yes |
| SDF ABSOLUTE IOPATH rise max | 555.42 ps | 555.40 ps | 0.02 ps | 5.55 ps | yes |
| SDF ABSOLUTE INTERCONNECT rise min | 18.91 ps | 18.90 ps | 0.01 ps | 0.50 ps | yes |
| SDF ABSOLUTE INTERCONNECT rise max | 18.91 ps | 18.90 ps | 0.01 ps | 0.50 ps | yes |
| SDF ABSOLUTE IOPATH fall min | 462.62 ps | 462.55 ps | 0.07 ps | 4.63 ps | yes |
| SDF ABSOLUTE IOPATH fall max | 462.62 ps | 462.55 ps | 0.07 ps | 4.63 ps | yes |
| SDF ABSOLUTE INTERCONNECT fall min | 18.78 ps | 18.78 ps | 0.00 ps | 0.50 ps | yes |
| SDF ABSOLUTE INTERCONNECT fall max | 18.78 ps | 18.78 ps | 0.00 ps | 0.50 ps | yes |
| SDF ABSOLUTE IOPATH receiving cell rise min | 338.90 ps | 338.80 ps | 0.10 ps | 3.39 ps | yes |
| SDF ABSOLUTE IOPATH receiving cell rise max | 338.90 ps | 338.80 ps | 0.10 ps | 3.39 ps | yes |

OpenSTA with the kit's quiet delays in place of its own (spine_rc_quiet.sdf, the ABSOLUTE variant: the model's quiet CLK -> Q, wire and receiving-cell delays) and the crosstalk SDF on top: what is left when OpenSTA's own delay calculation (the shipped Liberty) is taken out.  Gate 0.5% or 1 ps.

| path | OpenSTA | ngspice | error | bound | ok |
|---|---|---|---|---|---|
| u_vrcv/CLK rise quiet max arrival | 574.34 ps | 574.30 ps | 0.03 ps | 2.87 ps | yes |
| u_vrcv/CLK rise quiet min arrival | 574.34 ps | 574.30 ps | 0.03 ps | 2.87 ps | yes |
| u_vrcv/CLK rise min arrival | 212.02 ps | 211.95 ps | 0.07 ps | 1.06 ps | yes |
| u_vrcv/CLK rise max arrival | 1131.78 ps | 1131.75 ps | 0.03 ps | 5.66 ps | yes |
| u_vrcv/CLK fall quiet max arrival | 481.40 ps | 481.33 ps | 0.07 ps | 2.41 ps | yes |
| u_vrcv/CLK fall quiet min arrival | 481.40 ps | 481.33 ps | 0.07 ps | 2.41 ps | yes |
| u_vrcv/CLK fall min arrival | 191.04 ps | 190.89 ps | 0.14 ps | 1.00 ps | yes |
| u_vrcv/CLK fall max arrival | 916.27 ps | 916.20 ps | 0.07 ps | 4.58 ps | yes |
| u_vrcv/Q rise (victim rise) quiet max arrival | 913.24 ps | 913.10 ps | 0.14 ps | 4.57 ps | yes |
| u_vrcv/Q rise (victim rise) quiet min arrival | 913.24 ps | 913.10 ps | 0.14 ps | 4.57 ps | yes |
| u_vrcv/Q rise (victim rise) min arrival | 457.74 ps | 457.62 ps | 0.12 ps | 2.29 ps | yes |
| u_vrcv/Q rise (victim rise) max arrival | 1470.67 ps | 1470.55 ps | 0.12 ps | 7.35 ps | yes |

## Planted faults (CI, one at a time)

Each is caught by a value outside its tolerance on that arc, never by a simulator error, against a reference that does not pass through the faulted step.

- `cc_pf_as_ff` (SPEF writer: coupling caps written as their value in pF under *C_UNIT 1 FF): spine_rc: model's delta delays and glitch peaks against the full net (built from the geometry, not read from SPEF).
- `r_kohm_as_ohm` (SPEF writer: resistances written as their value in kOhm under *R_UNIT 1 OHM (a unit off by 1000)): spine_rc: model's quiet wire delay against the full net (built from the geometry, not read from SPEF).
- `cc_to_ground` (reduction: each coupling cap lumped to ground at both its nodes): spine_rc: model's glitch peak against the full net (the glitch dies).
- `aggressor_swapped` (playback: the same-direction deck drives the aggressors the opposite way and the opposite-direction deck the same way): spine_rc: delta delays against the full net's unfaulted playback.
- `rise_fall_swapped` (playback: the victim's rise figures reported as its fall figures and the fall as the rise): spine_rc: quiet stage delay of each edge against the independent simulation (urcouplingreduce/independent.py).
- `timing_sense_flipped` (playback: sg13g2_inv_4's timing_sense read flipped from the Liberty: the inverting aggressor rests high and switches the wrong way): spine_rc: same- and opposite-direction delta delays against the independent simulation (sense from the Liberty's function).
- `cell_l_doubled` (playback: in a copy of the kit's cell netlist, the victim driver's Q pull-up transistor at twice its length): q2_gate_m2_60: victim CLK->Q rise at the driver pin against the independent simulation (the kit's shipped cell netlist).
- `sdf_factor_2` (SDF writer: every increment written at twice its value): spine_rc: each SDF entry as OpenSTA annotates it against the independent simulation's whole-path runs (tests/test_paths.py).
- `sdf_edge_swapped` (SDF writer: the rise and fall slots of every entry swapped): spine_rc: each SDF entry as OpenSTA annotates it against the independent simulation's whole-path runs (tests/test_paths.py).
- `sdf_min_max_swapped` (SDF writer: the min and max slots of every entry swapped (the same-direction delta written for max analysis)): spine_rc: each SDF entry as OpenSTA annotates it against the independent simulation's whole-path runs (tests/test_paths.py).

Pictures, written beside this report by the main job (README: only the default case's are committed): spine_rc_bode.png (Z(s), full net and model), spine_rc_waveforms.png (receiver pins, full net against model), spine_rc_path.png (the whole timed path, OpenSTA's arrivals marked).

Wall time 253 s.
