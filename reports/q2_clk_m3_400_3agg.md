# q2_clk_m3_400_3agg: crosstalk, full net against reduced model

Victim: u_vdrv:Q (sg13g2_dfrbp_2) -> u_vrcv:CLK; wire R 283.8 ohm, total C 99.4 fF of which coupling 67.5 fF (68%).
Aggressors: agg1 sg13g2_inv_4/Y -> sg13g2_dfrbp_1/RESET_B (51%), agg2 sg13g2_buf_8/X -> sg13g2_dllrq_1/GATE_N (7%), agg3 sg13g2_buf_8/X -> sg13g2_sdfbbp_1/SCD (10%).
Reduced model: PRIMA, q = 2 blocks, n = 16 states, s0 = 3e+09 rad/s.

## Playback (ngspice 45, tt, transistor-level cells), model against full net
Gates: times 5% or 2 ps, glitch peak 15 mV.

| figure | model | reference | error | bound | ok |
|---|---|---|---|---|---|
| rise quiet delay | 402.77 ps | 402.77 ps | 0.00 ps | 20.14 ps | yes |
| rise quiet wire_delay | 15.46 ps | 15.46 ps | -0.00 ps | 2.00 ps | yes |
| rise quiet slew | 229.67 ps | 229.67 ps | 0.00 ps | 11.48 ps | yes |
| rise same delay | 355.96 ps | 355.96 ps | 0.00 ps | 17.80 ps | yes |
| rise same wire_delay | 6.75 ps | 6.75 ps | -0.00 ps | 2.00 ps | yes |
| rise same slew | 82.37 ps | 82.37 ps | -0.00 ps | 4.12 ps | yes |
| rise opposite delay | 588.23 ps | 588.23 ps | 0.00 ps | 29.41 ps | yes |
| rise opposite wire_delay | 15.62 ps | 15.62 ps | -0.00 ps | 2.00 ps | yes |
| rise opposite slew | 235.53 ps | 235.53 ps | 0.00 ps | 11.78 ps | yes |
| rise same delta delay | -46.81 ps | -46.81 ps | -0.00 ps | 2.34 ps | yes |
| rise opposite delta delay | 185.46 ps | 185.46 ps | 0.00 ps | 9.27 ps | yes |
| fall quiet delay | 343.53 ps | 343.53 ps | 0.00 ps | 17.18 ps | yes |
| fall quiet wire_delay | 15.23 ps | 15.23 ps | 0.00 ps | 2.00 ps | yes |
| fall quiet slew | 171.14 ps | 171.14 ps | 0.00 ps | 8.56 ps | yes |
| fall same delay | 303.25 ps | 303.25 ps | -0.00 ps | 15.16 ps | yes |
| fall same wire_delay | 6.27 ps | 6.27 ps | -0.00 ps | 2.00 ps | yes |
| fall same slew | 64.21 ps | 64.21 ps | -0.00 ps | 3.21 ps | yes |
| fall opposite delay | 483.92 ps | 483.92 ps | 0.00 ps | 24.20 ps | yes |
| fall opposite wire_delay | 17.59 ps | 17.59 ps | 0.00 ps | 2.00 ps | yes |
| fall opposite slew | 207.74 ps | 207.74 ps | 0.00 ps | 10.39 ps | yes |
| fall same delta delay | -40.28 ps | -40.28 ps | -0.00 ps | 2.01 ps | yes |
| fall opposite delta delay | 140.39 ps | 140.39 ps | 0.00 ps | 7.02 ps | yes |
| glitch_low peak | 384.67 mV | 384.66 mV | 0.00 mV | 15.00 mV | yes |
| glitch_low width | 137.00 ps | 137.00 ps | -0.00 ps | 6.85 ps | yes |
| glitch_high peak | -502.46 mV | -502.46 mV | 0.00 mV | 15.00 mV | yes |
| glitch_high width | 165.62 ps | 165.62 ps | 0.00 ps | 8.28 ps | yes |

