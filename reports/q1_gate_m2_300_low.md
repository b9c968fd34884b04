# q1_gate_m2_300_low: crosstalk, full net against reduced model

Victim: u_vdrv:Q (sg13g2_dfrbp_1) -> u_vrcv:GATE; wire R 266.4 ohm, total C 27.4 fF of which coupling 2.6 fF (10%).
Aggressors: agg1 sg13g2_inv_4/Y -> sg13g2_dllrq_1/GATE_N (5%), agg2 sg13g2_buf_8/X -> sg13g2_dfrbp_1/CLK (4%).
Reduced model: PRIMA, q = 2 blocks, n = 12 states, s0 = 3e+09 rad/s.

## Playback (ngspice 45, tt, transistor-level cells), model against full net
Gates: times 5% or 2 ps, glitch peak 15 mV.

| figure | model | reference | error | bound | ok |
|---|---|---|---|---|---|
| rise quiet delay | 300.17 ps | 300.17 ps | 0.00 ps | 15.01 ps | yes |
| rise quiet wire_delay | 4.26 ps | 4.26 ps | 0.00 ps | 2.00 ps | yes |
| rise quiet slew | 132.47 ps | 132.47 ps | 0.00 ps | 6.62 ps | yes |
| rise same delay | 293.41 ps | 293.41 ps | -0.00 ps | 14.67 ps | yes |
| rise same wire_delay | 3.00 ps | 3.00 ps | -0.00 ps | 2.00 ps | yes |
| rise same slew | 115.08 ps | 115.08 ps | -0.00 ps | 5.75 ps | yes |
| rise opposite delay | 314.86 ps | 314.86 ps | -0.00 ps | 15.74 ps | yes |
| rise opposite wire_delay | 5.45 ps | 5.45 ps | -0.00 ps | 2.00 ps | yes |
| rise opposite slew | 148.65 ps | 148.65 ps | -0.00 ps | 7.43 ps | yes |
| rise same delta delay | -6.77 ps | -6.77 ps | -0.00 ps | 2.00 ps | yes |
| rise opposite delta delay | 14.69 ps | 14.69 ps | -0.00 ps | 2.00 ps | yes |
| fall quiet delay | 264.91 ps | 264.91 ps | 0.00 ps | 13.25 ps | yes |
| fall quiet wire_delay | 4.18 ps | 4.18 ps | 0.00 ps | 2.00 ps | yes |
| fall quiet slew | 97.41 ps | 97.41 ps | 0.00 ps | 4.87 ps | yes |
| fall same delay | 259.26 ps | 259.26 ps | -0.00 ps | 12.96 ps | yes |
| fall same wire_delay | 3.13 ps | 3.13 ps | 0.00 ps | 2.00 ps | yes |
| fall same slew | 84.52 ps | 84.52 ps | 0.00 ps | 4.23 ps | yes |
| fall opposite delay | 274.80 ps | 274.80 ps | -0.00 ps | 13.74 ps | yes |
| fall opposite wire_delay | 5.53 ps | 5.53 ps | -0.00 ps | 2.00 ps | yes |
| fall opposite slew | 109.78 ps | 109.78 ps | 0.00 ps | 5.49 ps | yes |
| fall same delta delay | -5.65 ps | -5.65 ps | -0.00 ps | 2.00 ps | yes |
| fall opposite delta delay | 9.89 ps | 9.89 ps | -0.00 ps | 2.00 ps | yes |
| glitch_low peak | 52.48 mV | 52.49 mV | -0.01 mV | 15.00 mV | yes |
| glitch_low width | 55.81 ps | 55.80 ps | 0.01 ps | 2.79 ps | yes |
| glitch_high peak | -68.30 mV | -68.30 mV | 0.00 mV | 15.00 mV | yes |
| glitch_high width | 68.81 ps | 68.81 ps | -0.00 ps | 3.44 ps | yes |

Signs (full net): rise opposite delta > 0: yes, rise same delta < 0: yes, fall opposite delta > 0: yes, fall same delta < 0: yes, glitch_low peak > 0: yes, glitch_high peak < 0: yes

