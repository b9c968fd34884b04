# q1_clk_m2_1000: crosstalk, full net against reduced model

Victim: u_vdrv:Q (sg13g2_dfrbp_1) -> u_vrcv:CLK; wire R 586.2 ohm, total C 173.5 fF of which coupling 94.3 fF (54%).
Aggressors: agg1 sg13g2_inv_4/Y -> sg13g2_slgcp_1/GATE (28%), agg2 sg13g2_buf_8/X -> sg13g2_dfrbp_1/RESET_B (27%).
Reduced model: PRIMA, q = 2 blocks, n = 12 states, s0 = 3e+09 rad/s.

## Playback (ngspice 45, tt, transistor-level cells), model against full net
Gates: times 5% or 2 ps, glitch peak 15 mV.

| figure | model | reference | error | bound | ok |
|---|---|---|---|---|---|
| rise quiet delay | 717.83 ps | 717.83 ps | 0.00 ps | 35.89 ps | yes |
| rise quiet wire_delay | 54.08 ps | 54.08 ps | 0.00 ps | 2.70 ps | yes |
| rise quiet slew | 754.31 ps | 754.31 ps | -0.00 ps | 37.72 ps | yes |
| rise same delay | 638.36 ps | 638.36 ps | 0.00 ps | 31.92 ps | yes |
| rise same wire_delay | 18.84 ps | 18.83 ps | 0.02 ps | 2.00 ps | yes |
| rise same slew | 297.65 ps | 297.65 ps | -0.00 ps | 14.88 ps | yes |
| rise opposite delay | 1240.62 ps | 1240.63 ps | -0.00 ps | 62.03 ps | yes |
| rise opposite wire_delay | 54.12 ps | 54.12 ps | -0.00 ps | 2.71 ps | yes |
| rise opposite slew | 757.27 ps | 757.27 ps | -0.00 ps | 37.86 ps | yes |
| rise same delta delay | -79.47 ps | -79.47 ps | 0.00 ps | 3.97 ps | yes |
| rise opposite delta delay | 522.80 ps | 522.80 ps | -0.00 ps | 26.14 ps | yes |
| fall quiet delay | 596.96 ps | 596.96 ps | 0.00 ps | 29.85 ps | yes |
| fall quiet wire_delay | 53.72 ps | 53.72 ps | 0.00 ps | 2.69 ps | yes |
| fall quiet slew | 560.40 ps | 560.40 ps | -0.00 ps | 28.02 ps | yes |
| fall same delay | 525.08 ps | 525.08 ps | 0.01 ps | 26.25 ps | yes |
| fall same wire_delay | 18.79 ps | 18.77 ps | 0.02 ps | 2.00 ps | yes |
| fall same slew | 228.44 ps | 228.44 ps | -0.00 ps | 11.42 ps | yes |
| fall opposite delay | 1010.01 ps | 1010.00 ps | 0.00 ps | 50.50 ps | yes |
| fall opposite wire_delay | 54.42 ps | 54.42 ps | -0.00 ps | 2.72 ps | yes |
| fall opposite slew | 579.09 ps | 579.09 ps | 0.00 ps | 28.95 ps | yes |
| fall same delta delay | -71.88 ps | -71.88 ps | 0.01 ps | 3.59 ps | yes |
| fall opposite delta delay | 413.04 ps | 413.04 ps | 0.00 ps | 20.65 ps | yes |
| glitch_low peak | 411.32 mV | 411.31 mV | 0.01 mV | 15.00 mV | yes |
| glitch_low width | 382.16 ps | 382.18 ps | -0.01 ps | 19.11 ps | yes |
| glitch_high peak | -486.70 mV | -486.69 mV | -0.01 mV | 15.00 mV | yes |
| glitch_high width | 466.21 ps | 466.22 ps | -0.02 ps | 23.31 ps | yes |