Signs (full net): rise opposite delta > 0: yes, rise same delta < 0: yes, fall opposite delta > 0: yes, fall same delta < 0: yes, glitch_low peak > 0: yes, glitch_high peak < 0: yes

Quiet state: aggressor outputs held low.  Aggressors aligned at skew 0: each aggressor's driver-pin crossing on the quiet victim driver pin's.  Glitch against the receiver pin's input threshold (Liberty header): glitch_low +384.7 mV stays below 600 mV, glitch_high -502.5 mV stays below 600 mV.  Receiver pin crossing its threshold more than once (delay to the last): none.

## OpenSTA quiet wire delay against ngspice (full net)
Delay calculator dmp_ceff_two_pole (closest to ngspice on resistive flop-driven nets); coupling caps grounded at factor 1 (OpenSTA has no crosstalk analysis).  Gate 10% or 4 ps.

| figure | OpenSTA | ngspice | error | bound | ok |
|---|---|---|---|---|---|
| rise quiet wire delay | 14.96 ps | 15.46 ps | -0.50 ps | 4.00 ps | yes |
| fall quiet wire delay | 14.94 ps | 15.23 ps | -0.29 ps | 4.00 ps | yes |

## Worst-case aggressor alignment (full net)

Quiet state: aggressor outputs held low.  Skew: each aggressor's driver-pin 50% crossing minus the quiet victim driver pin's.  A point where the receiver pin crosses its threshold more than once, or before the victim driver pin leaves its rail, is a functional failure, not a delay.

- rise window [-408, +184] ps: from the victim driver pin's departure from its rail (-140 ps) less the aggressor glitch's decay to 10% of its peak (268 ps), to the receiver pin's end of edge (+152 ps) plus the aggressor driver pin's lead (32 ps).
  - same: delay 260.4 ps, delta -142.4 ps (skew 0: -46.8) at (-171.4, -171.4, -171.4) ps, 16 runs (16 for both edges); functional failures: none.
  - opposite: delay 600.2 ps, delta +197.4 ps (skew 0: +185.5) at (+40.9, +40.9, +80.9) ps, 16 runs (16 for both edges); functional failures: +46..+184 ps (receiver pin crosses its 0.60 V threshold 3 times).
- fall window [-461, +144] ps: from the victim driver pin's departure from its rail (-113 ps) less the aggressor glitch's decay to 10% of its peak (348 ps), to the receiver pin's end of edge (+112 ps) plus the aggressor driver pin's lead (32 ps).
  - same: delay 215.6 ps, delta -127.9 ps (skew 0: -40.3) at (-145.7, -145.7, -145.7) ps, 16 runs (16 for both edges); functional failures: -151..-147 ps (aggressors alone drive the receiver pin across 0.60 V).
  - opposite: delay 495.4 ps, delta +151.8 ps (skew 0: +140.4) at (+34.7, +74.7, +144.2) ps, 16 runs (16 for both edges); functional failures: +46..+69 ps (receiver pin crosses its 0.60 V threshold 3 times).
- glitch_low: peak +387.3 mV (skew 0: +384.7), width 134 ps at relative skews (+0.0, +0.0, +12.3) ps, 16 runs; below the 600 mV threshold.
- glitch_high: peak -522.5 mV (skew 0: -502.5), width 154 ps at relative skews (+0.0, +21.1, +21.9) ps, 16 runs; below the 600 mV threshold.

Model against net at the worst points:

| figure | model | reference | error | bound | ok |
|---|---|---|---|---|---|
| worst rise same delay at model skews | 260.39 ps | 260.39 ps | -0.00 ps | 13.02 ps | yes |
| worst rise same wire_delay at model skews | 3.67 ps | 3.67 ps | -0.00 ps | 2.00 ps | yes |
| worst rise same slew at model skews | 147.65 ps | 147.65 ps | 0.00 ps | 7.38 ps | yes |
| worst rise same delta delay at model skews | -142.37 ps | -142.37 ps | -0.00 ps | 7.12 ps | yes |
| worst rise same delta delay | -142.37 ps | -142.37 ps | -0.00 ps | 7.12 ps | yes |
| worst rise same skew | -171.43 ps | -171.43 ps | -0.00 ps | 2.00 ps | yes |
| worst rise opposite delay at model skews | 600.21 ps | 600.21 ps | 0.00 ps | 30.01 ps | yes |
| worst rise opposite wire_delay at model skews | 15.79 ps | 15.79 ps | 0.00 ps | 2.00 ps | yes |
| worst rise opposite slew at model skews | 431.44 ps | 431.43 ps | 0.00 ps | 21.57 ps | yes |
| worst rise opposite delta delay at model skews | 197.44 ps | 197.44 ps | 0.00 ps | 9.87 ps | yes |
| worst rise opposite delta delay | 197.44 ps | 197.44 ps | 0.00 ps | 9.87 ps | yes |
| worst rise opposite skew | 40.86 ps | 40.86 ps | -0.00 ps | 2.00 ps | yes |
| worst fall same delay at model skews | 215.64 ps | 215.65 ps | -0.01 ps | 10.78 ps | yes |
| worst fall same wire_delay at model skews | 0.94 ps | 0.95 ps | -0.01 ps | 2.00 ps | yes |
| worst fall same slew at model skews | 123.61 ps | 123.64 ps | -0.03 ps | 6.18 ps | yes |
| worst fall same delta delay at model skews | -127.89 ps | -127.88 ps | -0.01 ps | 6.39 ps | yes |
| worst fall same delta delay | -127.89 ps | -127.88 ps | -0.01 ps | 6.39 ps | yes |
| worst fall same skew | -145.74 ps | -145.74 ps | -0.00 ps | 2.00 ps | yes |
| worst fall opposite delay at model skews | 495.36 ps | 495.36 ps | -0.00 ps | 24.77 ps | yes |
| worst fall opposite wire_delay at model skews | 72.28 ps | 72.27 ps | 0.01 ps | 3.61 ps | yes |
| worst fall opposite slew at model skews | 333.84 ps | 333.84 ps | 0.00 ps | 16.69 ps | yes |
| worst fall opposite delta delay at model skews | 151.83 ps | 151.83 ps | -0.00 ps | 7.59 ps | yes |
| worst fall opposite delta delay | 151.83 ps | 151.83 ps | 0.00 ps | 7.59 ps | yes |
| worst fall opposite skew | 144.15 ps | 144.15 ps | -0.00 ps | 2.00 ps | yes |
| worst glitch_low peak at model skews | 387.33 mV | 387.34 mV | -0.00 mV | 15.00 mV | yes |
| worst glitch_low width at model skews | 134.09 ps | 134.09 ps | -0.00 ps | 6.70 ps | yes |
| worst glitch_low peak | 387.33 mV | 387.34 mV | -0.00 mV | 15.00 mV | yes |
| worst glitch_low skew | 12.25 ps | 12.25 ps | 0.00 ps | 2.00 ps | yes |
| worst glitch_high peak at model skews | -522.48 mV | -522.47 mV | -0.00 mV | 15.00 mV | yes |
| worst glitch_high width at model skews | 154.19 ps | 154.19 ps | 0.00 ps | 7.71 ps | yes |
| worst glitch_high peak | -522.48 mV | -522.47 mV | -0.00 mV | 15.00 mV | yes |
| worst glitch_high skew | 21.93 ps | 21.93 ps | 0.00 ps | 2.00 ps | yes |

## The kit's shipped timing tables against ngspice (full net)

Liberty NLDM cell_rise/cell_fall of each arc (timing sense from the Liberty), bilinear in the stimulus slew (SDC, 20-80%) and the net's total capacitance (ground + coupling grounded + receiver pin); ngspice: the victim's quiet CLK->Q at its driver pin, each aggressor's input -> driver pin with the victim still.  Error = (ngspice - table) / table; the cells' spice netlists have no layout parasitics (plain: median gate 25%).

