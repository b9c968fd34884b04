# q2_rstb_m3_200_low: crosstalk, full net against reduced model

Victim: u_vdrv:Q (sg13g2_dfrbp_2) -> u_vrcv:RESET_B; wire R 180.5 ohm, total C 17.1 fF of which coupling 1.3 fF (8%).
Aggressors: agg1 sg13g2_buf_8/X -> sg13g2_slgcp_1/GATE (4%), agg2 sg13g2_inv_4/Y -> sg13g2_dfrbp_1/CLK (4%).
Reduced model: PRIMA, q = 2 blocks, n = 12 states, s0 = 3e+09 rad/s.

## Playback (ngspice 45, tt, transistor-level cells), model against full net
Gates: times 5% or 2 ps, glitch peak 15 mV.

| figure | model | reference | error | bound | ok |
|---|---|---|---|---|---|
| rise quiet delay | 292.10 ps | 292.10 ps | 0.00 ps | 14.60 ps | yes |
| rise quiet wire_delay | 2.27 ps | 2.27 ps | 0.00 ps | 2.00 ps | yes |
| rise quiet slew | 55.27 ps | 55.27 ps | -0.00 ps | 2.76 ps | yes |
| rise same delay | 289.97 ps | 289.97 ps | -0.00 ps | 14.50 ps | yes |
| rise same wire_delay | 2.01 ps | 2.01 ps | 0.00 ps | 2.00 ps | yes |
| rise same slew | 51.25 ps | 51.25 ps | 0.00 ps | 2.56 ps | yes |
| rise opposite delay | 294.76 ps | 294.76 ps | 0.00 ps | 14.74 ps | yes |
| rise opposite wire_delay | 2.62 ps | 2.62 ps | -0.00 ps | 2.00 ps | yes |
| rise opposite slew | 59.12 ps | 59.12 ps | -0.00 ps | 2.96 ps | yes |
| rise same delta delay | -2.13 ps | -2.13 ps | -0.00 ps | 2.00 ps | yes |
| rise opposite delta delay | 2.66 ps | 2.66 ps | -0.00 ps | 2.00 ps | yes |
| fall quiet delay | 255.28 ps | 255.28 ps | -0.00 ps | 12.76 ps | yes |
| fall quiet wire_delay | 2.26 ps | 2.26 ps | 0.00 ps | 2.00 ps | yes |
| fall quiet slew | 44.68 ps | 44.68 ps | -0.00 ps | 2.23 ps | yes |
| fall same delay | 253.44 ps | 253.44 ps | 0.00 ps | 12.67 ps | yes |
| fall same wire_delay | 2.05 ps | 2.05 ps | -0.00 ps | 2.00 ps | yes |
| fall same slew | 41.50 ps | 41.50 ps | 0.00 ps | 2.08 ps | yes |
| fall opposite delay | 257.38 ps | 257.38 ps | 0.00 ps | 12.87 ps | yes |
| fall opposite wire_delay | 2.51 ps | 2.51 ps | -0.00 ps | 2.00 ps | yes |
| fall opposite slew | 47.48 ps | 47.48 ps | -0.00 ps | 2.37 ps | yes |
| fall same delta delay | -1.84 ps | -1.84 ps | 0.00 ps | 2.00 ps | yes |
| fall opposite delta delay | 2.10 ps | 2.10 ps | 0.00 ps | 2.00 ps | yes |
| glitch_low peak | 22.22 mV | 22.22 mV | -0.00 mV | 15.00 mV | yes |
| glitch_low width | 35.54 ps | 35.54 ps | 0.00 ps | 2.00 ps | yes |
| glitch_high peak | -32.50 mV | -32.50 mV | 0.00 mV | 15.00 mV | yes |
| glitch_high width | 39.27 ps | 39.27 ps | 0.00 ps | 2.00 ps | yes |

Signs (full net): rise opposite delta > 0: yes, rise same delta < 0: yes, fall opposite delta > 0: yes, fall same delta < 0: yes, glitch_low peak > 0: yes, glitch_high peak < 0: yes