Quiet state: aggressor outputs held low.  Aggressors aligned at skew 0: each aggressor's driver-pin crossing on the quiet victim driver pin's.  Glitch against the receiver pin's input threshold (Liberty header): glitch_low +52.5 mV stays below 600 mV, glitch_high -68.3 mV stays below 600 mV.  Receiver pin crossing its threshold more than once (delay to the last): none.

## OpenSTA quiet wire delay against ngspice (full net)
Delay calculator dmp_ceff_two_pole (closest to ngspice on resistive flop-driven nets); coupling caps grounded at factor 1 (OpenSTA has no crosstalk analysis).  Gate 10% or 4 ps.

| figure | OpenSTA | ngspice | error | bound | ok |
|---|---|---|---|---|---|
| rise quiet wire delay | 4.27 ps | 4.26 ps | 0.00 ps | 4.00 ps | yes |
| fall quiet wire delay | 4.25 ps | 4.18 ps | 0.07 ps | 4.00 ps | yes |

## Worst-case aggressor alignment (full net)

Quiet state: aggressor outputs held low.  Skew: each aggressor's driver-pin 50% crossing minus the quiet victim driver pin's.  A point where the receiver pin crosses its threshold more than once, or before the victim driver pin leaves its rail, is a functional failure, not a delay.

- rise window [-191, +99] ps: from the victim driver pin's departure from its rail (-89 ps) less the aggressor glitch's decay to 10% of its peak (102 ps), to the receiver pin's end of edge (+82 ps) plus the aggressor driver pin's lead (18 ps).
  - same: delay 285.9 ps, delta -14.2 ps (skew 0: -6.8) at (-65.2, -43.4) ps, 14 runs (15 for both edges); functional failures: none.
  - opposite: delay 315.3 ps, delta +15.2 ps (skew 0: +14.7) at (-8.2, -8.2) ps, 12 runs (13 for both edges); functional failures: none.
- fall window [-231, +75] ps: from the victim driver pin's departure from its rail (-73 ps) less the aggressor glitch's decay to 10% of its peak (158 ps), to the receiver pin's end of edge (+58 ps) plus the aggressor driver pin's lead (18 ps).
  - same: delay 253.4 ps, delta -11.5 ps (skew 0: -5.6) at (-37.7, -37.7) ps, 14 runs (15 for both edges); functional failures: none.
  - opposite: delay 276.3 ps, delta +11.4 ps (skew 0: +9.9) at (-47.1, -7.1) ps, 12 runs (13 for both edges); functional failures: none.
- glitch_low: peak +53.8 mV (skew 0: +52.5), width 53 ps at relative skews (+0.0, +6.3) ps, 10 runs; below the 600 mV threshold.
- glitch_high: peak -69.6 mV (skew 0: -68.3), width 67 ps at relative skews (+0.0, +4.2) ps, 9 runs; below the 600 mV threshold.

Model against net at the worst points:

| figure | model | reference | error | bound | ok |
|---|---|---|---|---|---|
| worst rise same delay at model skews | 285.93 ps | 285.93 ps | 0.00 ps | 14.30 ps | yes |
| worst rise same wire_delay at model skews | 4.19 ps | 4.19 ps | -0.00 ps | 2.00 ps | yes |
| worst rise same slew at model skews | 123.80 ps | 123.80 ps | 0.00 ps | 6.19 ps | yes |
| worst rise same delta delay at model skews | -14.25 ps | -14.25 ps | -0.00 ps | 2.00 ps | yes |
| worst rise same delta delay | -14.25 ps | -14.25 ps | -0.00 ps | 2.00 ps | yes |
| worst rise same skew | -43.36 ps | -43.35 ps | -0.01 ps | 2.00 ps | yes |
| worst rise opposite delay at model skews | 315.33 ps | 315.33 ps | -0.00 ps | 15.77 ps | yes |
| worst rise opposite wire_delay at model skews | 4.43 ps | 4.43 ps | 0.00 ps | 2.00 ps | yes |
| worst rise opposite slew at model skews | 148.22 ps | 148.22 ps | -0.00 ps | 7.41 ps | yes |
| worst rise opposite delta delay at model skews | 15.16 ps | 15.16 ps | -0.00 ps | 2.00 ps | yes |
| worst rise opposite delta delay | 15.16 ps | 15.16 ps | -0.00 ps | 2.00 ps | yes |
| worst rise opposite skew | -8.23 ps | -8.23 ps | -0.00 ps | 2.00 ps | yes |
| worst fall same delay at model skews | 253.43 ps | 253.43 ps | 0.00 ps | 12.67 ps | yes |
| worst fall same wire_delay at model skews | 4.12 ps | 4.12 ps | -0.00 ps | 2.00 ps | yes |
| worst fall same slew at model skews | 89.66 ps | 89.66 ps | 0.00 ps | 4.48 ps | yes |
| worst fall same delta delay at model skews | -11.48 ps | -11.48 ps | 0.00 ps | 2.00 ps | yes |
| worst fall same delta delay | -11.48 ps | -11.48 ps | 0.00 ps | 2.00 ps | yes |
| worst fall same skew | -37.67 ps | -37.67 ps | 0.00 ps | 2.00 ps | yes |
| worst fall opposite delay at model skews | 276.28 ps | 276.28 ps | -0.00 ps | 13.81 ps | yes |
| worst fall opposite wire_delay at model skews | 4.34 ps | 4.34 ps | 0.00 ps | 2.00 ps | yes |
| worst fall opposite slew at model skews | 104.72 ps | 104.72 ps | 0.00 ps | 5.24 ps | yes |
| worst fall opposite delta delay at model skews | 11.37 ps | 11.37 ps | -0.00 ps | 2.00 ps | yes |
| worst fall opposite delta delay | 11.37 ps | 11.37 ps | -0.00 ps | 2.00 ps | yes |
| worst fall opposite skew | -47.12 ps | -47.12 ps | 0.00 ps | 2.00 ps | yes |
| worst glitch_low peak at model skews | 53.78 mV | 53.78 mV | -0.00 mV | 15.00 mV | yes |
| worst glitch_low width at model skews | 53.33 ps | 53.32 ps | 0.01 ps | 2.67 ps | yes |
| worst glitch_low peak | 53.78 mV | 53.78 mV | 0.00 mV | 15.00 mV | yes |
| worst glitch_low skew | 6.32 ps | 6.32 ps | 0.01 ps | 2.00 ps | yes |
| worst glitch_high peak at model skews | -69.55 mV | -69.56 mV | 0.00 mV | 15.00 mV | yes |
| worst glitch_high width at model skews | 66.85 ps | 66.85 ps | 0.00 ps | 3.34 ps | yes |
| worst glitch_high peak | -69.55 mV | -69.56 mV | 0.00 mV | 15.00 mV | yes |
| worst glitch_high skew | 4.23 ps | 4.25 ps | -0.02 ps | 2.00 ps | yes |

## The kit's shipped timing tables against ngspice (full net)

Liberty NLDM cell_rise/cell_fall of each arc (timing sense from the Liberty), bilinear in the stimulus slew (SDC, 20-80%) and the net's total capacitance (ground + coupling grounded + receiver pin); ngspice: the victim's quiet CLK->Q at its driver pin, each aggressor's input -> driver pin with the victim still.  Error = (ngspice - table) / table; the cells' spice netlists have no layout parasitics (plain: median gate 25%).

| case | net | arc | cell | sense | slew ps | load fF | table ps | ngspice ps | error % |
|---|---|---|---|---|---:|---:|---:|---:|---:|
| q1_gate_m2_300_low | victim | CLK rise -> Q rise (cell_rise, line 8729) | sg13g2_dfrbp_1 | rising_edge non_unate | 100.0 | 29.34 | 304.21 | 295.91 | -2.73 |
| q1_gate_m2_300_low | victim | CLK rise -> Q fall (cell_fall, line 8755) | sg13g2_dfrbp_1 | rising_edge non_unate | 100.0 | 29.34 | 275.85 | 260.73 | -5.48 |
| q1_gate_m2_300_low | agg1 | A fall -> Y rise (cell_rise, line 16756) | sg13g2_inv_4 | negative_unate | 100.0 | 8.98 | 39.72 | 44.01 | +10.79 |
| q1_gate_m2_300_low | agg1 | A rise -> Y fall (cell_fall, line 16782) | sg13g2_inv_4 | negative_unate | 100.0 | 8.98 | 39.81 | 42.89 | +7.73 |
| q1_gate_m2_300_low | agg2 | A rise -> X rise (cell_rise, line 8558) | sg13g2_buf_8 | positive_unate | 100.0 | 8.51 | 97.75 | 83.60 | -14.47 |
| q1_gate_m2_300_low | agg2 | A fall -> X fall (cell_fall, line 8584) | sg13g2_buf_8 | positive_unate | 100.0 | 8.51 | 103.98 | 90.06 | -13.39 |