Signs (full net): rise opposite delta > 0: yes, rise same delta < 0: yes, fall opposite delta > 0: yes, fall same delta < 0: yes, glitch_low peak > 0: yes, glitch_high peak < 0: yes

Quiet state: aggressor outputs held low.  Aggressors aligned at skew 0: each aggressor's driver-pin crossing on the quiet victim driver pin's.  Glitch against the receiver pin's input threshold (Liberty header): glitch_low +411.3 mV stays below 600 mV, glitch_high -486.7 mV stays below 600 mV.  Receiver pin crossing its threshold more than once (delay to the last): none.

## OpenSTA quiet wire delay against ngspice (full net)
Delay calculator dmp_ceff_two_pole (closest to ngspice on resistive flop-driven nets); coupling caps grounded at factor 1 (OpenSTA has no crosstalk analysis).  Gate 10% or 4 ps.

| figure | OpenSTA | ngspice | error | bound | ok |
|---|---|---|---|---|---|
| rise quiet wire delay | 52.59 ps | 54.08 ps | -1.49 ps | 5.41 ps | yes |
| fall quiet wire delay | 52.53 ps | 53.72 ps | -1.19 ps | 5.37 ps | yes |

## Worst-case aggressor alignment (full net)

Quiet state: aggressor outputs held low.  Skew: each aggressor's driver-pin 50% crossing minus the quiet victim driver pin's.  A point where the receiver pin crosses its threshold more than once, or before the victim driver pin leaves its rail, is a functional failure, not a delay.

- rise window [-1234, +541] ps: from the victim driver pin's departure from its rail (-455 ps) less the aggressor glitch's decay to 10% of its peak (780 ps), to the receiver pin's end of edge (+495 ps) plus the aggressor driver pin's lead (46 ps).
  - same: delay 280.7 ps, delta -437.1 ps (skew 0: -79.5) at (-512.9, -512.9) ps, 13 runs (16 for both edges); functional failures: none.
  - opposite: delay 1283.8 ps, delta +566.0 ps (skew 0: +522.8) at (+93.0, +293.0) ps, 16 runs (16 for both edges); functional failures: +105..+541 ps (receiver pin crosses its 0.60 V threshold 3 times).
- fall window [-1268, +414] ps: from the victim driver pin's departure from its rail (-355 ps) less the aggressor glitch's decay to 10% of its peak (1078 ps), clipped at -1268 ps to keep the aggressor inputs in the edge's window, to the receiver pin's end of edge (+368 ps) plus the aggressor driver pin's lead (46 ps).
  - same: delay 236.1 ps, delta -360.9 ps (skew 0: -71.9) at (-429.3, -429.3) ps, 16 runs (16 for both edges); functional failures: none.
  - opposite: delay 1037.3 ps, delta +440.3 ps (skew 0: +413.0) at (+109.7, +229.7) ps, 16 runs (16 for both edges); functional failures: +118..+206 ps (receiver pin crosses its 0.60 V threshold 3 times).
- glitch_low: peak +411.9 mV (skew 0: +411.3), width 379 ps at relative skews (+0.0, +12.5) ps, 10 runs; below the 600 mV threshold.
- glitch_high: peak -488.0 mV (skew 0: -486.7), width 461 ps at relative skews (+0.0, +22.1) ps, 12 runs; below the 600 mV threshold.

Model against net at the worst points:

| figure | model | reference | error | bound | ok |
|---|---|---|---|---|---|
| worst rise same delay at model skews | 280.72 ps | 280.72 ps | -0.00 ps | 14.04 ps | yes |
| worst rise same wire_delay at model skews | 22.57 ps | 22.57 ps | 0.00 ps | 2.00 ps | yes |
| worst rise same slew at model skews | 487.34 ps | 487.34 ps | -0.00 ps | 24.37 ps | yes |
| worst rise same delta delay at model skews | -437.11 ps | -437.10 ps | -0.00 ps | 21.86 ps | yes |
| worst rise same delta delay | -437.11 ps | -437.10 ps | -0.00 ps | 21.86 ps | yes |
| worst rise same skew | -512.85 ps | -512.85 ps | 0.00 ps | 2.00 ps | yes |
| worst rise opposite delay at model skews | 1283.80 ps | 1283.80 ps | -0.00 ps | 64.19 ps | yes |
| worst rise opposite wire_delay at model skews | 54.07 ps | 54.07 ps | -0.00 ps | 2.70 ps | yes |
| worst rise opposite slew at model skews | 1323.01 ps | 1323.01 ps | -0.00 ps | 66.15 ps | yes |
| worst rise opposite delta delay at model skews | 565.97 ps | 565.97 ps | -0.00 ps | 28.30 ps | yes |
| worst rise opposite delta delay | 565.97 ps | 565.97 ps | -0.00 ps | 28.30 ps | yes |
| worst rise opposite skew | 92.95 ps | 92.95 ps | -0.00 ps | 2.00 ps | yes |
| worst fall same delay at model skews | 236.10 ps | 236.11 ps | -0.01 ps | 11.81 ps | yes |
| worst fall same wire_delay at model skews | 23.03 ps | 23.03 ps | 0.00 ps | 2.00 ps | yes |
| worst fall same slew at model skews | 390.49 ps | 390.49 ps | -0.00 ps | 19.52 ps | yes |
| worst fall same delta delay at model skews | -360.86 ps | -360.85 ps | -0.01 ps | 18.04 ps | yes |
| worst fall same delta delay | -360.86 ps | -360.85 ps | -0.01 ps | 18.04 ps | yes |
| worst fall same skew | -429.29 ps | -429.29 ps | 0.00 ps | 2.00 ps | yes |
| worst fall opposite delay at model skews | 1037.31 ps | 1037.31 ps | 0.00 ps | 51.87 ps | yes |
| worst fall opposite wire_delay at model skews | 57.32 ps | 57.32 ps | -0.00 ps | 2.87 ps | yes |
| worst fall opposite slew at model skews | 1003.81 ps | 1003.81 ps | -0.00 ps | 50.19 ps | yes |
| worst fall opposite delta delay at model skews | 440.35 ps | 440.35 ps | 0.00 ps | 22.02 ps | yes |
| worst fall opposite delta delay | 440.35 ps | 440.35 ps | 0.00 ps | 22.02 ps | yes |
| worst fall opposite skew | 229.69 ps | 229.69 ps | -0.00 ps | 2.00 ps | yes |
| worst glitch_low peak at model skews | 411.91 mV | 411.90 mV | 0.01 mV | 15.00 mV | yes |
| worst glitch_low width at model skews | 379.02 ps | 379.03 ps | -0.01 ps | 18.95 ps | yes |
| worst glitch_low peak | 411.91 mV | 411.90 mV | 0.01 mV | 15.00 mV | yes |
| worst glitch_low skew | 12.53 ps | 12.53 ps | 0.00 ps | 2.00 ps | yes |
| worst glitch_high peak at model skews | -487.99 mV | -487.98 mV | -0.01 mV | 15.00 mV | yes |
| worst glitch_high width at model skews | 461.10 ps | 461.12 ps | -0.02 ps | 23.06 ps | yes |
| worst glitch_high peak | -487.99 mV | -487.98 mV | -0.01 mV | 15.00 mV | yes |
| worst glitch_high skew | 22.18 ps | 22.15 ps | 0.03 ps | 2.00 ps | yes |

## The kit's shipped timing tables against ngspice (full net)

Liberty NLDM cell_rise/cell_fall of each arc (timing sense from the Liberty), bilinear in the stimulus slew (SDC, 20-80%) and the net's total capacitance (ground + coupling grounded + receiver pin); ngspice: the victim's quiet CLK->Q at its driver pin, each aggressor's input -> driver pin with the victim still.  Error = (ngspice - table) / table; the cells' spice netlists have no layout parasitics (plain: median gate 25%).

