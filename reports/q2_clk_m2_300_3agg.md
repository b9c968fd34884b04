# q2_clk_m2_300_3agg: crosstalk, full net against reduced model

Victim: u_vdrv:Q (sg13g2_dfrbp_2) -> u_vrcv:CLK; wire R 278.4 ohm, total C 55.0 fF of which coupling 28.2 fF (51%).
Aggressors: agg1 sg13g2_buf_8/X -> sg13g2_dllrq_1/GATE_N (28%), agg2 sg13g2_inv_4/Y -> sg13g2_dfrbp_1/RESET_B (12%), agg3 sg13g2_inv_4/Y -> sg13g2_sdfbbp_1/SCD (11%).
Reduced model: PRIMA, q = 2 blocks, n = 16 states, s0 = 3e+09 rad/s.

## Playback (ngspice 45, tt, transistor-level cells), model against full net
Gates: times 5% or 2 ps, glitch peak 15 mV.

| figure | model | reference | error | bound | ok |
|---|---|---|---|---|---|
| rise quiet delay | 345.31 ps | 345.31 ps | 0.00 ps | 17.27 ps | yes |
| rise quiet wire_delay | 8.61 ps | 8.61 ps | -0.00 ps | 2.00 ps | yes |
| rise quiet slew | 132.89 ps | 132.89 ps | 0.00 ps | 6.64 ps | yes |
| rise same delay | 323.07 ps | 323.07 ps | -0.00 ps | 16.15 ps | yes |
| rise same wire_delay | 3.62 ps | 3.62 ps | 0.00 ps | 2.00 ps | yes |
| rise same slew | 58.51 ps | 58.51 ps | -0.00 ps | 2.93 ps | yes |
| rise opposite delay | 424.25 ps | 424.25 ps | -0.00 ps | 21.21 ps | yes |
| rise opposite wire_delay | 8.70 ps | 8.70 ps | -0.00 ps | 2.00 ps | yes |
| rise opposite slew | 213.75 ps | 213.75 ps | -0.00 ps | 10.69 ps | yes |
| rise same delta delay | -22.24 ps | -22.24 ps | -0.00 ps | 2.00 ps | yes |
| rise opposite delta delay | 78.94 ps | 78.94 ps | -0.00 ps | 3.95 ps | yes |
| fall quiet delay | 298.49 ps | 298.49 ps | 0.00 ps | 14.92 ps | yes |
| fall quiet wire_delay | 8.53 ps | 8.53 ps | 0.00 ps | 2.00 ps | yes |
| fall quiet slew | 101.00 ps | 101.00 ps | 0.00 ps | 5.05 ps | yes |
| fall same delay | 278.55 ps | 278.55 ps | 0.00 ps | 13.93 ps | yes |
| fall same wire_delay | 3.81 ps | 3.81 ps | 0.00 ps | 2.00 ps | yes |
| fall same slew | 47.30 ps | 47.30 ps | 0.00 ps | 2.37 ps | yes |
| fall opposite delay | 360.24 ps | 360.24 ps | 0.00 ps | 18.01 ps | yes |
| fall opposite wire_delay | 9.25 ps | 9.25 ps | 0.00 ps | 2.00 ps | yes |
| fall opposite slew | 163.56 ps | 163.56 ps | 0.00 ps | 8.18 ps | yes |
| fall same delta delay | -19.94 ps | -19.94 ps | 0.00 ps | 2.00 ps | yes |
| fall opposite delta delay | 61.76 ps | 61.76 ps | 0.00 ps | 3.09 ps | yes |
| glitch_low peak | 266.10 mV | 266.10 mV | -0.00 mV | 15.00 mV | yes |
| glitch_low width | 79.67 ps | 79.67 ps | -0.00 ps | 3.98 ps | yes |
| glitch_high peak | -355.13 mV | -355.13 mV | -0.00 mV | 15.00 mV | yes |
| glitch_high width | 91.16 ps | 91.16 ps | -0.00 ps | 4.56 ps | yes |

