# q2_gaten_m3_600_3agg: crosstalk, full net against reduced model

Victim: u_vdrv:Q (sg13g2_dfrbp_2) -> u_vrcv:GATE_N; wire R 365.7 ohm, total C 136.6 fF of which coupling 92.0 fF (67%).
Aggressors: agg1 sg13g2_inv_4/Y -> sg13g2_dfrbp_1/CLK (21%), agg2 sg13g2_buf_8/X -> sg13g2_sdfbbp_1/SCD (19%), agg3 sg13g2_inv_4/Y -> sg13g2_slgcp_1/GATE (28%).
Reduced model: PRIMA, q = 2 blocks, n = 16 states, s0 = 3e+09 rad/s.

## Playback (ngspice 45, tt, transistor-level cells), model against full net
Gates: times 5% or 2 ps, glitch peak 15 mV.

| figure | model | reference | error | bound | ok |
|---|---|---|---|---|---|
| rise quiet delay | 461.06 ps | 461.06 ps | 0.00 ps | 23.05 ps | yes |
| rise quiet wire_delay | 26.93 ps | 26.93 ps | 0.00 ps | 2.00 ps | yes |
| rise quiet slew | 307.83 ps | 307.83 ps | 0.00 ps | 15.39 ps | yes |
| rise same delay | 403.59 ps | 403.59 ps | 0.00 ps | 20.18 ps | yes |
| rise same wire_delay | 7.63 ps | 7.63 ps | 0.00 ps | 2.00 ps | yes |
| rise same slew | 103.66 ps | 103.65 ps | 0.00 ps | 5.18 ps | yes |
| rise opposite delay | 711.23 ps | 711.23 ps | 0.00 ps | 35.56 ps | yes |
| rise opposite wire_delay | 26.98 ps | 26.98 ps | 0.00 ps | 2.00 ps | yes |
| rise opposite slew | 308.54 ps | 308.54 ps | 0.00 ps | 15.43 ps | yes |
| rise same delta delay | -57.47 ps | -57.47 ps | 0.00 ps | 2.87 ps | yes |
| rise opposite delta delay | 250.17 ps | 250.17 ps | 0.00 ps | 12.51 ps | yes |
| fall quiet delay | 390.82 ps | 390.82 ps | 0.00 ps | 19.54 ps | yes |
| fall quiet wire_delay | 26.66 ps | 26.66 ps | -0.00 ps | 2.00 ps | yes |
| fall quiet slew | 230.20 ps | 230.20 ps | 0.00 ps | 11.51 ps | yes |
| fall same delay | 338.92 ps | 338.92 ps | 0.00 ps | 16.95 ps | yes |
| fall same wire_delay | 7.96 ps | 7.96 ps | -0.00 ps | 2.00 ps | yes |
| fall same slew | 80.16 ps | 80.16 ps | 0.00 ps | 4.01 ps | yes |
| fall opposite delay | 588.31 ps | 588.31 ps | 0.00 ps | 29.42 ps | yes |
| fall opposite wire_delay | 27.28 ps | 27.28 ps | 0.00 ps | 2.00 ps | yes |
| fall opposite slew | 237.17 ps | 237.17 ps | -0.00 ps | 11.86 ps | yes |
| fall same delta delay | -51.91 ps | -51.91 ps | 0.00 ps | 2.60 ps | yes |
| fall opposite delta delay | 197.49 ps | 197.49 ps | 0.00 ps | 9.87 ps | yes |
| glitch_low peak | 480.74 mV | 480.75 mV | -0.01 mV | 15.00 mV | yes |
| glitch_low width | 169.12 ps | 169.11 ps | 0.00 ps | 8.46 ps | yes |
| glitch_high peak | -587.43 mV | -587.44 mV | 0.01 mV | 15.00 mV | yes |
| glitch_high width | 203.09 ps | 203.09 ps | 0.00 ps | 10.15 ps | yes |

Signs (full net): rise opposite delta > 0: yes, rise same delta < 0: yes, fall opposite delta > 0: yes, fall same delta < 0: yes, glitch_low peak > 0: yes, glitch_high peak < 0: yes

