# q1_scd_m2_150: crosstalk, full net against reduced model

Victim: u_vdrv:Q (sg13g2_dfrbp_1) -> u_vrcv:SCD; wire R 197.2 ohm, total C 23.7 fF of which coupling 10.7 fF (45%).
Aggressors: agg1 sg13g2_buf_8/X -> sg13g2_slgcp_1/GATE (30%), agg2 sg13g2_inv_4/Y -> sg13g2_dfrbp_1/CLK (15%).
Reduced model: PRIMA, q = 2 blocks, n = 12 states, s0 = 3e+09 rad/s.

## Playback (ngspice 45, tt, transistor-level cells), model against full net
Gates: times 5% or 2 ps, glitch peak 15 mV.

| figure | model | reference | error | bound | ok |
|---|---|---|---|---|---|
| rise quiet delay | 287.31 ps | 287.31 ps | -0.00 ps | 14.37 ps | yes |
| rise quiet wire_delay | 2.73 ps | 2.73 ps | -0.00 ps | 2.00 ps | yes |
| rise quiet slew | 113.31 ps | 113.31 ps | -0.00 ps | 5.67 ps | yes |
| rise same delay | 272.64 ps | 272.64 ps | -0.00 ps | 13.63 ps | yes |
| rise same wire_delay | 1.19 ps | 1.19 ps | -0.00 ps | 2.00 ps | yes |
| rise same slew | 55.33 ps | 55.33 ps | -0.00 ps | 2.77 ps | yes |
| rise opposite delay | 347.46 ps | 347.46 ps | -0.00 ps | 17.37 ps | yes |
| rise opposite wire_delay | 2.73 ps | 2.73 ps | -0.00 ps | 2.00 ps | yes |
| rise opposite slew | 174.92 ps | 174.92 ps | -0.00 ps | 8.75 ps | yes |
| rise same delta delay | -14.68 ps | -14.68 ps | -0.00 ps | 2.00 ps | yes |
| rise opposite delta delay | 60.14 ps | 60.14 ps | -0.00 ps | 3.01 ps | yes |
| fall quiet delay | 254.52 ps | 254.52 ps | -0.00 ps | 12.73 ps | yes |
| fall quiet wire_delay | 2.70 ps | 2.70 ps | 0.00 ps | 2.00 ps | yes |
| fall quiet slew | 85.51 ps | 85.51 ps | -0.00 ps | 4.28 ps | yes |
| fall same delay | 241.30 ps | 241.31 ps | -0.00 ps | 12.07 ps | yes |
| fall same wire_delay | 1.26 ps | 1.26 ps | -0.00 ps | 2.00 ps | yes |
| fall same slew | 44.30 ps | 44.30 ps | -0.00 ps | 2.22 ps | yes |
| fall opposite delay | 301.47 ps | 301.47 ps | -0.00 ps | 15.07 ps | yes |
| fall opposite wire_delay | 2.86 ps | 2.86 ps | 0.00 ps | 2.00 ps | yes |
| fall opposite slew | 133.60 ps | 133.60 ps | -0.00 ps | 6.68 ps | yes |
| fall same delta delay | -13.22 ps | -13.22 ps | -0.00 ps | 2.00 ps | yes |
| fall opposite delta delay | 46.95 ps | 46.95 ps | 0.00 ps | 2.35 ps | yes |
| glitch_low peak | 232.64 mV | 232.64 mV | -0.00 mV | 15.00 mV | yes |
| glitch_low width | 60.27 ps | 60.27 ps | -0.00 ps | 3.01 ps | yes |
| glitch_high peak | -308.84 mV | -308.84 mV | 0.00 mV | 15.00 mV | yes |
| glitch_high width | 71.87 ps | 71.87 ps | -0.00 ps | 3.59 ps | yes |

Signs (full net): rise opposite delta > 0: yes, rise same delta < 0: yes, fall opposite delta > 0: yes, fall same delta < 0: yes, glitch_low peak > 0: yes, glitch_high peak < 0: yes

Quiet state: aggressor outputs held low.  Aggressors aligned at skew 0: each aggressor's driver-pin crossing on the quiet victim driver pin's.  Glitch against the receiver pin's input threshold (Liberty header): glitch_low +232.6 mV stays below 600 mV, glitch_high -308.8 mV stays below 600 mV.  Receiver pin crossing its threshold more than once (delay to the last): none.

