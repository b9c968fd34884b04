# q2_scd_tm2_2500_rlc: crosstalk, full net against reduced model

Victim: u_vdrv:Q (sg13g2_dfrbp_2) -> u_vrcv:SCD; wire R 60.3 ohm, total C 360.4 fF of which coupling 131.9 fF (37%).
Aggressors: agg1 sg13g2_buf_8/X -> sg13g2_slgcp_1/GATE (18%), agg2 sg13g2_inv_4/Y -> sg13g2_dfrbp_1/RESET_B (18%).
Reduced model: PRIMA, q = 6 blocks, n = 36 states, s0 = 3e+10 rad/s, J-form (RLC).

## Playback (ngspice 45, tt, transistor-level cells), model against full net
Gates: times 5% or 2 ps, glitch peak 15 mV.

| figure | model | reference | error | bound | ok |
|---|---|---|---|---|---|
| rise quiet delay | 760.29 ps | 760.29 ps | 0.00 ps | 38.01 ps | yes |
| rise quiet wire_delay | 10.79 ps | 10.81 ps | -0.01 ps | 2.00 ps | yes |
| rise quiet slew | 742.11 ps | 742.10 ps | 0.01 ps | 37.11 ps | yes |
| rise same delay | 671.78 ps | 671.88 ps | -0.10 ps | 33.59 ps | yes |
| rise same wire_delay | 0.31 ps | 0.14 ps | 0.18 ps | 2.00 ps | yes |
| rise same slew | 376.42 ps | 376.34 ps | 0.08 ps | 18.82 ps | yes |
| rise opposite delay | 1126.86 ps | 1126.92 ps | -0.06 ps | 56.35 ps | yes |
| rise opposite wire_delay | -3.26 ps | -3.01 ps | -0.25 ps | 2.00 ps | yes |
| rise opposite slew | 1119.52 ps | 1119.49 ps | 0.03 ps | 55.97 ps | yes |
| rise same delta delay | -88.51 ps | -88.41 ps | -0.11 ps | 4.42 ps | yes |
| rise opposite delta delay | 366.56 ps | 366.62 ps | -0.06 ps | 18.33 ps | yes |
| fall quiet delay | 629.25 ps | 629.25 ps | -0.00 ps | 31.46 ps | yes |
| fall quiet wire_delay | 12.70 ps | 12.69 ps | 0.01 ps | 2.00 ps | yes |
| fall quiet slew | 550.65 ps | 550.66 ps | -0.01 ps | 27.53 ps | yes |
| fall same delay | 557.84 ps | 557.84 ps | 0.00 ps | 27.89 ps | yes |
| fall same wire_delay | 5.26 ps | 5.47 ps | -0.21 ps | 2.00 ps | yes |
| fall same slew | 304.76 ps | 304.84 ps | -0.08 ps | 15.24 ps | yes |
| fall opposite delay | 887.91 ps | 887.87 ps | 0.05 ps | 44.39 ps | yes |
| fall opposite wire_delay | -16.36 ps | -16.44 ps | 0.08 ps | 2.00 ps | yes |
| fall opposite slew | 844.96 ps | 844.90 ps | 0.06 ps | 42.24 ps | yes |
| fall same delta delay | -71.41 ps | -71.41 ps | 0.00 ps | 3.57 ps | yes |
| fall opposite delta delay | 258.67 ps | 258.62 ps | 0.05 ps | 12.93 ps | yes |
| glitch_low peak | 204.12 mV | 204.04 mV | 0.08 mV | 15.00 mV | yes |
| glitch_low width | 374.02 ps | 374.01 ps | 0.01 ps | 18.70 ps | yes |
| glitch_high peak | -284.32 mV | -285.09 mV | 0.77 mV | 15.00 mV | yes |
| glitch_high width | 448.59 ps | 447.21 ps | 1.38 ps | 22.36 ps | yes |

Signs (full net): rise opposite delta > 0: yes, rise same delta < 0: yes, fall opposite delta > 0: yes, fall same delta < 0: yes, glitch_low peak > 0: yes, glitch_high peak < 0: yes

Quiet state: aggressor outputs held low.  Aggressors aligned at skew 0: each aggressor's driver-pin crossing on the quiet victim driver pin's.  Glitch against the receiver pin's input threshold (Liberty header): glitch_low +204.0 mV stays below 600 mV, glitch_high -285.1 mV stays below 600 mV.  Receiver pin crossing its threshold more than once (delay to the last): none.

