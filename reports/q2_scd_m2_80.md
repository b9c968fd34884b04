# q2_scd_m2_80: crosstalk, full net against reduced model

Victim: u_vdrv:Q (sg13g2_dfrbp_2) -> u_vrcv:SCD; wire R 179.2 ohm, total C 33.4 fF of which coupling 23.4 fF (70%).
Aggressors: agg1 sg13g2_inv_4/Y -> sg13g2_dllrq_1/GATE_N (40%), agg2 sg13g2_buf_8/X -> sg13g2_dfrbp_1/RESET_B (31%).
Reduced model: PRIMA, q = 2 blocks, n = 12 states, s0 = 3e+09 rad/s.

## Playback (ngspice 45, tt, transistor-level cells), model against full net
Gates: times 5% or 2 ps, glitch peak 15 mV.

| figure | model | reference | error | bound | ok |
|---|---|---|---|---|---|
| rise quiet delay | 310.71 ps | 310.71 ps | 0.00 ps | 15.54 ps | yes |
| rise quiet wire_delay | 3.33 ps | 3.33 ps | -0.00 ps | 2.00 ps | yes |
| rise quiet slew | 83.46 ps | 83.46 ps | -0.00 ps | 4.17 ps | yes |
| rise same delay | 291.18 ps | 291.18 ps | -0.00 ps | 14.56 ps | yes |
| rise same wire_delay | 1.37 ps | 1.37 ps | -0.00 ps | 2.00 ps | yes |
| rise same slew | 36.94 ps | 36.94 ps | -0.00 ps | 2.00 ps | yes |
| rise opposite delay | 374.93 ps | 374.93 ps | 0.00 ps | 18.75 ps | yes |
| rise opposite wire_delay | 3.43 ps | 3.43 ps | 0.00 ps | 2.00 ps | yes |
| rise opposite slew | 85.52 ps | 85.52 ps | 0.00 ps | 4.28 ps | yes |
| rise same delta delay | -19.52 ps | -19.52 ps | -0.00 ps | 2.00 ps | yes |
| rise opposite delta delay | 64.22 ps | 64.22 ps | 0.00 ps | 3.21 ps | yes |
| fall quiet delay | 270.18 ps | 270.18 ps | -0.00 ps | 13.51 ps | yes |
| fall quiet wire_delay | 3.30 ps | 3.30 ps | -0.00 ps | 2.00 ps | yes |
| fall quiet slew | 65.60 ps | 65.60 ps | 0.00 ps | 3.28 ps | yes |
| fall same delay | 252.53 ps | 252.53 ps | -0.00 ps | 12.63 ps | yes |
| fall same wire_delay | 1.31 ps | 1.31 ps | -0.00 ps | 2.00 ps | yes |
| fall same slew | 31.10 ps | 31.10 ps | -0.00 ps | 2.00 ps | yes |
| fall opposite delay | 319.57 ps | 319.57 ps | -0.00 ps | 15.98 ps | yes |
| fall opposite wire_delay | 3.73 ps | 3.73 ps | 0.00 ps | 2.00 ps | yes |
| fall opposite slew | 112.47 ps | 112.47 ps | -0.00 ps | 5.62 ps | yes |
| fall same delta delay | -17.65 ps | -17.65 ps | -0.00 ps | 2.00 ps | yes |
| fall opposite delta delay | 49.39 ps | 49.39 ps | -0.00 ps | 2.47 ps | yes |
| glitch_low peak | 284.76 mV | 284.76 mV | -0.00 mV | 15.00 mV | yes |
| glitch_low width | 57.32 ps | 57.32 ps | -0.00 ps | 2.87 ps | yes |
| glitch_high peak | -409.83 mV | -409.83 mV | 0.00 mV | 15.00 mV | yes |
| glitch_high width | 65.95 ps | 65.95 ps | 0.00 ps | 3.30 ps | yes |

Signs (full net): rise opposite delta > 0: yes, rise same delta < 0: yes, fall opposite delta > 0: yes, fall same delta < 0: yes, glitch_low peak > 0: yes, glitch_high peak < 0: yes