| case | net | arc | cell | sense | slew ps | load fF | table ps | ngspice ps | error % |
|---|---|---|---|---|---:|---:|---:|---:|---:|
| q1_clk_m2_1000 | victim | CLK rise -> Q rise (cell_rise, line 8729) | sg13g2_dfrbp_1 | rising_edge non_unate | 100.0 | 176.31 | 711.27 | 663.74 | -6.68 |
| q1_clk_m2_1000 | victim | CLK rise -> Q fall (cell_fall, line 8755) | sg13g2_dfrbp_1 | rising_edge non_unate | 100.0 | 176.31 | 600.66 | 543.24 | -9.56 |
| q1_clk_m2_1000 | agg1 | A fall -> Y rise (cell_rise, line 16756) | sg13g2_inv_4 | negative_unate | 100.0 | 131.43 | 155.77 | 106.77 | -31.46 |
| q1_clk_m2_1000 | agg1 | A rise -> Y fall (cell_fall, line 16782) | sg13g2_inv_4 | negative_unate | 100.0 | 131.43 | 142.32 | 93.16 | -34.54 |
| q1_clk_m2_1000 | agg2 | A rise -> X rise (cell_rise, line 8558) | sg13g2_buf_8 | positive_unate | 100.0 | 128.32 | 145.43 | 104.41 | -28.21 |
| q1_clk_m2_1000 | agg2 | A fall -> X fall (cell_fall, line 8584) | sg13g2_buf_8 | positive_unate | 100.0 | 128.32 | 146.99 | 108.69 | -26.06 |

| arc kind | arcs | median error % | median abs % | worst % | worst case |
|---|---:|---:|---:|---:|---|
| sg13g2_buf_8 A->X fall | 1 | -26.06 | 26.06 | -26.06 | q1_clk_m2_1000 |
| sg13g2_buf_8 A->X rise | 1 | -28.21 | 28.21 | -28.21 | q1_clk_m2_1000 |
| sg13g2_dfrbp_1 CLK->Q fall | 1 | -9.56 | 9.56 | -9.56 | q1_clk_m2_1000 |
| sg13g2_dfrbp_1 CLK->Q rise | 1 | -6.68 | 6.68 | -6.68 | q1_clk_m2_1000 |
| sg13g2_inv_4 A->Y fall | 1 | -34.54 | 34.54 | -34.54 | q1_clk_m2_1000 |
| sg13g2_inv_4 A->Y rise | 1 | -31.46 | 31.46 | -31.46 | q1_clk_m2_1000 |
| all | 6 | -27.13 | 27.13 | -34.54 | q1_clk_m2_1000 |

Median |error| over 6 arcs: 27.13% (gate: at most 25%, plain netlists; NOT met).

## Crosstalk in timing: OpenSTA with the kit's SDF against the whole path

The SDF (q1_clk_m2_1000.sdf beside this report) adds the reduced model's worst-case crosstalk to OpenSTA's own delays: INCREMENT IOPATH on the victim driver's CLK -> Q (the change at its driver pin) and INCREMENT INTERCONNECT on the wire (the change of the wire delay), (min::max) = (worst same-direction :: worst opposite-direction delta); OpenSTA ignores the typ slot.  ngspice: the independent simulation's whole-path runs (full net, receiving cell live, its Q loaded by the SDC's output load), quiet and at the model's worst skews.  Arrivals from the launching clock edge; OpenSTA's quiet rows are without the SDF.  Gate 10% (the specification's, over whole timed paths).