## OpenSTA quiet wire delay against ngspice (full net)
Delay calculator dmp_ceff_two_pole (closest to ngspice on resistive flop-driven nets); coupling caps grounded at factor 1 (OpenSTA has no crosstalk analysis).  Gate 10% or 4 ps.

| figure | OpenSTA | ngspice | error | bound | ok |
|---|---|---|---|---|---|
| rise quiet wire delay | 11.00 ps | 10.81 ps | 0.19 ps | 4.00 ps | yes |
| fall quiet wire delay | 10.99 ps | 12.69 ps | -1.70 ps | 4.00 ps | yes |

## Inductance (RLC net)

*INDUC: each run's partial self-inductance (Grover 1946; return current at infinity), no mutual inductance (SPEF has none).  OpenSTA drops *INDUC: it times the net with each inductor shorted (flow.sta_spef).  omega = 1 / (fastest 20-80% slew at the net's driver pin).  Ringing: the receiver pin past its rails while its net switches and the others are still.

| net | run | L' (nH/mm) | R' (ohm/mm) | C' (fF/mm) | Z0 (ohm) | flight (ps) | slew (ps) | omega L'/R' | overshoot full / model (mV) | undershoot full / model (mV) |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| victim | 2530 um | 1.417 | 2.75 | 142.5 | 100 | 35.9 | 552 | 0.93 | 5.4 / 5.4 | 4.0 / 4.0 |
| agg1 | 2570 um | 1.420 | 2.75 | 116.6 | 110 | 33.1 | 132 | 3.90 | 15.9 / 15.8 | 14.8 / 14.7 |
| agg2 | 2507 um | 1.415 | 2.75 | 115.9 | 110 | 32.1 | 218 | 2.36 | 6.4 / 6.3 | 4.9 / 4.8 |

## Worst-case aggressor alignment (full net)

Quiet state: aggressor outputs held low.  Skew: each aggressor's driver-pin 50% crossing minus the quiet victim driver pin's.  A point where the receiver pin crosses its threshold more than once, or before the victim driver pin leaves its rail, is a functional failure, not a delay.

- rise window [-1225, +563] ps: from the victim driver pin's departure from its rail (-497 ps) less the aggressor glitch's decay to 10% of its peak (728 ps), to the receiver pin's end of edge (+438 ps) plus the aggressor driver pin's lead (125 ps).
  - same: delay 446.0 ps, delta -314.3 ps (skew 0: -88.4) at (-472.8, -472.8) ps, 15 runs (16 for both edges); functional failures: none.
  - opposite: delay 1148.4 ps, delta +388.1 ps (skew 0: +366.6) at (+120.2, +120.2) ps, 16 runs (16 for both edges); functional failures: +122..+205 ps (receiver pin crosses its 0.60 V threshold 3 times; receiver pin crosses its 0.60 V threshold 5 times).
- fall window [-1208, +440] ps: from the victim driver pin's departure from its rail (-400 ps) less the aggressor glitch's decay to 10% of its peak (994 ps), clipped at -1208 ps to keep the aggressor inputs in the edge's window, to the receiver pin's end of edge (+315 ps) plus the aggressor driver pin's lead (125 ps).
  - same: delay 363.7 ps, delta -265.6 ps (skew 0: -71.4) at (-436.8, -436.8) ps, 16 runs (16 for both edges); functional failures: -441 ps (receiver pin crosses its 0.60 V threshold 5 times).
  - opposite: delay 906.0 ps, delta +276.8 ps (skew 0: +258.6) at (-191.6, -191.6) ps, 14 runs (16 for both edges); functional failures: +111 ps (receiver pin crosses its 0.60 V threshold 3 times).
- glitch_low: peak +206.7 mV (skew 0: +204.0), width 410 ps at relative skews (+0.0, -29.0) ps, 11 runs; below the 600 mV threshold.
- glitch_high: peak -289.2 mV (skew 0: -285.1), width 466 ps at relative skews (+0.0, -59.7) ps, 13 runs; below the 600 mV threshold.

Model against net at the worst points:

| figure | model | reference | error | bound | ok |
|---|---|---|---|---|---|
| worst rise same delay at model skews | 446.11 ps | 446.08 ps | 0.03 ps | 22.30 ps | yes |
| worst rise same wire_delay at model skews | -12.40 ps | -12.30 ps | -0.10 ps | 2.00 ps | yes |
| worst rise same slew at model skews | 552.64 ps | 552.70 ps | -0.06 ps | 27.63 ps | yes |
| worst rise same delta delay at model skews | -314.19 ps | -314.21 ps | 0.03 ps | 15.71 ps | yes |
| worst rise same delta delay | -314.19 ps | -314.28 ps | 0.09 ps | 15.71 ps | yes |
| worst rise same skew | -472.18 ps | -472.76 ps | 0.58 ps | 2.00 ps | yes |
| worst rise opposite delay at model skews | 1148.45 ps | 1148.36 ps | 0.09 ps | 57.42 ps | yes |
| worst rise opposite wire_delay at model skews | 26.34 ps | 26.28 ps | 0.06 ps | 2.00 ps | yes |
| worst rise opposite slew at model skews | 1142.30 ps | 1142.29 ps | 0.00 ps | 57.11 ps | yes |
| worst rise opposite delta delay at model skews | 388.16 ps | 388.07 ps | 0.09 ps | 19.40 ps | yes |
| worst rise opposite delta delay | 388.16 ps | 388.09 ps | 0.07 ps | 19.40 ps | yes |
| worst rise opposite skew | 120.13 ps | 120.18 ps | -0.05 ps | 2.00 ps | yes |
| worst fall same delay at model skews | 363.90 ps | 364.10 ps | -0.19 ps | 18.20 ps | yes |
| worst fall same wire_delay at model skews | -9.98 ps | -9.84 ps | -0.14 ps | 2.00 ps | yes |
| worst fall same slew at model skews | 451.55 ps | 451.82 ps | -0.27 ps | 22.59 ps | yes |
| worst fall same delta delay at model skews | -265.34 ps | -265.15 ps | -0.19 ps | 13.26 ps | yes |
| worst fall same delta delay | -265.34 ps | -265.57 ps | 0.23 ps | 13.28 ps | yes |
| worst fall same skew | -432.83 ps | -436.79 ps | 3.96 ps | 2.00 ps | **NO** |
| worst fall opposite delay at model skews | 906.16 ps | 906.03 ps | 0.13 ps | 45.30 ps | yes |
| worst fall opposite wire_delay at model skews | 17.20 ps | 16.96 ps | 0.24 ps | 2.00 ps | yes |
| worst fall opposite slew at model skews | 596.12 ps | 596.20 ps | -0.08 ps | 29.81 ps | yes |
| worst fall opposite delta delay at model skews | 276.92 ps | 276.78 ps | 0.14 ps | 13.84 ps | yes |
| worst fall opposite delta delay | 276.92 ps | 276.76 ps | 0.15 ps | 13.84 ps | yes |
| worst fall opposite skew | -190.66 ps | -191.63 ps | 0.97 ps | 2.00 ps | yes |
| worst glitch_low peak at model skews | 206.78 mV | 206.66 mV | 0.13 mV | 15.00 mV | yes |
| worst glitch_low width at model skews | 409.63 ps | 409.91 ps | -0.27 ps | 20.50 ps | yes |
| worst glitch_low peak | 206.78 mV | 206.68 mV | 0.10 mV | 15.00 mV | yes |
| worst glitch_low skew | -28.53 ps | -28.99 ps | 0.46 ps | 2.00 ps | yes |
| worst glitch_high peak at model skews | -288.93 mV | -289.10 mV | 0.16 mV | 15.00 mV | yes |
| worst glitch_high width at model skews | 466.69 ps | 466.45 ps | 0.24 ps | 23.32 ps | yes |
| worst glitch_high peak | -288.93 mV | -289.20 mV | 0.27 mV | 15.00 mV | yes |
| worst glitch_high skew | -61.14 ps | -59.69 ps | -1.45 ps | 2.00 ps | yes |

## The kit's shipped timing tables against ngspice (full net)

Liberty NLDM cell_rise/cell_fall of each arc (timing sense from the Liberty), bilinear in the stimulus slew (SDC, 20-80%) and the net's total capacitance (ground + coupling grounded + receiver pin); ngspice: the victim's quiet CLK->Q at its driver pin, each aggressor's input -> driver pin with the victim still.  Error = (ngspice - table) / table; the cells' spice netlists have no layout parasitics (plain: median gate 25%).

