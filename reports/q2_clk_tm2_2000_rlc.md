# q2_clk_tm2_2000_rlc: crosstalk, full net against reduced model

Victim: u_vdrv:Q (sg13g2_dfrbp_2) -> u_vrcv:CLK; wire R 60.8 ohm, total C 281.6 fF of which coupling 104.3 fF (37%).
Aggressors: agg1 sg13g2_buf_8/X -> sg13g2_dllrq_1/GATE_N (19%), agg2 sg13g2_inv_4/Y -> sg13g2_sdfbbp_1/SCD (18%).
Reduced model: PRIMA, q = 6 blocks, n = 36 states, s0 = 3e+10 rad/s, J-form (RLC).

## Playback (ngspice 45, tt, transistor-level cells), model against full net
Gates: times 5% or 2 ps, glitch peak 15 mV.

| figure | model | reference | error | bound | ok |
|---|---|---|---|---|---|
| rise quiet delay | 654.02 ps | 654.02 ps | -0.00 ps | 32.70 ps | yes |
| rise quiet wire_delay | 8.76 ps | 8.77 ps | -0.00 ps | 2.00 ps | yes |
| rise quiet slew | 587.16 ps | 587.16 ps | -0.00 ps | 29.36 ps | yes |
| rise same delay | 582.61 ps | 582.68 ps | -0.07 ps | 29.13 ps | yes |
| rise same wire_delay | 2.75 ps | 3.00 ps | -0.25 ps | 2.00 ps | yes |
| rise same slew | 296.39 ps | 296.26 ps | 0.12 ps | 14.81 ps | yes |
| rise opposite delay | 946.86 ps | 947.05 ps | -0.19 ps | 47.35 ps | yes |
| rise opposite wire_delay | 2.66 ps | 2.81 ps | -0.15 ps | 2.00 ps | yes |
| rise opposite slew | 885.37 ps | 885.48 ps | -0.11 ps | 44.27 ps | yes |
| rise same delta delay | -71.41 ps | -71.33 ps | -0.07 ps | 3.57 ps | yes |
| rise opposite delta delay | 292.84 ps | 293.04 ps | -0.19 ps | 14.65 ps | yes |
| fall quiet delay | 544.22 ps | 544.22 ps | 0.00 ps | 27.21 ps | yes |
| fall quiet wire_delay | 9.69 ps | 9.69 ps | 0.00 ps | 2.00 ps | yes |
| fall quiet slew | 436.55 ps | 436.55 ps | 0.00 ps | 21.83 ps | yes |
| fall same delay | 485.98 ps | 485.97 ps | 0.01 ps | 24.30 ps | yes |
| fall same wire_delay | 2.22 ps | 2.05 ps | 0.17 ps | 2.00 ps | yes |
| fall same slew | 237.46 ps | 237.48 ps | -0.02 ps | 11.87 ps | yes |
| fall opposite delay | 751.96 ps | 751.91 ps | 0.05 ps | 37.60 ps | yes |
| fall opposite wire_delay | -7.65 ps | -7.74 ps | 0.09 ps | 2.00 ps | yes |
| fall opposite slew | 670.51 ps | 670.62 ps | -0.10 ps | 33.53 ps | yes |
| fall same delta delay | -58.25 ps | -58.25 ps | 0.01 ps | 2.91 ps | yes |
| fall opposite delta delay | 207.74 ps | 207.69 ps | 0.05 ps | 10.38 ps | yes |
| glitch_low peak | 203.22 mV | 202.87 mV | 0.35 mV | 15.00 mV | yes |
| glitch_low width | 304.35 ps | 305.30 ps | -0.96 ps | 15.27 ps | yes |
| glitch_high peak | -279.70 mV | -279.33 mV | -0.37 mV | 15.00 mV | yes |
| glitch_high width | 372.25 ps | 372.64 ps | -0.39 ps | 18.63 ps | yes |

Signs (full net): rise opposite delta > 0: yes, rise same delta < 0: yes, fall opposite delta > 0: yes, fall same delta < 0: yes, glitch_low peak > 0: yes, glitch_high peak < 0: yes

