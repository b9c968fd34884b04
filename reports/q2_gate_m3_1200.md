# q2_gate_m3_1200: crosstalk, full net against reduced model

Victim: u_vdrv:Q (sg13g2_dfrbp_2) -> u_vrcv:GATE; wire R 631.8 ohm, total C 196.5 fF of which coupling 110.6 fF (56%).
Aggressors: agg1 sg13g2_buf_8/X -> sg13g2_dfrbp_1/CLK (28%), agg2 sg13g2_inv_4/Y -> sg13g2_sdfbbp_1/SCD (28%).
Reduced model: PRIMA, q = 2 blocks, n = 12 states, s0 = 3e+09 rad/s.

## Playback (ngspice 45, tt, transistor-level cells), model against full net
Gates: times 5% or 2 ps, glitch peak 15 mV.

| figure | model | reference | error | bound | ok |
|---|---|---|---|---|---|
| rise quiet delay | 555.88 ps | 555.88 ps | 0.00 ps | 27.79 ps | yes |
| rise quiet wire_delay | 66.06 ps | 66.06 ps | -0.00 ps | 3.30 ps | yes |
| rise quiet slew | 450.25 ps | 450.25 ps | -0.00 ps | 22.51 ps | yes |
| rise same delay | 475.51 ps | 475.49 ps | 0.02 ps | 23.77 ps | yes |
| rise same wire_delay | 24.70 ps | 24.64 ps | 0.05 ps | 2.00 ps | yes |
| rise same slew | 160.48 ps | 160.48 ps | -0.00 ps | 8.02 ps | yes |
| rise opposite delay | 866.18 ps | 866.18 ps | 0.00 ps | 43.31 ps | yes |
| rise opposite wire_delay | 67.19 ps | 67.19 ps | -0.00 ps | 3.36 ps | yes |
| rise opposite slew | 462.17 ps | 462.17 ps | -0.00 ps | 23.11 ps | yes |
| rise same delta delay | -80.37 ps | -80.39 ps | 0.02 ps | 4.02 ps | yes |
| rise opposite delta delay | 310.30 ps | 310.30 ps | 0.00 ps | 15.51 ps | yes |
| fall quiet delay | 466.82 ps | 466.82 ps | 0.00 ps | 23.34 ps | yes |
| fall quiet wire_delay | 65.04 ps | 65.04 ps | 0.00 ps | 3.25 ps | yes |
| fall quiet slew | 335.32 ps | 335.32 ps | 0.00 ps | 16.77 ps | yes |
| fall same delay | 394.98 ps | 394.96 ps | 0.02 ps | 19.75 ps | yes |
| fall same wire_delay | 25.32 ps | 25.28 ps | 0.04 ps | 2.00 ps | yes |
| fall same slew | 120.24 ps | 120.24 ps | -0.00 ps | 6.01 ps | yes |
| fall opposite delay | 707.41 ps | 707.41 ps | 0.00 ps | 35.37 ps | yes |
| fall opposite wire_delay | 72.67 ps | 72.67 ps | -0.00 ps | 3.63 ps | yes |
| fall opposite slew | 379.41 ps | 379.42 ps | -0.01 ps | 18.97 ps | yes |
| fall same delta delay | -71.84 ps | -71.86 ps | 0.02 ps | 3.59 ps | yes |
| fall opposite delta delay | 240.59 ps | 240.59 ps | -0.00 ps | 12.03 ps | yes |
| glitch_low peak | 354.66 mV | 354.64 mV | 0.02 mV | 15.00 mV | yes |
| glitch_low width | 293.38 ps | 293.41 ps | -0.03 ps | 14.67 ps | yes |
| glitch_high peak | -445.75 mV | -445.72 mV | -0.03 mV | 15.00 mV | yes |
| glitch_high width | 334.81 ps | 334.85 ps | -0.03 ps | 16.74 ps | yes |

Signs (full net): rise opposite delta > 0: yes, rise same delta < 0: yes, fall opposite delta > 0: yes, fall same delta < 0: yes, glitch_low peak > 0: yes, glitch_high peak < 0: yes