| case | net | arc | cell | sense | slew ps | load fF | table ps | ngspice ps | error % |
|---|---|---|---|---|---:|---:|---:|---:|---:|
| q2_clk_m3_400_3agg | victim | CLK rise -> Q rise (cell_rise, line 9449) | sg13g2_dfrbp_2 | rising_edge non_unate | 100.0 | 102.15 | 412.22 | 387.31 | -6.04 |
| q2_clk_m3_400_3agg | victim | CLK rise -> Q fall (cell_fall, line 9475) | sg13g2_dfrbp_2 | rising_edge non_unate | 100.0 | 102.15 | 361.86 | 328.30 | -9.27 |
| q2_clk_m3_400_3agg | agg1 | A fall -> Y rise (cell_rise, line 16756) | sg13g2_inv_4 | negative_unate | 100.0 | 89.97 | 124.49 | 88.47 | -28.94 |
| q2_clk_m3_400_3agg | agg1 | A rise -> Y fall (cell_fall, line 16782) | sg13g2_inv_4 | negative_unate | 100.0 | 89.97 | 115.76 | 83.05 | -28.25 |
| q2_clk_m3_400_3agg | agg2 | A rise -> X rise (cell_rise, line 8558) | sg13g2_buf_8 | positive_unate | 100.0 | 21.18 | 102.79 | 88.43 | -13.97 |
| q2_clk_m3_400_3agg | agg2 | A fall -> X fall (cell_fall, line 8584) | sg13g2_buf_8 | positive_unate | 100.0 | 21.18 | 108.53 | 94.88 | -12.57 |
| q2_clk_m3_400_3agg | agg3 | A rise -> X rise (cell_rise, line 8558) | sg13g2_buf_8 | positive_unate | 100.0 | 27.93 | 105.48 | 90.18 | -14.51 |
| q2_clk_m3_400_3agg | agg3 | A fall -> X fall (cell_fall, line 8584) | sg13g2_buf_8 | positive_unate | 100.0 | 27.93 | 110.95 | 96.54 | -12.99 |

| arc kind | arcs | median error % | median abs % | worst % | worst case |
|---|---:|---:|---:|---:|---|
| sg13g2_buf_8 A->X fall | 2 | -12.78 | 12.78 | -12.99 | q2_clk_m3_400_3agg |
| sg13g2_buf_8 A->X rise | 2 | -14.24 | 14.24 | -14.51 | q2_clk_m3_400_3agg |
| sg13g2_dfrbp_2 CLK->Q fall | 1 | -9.27 | 9.27 | -9.27 | q2_clk_m3_400_3agg |
| sg13g2_dfrbp_2 CLK->Q rise | 1 | -6.04 | 6.04 | -6.04 | q2_clk_m3_400_3agg |
| sg13g2_inv_4 A->Y fall | 1 | -28.25 | 28.25 | -28.25 | q2_clk_m3_400_3agg |
| sg13g2_inv_4 A->Y rise | 1 | -28.94 | 28.94 | -28.94 | q2_clk_m3_400_3agg |
| all | 8 | -13.48 | 13.48 | -28.94 | q2_clk_m3_400_3agg |

Median |error| over 8 arcs: 13.48% (gate: at most 25%, plain netlists; met).

## Crosstalk in timing: OpenSTA with the kit's SDF against the whole path

The SDF (q2_clk_m3_400_3agg.sdf beside this report) adds the reduced model's worst-case crosstalk to OpenSTA's own delays: INCREMENT IOPATH on the victim driver's CLK -> Q (the change at its driver pin) and INCREMENT INTERCONNECT on the wire (the change of the wire delay), (min::max) = (worst same-direction :: worst opposite-direction delta); OpenSTA ignores the typ slot.  ngspice: the independent simulation's whole-path runs (full net, receiving cell live, its Q loaded by the SDC's output load), quiet and at the model's worst skews.  Arrivals from the launching clock edge; OpenSTA's quiet rows are without the SDF.  Gate 10% (the specification's, over whole timed paths).