Quiet state: aggressor outputs held low.  Aggressors aligned at skew 0: each aggressor's driver-pin crossing on the quiet victim driver pin's.  Glitch against the receiver pin's input threshold (Liberty header): glitch_low +480.8 mV stays below 600 mV, glitch_high -587.4 mV stays below 600 mV.  Receiver pin crossing its threshold more than once (delay to the last): none.

## OpenSTA quiet wire delay against ngspice (full net)
Delay calculator dmp_ceff_two_pole (closest to ngspice on resistive flop-driven nets); coupling caps grounded at factor 1 (OpenSTA has no crosstalk analysis).  Gate 10% or 4 ps.

| figure | OpenSTA | ngspice | error | bound | ok |
|---|---|---|---|---|---|
| rise quiet wire delay | 26.12 ps | 26.93 ps | -0.81 ps | 4.00 ps | yes |
| fall quiet wire delay | 26.09 ps | 26.66 ps | -0.57 ps | 4.00 ps | yes |

## Worst-case aggressor alignment (full net)

Quiet state: aggressor outputs held low.  Skew: each aggressor's driver-pin 50% crossing minus the quiet victim driver pin's.  A point where the receiver pin crosses its threshold more than once, or before the victim driver pin leaves its rail, is a functional failure, not a delay.

- rise window [-520, +241] ps: from the victim driver pin's departure from its rail (-186 ps) less the aggressor glitch's decay to 10% of its peak (334 ps), to the receiver pin's end of edge (+208 ps) plus the aggressor driver pin's lead (33 ps).
  - same: delay 247.8 ps, delta -213.3 ps (skew 0: -57.5) at (-228.4, -228.4, -228.4) ps, 16 runs (16 for both edges); functional failures: -232..-230 ps (aggressors alone drive the receiver pin across 0.60 V).
  - opposite: delay 743.2 ps, delta +282.1 ps (skew 0: +250.2) at (+66.3, +240.7, +66.3) ps, 15 runs (16 for both edges); functional failures: +77..+241 ps (receiver pin crosses its 0.60 V threshold 3 times).
- fall window [-604, +189] ps: from the victim driver pin's departure from its rail (-149 ps) less the aggressor glitch's decay to 10% of its peak (454 ps), to the receiver pin's end of edge (+156 ps) plus the aggressor driver pin's lead (33 ps).
  - same: delay 215.8 ps, delta -175.0 ps (skew 0: -51.9) at (-171.5, -171.5, -171.5) ps, 16 runs (16 for both edges); functional failures: -198..-174 ps (aggressors alone drive the receiver pin across 0.60 V).
  - opposite: delay 608.3 ps, delta +217.4 ps (skew 0: +197.5) at (+60.2, +189.0, +60.2) ps, 16 runs (16 for both edges); functional failures: +70..+189 ps (receiver pin crosses its 0.60 V threshold 3 times).
- glitch_low: peak +483.4 mV (skew 0: +480.8), width 167 ps at relative skews (+0.0, +10.5, +7.2) ps, 16 runs; below the 600 mV threshold.
- glitch_high: peak -588.4 mV (skew 0: -587.4), width 202 ps at relative skews (+0.0, +2.2, +0.0) ps, 16 runs; below the 600 mV threshold.

Model against net at the worst points:

| figure | model | reference | error | bound | ok |
|---|---|---|---|---|---|
| worst rise same delay at model skews | 247.76 ps | 247.76 ps | -0.00 ps | 12.39 ps | yes |
| worst rise same wire_delay at model skews | 0.41 ps | 0.42 ps | -0.00 ps | 2.00 ps | yes |
| worst rise same slew at model skews | 200.02 ps | 200.02 ps | 0.00 ps | 10.00 ps | yes |
| worst rise same delta delay at model skews | -213.30 ps | -213.30 ps | -0.00 ps | 10.67 ps | yes |
| worst rise same delta delay | -213.30 ps | -213.30 ps | 0.00 ps | 10.67 ps | yes |
| worst rise same skew | -228.39 ps | -228.39 ps | -0.00 ps | 2.00 ps | yes |
| worst rise opposite delay at model skews | 743.18 ps | 743.18 ps | 0.00 ps | 37.16 ps | yes |
| worst rise opposite wire_delay at model skews | 22.84 ps | 22.84 ps | 0.00 ps | 2.00 ps | yes |
| worst rise opposite slew at model skews | 591.35 ps | 591.35 ps | 0.00 ps | 29.57 ps | yes |
| worst rise opposite delta delay at model skews | 282.12 ps | 282.12 ps | 0.00 ps | 14.11 ps | yes |
| worst rise opposite delta delay | 282.12 ps | 282.12 ps | 0.00 ps | 14.11 ps | yes |
| worst rise opposite skew | 240.67 ps | 240.67 ps | -0.00 ps | 2.00 ps | yes |
| worst fall same delay at model skews | 215.80 ps | 215.80 ps | -0.00 ps | 10.79 ps | yes |
| worst fall same wire_delay at model skews | 1.18 ps | 1.18 ps | -0.00 ps | 2.00 ps | yes |
| worst fall same slew at model skews | 131.71 ps | 131.71 ps | 0.00 ps | 6.59 ps | yes |
| worst fall same delta delay at model skews | -175.02 ps | -175.02 ps | -0.00 ps | 8.75 ps | yes |
| worst fall same delta delay | -175.02 ps | -175.02 ps | -0.00 ps | 8.75 ps | yes |
| worst fall same skew | -171.52 ps | -171.52 ps | -0.00 ps | 2.00 ps | yes |
| worst fall opposite delay at model skews | 608.25 ps | 608.25 ps | -0.00 ps | 30.41 ps | yes |
| worst fall opposite wire_delay at model skews | 28.85 ps | 28.85 ps | 0.00 ps | 2.00 ps | yes |
| worst fall opposite slew at model skews | 449.94 ps | 449.94 ps | 0.00 ps | 22.50 ps | yes |
| worst fall opposite delta delay at model skews | 217.43 ps | 217.43 ps | -0.00 ps | 10.87 ps | yes |
| worst fall opposite delta delay | 217.43 ps | 217.43 ps | 0.00 ps | 10.87 ps | yes |
| worst fall opposite skew | 189.02 ps | 189.02 ps | -0.00 ps | 2.00 ps | yes |
| worst glitch_low peak at model skews | 483.44 mV | 483.43 mV | 0.01 mV | 15.00 mV | yes |
| worst glitch_low width at model skews | 167.09 ps | 167.09 ps | -0.00 ps | 8.35 ps | yes |
| worst glitch_low peak | 483.44 mV | 483.44 mV | 0.00 mV | 15.00 mV | yes |
| worst glitch_low skew | 7.15 ps | 7.20 ps | -0.06 ps | 2.00 ps | yes |
| worst glitch_high peak at model skews | -588.46 mV | -588.45 mV | -0.01 mV | 15.00 mV | yes |
| worst glitch_high width at model skews | 202.44 ps | 202.45 ps | -0.00 ps | 10.12 ps | yes |
| worst glitch_high peak | -588.46 mV | -588.45 mV | -0.01 mV | 15.00 mV | yes |
| worst glitch_high skew | 2.20 ps | 2.20 ps | 0.00 ps | 2.00 ps | yes |

## The kit's shipped timing tables against ngspice (full net)

Liberty NLDM cell_rise/cell_fall of each arc (timing sense from the Liberty), bilinear in the stimulus slew (SDC, 20-80%) and the net's total capacitance (ground + coupling grounded + receiver pin); ngspice: the victim's quiet CLK->Q at its driver pin, each aggressor's input -> driver pin with the victim still.  Error = (ngspice - table) / table; the cells' spice netlists have no layout parasitics (plain: median gate 25%).