Quiet state: aggressor outputs held low.  Aggressors aligned at skew 0: each aggressor's driver-pin crossing on the quiet victim driver pin's.  Glitch against the receiver pin's input threshold (Liberty header): glitch_low +202.9 mV stays below 600 mV, glitch_high -279.3 mV stays below 600 mV.  Receiver pin crossing its threshold more than once (delay to the last): none.

## OpenSTA quiet wire delay against ngspice (full net)
Delay calculator dmp_ceff_two_pole (closest to ngspice on resistive flop-driven nets); coupling caps grounded at factor 1 (OpenSTA has no crosstalk analysis).  Gate 10% or 4 ps.

| figure | OpenSTA | ngspice | error | bound | ok |
|---|---|---|---|---|---|
| rise quiet wire delay | 8.75 ps | 8.77 ps | -0.01 ps | 4.00 ps | yes |
| fall quiet wire delay | 8.75 ps | 9.69 ps | -0.94 ps | 4.00 ps | yes |

## Inductance (RLC net)

*INDUC: each run's partial self-inductance (Grover 1946; return current at infinity), no mutual inductance (SPEF has none).  OpenSTA drops *INDUC: it times the net with each inductor shorted (flow.sta_spef).  omega = 1 / (fastest 20-80% slew at the net's driver pin).  Ringing: the receiver pin past its rails while its net switches and the others are still.

| net | run | L' (nH/mm) | R' (ohm/mm) | C' (fF/mm) | Z0 (ohm) | flight (ps) | slew (ps) | omega L'/R' | overshoot full / model (mV) | undershoot full / model (mV) |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| victim | 2039 um | 1.404 | 3.67 | 138.1 | 101 | 28.4 | 439 | 0.87 | 6.1 / 6.1 | 4.5 / 4.6 |
| agg1 | 2071 um | 1.408 | 3.67 | 112.9 | 112 | 26.1 | 103 | 3.73 | 16.6 / 16.8 | 15.7 / 15.6 |
| agg2 | 2005 um | 1.401 | 3.67 | 112.1 | 112 | 25.1 | 174 | 2.19 | 9.1 / 8.9 | 6.7 / 6.7 |

## Worst-case aggressor alignment (full net)

Quiet state: aggressor outputs held low.  Skew: each aggressor's driver-pin 50% crossing minus the quiet victim driver pin's.  A point where the receiver pin crosses its threshold more than once, or before the victim driver pin leaves its rail, is a functional failure, not a delay.

- rise window [-965, +446] ps: from the victim driver pin's departure from its rail (-392 ps) less the aggressor glitch's decay to 10% of its peak (572 ps), to the receiver pin's end of edge (+347 ps) plus the aggressor driver pin's lead (99 ps).
  - same: delay 405.5 ps, delta -248.5 ps (skew 0: -71.3) at (-370.1, -370.1) ps, 15 runs (15 for both edges); functional failures: none.
  - opposite: delay 961.6 ps, delta +307.6 ps (skew 0: +293.0) at (+98.5, +98.5) ps, 16 runs (16 for both edges); functional failures: +100..+164 ps (receiver pin crosses its 0.60 V threshold 3 times).
- fall window [-1114, +349] ps: from the victim driver pin's departure from its rail (-317 ps) less the aggressor glitch's decay to 10% of its peak (797 ps), to the receiver pin's end of edge (+250 ps) plus the aggressor driver pin's lead (99 ps).
  - same: delay 334.7 ps, delta -209.6 ps (skew 0: -58.3) at (-339.3, -339.3) ps, 14 runs (15 for both edges); functional failures: none.
  - opposite: delay 763.1 ps, delta +218.8 ps (skew 0: +207.7) at (-147.3, -107.3) ps, 16 runs (16 for both edges); functional failures: none.
- glitch_low: peak +203.9 mV (skew 0: +202.9), width 307 ps at relative skews (+0.0, +8.2) ps, 11 runs; below the 600 mV threshold.
- glitch_high: peak -285.9 mV (skew 0: -279.3), width 367 ps at relative skews (+0.0, -52.0) ps, 11 runs; below the 600 mV threshold.