| case | net | arc | cell | sense | slew ps | load fF | table ps | ngspice ps | error % |
|---|---|---|---|---|---:|---:|---:|---:|---:|
| q2_scd_tm2_2500_rlc | victim | CLK rise -> Q rise (cell_rise, line 9449) | sg13g2_dfrbp_2 | rising_edge non_unate | 100.0 | 362.39 | 774.99 | 749.49 | -3.29 |
| q2_scd_tm2_2500_rlc | victim | CLK rise -> Q fall (cell_fall, line 9475) | sg13g2_dfrbp_2 | rising_edge non_unate | 100.0 | 362.39 | 651.14 | 616.55 | -5.31 |
| q2_scd_tm2_2500_rlc | agg1 | A rise -> X rise (cell_rise, line 8558) | sg13g2_buf_8 | positive_unate | 100.0 | 301.65 | 208.95 | 173.82 | -16.81 |
| q2_scd_tm2_2500_rlc | agg1 | A fall -> X fall (cell_fall, line 8584) | sg13g2_buf_8 | positive_unate | 100.0 | 301.65 | 200.94 | 164.87 | -17.95 |
| q2_scd_tm2_2500_rlc | agg2 | A fall -> Y rise (cell_rise, line 16756) | sg13g2_inv_4 | negative_unate | 100.0 | 295.82 | 271.23 | 241.83 | -10.84 |
| q2_scd_tm2_2500_rlc | agg2 | A rise -> Y fall (cell_fall, line 16782) | sg13g2_inv_4 | negative_unate | 100.0 | 295.82 | 236.99 | 195.13 | -17.66 |

| arc kind | arcs | median error % | median abs % | worst % | worst case |
|---|---:|---:|---:|---:|---|
| sg13g2_buf_8 A->X fall | 1 | -17.95 | 17.95 | -17.95 | q2_scd_tm2_2500_rlc |
| sg13g2_buf_8 A->X rise | 1 | -16.81 | 16.81 | -16.81 | q2_scd_tm2_2500_rlc |
| sg13g2_dfrbp_2 CLK->Q fall | 1 | -5.31 | 5.31 | -5.31 | q2_scd_tm2_2500_rlc |
| sg13g2_dfrbp_2 CLK->Q rise | 1 | -3.29 | 3.29 | -3.29 | q2_scd_tm2_2500_rlc |
| sg13g2_inv_4 A->Y fall | 1 | -17.66 | 17.66 | -17.66 | q2_scd_tm2_2500_rlc |
| sg13g2_inv_4 A->Y rise | 1 | -10.84 | 10.84 | -10.84 | q2_scd_tm2_2500_rlc |
| all | 6 | -13.83 | 13.83 | -17.95 | q2_scd_tm2_2500_rlc |

Median |error| over 6 arcs: 13.83% (gate: at most 25%, plain netlists; met).

## Crosstalk in timing: OpenSTA with the kit's SDF against the whole path

The SDF (q2_scd_tm2_2500_rlc.sdf beside this report) adds the reduced model's worst-case crosstalk to OpenSTA's own delays: INCREMENT IOPATH on the victim driver's CLK -> Q (the change at its driver pin) and INCREMENT INTERCONNECT on the wire (the change of the wire delay), (min::max) = (worst same-direction :: worst opposite-direction delta); OpenSTA ignores the typ slot.  ngspice: the independent simulation's whole-path runs (full net, receiving cell live, its Q loaded by the SDC's output load), quiet and at the model's worst skews.  Arrivals from the launching clock edge; OpenSTA's quiet rows are without the SDF.  Gate 10% (the specification's, over whole timed paths).

| path | OpenSTA | ngspice | error | bound | ok |
|---|---|---|---|---|---|
| u_vrcv/SCD rise quiet max arrival | 778.43 ps | 760.31 ps | 18.12 ps | 76.03 ps | yes |
| u_vrcv/SCD rise quiet min arrival | 777.85 ps | 760.31 ps | 17.54 ps | 76.03 ps | yes |
| u_vrcv/SCD rise min arrival | 463.66 ps | 446.10 ps | 17.57 ps | 44.61 ps | yes |
| u_vrcv/SCD rise max arrival | 1166.58 ps | 1148.36 ps | 18.22 ps | 114.84 ps | yes |
| u_vrcv/SCD fall quiet max arrival | 653.76 ps | 629.26 ps | 24.50 ps | 62.93 ps | yes |
| u_vrcv/SCD fall quiet min arrival | 653.31 ps | 629.26 ps | 24.05 ps | 62.93 ps | yes |
| u_vrcv/SCD fall min arrival | 387.97 ps | 364.11 ps | 23.86 ps | 36.41 ps | yes |
| u_vrcv/SCD fall max arrival | 930.68 ps | 906.05 ps | 24.63 ps | 90.60 ps | yes |

Each SDF entry as OpenSTA annotates it (arc delay with the SDF minus without) against the same share of the stage delta in the ngspice runs:

| entry | OpenSTA | ngspice | error | bound | ok |
|---|---|---|---|---|---|
| SDF IOPATH rise min | -290.99 ps | -291.11 ps | 0.11 ps | 2.91 ps | yes |
| SDF IOPATH rise max | 372.61 ps | 372.59 ps | 0.02 ps | 3.73 ps | yes |
| SDF IOPATH fall min | -242.66 ps | -242.62 ps | -0.04 ps | 2.43 ps | yes |
| SDF IOPATH fall max | 272.42 ps | 272.52 ps | -0.10 ps | 2.73 ps | yes |
| SDF INTERCONNECT rise min | -23.19 ps | -23.11 ps | -0.08 ps | 0.50 ps | yes |
| SDF INTERCONNECT rise max | 15.55 ps | 15.47 ps | 0.08 ps | 0.50 ps | yes |
| SDF INTERCONNECT fall min | -22.68 ps | -22.53 ps | -0.15 ps | 0.50 ps | yes |
| SDF INTERCONNECT fall max | 4.50 ps | 4.26 ps | 0.24 ps | 0.50 ps | yes |
| SDF ABSOLUTE IOPATH rise min | 749.50 ps | 749.50 ps | 0.00 ps | 7.50 ps | yes |
| SDF ABSOLUTE IOPATH rise max | 749.50 ps | 749.50 ps | 0.00 ps | 7.50 ps | yes |
| SDF ABSOLUTE INTERCONNECT rise min | 10.79 ps | 10.81 ps | -0.01 ps | 0.50 ps | yes |
| SDF ABSOLUTE INTERCONNECT rise max | 10.79 ps | 10.81 ps | -0.01 ps | 0.50 ps | yes |
| SDF ABSOLUTE IOPATH fall min | 616.54 ps | 616.57 ps | -0.03 ps | 6.17 ps | yes |
| SDF ABSOLUTE IOPATH fall max | 616.54 ps | 616.57 ps | -0.03 ps | 6.17 ps | yes |
| SDF ABSOLUTE INTERCONNECT fall min | 12.70 ps | 12.69 ps | 0.01 ps | 0.50 ps | yes |
| SDF ABSOLUTE INTERCONNECT fall max | 12.70 ps | 12.69 ps | 0.01 ps | 0.50 ps | yes |

OpenSTA with the kit's quiet delays in place of its own (q2_scd_tm2_2500_rlc_quiet.sdf, the ABSOLUTE variant: the model's quiet CLK -> Q, wire and receiving-cell delays) and the crosstalk SDF on top: what is left when OpenSTA's own delay calculation (the shipped Liberty) is taken out.  Gate 0.5% or 1 ps.

| path | OpenSTA | ngspice | error | bound | ok |
|---|---|---|---|---|---|
| u_vrcv/SCD rise quiet max arrival | 760.29 ps | 760.31 ps | -0.01 ps | 3.80 ps | yes |
| u_vrcv/SCD rise quiet min arrival | 760.29 ps | 760.31 ps | -0.01 ps | 3.80 ps | yes |
| u_vrcv/SCD rise min arrival | 446.11 ps | 446.10 ps | 0.01 ps | 2.23 ps | yes |
| u_vrcv/SCD rise max arrival | 1148.45 ps | 1148.36 ps | 0.09 ps | 5.74 ps | yes |
| u_vrcv/SCD fall quiet max arrival | 629.25 ps | 629.26 ps | -0.02 ps | 3.15 ps | yes |
| u_vrcv/SCD fall quiet min arrival | 629.25 ps | 629.26 ps | -0.02 ps | 3.15 ps | yes |
| u_vrcv/SCD fall min arrival | 363.90 ps | 364.11 ps | -0.21 ps | 1.82 ps | yes |
| u_vrcv/SCD fall max arrival | 906.16 ps | 906.05 ps | 0.12 ps | 4.53 ps | yes |

Slack at the receiver pin (OpenSTA; the check's own time as in the quiet path, the SDF moves the arrival only):

| check | edge | quiet | with crosstalk | change |
|---|---|---|---|---|
| hold | fall | 924.96 ps | 659.61 ps | -265.34 ps |
| hold | rise | 1095.95 ps | 781.76 ps | -314.18 ps |
| setup | fall | 9014.56 ps | 8737.64 ps | -276.92 ps |
| setup | rise | 8871.58 ps | 8483.43 ps | -388.16 ps |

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

Pictures, written beside this report by the main job (README: only the default case's are committed): q2_scd_tm2_2500_rlc_bode.png (Z(s), full net and model), q2_scd_tm2_2500_rlc_waveforms.png (receiver pins, full net against model), q2_scd_tm2_2500_rlc_path.png (the whole timed path, OpenSTA's arrivals marked).

Wall time 335 s.