| case | net | arc | cell | sense | slew ps | load fF | table ps | ngspice ps | error % |
|---|---|---|---|---|---:|---:|---:|---:|---:|
| q2_gaten_m3_600_3agg | victim | CLK rise -> Q rise (cell_rise, line 9449) | sg13g2_dfrbp_2 | rising_edge non_unate | 100.0 | 138.78 | 462.92 | 434.14 | -6.22 |
| q2_gaten_m3_600_3agg | victim | CLK rise -> Q fall (cell_fall, line 9475) | sg13g2_dfrbp_2 | rising_edge non_unate | 100.0 | 138.78 | 402.58 | 364.17 | -9.54 |
| q2_gaten_m3_600_3agg | agg1 | A fall -> Y rise (cell_rise, line 16756) | sg13g2_inv_4 | negative_unate | 100.0 | 78.35 | 112.33 | 86.58 | -22.92 |
| q2_gaten_m3_600_3agg | agg1 | A rise -> Y fall (cell_fall, line 16782) | sg13g2_inv_4 | negative_unate | 100.0 | 78.35 | 104.86 | 80.07 | -23.65 |
| q2_gaten_m3_600_3agg | agg2 | A rise -> X rise (cell_rise, line 8558) | sg13g2_buf_8 | positive_unate | 100.0 | 44.60 | 112.11 | 93.13 | -16.93 |
| q2_gaten_m3_600_3agg | agg2 | A fall -> X fall (cell_fall, line 8584) | sg13g2_buf_8 | positive_unate | 100.0 | 44.60 | 116.94 | 99.21 | -15.16 |
| q2_gaten_m3_600_3agg | agg3 | A fall -> Y rise (cell_rise, line 16756) | sg13g2_inv_4 | negative_unate | 100.0 | 63.65 | 96.95 | 80.32 | -17.16 |
| q2_gaten_m3_600_3agg | agg3 | A rise -> Y fall (cell_fall, line 16782) | sg13g2_inv_4 | negative_unate | 100.0 | 63.65 | 91.09 | 74.85 | -17.83 |

| arc kind | arcs | median error % | median abs % | worst % | worst case |
|---|---:|---:|---:|---:|---|
| sg13g2_buf_8 A->X fall | 1 | -15.16 | 15.16 | -15.16 | q2_gaten_m3_600_3agg |
| sg13g2_buf_8 A->X rise | 1 | -16.93 | 16.93 | -16.93 | q2_gaten_m3_600_3agg |
| sg13g2_dfrbp_2 CLK->Q fall | 1 | -9.54 | 9.54 | -9.54 | q2_gaten_m3_600_3agg |
| sg13g2_dfrbp_2 CLK->Q rise | 1 | -6.22 | 6.22 | -6.22 | q2_gaten_m3_600_3agg |
| sg13g2_inv_4 A->Y fall | 2 | -20.74 | 20.74 | -23.65 | q2_gaten_m3_600_3agg |
| sg13g2_inv_4 A->Y rise | 2 | -20.04 | 20.04 | -22.92 | q2_gaten_m3_600_3agg |
| all | 8 | -17.04 | 17.04 | -23.65 | q2_gaten_m3_600_3agg |

Median |error| over 8 arcs: 17.04% (gate: at most 25%, plain netlists; met).

## Crosstalk in timing: OpenSTA with the kit's SDF against the whole path

The SDF (q2_gaten_m3_600_3agg.sdf beside this report) adds the reduced model's worst-case crosstalk to OpenSTA's own delays: INCREMENT IOPATH on the victim driver's CLK -> Q (the change at its driver pin) and INCREMENT INTERCONNECT on the wire (the change of the wire delay), (min::max) = (worst same-direction :: worst opposite-direction delta); OpenSTA ignores the typ slot.  ngspice: the independent simulation's whole-path runs (full net, receiving cell live, its Q loaded by the SDC's output load), quiet and at the model's worst skews.  Arrivals from the launching clock edge; OpenSTA's quiet rows are without the SDF.  Gate 10% (the specification's, over whole timed paths).