| path | OpenSTA | ngspice | error | bound | ok |
|---|---|---|---|---|---|
| u_vrcv/CLK rise quiet max arrival | 419.77 ps | 402.73 ps | 17.03 ps | 40.27 ps | yes |
| u_vrcv/CLK rise quiet min arrival | 419.08 ps | 402.73 ps | 16.34 ps | 40.27 ps | yes |
| u_vrcv/CLK rise min arrival | 276.70 ps | 260.43 ps | 16.27 ps | 26.04 ps | yes |
| u_vrcv/CLK rise max arrival | 617.21 ps | 600.20 ps | 17.01 ps | 60.02 ps | yes |
| u_vrcv/CLK fall quiet max arrival | 368.37 ps | 343.47 ps | 24.90 ps | 34.35 ps | yes |
| u_vrcv/CLK fall quiet min arrival | 367.70 ps | 343.47 ps | 24.23 ps | 34.35 ps | yes |
| u_vrcv/CLK fall min arrival | 239.81 ps | 215.65 ps | 24.16 ps | 21.56 ps | **NO** |
| u_vrcv/CLK fall max arrival | 520.20 ps | 495.39 ps | 24.81 ps | 49.54 ps | yes |
| u_vrcv/Q rise (victim rise) quiet max arrival | 693.86 ps | 677.99 ps | 15.87 ps | 67.80 ps | yes |
| u_vrcv/Q rise (victim rise) quiet min arrival | 692.94 ps | 677.99 ps | 14.95 ps | 67.80 ps | yes |
| u_vrcv/Q rise (victim rise) min arrival | 530.97 ps | 516.00 ps | 14.98 ps | 51.60 ps | yes |
| u_vrcv/Q rise (victim rise) max arrival | 891.45 ps | 875.61 ps | 15.84 ps | 87.56 ps | yes |

The receiver pin clocks its cell: the victim net is a generated clock (divide by 2 at the victim driver pin, propagated) so that OpenSTA goes on through it to u_vrcv/Q, which the victim's rise moves (rise).  SDF carries no slew, so OpenSTA would time the receiving cell with its quiet slew at the pin; the move crosstalk makes there (the model's whole-path runs: pin to Q against quiet) goes as INCREMENT IOPATH on the receiving cell, for that Q edge (the other left without an entry).

Each SDF entry as OpenSTA annotates it (arc delay with the SDF minus without) against the same share of the stage delta in the ngspice runs:

| entry | OpenSTA | ngspice | error | bound | ok |
|---|---|---|---|---|---|
| SDF IOPATH rise min | -130.58 ps | -130.52 ps | -0.06 ps | 1.31 ps | yes |
| SDF IOPATH rise max | 197.12 ps | 197.13 ps | -0.02 ps | 1.97 ps | yes |
| SDF IOPATH fall min | -113.61 ps | -113.58 ps | -0.03 ps | 1.14 ps | yes |
| SDF IOPATH fall max | 94.77 ps | 95.08 ps | -0.31 ps | 0.95 ps | yes |
| SDF INTERCONNECT rise min | -11.79 ps | -11.78 ps | -0.02 ps | 0.50 ps | yes |
| SDF INTERCONNECT rise max | 0.33 ps | 0.33 ps | -0.00 ps | 0.50 ps | yes |
| SDF INTERCONNECT fall min | -14.28 ps | -14.25 ps | -0.03 ps | 0.50 ps | yes |
| SDF INTERCONNECT fall max | 57.05 ps | 56.84 ps | 0.22 ps | 0.57 ps | yes |
| SDF IOPATH receiving cell rise min | -19.60 ps | -19.69 ps | 0.10 ps | 0.50 ps | yes |
| SDF IOPATH receiving cell rise max | 0.15 ps | 0.16 ps | -0.01 ps | 0.50 ps | yes |
| SDF IOPATH receiving cell fall min | 0.00 ps | 0.00 ps | 0.00 ps | 0.50 ps | yes |
| SDF IOPATH receiving cell fall max | 0.00 ps | 0.00 ps | 0.00 ps | 0.50 ps | yes |
| SDF ABSOLUTE IOPATH rise min | 387.31 ps | 387.28 ps | 0.02 ps | 3.87 ps | yes |
| SDF ABSOLUTE IOPATH rise max | 387.31 ps | 387.28 ps | 0.02 ps | 3.87 ps | yes |
| SDF ABSOLUTE INTERCONNECT rise min | 15.46 ps | 15.45 ps | 0.01 ps | 0.50 ps | yes |
| SDF ABSOLUTE INTERCONNECT rise max | 15.46 ps | 15.45 ps | 0.01 ps | 0.50 ps | yes |
| SDF ABSOLUTE IOPATH fall min | 328.30 ps | 328.24 ps | 0.06 ps | 3.28 ps | yes |
| SDF ABSOLUTE IOPATH fall max | 328.30 ps | 328.24 ps | 0.06 ps | 3.28 ps | yes |
| SDF ABSOLUTE INTERCONNECT fall min | 15.23 ps | 15.22 ps | 0.00 ps | 0.50 ps | yes |
| SDF ABSOLUTE INTERCONNECT fall max | 15.23 ps | 15.22 ps | 0.00 ps | 0.50 ps | yes |
| SDF ABSOLUTE IOPATH receiving cell rise min | 275.36 ps | 275.26 ps | 0.11 ps | 2.75 ps | yes |
| SDF ABSOLUTE IOPATH receiving cell rise max | 275.36 ps | 275.26 ps | 0.11 ps | 2.75 ps | yes |

