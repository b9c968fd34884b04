# Alignment search against dense sweeps (full nets)

Written by scripts/alignment_sweep.py.  Skews: each aggressor's driver-pin 50% crossing minus the quiet victim driver pin's (glitch: minus the first aggressor's).  Same direction: the smallest delay; opposite: the largest; points where the receiver pin crosses its threshold more than once, or before the victim driver pin leaves its rail, are functional failures and not delays.  'worse by' is how much worse the sweep's worst is than the search's (goal: at most +1 ps).  A search point is one victim edge; a run carries one rise and one fall point.

spine_rc: window rise [-909, +369] ps, fall [-1068, +277] ps.
q1_gaten_m3_600_3agg: window rise [-690, +305] ps, fall [-814, +233] ps.

| case | figure | search | sweep | worse by |
|---|---|---|---|---|
| spine_rc | rise same | 212.02 ps at (-361.5, -361.5) ps, 16 points / 17 runs | 211.61 ps at (-362.0, -362.0) ps, 639 points / 674 runs | +0.41 ps |
| spine_rc | rise opposite | 1131.78 ps at (+296.9, +56.9) ps, 16 points / 17 runs | 1101.51 ps at (+60.0, +60.0) ps, 639 points / 674 runs | -30.27 ps |
| spine_rc | fall same | 191.04 ps at (-286.0, -286.0) ps, 16 points / 17 runs | 191.04 ps at (-286.0, -286.0) ps, 673 points / 674 runs | -0.01 ps |
| spine_rc | fall opposite | 916.27 ps at (+229.0, +60.7) ps, 16 points / 17 runs | 900.12 ps at (+64.0, +64.0) ps, 673 points / 674 runs | -16.15 ps |
| spine_rc | glitch_low | +651.77 mV at (+0.0, +0.0) ps, 10 points / 10 runs | +651.77 mV at (+0.0, +0.0) ps, 69 points / 70 runs | +0.00 mV |
| spine_rc | glitch_high | -738.57 mV at (+0.0, +1.4) ps, 12 points / 12 runs | -738.45 mV at (+0.0, +0.0) ps, 69 points / 70 runs | -0.12 mV |
| q1_gaten_m3_600_3agg | rise same | 244.97 ps at (-305.6, -305.6, -305.6) ps, 14 points / 14 runs | 244.99 ps at (-304.0, -304.0, -304.0) ps, 498 points / 525 runs | -0.02 ps |
| q1_gaten_m3_600_3agg | rise opposite | 817.46 ps at (+66.5, +106.5, +66.5) ps, 16 points / 16 runs | 816.02 ps at (+68.0, +68.0, +68.0) ps, 498 points / 525 runs | -1.43 ps |
| q1_gaten_m3_600_3agg | fall same | 212.38 ps at (-253.7, -253.7, -253.7) ps, 14 points / 14 runs | 212.37 ps at (-254.0, -254.0, -254.0) ps, 524 points / 525 runs | +0.01 ps |
| q1_gaten_m3_600_3agg | fall opposite | 676.08 ps at (+63.5, +183.5, +63.5) ps, 16 points / 16 runs | 672.45 ps at (+72.0, +72.0, +72.0) ps, 524 points / 525 runs | -3.63 ps |

Per-aggressor grid (spine_rc, every 10 ps about the dense sweep's worst, each aggressor: same -100..+100 ps; opposite -100..+400 ps):

| case | figure | search | grid | worse by |
|---|---|---|---|---|
| spine_rc | rise same | 212.02 ps at (-361.5, -361.5) ps, 16 points / 17 runs | 211.42 ps at (-412.0, -332.0) ps, 441 points / 442 runs | +0.60 ps |
| spine_rc | rise opposite | 1131.78 ps at (+296.9, +56.9) ps, 16 points / 17 runs | 1134.51 ps at (+310.0, +60.0) ps, 1681 points / 1682 runs | +2.73 ps **over 1 ps** |
| spine_rc | fall same | 191.04 ps at (-286.0, -286.0) ps, 16 points / 17 runs | 190.42 ps at (-316.0, -256.0) ps, 441 points / 442 runs | +0.62 ps |
| spine_rc | fall opposite | 916.27 ps at (+229.0, +60.7) ps, 16 points / 17 runs | 919.80 ps at (+254.0, +64.0) ps, 1024 points / 1682 runs | +3.53 ps **over 1 ps** |

Against the common-skew sweeps the search is at most +0.41 ps short (spine_rc rise same); against the per-aggressor grid, +3.53 ps (spine_rc fall opposite).  A negative figure: the search found worse than the sweep (an aggressor alone past the common cliff, or a point between the grid's).  Where the search falls short of a sweep by more than the goal, UNMET.md lists it.