| path | OpenSTA | ngspice | error | bound | ok |
|---|---|---|---|---|---|
| u_vrcv/GATE_N rise quiet max arrival | 475.63 ps | 461.06 ps | 14.57 ps | 46.11 ps | yes |
| u_vrcv/GATE_N rise quiet min arrival | 474.88 ps | 461.06 ps | 13.82 ps | 46.11 ps | yes |
| u_vrcv/GATE_N rise min arrival | 261.58 ps | 247.74 ps | 13.83 ps | 24.77 ps | yes |
| u_vrcv/GATE_N rise max arrival | 757.75 ps | 743.15 ps | 14.60 ps | 74.32 ps | yes |
| u_vrcv/GATE_N fall quiet max arrival | 413.93 ps | 390.77 ps | 23.16 ps | 39.08 ps | yes |
| u_vrcv/GATE_N fall quiet min arrival | 412.98 ps | 390.77 ps | 22.21 ps | 39.08 ps | yes |
| u_vrcv/GATE_N fall min arrival | 237.96 ps | 215.64 ps | 22.32 ps | 21.56 ps | **NO** |
| u_vrcv/GATE_N fall max arrival | 631.35 ps | 608.19 ps | 23.16 ps | 60.82 ps | yes |
| u_vrcv/Q fall (victim fall) quiet max arrival | 656.94 ps | 635.26 ps | 21.68 ps | 63.53 ps | yes |
| u_vrcv/Q fall (victim fall) quiet min arrival | 655.71 ps | 635.26 ps | 20.45 ps | 63.53 ps | yes |
| u_vrcv/Q fall (victim fall) min arrival | 463.68 ps | 443.24 ps | 20.44 ps | 44.32 ps | yes |
| u_vrcv/Q fall (victim fall) max arrival | 872.91 ps | 851.22 ps | 21.68 ps | 85.12 ps | yes |

The receiver pin clocks its cell: the victim net is a generated clock (divide by 2 at the victim driver pin, propagated) so that OpenSTA goes on through it to u_vrcv/Q, which the victim's fall moves (fall).  SDF carries no slew, so OpenSTA would time the receiving cell with its quiet slew at the pin; the move crosstalk makes there (the model's whole-path runs: pin to Q against quiet) goes as INCREMENT IOPATH on the receiving cell, for that Q edge (the other left without an entry).

Each SDF entry as OpenSTA annotates it (arc delay with the SDF minus without) against the same share of the stage delta in the ngspice runs:

| entry | OpenSTA | ngspice | error | bound | ok |
|---|---|---|---|---|---|
| SDF IOPATH rise min | -186.79 ps | -186.78 ps | -0.01 ps | 1.87 ps | yes |
| SDF IOPATH rise max | 286.20 ps | 286.18 ps | 0.02 ps | 2.86 ps | yes |
| SDF IOPATH fall min | -149.54 ps | -149.63 ps | 0.09 ps | 1.50 ps | yes |
| SDF IOPATH fall max | 215.23 ps | 215.18 ps | 0.05 ps | 2.15 ps | yes |
| SDF INTERCONNECT rise min | -26.51 ps | -26.54 ps | 0.03 ps | 0.50 ps | yes |
| SDF INTERCONNECT rise max | -4.09 ps | -4.09 ps | 0.01 ps | 0.50 ps | yes |
| SDF INTERCONNECT fall min | -25.48 ps | -25.50 ps | 0.02 ps | 0.50 ps | yes |
| SDF INTERCONNECT fall max | 2.20 ps | 2.24 ps | -0.04 ps | 0.50 ps | yes |
| SDF IOPATH receiving cell rise min | 0.00 ps | 0.00 ps | 0.00 ps | 0.50 ps | yes |
| SDF IOPATH receiving cell rise max | 0.00 ps | 0.00 ps | 0.00 ps | 0.50 ps | yes |
| SDF IOPATH receiving cell fall min | -17.00 ps | -16.89 ps | -0.12 ps | 0.50 ps | yes |
| SDF IOPATH receiving cell fall max | -1.46 ps | -1.46 ps | -0.01 ps | 0.50 ps | yes |
| SDF ABSOLUTE IOPATH rise min | 434.14 ps | 434.12 ps | 0.02 ps | 4.34 ps | yes |
| SDF ABSOLUTE IOPATH rise max | 434.14 ps | 434.12 ps | 0.02 ps | 4.34 ps | yes |
| SDF ABSOLUTE INTERCONNECT rise min | 26.93 ps | 26.95 ps | -0.02 ps | 0.50 ps | yes |
| SDF ABSOLUTE INTERCONNECT rise max | 26.93 ps | 26.95 ps | -0.02 ps | 0.50 ps | yes |
| SDF ABSOLUTE IOPATH fall min | 364.17 ps | 364.11 ps | 0.06 ps | 3.64 ps | yes |
| SDF ABSOLUTE IOPATH fall max | 364.17 ps | 364.11 ps | 0.06 ps | 3.64 ps | yes |
| SDF ABSOLUTE INTERCONNECT fall min | 26.66 ps | 26.66 ps | -0.00 ps | 0.50 ps | yes |
| SDF ABSOLUTE INTERCONNECT fall max | 26.66 ps | 26.66 ps | -0.00 ps | 0.50 ps | yes |
| SDF ABSOLUTE IOPATH receiving cell fall min | 244.57 ps | 244.49 ps | 0.08 ps | 2.44 ps | yes |
| SDF ABSOLUTE IOPATH receiving cell fall max | 244.57 ps | 244.49 ps | 0.08 ps | 2.44 ps | yes |