Model against net at the worst points:

| figure | model | reference | error | bound | ok |
|---|---|---|---|---|---|
| worst rise same delay at model skews | 405.35 ps | 405.46 ps | -0.11 ps | 20.27 ps | yes |
| worst rise same wire_delay at model skews | -8.18 ps | -7.99 ps | -0.18 ps | 2.00 ps | yes |
| worst rise same slew at model skews | 435.20 ps | 435.17 ps | 0.03 ps | 21.76 ps | yes |
| worst rise same delta delay at model skews | -248.67 ps | -248.55 ps | -0.11 ps | 12.43 ps | yes |
| worst rise same delta delay | -248.67 ps | -248.54 ps | -0.12 ps | 12.43 ps | yes |
| worst rise same skew | -370.16 ps | -370.06 ps | -0.10 ps | 2.00 ps | yes |
| worst rise opposite delay at model skews | 961.60 ps | 961.63 ps | -0.03 ps | 48.08 ps | yes |
| worst rise opposite wire_delay at model skews | 17.85 ps | 18.04 ps | -0.19 ps | 2.00 ps | yes |
| worst rise opposite slew at model skews | 904.00 ps | 904.01 ps | -0.00 ps | 45.20 ps | yes |
| worst rise opposite delta delay at model skews | 307.59 ps | 307.62 ps | -0.03 ps | 15.38 ps | yes |
| worst rise opposite delta delay | 307.59 ps | 307.63 ps | -0.04 ps | 15.38 ps | yes |
| worst rise opposite skew | 98.53 ps | 98.55 ps | -0.02 ps | 2.00 ps | yes |
| worst fall same delay at model skews | 335.04 ps | 334.98 ps | 0.06 ps | 16.75 ps | yes |
| worst fall same wire_delay at model skews | -4.97 ps | -5.07 ps | 0.10 ps | 2.00 ps | yes |
| worst fall same slew at model skews | 349.04 ps | 348.75 ps | 0.30 ps | 17.44 ps | yes |
| worst fall same delta delay at model skews | -209.18 ps | -209.24 ps | 0.06 ps | 10.46 ps | yes |
| worst fall same delta delay | -209.18 ps | -209.56 ps | 0.38 ps | 10.48 ps | yes |
| worst fall same skew | -336.82 ps | -339.28 ps | 2.46 ps | 2.00 ps | **NO** |
| worst fall opposite delay at model skews | 763.02 ps | 762.96 ps | 0.06 ps | 38.15 ps | yes |
| worst fall opposite wire_delay at model skews | 12.05 ps | 11.90 ps | 0.14 ps | 2.00 ps | yes |
| worst fall opposite slew at model skews | 476.67 ps | 476.53 ps | 0.14 ps | 23.83 ps | yes |
| worst fall opposite delta delay at model skews | 218.80 ps | 218.74 ps | 0.06 ps | 10.94 ps | yes |
| worst fall opposite delta delay | 218.80 ps | 218.83 ps | -0.03 ps | 10.94 ps | yes |
| worst fall opposite skew | -146.40 ps | -147.33 ps | 0.93 ps | 2.00 ps | yes |
| worst glitch_low peak at model skews | 203.49 mV | 203.87 mV | -0.38 mV | 15.00 mV | yes |
| worst glitch_low width at model skews | 309.70 ps | 308.30 ps | 1.40 ps | 15.41 ps | yes |
| worst glitch_low peak | 203.49 mV | 203.94 mV | -0.45 mV | 15.00 mV | yes |
| worst glitch_low skew | 10.33 ps | 8.24 ps | 2.09 ps | 2.00 ps | **NO** |
| worst glitch_high peak at model skews | -285.96 mV | -285.95 mV | -0.01 mV | 15.00 mV | yes |
| worst glitch_high width at model skews | 367.70 ps | 367.31 ps | 0.39 ps | 18.37 ps | yes |
| worst glitch_high peak | -285.96 mV | -285.92 mV | -0.04 mV | 15.00 mV | yes |
| worst glitch_high skew | -53.14 ps | -51.97 ps | -1.17 ps | 2.00 ps | yes |