Quiet state: aggressor outputs held low.  Aggressors aligned at skew 0: each aggressor's driver-pin crossing on the quiet victim driver pin's.  Glitch against the receiver pin's input threshold (Liberty header): glitch_low +22.2 mV stays below 600 mV, glitch_high -32.5 mV stays below 600 mV.  Receiver pin crossing its threshold more than once (delay to the last): none.

## OpenSTA quiet wire delay against ngspice (full net)
Delay calculator dmp_ceff_two_pole (closest to ngspice on resistive flop-driven nets); coupling caps grounded at factor 1 (OpenSTA has no crosstalk analysis).  Gate 10% or 4 ps.

| figure | OpenSTA | ngspice | error | bound | ok |
|---|---|---|---|---|---|
| rise quiet wire delay | 2.69 ps | 2.27 ps | 0.43 ps | 4.00 ps | yes |
| fall quiet wire delay | 2.48 ps | 2.26 ps | 0.22 ps | 4.00 ps | yes |

## Worst-case aggressor alignment (full net)

Quiet state: aggressor outputs held low.  Skew: each aggressor's driver-pin 50% crossing minus the quiet victim driver pin's.  A point where the receiver pin crosses its threshold more than once, or before the victim driver pin leaves its rail, is a functional failure, not a delay.

- rise window [-97, +49] ps: from the victim driver pin's departure from its rail (-47 ps) less the aggressor glitch's decay to 10% of its peak (51 ps), to the receiver pin's end of edge (+33 ps) plus the aggressor driver pin's lead (16 ps).
  - same: delay 288.6 ps, delta -3.5 ps (skew 0: -2.1) at (-23.9, -23.9) ps, 12 runs (12 for both edges); functional failures: none.
  - opposite: delay 295.8 ps, delta +3.7 ps (skew 0: +2.7) at (-18.3, -18.3) ps, 13 runs (13 for both edges); functional failures: none.
- fall window [-112, +42] ps: from the victim driver pin's departure from its rail (-40 ps) less the aggressor glitch's decay to 10% of its peak (72 ps), to the receiver pin's end of edge (+25 ps) plus the aggressor driver pin's lead (16 ps).
  - same: delay 252.2 ps, delta -3.1 ps (skew 0: -1.8) at (-19.6, -19.6) ps, 12 runs (12 for both edges); functional failures: none.
  - opposite: delay 258.2 ps, delta +2.9 ps (skew 0: +2.1) at (-19.6, -19.6) ps, 12 runs (13 for both edges); functional failures: none.
- glitch_low: peak +22.5 mV (skew 0: +22.2), width 35 ps at relative skews (+0.0, -3.4) ps, 8 runs; below the 600 mV threshold.
- glitch_high: peak -32.8 mV (skew 0: -32.5), width 38 ps at relative skews (+0.0, -3.0) ps, 8 runs; below the 600 mV threshold.

Model against net at the worst points:

| figure | model | reference | error | bound | ok |
|---|---|---|---|---|---|
| worst rise same delay at model skews | 288.56 ps | 288.56 ps | 0.00 ps | 14.43 ps | yes |
| worst rise same wire_delay at model skews | 2.19 ps | 2.19 ps | -0.00 ps | 2.00 ps | yes |
| worst rise same slew at model skews | 53.92 ps | 53.92 ps | -0.00 ps | 2.70 ps | yes |
| worst rise same delta delay at model skews | -3.54 ps | -3.54 ps | 0.00 ps | 2.00 ps | yes |
| worst rise same delta delay | -3.54 ps | -3.54 ps | 0.00 ps | 2.00 ps | yes |
| worst rise same skew | -23.89 ps | -23.89 ps | 0.00 ps | 2.00 ps | yes |
| worst rise opposite delay at model skews | 295.77 ps | 295.77 ps | 0.00 ps | 14.79 ps | yes |
| worst rise opposite wire_delay at model skews | 2.32 ps | 2.32 ps | -0.00 ps | 2.00 ps | yes |
| worst rise opposite slew at model skews | 56.88 ps | 56.88 ps | -0.00 ps | 2.84 ps | yes |
| worst rise opposite delta delay at model skews | 3.67 ps | 3.67 ps | 0.00 ps | 2.00 ps | yes |
| worst rise opposite delta delay | 3.67 ps | 3.67 ps | 0.00 ps | 2.00 ps | yes |
| worst rise opposite skew | -18.26 ps | -18.26 ps | 0.00 ps | 2.00 ps | yes |
| worst fall same delay at model skews | 252.18 ps | 252.18 ps | -0.00 ps | 12.61 ps | yes |
| worst fall same wire_delay at model skews | 2.19 ps | 2.19 ps | -0.00 ps | 2.00 ps | yes |
| worst fall same slew at model skews | 43.51 ps | 43.51 ps | 0.00 ps | 2.18 ps | yes |
| worst fall same delta delay at model skews | -3.10 ps | -3.10 ps | -0.00 ps | 2.00 ps | yes |
| worst fall same delta delay | -3.10 ps | -3.10 ps | -0.00 ps | 2.00 ps | yes |
| worst fall same skew | -19.58 ps | -19.58 ps | -0.00 ps | 2.00 ps | yes |
| worst fall opposite delay at model skews | 258.19 ps | 258.19 ps | -0.00 ps | 12.91 ps | yes |
| worst fall opposite wire_delay at model skews | 2.32 ps | 2.32 ps | 0.00 ps | 2.00 ps | yes |
| worst fall opposite slew at model skews | 45.27 ps | 45.27 ps | 0.00 ps | 2.26 ps | yes |
| worst fall opposite delta delay at model skews | 2.90 ps | 2.90 ps | -0.00 ps | 2.00 ps | yes |
| worst fall opposite delta delay | 2.90 ps | 2.90 ps | -0.00 ps | 2.00 ps | yes |
| worst fall opposite skew | -19.58 ps | -19.58 ps | -0.00 ps | 2.00 ps | yes |
| worst glitch_low peak at model skews | 22.49 mV | 22.49 mV | -0.00 mV | 15.00 mV | yes |
| worst glitch_low width at model skews | 34.55 ps | 34.54 ps | 0.00 ps | 2.00 ps | yes |
| worst glitch_low peak | 22.49 mV | 22.49 mV | -0.00 mV | 15.00 mV | yes |
| worst glitch_low skew | -3.40 ps | -3.39 ps | -0.01 ps | 2.00 ps | yes |
| worst glitch_high peak at model skews | -32.77 mV | -32.77 mV | 0.00 mV | 15.00 mV | yes |
| worst glitch_high width at model skews | 38.39 ps | 38.39 ps | 0.00 ps | 2.00 ps | yes |
| worst glitch_high peak | -32.77 mV | -32.77 mV | 0.00 mV | 15.00 mV | yes |
| worst glitch_high skew | -2.97 ps | -2.98 ps | 0.00 ps | 2.00 ps | yes |

## The kit's shipped timing tables against ngspice (full net)

Liberty NLDM cell_rise/cell_fall of each arc (timing sense from the Liberty), bilinear in the stimulus slew (SDC, 20-80%) and the net's total capacitance (ground + coupling grounded + receiver pin); ngspice: the victim's quiet CLK->Q at its driver pin, each aggressor's input -> driver pin with the victim still.  Error = (ngspice - table) / table; the cells' spice netlists have no layout parasitics (plain: median gate 25%).

| case | net | arc | cell | sense | slew ps | load fF | table ps | ngspice ps | error % |
|---|---|---|---|---|---:|---:|---:|---:|---:|
| q2_rstb_m3_200_low | victim | CLK rise -> Q rise (cell_rise, line 9449) | sg13g2_dfrbp_2 | rising_edge non_unate | 100.0 | 22.23 | 307.63 | 289.83 | -5.78 |
| q2_rstb_m3_200_low | victim | CLK rise -> Q fall (cell_fall, line 9475) | sg13g2_dfrbp_2 | rising_edge non_unate | 100.0 | 22.23 | 272.62 | 253.02 | -7.19 |
| q2_rstb_m3_200_low | agg1 | A rise -> X rise (cell_rise, line 8558) | sg13g2_buf_8 | positive_unate | 100.0 | 5.59 | 96.59 | 82.13 | -14.97 |
| q2_rstb_m3_200_low | agg1 | A fall -> X fall (cell_fall, line 8584) | sg13g2_buf_8 | positive_unate | 100.0 | 5.59 | 102.93 | 88.59 | -13.94 |
| q2_rstb_m3_200_low | agg2 | A fall -> Y rise (cell_rise, line 16756) | sg13g2_inv_4 | negative_unate | 100.0 | 6.72 | 37.36 | 40.13 | +7.42 |
| q2_rstb_m3_200_low | agg2 | A rise -> Y fall (cell_fall, line 16782) | sg13g2_inv_4 | negative_unate | 100.0 | 6.72 | 37.69 | 39.35 | +4.38 |

