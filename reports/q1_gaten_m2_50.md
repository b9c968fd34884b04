# q1_gaten_m2_50: crosstalk, full net against reduced model

Victim: u_vdrv:Q (sg13g2_dfrbp_1) -> u_vrcv:GATE_N; wire R 167.2 ohm, total C 14.5 fF of which coupling 6.6 fF (45%).
Aggressors: agg1 sg13g2_inv_4/Y -> sg13g2_dfrbp_1/CLK (28%), agg2 sg13g2_buf_8/X -> sg13g2_sdfbbp_1/SCD (18%).
Reduced model: PRIMA, q = 2 blocks, n = 12 states, s0 = 3e+09 rad/s.

## Playback (ngspice 45, tt, transistor-level cells), model against full net
Gates: times 5% or 2 ps, glitch peak 15 mV.

| figure | model | reference | error | bound | ok |
|---|---|---|---|---|---|
| rise quiet delay | 263.48 ps | 263.48 ps | -0.00 ps | 13.17 ps | yes |
| rise quiet wire_delay | 1.66 ps | 1.66 ps | -0.00 ps | 2.00 ps | yes |
| rise quiet slew | 81.56 ps | 81.56 ps | -0.00 ps | 4.08 ps | yes |
| rise same delay | 251.81 ps | 251.81 ps | 0.00 ps | 12.59 ps | yes |
| rise same wire_delay | 0.94 ps | 0.94 ps | 0.00 ps | 2.00 ps | yes |
| rise same slew | 44.62 ps | 44.62 ps | -0.00 ps | 2.23 ps | yes |
| rise opposite delay | 300.79 ps | 300.79 ps | -0.00 ps | 15.04 ps | yes |
| rise opposite wire_delay | 1.76 ps | 1.76 ps | -0.00 ps | 2.00 ps | yes |
| rise opposite slew | 118.62 ps | 118.62 ps | -0.00 ps | 5.93 ps | yes |
| rise same delta delay | -11.68 ps | -11.68 ps | 0.00 ps | 2.00 ps | yes |
| rise opposite delta delay | 37.30 ps | 37.30 ps | -0.00 ps | 2.00 ps | yes |
| fall quiet delay | 235.65 ps | 235.65 ps | -0.00 ps | 11.78 ps | yes |
| fall quiet wire_delay | 1.62 ps | 1.62 ps | 0.00 ps | 2.00 ps | yes |
| fall quiet slew | 60.88 ps | 60.88 ps | -0.00 ps | 3.04 ps | yes |
| fall same delay | 225.47 ps | 225.47 ps | -0.00 ps | 11.27 ps | yes |
| fall same wire_delay | 0.97 ps | 0.97 ps | -0.00 ps | 2.00 ps | yes |
| fall same slew | 36.12 ps | 36.12 ps | -0.00 ps | 2.00 ps | yes |
| fall opposite delay | 262.92 ps | 262.92 ps | -0.00 ps | 13.15 ps | yes |
| fall opposite wire_delay | 2.05 ps | 2.05 ps | -0.00 ps | 2.00 ps | yes |
| fall opposite slew | 88.24 ps | 88.24 ps | -0.00 ps | 4.41 ps | yes |
| fall same delta delay | -10.18 ps | -10.18 ps | -0.00 ps | 2.00 ps | yes |
| fall opposite delta delay | 27.27 ps | 27.27 ps | -0.00 ps | 2.00 ps | yes |
| glitch_low peak | 160.09 mV | 160.09 mV | -0.00 mV | 15.00 mV | yes |
| glitch_low width | 49.18 ps | 49.18 ps | 0.00 ps | 2.46 ps | yes |
| glitch_high peak | -229.51 mV | -229.51 mV | 0.00 mV | 15.00 mV | yes |
| glitch_high width | 57.40 ps | 57.40 ps | 0.00 ps | 2.87 ps | yes |

Signs (full net): rise opposite delta > 0: yes, rise same delta < 0: yes, fall opposite delta > 0: yes, fall same delta < 0: yes, glitch_low peak > 0: yes, glitch_high peak < 0: yes

Quiet state: aggressor outputs held low.  Aggressors aligned at skew 0: each aggressor's driver-pin crossing on the quiet victim driver pin's.  Glitch against the receiver pin's input threshold (Liberty header): glitch_low +160.1 mV stays below 600 mV, glitch_high -229.5 mV stays below 600 mV.  Receiver pin crossing its threshold more than once (delay to the last): none.

## OpenSTA quiet wire delay against ngspice (full net)
Delay calculator dmp_ceff_two_pole (closest to ngspice on resistive flop-driven nets); coupling caps grounded at factor 1 (OpenSTA has no crosstalk analysis).  Gate 10% or 4 ps.

