# q2_rstb_m2_1000: crosstalk, full net against reduced model

Victim: u_vdrv:Q (sg13g2_dfrbp_2) -> u_vrcv:RESET_B; wire R 581.9 ohm, total C 152.8 fF of which coupling 74.3 fF (49%).
Aggressors: agg1 sg13g2_inv_4/Y -> sg13g2_slgcp_1/GATE (31%), agg2 sg13g2_buf_8/X -> sg13g2_dllrq_1/GATE_N (18%).
Reduced model: PRIMA, q = 2 blocks, n = 12 states, s0 = 3e+09 rad/s.

## Playback (ngspice 45, tt, transistor-level cells), model against full net
Gates: times 5% or 2 ps, glitch peak 15 mV.

| figure | model | reference | error | bound | ok |
|---|---|---|---|---|---|
| rise quiet delay | 493.28 ps | 493.28 ps | 0.00 ps | 24.66 ps | yes |
| rise quiet wire_delay | 48.79 ps | 48.79 ps | 0.00 ps | 2.44 ps | yes |
| rise quiet slew | 351.29 ps | 351.29 ps | -0.00 ps | 17.56 ps | yes |
| rise same delay | 431.01 ps | 431.00 ps | 0.01 ps | 21.55 ps | yes |
| rise same wire_delay | 20.73 ps | 20.72 ps | 0.01 ps | 2.00 ps | yes |
| rise same slew | 146.77 ps | 146.77 ps | -0.00 ps | 7.34 ps | yes |
| rise opposite delay | 704.49 ps | 704.49 ps | -0.00 ps | 35.22 ps | yes |
| rise opposite wire_delay | 52.30 ps | 52.31 ps | -0.00 ps | 2.62 ps | yes |
| rise opposite slew | 568.43 ps | 568.43 ps | -0.00 ps | 28.42 ps | yes |
| rise same delta delay | -62.27 ps | -62.27 ps | 0.01 ps | 3.11 ps | yes |
| rise opposite delta delay | 211.21 ps | 211.21 ps | -0.00 ps | 10.56 ps | yes |
| fall quiet delay | 417.32 ps | 417.32 ps | 0.00 ps | 20.87 ps | yes |
| fall quiet wire_delay | 47.85 ps | 47.85 ps | 0.00 ps | 2.39 ps | yes |
| fall quiet slew | 261.77 ps | 261.77 ps | 0.00 ps | 13.09 ps | yes |
| fall same delay | 363.77 ps | 363.76 ps | 0.01 ps | 18.19 ps | yes |
| fall same wire_delay | 21.13 ps | 21.12 ps | 0.01 ps | 2.00 ps | yes |
| fall same slew | 111.87 ps | 111.87 ps | -0.00 ps | 5.59 ps | yes |
| fall opposite delay | 573.77 ps | 573.77 ps | 0.00 ps | 28.69 ps | yes |
| fall opposite wire_delay | 60.21 ps | 60.21 ps | -0.00 ps | 3.01 ps | yes |
| fall opposite slew | 428.69 ps | 428.69 ps | -0.00 ps | 21.43 ps | yes |
| fall same delta delay | -53.55 ps | -53.56 ps | 0.01 ps | 2.68 ps | yes |
| fall opposite delta delay | 156.45 ps | 156.45 ps | 0.00 ps | 7.82 ps | yes |
| glitch_low peak | 269.28 mV | 269.27 mV | 0.01 mV | 15.00 mV | yes |
| glitch_low width | 243.66 ps | 243.67 ps | -0.02 ps | 12.18 ps | yes |
| glitch_high peak | -349.40 mV | -349.39 mV | -0.01 mV | 15.00 mV | yes |
| glitch_high width | 275.19 ps | 275.20 ps | -0.01 ps | 13.76 ps | yes |

Signs (full net): rise opposite delta > 0: yes, rise same delta < 0: yes, fall opposite delta > 0: yes, fall same delta < 0: yes, glitch_low peak > 0: yes, glitch_high peak < 0: yes

Quiet state: aggressor outputs held low.  Aggressors aligned at skew 0: each aggressor's driver-pin crossing on the quiet victim driver pin's.  Glitch against the receiver pin's input threshold (Liberty header): glitch_low +269.3 mV stays below 600 mV, glitch_high -349.4 mV stays below 600 mV.  Receiver pin crossing its threshold more than once (delay to the last): none.