Quiet state: aggressor outputs held low.  Aggressors aligned at skew 0: each aggressor's driver-pin crossing on the quiet victim driver pin's.  Glitch against the receiver pin's input threshold (Liberty header): glitch_low +354.6 mV stays below 600 mV, glitch_high -445.7 mV stays below 600 mV.  Receiver pin crossing its threshold more than once (delay to the last): none.

## OpenSTA quiet wire delay against ngspice (full net)
Delay calculator dmp_ceff_two_pole (closest to ngspice on resistive flop-driven nets); coupling caps grounded at factor 1 (OpenSTA has no crosstalk analysis).  Gate 10% or 4 ps.

| figure | OpenSTA | ngspice | error | bound | ok |
|---|---|---|---|---|---|
| rise quiet wire delay | 63.48 ps | 66.06 ps | -2.59 ps | 6.61 ps | yes |
| fall quiet wire delay | 63.36 ps | 65.04 ps | -1.68 ps | 6.50 ps | yes |

## Worst-case aggressor alignment (full net)

Quiet state: aggressor outputs held low.  Skew: each aggressor's driver-pin 50% crossing minus the quiet victim driver pin's.  A point where the receiver pin crosses its threshold more than once, or before the victim driver pin leaves its rail, is a functional failure, not a delay.

- rise window [-821, +383] ps: from the victim driver pin's departure from its rail (-243 ps) less the aggressor glitch's decay to 10% of its peak (578 ps), to the receiver pin's end of edge (+335 ps) plus the aggressor driver pin's lead (48 ps).
  - same: delay 315.0 ps, delta -240.9 ps (skew 0: -80.4) at (-292.4, -292.4) ps, 14 runs (16 for both edges); functional failures: none.
  - opposite: delay 907.6 ps, delta +351.7 ps (skew 0: +310.3) at (+217.6, +97.6) ps, 16 runs (16 for both edges); functional failures: +106..+383 ps (receiver pin crosses its 0.60 V threshold 3 times).
- fall window [-923, +306] ps: from the victim driver pin's departure from its rail (-188 ps) less the aggressor glitch's decay to 10% of its peak (735 ps), to the receiver pin's end of edge (+258 ps) plus the aggressor driver pin's lead (48 ps).
  - same: delay 264.2 ps, delta -202.6 ps (skew 0: -71.9) at (-254.5, -254.5) ps, 16 runs (16 for both edges); functional failures: none.
  - opposite: delay 717.6 ps, delta +250.8 ps (skew 0: +240.6) at (+107.3, +107.3) ps, 16 runs (16 for both edges); functional failures: +113..+154 ps (receiver pin crosses its 0.60 V threshold 3 times).
- glitch_low: peak +354.7 mV (skew 0: +354.6), width 292 ps at relative skews (+0.0, -5.7) ps, 9 runs; below the 600 mV threshold.
- glitch_high: peak -446.2 mV (skew 0: -445.7), width 333 ps at relative skews (+0.0, -12.9) ps, 10 runs; below the 600 mV threshold.

Model against net at the worst points:

| figure | model | reference | error | bound | ok |
|---|---|---|---|---|---|
| worst rise same delay at model skews | 314.97 ps | 314.98 ps | -0.01 ps | 15.75 ps | yes |
| worst rise same wire_delay at model skews | 26.47 ps | 26.47 ps | 0.00 ps | 2.00 ps | yes |
| worst rise same slew at model skews | 302.90 ps | 302.91 ps | -0.01 ps | 15.15 ps | yes |
| worst rise same delta delay at model skews | -240.91 ps | -240.90 ps | -0.01 ps | 12.04 ps | yes |
| worst rise same delta delay | -240.91 ps | -240.90 ps | -0.01 ps | 12.04 ps | yes |
| worst rise same skew | -292.44 ps | -292.45 ps | 0.00 ps | 2.00 ps | yes |
| worst rise opposite delay at model skews | 907.59 ps | 907.59 ps | 0.00 ps | 45.38 ps | yes |
| worst rise opposite wire_delay at model skews | 82.25 ps | 82.26 ps | -0.01 ps | 4.11 ps | yes |
| worst rise opposite slew at model skews | 807.30 ps | 807.30 ps | -0.00 ps | 40.37 ps | yes |
| worst rise opposite delta delay at model skews | 351.71 ps | 351.71 ps | -0.00 ps | 17.59 ps | yes |
| worst rise opposite delta delay | 351.71 ps | 351.71 ps | -0.00 ps | 17.59 ps | yes |
| worst rise opposite skew | 217.62 ps | 217.62 ps | 0.00 ps | 2.00 ps | yes |
| worst fall same delay at model skews | 264.21 ps | 264.23 ps | -0.02 ps | 13.21 ps | yes |
| worst fall same wire_delay at model skews | 24.18 ps | 24.18 ps | -0.00 ps | 2.00 ps | yes |
| worst fall same slew at model skews | 264.64 ps | 264.65 ps | -0.01 ps | 13.23 ps | yes |
| worst fall same delta delay at model skews | -202.61 ps | -202.60 ps | -0.02 ps | 10.13 ps | yes |
| worst fall same delta delay | -202.61 ps | -202.60 ps | -0.02 ps | 10.13 ps | yes |
| worst fall same skew | -254.57 ps | -254.54 ps | -0.03 ps | 2.00 ps | yes |
| worst fall opposite delay at model skews | 717.60 ps | 717.60 ps | 0.00 ps | 35.88 ps | yes |
| worst fall opposite wire_delay at model skews | 318.50 ps | 318.50 ps | -0.00 ps | 15.93 ps | yes |
| worst fall opposite slew at model skews | 603.56 ps | 603.56 ps | -0.00 ps | 30.18 ps | yes |
| worst fall opposite delta delay at model skews | 250.78 ps | 250.78 ps | 0.00 ps | 12.54 ps | yes |
| worst fall opposite delta delay | 250.78 ps | 250.78 ps | 0.00 ps | 12.54 ps | yes |
| worst fall opposite skew | 107.33 ps | 107.33 ps | 0.00 ps | 2.00 ps | yes |
| worst glitch_low peak at model skews | 354.72 mV | 354.70 mV | 0.02 mV | 15.00 mV | yes |
| worst glitch_low width at model skews | 292.34 ps | 292.37 ps | -0.04 ps | 14.62 ps | yes |
| worst glitch_low peak | 354.72 mV | 354.70 mV | 0.02 mV | 15.00 mV | yes |
| worst glitch_low skew | -5.69 ps | -5.69 ps | -0.00 ps | 2.00 ps | yes |
| worst glitch_high peak at model skews | -446.21 mV | -446.18 mV | -0.03 mV | 15.00 mV | yes |
| worst glitch_high width at model skews | 332.58 ps | 332.62 ps | -0.04 ps | 16.63 ps | yes |
| worst glitch_high peak | -446.21 mV | -446.18 mV | -0.03 mV | 15.00 mV | yes |
| worst glitch_high skew | -12.90 ps | -12.89 ps | -0.01 ps | 2.00 ps | yes |

## The kit's shipped timing tables against ngspice (full net)

Liberty NLDM cell_rise/cell_fall of each arc (timing sense from the Liberty), bilinear in the stimulus slew (SDC, 20-80%) and the net's total capacitance (ground + coupling grounded + receiver pin); ngspice: the victim's quiet CLK->Q at its driver pin, each aggressor's input -> driver pin with the victim still.  Error = (ngspice - table) / table; the cells' spice netlists have no layout parasitics (plain: median gate 25%).

| case | net | arc | cell | sense | slew ps | load fF | table ps | ngspice ps | error % |
|---|---|---|---|---|---:|---:|---:|---:|---:|
| q2_gate_m3_1200 | victim | CLK rise -> Q rise (cell_rise, line 9449) | sg13g2_dfrbp_2 | rising_edge non_unate | 100.0 | 198.44 | 545.96 | 489.82 | -10.28 |
| q2_gate_m3_1200 | victim | CLK rise -> Q fall (cell_fall, line 9475) | sg13g2_dfrbp_2 | rising_edge non_unate | 100.0 | 198.44 | 468.77 | 401.78 | -14.29 |
| q2_gate_m3_1200 | agg1 | A rise -> X rise (cell_rise, line 8558) | sg13g2_buf_8 | positive_unate | 100.0 | 147.23 | 152.96 | 105.88 | -30.78 |
| q2_gate_m3_1200 | agg1 | A fall -> X fall (cell_fall, line 8584) | sg13g2_buf_8 | positive_unate | 100.0 | 147.23 | 153.78 | 109.84 | -28.58 |
| q2_gate_m3_1200 | agg2 | A fall -> Y rise (cell_rise, line 16756) | sg13g2_inv_4 | negative_unate | 100.0 | 140.55 | 162.40 | 110.56 | -31.92 |
| q2_gate_m3_1200 | agg2 | A rise -> Y fall (cell_fall, line 16782) | sg13g2_inv_4 | negative_unate | 100.0 | 140.55 | 147.90 | 95.84 | -35.20 |

