# q1_scd_m3_1000_3agg: crosstalk, full net against reduced model

Victim: u_vdrv:Q (sg13g2_dfrbp_1) -> u_vrcv:SCD; wire R 539.3 ohm, total C 162.8 fF of which coupling 91.3 fF (56%).
Aggressors: agg1 sg13g2_buf_8/X -> sg13g2_dfrbp_1/RESET_B (28%), agg2 sg13g2_inv_4/Y -> sg13g2_slgcp_1/GATE (14%), agg3 sg13g2_buf_8/X -> sg13g2_dllrq_1/GATE_N (14%).
Reduced model: PRIMA, q = 2 blocks, n = 16 states, s0 = 3e+09 rad/s.

## Playback (ngspice 45, tt, transistor-level cells), model against full net
Gates: times 5% or 2 ps, glitch peak 15 mV.

| figure | model | reference | error | bound | ok |
|---|---|---|---|---|---|
| rise quiet delay | 685.91 ps | 685.91 ps | -0.00 ps | 34.30 ps | yes |
| rise quiet wire_delay | 46.16 ps | 46.16 ps | 0.00 ps | 2.31 ps | yes |
| rise quiet slew | 695.37 ps | 695.37 ps | -0.00 ps | 34.77 ps | yes |
| rise same delay | 620.00 ps | 620.00 ps | 0.01 ps | 31.00 ps | yes |
| rise same wire_delay | 14.10 ps | 14.08 ps | 0.02 ps | 2.00 ps | yes |
| rise same slew | 263.93 ps | 263.93 ps | 0.00 ps | 13.20 ps | yes |
| rise opposite delay | 1187.75 ps | 1187.75 ps | -0.00 ps | 59.39 ps | yes |
| rise opposite wire_delay | 45.85 ps | 45.85 ps | 0.00 ps | 2.29 ps | yes |
| rise opposite slew | 695.46 ps | 695.46 ps | -0.00 ps | 34.77 ps | yes |
| rise same delta delay | -65.91 ps | -65.92 ps | 0.01 ps | 3.30 ps | yes |
| rise opposite delta delay | 501.84 ps | 501.84 ps | -0.00 ps | 25.09 ps | yes |
| fall quiet delay | 572.34 ps | 572.34 ps | 0.00 ps | 28.62 ps | yes |
| fall quiet wire_delay | 45.78 ps | 45.78 ps | -0.00 ps | 2.29 ps | yes |
| fall quiet slew | 516.22 ps | 516.22 ps | -0.00 ps | 25.81 ps | yes |
| fall same delay | 509.87 ps | 509.87 ps | 0.00 ps | 25.49 ps | yes |
| fall same wire_delay | 13.75 ps | 13.74 ps | 0.01 ps | 2.00 ps | yes |
| fall same slew | 202.55 ps | 202.55 ps | 0.00 ps | 10.13 ps | yes |
| fall opposite delay | 970.87 ps | 970.87 ps | 0.00 ps | 48.54 ps | yes |
| fall opposite wire_delay | 45.76 ps | 45.76 ps | 0.00 ps | 2.29 ps | yes |
| fall opposite slew | 519.47 ps | 519.47 ps | -0.00 ps | 25.97 ps | yes |
| fall same delta delay | -62.47 ps | -62.47 ps | 0.00 ps | 3.12 ps | yes |
| fall opposite delta delay | 398.53 ps | 398.53 ps | 0.00 ps | 19.93 ps | yes |
| glitch_low peak | 484.35 mV | 484.35 mV | 0.00 mV | 15.00 mV | yes |
| glitch_low width | 325.69 ps | 325.69 ps | -0.00 ps | 16.28 ps | yes |
| glitch_high peak | -542.10 mV | -542.09 mV | -0.01 mV | 15.00 mV | yes |
| glitch_high width | 410.87 ps | 410.88 ps | -0.01 ps | 20.54 ps | yes |

Signs (full net): rise opposite delta > 0: yes, rise same delta < 0: yes, fall opposite delta > 0: yes, fall same delta < 0: yes, glitch_low peak > 0: yes, glitch_high peak < 0: yes

Quiet state: aggressor outputs held low.  Aggressors aligned at skew 0: each aggressor's driver-pin crossing on the quiet victim driver pin's.  Glitch against the receiver pin's input threshold (Liberty header): glitch_low +484.3 mV stays below 600 mV, glitch_high -542.1 mV stays below 600 mV.  Receiver pin crossing its threshold more than once (delay to the last): none.