| figure | OpenSTA | ngspice | error | bound | ok |
|---|---|---|---|---|---|
| rise quiet wire delay | 1.67 ps | 1.66 ps | 0.01 ps | 4.00 ps | yes |
| fall quiet wire delay | 1.66 ps | 1.62 ps | 0.04 ps | 4.00 ps | yes |

## Worst-case aggressor alignment (full net)

Quiet state: aggressor outputs held low.  Skew: each aggressor's driver-pin 50% crossing minus the quiet victim driver pin's.  A point where the receiver pin crosses its threshold more than once, or before the victim driver pin leaves its rail, is a functional failure, not a delay.

- rise window [-133, +71] ps: from the victim driver pin's departure from its rail (-57 ps) less the aggressor glitch's decay to 10% of its peak (76 ps), to the receiver pin's end of edge (+50 ps) plus the aggressor driver pin's lead (21 ps).
  - same: delay 231.9 ps, delta -31.6 ps (skew 0: -11.7) at (-59.4, -59.4) ps, 10 runs (11 for both edges); functional failures: none.
  - opposite: delay 301.5 ps, delta +38.1 ps (skew 0: +37.3) at (+11.6, +11.6) ps, 13 runs (13 for both edges); functional failures: none.
- fall window [-156, +56] ps: from the victim driver pin's departure from its rail (-47 ps) less the aggressor glitch's decay to 10% of its peak (109 ps), to the receiver pin's end of edge (+35 ps) plus the aggressor driver pin's lead (21 ps).
  - same: delay 208.5 ps, delta -27.1 ps (skew 0: -10.2) at (-50.4, -50.4) ps, 11 runs (11 for both edges); functional failures: none.
  - opposite: delay 263.4 ps, delta +27.7 ps (skew 0: +27.3) at (-10.4, -10.4) ps, 10 runs (13 for both edges); functional failures: none.
- glitch_low: peak +163.0 mV (skew 0: +160.1), width 47 ps at relative skews (+0.0, +5.8) ps, 9 runs; below the 600 mV threshold.
- glitch_high: peak -234.1 mV (skew 0: -229.5), width 55 ps at relative skews (+0.0, +6.0) ps, 9 runs; below the 600 mV threshold.

Model against net at the worst points:

| figure | model | reference | error | bound | ok |
|---|---|---|---|---|---|
| worst rise same delay at model skews | 231.85 ps | 231.85 ps | 0.00 ps | 11.59 ps | yes |
| worst rise same wire_delay at model skews | 1.35 ps | 1.35 ps | -0.00 ps | 2.00 ps | yes |
| worst rise same slew at model skews | 72.46 ps | 72.46 ps | -0.00 ps | 3.62 ps | yes |
| worst rise same delta delay at model skews | -31.63 ps | -31.63 ps | 0.00 ps | 2.00 ps | yes |
| worst rise same delta delay | -31.63 ps | -31.63 ps | 0.00 ps | 2.00 ps | yes |
| worst rise same skew | -59.37 ps | -59.37 ps | 0.00 ps | 2.00 ps | yes |
| worst rise opposite delay at model skews | 301.55 ps | 301.55 ps | -0.00 ps | 15.08 ps | yes |
| worst rise opposite wire_delay at model skews | 2.13 ps | 2.13 ps | -0.00 ps | 2.00 ps | yes |
| worst rise opposite slew at model skews | 121.74 ps | 121.74 ps | -0.00 ps | 6.09 ps | yes |
| worst rise opposite delta delay at model skews | 38.06 ps | 38.06 ps | -0.00 ps | 2.00 ps | yes |
| worst rise opposite delta delay | 38.06 ps | 38.06 ps | -0.00 ps | 2.00 ps | yes |
| worst rise opposite skew | 11.57 ps | 11.57 ps | -0.00 ps | 2.00 ps | yes |
| worst fall same delay at model skews | 208.54 ps | 208.54 ps | 0.00 ps | 10.43 ps | yes |
| worst fall same wire_delay at model skews | 1.31 ps | 1.31 ps | 0.00 ps | 2.00 ps | yes |
| worst fall same slew at model skews | 54.96 ps | 54.96 ps | 0.00 ps | 2.75 ps | yes |
| worst fall same delta delay at model skews | -27.11 ps | -27.11 ps | 0.00 ps | 2.00 ps | yes |
| worst fall same delta delay | -27.11 ps | -27.11 ps | 0.00 ps | 2.00 ps | yes |
| worst fall same skew | -50.39 ps | -50.39 ps | 0.00 ps | 2.00 ps | yes |
| worst fall opposite delay at model skews | 263.38 ps | 263.38 ps | 0.00 ps | 13.17 ps | yes |
| worst fall opposite wire_delay at model skews | 1.79 ps | 1.79 ps | 0.00 ps | 2.00 ps | yes |
| worst fall opposite slew at model skews | 79.96 ps | 79.96 ps | -0.00 ps | 4.00 ps | yes |
| worst fall opposite delta delay at model skews | 27.73 ps | 27.73 ps | 0.00 ps | 2.00 ps | yes |
| worst fall opposite delta delay | 27.73 ps | 27.73 ps | 0.00 ps | 2.00 ps | yes |
| worst fall opposite skew | -10.43 ps | -10.43 ps | -0.00 ps | 2.00 ps | yes |
| worst glitch_low peak at model skews | 163.02 mV | 163.02 mV | -0.00 mV | 15.00 mV | yes |
| worst glitch_low width at model skews | 47.11 ps | 47.11 ps | 0.00 ps | 2.36 ps | yes |
| worst glitch_low peak | 163.02 mV | 163.02 mV | -0.00 mV | 15.00 mV | yes |
| worst glitch_low skew | 5.83 ps | 5.83 ps | -0.00 ps | 2.00 ps | yes |
| worst glitch_high peak at model skews | -234.06 mV | -234.06 mV | 0.00 mV | 15.00 mV | yes |
| worst glitch_high width at model skews | 55.10 ps | 55.10 ps | 0.00 ps | 2.76 ps | yes |
| worst glitch_high peak | -234.06 mV | -234.06 mV | 0.00 mV | 15.00 mV | yes |
| worst glitch_high skew | 6.00 ps | 6.00 ps | 0.00 ps | 2.00 ps | yes |