| path | OpenSTA | ngspice | error | bound | ok |
|---|---|---|---|---|---|
| u_vrcv/CLK rise quiet max arrival | 735.35 ps | 717.79 ps | 17.56 ps | 71.78 ps | yes |
| u_vrcv/CLK rise quiet min arrival | 733.97 ps | 717.79 ps | 16.17 ps | 71.78 ps | yes |
| u_vrcv/CLK rise min arrival | 296.86 ps | 280.70 ps | 16.16 ps | 28.07 ps | yes |
| u_vrcv/CLK rise max arrival | 1301.33 ps | 1283.77 ps | 17.55 ps | 128.38 ps | yes |
| u_vrcv/CLK fall quiet max arrival | 621.43 ps | 596.89 ps | 24.54 ps | 59.69 ps | yes |
| u_vrcv/CLK fall quiet min arrival | 620.10 ps | 596.89 ps | 23.21 ps | 59.69 ps | yes |
| u_vrcv/CLK fall min arrival | 259.24 ps | 236.06 ps | 23.18 ps | 23.61 ps | yes |
| u_vrcv/CLK fall max arrival | 1061.78 ps | 1037.23 ps | 24.54 ps | 103.72 ps | yes |
| u_vrcv/Q rise (victim rise) quiet max arrival | 1103.63 ps | 1087.26 ps | 16.37 ps | 108.73 ps | yes |
| u_vrcv/Q rise (victim rise) quiet min arrival | 1102.01 ps | 1087.26 ps | 14.75 ps | 108.73 ps | yes |
| u_vrcv/Q rise (victim rise) min arrival | 628.42 ps | 613.68 ps | 14.74 ps | 61.37 ps | yes |
| u_vrcv/Q rise (victim rise) max arrival | 1669.52 ps | 1653.17 ps | 16.35 ps | 165.32 ps | yes |

The receiver pin clocks its cell: the victim net is a generated clock (divide by 2 at the victim driver pin, propagated) so that OpenSTA goes on through it to u_vrcv/Q, which the victim's rise moves (rise).  SDF carries no slew, so OpenSTA would time the receiving cell with its quiet slew at the pin; the move crosstalk makes there (the model's whole-path runs: pin to Q against quiet) goes as INCREMENT IOPATH on the receiving cell, for that Q edge (the other left without an entry).

Each SDF entry as OpenSTA annotates it (arc delay with the SDF minus without) against the same share of the stage delta in the ngspice runs:

| entry | OpenSTA | ngspice | error | bound | ok |
|---|---|---|---|---|---|
| SDF IOPATH rise min | -405.60 ps | -405.62 ps | 0.02 ps | 4.06 ps | yes |
| SDF IOPATH rise max | 565.99 ps | 565.99 ps | -0.00 ps | 5.66 ps | yes |
| SDF IOPATH fall min | -330.17 ps | -330.18 ps | 0.01 ps | 3.30 ps | yes |
| SDF IOPATH fall max | 436.75 ps | 436.75 ps | 0.00 ps | 4.37 ps | yes |
| SDF INTERCONNECT rise min | -31.51 ps | -31.48 ps | -0.04 ps | 0.50 ps | yes |
| SDF INTERCONNECT rise max | -0.02 ps | -0.01 ps | -0.00 ps | 0.50 ps | yes |
| SDF INTERCONNECT fall min | -30.69 ps | -30.65 ps | -0.04 ps | 0.50 ps | yes |
| SDF INTERCONNECT fall max | 3.60 ps | 3.60 ps | -0.00 ps | 0.50 ps | yes |
| SDF IOPATH receiving cell rise min | -36.49 ps | -36.49 ps | 0.00 ps | 0.50 ps | yes |
| SDF IOPATH receiving cell rise max | -0.09 ps | -0.07 ps | -0.02 ps | 0.50 ps | yes |
| SDF IOPATH receiving cell fall min | 0.00 ps | 0.00 ps | 0.00 ps | 0.50 ps | yes |
| SDF IOPATH receiving cell fall max | 0.00 ps | 0.00 ps | 0.00 ps | 0.50 ps | yes |
| SDF ABSOLUTE IOPATH rise min | 663.74 ps | 663.72 ps | 0.02 ps | 6.64 ps | yes |
| SDF ABSOLUTE IOPATH rise max | 663.74 ps | 663.72 ps | 0.02 ps | 6.64 ps | yes |
| SDF ABSOLUTE INTERCONNECT rise min | 54.08 ps | 54.07 ps | 0.02 ps | 0.54 ps | yes |
| SDF ABSOLUTE INTERCONNECT rise max | 54.08 ps | 54.07 ps | 0.02 ps | 0.54 ps | yes |
| SDF ABSOLUTE IOPATH fall min | 543.24 ps | 543.18 ps | 0.06 ps | 5.43 ps | yes |
| SDF ABSOLUTE IOPATH fall max | 543.24 ps | 543.18 ps | 0.06 ps | 5.43 ps | yes |
| SDF ABSOLUTE INTERCONNECT fall min | 53.72 ps | 53.71 ps | 0.01 ps | 0.54 ps | yes |
| SDF ABSOLUTE INTERCONNECT fall max | 53.72 ps | 53.71 ps | 0.01 ps | 0.54 ps | yes |
| SDF ABSOLUTE IOPATH receiving cell rise min | 369.57 ps | 369.47 ps | 0.10 ps | 3.69 ps | yes |
| SDF ABSOLUTE IOPATH receiving cell rise max | 369.57 ps | 369.47 ps | 0.10 ps | 3.69 ps | yes |