OpenSTA with the kit's quiet delays in place of its own (q2_clk_m3_400_3agg_quiet.sdf, the ABSOLUTE variant: the model's quiet CLK -> Q, wire and receiving-cell delays) and the crosstalk SDF on top: what is left when OpenSTA's own delay calculation (the shipped Liberty) is taken out.  Gate 0.5% or 1 ps.

| path | OpenSTA | ngspice | error | bound | ok |
|---|---|---|---|---|---|
| u_vrcv/CLK rise quiet max arrival | 402.77 ps | 402.73 ps | 0.03 ps | 2.01 ps | yes |
| u_vrcv/CLK rise quiet min arrival | 402.77 ps | 402.73 ps | 0.03 ps | 2.01 ps | yes |
| u_vrcv/CLK rise min arrival | 260.39 ps | 260.43 ps | -0.04 ps | 1.30 ps | yes |
| u_vrcv/CLK rise max arrival | 600.21 ps | 600.20 ps | 0.01 ps | 3.00 ps | yes |
| u_vrcv/CLK fall quiet max arrival | 343.53 ps | 343.47 ps | 0.06 ps | 1.72 ps | yes |
| u_vrcv/CLK fall quiet min arrival | 343.53 ps | 343.47 ps | 0.06 ps | 1.72 ps | yes |
| u_vrcv/CLK fall min arrival | 215.64 ps | 215.65 ps | -0.01 ps | 1.08 ps | yes |
| u_vrcv/CLK fall max arrival | 495.36 ps | 495.39 ps | -0.03 ps | 2.48 ps | yes |
| u_vrcv/Q rise (victim rise) quiet max arrival | 678.13 ps | 677.99 ps | 0.14 ps | 3.39 ps | yes |
| u_vrcv/Q rise (victim rise) quiet min arrival | 678.13 ps | 677.99 ps | 0.14 ps | 3.39 ps | yes |
| u_vrcv/Q rise (victim rise) min arrival | 516.16 ps | 516.00 ps | 0.16 ps | 2.58 ps | yes |
| u_vrcv/Q rise (victim rise) max arrival | 875.72 ps | 875.61 ps | 0.11 ps | 4.38 ps | yes |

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

Pictures, written beside this report by the main job (README: only the default case's are committed): q2_clk_m3_400_3agg_bode.png (Z(s), full net and model), q2_clk_m3_400_3agg_waveforms.png (receiver pins, full net against model), q2_clk_m3_400_3agg_path.png (the whole timed path, OpenSTA's arrivals marked).

Wall time 310 s.