Quiet state: aggressor outputs held low.  Aggressors aligned at skew 0: each aggressor's driver-pin crossing on the quiet victim driver pin's.  Glitch against the receiver pin's input threshold (Liberty header): glitch_low +284.8 mV stays below 600 mV, glitch_high -409.8 mV stays below 600 mV.  Receiver pin crossing its threshold more than once (delay to the last): none.

## OpenSTA quiet wire delay against ngspice (full net)
Delay calculator dmp_ceff_two_pole (closest to ngspice on resistive flop-driven nets); coupling caps grounded at factor 1 (OpenSTA has no crosstalk analysis).  Gate 10% or 4 ps.

| figure | OpenSTA | ngspice | error | bound | ok |
|---|---|---|---|---|---|
| rise quiet wire delay | 3.37 ps | 3.33 ps | 0.04 ps | 4.00 ps | yes |
| fall quiet wire delay | 3.36 ps | 3.30 ps | 0.06 ps | 4.00 ps | yes |

## Worst-case aggressor alignment (full net)

Quiet state: aggressor outputs held low.  Skew: each aggressor's driver-pin 50% crossing minus the quiet victim driver pin's.  A point where the receiver pin crosses its threshold more than once, or before the victim driver pin leaves its rail, is a functional failure, not a delay.

- rise window [-155, +76] ps: from the victim driver pin's departure from its rail (-63 ps) less the aggressor glitch's decay to 10% of its peak (92 ps), to the receiver pin's end of edge (+51 ps) plus the aggressor driver pin's lead (25 ps).
  - same: delay 250.5 ps, delta -60.2 ps (skew 0: -19.5) at (-80.7, -80.7) ps, 14 runs (14 for both edges); functional failures: none.
  - opposite: delay 380.9 ps, delta +70.2 ps (skew 0: +64.2) at (+24.2, +24.2) ps, 13 runs (15 for both edges); functional failures: +26..+30 ps (receiver pin crosses its 0.60 V threshold 3 times).
- fall window [-174, +63] ps: from the victim driver pin's departure from its rail (-53 ps) less the aggressor glitch's decay to 10% of its peak (121 ps), to the receiver pin's end of edge (+39 ps) plus the aggressor driver pin's lead (25 ps).
  - same: delay 213.7 ps, delta -56.5 ps (skew 0: -17.6) at (-74.2, -74.2) ps, 11 runs (14 for both edges); functional failures: none.
  - opposite: delay 320.3 ps, delta +50.1 ps (skew 0: +49.4) at (+12.1, +12.1) ps, 14 runs (15 for both edges); functional failures: +24 ps (receiver pin crosses its 0.60 V threshold 3 times).
- glitch_low: peak +288.2 mV (skew 0: +284.8), width 55 ps at relative skews (+0.0, +6.8) ps, 10 runs; below the 600 mV threshold.
- glitch_high: peak -414.5 mV (skew 0: -409.8), width 64 ps at relative skews (+0.0, +4.8) ps, 11 runs; below the 600 mV threshold.

Model against net at the worst points:

| figure | model | reference | error | bound | ok |
|---|---|---|---|---|---|
| worst rise same delay at model skews | 250.47 ps | 250.47 ps | -0.00 ps | 12.52 ps | yes |
| worst rise same wire_delay at model skews | 0.73 ps | 0.73 ps | -0.00 ps | 2.00 ps | yes |
| worst rise same slew at model skews | 79.67 ps | 79.67 ps | -0.00 ps | 3.98 ps | yes |
| worst rise same delta delay at model skews | -60.23 ps | -60.23 ps | -0.00 ps | 3.01 ps | yes |
| worst rise same delta delay | -60.23 ps | -60.23 ps | -0.00 ps | 3.01 ps | yes |
| worst rise same skew | -80.70 ps | -80.70 ps | -0.00 ps | 2.00 ps | yes |
| worst rise opposite delay at model skews | 380.90 ps | 380.90 ps | -0.00 ps | 19.04 ps | yes |
| worst rise opposite wire_delay at model skews | 3.66 ps | 3.66 ps | 0.00 ps | 2.00 ps | yes |
| worst rise opposite slew at model skews | 155.97 ps | 155.97 ps | -0.00 ps | 7.80 ps | yes |
| worst rise opposite delta delay at model skews | 70.19 ps | 70.19 ps | -0.00 ps | 3.51 ps | yes |
| worst rise opposite delta delay | 70.19 ps | 70.19 ps | -0.00 ps | 3.51 ps | yes |
| worst rise opposite skew | 24.22 ps | 24.22 ps | -0.00 ps | 2.00 ps | yes |
| worst fall same delay at model skews | 213.71 ps | 213.71 ps | 0.00 ps | 10.69 ps | yes |
| worst fall same wire_delay at model skews | 0.37 ps | 0.37 ps | 0.00 ps | 2.00 ps | yes |
| worst fall same slew at model skews | 72.22 ps | 72.22 ps | 0.00 ps | 3.61 ps | yes |
| worst fall same delta delay at model skews | -56.46 ps | -56.46 ps | 0.00 ps | 2.82 ps | yes |
| worst fall same delta delay | -56.46 ps | -56.46 ps | 0.00 ps | 2.82 ps | yes |
| worst fall same skew | -74.15 ps | -74.15 ps | 0.00 ps | 2.00 ps | yes |
| worst fall opposite delay at model skews | 320.31 ps | 320.31 ps | -0.00 ps | 16.02 ps | yes |
| worst fall opposite wire_delay at model skews | 4.35 ps | 4.35 ps | 0.00 ps | 2.00 ps | yes |
| worst fall opposite slew at model skews | 118.17 ps | 118.17 ps | -0.00 ps | 5.91 ps | yes |
| worst fall opposite delta delay at model skews | 50.13 ps | 50.13 ps | -0.00 ps | 2.51 ps | yes |
| worst fall opposite delta delay | 50.13 ps | 50.13 ps | -0.00 ps | 2.51 ps | yes |
| worst fall opposite skew | 12.10 ps | 12.10 ps | -0.00 ps | 2.00 ps | yes |
| worst glitch_low peak at model skews | 288.21 mV | 288.21 mV | -0.00 mV | 15.00 mV | yes |
| worst glitch_low width at model skews | 55.35 ps | 55.35 ps | 0.00 ps | 2.77 ps | yes |
| worst glitch_low peak | 288.21 mV | 288.21 mV | -0.00 mV | 15.00 mV | yes |
| worst glitch_low skew | 6.79 ps | 6.79 ps | -0.00 ps | 2.00 ps | yes |
| worst glitch_high peak at model skews | -414.55 mV | -414.55 mV | 0.00 mV | 15.00 mV | yes |
| worst glitch_high width at model skews | 64.35 ps | 64.35 ps | -0.00 ps | 3.22 ps | yes |
| worst glitch_high peak | -414.55 mV | -414.55 mV | 0.00 mV | 15.00 mV | yes |
| worst glitch_high skew | 4.80 ps | 4.80 ps | 0.00 ps | 2.00 ps | yes |

## The kit's shipped timing tables against ngspice (full net)

Liberty NLDM cell_rise/cell_fall of each arc (timing sense from the Liberty), bilinear in the stimulus slew (SDC, 20-80%) and the net's total capacitance (ground + coupling grounded + receiver pin); ngspice: the victim's quiet CLK->Q at its driver pin, each aggressor's input -> driver pin with the victim still.  Error = (ngspice - table) / table; the cells' spice netlists have no layout parasitics (plain: median gate 25%).

| case | net | arc | cell | sense | slew ps | load fF | table ps | ngspice ps | error % |
|---|---|---|---|---|---:|---:|---:|---:|---:|
| q2_scd_m2_80 | victim | CLK rise -> Q rise (cell_rise, line 9449) | sg13g2_dfrbp_2 | rising_edge non_unate | 100.0 | 35.34 | 323.11 | 307.38 | -4.87 |
| q2_scd_m2_80 | victim | CLK rise -> Q fall (cell_fall, line 9475) | sg13g2_dfrbp_2 | rising_edge non_unate | 100.0 | 35.34 | 287.47 | 266.88 | -7.16 |
| q2_scd_m2_80 | agg1 | A fall -> Y rise (cell_rise, line 16756) | sg13g2_inv_4 | negative_unate | 100.0 | 28.38 | 60.03 | 63.91 | +6.46 |
| q2_scd_m2_80 | agg1 | A rise -> Y fall (cell_fall, line 16782) | sg13g2_inv_4 | negative_unate | 100.0 | 28.38 | 58.01 | 60.22 | +3.81 |
| q2_scd_m2_80 | agg2 | A rise -> X rise (cell_rise, line 8558) | sg13g2_buf_8 | positive_unate | 100.0 | 23.19 | 103.59 | 88.19 | -14.87 |
| q2_scd_m2_80 | agg2 | A fall -> X fall (cell_fall, line 8584) | sg13g2_buf_8 | positive_unate | 100.0 | 23.19 | 109.25 | 95.16 | -12.90 |

