# q2_gate_m2_60: crosstalk, full net against reduced model

Victim: u_vdrv:Q (sg13g2_dfrbp_2) -> u_vrcv:GATE; wire R 168.9 ohm, total C 22.0 fF of which coupling 13.9 fF (63%).
Aggressors: agg1 sg13g2_buf_8/X -> sg13g2_sdfbbp_1/SCD (48%), agg2 sg13g2_inv_4/Y -> sg13g2_dfrbp_1/CLK (15%).
Reduced model: PRIMA, q = 2 blocks, n = 12 states, s0 = 3e+09 rad/s.

## Playback (ngspice 45, tt, transistor-level cells), model against full net
Gates: times 5% or 2 ps, glitch peak 15 mV.

| figure | model | reference | error | bound | ok |
|---|---|---|---|---|---|
| rise quiet delay | 296.02 ps | 296.02 ps | 0.00 ps | 14.80 ps | yes |
| rise quiet wire_delay | 2.24 ps | 2.24 ps | 0.00 ps | 2.00 ps | yes |
| rise quiet slew | 61.85 ps | 61.85 ps | -0.00 ps | 3.09 ps | yes |
| rise same delay | 283.66 ps | 283.66 ps | -0.00 ps | 14.18 ps | yes |
| rise same wire_delay | 1.01 ps | 1.01 ps | -0.00 ps | 2.00 ps | yes |
| rise same slew | 30.03 ps | 30.03 ps | -0.00 ps | 2.00 ps | yes |
| rise opposite delay | 334.90 ps | 334.90 ps | -0.00 ps | 16.74 ps | yes |
| rise opposite wire_delay | 2.37 ps | 2.37 ps | -0.00 ps | 2.00 ps | yes |
| rise opposite slew | 100.74 ps | 100.74 ps | -0.00 ps | 5.04 ps | yes |
| rise same delta delay | -12.36 ps | -12.36 ps | -0.00 ps | 2.00 ps | yes |
| rise opposite delta delay | 38.88 ps | 38.88 ps | -0.00 ps | 2.00 ps | yes |
| fall quiet delay | 258.00 ps | 258.00 ps | -0.00 ps | 12.90 ps | yes |
| fall quiet wire_delay | 2.22 ps | 2.22 ps | -0.00 ps | 2.00 ps | yes |
| fall quiet slew | 49.31 ps | 49.31 ps | 0.00 ps | 2.47 ps | yes |
| fall same delay | 246.41 ps | 246.41 ps | -0.00 ps | 12.32 ps | yes |
| fall same wire_delay | 1.00 ps | 1.00 ps | -0.00 ps | 2.00 ps | yes |
| fall same slew | 26.35 ps | 26.35 ps | -0.00 ps | 2.00 ps | yes |
| fall opposite delay | 288.40 ps | 288.40 ps | -0.00 ps | 14.42 ps | yes |
| fall opposite wire_delay | 2.68 ps | 2.68 ps | 0.00 ps | 2.00 ps | yes |
| fall opposite slew | 78.91 ps | 78.91 ps | -0.00 ps | 3.95 ps | yes |
| fall same delta delay | -11.59 ps | -11.59 ps | -0.00 ps | 2.00 ps | yes |
| fall opposite delta delay | 30.41 ps | 30.41 ps | -0.00 ps | 2.00 ps | yes |
| glitch_low peak | 219.43 mV | 219.44 mV | -0.01 mV | 15.00 mV | yes |
| glitch_low width | 43.99 ps | 43.99 ps | 0.00 ps | 2.20 ps | yes |
| glitch_high peak | -314.04 mV | -314.04 mV | -0.00 mV | 15.00 mV | yes |
| glitch_high width | 49.87 ps | 49.87 ps | 0.00 ps | 2.49 ps | yes |

Signs (full net): rise opposite delta > 0: yes, rise same delta < 0: yes, fall opposite delta > 0: yes, fall same delta < 0: yes, glitch_low peak > 0: yes, glitch_high peak < 0: yes

Quiet state: aggressor outputs held low.  Aggressors aligned at skew 0: each aggressor's driver-pin crossing on the quiet victim driver pin's.  Glitch against the receiver pin's input threshold (Liberty header): glitch_low +219.4 mV stays below 600 mV, glitch_high -314.0 mV stays below 600 mV.  Receiver pin crossing its threshold more than once (delay to the last): none.