## OpenSTA quiet wire delay against ngspice (full net)
Delay calculator dmp_ceff_two_pole (closest to ngspice on resistive flop-driven nets); coupling caps grounded at factor 1 (OpenSTA has no crosstalk analysis).  Gate 10% or 4 ps.

| figure | OpenSTA | ngspice | error | bound | ok |
|---|---|---|---|---|---|
| rise quiet wire delay | 45.05 ps | 46.16 ps | -1.11 ps | 4.62 ps | yes |
| fall quiet wire delay | 45.02 ps | 45.78 ps | -0.75 ps | 4.58 ps | yes |

## Worst-case aggressor alignment (full net)

Quiet state: aggressor outputs held low.  Skew: each aggressor's driver-pin 50% crossing minus the quiet victim driver pin's.  A point where the receiver pin crosses its threshold more than once, or before the victim driver pin leaves its rail, is a functional failure, not a delay.

- rise window [-1112, +481] ps: from the victim driver pin's departure from its rail (-430 ps) less the aggressor glitch's decay to 10% of its peak (682 ps), to the receiver pin's end of edge (+450 ps) plus the aggressor driver pin's lead (31 ps).
  - same: delay 243.1 ps, delta -442.8 ps (skew 0: -65.9) at (-484.0, -484.0, -459.0) ps, 16 runs (16 for both edges); functional failures: none.
  - opposite: delay 1214.7 ps, delta +528.8 ps (skew 0: +501.8) at (+191.0, +71.0, +71.0) ps, 16 runs (16 for both edges); functional failures: +81..+481 ps (receiver pin crosses its 0.60 V threshold 3 times).
- fall window [-1252, +364] ps: from the victim driver pin's departure from its rail (-338 ps) less the aggressor glitch's decay to 10% of its peak (973 ps), clipped at -1252 ps to keep the aggressor inputs in the edge's window, to the receiver pin's end of edge (+333 ps) plus the aggressor driver pin's lead (31 ps).
  - same: delay 206.1 ps, delta -366.2 ps (skew 0: -62.5) at (-397.4, -397.4, -362.1) ps, 16 runs (16 for both edges); functional failures: none.
  - opposite: delay 991.8 ps, delta +419.4 ps (skew 0: +398.5) at (+201.0, +81.0, +81.0) ps, 16 runs (16 for both edges); functional failures: +91..+364 ps (receiver pin crosses its 0.60 V threshold 3 times).
- glitch_low: peak +493.1 mV (skew 0: +484.3), width 311 ps at relative skews (+0.0, +0.0, +38.6) ps, 16 runs; below the 600 mV threshold.
- glitch_high: peak -555.5 mV (skew 0: -542.1), width 392 ps at relative skews (+0.0, +0.0, +45.2) ps, 16 runs; below the 600 mV threshold.

Model against net at the worst points:

| figure | model | reference | error | bound | ok |
|---|---|---|---|---|---|
| worst rise same delay at model skews | 243.14 ps | 243.14 ps | -0.00 ps | 12.16 ps | yes |
| worst rise same wire_delay at model skews | 11.94 ps | 11.93 ps | 0.00 ps | 2.00 ps | yes |
| worst rise same slew at model skews | 426.84 ps | 426.84 ps | -0.00 ps | 21.34 ps | yes |
| worst rise same delta delay at model skews | -442.78 ps | -442.77 ps | -0.00 ps | 22.14 ps | yes |
| worst rise same delta delay | -442.78 ps | -442.77 ps | -0.00 ps | 22.14 ps | yes |
| worst rise same skew | -483.98 ps | -483.97 ps | -0.01 ps | 2.00 ps | yes |
| worst rise opposite delay at model skews | 1214.66 ps | 1214.66 ps | -0.00 ps | 60.73 ps | yes |
| worst rise opposite wire_delay at model skews | 45.77 ps | 45.77 ps | 0.00 ps | 2.29 ps | yes |
| worst rise opposite slew at model skews | 1226.06 ps | 1226.06 ps | -0.00 ps | 61.30 ps | yes |
| worst rise opposite delta delay at model skews | 528.75 ps | 528.75 ps | -0.00 ps | 26.44 ps | yes |
| worst rise opposite delta delay | 528.75 ps | 528.75 ps | -0.00 ps | 26.44 ps | yes |
| worst rise opposite skew | 191.00 ps | 191.00 ps | 0.00 ps | 2.00 ps | yes |
| worst fall same delay at model skews | 206.08 ps | 206.10 ps | -0.01 ps | 10.30 ps | yes |
| worst fall same wire_delay at model skews | 5.02 ps | 5.02 ps | -0.01 ps | 2.00 ps | yes |
| worst fall same slew at model skews | 324.27 ps | 324.27 ps | -0.01 ps | 16.21 ps | yes |
| worst fall same delta delay at model skews | -366.26 ps | -366.24 ps | -0.01 ps | 18.31 ps | yes |
| worst fall same delta delay | -366.26 ps | -366.24 ps | -0.01 ps | 18.31 ps | yes |
| worst fall same skew | -362.15 ps | -362.14 ps | -0.00 ps | 2.00 ps | yes |
| worst fall opposite delay at model skews | 991.79 ps | 991.79 ps | -0.00 ps | 49.59 ps | yes |
| worst fall opposite wire_delay at model skews | 47.52 ps | 47.52 ps | -0.00 ps | 2.38 ps | yes |
| worst fall opposite slew at model skews | 937.63 ps | 937.63 ps | 0.00 ps | 46.88 ps | yes |
| worst fall opposite delta delay at model skews | 419.45 ps | 419.45 ps | -0.00 ps | 20.97 ps | yes |
| worst fall opposite delta delay | 419.45 ps | 419.45 ps | 0.00 ps | 20.97 ps | yes |
| worst fall opposite skew | 201.02 ps | 201.02 ps | -0.00 ps | 2.00 ps | yes |
| worst glitch_low peak at model skews | 493.08 mV | 493.08 mV | 0.01 mV | 15.00 mV | yes |
| worst glitch_low width at model skews | 311.25 ps | 311.25 ps | -0.01 ps | 15.56 ps | yes |
| worst glitch_low peak | 493.08 mV | 493.08 mV | 0.01 mV | 15.00 mV | yes |
| worst glitch_low skew | 38.58 ps | 38.57 ps | 0.01 ps | 2.00 ps | yes |
| worst glitch_high peak at model skews | -555.51 mV | -555.50 mV | -0.01 mV | 15.00 mV | yes |
| worst glitch_high width at model skews | 392.41 ps | 392.42 ps | -0.01 ps | 19.62 ps | yes |
| worst glitch_high peak | -555.51 mV | -555.50 mV | -0.01 mV | 15.00 mV | yes |
| worst glitch_high skew | 45.17 ps | 45.17 ps | 0.00 ps | 2.00 ps | yes |

## The kit's shipped timing tables against ngspice (full net)

Liberty NLDM cell_rise/cell_fall of each arc (timing sense from the Liberty), bilinear in the stimulus slew (SDC, 20-80%) and the net's total capacitance (ground + coupling grounded + receiver pin); ngspice: the victim's quiet CLK->Q at its driver pin, each aggressor's input -> driver pin with the victim still.  Error = (ngspice - table) / table; the cells' spice netlists have no layout parasitics (plain: median gate 25%).

| case | net | arc | cell | sense | slew ps | load fF | table ps | ngspice ps | error % |
|---|---|---|---|---|---:|---:|---:|---:|---:|
| q1_scd_m3_1000_3agg | victim | CLK rise -> Q rise (cell_rise, line 8729) | sg13g2_dfrbp_1 | rising_edge non_unate | 100.0 | 164.81 | 679.32 | 639.75 | -5.82 |
| q1_scd_m3_1000_3agg | victim | CLK rise -> Q fall (cell_fall, line 8755) | sg13g2_dfrbp_1 | rising_edge non_unate | 100.0 | 164.81 | 575.23 | 526.56 | -8.46 |
| q1_scd_m3_1000_3agg | agg1 | A rise -> X rise (cell_rise, line 8558) | sg13g2_buf_8 | positive_unate | 100.0 | 126.03 | 144.52 | 103.25 | -28.56 |
| q1_scd_m3_1000_3agg | agg1 | A fall -> X fall (cell_fall, line 8584) | sg13g2_buf_8 | positive_unate | 100.0 | 126.03 | 146.17 | 108.05 | -26.08 |
| q1_scd_m3_1000_3agg | agg2 | A fall -> Y rise (cell_rise, line 16756) | sg13g2_inv_4 | negative_unate | 100.0 | 59.51 | 92.61 | 83.42 | -9.92 |
| q1_scd_m3_1000_3agg | agg2 | A rise -> Y fall (cell_fall, line 16782) | sg13g2_inv_4 | negative_unate | 100.0 | 59.51 | 87.20 | 77.41 | -11.22 |
| q1_scd_m3_1000_3agg | agg3 | A rise -> X rise (cell_rise, line 8558) | sg13g2_buf_8 | positive_unate | 100.0 | 60.05 | 118.26 | 97.65 | -17.43 |
| q1_scd_m3_1000_3agg | agg3 | A fall -> X fall (cell_fall, line 8584) | sg13g2_buf_8 | positive_unate | 100.0 | 60.05 | 122.49 | 103.50 | -15.50 |