| arc kind | arcs | median error % | median abs % | worst % | worst case |
|---|---:|---:|---:|---:|---|
| sg13g2_buf_8 A->X fall | 1 | -12.90 | 12.90 | -12.90 | q2_scd_m2_80 |
| sg13g2_buf_8 A->X rise | 1 | -14.87 | 14.87 | -14.87 | q2_scd_m2_80 |
| sg13g2_dfrbp_2 CLK->Q fall | 1 | -7.16 | 7.16 | -7.16 | q2_scd_m2_80 |
| sg13g2_dfrbp_2 CLK->Q rise | 1 | -4.87 | 4.87 | -4.87 | q2_scd_m2_80 |
| sg13g2_inv_4 A->Y fall | 1 | +3.81 | 3.81 | +3.81 | q2_scd_m2_80 |
| sg13g2_inv_4 A->Y rise | 1 | +6.46 | 6.46 | +6.46 | q2_scd_m2_80 |
| all | 6 | -6.02 | 6.81 | -14.87 | q2_scd_m2_80 |

Median |error| over 6 arcs: 6.81% (gate: at most 25%, plain netlists; met).

## Crosstalk in timing: OpenSTA with the kit's SDF against the whole path

The SDF (q2_scd_m2_80.sdf beside this report) adds the reduced model's worst-case crosstalk to OpenSTA's own delays: INCREMENT IOPATH on the victim driver's CLK -> Q (the change at its driver pin) and INCREMENT INTERCONNECT on the wire (the change of the wire delay), (min::max) = (worst same-direction :: worst opposite-direction delta); OpenSTA ignores the typ slot.  ngspice: the independent simulation's whole-path runs (full net, receiving cell live, its Q loaded by the SDC's output load), quiet and at the model's worst skews.  Arrivals from the launching clock edge; OpenSTA's quiet rows are without the SDF.  Gate 10% (the specification's, over whole timed paths).

| path | OpenSTA | ngspice | error | bound | ok |
|---|---|---|---|---|---|
| u_vrcv/SCD rise quiet max arrival | 325.36 ps | 310.68 ps | 14.68 ps | 31.07 ps | yes |
| u_vrcv/SCD rise quiet min arrival | 324.84 ps | 310.68 ps | 14.16 ps | 31.07 ps | yes |
| u_vrcv/SCD rise min arrival | 264.60 ps | 250.45 ps | 14.15 ps | 25.05 ps | yes |
| u_vrcv/SCD rise max arrival | 395.55 ps | 380.84 ps | 14.71 ps | 38.08 ps | yes |
| u_vrcv/SCD fall quiet max arrival | 289.25 ps | 270.11 ps | 19.14 ps | 27.01 ps | yes |
| u_vrcv/SCD fall quiet min arrival | 288.77 ps | 270.11 ps | 18.66 ps | 27.01 ps | yes |
| u_vrcv/SCD fall min arrival | 232.31 ps | 213.60 ps | 18.71 ps | 21.36 ps | yes |
| u_vrcv/SCD fall max arrival | 339.38 ps | 320.25 ps | 19.13 ps | 32.03 ps | yes |

Each SDF entry as OpenSTA annotates it (arc delay with the SDF minus without) against the same share of the stage delta in the ngspice runs:

| entry | OpenSTA | ngspice | error | bound | ok |
|---|---|---|---|---|---|
| SDF IOPATH rise min | -57.63 ps | -57.59 ps | -0.05 ps | 0.58 ps | yes |
| SDF IOPATH rise max | 69.86 ps | 69.84 ps | 0.02 ps | 0.70 ps | yes |
| SDF IOPATH fall min | -53.53 ps | -53.55 ps | 0.02 ps | 0.54 ps | yes |
| SDF IOPATH fall max | 49.08 ps | 49.08 ps | -0.00 ps | 0.50 ps | yes |
| SDF INTERCONNECT rise min | -2.60 ps | -2.64 ps | 0.04 ps | 0.50 ps | yes |
| SDF INTERCONNECT rise max | 0.33 ps | 0.31 ps | 0.01 ps | 0.50 ps | yes |
| SDF INTERCONNECT fall min | -2.93 ps | -2.96 ps | 0.03 ps | 0.50 ps | yes |
| SDF INTERCONNECT fall max | 1.05 ps | 1.06 ps | -0.01 ps | 0.50 ps | yes |
| SDF ABSOLUTE IOPATH rise min | 307.38 ps | 307.34 ps | 0.04 ps | 3.07 ps | yes |
| SDF ABSOLUTE IOPATH rise max | 307.38 ps | 307.34 ps | 0.04 ps | 3.07 ps | yes |
| SDF ABSOLUTE INTERCONNECT rise min | 3.33 ps | 3.35 ps | -0.01 ps | 0.50 ps | yes |
| SDF ABSOLUTE INTERCONNECT rise max | 3.33 ps | 3.35 ps | -0.01 ps | 0.50 ps | yes |
| SDF ABSOLUTE IOPATH fall min | 266.88 ps | 266.81 ps | 0.07 ps | 2.67 ps | yes |
| SDF ABSOLUTE IOPATH fall max | 266.88 ps | 266.81 ps | 0.07 ps | 2.67 ps | yes |
| SDF ABSOLUTE INTERCONNECT fall min | 3.30 ps | 3.30 ps | -0.00 ps | 0.50 ps | yes |
| SDF ABSOLUTE INTERCONNECT fall max | 3.30 ps | 3.30 ps | -0.00 ps | 0.50 ps | yes |

OpenSTA with the kit's quiet delays in place of its own (q2_scd_m2_80_quiet.sdf, the ABSOLUTE variant: the model's quiet CLK -> Q, wire and receiving-cell delays) and the crosstalk SDF on top: what is left when OpenSTA's own delay calculation (the shipped Liberty) is taken out.  Gate 0.5% or 1 ps.

| path | OpenSTA | ngspice | error | bound | ok |
|---|---|---|---|---|---|
| u_vrcv/SCD rise quiet max arrival | 310.71 ps | 310.68 ps | 0.03 ps | 1.55 ps | yes |
| u_vrcv/SCD rise quiet min arrival | 310.71 ps | 310.68 ps | 0.03 ps | 1.55 ps | yes |
| u_vrcv/SCD rise min arrival | 250.48 ps | 250.45 ps | 0.02 ps | 1.25 ps | yes |
| u_vrcv/SCD rise max arrival | 380.90 ps | 380.84 ps | 0.06 ps | 1.90 ps | yes |
| u_vrcv/SCD fall quiet max arrival | 270.17 ps | 270.11 ps | 0.07 ps | 1.35 ps | yes |
| u_vrcv/SCD fall quiet min arrival | 270.17 ps | 270.11 ps | 0.07 ps | 1.35 ps | yes |
| u_vrcv/SCD fall min arrival | 213.71 ps | 213.60 ps | 0.11 ps | 1.07 ps | yes |
| u_vrcv/SCD fall max arrival | 320.31 ps | 320.25 ps | 0.06 ps | 1.60 ps | yes |

Slack at the receiver pin (OpenSTA; the check's own time as in the quiet path, the SDF moves the arrival only):

| check | edge | quiet | with crosstalk | change |
|---|---|---|---|---|
| hold | fall | 419.29 ps | 362.83 ps | -56.46 ps |
| hold | rise | 455.49 ps | 395.25 ps | -60.23 ps |
| setup | fall | 9521.47 ps | 9471.33 ps | -50.13 ps |
| setup | rise | 9516.37 ps | 9446.18 ps | -70.19 ps |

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

Pictures, written beside this report by the main job (README: only the default case's are committed): q2_scd_m2_80_bode.png (Z(s), full net and model), q2_scd_m2_80_waveforms.png (receiver pins, full net against model), q2_scd_m2_80_path.png (the whole timed path, OpenSTA's arrivals marked).

Wall time 292 s.