Signs (full net): rise opposite delta > 0: yes, rise same delta < 0: yes, fall opposite delta > 0: yes, fall same delta < 0: yes, glitch_low peak > 0: yes, glitch_high peak < 0: yes

Quiet state: aggressor outputs held low.  Aggressors aligned at skew 0: each aggressor's driver-pin crossing on the quiet victim driver pin's.  Glitch against the receiver pin's input threshold (Liberty header): glitch_low +266.1 mV stays below 600 mV, glitch_high -355.1 mV stays below 600 mV.  Receiver pin crossing its threshold more than once (delay to the last): none.

## OpenSTA quiet wire delay against ngspice (full net)
Delay calculator dmp_ceff_two_pole (closest to ngspice on resistive flop-driven nets); coupling caps grounded at factor 1 (OpenSTA has no crosstalk analysis).  Gate 10% or 4 ps.

| figure | OpenSTA | ngspice | error | bound | ok |
|---|---|---|---|---|---|
| rise quiet wire delay | 8.48 ps | 8.61 ps | -0.12 ps | 4.00 ps | yes |
| fall quiet wire delay | 8.46 ps | 8.53 ps | -0.07 ps | 4.00 ps | yes |

## Worst-case aggressor alignment (full net)

Quiet state: aggressor outputs held low.  Skew: each aggressor's driver-pin 50% crossing minus the quiet victim driver pin's.  A point where the receiver pin crosses its threshold more than once, or before the victim driver pin leaves its rail, is a functional failure, not a delay.

- rise window [-225, +109] ps: from the victim driver pin's departure from its rail (-90 ps) less the aggressor glitch's decay to 10% of its peak (134 ps), to the receiver pin's end of edge (+87 ps) plus the aggressor driver pin's lead (23 ps).
  - same: delay 275.5 ps, delta -69.8 ps (skew 0: -22.2) at (-99.2, -99.2, -99.2) ps, 13 runs (14 for both edges); functional failures: none.
  - opposite: delay 431.4 ps, delta +86.1 ps (skew 0: +78.9) at (+34.5, +34.5, +34.5) ps, 15 runs (16 for both edges); functional failures: +36..+42 ps (receiver pin crosses its 0.60 V threshold 3 times).
- fall window [-262, +87] ps: from the victim driver pin's departure from its rail (-75 ps) less the aggressor glitch's decay to 10% of its peak (187 ps), to the receiver pin's end of edge (+64 ps) plus the aggressor driver pin's lead (23 ps).
  - same: delay 238.3 ps, delta -60.2 ps (skew 0: -19.9) at (-87.9, -87.9, -87.9) ps, 14 runs (14 for both edges); functional failures: none.
  - opposite: delay 361.6 ps, delta +63.1 ps (skew 0: +61.8) at (+22.4, +22.4, +22.4) ps, 16 runs (16 for both edges); functional failures: none.
- glitch_low: peak +266.1 mV (skew 0: +266.1), width 80 ps at relative skews (+0.0, +0.0, +0.0) ps, 16 runs; below the 600 mV threshold.
- glitch_high: peak -355.1 mV (skew 0: -355.1), width 91 ps at relative skews (+0.0, +0.0, +0.0) ps, 16 runs; below the 600 mV threshold.

Model against net at the worst points:

| figure | model | reference | error | bound | ok |
|---|---|---|---|---|---|
| worst rise same delay at model skews | 275.55 ps | 275.55 ps | 0.00 ps | 13.78 ps | yes |
| worst rise same wire_delay at model skews | 4.93 ps | 4.93 ps | -0.00 ps | 2.00 ps | yes |
| worst rise same slew at model skews | 110.20 ps | 110.20 ps | -0.00 ps | 5.51 ps | yes |
| worst rise same delta delay at model skews | -69.76 ps | -69.76 ps | -0.00 ps | 3.49 ps | yes |
| worst rise same delta delay | -69.76 ps | -69.76 ps | -0.00 ps | 3.49 ps | yes |
| worst rise same skew | -99.19 ps | -99.19 ps | -0.00 ps | 2.00 ps | yes |
| worst rise opposite delay at model skews | 431.38 ps | 431.38 ps | -0.00 ps | 21.57 ps | yes |
| worst rise opposite wire_delay at model skews | 9.23 ps | 9.23 ps | -0.00 ps | 2.00 ps | yes |
| worst rise opposite slew at model skews | 220.87 ps | 220.87 ps | -0.00 ps | 11.04 ps | yes |
| worst rise opposite delta delay at model skews | 86.07 ps | 86.07 ps | -0.00 ps | 4.30 ps | yes |
| worst rise opposite delta delay | 86.07 ps | 86.07 ps | -0.00 ps | 4.30 ps | yes |
| worst rise opposite skew | 34.50 ps | 34.50 ps | 0.00 ps | 2.00 ps | yes |
| worst fall same delay at model skews | 238.29 ps | 238.29 ps | 0.00 ps | 11.91 ps | yes |
| worst fall same wire_delay at model skews | 5.28 ps | 5.28 ps | 0.00 ps | 2.00 ps | yes |
| worst fall same slew at model skews | 92.08 ps | 92.08 ps | -0.00 ps | 4.60 ps | yes |
| worst fall same delta delay at model skews | -60.19 ps | -60.19 ps | 0.00 ps | 3.01 ps | yes |
| worst fall same delta delay | -60.19 ps | -60.19 ps | 0.00 ps | 3.01 ps | yes |
| worst fall same skew | -87.91 ps | -87.91 ps | -0.00 ps | 2.00 ps | yes |
| worst fall opposite delay at model skews | 361.57 ps | 361.57 ps | 0.00 ps | 18.08 ps | yes |
| worst fall opposite wire_delay at model skews | 12.02 ps | 12.02 ps | 0.00 ps | 2.00 ps | yes |
| worst fall opposite slew at model skews | 167.90 ps | 167.90 ps | 0.00 ps | 8.40 ps | yes |
| worst fall opposite delta delay at model skews | 63.08 ps | 63.08 ps | 0.00 ps | 3.15 ps | yes |
| worst fall opposite delta delay | 63.08 ps | 63.08 ps | 0.00 ps | 3.15 ps | yes |
| worst fall opposite skew | 22.41 ps | 22.41 ps | 0.00 ps | 2.00 ps | yes |
| worst glitch_low peak at model skews | 266.10 mV | 266.10 mV | -0.00 mV | 15.00 mV | yes |
| worst glitch_low width at model skews | 79.67 ps | 79.67 ps | -0.00 ps | 3.98 ps | yes |
| worst glitch_low peak | 266.10 mV | 266.10 mV | -0.00 mV | 15.00 mV | yes |
| worst glitch_low skew | 0.00 ps | 0.00 ps | 0.00 ps | 2.00 ps | yes |
| worst glitch_high peak at model skews | -355.13 mV | -355.13 mV | -0.00 mV | 15.00 mV | yes |
| worst glitch_high width at model skews | 91.16 ps | 91.16 ps | -0.00 ps | 4.56 ps | yes |
| worst glitch_high peak | -355.13 mV | -355.13 mV | -0.00 mV | 15.00 mV | yes |
| worst glitch_high skew | 0.00 ps | 0.00 ps | 0.00 ps | 2.00 ps | yes |

## The kit's shipped timing tables against ngspice (full net)

Liberty NLDM cell_rise/cell_fall of each arc (timing sense from the Liberty), bilinear in the stimulus slew (SDC, 20-80%) and the net's total capacitance (ground + coupling grounded + receiver pin); ngspice: the victim's quiet CLK->Q at its driver pin, each aggressor's input -> driver pin with the victim still.  Error = (ngspice - table) / table; the cells' spice netlists have no layout parasitics (plain: median gate 25%).