OpenSTA with the kit's quiet delays in place of its own (q1_clk_m2_1000_quiet.sdf, the ABSOLUTE variant: the model's quiet CLK -> Q, wire and receiving-cell delays) and the crosstalk SDF on top: what is left when OpenSTA's own delay calculation (the shipped Liberty) is taken out.  Gate 0.5% or 1 ps.

| path | OpenSTA | ngspice | error | bound | ok |
|---|---|---|---|---|---|
| u_vrcv/CLK rise quiet max arrival | 717.83 ps | 717.79 ps | 0.04 ps | 3.59 ps | yes |
| u_vrcv/CLK rise quiet min arrival | 717.83 ps | 717.79 ps | 0.04 ps | 3.59 ps | yes |
| u_vrcv/CLK rise min arrival | 280.72 ps | 280.70 ps | 0.02 ps | 1.40 ps | yes |
| u_vrcv/CLK rise max arrival | 1283.80 ps | 1283.77 ps | 0.03 ps | 6.42 ps | yes |
| u_vrcv/CLK fall quiet max arrival | 596.96 ps | 596.89 ps | 0.07 ps | 2.98 ps | yes |
| u_vrcv/CLK fall quiet min arrival | 596.96 ps | 596.89 ps | 0.07 ps | 2.98 ps | yes |
| u_vrcv/CLK fall min arrival | 236.10 ps | 236.06 ps | 0.04 ps | 1.18 ps | yes |
| u_vrcv/CLK fall max arrival | 1037.31 ps | 1037.23 ps | 0.08 ps | 5.19 ps | yes |
| u_vrcv/Q rise (victim rise) quiet max arrival | 1087.40 ps | 1087.26 ps | 0.14 ps | 5.44 ps | yes |
| u_vrcv/Q rise (victim rise) quiet min arrival | 1087.40 ps | 1087.26 ps | 0.14 ps | 5.44 ps | yes |
| u_vrcv/Q rise (victim rise) min arrival | 613.80 ps | 613.68 ps | 0.12 ps | 3.07 ps | yes |
| u_vrcv/Q rise (victim rise) max arrival | 1653.28 ps | 1653.17 ps | 0.11 ps | 8.27 ps | yes |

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

Pictures, written beside this report by the main job (README: only the default case's are committed): q1_clk_m2_1000_bode.png (Z(s), full net and model), q1_clk_m2_1000_waveforms.png (receiver pins, full net against model), q1_clk_m2_1000_path.png (the whole timed path, OpenSTA's arrivals marked).

Wall time 275 s.