OpenSTA with the kit's quiet delays in place of its own (q2_gaten_m3_600_3agg_quiet.sdf, the ABSOLUTE variant: the model's quiet CLK -> Q, wire and receiving-cell delays) and the crosstalk SDF on top: what is left when OpenSTA's own delay calculation (the shipped Liberty) is taken out.  Gate 0.5% or 1 ps.

| path | OpenSTA | ngspice | error | bound | ok |
|---|---|---|---|---|---|
| u_vrcv/GATE_N rise quiet max arrival | 461.06 ps | 461.06 ps | 0.00 ps | 2.31 ps | yes |
| u_vrcv/GATE_N rise quiet min arrival | 461.06 ps | 461.06 ps | 0.00 ps | 2.31 ps | yes |
| u_vrcv/GATE_N rise min arrival | 247.76 ps | 247.74 ps | 0.02 ps | 1.24 ps | yes |
| u_vrcv/GATE_N rise max arrival | 743.18 ps | 743.15 ps | 0.03 ps | 3.72 ps | yes |
| u_vrcv/GATE_N fall quiet max arrival | 390.83 ps | 390.77 ps | 0.05 ps | 1.95 ps | yes |
| u_vrcv/GATE_N fall quiet min arrival | 390.83 ps | 390.77 ps | 0.05 ps | 1.95 ps | yes |
| u_vrcv/GATE_N fall min arrival | 215.80 ps | 215.64 ps | 0.16 ps | 1.08 ps | yes |
| u_vrcv/GATE_N fall max arrival | 608.25 ps | 608.19 ps | 0.06 ps | 3.04 ps | yes |
| u_vrcv/Q fall (victim fall) quiet max arrival | 635.40 ps | 635.26 ps | 0.14 ps | 3.18 ps | yes |
| u_vrcv/Q fall (victim fall) quiet min arrival | 635.40 ps | 635.26 ps | 0.14 ps | 3.18 ps | yes |
| u_vrcv/Q fall (victim fall) min arrival | 443.37 ps | 443.24 ps | 0.13 ps | 2.22 ps | yes |
| u_vrcv/Q fall (victim fall) max arrival | 851.36 ps | 851.22 ps | 0.14 ps | 4.26 ps | yes |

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

Pictures, written beside this report by the main job (README: only the default case's are committed): q2_gaten_m3_600_3agg_bode.png (Z(s), full net and model), q2_gaten_m3_600_3agg_waveforms.png (receiver pins, full net against model), q2_gaten_m3_600_3agg_path.png (the whole timed path, OpenSTA's arrivals marked).

Wall time 289 s.