## OpenSTA quiet wire delay against ngspice (full net)
Delay calculator dmp_ceff_two_pole (closest to ngspice on resistive flop-driven nets); coupling caps grounded at factor 1 (OpenSTA has no crosstalk analysis).  Gate 10% or 4 ps.

| figure | OpenSTA | ngspice | error | bound | ok |
|---|---|---|---|---|---|
| rise quiet wire delay | 2.76 ps | 2.73 ps | 0.04 ps | 4.00 ps | yes |
| fall quiet wire delay | 2.75 ps | 2.70 ps | 0.06 ps | 4.00 ps | yes |

## Worst-case aggressor alignment (full net)

Quiet state: aggressor outputs held low.  Skew: each aggressor's driver-pin 50% crossing minus the quiet victim driver pin's.  A point where the receiver pin crosses its threshold more than once, or before the victim driver pin leaves its rail, is a functional failure, not a delay.

- rise window [-179, +88] ps: from the victim driver pin's departure from its rail (-78 ps) less the aggressor glitch's decay to 10% of its peak (101 ps), to the receiver pin's end of edge (+68 ps) plus the aggressor driver pin's lead (20 ps).
  - same: delay 233.3 ps, delta -54.0 ps (skew 0: -14.7) at (-83.9, -83.9) ps, 13 runs (13 for both edges); functional failures: none.
  - opposite: delay 352.3 ps, delta +64.9 ps (skew 0: +60.1) at (+24.8, +24.8) ps, 14 runs (14 for both edges); functional failures: +26..+34 ps (receiver pin crosses its 0.60 V threshold 3 times).
- fall window [-212, +69] ps: from the victim driver pin's departure from its rail (-64 ps) less the aggressor glitch's decay to 10% of its peak (148 ps), to the receiver pin's end of edge (+50 ps) plus the aggressor driver pin's lead (20 ps).
  - same: delay 209.5 ps, delta -45.0 ps (skew 0: -13.2) at (-68.4, -68.4) ps, 12 runs (13 for both edges); functional failures: none.
  - opposite: delay 302.1 ps, delta +47.6 ps (skew 0: +46.9) at (+13.2, +13.2) ps, 13 runs (14 for both edges); functional failures: +26 ps (receiver pin crosses its 0.60 V threshold 3 times).
- glitch_low: peak +233.6 mV (skew 0: +232.6), width 60 ps at relative skews (+0.0, -3.7) ps, 10 runs; below the 600 mV threshold.
- glitch_high: peak -309.2 mV (skew 0: -308.8), width 72 ps at relative skews (+0.0, -1.3) ps, 9 runs; below the 600 mV threshold.

Model against net at the worst points:

| figure | model | reference | error | bound | ok |
|---|---|---|---|---|---|
| worst rise same delay at model skews | 233.31 ps | 233.31 ps | 0.00 ps | 11.67 ps | yes |
| worst rise same wire_delay at model skews | 2.11 ps | 2.11 ps | -0.00 ps | 2.00 ps | yes |
| worst rise same slew at model skews | 93.72 ps | 93.72 ps | 0.00 ps | 4.69 ps | yes |
| worst rise same delta delay at model skews | -54.01 ps | -54.01 ps | 0.00 ps | 2.70 ps | yes |
| worst rise same delta delay | -54.01 ps | -54.01 ps | 0.00 ps | 2.70 ps | yes |
| worst rise same skew | -83.90 ps | -83.86 ps | -0.05 ps | 2.00 ps | yes |
| worst rise opposite delay at model skews | 352.26 ps | 352.26 ps | -0.00 ps | 17.61 ps | yes |
| worst rise opposite wire_delay at model skews | 2.86 ps | 2.86 ps | 0.00 ps | 2.00 ps | yes |
| worst rise opposite slew at model skews | 179.06 ps | 179.06 ps | -0.00 ps | 8.95 ps | yes |
| worst rise opposite delta delay at model skews | 64.94 ps | 64.94 ps | -0.00 ps | 3.25 ps | yes |
| worst rise opposite delta delay | 64.94 ps | 64.94 ps | -0.00 ps | 3.25 ps | yes |
| worst rise opposite skew | 24.79 ps | 24.79 ps | -0.00 ps | 2.00 ps | yes |
| worst fall same delay at model skews | 209.52 ps | 209.52 ps | 0.00 ps | 10.48 ps | yes |
| worst fall same wire_delay at model skews | 2.05 ps | 2.05 ps | 0.00 ps | 2.00 ps | yes |
| worst fall same slew at model skews | 70.88 ps | 70.88 ps | 0.00 ps | 3.54 ps | yes |
| worst fall same delta delay at model skews | -45.00 ps | -45.00 ps | 0.00 ps | 2.25 ps | yes |
| worst fall same delta delay | -45.00 ps | -45.00 ps | 0.00 ps | 2.25 ps | yes |
| worst fall same skew | -68.42 ps | -68.42 ps | 0.00 ps | 2.00 ps | yes |
| worst fall opposite delay at model skews | 302.15 ps | 302.15 ps | -0.00 ps | 15.11 ps | yes |
| worst fall opposite wire_delay at model skews | 3.31 ps | 3.31 ps | 0.00 ps | 2.00 ps | yes |
| worst fall opposite slew at model skews | 135.32 ps | 135.32 ps | -0.00 ps | 6.77 ps | yes |
| worst fall opposite delta delay at model skews | 47.62 ps | 47.62 ps | -0.00 ps | 2.38 ps | yes |
| worst fall opposite delta delay | 47.62 ps | 47.62 ps | -0.00 ps | 2.38 ps | yes |
| worst fall opposite skew | 13.24 ps | 13.24 ps | -0.00 ps | 2.00 ps | yes |
| worst glitch_low peak at model skews | 233.63 mV | 233.63 mV | -0.00 mV | 15.00 mV | yes |
| worst glitch_low width at model skews | 59.59 ps | 59.59 ps | -0.00 ps | 2.98 ps | yes |
| worst glitch_low peak | 233.63 mV | 233.63 mV | -0.00 mV | 15.00 mV | yes |
| worst glitch_low skew | -3.66 ps | -3.66 ps | -0.00 ps | 2.00 ps | yes |
| worst glitch_high peak at model skews | -309.17 mV | -309.17 mV | 0.00 mV | 15.00 mV | yes |
| worst glitch_high width at model skews | 71.73 ps | 71.73 ps | -0.00 ps | 3.59 ps | yes |
| worst glitch_high peak | -309.17 mV | -309.17 mV | 0.00 mV | 15.00 mV | yes |
| worst glitch_high skew | -1.34 ps | -1.34 ps | -0.00 ps | 2.00 ps | yes |

## The kit's shipped timing tables against ngspice (full net)

Liberty NLDM cell_rise/cell_fall of each arc (timing sense from the Liberty), bilinear in the stimulus slew (SDC, 20-80%) and the net's total capacitance (ground + coupling grounded + receiver pin); ngspice: the victim's quiet CLK->Q at its driver pin, each aggressor's input -> driver pin with the victim still.  Error = (ngspice - table) / table; the cells' spice netlists have no layout parasitics (plain: median gate 25%).

| case | net | arc | cell | sense | slew ps | load fF | table ps | ngspice ps | error % |
|---|---|---|---|---|---:|---:|---:|---:|---:|
| q1_scd_m2_150 | victim | CLK rise -> Q rise (cell_rise, line 8729) | sg13g2_dfrbp_1 | rising_edge non_unate | 100.0 | 25.66 | 294.02 | 284.59 | -3.21 |
| q1_scd_m2_150 | victim | CLK rise -> Q fall (cell_fall, line 8755) | sg13g2_dfrbp_1 | rising_edge non_unate | 100.0 | 25.66 | 267.68 | 251.82 | -5.92 |
| q1_scd_m2_150 | agg1 | A rise -> X rise (cell_rise, line 8558) | sg13g2_buf_8 | positive_unate | 100.0 | 25.14 | 104.37 | 89.90 | -13.86 |
| q1_scd_m2_150 | agg1 | A fall -> X fall (cell_fall, line 8584) | sg13g2_buf_8 | positive_unate | 100.0 | 25.14 | 109.95 | 96.50 | -12.23 |
| q1_scd_m2_150 | agg2 | A fall -> Y rise (cell_rise, line 16756) | sg13g2_inv_4 | negative_unate | 100.0 | 13.36 | 44.30 | 49.65 | +12.06 |
| q1_scd_m2_150 | agg2 | A rise -> Y fall (cell_fall, line 16782) | sg13g2_inv_4 | negative_unate | 100.0 | 13.36 | 43.92 | 47.66 | +8.52 |