## OpenSTA quiet wire delay against ngspice (full net)
Delay calculator dmp_ceff_two_pole (closest to ngspice on resistive flop-driven nets); coupling caps grounded at factor 1 (OpenSTA has no crosstalk analysis).  Gate 10% or 4 ps.

| figure | OpenSTA | ngspice | error | bound | ok |
|---|---|---|---|---|---|
| rise quiet wire delay | 48.20 ps | 48.79 ps | -0.59 ps | 4.88 ps | yes |
| fall quiet wire delay | 47.47 ps | 47.85 ps | -0.38 ps | 4.79 ps | yes |

## Worst-case aggressor alignment (full net)

Quiet state: aggressor outputs held low.  Skew: each aggressor's driver-pin 50% crossing minus the quiet victim driver pin's.  A point where the receiver pin crosses its threshold more than once, or before the victim driver pin leaves its rail, is a functional failure, not a delay.

- rise window [-665, +304] ps: from the victim driver pin's departure from its rail (-198 ps) less the aggressor glitch's decay to 10% of its peak (466 ps), to the receiver pin's end of edge (+257 ps) plus the aggressor driver pin's lead (48 ps).
  - same: delay 329.0 ps, delta -164.3 ps (skew 0: -62.3) at (-226.7, -226.7) ps, 13 runs (14 for both edges); functional failures: none.
  - opposite: delay 729.2 ps, delta +235.9 ps (skew 0: +211.2) at (+82.8, +172.8) ps, 16 runs (16 for both edges); functional failures: +97..+110 ps (receiver pin crosses its 0.60 V threshold 3 times).
- fall window [-738, +244] ps: from the victim driver pin's departure from its rail (-156 ps) less the aggressor glitch's decay to 10% of its peak (582 ps), to the receiver pin's end of edge (+197 ps) plus the aggressor driver pin's lead (48 ps).
  - same: delay 279.8 ps, delta -137.6 ps (skew 0: -53.6) at (-193.3, -193.3) ps, 14 runs (14 for both edges); functional failures: none.
  - opposite: delay 576.4 ps, delta +159.1 ps (skew 0: +156.5) at (+0.0, +75.2) ps, 16 runs (16 for both edges); functional failures: none.
- glitch_low: peak +270.1 mV (skew 0: +269.3), width 240 ps at relative skews (+0.0, +14.7) ps, 11 runs; below the 600 mV threshold.
- glitch_high: peak -352.0 mV (skew 0: -349.4), width 269 ps at relative skews (+0.0, +23.0) ps, 11 runs; below the 600 mV threshold.

Model against net at the worst points:

| figure | model | reference | error | bound | ok |
|---|---|---|---|---|---|
| worst rise same delay at model skews | 329.00 ps | 329.01 ps | -0.00 ps | 16.45 ps | yes |
| worst rise same wire_delay at model skews | 27.36 ps | 27.36 ps | 0.00 ps | 2.00 ps | yes |
| worst rise same slew at model skews | 254.91 ps | 254.91 ps | 0.00 ps | 12.75 ps | yes |
| worst rise same delta delay at model skews | -164.27 ps | -164.27 ps | -0.00 ps | 8.21 ps | yes |
| worst rise same delta delay | -164.27 ps | -164.27 ps | 0.00 ps | 8.21 ps | yes |
| worst rise same skew | -226.72 ps | -226.71 ps | -0.01 ps | 2.00 ps | yes |
| worst rise opposite delay at model skews | 729.21 ps | 729.21 ps | 0.00 ps | 36.46 ps | yes |
| worst rise opposite wire_delay at model skews | 289.70 ps | 289.70 ps | -0.00 ps | 14.48 ps | yes |
| worst rise opposite slew at model skews | 597.59 ps | 597.59 ps | -0.00 ps | 29.88 ps | yes |
| worst rise opposite delta delay at model skews | 235.93 ps | 235.93 ps | 0.00 ps | 11.80 ps | yes |
| worst rise opposite delta delay | 235.93 ps | 235.93 ps | 0.00 ps | 11.80 ps | yes |
| worst rise opposite skew | 82.75 ps | 82.75 ps | -0.00 ps | 2.00 ps | yes |
| worst fall same delay at model skews | 279.76 ps | 279.77 ps | -0.00 ps | 13.99 ps | yes |
| worst fall same wire_delay at model skews | 26.49 ps | 26.49 ps | 0.00 ps | 2.00 ps | yes |
| worst fall same slew at model skews | 210.41 ps | 210.42 ps | -0.01 ps | 10.52 ps | yes |
| worst fall same delta delay at model skews | -137.56 ps | -137.56 ps | -0.00 ps | 6.88 ps | yes |
| worst fall same delta delay | -137.56 ps | -137.56 ps | -0.00 ps | 6.88 ps | yes |
| worst fall same skew | -193.31 ps | -193.31 ps | 0.00 ps | 2.00 ps | yes |
| worst fall opposite delay at model skews | 576.45 ps | 576.44 ps | 0.00 ps | 28.82 ps | yes |
| worst fall opposite wire_delay at model skews | 77.87 ps | 77.88 ps | -0.00 ps | 3.89 ps | yes |
| worst fall opposite slew at model skews | 433.17 ps | 433.17 ps | -0.00 ps | 21.66 ps | yes |
| worst fall opposite delta delay at model skews | 159.12 ps | 159.12 ps | 0.00 ps | 7.96 ps | yes |
| worst fall opposite delta delay | 159.12 ps | 159.12 ps | 0.00 ps | 7.96 ps | yes |
| worst fall opposite skew | 75.16 ps | 75.16 ps | 0.00 ps | 2.00 ps | yes |
| worst glitch_low peak at model skews | 270.12 mV | 270.11 mV | 0.01 mV | 15.00 mV | yes |
| worst glitch_low width at model skews | 239.99 ps | 240.01 ps | -0.02 ps | 12.00 ps | yes |
| worst glitch_low peak | 270.12 mV | 270.11 mV | 0.01 mV | 15.00 mV | yes |
| worst glitch_low skew | 14.71 ps | 14.71 ps | -0.00 ps | 2.00 ps | yes |
| worst glitch_high peak at model skews | -351.99 mV | -351.98 mV | -0.01 mV | 15.00 mV | yes |
| worst glitch_high width at model skews | 269.28 ps | 269.29 ps | -0.02 ps | 13.46 ps | yes |
| worst glitch_high peak | -351.99 mV | -351.98 mV | -0.01 mV | 15.00 mV | yes |
| worst glitch_high skew | 22.98 ps | 22.98 ps | 0.00 ps | 2.00 ps | yes |

## The kit's shipped timing tables against ngspice (full net)

Liberty NLDM cell_rise/cell_fall of each arc (timing sense from the Liberty), bilinear in the stimulus slew (SDC, 20-80%) and the net's total capacitance (ground + coupling grounded + receiver pin); ngspice: the victim's quiet CLK->Q at its driver pin, each aggressor's input -> driver pin with the victim still.  Error = (ngspice - table) / table; the cells' spice netlists have no layout parasitics (plain: median gate 25%).

| case | net | arc | cell | sense | slew ps | load fF | table ps | ngspice ps | error % |
|---|---|---|---|---|---:|---:|---:|---:|---:|
| q2_rstb_m2_1000 | victim | CLK rise -> Q rise (cell_rise, line 9449) | sg13g2_dfrbp_2 | rising_edge non_unate | 100.0 | 157.95 | 489.61 | 444.49 | -9.22 |
| q2_rstb_m2_1000 | victim | CLK rise -> Q fall (cell_fall, line 9475) | sg13g2_dfrbp_2 | rising_edge non_unate | 100.0 | 157.95 | 423.85 | 369.47 | -12.83 |
| q2_rstb_m2_1000 | agg1 | A fall -> Y rise (cell_rise, line 16756) | sg13g2_inv_4 | negative_unate | 100.0 | 130.52 | 155.11 | 108.30 | -30.18 |
| q2_rstb_m2_1000 | agg1 | A rise -> Y fall (cell_fall, line 16782) | sg13g2_inv_4 | negative_unate | 100.0 | 130.52 | 141.76 | 93.56 | -34.01 |
| q2_rstb_m2_1000 | agg2 | A rise -> X rise (cell_rise, line 8558) | sg13g2_buf_8 | positive_unate | 100.0 | 105.77 | 136.46 | 103.16 | -24.40 |
| q2_rstb_m2_1000 | agg2 | A fall -> X fall (cell_fall, line 8584) | sg13g2_buf_8 | positive_unate | 100.0 | 105.77 | 138.90 | 107.88 | -22.33 |