| arc kind | arcs | median error % | median abs % | worst % | worst case |
|---|---:|---:|---:|---:|---|
| sg13g2_buf_8 A->X fall | 1 | -28.58 | 28.58 | -28.58 | q2_gate_m3_1200 |
| sg13g2_buf_8 A->X rise | 1 | -30.78 | 30.78 | -30.78 | q2_gate_m3_1200 |
| sg13g2_dfrbp_2 CLK->Q fall | 1 | -14.29 | 14.29 | -14.29 | q2_gate_m3_1200 |
| sg13g2_dfrbp_2 CLK->Q rise | 1 | -10.28 | 10.28 | -10.28 | q2_gate_m3_1200 |
| sg13g2_inv_4 A->Y fall | 1 | -35.20 | 35.20 | -35.20 | q2_gate_m3_1200 |
| sg13g2_inv_4 A->Y rise | 1 | -31.92 | 31.92 | -31.92 | q2_gate_m3_1200 |
| all | 6 | -29.68 | 29.68 | -35.20 | q2_gate_m3_1200 |

Median |error| over 6 arcs: 29.68% (gate: at most 25%, plain netlists; NOT met).

## Crosstalk in timing: OpenSTA with the kit's SDF against the whole path

The SDF (q2_gate_m3_1200.sdf beside this report) adds the reduced model's worst-case crosstalk to OpenSTA's own delays: INCREMENT IOPATH on the victim driver's CLK -> Q (the change at its driver pin) and INCREMENT INTERCONNECT on the wire (the change of the wire delay), (min::max) = (worst same-direction :: worst opposite-direction delta); OpenSTA ignores the typ slot.  ngspice: the independent simulation's whole-path runs (full net, receiving cell live, its Q loaded by the SDC's output load), quiet and at the model's worst skews.  Arrivals from the launching clock edge; OpenSTA's quiet rows are without the SDF.  Gate 10% (the specification's, over whole timed paths).

| path | OpenSTA | ngspice | error | bound | ok |
|---|---|---|---|---|---|
| u_vrcv/GATE rise quiet max arrival | 575.59 ps | 555.87 ps | 19.73 ps | 55.59 ps | yes |
| u_vrcv/GATE rise quiet min arrival | 574.99 ps | 555.87 ps | 19.13 ps | 55.59 ps | yes |
| u_vrcv/GATE rise min arrival | 334.09 ps | 314.96 ps | 19.13 ps | 31.50 ps | yes |
| u_vrcv/GATE rise max arrival | 927.30 ps | 907.57 ps | 19.73 ps | 90.76 ps | yes |
| u_vrcv/GATE fall quiet max arrival | 495.17 ps | 466.77 ps | 28.40 ps | 46.68 ps | yes |
| u_vrcv/GATE fall quiet min arrival | 493.93 ps | 466.77 ps | 27.17 ps | 46.68 ps | yes |
| u_vrcv/GATE fall min arrival | 291.32 ps | 264.17 ps | 27.15 ps | 26.42 ps | **NO** |
| u_vrcv/GATE fall max arrival | 745.95 ps | 717.55 ps | 28.41 ps | 71.75 ps | yes |

Each SDF entry as OpenSTA annotates it (arc delay with the SDF minus without) against the same share of the stage delta in the ngspice runs:

| entry | OpenSTA | ngspice | error | bound | ok |
|---|---|---|---|---|---|
| SDF IOPATH rise min | -201.32 ps | -201.35 ps | 0.03 ps | 2.01 ps | yes |
| SDF IOPATH rise max | 335.52 ps | 335.53 ps | -0.00 ps | 3.36 ps | yes |
| SDF IOPATH fall min | -161.75 ps | -161.78 ps | 0.03 ps | 1.62 ps | yes |
| SDF IOPATH fall max | -2.68 ps | -2.69 ps | 0.01 ps | 0.50 ps | yes |
| SDF INTERCONNECT rise min | -39.59 ps | -39.56 ps | -0.03 ps | 0.50 ps | yes |
| SDF INTERCONNECT rise max | 16.18 ps | 16.18 ps | 0.00 ps | 0.50 ps | yes |
| SDF INTERCONNECT fall min | -40.87 ps | -40.82 ps | -0.04 ps | 0.50 ps | yes |
| SDF INTERCONNECT fall max | 253.46 ps | 253.46 ps | -0.01 ps | 2.53 ps | yes |
| SDF ABSOLUTE IOPATH rise min | 489.82 ps | 489.80 ps | 0.02 ps | 4.90 ps | yes |
| SDF ABSOLUTE IOPATH rise max | 489.82 ps | 489.80 ps | 0.02 ps | 4.90 ps | yes |
| SDF ABSOLUTE INTERCONNECT rise min | 66.06 ps | 66.07 ps | -0.00 ps | 0.66 ps | yes |
| SDF ABSOLUTE INTERCONNECT rise max | 66.06 ps | 66.07 ps | -0.00 ps | 0.66 ps | yes |
| SDF ABSOLUTE IOPATH fall min | 401.78 ps | 401.72 ps | 0.05 ps | 4.02 ps | yes |
| SDF ABSOLUTE IOPATH fall max | 401.78 ps | 401.72 ps | 0.05 ps | 4.02 ps | yes |
| SDF ABSOLUTE INTERCONNECT fall min | 65.04 ps | 65.04 ps | 0.00 ps | 0.65 ps | yes |
| SDF ABSOLUTE INTERCONNECT fall max | 65.04 ps | 65.04 ps | 0.00 ps | 0.65 ps | yes |

OpenSTA with the kit's quiet delays in place of its own (q2_gate_m3_1200_quiet.sdf, the ABSOLUTE variant: the model's quiet CLK -> Q, wire and receiving-cell delays) and the crosstalk SDF on top: what is left when OpenSTA's own delay calculation (the shipped Liberty) is taken out.  Gate 0.5% or 1 ps.

| path | OpenSTA | ngspice | error | bound | ok |
|---|---|---|---|---|---|
| u_vrcv/GATE rise quiet max arrival | 555.88 ps | 555.87 ps | 0.02 ps | 2.78 ps | yes |
| u_vrcv/GATE rise quiet min arrival | 555.88 ps | 555.87 ps | 0.02 ps | 2.78 ps | yes |
| u_vrcv/GATE rise min arrival | 314.98 ps | 314.96 ps | 0.02 ps | 1.57 ps | yes |
| u_vrcv/GATE rise max arrival | 907.59 ps | 907.57 ps | 0.02 ps | 4.54 ps | yes |
| u_vrcv/GATE fall quiet max arrival | 466.82 ps | 466.77 ps | 0.06 ps | 2.33 ps | yes |
| u_vrcv/GATE fall quiet min arrival | 466.82 ps | 466.77 ps | 0.06 ps | 2.33 ps | yes |
| u_vrcv/GATE fall min arrival | 264.21 ps | 264.17 ps | 0.04 ps | 1.32 ps | yes |
| u_vrcv/GATE fall max arrival | 717.60 ps | 717.55 ps | 0.06 ps | 3.59 ps | yes |

Slack at the receiver pin (OpenSTA; the check's own time as in the quiet path, the SDF moves the arrival only):

| check | edge | quiet | with crosstalk | change |
|---|---|---|---|---|
| hold | fall | 631.77 ps | 429.15 ps | -202.61 ps |
| hold | rise | 712.52 ps | 471.61 ps | -240.91 ps |
| setup | fall | 9315.01 ps | 9064.23 ps | -250.78 ps |
| setup | rise | 9247.23 ps | 8895.52 ps | -351.71 ps |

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

Pictures, written beside this report by the main job (README: only the default case's are committed): q2_gate_m3_1200_bode.png (Z(s), full net and model), q2_gate_m3_1200_waveforms.png (receiver pins, full net against model), q2_gate_m3_1200_path.png (the whole timed path, OpenSTA's arrivals marked).

Wall time 296 s.