| case | net | arc | cell | sense | slew ps | load fF | table ps | ngspice ps | error % |
|---|---|---|---|---|---:|---:|---:|---:|---:|
| q2_clk_m2_300_3agg | victim | CLK rise -> Q rise (cell_rise, line 9449) | sg13g2_dfrbp_2 | rising_edge non_unate | 100.0 | 57.79 | 351.52 | 336.70 | -4.21 |
| q2_clk_m2_300_3agg | victim | CLK rise -> Q fall (cell_fall, line 9475) | sg13g2_dfrbp_2 | rising_edge non_unate | 100.0 | 57.79 | 312.63 | 289.96 | -7.25 |
| q2_clk_m2_300_3agg | agg1 | A rise -> X rise (cell_rise, line 8558) | sg13g2_buf_8 | positive_unate | 100.0 | 47.02 | 113.07 | 95.39 | -15.64 |
| q2_clk_m2_300_3agg | agg1 | A fall -> X fall (cell_fall, line 8584) | sg13g2_buf_8 | positive_unate | 100.0 | 47.02 | 117.80 | 101.95 | -13.46 |
| q2_clk_m2_300_3agg | agg2 | A fall -> Y rise (cell_rise, line 16756) | sg13g2_inv_4 | negative_unate | 100.0 | 23.30 | 54.71 | 58.64 | +7.18 |
| q2_clk_m2_300_3agg | agg2 | A rise -> Y fall (cell_fall, line 16782) | sg13g2_inv_4 | negative_unate | 100.0 | 23.30 | 53.24 | 55.86 | +4.92 |
| q2_clk_m2_300_3agg | agg3 | A fall -> Y rise (cell_rise, line 16756) | sg13g2_inv_4 | negative_unate | 100.0 | 19.40 | 50.63 | 55.82 | +10.26 |
| q2_clk_m2_300_3agg | agg3 | A rise -> Y fall (cell_fall, line 16782) | sg13g2_inv_4 | negative_unate | 100.0 | 19.40 | 49.59 | 53.10 | +7.09 |

| arc kind | arcs | median error % | median abs % | worst % | worst case |
|---|---:|---:|---:|---:|---|
| sg13g2_buf_8 A->X fall | 1 | -13.46 | 13.46 | -13.46 | q2_clk_m2_300_3agg |
| sg13g2_buf_8 A->X rise | 1 | -15.64 | 15.64 | -15.64 | q2_clk_m2_300_3agg |
| sg13g2_dfrbp_2 CLK->Q fall | 1 | -7.25 | 7.25 | -7.25 | q2_clk_m2_300_3agg |
| sg13g2_dfrbp_2 CLK->Q rise | 1 | -4.21 | 4.21 | -4.21 | q2_clk_m2_300_3agg |
| sg13g2_inv_4 A->Y fall | 2 | +6.00 | 6.00 | +7.09 | q2_clk_m2_300_3agg |
| sg13g2_inv_4 A->Y rise | 2 | +8.72 | 8.72 | +10.26 | q2_clk_m2_300_3agg |
| all | 8 | +0.35 | 7.21 | -15.64 | q2_clk_m2_300_3agg |

Median |error| over 8 arcs: 7.21% (gate: at most 25%, plain netlists; met).

## Crosstalk in timing: OpenSTA with the kit's SDF against the whole path

The SDF (q2_clk_m2_300_3agg.sdf beside this report) adds the reduced model's worst-case crosstalk to OpenSTA's own delays: INCREMENT IOPATH on the victim driver's CLK -> Q (the change at its driver pin) and INCREMENT INTERCONNECT on the wire (the change of the wire delay), (min::max) = (worst same-direction :: worst opposite-direction delta); OpenSTA ignores the typ slot.  ngspice: the independent simulation's whole-path runs (full net, receiving cell live, its Q loaded by the SDC's output load), quiet and at the model's worst skews.  Arrivals from the launching clock edge; OpenSTA's quiet rows are without the SDF.  Gate 10% (the specification's, over whole timed paths).

