# Each case's playback lead, settle and final

Measured by scripts/settle.py at the long timing (lead 1 ns, settle and
final 3 ns), full net and reduced model, skew 0 and the worst-alignment
search (every run of both nets).  Settle: the latest time after a CLK edge that another
follows (a run's rise window) that any driver or receiver pin is more than 1 mV
from where it comes to rest at the window's end; final: the same in a run's last window
(after its fall CLK edge, or a glitch run's aim); each chosen 10% more, up to
100 ps.  Lead: the shortest that clips neither skew window nor the glitch
half width; chosen: 50 ps more, up to 100 ps.  None
past the long timing.  A run is t0 + lead + settle + final long, a glitch_low run t0 + final
(the first CLK edge t0 = lead + 0.1 ns, at least
0.5 ns).

| case | lead needed (ps) | lead chosen (ns) | settle measured (ps) | set by | settle chosen (ns) | final measured (ps) | set by | final chosen (ns) | cases.py lead, settle, final (ns) |
|---|---:|---:|---:|---|---:|---:|---|---:|---:|
| spine_rc | 875 | 1.0 | 2796 | v(r_victim) in search/opposite_06 | 3.0 | 2079 | v(r_victim) in search/opposite_05 | 2.3 | 1.0, 3.0, 2.3 |
| q1_gaten_m2_50 | 224 | 0.3 | 567 | v(r_victim) in search/opposite_05 | 0.7 | 442 | v(r_victim) in search/opposite_05 | 0.5 | 0.3, 0.7, 0.5 |
| q1_scd_m3_1000_3agg | 1059 (past the long lead: its window is clipped) | 1.0 | 2946 | v(r_victim) in search/opposite_06 | 3.0 | 2481 | v(r_victim) in search/opposite_06 | 2.8 | 1.0, 3.0, 2.8 |
| q1_gate_m2_300_low | 236 | 0.3 | 733 | v(r_victim) in search/opposite_06 | 0.9 | 627 | v(r_victim) in search/opposite_06 | 0.7 | 0.3, 0.9, 0.7 |
| q1_rstb_m3_250 | 480 | 0.6 | 1595 | v(r_victim) in search/opposite_06 | 1.8 | 1132 | v(r_victim) in search/opposite_05 | 1.3 | 0.6, 1.8, 1.3 |
| q1_clk_m2_1000 | 1165 (past the long lead: its window is clipped) | 1.0 | 2966 | v(r_victim) in search/opposite_06 | 3.0 | 2666 | v(r_victim) in search/opposite_06 | 3.0 | 1.0, 3.0, 3.0 |
| q1_gaten_m3_600_3agg | 672 | 0.8 | 2251 | v(r_victim) in search/opposite_06 | 2.5 | 1592 | v(r_victim) in search/opposite_06 | 1.8 | 0.8, 2.5, 1.8 |
| q1_scd_m2_150 | 239 | 0.3 | 736 | v(r_victim) in search/opposite_06 | 0.9 | 557 | v(r_victim) in search/opposite_05 | 0.7 | 0.3, 0.9, 0.7 |
| q2_gaten_m3_600_3agg | 505 | 0.6 | 1809 | v(r_victim) in search/opposite_06 | 2.0 | 1344 | v(r_victim) in search/opposite_06 | 1.5 | 0.6, 2.0, 1.5 |
| q2_scd_m2_80 | 233 | 0.3 | 674 | v(r_victim) in search/opposite_06 | 0.8 | 542 | v(r_victim) in search/opposite_05 | 0.6 | 0.3, 0.8, 0.6 |
| q2_gate_m3_1200 | 798 | 0.9 | 2556 | v(r_victim) in search/opposite_06 | 2.9 | 1964 | v(r_victim) in search/opposite_06 | 2.2 | 0.9, 2.9, 2.2 |
| q2_clk_m2_300_3agg | 258 | 0.4 | 878 | v(r_victim) in search/opposite_06 | 1.0 | 662 | v(r_victim) in search/opposite_06 | 0.8 | 0.4, 1.0, 0.8 |
| q2_rstb_m3_200_low | 206 | 0.3 | 461 | v(r_victim) in search/opposite_05 | 0.6 | 396 | v(r_agg1) in search/same_05 | 0.5 | 0.3, 0.6, 0.5 |
| q2_clk_m3_400_3agg | 396 | 0.5 | 1424 | v(r_victim) in search/opposite_06 | 1.6 | 1106 | v(r_victim) in search/opposite_06 | 1.3 | 0.5, 1.6, 1.3 |
| q2_rstb_m2_1000 | 644 | 0.7 | 2054 | v(r_victim) in search/opposite_06 | 2.3 | 1580 | v(r_victim) in search/opposite_06 | 1.8 | 0.7, 2.3, 1.8 |
| q2_gate_m2_60 | 217 | 0.3 | 549 | v(r_victim) in search/opposite_05 | 0.7 | 557 | v(r_victim) in opposite | 0.7 | 0.3, 0.7, 0.7 |
| q2_clk_tm2_2000_rlc | 943 | 1.0 | 2761 | v(d_victim) in search/opposite_06 | 3.0 | 2019 | v(r_victim) in search/opposite_06 | 2.3 | 1.0, 3.0, 2.3 |
| q1_gaten_tm1_1500_3agg_rlc | 1115 (past the long lead: its window is clipped) | 1.0 | 2951 | v(r_victim) in search/opposite_06 | 3.0 | 2471 | v(r_victim) in search/opposite_06 | 2.8 | 1.0, 3.0, 2.8 |
| q2_scd_tm2_2500_rlc | 1187 (past the long lead: its window is clipped) | 1.0 | 2946 | v(r_victim) in search/opposite_06 | 3.0 | 2486 | v(r_victim) in search/opposite_06 | 2.8 | 1.0, 3.0, 2.8 |