## The kit's shipped timing tables against ngspice (full net)

Liberty NLDM cell_rise/cell_fall of each arc (timing sense from the Liberty), bilinear in the stimulus slew (SDC, 20-80%) and the net's total capacitance (ground + coupling grounded + receiver pin); ngspice: the victim's quiet CLK->Q at its driver pin, each aggressor's input -> driver pin with the victim still.  Error = (ngspice - table) / table; the cells' spice netlists have no layout parasitics (plain: median gate 25%).

| case | net | arc | cell | sense | slew ps | load fF | table ps | ngspice ps | error % |
|---|---|---|---|---|---:|---:|---:|---:|---:|
| q2_clk_tm2_2000_rlc | victim | CLK rise -> Q rise (cell_rise, line 9449) | sg13g2_dfrbp_2 | rising_edge non_unate | 100.0 | 284.35 | 665.93 | 645.25 | -3.11 |
| q2_clk_tm2_2000_rlc | victim | CLK rise -> Q fall (cell_fall, line 9475) | sg13g2_dfrbp_2 | rising_edge non_unate | 100.0 | 284.35 | 564.31 | 534.53 | -5.28 |
| q2_clk_tm2_2000_rlc | agg1 | A rise -> X rise (cell_rise, line 8558) | sg13g2_buf_8 | positive_unate | 100.0 | 235.87 | 185.91 | 155.71 | -16.25 |
| q2_clk_tm2_2000_rlc | agg1 | A fall -> X fall (cell_fall, line 8584) | sg13g2_buf_8 | positive_unate | 100.0 | 235.87 | 182.09 | 150.51 | -17.34 |
| q2_clk_tm2_2000_rlc | agg2 | A fall -> Y rise (cell_rise, line 16756) | sg13g2_inv_4 | negative_unate | 100.0 | 226.73 | 223.09 | 198.90 | -10.84 |
| q2_clk_tm2_2000_rlc | agg2 | A rise -> Y fall (cell_fall, line 16782) | sg13g2_inv_4 | negative_unate | 100.0 | 226.73 | 197.91 | 164.68 | -16.79 |

| arc kind | arcs | median error % | median abs % | worst % | worst case |
|---|---:|---:|---:|---:|---|
| sg13g2_buf_8 A->X fall | 1 | -17.34 | 17.34 | -17.34 | q2_clk_tm2_2000_rlc |
| sg13g2_buf_8 A->X rise | 1 | -16.25 | 16.25 | -16.25 | q2_clk_tm2_2000_rlc |
| sg13g2_dfrbp_2 CLK->Q fall | 1 | -5.28 | 5.28 | -5.28 | q2_clk_tm2_2000_rlc |
| sg13g2_dfrbp_2 CLK->Q rise | 1 | -3.11 | 3.11 | -3.11 | q2_clk_tm2_2000_rlc |
| sg13g2_inv_4 A->Y fall | 1 | -16.79 | 16.79 | -16.79 | q2_clk_tm2_2000_rlc |
| sg13g2_inv_4 A->Y rise | 1 | -10.84 | 10.84 | -10.84 | q2_clk_tm2_2000_rlc |
| all | 6 | -13.54 | 13.54 | -17.34 | q2_clk_tm2_2000_rlc |

Median |error| over 6 arcs: 13.54% (gate: at most 25%, plain netlists; met).

## Crosstalk in timing: OpenSTA with the kit's SDF against the whole path

The SDF (q2_clk_tm2_2000_rlc.sdf beside this report) adds the reduced model's worst-case crosstalk to OpenSTA's own delays: INCREMENT IOPATH on the victim driver's CLK -> Q (the change at its driver pin) and INCREMENT INTERCONNECT on the wire (the change of the wire delay), (min::max) = (worst same-direction :: worst opposite-direction delta); OpenSTA ignores the typ slot.  ngspice: the independent simulation's whole-path runs (full net, receiving cell live, its Q loaded by the SDC's output load), quiet and at the model's worst skews.  Arrivals from the launching clock edge; OpenSTA's quiet rows are without the SDF.  Gate 10% (the specification's, over whole timed paths).

