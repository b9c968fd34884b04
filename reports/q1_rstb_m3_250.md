# q1_rstb_m3_250: crosstalk, full net against reduced model

Victim: u_vdrv:Q (sg13g2_dfrbp_1) -> u_vrcv:RESET_B; wire R 210.2 ohm, total C 63.6 fF of which coupling 43.2 fF (68%).
Aggressors: agg1 sg13g2_buf_8/X -> sg13g2_sdfbbp_1/SCD (50%), agg2 sg13g2_inv_4/Y -> sg13g2_dllrq_1/GATE_N (18%).
Reduced model: PRIMA, q = 2 blocks, n = 12 states, s0 = 3e+09 rad/s.

## Playback (ngspice 45, tt, transistor-level cells), model against full net
Gates: times 5% or 2 ps, glitch peak 15 mV.

| figure | model | reference | error | bound | ok |
|---|---|---|---|---|---|
| rise quiet delay | 403.04 ps | 403.04 ps | -0.00 ps | 20.15 ps | yes |
| rise quiet wire_delay | 7.84 ps | 7.84 ps | 0.00 ps | 2.00 ps | yes |
| rise quiet slew | 285.45 ps | 285.45 ps | -0.00 ps | 14.27 ps | yes |
| rise same delay | 372.48 ps | 372.48 ps | -0.00 ps | 18.62 ps | yes |
| rise same wire_delay | 2.40 ps | 2.40 ps | 0.00 ps | 2.00 ps | yes |
| rise same slew | 113.91 ps | 113.91 ps | -0.00 ps | 5.70 ps | yes |
| rise opposite delay | 637.45 ps | 637.45 ps | -0.00 ps | 31.87 ps | yes |
| rise opposite wire_delay | 7.81 ps | 7.81 ps | -0.00 ps | 2.00 ps | yes |
| rise opposite slew | 285.16 ps | 285.16 ps | 0.00 ps | 14.26 ps | yes |
| rise same delta delay | -30.56 ps | -30.56 ps | 0.00 ps | 2.00 ps | yes |
| rise opposite delta delay | 234.41 ps | 234.41 ps | -0.00 ps | 11.72 ps | yes |
| fall quiet delay | 346.79 ps | 346.79 ps | 0.00 ps | 17.34 ps | yes |
| fall quiet wire_delay | 7.61 ps | 7.61 ps | 0.00 ps | 2.00 ps | yes |
| fall quiet slew | 212.25 ps | 212.25 ps | 0.00 ps | 10.61 ps | yes |
| fall same delay | 317.82 ps | 317.82 ps | -0.00 ps | 15.89 ps | yes |
| fall same wire_delay | 2.48 ps | 2.48 ps | -0.00 ps | 2.00 ps | yes |
| fall same slew | 89.08 ps | 89.09 ps | -0.00 ps | 4.45 ps | yes |
| fall opposite delay | 532.95 ps | 532.95 ps | -0.00 ps | 26.65 ps | yes |
| fall opposite wire_delay | 7.63 ps | 7.63 ps | 0.00 ps | 2.00 ps | yes |
| fall opposite slew | 213.29 ps | 213.28 ps | 0.00 ps | 10.66 ps | yes |
| fall same delta delay | -28.97 ps | -28.97 ps | -0.00 ps | 2.00 ps | yes |
| fall opposite delta delay | 186.16 ps | 186.16 ps | -0.00 ps | 9.31 ps | yes |
| glitch_low peak | 513.68 mV | 513.68 mV | -0.00 mV | 15.00 mV | yes |
| glitch_low width | 140.39 ps | 140.39 ps | -0.00 ps | 7.02 ps | yes |
| glitch_high peak | -595.48 mV | -595.47 mV | -0.00 mV | 15.00 mV | yes |
| glitch_high width | 175.72 ps | 175.72 ps | -0.00 ps | 8.79 ps | yes |

Signs (full net): rise opposite delta > 0: yes, rise same delta < 0: yes, fall opposite delta > 0: yes, fall same delta < 0: yes, glitch_low peak > 0: yes, glitch_high peak < 0: yes