## OpenSTA quiet wire delay against ngspice (full net)
Delay calculator dmp_ceff_two_pole (closest to ngspice on resistive flop-driven nets); coupling caps grounded at factor 1 (OpenSTA has no crosstalk analysis).  Gate 10% or 4 ps.

| figure | OpenSTA | ngspice | error | bound | ok |
|---|---|---|---|---|---|
| rise quiet wire delay | 2.28 ps | 2.24 ps | 0.04 ps | 4.00 ps | yes |
| fall quiet wire delay | 2.27 ps | 2.22 ps | 0.05 ps | 4.00 ps | yes |

## Worst-case aggressor alignment (full net)

Quiet state: aggressor outputs held low.  Skew: each aggressor's driver-pin 50% crossing minus the quiet victim driver pin's.  A point where the receiver pin crosses its threshold more than once, or before the victim driver pin leaves its rail, is a functional failure, not a delay.

- rise window [-117, +56] ps: from the victim driver pin's departure from its rail (-51 ps) less the aggressor glitch's decay to 10% of its peak (67 ps), to the receiver pin's end of edge (+37 ps) plus the aggressor driver pin's lead (19 ps).
  - same: delay 257.3 ps, delta -38.7 ps (skew 0: -12.4) at (-58.0, -58.0) ps, 11 runs (11 for both edges); functional failures: none.
  - opposite: delay 338.2 ps, delta +42.2 ps (skew 0: +38.9) at (+19.0, +19.0) ps, 12 runs (14 for both edges); functional failures: +20..+22 ps (receiver pin crosses its 0.60 V threshold 3 times).
- fall window [-132, +47] ps: from the victim driver pin's departure from its rail (-43 ps) less the aggressor glitch's decay to 10% of its peak (89 ps), to the receiver pin's end of edge (+28 ps) plus the aggressor driver pin's lead (19 ps).
  - same: delay 223.2 ps, delta -34.8 ps (skew 0: -11.6) at (-53.3, -53.3) ps, 11 runs (11 for both edges); functional failures: none.
  - opposite: delay 288.4 ps, delta +30.4 ps (skew 0: +30.4) at (+0.0, +0.0) ps, 14 runs (14 for both edges); functional failures: none.
- glitch_low: peak +219.8 mV (skew 0: +219.4), width 44 ps at relative skews (+0.0, -1.9) ps, 9 runs; below the 600 mV threshold.
- glitch_high: peak -314.3 mV (skew 0: -314.0), width 50 ps at relative skews (+0.0, -1.6) ps, 9 runs; below the 600 mV threshold.

Model against net at the worst points:

| figure | model | reference | error | bound | ok |
|---|---|---|---|---|---|
| worst rise same delay at model skews | 257.28 ps | 257.28 ps | 0.00 ps | 12.86 ps | yes |
| worst rise same wire_delay at model skews | 0.98 ps | 0.98 ps | 0.00 ps | 2.00 ps | yes |
| worst rise same slew at model skews | 62.69 ps | 62.69 ps | 0.00 ps | 3.13 ps | yes |
| worst rise same delta delay at model skews | -38.75 ps | -38.75 ps | 0.00 ps | 2.00 ps | yes |
| worst rise same delta delay | -38.75 ps | -38.75 ps | 0.00 ps | 2.00 ps | yes |
| worst rise same skew | -58.05 ps | -58.05 ps | 0.00 ps | 2.00 ps | yes |
| worst rise opposite delay at model skews | 338.25 ps | 338.25 ps | -0.00 ps | 16.91 ps | yes |
| worst rise opposite wire_delay at model skews | 3.71 ps | 3.72 ps | -0.00 ps | 2.00 ps | yes |
| worst rise opposite slew at model skews | 106.75 ps | 106.75 ps | -0.00 ps | 5.34 ps | yes |
| worst rise opposite delta delay at model skews | 42.23 ps | 42.23 ps | -0.00 ps | 2.11 ps | yes |
| worst rise opposite delta delay | 42.23 ps | 42.23 ps | -0.00 ps | 2.11 ps | yes |
| worst rise opposite skew | 19.01 ps | 19.01 ps | -0.00 ps | 2.00 ps | yes |
| worst fall same delay at model skews | 223.23 ps | 223.23 ps | -0.00 ps | 11.16 ps | yes |
| worst fall same wire_delay at model skews | 1.00 ps | 1.00 ps | 0.00 ps | 2.00 ps | yes |
| worst fall same slew at model skews | 54.27 ps | 54.27 ps | 0.00 ps | 2.71 ps | yes |
| worst fall same delta delay at model skews | -34.77 ps | -34.77 ps | -0.00 ps | 2.00 ps | yes |
| worst fall same delta delay | -34.77 ps | -34.77 ps | -0.00 ps | 2.00 ps | yes |
| worst fall same skew | -53.29 ps | -53.29 ps | -0.00 ps | 2.00 ps | yes |
| worst fall opposite delay at model skews | 288.40 ps | 288.40 ps | -0.00 ps | 14.42 ps | yes |
| worst fall opposite wire_delay at model skews | 2.68 ps | 2.68 ps | 0.00 ps | 2.00 ps | yes |
| worst fall opposite slew at model skews | 78.91 ps | 78.91 ps | -0.00 ps | 3.95 ps | yes |
| worst fall opposite delta delay at model skews | 30.41 ps | 30.41 ps | -0.00 ps | 2.00 ps | yes |
| worst fall opposite delta delay | 30.41 ps | 30.41 ps | -0.00 ps | 2.00 ps | yes |
| worst fall opposite skew | 0.00 ps | 0.00 ps | 0.00 ps | 2.00 ps | yes |
| worst glitch_low peak at model skews | 219.79 mV | 219.79 mV | -0.01 mV | 15.00 mV | yes |
| worst glitch_low width at model skews | 43.80 ps | 43.80 ps | 0.00 ps | 2.19 ps | yes |
| worst glitch_low peak | 219.79 mV | 219.79 mV | -0.01 mV | 15.00 mV | yes |
| worst glitch_low skew | -1.92 ps | -1.92 ps | -0.00 ps | 2.00 ps | yes |
| worst glitch_high peak at model skews | -314.26 mV | -314.26 mV | -0.00 mV | 15.00 mV | yes |
| worst glitch_high width at model skews | 49.78 ps | 49.78 ps | 0.00 ps | 2.49 ps | yes |
| worst glitch_high peak | -314.26 mV | -314.26 mV | -0.00 mV | 15.00 mV | yes |
| worst glitch_high skew | -1.60 ps | -1.60 ps | -0.00 ps | 2.00 ps | yes |

## The kit's shipped timing tables against ngspice (full net)

Liberty NLDM cell_rise/cell_fall of each arc (timing sense from the Liberty), bilinear in the stimulus slew (SDC, 20-80%) and the net's total capacitance (ground + coupling grounded + receiver pin); ngspice: the victim's quiet CLK->Q at its driver pin, each aggressor's input -> driver pin with the victim still.  Error = (ngspice - table) / table; the cells' spice netlists have no layout parasitics (plain: median gate 25%).

| case | net | arc | cell | sense | slew ps | load fF | table ps | ngspice ps | error % |
|---|---|---|---|---|---:|---:|---:|---:|---:|
| q2_gate_m2_60 | victim | CLK rise -> Q rise (cell_rise, line 9449) | sg13g2_dfrbp_2 | rising_edge non_unate | 100.0 | 23.98 | 309.69 | 293.78 | -5.14 |
| q2_gate_m2_60 | victim | CLK rise -> Q fall (cell_fall, line 9475) | sg13g2_dfrbp_2 | rising_edge non_unate | 100.0 | 23.98 | 274.59 | 255.78 | -6.85 |
| q2_gate_m2_60 | agg1 | A rise -> X rise (cell_rise, line 8558) | sg13g2_buf_8 | positive_unate | 100.0 | 23.05 | 103.53 | 88.75 | -14.28 |
| q2_gate_m2_60 | agg1 | A fall -> X fall (cell_fall, line 8584) | sg13g2_buf_8 | positive_unate | 100.0 | 23.05 | 109.20 | 95.37 | -12.67 |
| q2_gate_m2_60 | agg2 | A fall -> Y rise (cell_rise, line 16756) | sg13g2_inv_4 | negative_unate | 100.0 | 12.78 | 43.70 | 49.02 | +12.20 |
| q2_gate_m2_60 | agg2 | A rise -> Y fall (cell_fall, line 16782) | sg13g2_inv_4 | negative_unate | 100.0 | 12.78 | 43.37 | 47.10 | +8.60 |