## The kit's shipped timing tables against ngspice (full net)

Liberty NLDM cell_rise/cell_fall of each arc (timing sense from the Liberty), bilinear in the stimulus slew (SDC, 20-80%) and the net's total capacitance (ground + coupling grounded + receiver pin); ngspice: the victim's quiet CLK->Q at its driver pin, each aggressor's input -> driver pin with the victim still.  Error = (ngspice - table) / table; the cells' spice netlists have no layout parasitics (plain: median gate 25%).

| case | net | arc | cell | sense | slew ps | load fF | table ps | ngspice ps | error % |
|---|---|---|---|---|---:|---:|---:|---:|---:|
| q1_gaten_m2_50 | victim | CLK rise -> Q rise (cell_rise, line 8729) | sg13g2_dfrbp_1 | rising_edge non_unate | 100.0 | 16.64 | 270.03 | 261.83 | -3.04 |
| q1_gaten_m2_50 | victim | CLK rise -> Q fall (cell_fall, line 8755) | sg13g2_dfrbp_1 | rising_edge non_unate | 100.0 | 16.64 | 247.14 | 234.03 | -5.31 |
| q1_gaten_m2_50 | agg1 | A fall -> Y rise (cell_rise, line 16756) | sg13g2_inv_4 | negative_unate | 100.0 | 17.43 | 48.57 | 54.41 | +12.04 |
| q1_gaten_m2_50 | agg1 | A rise -> Y fall (cell_fall, line 16782) | sg13g2_inv_4 | negative_unate | 100.0 | 17.43 | 47.74 | 51.81 | +8.54 |
| q1_gaten_m2_50 | agg2 | A rise -> X rise (cell_rise, line 8558) | sg13g2_buf_8 | positive_unate | 100.0 | 10.03 | 98.35 | 84.10 | -14.49 |
| q1_gaten_m2_50 | agg2 | A fall -> X fall (cell_fall, line 8584) | sg13g2_buf_8 | positive_unate | 100.0 | 10.03 | 104.52 | 90.64 | -13.29 |

| arc kind | arcs | median error % | median abs % | worst % | worst case |
|---|---:|---:|---:|---:|---|
| sg13g2_buf_8 A->X fall | 1 | -13.29 | 13.29 | -13.29 | q1_gaten_m2_50 |
| sg13g2_buf_8 A->X rise | 1 | -14.49 | 14.49 | -14.49 | q1_gaten_m2_50 |
| sg13g2_dfrbp_1 CLK->Q fall | 1 | -5.31 | 5.31 | -5.31 | q1_gaten_m2_50 |
| sg13g2_dfrbp_1 CLK->Q rise | 1 | -3.04 | 3.04 | -3.04 | q1_gaten_m2_50 |
| sg13g2_inv_4 A->Y fall | 1 | +8.54 | 8.54 | +8.54 | q1_gaten_m2_50 |
| sg13g2_inv_4 A->Y rise | 1 | +12.04 | 12.04 | +12.04 | q1_gaten_m2_50 |
| all | 6 | -4.17 | 10.29 | -14.49 | q1_gaten_m2_50 |