| arc kind | arcs | median error % | median abs % | worst % | worst case |
|---|---:|---:|---:|---:|---|
| sg13g2_buf_8 A->X fall | 1 | -12.23 | 12.23 | -12.23 | q1_scd_m2_150 |
| sg13g2_buf_8 A->X rise | 1 | -13.86 | 13.86 | -13.86 | q1_scd_m2_150 |
| sg13g2_dfrbp_1 CLK->Q fall | 1 | -5.92 | 5.92 | -5.92 | q1_scd_m2_150 |
| sg13g2_dfrbp_1 CLK->Q rise | 1 | -3.21 | 3.21 | -3.21 | q1_scd_m2_150 |
| sg13g2_inv_4 A->Y fall | 1 | +8.52 | 8.52 | +8.52 | q1_scd_m2_150 |
| sg13g2_inv_4 A->Y rise | 1 | +12.06 | 12.06 | +12.06 | q1_scd_m2_150 |
| all | 6 | -4.57 | 10.29 | -13.86 | q1_scd_m2_150 |

Median |error| over 6 arcs: 10.29% (gate: at most 25%, plain netlists; met).

## Crosstalk in timing: OpenSTA with the kit's SDF against the whole path

The SDF (q1_scd_m2_150.sdf beside this report) adds the reduced model's worst-case crosstalk to OpenSTA's own delays: INCREMENT IOPATH on the victim driver's CLK -> Q (the change at its driver pin) and INCREMENT INTERCONNECT on the wire (the change of the wire delay), (min::max) = (worst same-direction :: worst opposite-direction delta); OpenSTA ignores the typ slot.  ngspice: the independent simulation's whole-path runs (full net, receiving cell live, its Q loaded by the SDC's output load), quiet and at the model's worst skews.  Arrivals from the launching clock edge; OpenSTA's quiet rows are without the SDF.  Gate 10% (the specification's, over whole timed paths).

| path | OpenSTA | ngspice | error | bound | ok |
|---|---|---|---|---|---|
| u_vrcv/SCD rise quiet max arrival | 295.86 ps | 287.28 ps | 8.58 ps | 28.73 ps | yes |
| u_vrcv/SCD rise quiet min arrival | 294.70 ps | 287.28 ps | 7.42 ps | 28.73 ps | yes |
| u_vrcv/SCD rise min arrival | 240.69 ps | 233.29 ps | 7.40 ps | 23.33 ps | yes |
| u_vrcv/SCD rise max arrival | 360.80 ps | 352.21 ps | 8.59 ps | 35.22 ps | yes |
| u_vrcv/SCD fall quiet max arrival | 269.18 ps | 254.44 ps | 14.74 ps | 25.44 ps | yes |
| u_vrcv/SCD fall quiet min arrival | 268.27 ps | 254.44 ps | 13.83 ps | 25.44 ps | yes |
| u_vrcv/SCD fall min arrival | 223.27 ps | 209.39 ps | 13.88 ps | 20.94 ps | yes |
| u_vrcv/SCD fall max arrival | 316.81 ps | 302.07 ps | 14.73 ps | 30.21 ps | yes |

Each SDF entry as OpenSTA annotates it (arc delay with the SDF minus without) against the same share of the stage delta in the ngspice runs:

| entry | OpenSTA | ngspice | error | bound | ok |
|---|---|---|---|---|---|
| SDF IOPATH rise min | -53.39 ps | -53.38 ps | -0.01 ps | 0.53 ps | yes |
| SDF IOPATH rise max | 64.81 ps | 64.79 ps | 0.02 ps | 0.65 ps | yes |
| SDF IOPATH fall min | -44.36 ps | -44.37 ps | 0.01 ps | 0.50 ps | yes |
| SDF IOPATH fall max | 47.01 ps | 47.01 ps | -0.00 ps | 0.50 ps | yes |
| SDF INTERCONNECT rise min | -0.62 ps | -0.61 ps | -0.01 ps | 0.50 ps | yes |
| SDF INTERCONNECT rise max | 0.13 ps | 0.14 ps | -0.00 ps | 0.50 ps | yes |
| SDF INTERCONNECT fall min | -0.64 ps | -0.69 ps | 0.04 ps | 0.50 ps | yes |
| SDF INTERCONNECT fall max | 0.62 ps | 0.62 ps | -0.00 ps | 0.50 ps | yes |
| SDF ABSOLUTE IOPATH rise min | 284.59 ps | 284.55 ps | 0.04 ps | 2.85 ps | yes |
| SDF ABSOLUTE IOPATH rise max | 284.59 ps | 284.55 ps | 0.04 ps | 2.85 ps | yes |
| SDF ABSOLUTE INTERCONNECT rise min | 2.73 ps | 2.72 ps | 0.00 ps | 0.50 ps | yes |
| SDF ABSOLUTE INTERCONNECT rise max | 2.73 ps | 2.72 ps | 0.00 ps | 0.50 ps | yes |
| SDF ABSOLUTE IOPATH fall min | 251.82 ps | 251.75 ps | 0.08 ps | 2.52 ps | yes |
| SDF ABSOLUTE IOPATH fall max | 251.82 ps | 251.75 ps | 0.08 ps | 2.52 ps | yes |
| SDF ABSOLUTE INTERCONNECT fall min | 2.70 ps | 2.69 ps | 0.00 ps | 0.50 ps | yes |
| SDF ABSOLUTE INTERCONNECT fall max | 2.70 ps | 2.69 ps | 0.00 ps | 0.50 ps | yes |

OpenSTA with the kit's quiet delays in place of its own (q1_scd_m2_150_quiet.sdf, the ABSOLUTE variant: the model's quiet CLK -> Q, wire and receiving-cell delays) and the crosstalk SDF on top: what is left when OpenSTA's own delay calculation (the shipped Liberty) is taken out.  Gate 0.5% or 1 ps.

| path | OpenSTA | ngspice | error | bound | ok |
|---|---|---|---|---|---|
| u_vrcv/SCD rise quiet max arrival | 287.32 ps | 287.28 ps | 0.04 ps | 1.44 ps | yes |
| u_vrcv/SCD rise quiet min arrival | 287.32 ps | 287.28 ps | 0.04 ps | 1.44 ps | yes |
| u_vrcv/SCD rise min arrival | 233.31 ps | 233.29 ps | 0.02 ps | 1.17 ps | yes |
| u_vrcv/SCD rise max arrival | 352.26 ps | 352.21 ps | 0.05 ps | 1.76 ps | yes |
| u_vrcv/SCD fall quiet max arrival | 254.52 ps | 254.44 ps | 0.08 ps | 1.27 ps | yes |
| u_vrcv/SCD fall quiet min arrival | 254.52 ps | 254.44 ps | 0.08 ps | 1.27 ps | yes |
| u_vrcv/SCD fall min arrival | 209.52 ps | 209.39 ps | 0.13 ps | 1.05 ps | yes |
| u_vrcv/SCD fall max arrival | 302.15 ps | 302.07 ps | 0.08 ps | 1.51 ps | yes |

Slack at the receiver pin (OpenSTA; the check's own time as in the quiet path, the SDF moves the arrival only):

| check | edge | quiet | with crosstalk | change |
|---|---|---|---|---|
| hold | fall | 404.35 ps | 359.34 ps | -45.00 ps |
| hold | rise | 434.57 ps | 380.56 ps | -54.01 ps |
| setup | fall | 9535.75 ps | 9488.13 ps | -47.62 ps |
| setup | rise | 9536.17 ps | 9471.23 ps | -64.94 ps |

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

Pictures, written beside this report by the main job (README: only the default case's are committed): q1_scd_m2_150_bode.png (Z(s), full net and model), q1_scd_m2_150_waveforms.png (receiver pins, full net against model), q1_scd_m2_150_path.png (the whole timed path, OpenSTA's arrivals marked).

Wall time 284 s.