Quiet state: aggressor outputs held low.  Aggressors aligned at skew 0: each aggressor's driver-pin crossing on the quiet victim driver pin's.  Glitch against the receiver pin's input threshold (Liberty header): glitch_low +513.7 mV stays below 600 mV, glitch_high -595.5 mV stays below 600 mV.  Receiver pin crossing its threshold more than once (delay to the last): none.

## OpenSTA quiet wire delay against ngspice (full net)
Delay calculator dmp_ceff_two_pole (closest to ngspice on resistive flop-driven nets); coupling caps grounded at factor 1 (OpenSTA has no crosstalk analysis).  Gate 10% or 4 ps.

| figure | OpenSTA | ngspice | error | bound | ok |
|---|---|---|---|---|---|
| rise quiet wire delay | 8.02 ps | 7.84 ps | 0.18 ps | 4.00 ps | yes |
| fall quiet wire delay | 7.78 ps | 7.61 ps | 0.17 ps | 4.00 ps | yes |

## Worst-case aggressor alignment (full net)

Quiet state: aggressor outputs held low.  Skew: each aggressor's driver-pin 50% crossing minus the quiet victim driver pin's.  A point where the receiver pin crosses its threshold more than once, or before the victim driver pin leaves its rail, is a functional failure, not a delay.

- rise window [-463, +198] ps: from the victim driver pin's departure from its rail (-185 ps) less the aggressor glitch's decay to 10% of its peak (278 ps), to the receiver pin's end of edge (+172 ps) plus the aggressor driver pin's lead (26 ps).
  - same: delay 210.8 ps, delta -192.3 ps (skew 0: -30.6) at (-205.9, -205.9) ps, 14 runs (16 for both edges); functional failures: -218..-207 ps (aggressors alone drive the receiver pin across 0.60 V).
  - opposite: delay 657.4 ps, delta +254.3 ps (skew 0: +234.4) at (+103.0, +33.0) ps, 16 runs (16 for both edges); functional failures: +41..+198 ps (receiver pin crosses its 0.60 V threshold 3 times).
- fall window [-551, +150] ps: from the victim driver pin's departure from its rail (-149 ps) less the aggressor glitch's decay to 10% of its peak (402 ps), to the receiver pin's end of edge (+124 ps) plus the aggressor driver pin's lead (26 ps).
  - same: delay 189.9 ps, delta -156.9 ps (skew 0: -29.0) at (-167.3, -167.3) ps, 15 runs (16 for both edges); functional failures: -198..-168 ps (aggressors alone drive the receiver pin across 0.60 V).
  - opposite: delay 538.8 ps, delta +192.0 ps (skew 0: +186.2) at (+37.5, +37.5) ps, 15 runs (16 for both edges); functional failures: +39..+150 ps (receiver pin crosses its 0.60 V threshold 3 times).
- glitch_low: peak +514.4 mV (skew 0: +513.7), width 141 ps at relative skews (+0.0, +4.3) ps, 11 runs; below the 600 mV threshold.
- glitch_high: peak -596.6 mV (skew 0: -595.5), width 176 ps at relative skews (+0.0, +4.5) ps, 11 runs; below the 600 mV threshold.

Model against net at the worst points:

| figure | model | reference | error | bound | ok |
|---|---|---|---|---|---|
| worst rise same delay at model skews | 210.77 ps | 210.77 ps | 0.00 ps | 10.54 ps | yes |
| worst rise same wire_delay at model skews | 0.94 ps | 0.94 ps | -0.00 ps | 2.00 ps | yes |
| worst rise same slew at model skews | 140.34 ps | 140.34 ps | -0.00 ps | 7.02 ps | yes |
| worst rise same delta delay at model skews | -192.26 ps | -192.26 ps | 0.00 ps | 9.61 ps | yes |
| worst rise same delta delay | -192.26 ps | -192.26 ps | 0.00 ps | 9.61 ps | yes |
| worst rise same skew | -205.95 ps | -205.95 ps | -0.00 ps | 2.00 ps | yes |
| worst rise opposite delay at model skews | 657.37 ps | 657.37 ps | -0.00 ps | 32.87 ps | yes |
| worst rise opposite wire_delay at model skews | 7.64 ps | 7.64 ps | 0.00 ps | 2.00 ps | yes |
| worst rise opposite slew at model skews | 541.00 ps | 541.00 ps | -0.00 ps | 27.05 ps | yes |
| worst rise opposite delta delay at model skews | 254.34 ps | 254.34 ps | -0.00 ps | 12.72 ps | yes |
| worst rise opposite delta delay | 254.34 ps | 254.34 ps | -0.00 ps | 12.72 ps | yes |
| worst rise opposite skew | 103.00 ps | 103.00 ps | 0.00 ps | 2.00 ps | yes |
| worst fall same delay at model skews | 189.93 ps | 189.93 ps | -0.00 ps | 9.50 ps | yes |
| worst fall same wire_delay at model skews | 0.84 ps | 0.84 ps | -0.00 ps | 2.00 ps | yes |
| worst fall same slew at model skews | 105.70 ps | 105.70 ps | 0.00 ps | 5.29 ps | yes |
| worst fall same delta delay at model skews | -156.86 ps | -156.86 ps | -0.00 ps | 7.84 ps | yes |
| worst fall same delta delay | -156.86 ps | -156.86 ps | -0.00 ps | 7.84 ps | yes |
| worst fall same skew | -167.27 ps | -167.27 ps | 0.00 ps | 2.00 ps | yes |
| worst fall opposite delay at model skews | 538.77 ps | 538.77 ps | -0.00 ps | 26.94 ps | yes |
| worst fall opposite wire_delay at model skews | 7.63 ps | 7.63 ps | 0.00 ps | 2.00 ps | yes |
| worst fall opposite slew at model skews | 216.03 ps | 216.03 ps | -0.00 ps | 10.80 ps | yes |
| worst fall opposite delta delay at model skews | 191.98 ps | 191.98 ps | -0.00 ps | 9.60 ps | yes |
| worst fall opposite delta delay | 191.98 ps | 191.98 ps | -0.00 ps | 9.60 ps | yes |
| worst fall opposite skew | 37.47 ps | 37.47 ps | 0.00 ps | 2.00 ps | yes |
| worst glitch_low peak at model skews | 514.44 mV | 514.44 mV | 0.00 mV | 15.00 mV | yes |
| worst glitch_low width at model skews | 140.73 ps | 140.73 ps | -0.00 ps | 7.04 ps | yes |
| worst glitch_low peak | 514.44 mV | 514.44 mV | 0.00 mV | 15.00 mV | yes |
| worst glitch_low skew | 4.33 ps | 4.33 ps | -0.00 ps | 2.00 ps | yes |
| worst glitch_high peak at model skews | -596.64 mV | -596.64 mV | -0.00 mV | 15.00 mV | yes |
| worst glitch_high width at model skews | 175.68 ps | 175.68 ps | -0.00 ps | 8.78 ps | yes |
| worst glitch_high peak | -596.64 mV | -596.64 mV | -0.00 mV | 15.00 mV | yes |
| worst glitch_high skew | 4.54 ps | 4.53 ps | 0.00 ps | 2.00 ps | yes |

## The kit's shipped timing tables against ngspice (full net)

Liberty NLDM cell_rise/cell_fall of each arc (timing sense from the Liberty), bilinear in the stimulus slew (SDC, 20-80%) and the net's total capacitance (ground + coupling grounded + receiver pin); ngspice: the victim's quiet CLK->Q at its driver pin, each aggressor's input -> driver pin with the victim still.  Error = (ngspice - table) / table; the cells' spice netlists have no layout parasitics (plain: median gate 25%).

| case | net | arc | cell | sense | slew ps | load fF | table ps | ngspice ps | error % |
|---|---|---|---|---|---:|---:|---:|---:|---:|
| q1_rstb_m3_250 | victim | CLK rise -> Q rise (cell_rise, line 8729) | sg13g2_dfrbp_1 | rising_edge non_unate | 100.0 | 68.74 | 413.18 | 395.20 | -4.35 |
| q1_rstb_m3_250 | victim | CLK rise -> Q fall (cell_fall, line 8755) | sg13g2_dfrbp_1 | rising_edge non_unate | 100.0 | 68.74 | 363.01 | 339.18 | -6.56 |
| q1_rstb_m3_250 | agg1 | A rise -> X rise (cell_rise, line 8558) | sg13g2_buf_8 | positive_unate | 100.0 | 56.40 | 116.81 | 94.86 | -18.79 |
| q1_rstb_m3_250 | agg1 | A fall -> X fall (cell_fall, line 8584) | sg13g2_buf_8 | positive_unate | 100.0 | 56.40 | 121.18 | 101.47 | -16.26 |
| q1_rstb_m3_250 | agg2 | A fall -> Y rise (cell_rise, line 16756) | sg13g2_inv_4 | negative_unate | 100.0 | 32.72 | 64.58 | 68.21 | +5.63 |
| q1_rstb_m3_250 | agg2 | A rise -> Y fall (cell_fall, line 16782) | sg13g2_inv_4 | negative_unate | 100.0 | 32.72 | 62.08 | 64.14 | +3.31 |