| path | OpenSTA | ngspice | error | bound | ok |
|---|---|---|---|---|---|
| u_vrcv/CLK rise quiet max arrival | 356.19 ps | 345.28 ps | 10.90 ps | 34.53 ps | yes |
| u_vrcv/CLK rise quiet min arrival | 355.50 ps | 345.28 ps | 10.22 ps | 34.53 ps | yes |
| u_vrcv/CLK rise min arrival | 285.74 ps | 275.51 ps | 10.23 ps | 27.55 ps | yes |
| u_vrcv/CLK rise max arrival | 442.26 ps | 431.33 ps | 10.92 ps | 43.13 ps | yes |
| u_vrcv/CLK fall quiet max arrival | 316.79 ps | 298.42 ps | 18.37 ps | 29.84 ps | yes |
| u_vrcv/CLK fall quiet min arrival | 316.12 ps | 298.42 ps | 17.70 ps | 29.84 ps | yes |
| u_vrcv/CLK fall min arrival | 255.92 ps | 238.24 ps | 17.68 ps | 23.82 ps | yes |
| u_vrcv/CLK fall max arrival | 379.87 ps | 361.50 ps | 18.37 ps | 36.15 ps | yes |
| u_vrcv/Q rise (victim rise) quiet max arrival | 604.03 ps | 592.70 ps | 11.34 ps | 59.27 ps | yes |
| u_vrcv/Q rise (victim rise) quiet min arrival | 603.06 ps | 592.70 ps | 10.36 ps | 59.27 ps | yes |
| u_vrcv/Q rise (victim rise) min arrival | 530.24 ps | 519.91 ps | 10.33 ps | 51.99 ps | yes |
| u_vrcv/Q rise (victim rise) max arrival | 689.28 ps | 677.95 ps | 11.33 ps | 67.79 ps | yes |

The receiver pin clocks its cell: the victim net is a generated clock (divide by 2 at the victim driver pin, propagated) so that OpenSTA goes on through it to u_vrcv/Q, which the victim's rise moves (rise).  SDF carries no slew, so OpenSTA would time the receiving cell with its quiet slew at the pin; the move crosstalk makes there (the model's whole-path runs: pin to Q against quiet) goes as INCREMENT IOPATH on the receiving cell, for that Q edge (the other left without an entry).

Each SDF entry as OpenSTA annotates it (arc delay with the SDF minus without) against the same share of the stage delta in the ngspice runs:

| entry | OpenSTA | ngspice | error | bound | ok |
|---|---|---|---|---|---|
| SDF IOPATH rise min | -66.08 ps | -66.09 ps | 0.01 ps | 0.66 ps | yes |
| SDF IOPATH rise max | 85.44 ps | 85.43 ps | 0.02 ps | 0.85 ps | yes |
| SDF IOPATH fall min | -56.95 ps | -56.94 ps | -0.01 ps | 0.57 ps | yes |
| SDF IOPATH fall max | 59.59 ps | 59.73 ps | -0.14 ps | 0.60 ps | yes |
| SDF INTERCONNECT rise min | -3.68 ps | -3.68 ps | -0.00 ps | 0.50 ps | yes |
| SDF INTERCONNECT rise max | 0.63 ps | 0.62 ps | 0.01 ps | 0.50 ps | yes |
| SDF INTERCONNECT fall min | -3.25 ps | -3.23 ps | -0.01 ps | 0.50 ps | yes |
| SDF INTERCONNECT fall max | 3.49 ps | 3.35 ps | 0.14 ps | 0.50 ps | yes |
| SDF IOPATH receiving cell rise min | -3.06 ps | -3.02 ps | -0.04 ps | 0.50 ps | yes |
| SDF IOPATH receiving cell rise max | -0.82 ps | -0.79 ps | -0.02 ps | 0.50 ps | yes |
| SDF IOPATH receiving cell fall min | 0.00 ps | 0.00 ps | 0.00 ps | 0.50 ps | yes |
| SDF IOPATH receiving cell fall max | 0.00 ps | 0.00 ps | 0.00 ps | 0.50 ps | yes |
| SDF ABSOLUTE IOPATH rise min | 336.70 ps | 336.68 ps | 0.03 ps | 3.37 ps | yes |
| SDF ABSOLUTE IOPATH rise max | 336.70 ps | 336.68 ps | 0.03 ps | 3.37 ps | yes |
| SDF ABSOLUTE INTERCONNECT rise min | 8.61 ps | 8.61 ps | -0.00 ps | 0.50 ps | yes |
| SDF ABSOLUTE INTERCONNECT rise max | 8.61 ps | 8.61 ps | -0.00 ps | 0.50 ps | yes |
| SDF ABSOLUTE IOPATH fall min | 289.96 ps | 289.90 ps | 0.06 ps | 2.90 ps | yes |
| SDF ABSOLUTE IOPATH fall max | 289.96 ps | 289.90 ps | 0.06 ps | 2.90 ps | yes |
| SDF ABSOLUTE INTERCONNECT fall min | 8.53 ps | 8.52 ps | 0.01 ps | 0.50 ps | yes |
| SDF ABSOLUTE INTERCONNECT fall max | 8.53 ps | 8.52 ps | 0.01 ps | 0.50 ps | yes |
| SDF ABSOLUTE IOPATH receiving cell rise min | 247.53 ps | 247.41 ps | 0.12 ps | 2.47 ps | yes |
| SDF ABSOLUTE IOPATH receiving cell rise max | 247.53 ps | 247.41 ps | 0.12 ps | 2.47 ps | yes |