| arc kind | arcs | median error % | median abs % | worst % | worst case |
|---|---:|---:|---:|---:|---|
| sg13g2_buf_8 A->X fall | 1 | -13.39 | 13.39 | -13.39 | q1_gate_m2_300_low |
| sg13g2_buf_8 A->X rise | 1 | -14.47 | 14.47 | -14.47 | q1_gate_m2_300_low |
| sg13g2_dfrbp_1 CLK->Q fall | 1 | -5.48 | 5.48 | -5.48 | q1_gate_m2_300_low |
| sg13g2_dfrbp_1 CLK->Q rise | 1 | -2.73 | 2.73 | -2.73 | q1_gate_m2_300_low |
| sg13g2_inv_4 A->Y fall | 1 | +7.73 | 7.73 | +7.73 | q1_gate_m2_300_low |
| sg13g2_inv_4 A->Y rise | 1 | +10.79 | 10.79 | +10.79 | q1_gate_m2_300_low |
| all | 6 | -4.10 | 9.26 | -14.47 | q1_gate_m2_300_low |

Median |error| over 6 arcs: 9.26% (gate: at most 25%, plain netlists; met).

## Crosstalk in timing: OpenSTA with the kit's SDF against the whole path

The SDF (q1_gate_m2_300_low.sdf beside this report) adds the reduced model's worst-case crosstalk to OpenSTA's own delays: INCREMENT IOPATH on the victim driver's CLK -> Q (the change at its driver pin) and INCREMENT INTERCONNECT on the wire (the change of the wire delay), (min::max) = (worst same-direction :: worst opposite-direction delta); OpenSTA ignores the typ slot.  ngspice: the independent simulation's whole-path runs (full net, receiving cell live, its Q loaded by the SDC's output load), quiet and at the model's worst skews.  Arrivals from the launching clock edge; OpenSTA's quiet rows are without the SDF.  Gate 10% (the specification's, over whole timed paths).

| path | OpenSTA | ngspice | error | bound | ok |
|---|---|---|---|---|---|
| u_vrcv/GATE rise quiet max arrival | 307.78 ps | 300.15 ps | 7.64 ps | 30.01 ps | yes |
| u_vrcv/GATE rise quiet min arrival | 306.76 ps | 300.15 ps | 6.61 ps | 30.01 ps | yes |
| u_vrcv/GATE rise min arrival | 292.51 ps | 285.92 ps | 6.59 ps | 28.59 ps | yes |
| u_vrcv/GATE rise max arrival | 322.94 ps | 315.30 ps | 7.64 ps | 31.53 ps | yes |
| u_vrcv/GATE fall quiet max arrival | 278.73 ps | 264.84 ps | 13.89 ps | 26.48 ps | yes |
| u_vrcv/GATE fall quiet min arrival | 276.68 ps | 264.84 ps | 11.84 ps | 26.48 ps | yes |
| u_vrcv/GATE fall min arrival | 265.20 ps | 253.37 ps | 11.83 ps | 25.34 ps | yes |
| u_vrcv/GATE fall max arrival | 290.10 ps | 276.21 ps | 13.89 ps | 27.62 ps | yes |

Each SDF entry as OpenSTA annotates it (arc delay with the SDF minus without) against the same share of the stage delta in the ngspice runs:

| entry | OpenSTA | ngspice | error | bound | ok |
|---|---|---|---|---|---|
| SDF IOPATH rise min | -14.17 ps | -14.16 ps | -0.01 ps | 0.50 ps | yes |
| SDF IOPATH rise max | 14.99 ps | 15.00 ps | -0.02 ps | 0.50 ps | yes |
| SDF IOPATH fall min | -11.42 ps | -11.41 ps | -0.01 ps | 0.50 ps | yes |
| SDF IOPATH fall max | 11.21 ps | 11.21 ps | 0.00 ps | 0.50 ps | yes |
| SDF INTERCONNECT rise min | -0.08 ps | -0.06 ps | -0.01 ps | 0.50 ps | yes |
| SDF INTERCONNECT rise max | 0.17 ps | 0.15 ps | 0.02 ps | 0.50 ps | yes |
| SDF INTERCONNECT fall min | -0.06 ps | -0.05 ps | -0.01 ps | 0.50 ps | yes |
| SDF INTERCONNECT fall max | 0.16 ps | 0.17 ps | -0.01 ps | 0.50 ps | yes |
| SDF ABSOLUTE IOPATH rise min | 295.91 ps | 295.89 ps | 0.02 ps | 2.96 ps | yes |
| SDF ABSOLUTE IOPATH rise max | 295.91 ps | 295.89 ps | 0.02 ps | 2.96 ps | yes |
| SDF ABSOLUTE INTERCONNECT rise min | 4.26 ps | 4.26 ps | 0.01 ps | 0.50 ps | yes |
| SDF ABSOLUTE INTERCONNECT rise max | 4.26 ps | 4.26 ps | 0.01 ps | 0.50 ps | yes |
| SDF ABSOLUTE IOPATH fall min | 260.73 ps | 260.66 ps | 0.07 ps | 2.61 ps | yes |
| SDF ABSOLUTE IOPATH fall max | 260.73 ps | 260.66 ps | 0.07 ps | 2.61 ps | yes |
| SDF ABSOLUTE INTERCONNECT fall min | 4.18 ps | 4.18 ps | 0.00 ps | 0.50 ps | yes |
| SDF ABSOLUTE INTERCONNECT fall max | 4.18 ps | 4.18 ps | 0.00 ps | 0.50 ps | yes |

OpenSTA with the kit's quiet delays in place of its own (q1_gate_m2_300_low_quiet.sdf, the ABSOLUTE variant: the model's quiet CLK -> Q, wire and receiving-cell delays) and the crosstalk SDF on top: what is left when OpenSTA's own delay calculation (the shipped Liberty) is taken out.  Gate 0.5% or 1 ps.

| path | OpenSTA | ngspice | error | bound | ok |
|---|---|---|---|---|---|
| u_vrcv/GATE rise quiet max arrival | 300.17 ps | 300.15 ps | 0.03 ps | 1.50 ps | yes |
| u_vrcv/GATE rise quiet min arrival | 300.17 ps | 300.15 ps | 0.03 ps | 1.50 ps | yes |
| u_vrcv/GATE rise min arrival | 285.93 ps | 285.92 ps | 0.01 ps | 1.43 ps | yes |
| u_vrcv/GATE rise max arrival | 315.33 ps | 315.30 ps | 0.03 ps | 1.58 ps | yes |
| u_vrcv/GATE fall quiet max arrival | 264.91 ps | 264.84 ps | 0.07 ps | 1.32 ps | yes |
| u_vrcv/GATE fall quiet min arrival | 264.91 ps | 264.84 ps | 0.07 ps | 1.32 ps | yes |
| u_vrcv/GATE fall min arrival | 253.43 ps | 253.37 ps | 0.06 ps | 1.27 ps | yes |
| u_vrcv/GATE fall max arrival | 276.28 ps | 276.21 ps | 0.07 ps | 1.38 ps | yes |

Slack at the receiver pin (OpenSTA; the check's own time as in the quiet path, the SDF moves the arrival only):

| check | edge | quiet | with crosstalk | change |
|---|---|---|---|---|
| hold | fall | 350.57 ps | 339.09 ps | -11.48 ps |
| hold | rise | 369.16 ps | 354.91 ps | -14.25 ps |
| setup | fall | 9598.05 ps | 9586.68 ps | -11.37 ps |
| setup | rise | 9596.46 ps | 9581.30 ps | -15.16 ps |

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

Pictures, written beside this report by the main job (README: only the default case's are committed): q1_gate_m2_300_low_bode.png (Z(s), full net and model), q1_gate_m2_300_low_waveforms.png (receiver pins, full net against model), q1_gate_m2_300_low_path.png (the whole timed path, OpenSTA's arrivals marked).

Wall time 266 s.