Median |error| over 6 arcs: 10.29% (gate: at most 25%, plain netlists; met).

## Crosstalk in timing: OpenSTA with the kit's SDF against the whole path

The SDF (q1_gaten_m2_50.sdf beside this report) adds the reduced model's worst-case crosstalk to OpenSTA's own delays: INCREMENT IOPATH on the victim driver's CLK -> Q (the change at its driver pin) and INCREMENT INTERCONNECT on the wire (the change of the wire delay), (min::max) = (worst same-direction :: worst opposite-direction delta); OpenSTA ignores the typ slot.  ngspice: the independent simulation's whole-path runs (full net, receiving cell live, its Q loaded by the SDC's output load), quiet and at the model's worst skews.  Arrivals from the launching clock edge; OpenSTA's quiet rows are without the SDF.  Gate 10% (the specification's, over whole timed paths).

| path | OpenSTA | ngspice | error | bound | ok |
|---|---|---|---|---|---|
| u_vrcv/GATE_N rise quiet max arrival | 272.59 ps | 263.43 ps | 9.15 ps | 26.34 ps | yes |
| u_vrcv/GATE_N rise quiet min arrival | 271.28 ps | 263.43 ps | 7.85 ps | 26.34 ps | yes |
| u_vrcv/GATE_N rise min arrival | 239.65 ps | 231.83 ps | 7.82 ps | 23.18 ps | yes |
| u_vrcv/GATE_N rise max arrival | 310.65 ps | 301.61 ps | 9.04 ps | 30.16 ps | yes |
| u_vrcv/GATE_N fall quiet max arrival | 249.14 ps | 235.57 ps | 13.56 ps | 23.56 ps | yes |
| u_vrcv/GATE_N fall quiet min arrival | 247.38 ps | 235.57 ps | 11.81 ps | 23.56 ps | yes |
| u_vrcv/GATE_N fall min arrival | 220.27 ps | 208.46 ps | 11.80 ps | 20.85 ps | yes |
| u_vrcv/GATE_N fall max arrival | 276.87 ps | 263.31 ps | 13.56 ps | 26.33 ps | yes |
| u_vrcv/Q fall (victim fall) quiet max arrival | 436.75 ps | 424.42 ps | 12.34 ps | 42.44 ps | yes |
| u_vrcv/Q fall (victim fall) quiet min arrival | 433.98 ps | 424.42 ps | 9.57 ps | 42.44 ps | yes |
| u_vrcv/Q fall (victim fall) min arrival | 406.90 ps | 397.33 ps | 9.57 ps | 39.73 ps | yes |
| u_vrcv/Q fall (victim fall) max arrival | 465.00 ps | 452.65 ps | 12.35 ps | 45.27 ps | yes |

The receiver pin clocks its cell: the victim net is a generated clock (divide by 2 at the victim driver pin, propagated) so that OpenSTA goes on through it to u_vrcv/Q, which the victim's fall moves (fall).  SDF carries no slew, so OpenSTA would time the receiving cell with its quiet slew at the pin; the move crosstalk makes there (the model's whole-path runs: pin to Q against quiet) goes as INCREMENT IOPATH on the receiving cell, for that Q edge (the other left without an entry).

Each SDF entry as OpenSTA annotates it (arc delay with the SDF minus without) against the same share of the stage delta in the ngspice runs:

| entry | OpenSTA | ngspice | error | bound | ok |
|---|---|---|---|---|---|
| SDF IOPATH rise min | -31.32 ps | -31.31 ps | -0.01 ps | 0.50 ps | yes |
| SDF IOPATH rise max | 37.59 ps | 37.70 ps | -0.10 ps | 0.50 ps | yes |
| SDF IOPATH fall min | -26.80 ps | -26.84 ps | 0.04 ps | 0.50 ps | yes |
| SDF IOPATH fall max | 27.56 ps | 27.58 ps | -0.02 ps | 0.50 ps | yes |
| SDF INTERCONNECT rise min | -0.31 ps | -0.29 ps | -0.01 ps | 0.50 ps | yes |
| SDF INTERCONNECT rise max | 0.47 ps | 0.48 ps | -0.01 ps | 0.50 ps | yes |
| SDF INTERCONNECT fall min | -0.31 ps | -0.27 ps | -0.04 ps | 0.50 ps | yes |
| SDF INTERCONNECT fall max | 0.17 ps | 0.15 ps | 0.02 ps | 0.50 ps | yes |
| SDF IOPATH receiving cell rise min | 0.00 ps | 0.00 ps | 0.00 ps | 0.50 ps | yes |
| SDF IOPATH receiving cell rise max | 0.00 ps | 0.00 ps | 0.00 ps | 0.50 ps | yes |
| SDF IOPATH receiving cell fall min | 0.03 ps | 0.03 ps | 0.00 ps | 0.50 ps | yes |
| SDF IOPATH receiving cell fall max | 0.52 ps | 0.50 ps | 0.02 ps | 0.50 ps | yes |
| SDF ABSOLUTE IOPATH rise min | 261.82 ps | 261.78 ps | 0.04 ps | 2.62 ps | yes |
| SDF ABSOLUTE IOPATH rise max | 261.82 ps | 261.78 ps | 0.04 ps | 2.62 ps | yes |
| SDF ABSOLUTE INTERCONNECT rise min | 1.66 ps | 1.65 ps | 0.01 ps | 0.50 ps | yes |
| SDF ABSOLUTE INTERCONNECT rise max | 1.66 ps | 1.65 ps | 0.01 ps | 0.50 ps | yes |
| SDF ABSOLUTE IOPATH fall min | 234.03 ps | 233.94 ps | 0.08 ps | 2.34 ps | yes |
| SDF ABSOLUTE IOPATH fall max | 234.03 ps | 233.94 ps | 0.08 ps | 2.34 ps | yes |
| SDF ABSOLUTE INTERCONNECT fall min | 1.62 ps | 1.63 ps | -0.01 ps | 0.50 ps | yes |
| SDF ABSOLUTE INTERCONNECT fall max | 1.62 ps | 1.63 ps | -0.01 ps | 0.50 ps | yes |
| SDF ABSOLUTE IOPATH receiving cell fall min | 188.93 ps | 188.84 ps | 0.09 ps | 1.89 ps | yes |
| SDF ABSOLUTE IOPATH receiving cell fall max | 188.93 ps | 188.84 ps | 0.09 ps | 1.89 ps | yes |

OpenSTA with the kit's quiet delays in place of its own (q1_gaten_m2_50_quiet.sdf, the ABSOLUTE variant: the model's quiet CLK -> Q, wire and receiving-cell delays) and the crosstalk SDF on top: what is left when OpenSTA's own delay calculation (the shipped Liberty) is taken out.  Gate 0.5% or 1 ps.

| path | OpenSTA | ngspice | error | bound | ok |
|---|---|---|---|---|---|
| u_vrcv/GATE_N rise quiet max arrival | 263.48 ps | 263.43 ps | 0.05 ps | 1.32 ps | yes |
| u_vrcv/GATE_N rise quiet min arrival | 263.48 ps | 263.43 ps | 0.05 ps | 1.32 ps | yes |
| u_vrcv/GATE_N rise min arrival | 231.85 ps | 231.83 ps | 0.03 ps | 1.16 ps | yes |
| u_vrcv/GATE_N rise max arrival | 301.55 ps | 301.61 ps | -0.07 ps | 1.51 ps | yes |
| u_vrcv/GATE_N fall quiet max arrival | 235.65 ps | 235.57 ps | 0.07 ps | 1.18 ps | yes |
| u_vrcv/GATE_N fall quiet min arrival | 235.65 ps | 235.57 ps | 0.07 ps | 1.18 ps | yes |
| u_vrcv/GATE_N fall min arrival | 208.54 ps | 208.46 ps | 0.07 ps | 1.04 ps | yes |
| u_vrcv/GATE_N fall max arrival | 263.38 ps | 263.31 ps | 0.07 ps | 1.32 ps | yes |
| u_vrcv/Q fall (victim fall) quiet max arrival | 424.58 ps | 424.42 ps | 0.17 ps | 2.12 ps | yes |
| u_vrcv/Q fall (victim fall) quiet min arrival | 424.58 ps | 424.42 ps | 0.17 ps | 2.12 ps | yes |
| u_vrcv/Q fall (victim fall) min arrival | 397.50 ps | 397.33 ps | 0.17 ps | 1.99 ps | yes |
| u_vrcv/Q fall (victim fall) max arrival | 452.83 ps | 452.65 ps | 0.18 ps | 2.26 ps | yes |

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

Pictures, written beside this report by the main job (README: only the default case's are committed): q1_gaten_m2_50_bode.png (Z(s), full net and model), q1_gaten_m2_50_waveforms.png (receiver pins, full net against model), q1_gaten_m2_50_path.png (the whole timed path, OpenSTA's arrivals marked).

Wall time 257 s.