OpenSTA with the kit's quiet delays in place of its own (q2_clk_m2_300_3agg_quiet.sdf, the ABSOLUTE variant: the model's quiet CLK -> Q, wire and receiving-cell delays) and the crosstalk SDF on top: what is left when OpenSTA's own delay calculation (the shipped Liberty) is taken out.  Gate 0.5% or 1 ps.

| path | OpenSTA | ngspice | error | bound | ok |
|---|---|---|---|---|---|
| u_vrcv/CLK rise quiet max arrival | 345.31 ps | 345.28 ps | 0.03 ps | 1.73 ps | yes |
| u_vrcv/CLK rise quiet min arrival | 345.31 ps | 345.28 ps | 0.03 ps | 1.73 ps | yes |
| u_vrcv/CLK rise min arrival | 275.55 ps | 275.51 ps | 0.04 ps | 1.38 ps | yes |
| u_vrcv/CLK rise max arrival | 431.38 ps | 431.33 ps | 0.05 ps | 2.16 ps | yes |
| u_vrcv/CLK fall quiet max arrival | 298.49 ps | 298.42 ps | 0.07 ps | 1.49 ps | yes |
| u_vrcv/CLK fall quiet min arrival | 298.49 ps | 298.42 ps | 0.07 ps | 1.49 ps | yes |
| u_vrcv/CLK fall min arrival | 238.29 ps | 238.24 ps | 0.05 ps | 1.19 ps | yes |
| u_vrcv/CLK fall max arrival | 361.57 ps | 361.50 ps | 0.07 ps | 1.81 ps | yes |
| u_vrcv/Q rise (victim rise) quiet max arrival | 592.84 ps | 592.70 ps | 0.14 ps | 2.96 ps | yes |
| u_vrcv/Q rise (victim rise) quiet min arrival | 592.84 ps | 592.70 ps | 0.14 ps | 2.96 ps | yes |
| u_vrcv/Q rise (victim rise) min arrival | 520.02 ps | 519.91 ps | 0.11 ps | 2.60 ps | yes |
| u_vrcv/Q rise (victim rise) max arrival | 678.09 ps | 677.95 ps | 0.14 ps | 3.39 ps | yes |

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

Pictures, written beside this report by the main job (README: only the default case's are committed): q2_clk_m2_300_3agg_bode.png (Z(s), full net and model), q2_clk_m2_300_3agg_waveforms.png (receiver pins, full net against model), q2_clk_m2_300_3agg_path.png (the whole timed path, OpenSTA's arrivals marked).

Wall time 301 s.