| arc kind | arcs | median error % | median abs % | worst % | worst case |
|---|---:|---:|---:|---:|---|
| sg13g2_buf_8 A->X fall | 1 | -16.26 | 16.26 | -16.26 | q1_rstb_m3_250 |
| sg13g2_buf_8 A->X rise | 1 | -18.79 | 18.79 | -18.79 | q1_rstb_m3_250 |
| sg13g2_dfrbp_1 CLK->Q fall | 1 | -6.56 | 6.56 | -6.56 | q1_rstb_m3_250 |
| sg13g2_dfrbp_1 CLK->Q rise | 1 | -4.35 | 4.35 | -4.35 | q1_rstb_m3_250 |
| sg13g2_inv_4 A->Y fall | 1 | +3.31 | 3.31 | +3.31 | q1_rstb_m3_250 |
| sg13g2_inv_4 A->Y rise | 1 | +5.63 | 5.63 | +5.63 | q1_rstb_m3_250 |
| all | 6 | -5.46 | 6.10 | -18.79 | q1_rstb_m3_250 |

Median |error| over 6 arcs: 6.10% (gate: at most 25%, plain netlists; met).

## Crosstalk in timing: OpenSTA with the kit's SDF against the whole path

The SDF (q1_rstb_m3_250.sdf beside this report) adds the reduced model's worst-case crosstalk to OpenSTA's own delays: INCREMENT IOPATH on the victim driver's CLK -> Q (the change at its driver pin) and INCREMENT INTERCONNECT on the wire (the change of the wire delay), (min::max) = (worst same-direction :: worst opposite-direction delta); OpenSTA ignores the typ slot.  ngspice: the independent simulation's whole-path runs (full net, receiving cell live, its Q loaded by the SDC's output load), quiet and at the model's worst skews.  Arrivals from the launching clock edge; OpenSTA's quiet rows are without the SDF.  Gate 10% (the specification's, over whole timed paths).

| path | OpenSTA | ngspice | error | bound | ok |
|---|---|---|---|---|---|
| u_vrcv/RESET_B rise quiet max arrival | 420.44 ps | 403.01 ps | 17.43 ps | 40.30 ps | yes |
| u_vrcv/RESET_B rise quiet min arrival | 414.82 ps | 403.01 ps | 11.81 ps | 40.30 ps | yes |
| u_vrcv/RESET_B rise min arrival | 222.56 ps | 210.68 ps | 11.88 ps | 21.07 ps | yes |
| u_vrcv/RESET_B rise max arrival | 674.78 ps | 657.35 ps | 17.44 ps | 65.73 ps | yes |
| u_vrcv/RESET_B fall quiet max arrival | 366.30 ps | 346.73 ps | 19.57 ps | 34.67 ps | yes |
| u_vrcv/RESET_B fall quiet min arrival | 365.05 ps | 346.73 ps | 18.33 ps | 34.67 ps | yes |
| u_vrcv/RESET_B fall min arrival | 208.19 ps | 189.73 ps | 18.47 ps | 18.97 ps | yes |
| u_vrcv/RESET_B fall max arrival | 558.28 ps | 538.72 ps | 19.56 ps | 53.87 ps | yes |

Each SDF entry as OpenSTA annotates it (arc delay with the SDF minus without) against the same share of the stage delta in the ngspice runs:

| entry | OpenSTA | ngspice | error | bound | ok |
|---|---|---|---|---|---|
| SDF IOPATH rise min | -185.36 ps | -185.45 ps | 0.08 ps | 1.85 ps | yes |
| SDF IOPATH rise max | 254.54 ps | 254.53 ps | 0.01 ps | 2.55 ps | yes |
| SDF IOPATH fall min | -150.09 ps | -150.26 ps | 0.17 ps | 1.50 ps | yes |
| SDF IOPATH fall max | 191.96 ps | 191.97 ps | -0.01 ps | 1.92 ps | yes |
| SDF INTERCONNECT rise min | -6.90 ps | -6.89 ps | -0.02 ps | 0.50 ps | yes |
| SDF INTERCONNECT rise max | -0.20 ps | -0.20 ps | -0.00 ps | 0.50 ps | yes |
| SDF INTERCONNECT fall min | -6.76 ps | -6.73 ps | -0.03 ps | 0.50 ps | yes |
| SDF INTERCONNECT fall max | 0.02 ps | 0.02 ps | -0.00 ps | 0.50 ps | yes |
| SDF ABSOLUTE IOPATH rise min | 395.20 ps | 395.18 ps | 0.02 ps | 3.95 ps | yes |
| SDF ABSOLUTE IOPATH rise max | 395.20 ps | 395.18 ps | 0.02 ps | 3.95 ps | yes |
| SDF ABSOLUTE INTERCONNECT rise min | 7.84 ps | 7.84 ps | 0.00 ps | 0.50 ps | yes |
| SDF ABSOLUTE INTERCONNECT rise max | 7.84 ps | 7.84 ps | 0.00 ps | 0.50 ps | yes |
| SDF ABSOLUTE IOPATH fall min | 339.18 ps | 339.12 ps | 0.07 ps | 3.39 ps | yes |
| SDF ABSOLUTE IOPATH fall max | 339.18 ps | 339.12 ps | 0.07 ps | 3.39 ps | yes |
| SDF ABSOLUTE INTERCONNECT fall min | 7.61 ps | 7.61 ps | -0.00 ps | 0.50 ps | yes |
| SDF ABSOLUTE INTERCONNECT fall max | 7.61 ps | 7.61 ps | -0.00 ps | 0.50 ps | yes |

OpenSTA with the kit's quiet delays in place of its own (q1_rstb_m3_250_quiet.sdf, the ABSOLUTE variant: the model's quiet CLK -> Q, wire and receiving-cell delays) and the crosstalk SDF on top: what is left when OpenSTA's own delay calculation (the shipped Liberty) is taken out.  Gate 0.5% or 1 ps.

| path | OpenSTA | ngspice | error | bound | ok |
|---|---|---|---|---|---|
| u_vrcv/RESET_B rise quiet max arrival | 403.04 ps | 403.01 ps | 0.02 ps | 2.02 ps | yes |
| u_vrcv/RESET_B rise quiet min arrival | 403.04 ps | 403.01 ps | 0.02 ps | 2.02 ps | yes |
| u_vrcv/RESET_B rise min arrival | 210.77 ps | 210.68 ps | 0.09 ps | 1.05 ps | yes |
| u_vrcv/RESET_B rise max arrival | 657.37 ps | 657.35 ps | 0.03 ps | 3.29 ps | yes |
| u_vrcv/RESET_B fall quiet max arrival | 346.79 ps | 346.73 ps | 0.06 ps | 1.73 ps | yes |
| u_vrcv/RESET_B fall quiet min arrival | 346.79 ps | 346.73 ps | 0.06 ps | 1.73 ps | yes |
| u_vrcv/RESET_B fall min arrival | 189.93 ps | 189.73 ps | 0.20 ps | 1.00 ps | yes |
| u_vrcv/RESET_B fall max arrival | 538.77 ps | 538.72 ps | 0.05 ps | 2.69 ps | yes |

Slack at the receiver pin (OpenSTA; the check's own time as in the quiet path, the SDF moves the arrival only):

| check | edge | quiet | with crosstalk | change |
|---|---|---|---|---|
| recovery | rise | 9390.38 ps | 9136.04 ps | -254.34 ps |
| removal | rise | 584.22 ps | 391.96 ps | -192.26 ps |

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

Pictures, written beside this report by the main job (README: only the default case's are committed): q1_rstb_m3_250_bode.png (Z(s), full net and model), q1_rstb_m3_250_waveforms.png (receiver pins, full net against model), q1_rstb_m3_250_path.png (the whole timed path, OpenSTA's arrivals marked).

Wall time 271 s.