| path | OpenSTA | ngspice | error | bound | ok |
|---|---|---|---|---|---|
| u_vrcv/CLK rise quiet max arrival | 669.04 ps | 654.03 ps | 15.02 ps | 65.40 ps | yes |
| u_vrcv/CLK rise quiet min arrival | 668.39 ps | 654.03 ps | 14.37 ps | 65.40 ps | yes |
| u_vrcv/CLK rise min arrival | 419.73 ps | 405.47 ps | 14.25 ps | 40.55 ps | yes |
| u_vrcv/CLK rise max arrival | 976.63 ps | 961.64 ps | 14.99 ps | 96.16 ps | yes |
| u_vrcv/CLK fall quiet max arrival | 566.65 ps | 544.23 ps | 22.42 ps | 54.42 ps | yes |
| u_vrcv/CLK fall quiet min arrival | 566.03 ps | 544.23 ps | 21.80 ps | 54.42 ps | yes |
| u_vrcv/CLK fall min arrival | 356.85 ps | 334.99 ps | 21.86 ps | 33.50 ps | yes |
| u_vrcv/CLK fall max arrival | 785.45 ps | 762.98 ps | 22.47 ps | 76.30 ps | yes |
| u_vrcv/Q rise (victim rise) quiet max arrival | 1016.97 ps | 998.10 ps | 18.86 ps | 99.81 ps | yes |
| u_vrcv/Q rise (victim rise) quiet min arrival | 1016.16 ps | 998.10 ps | 18.05 ps | 99.81 ps | yes |
| u_vrcv/Q rise (victim rise) min arrival | 755.64 ps | 737.59 ps | 18.05 ps | 73.76 ps | yes |
| u_vrcv/Q rise (victim rise) max arrival | 1328.80 ps | 1309.93 ps | 18.86 ps | 130.99 ps | yes |

The receiver pin clocks its cell: the victim net is a generated clock (divide by 2 at the victim driver pin, propagated) so that OpenSTA goes on through it to u_vrcv/Q, which the victim's rise moves (rise).  SDF carries no slew, so OpenSTA would time the receiving cell with its quiet slew at the pin; the move crosstalk makes there (the model's whole-path runs: pin to Q against quiet) goes as INCREMENT IOPATH on the receiving cell, for that Q edge (the other left without an entry).

Each SDF entry as OpenSTA annotates it (arc delay with the SDF minus without) against the same share of the stage delta in the ngspice runs:

| entry | OpenSTA | ngspice | error | bound | ok |
|---|---|---|---|---|---|
| SDF IOPATH rise min | -231.72 ps | -231.80 ps | 0.08 ps | 2.32 ps | yes |
| SDF IOPATH rise max | 298.50 ps | 298.34 ps | 0.17 ps | 2.98 ps | yes |
| SDF IOPATH fall min | -194.52 ps | -194.48 ps | -0.04 ps | 1.94 ps | yes |
| SDF IOPATH fall max | 216.45 ps | 216.51 ps | -0.06 ps | 2.17 ps | yes |
| SDF INTERCONNECT rise min | -16.94 ps | -16.75 ps | -0.19 ps | 0.50 ps | yes |
| SDF INTERCONNECT rise max | 9.08 ps | 9.28 ps | -0.19 ps | 0.50 ps | yes |
| SDF INTERCONNECT fall min | -14.66 ps | -14.76 ps | 0.10 ps | 0.50 ps | yes |
| SDF INTERCONNECT fall max | 2.35 ps | 2.24 ps | 0.11 ps | 0.50 ps | yes |
| SDF IOPATH receiving cell rise min | -11.85 ps | -11.97 ps | 0.11 ps | 0.50 ps | yes |
| SDF IOPATH receiving cell rise max | 4.24 ps | 4.22 ps | 0.02 ps | 0.50 ps | yes |
| SDF IOPATH receiving cell fall min | 0.00 ps | 0.00 ps | 0.00 ps | 0.50 ps | yes |
| SDF IOPATH receiving cell fall max | 0.00 ps | 0.00 ps | 0.00 ps | 0.50 ps | yes |
| SDF ABSOLUTE IOPATH rise min | 645.25 ps | 645.26 ps | -0.01 ps | 6.45 ps | yes |
| SDF ABSOLUTE IOPATH rise max | 645.25 ps | 645.26 ps | -0.01 ps | 6.45 ps | yes |
| SDF ABSOLUTE INTERCONNECT rise min | 8.77 ps | 8.76 ps | 0.00 ps | 0.50 ps | yes |
| SDF ABSOLUTE INTERCONNECT rise max | 8.77 ps | 8.76 ps | 0.00 ps | 0.50 ps | yes |
| SDF ABSOLUTE IOPATH fall min | 534.53 ps | 534.54 ps | -0.02 ps | 5.35 ps | yes |
| SDF ABSOLUTE IOPATH fall max | 534.53 ps | 534.54 ps | -0.02 ps | 5.35 ps | yes |
| SDF ABSOLUTE INTERCONNECT fall min | 9.69 ps | 9.69 ps | 0.00 ps | 0.50 ps | yes |
| SDF ABSOLUTE INTERCONNECT fall max | 9.69 ps | 9.69 ps | 0.00 ps | 0.50 ps | yes |
| SDF ABSOLUTE IOPATH receiving cell rise min | 344.08 ps | 344.08 ps | 0.00 ps | 3.44 ps | yes |
| SDF ABSOLUTE IOPATH receiving cell rise max | 344.08 ps | 344.08 ps | 0.00 ps | 3.44 ps | yes |