| arc kind | arcs | median error % | median abs % | worst % | worst case |
|---|---:|---:|---:|---:|---|
| sg13g2_buf_8 A->X fall | 1 | -22.33 | 22.33 | -22.33 | q2_rstb_m2_1000 |
| sg13g2_buf_8 A->X rise | 1 | -24.40 | 24.40 | -24.40 | q2_rstb_m2_1000 |
| sg13g2_dfrbp_2 CLK->Q fall | 1 | -12.83 | 12.83 | -12.83 | q2_rstb_m2_1000 |
| sg13g2_dfrbp_2 CLK->Q rise | 1 | -9.22 | 9.22 | -9.22 | q2_rstb_m2_1000 |
| sg13g2_inv_4 A->Y fall | 1 | -34.01 | 34.01 | -34.01 | q2_rstb_m2_1000 |
| sg13g2_inv_4 A->Y rise | 1 | -30.18 | 30.18 | -30.18 | q2_rstb_m2_1000 |
| all | 6 | -23.37 | 23.37 | -34.01 | q2_rstb_m2_1000 |

Median |error| over 6 arcs: 23.37% (gate: at most 25%, plain netlists; met).

## Crosstalk in timing: OpenSTA with the kit's SDF against the whole path

The SDF (q2_rstb_m2_1000.sdf beside this report) adds the reduced model's worst-case crosstalk to OpenSTA's own delays: INCREMENT IOPATH on the victim driver's CLK -> Q (the change at its driver pin) and INCREMENT INTERCONNECT on the wire (the change of the wire delay), (min::max) = (worst same-direction :: worst opposite-direction delta); OpenSTA ignores the typ slot.  ngspice: the independent simulation's whole-path runs (full net, receiving cell live, its Q loaded by the SDC's output load), quiet and at the model's worst skews.  Arrivals from the launching clock edge; OpenSTA's quiet rows are without the SDF.  Gate 10% (the specification's, over whole timed paths).

| path | OpenSTA | ngspice | error | bound | ok |
|---|---|---|---|---|---|
| u_vrcv/RESET_B rise quiet max arrival | 512.80 ps | 493.26 ps | 19.55 ps | 49.33 ps | yes |
| u_vrcv/RESET_B rise quiet min arrival | 510.04 ps | 493.26 ps | 16.78 ps | 49.33 ps | yes |
| u_vrcv/RESET_B rise min arrival | 345.77 ps | 328.98 ps | 16.79 ps | 32.90 ps | yes |
| u_vrcv/RESET_B rise max arrival | 748.74 ps | 729.19 ps | 19.55 ps | 72.92 ps | yes |
| u_vrcv/RESET_B fall quiet max arrival | 442.87 ps | 417.26 ps | 25.61 ps | 41.73 ps | yes |
| u_vrcv/RESET_B fall quiet min arrival | 442.14 ps | 417.26 ps | 24.87 ps | 41.73 ps | yes |
| u_vrcv/RESET_B fall min arrival | 304.58 ps | 279.69 ps | 24.89 ps | 27.97 ps | yes |
| u_vrcv/RESET_B fall max arrival | 602.00 ps | 576.40 ps | 25.60 ps | 57.64 ps | yes |

Each SDF entry as OpenSTA annotates it (arc delay with the SDF minus without) against the same share of the stage delta in the ngspice runs:

| entry | OpenSTA | ngspice | error | bound | ok |
|---|---|---|---|---|---|
| SDF IOPATH rise min | -142.84 ps | -142.86 ps | 0.02 ps | 1.43 ps | yes |
| SDF IOPATH rise max | -4.97 ps | -4.99 ps | 0.01 ps | 0.50 ps | yes |
| SDF IOPATH fall min | -116.20 ps | -116.19 ps | -0.01 ps | 1.16 ps | yes |
| SDF IOPATH fall max | 129.10 ps | 129.13 ps | -0.03 ps | 1.29 ps | yes |
| SDF INTERCONNECT rise min | -21.43 ps | -21.42 ps | -0.02 ps | 0.50 ps | yes |
| SDF INTERCONNECT rise max | 240.91 ps | 240.92 ps | -0.01 ps | 2.41 ps | yes |
| SDF INTERCONNECT fall min | -21.36 ps | -21.38 ps | 0.02 ps | 0.50 ps | yes |
| SDF INTERCONNECT fall max | 30.02 ps | 30.00 ps | 0.02 ps | 0.50 ps | yes |
| SDF ABSOLUTE IOPATH rise min | 444.49 ps | 444.47 ps | 0.02 ps | 4.44 ps | yes |
| SDF ABSOLUTE IOPATH rise max | 444.49 ps | 444.47 ps | 0.02 ps | 4.44 ps | yes |
| SDF ABSOLUTE INTERCONNECT rise min | 48.79 ps | 48.79 ps | 0.00 ps | 0.50 ps | yes |
| SDF ABSOLUTE INTERCONNECT rise max | 48.79 ps | 48.79 ps | 0.00 ps | 0.50 ps | yes |
| SDF ABSOLUTE IOPATH fall min | 369.47 ps | 369.41 ps | 0.06 ps | 3.69 ps | yes |
| SDF ABSOLUTE IOPATH fall max | 369.47 ps | 369.41 ps | 0.06 ps | 3.69 ps | yes |
| SDF ABSOLUTE INTERCONNECT fall min | 47.85 ps | 47.85 ps | 0.00 ps | 0.50 ps | yes |
| SDF ABSOLUTE INTERCONNECT fall max | 47.85 ps | 47.85 ps | 0.00 ps | 0.50 ps | yes |

OpenSTA with the kit's quiet delays in place of its own (q2_rstb_m2_1000_quiet.sdf, the ABSOLUTE variant: the model's quiet CLK -> Q, wire and receiving-cell delays) and the crosstalk SDF on top: what is left when OpenSTA's own delay calculation (the shipped Liberty) is taken out.  Gate 0.5% or 1 ps.

| path | OpenSTA | ngspice | error | bound | ok |
|---|---|---|---|---|---|
| u_vrcv/RESET_B rise quiet max arrival | 493.28 ps | 493.26 ps | 0.02 ps | 2.47 ps | yes |
| u_vrcv/RESET_B rise quiet min arrival | 493.28 ps | 493.26 ps | 0.02 ps | 2.47 ps | yes |
| u_vrcv/RESET_B rise min arrival | 329.01 ps | 328.98 ps | 0.02 ps | 1.64 ps | yes |
| u_vrcv/RESET_B rise max arrival | 729.21 ps | 729.19 ps | 0.02 ps | 3.65 ps | yes |
| u_vrcv/RESET_B fall quiet max arrival | 417.32 ps | 417.26 ps | 0.06 ps | 2.09 ps | yes |
| u_vrcv/RESET_B fall quiet min arrival | 417.32 ps | 417.26 ps | 0.06 ps | 2.09 ps | yes |
| u_vrcv/RESET_B fall min arrival | 279.76 ps | 279.69 ps | 0.07 ps | 1.40 ps | yes |
| u_vrcv/RESET_B fall max arrival | 576.44 ps | 576.40 ps | 0.05 ps | 2.88 ps | yes |

Slack at the receiver pin (OpenSTA; the check's own time as in the quiet path, the SDF moves the arrival only):

| check | edge | quiet | with crosstalk | change |
|---|---|---|---|---|
| recovery | rise | 9284.35 ps | 9048.42 ps | -235.93 ps |
| removal | rise | 694.15 ps | 529.87 ps | -164.27 ps |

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

Pictures, written beside this report by the main job (README: only the default case's are committed): q2_rstb_m2_1000_bode.png (Z(s), full net and model), q2_rstb_m2_1000_waveforms.png (receiver pins, full net against model), q2_rstb_m2_1000_path.png (the whole timed path, OpenSTA's arrivals marked).

Wall time 315 s.