| arc kind | arcs | median error % | median abs % | worst % | worst case |
|---|---:|---:|---:|---:|---|
| sg13g2_buf_8 A->X fall | 1 | -12.67 | 12.67 | -12.67 | q2_gate_m2_60 |
| sg13g2_buf_8 A->X rise | 1 | -14.28 | 14.28 | -14.28 | q2_gate_m2_60 |
| sg13g2_dfrbp_2 CLK->Q fall | 1 | -6.85 | 6.85 | -6.85 | q2_gate_m2_60 |
| sg13g2_dfrbp_2 CLK->Q rise | 1 | -5.14 | 5.14 | -5.14 | q2_gate_m2_60 |
| sg13g2_inv_4 A->Y fall | 1 | +8.60 | 8.60 | +8.60 | q2_gate_m2_60 |
| sg13g2_inv_4 A->Y rise | 1 | +12.20 | 12.20 | +12.20 | q2_gate_m2_60 |
| all | 6 | -5.99 | 10.40 | -14.28 | q2_gate_m2_60 |

Median |error| over 6 arcs: 10.40% (gate: at most 25%, plain netlists; met).

## Crosstalk in timing: OpenSTA with the kit's SDF against the whole path

The SDF (q2_gate_m2_60.sdf beside this report) adds the reduced model's worst-case crosstalk to OpenSTA's own delays: INCREMENT IOPATH on the victim driver's CLK -> Q (the change at its driver pin) and INCREMENT INTERCONNECT on the wire (the change of the wire delay), (min::max) = (worst same-direction :: worst opposite-direction delta); OpenSTA ignores the typ slot.  ngspice: the independent simulation's whole-path runs (full net, receiving cell live, its Q loaded by the SDC's output load), quiet and at the model's worst skews.  Arrivals from the launching clock edge; OpenSTA's quiet rows are without the SDF.  Gate 10% (the specification's, over whole timed paths).

| path | OpenSTA | ngspice | error | bound | ok |
|---|---|---|---|---|---|
| u_vrcv/GATE rise quiet max arrival | 311.85 ps | 295.99 ps | 15.87 ps | 29.60 ps | yes |
| u_vrcv/GATE rise quiet min arrival | 311.40 ps | 295.99 ps | 15.41 ps | 29.60 ps | yes |
| u_vrcv/GATE rise min arrival | 272.65 ps | 257.28 ps | 15.37 ps | 25.73 ps | yes |
| u_vrcv/GATE rise max arrival | 354.08 ps | 338.16 ps | 15.92 ps | 33.82 ps | yes |
| u_vrcv/GATE fall quiet max arrival | 276.41 ps | 257.92 ps | 18.49 ps | 25.79 ps | yes |
| u_vrcv/GATE fall quiet min arrival | 275.32 ps | 257.92 ps | 17.39 ps | 25.79 ps | yes |
| u_vrcv/GATE fall min arrival | 240.54 ps | 223.27 ps | 17.27 ps | 22.33 ps | yes |
| u_vrcv/GATE fall max arrival | 306.82 ps | 288.32 ps | 18.50 ps | 28.83 ps | yes |

Each SDF entry as OpenSTA annotates it (arc delay with the SDF minus without) against the same share of the stage delta in the ngspice runs:

| entry | OpenSTA | ngspice | error | bound | ok |
|---|---|---|---|---|---|
| SDF IOPATH rise min | -37.48 ps | -37.45 ps | -0.03 ps | 0.50 ps | yes |
| SDF IOPATH rise max | 40.76 ps | 40.96 ps | -0.20 ps | 0.50 ps | yes |
| SDF IOPATH fall min | -33.55 ps | -33.55 ps | -0.00 ps | 0.50 ps | yes |
| SDF IOPATH fall max | 29.94 ps | 29.96 ps | -0.02 ps | 0.50 ps | yes |
| SDF INTERCONNECT rise min | -1.27 ps | -1.25 ps | -0.02 ps | 0.50 ps | yes |
| SDF INTERCONNECT rise max | 1.47 ps | 1.22 ps | 0.26 ps | 0.50 ps | yes |
| SDF INTERCONNECT fall min | -1.22 ps | -1.10 ps | -0.12 ps | 0.50 ps | yes |
| SDF INTERCONNECT fall max | 0.47 ps | 0.44 ps | 0.03 ps | 0.50 ps | yes |
| SDF ABSOLUTE IOPATH rise min | 293.78 ps | 293.73 ps | 0.05 ps | 2.94 ps | yes |
| SDF ABSOLUTE IOPATH rise max | 293.78 ps | 293.73 ps | 0.05 ps | 2.94 ps | yes |
| SDF ABSOLUTE INTERCONNECT rise min | 2.24 ps | 2.26 ps | -0.02 ps | 0.50 ps | yes |
| SDF ABSOLUTE INTERCONNECT rise max | 2.24 ps | 2.26 ps | -0.02 ps | 0.50 ps | yes |
| SDF ABSOLUTE IOPATH fall min | 255.78 ps | 255.72 ps | 0.06 ps | 2.56 ps | yes |
| SDF ABSOLUTE IOPATH fall max | 255.78 ps | 255.72 ps | 0.06 ps | 2.56 ps | yes |
| SDF ABSOLUTE INTERCONNECT fall min | 2.22 ps | 2.20 ps | 0.01 ps | 0.50 ps | yes |
| SDF ABSOLUTE INTERCONNECT fall max | 2.22 ps | 2.20 ps | 0.01 ps | 0.50 ps | yes |

OpenSTA with the kit's quiet delays in place of its own (q2_gate_m2_60_quiet.sdf, the ABSOLUTE variant: the model's quiet CLK -> Q, wire and receiving-cell delays) and the crosstalk SDF on top: what is left when OpenSTA's own delay calculation (the shipped Liberty) is taken out.  Gate 0.5% or 1 ps.

| path | OpenSTA | ngspice | error | bound | ok |
|---|---|---|---|---|---|
| u_vrcv/GATE rise quiet max arrival | 296.02 ps | 295.99 ps | 0.04 ps | 1.48 ps | yes |
| u_vrcv/GATE rise quiet min arrival | 296.02 ps | 295.99 ps | 0.04 ps | 1.48 ps | yes |
| u_vrcv/GATE rise min arrival | 257.28 ps | 257.28 ps | -0.01 ps | 1.29 ps | yes |
| u_vrcv/GATE rise max arrival | 338.25 ps | 338.16 ps | 0.09 ps | 1.69 ps | yes |
| u_vrcv/GATE fall quiet max arrival | 258.00 ps | 257.92 ps | 0.08 ps | 1.29 ps | yes |
| u_vrcv/GATE fall quiet min arrival | 258.00 ps | 257.92 ps | 0.08 ps | 1.29 ps | yes |
| u_vrcv/GATE fall min arrival | 223.23 ps | 223.27 ps | -0.04 ps | 1.12 ps | yes |
| u_vrcv/GATE fall max arrival | 288.40 ps | 288.32 ps | 0.08 ps | 1.44 ps | yes |

Slack at the receiver pin (OpenSTA; the check's own time as in the quiet path, the SDF moves the arrival only):

| check | edge | quiet | with crosstalk | change |
|---|---|---|---|---|
| hold | fall | 336.06 ps | 301.29 ps | -34.77 ps |
| hold | rise | 357.21 ps | 318.46 ps | -38.75 ps |
| setup | fall | 9614.61 ps | 9584.21 ps | -30.41 ps |
| setup | rise | 9610.65 ps | 9568.42 ps | -42.23 ps |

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

Pictures, written beside this report by the main job (README: only the default case's are committed): q2_gate_m2_60_bode.png (Z(s), full net and model), q2_gate_m2_60_waveforms.png (receiver pins, full net against model), q2_gate_m2_60_path.png (the whole timed path, OpenSTA's arrivals marked).

Wall time 319 s.