| arc kind | arcs | median error % | median abs % | worst % | worst case |
|---|---:|---:|---:|---:|---|
| sg13g2_buf_8 A->X fall | 2 | -20.79 | 20.79 | -26.08 | q1_scd_m3_1000_3agg |
| sg13g2_buf_8 A->X rise | 2 | -22.99 | 22.99 | -28.56 | q1_scd_m3_1000_3agg |
| sg13g2_dfrbp_1 CLK->Q fall | 1 | -8.46 | 8.46 | -8.46 | q1_scd_m3_1000_3agg |
| sg13g2_dfrbp_1 CLK->Q rise | 1 | -5.82 | 5.82 | -5.82 | q1_scd_m3_1000_3agg |
| sg13g2_inv_4 A->Y fall | 1 | -11.22 | 11.22 | -11.22 | q1_scd_m3_1000_3agg |
| sg13g2_inv_4 A->Y rise | 1 | -9.92 | 9.92 | -9.92 | q1_scd_m3_1000_3agg |
| all | 8 | -13.36 | 13.36 | -28.56 | q1_scd_m3_1000_3agg |

Median |error| over 8 arcs: 13.36% (gate: at most 25%, plain netlists; met).

## Crosstalk in timing: OpenSTA with the kit's SDF against the whole path

The SDF (q1_scd_m3_1000_3agg.sdf beside this report) adds the reduced model's worst-case crosstalk to OpenSTA's own delays: INCREMENT IOPATH on the victim driver's CLK -> Q (the change at its driver pin) and INCREMENT INTERCONNECT on the wire (the change of the wire delay), (min::max) = (worst same-direction :: worst opposite-direction delta); OpenSTA ignores the typ slot.  ngspice: the independent simulation's whole-path runs (full net, receiving cell live, its Q loaded by the SDC's output load), quiet and at the model's worst skews.  Arrivals from the launching clock edge; OpenSTA's quiet rows are without the SDF.  Gate 10% (the specification's, over whole timed paths).

| path | OpenSTA | ngspice | error | bound | ok |
|---|---|---|---|---|---|
| u_vrcv/SCD rise quiet max arrival | 700.39 ps | 685.89 ps | 14.49 ps | 68.59 ps | yes |
| u_vrcv/SCD rise quiet min arrival | 699.16 ps | 685.89 ps | 13.26 ps | 68.59 ps | yes |
| u_vrcv/SCD rise min arrival | 256.38 ps | 243.09 ps | 13.29 ps | 24.31 ps | yes |
| u_vrcv/SCD rise max arrival | 1229.14 ps | 1214.65 ps | 14.49 ps | 121.46 ps | yes |
| u_vrcv/SCD fall quiet max arrival | 593.69 ps | 572.28 ps | 21.42 ps | 57.23 ps | yes |
| u_vrcv/SCD fall quiet min arrival | 592.73 ps | 572.28 ps | 20.46 ps | 57.23 ps | yes |
| u_vrcv/SCD fall min arrival | 226.48 ps | 206.09 ps | 20.38 ps | 20.61 ps | yes |
| u_vrcv/SCD fall max arrival | 1013.14 ps | 991.73 ps | 21.41 ps | 99.17 ps | yes |

Each SDF entry as OpenSTA annotates it (arc delay with the SDF minus without) against the same share of the stage delta in the ngspice runs:

| entry | OpenSTA | ngspice | error | bound | ok |
|---|---|---|---|---|---|
| SDF IOPATH rise min | -408.55 ps | -408.62 ps | 0.07 ps | 4.09 ps | yes |
| SDF IOPATH rise max | 529.15 ps | 529.15 ps | -0.00 ps | 5.29 ps | yes |
| SDF IOPATH fall min | -325.49 ps | -325.54 ps | 0.05 ps | 3.26 ps | yes |
| SDF IOPATH fall max | 417.70 ps | 417.71 ps | -0.00 ps | 4.18 ps | yes |
| SDF INTERCONNECT rise min | -34.22 ps | -34.18 ps | -0.04 ps | 0.50 ps | yes |
| SDF INTERCONNECT rise max | -0.39 ps | -0.40 ps | 0.00 ps | 0.50 ps | yes |
| SDF INTERCONNECT fall min | -40.76 ps | -40.64 ps | -0.12 ps | 0.50 ps | yes |
| SDF INTERCONNECT fall max | 1.74 ps | 1.75 ps | -0.00 ps | 0.50 ps | yes |
| SDF ABSOLUTE IOPATH rise min | 639.75 ps | 639.73 ps | 0.02 ps | 6.40 ps | yes |
| SDF ABSOLUTE IOPATH rise max | 639.75 ps | 639.73 ps | 0.02 ps | 6.40 ps | yes |
| SDF ABSOLUTE INTERCONNECT rise min | 46.16 ps | 46.16 ps | -0.00 ps | 0.50 ps | yes |
| SDF ABSOLUTE INTERCONNECT rise max | 46.16 ps | 46.16 ps | -0.00 ps | 0.50 ps | yes |
| SDF ABSOLUTE IOPATH fall min | 526.56 ps | 526.50 ps | 0.06 ps | 5.27 ps | yes |
| SDF ABSOLUTE IOPATH fall max | 526.56 ps | 526.50 ps | 0.06 ps | 5.27 ps | yes |
| SDF ABSOLUTE INTERCONNECT fall min | 45.78 ps | 45.78 ps | 0.00 ps | 0.50 ps | yes |
| SDF ABSOLUTE INTERCONNECT fall max | 45.78 ps | 45.78 ps | 0.00 ps | 0.50 ps | yes |

OpenSTA with the kit's quiet delays in place of its own (q1_scd_m3_1000_3agg_quiet.sdf, the ABSOLUTE variant: the model's quiet CLK -> Q, wire and receiving-cell delays) and the crosstalk SDF on top: what is left when OpenSTA's own delay calculation (the shipped Liberty) is taken out.  Gate 0.5% or 1 ps.

| path | OpenSTA | ngspice | error | bound | ok |
|---|---|---|---|---|---|
| u_vrcv/SCD rise quiet max arrival | 685.91 ps | 685.89 ps | 0.02 ps | 3.43 ps | yes |
| u_vrcv/SCD rise quiet min arrival | 685.91 ps | 685.89 ps | 0.02 ps | 3.43 ps | yes |
| u_vrcv/SCD rise min arrival | 243.13 ps | 243.09 ps | 0.04 ps | 1.22 ps | yes |
| u_vrcv/SCD rise max arrival | 1214.66 ps | 1214.65 ps | 0.01 ps | 6.07 ps | yes |
| u_vrcv/SCD fall quiet max arrival | 572.34 ps | 572.28 ps | 0.06 ps | 2.86 ps | yes |
| u_vrcv/SCD fall quiet min arrival | 572.34 ps | 572.28 ps | 0.06 ps | 2.86 ps | yes |
| u_vrcv/SCD fall min arrival | 206.08 ps | 206.09 ps | -0.01 ps | 1.03 ps | yes |
| u_vrcv/SCD fall max arrival | 991.79 ps | 991.73 ps | 0.06 ps | 4.96 ps | yes |

Slack at the receiver pin (OpenSTA; the check's own time as in the quiet path, the SDF moves the arrival only):

| check | edge | quiet | with crosstalk | change |
|---|---|---|---|---|
| hold | fall | 855.09 ps | 488.84 ps | -366.26 ps |
| hold | rise | 1004.17 ps | 561.39 ps | -442.78 ps |
| setup | fall | 9083.91 ps | 8664.46 ps | -419.45 ps |
| setup | rise | 8963.07 ps | 8434.32 ps | -528.75 ps |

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

Pictures, written beside this report by the main job (README: only the default case's are committed): q1_scd_m3_1000_3agg_bode.png (Z(s), full net and model), q1_scd_m3_1000_3agg_waveforms.png (receiver pins, full net against model), q1_scd_m3_1000_3agg_path.png (the whole timed path, OpenSTA's arrivals marked).

Wall time 262 s.