| arc kind | arcs | median error % | median abs % | worst % | worst case |
|---|---:|---:|---:|---:|---|
| sg13g2_buf_8 A->X fall | 1 | -13.94 | 13.94 | -13.94 | q2_rstb_m3_200_low |
| sg13g2_buf_8 A->X rise | 1 | -14.97 | 14.97 | -14.97 | q2_rstb_m3_200_low |
| sg13g2_dfrbp_2 CLK->Q fall | 1 | -7.19 | 7.19 | -7.19 | q2_rstb_m3_200_low |
| sg13g2_dfrbp_2 CLK->Q rise | 1 | -5.78 | 5.78 | -5.78 | q2_rstb_m3_200_low |
| sg13g2_inv_4 A->Y fall | 1 | +4.38 | 4.38 | +4.38 | q2_rstb_m3_200_low |
| sg13g2_inv_4 A->Y rise | 1 | +7.42 | 7.42 | +7.42 | q2_rstb_m3_200_low |
| all | 6 | -6.49 | 7.30 | -14.97 | q2_rstb_m3_200_low |

Median |error| over 6 arcs: 7.30% (gate: at most 25%, plain netlists; met).

## Crosstalk in timing: OpenSTA with the kit's SDF against the whole path

The SDF (q2_rstb_m3_200_low.sdf beside this report) adds the reduced model's worst-case crosstalk to OpenSTA's own delays: INCREMENT IOPATH on the victim driver's CLK -> Q (the change at its driver pin) and INCREMENT INTERCONNECT on the wire (the change of the wire delay), (min::max) = (worst same-direction :: worst opposite-direction delta); OpenSTA ignores the typ slot.  ngspice: the independent simulation's whole-path runs (full net, receiving cell live, its Q loaded by the SDC's output load), quiet and at the model's worst skews.  Arrivals from the launching clock edge; OpenSTA's quiet rows are without the SDF.  Gate 10% (the specification's, over whole timed paths).

| path | OpenSTA | ngspice | error | bound | ok |
|---|---|---|---|---|---|
| u_vrcv/RESET_B rise quiet max arrival | 311.06 ps | 292.04 ps | 19.02 ps | 29.20 ps | yes |
| u_vrcv/RESET_B rise quiet min arrival | 308.53 ps | 292.04 ps | 16.49 ps | 29.20 ps | yes |
| u_vrcv/RESET_B rise min arrival | 304.99 ps | 288.52 ps | 16.47 ps | 28.85 ps | yes |
| u_vrcv/RESET_B rise max arrival | 314.73 ps | 295.71 ps | 19.02 ps | 29.57 ps | yes |
| u_vrcv/RESET_B fall quiet max arrival | 274.31 ps | 255.22 ps | 19.10 ps | 25.52 ps | yes |
| u_vrcv/RESET_B fall quiet min arrival | 273.65 ps | 255.22 ps | 18.44 ps | 25.52 ps | yes |
| u_vrcv/RESET_B fall min arrival | 270.55 ps | 252.11 ps | 18.45 ps | 25.21 ps | yes |
| u_vrcv/RESET_B fall max arrival | 277.22 ps | 258.14 ps | 19.08 ps | 25.81 ps | yes |

Each SDF entry as OpenSTA annotates it (arc delay with the SDF minus without) against the same share of the stage delta in the ngspice runs:

| entry | OpenSTA | ngspice | error | bound | ok |
|---|---|---|---|---|---|
| SDF IOPATH rise min | -3.46 ps | -3.46 ps | -0.00 ps | 0.50 ps | yes |
| SDF IOPATH rise max | 3.62 ps | 3.64 ps | -0.02 ps | 0.50 ps | yes |
| SDF IOPATH fall min | -3.03 ps | -3.04 ps | 0.00 ps | 0.50 ps | yes |
| SDF IOPATH fall max | 2.85 ps | 2.88 ps | -0.03 ps | 0.50 ps | yes |
| SDF INTERCONNECT rise min | -0.08 ps | -0.06 ps | -0.02 ps | 0.50 ps | yes |
| SDF INTERCONNECT rise max | 0.05 ps | 0.04 ps | 0.01 ps | 0.50 ps | yes |
| SDF INTERCONNECT fall min | -0.07 ps | -0.07 ps | 0.00 ps | 0.50 ps | yes |
| SDF INTERCONNECT fall max | 0.06 ps | 0.05 ps | 0.01 ps | 0.50 ps | yes |
| SDF ABSOLUTE IOPATH rise min | 289.83 ps | 289.78 ps | 0.05 ps | 2.90 ps | yes |
| SDF ABSOLUTE IOPATH rise max | 289.83 ps | 289.78 ps | 0.05 ps | 2.90 ps | yes |
| SDF ABSOLUTE INTERCONNECT rise min | 2.27 ps | 2.25 ps | 0.01 ps | 0.50 ps | yes |
| SDF ABSOLUTE INTERCONNECT rise max | 2.27 ps | 2.25 ps | 0.01 ps | 0.50 ps | yes |
| SDF ABSOLUTE IOPATH fall min | 253.02 ps | 252.95 ps | 0.07 ps | 2.53 ps | yes |
| SDF ABSOLUTE IOPATH fall max | 253.02 ps | 252.95 ps | 0.07 ps | 2.53 ps | yes |
| SDF ABSOLUTE INTERCONNECT fall min | 2.26 ps | 2.26 ps | -0.00 ps | 0.50 ps | yes |
| SDF ABSOLUTE INTERCONNECT fall max | 2.26 ps | 2.26 ps | -0.00 ps | 0.50 ps | yes |

OpenSTA with the kit's quiet delays in place of its own (q2_rstb_m3_200_low_quiet.sdf, the ABSOLUTE variant: the model's quiet CLK -> Q, wire and receiving-cell delays) and the crosstalk SDF on top: what is left when OpenSTA's own delay calculation (the shipped Liberty) is taken out.  Gate 0.5% or 1 ps.

| path | OpenSTA | ngspice | error | bound | ok |
|---|---|---|---|---|---|
| u_vrcv/RESET_B rise quiet max arrival | 292.10 ps | 292.04 ps | 0.06 ps | 1.46 ps | yes |
| u_vrcv/RESET_B rise quiet min arrival | 292.10 ps | 292.04 ps | 0.06 ps | 1.46 ps | yes |
| u_vrcv/RESET_B rise min arrival | 288.56 ps | 288.52 ps | 0.04 ps | 1.44 ps | yes |
| u_vrcv/RESET_B rise max arrival | 295.77 ps | 295.71 ps | 0.05 ps | 1.48 ps | yes |
| u_vrcv/RESET_B fall quiet max arrival | 255.28 ps | 255.22 ps | 0.07 ps | 1.28 ps | yes |
| u_vrcv/RESET_B fall quiet min arrival | 255.28 ps | 255.22 ps | 0.07 ps | 1.28 ps | yes |
| u_vrcv/RESET_B fall min arrival | 252.18 ps | 252.11 ps | 0.08 ps | 1.26 ps | yes |
| u_vrcv/RESET_B fall max arrival | 258.19 ps | 258.14 ps | 0.05 ps | 1.29 ps | yes |

Slack at the receiver pin (OpenSTA; the check's own time as in the quiet path, the SDF moves the arrival only):

| check | edge | quiet | with crosstalk | change |
|---|---|---|---|---|
| recovery | rise | 9567.58 ps | 9563.92 ps | -3.67 ps |
| removal | rise | 412.73 ps | 409.19 ps | -3.54 ps |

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

Pictures, written beside this report by the main job (README: only the default case's are committed): q2_rstb_m3_200_low_bode.png (Z(s), full net and model), q2_rstb_m3_200_low_waveforms.png (receiver pins, full net against model), q2_rstb_m3_200_low_path.png (the whole timed path, OpenSTA's arrivals marked).

Wall time 305 s.