OpenSTA with the kit's quiet delays in place of its own (q2_clk_tm2_2000_rlc_quiet.sdf, the ABSOLUTE variant: the model's quiet CLK -> Q, wire and receiving-cell delays) and the crosstalk SDF on top: what is left when OpenSTA's own delay calculation (the shipped Liberty) is taken out.  Gate 0.5% or 1 ps.

| path | OpenSTA | ngspice | error | bound | ok |
|---|---|---|---|---|---|
| u_vrcv/CLK rise quiet max arrival | 654.02 ps | 654.03 ps | -0.01 ps | 3.27 ps | yes |
| u_vrcv/CLK rise quiet min arrival | 654.02 ps | 654.03 ps | -0.01 ps | 3.27 ps | yes |
| u_vrcv/CLK rise min arrival | 405.35 ps | 405.47 ps | -0.12 ps | 2.03 ps | yes |
| u_vrcv/CLK rise max arrival | 961.60 ps | 961.64 ps | -0.03 ps | 4.81 ps | yes |
| u_vrcv/CLK fall quiet max arrival | 544.22 ps | 544.23 ps | -0.01 ps | 2.72 ps | yes |
| u_vrcv/CLK fall quiet min arrival | 544.22 ps | 544.23 ps | -0.01 ps | 2.72 ps | yes |
| u_vrcv/CLK fall min arrival | 335.04 ps | 334.99 ps | 0.05 ps | 1.67 ps | yes |
| u_vrcv/CLK fall max arrival | 763.02 ps | 762.98 ps | 0.04 ps | 3.81 ps | yes |
| u_vrcv/Q rise (victim rise) quiet max arrival | 998.09 ps | 998.10 ps | -0.01 ps | 4.99 ps | yes |
| u_vrcv/Q rise (victim rise) quiet min arrival | 998.09 ps | 998.10 ps | -0.01 ps | 4.99 ps | yes |
| u_vrcv/Q rise (victim rise) min arrival | 737.58 ps | 737.59 ps | -0.01 ps | 3.69 ps | yes |
| u_vrcv/Q rise (victim rise) max arrival | 1309.93 ps | 1309.93 ps | -0.01 ps | 6.55 ps | yes |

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

Pictures, written beside this report by the main job (README: only the default case's are committed): q2_clk_tm2_2000_rlc_bode.png (Z(s), full net and model), q2_clk_tm2_2000_rlc_waveforms.png (receiver pins, full net against model), q2_clk_tm2_2000_rlc_path.png (the whole timed path, OpenSTA's arrivals marked).

Wall time 324 s.
