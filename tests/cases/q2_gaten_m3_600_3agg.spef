*SPEF "IEEE 1481-1998"
*DESIGN "q2_gaten_m3_600_3agg"
*DATE "urcouplingreduce case (deterministic)"
*VENDOR "urcouplingreduce"
*PROGRAM "urcouplingreduce.spef"
*VERSION "0.1"
*DESIGN_FLOW "PIN_CAP NONE" "NAME_SCOPE LOCAL"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 NS
*C_UNIT 1 FF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

*D_NET victim 136.608
*CONN
*I u_vdrv:Q O *D sg13g2_dfrbp_2
*I u_vrcv:GATE_N I *D sg13g2_dllrq_1
*CAP
1 victim:1 0.40191
2 victim:2 0.40191
3 victim:3 0.270926
4 victim:4 0.33545
5 victim:5 0.90847
6 victim:6 1.75242
7 victim:7 1.81694
8 victim:8 1.81694
9 victim:9 1.81694
10 victim:10 1.81694
11 victim:11 1.81694
12 victim:12 1.81694
13 victim:13 1.39356
14 victim:14 0.90847
15 victim:15 1.33185
16 victim:16 1.37601
17 victim:17 0.90847
18 victim:18 1.3494
19 victim:19 1.81694
20 victim:20 1.81694
21 victim:21 1.81694
22 victim:22 1.81694
23 victim:23 1.81694
24 victim:24 1.81694
25 victim:25 1.81694
26 victim:26 1.81694
27 victim:27 1.81694
28 victim:28 1.81694
29 victim:29 1.73086
30 victim:30 0.90847
31 victim:31 0.420468
32 victim:32 0.33439
33 victim:33 0.383556
34 victim:34 0.383556
35 victim:3 agg1:4 0.179496
36 victim:4 agg1:5 0.222245
37 victim:5 agg1:6 0.601885
38 victim:6 agg1:7 1.16102
39 victim:7 agg1:8 1.20377
40 victim:8 agg1:9 1.20377
41 victim:9 agg1:10 1.20377
42 victim:10 agg1:11 1.20377
43 victim:11 agg1:12 1.20377
44 victim:12 agg1:13 1.20377
45 victim:13 agg1:14 0.923272
46 victim:14 agg1:15 0.601885
47 victim:15 agg1:16 0.882382
48 victim:16 agg1:17 0.911645
49 victim:17 agg1:18 0.601885
50 victim:18 agg1:19 0.89401
51 victim:19 agg1:20 1.20377
52 victim:20 agg1:21 1.20377
53 victim:21 agg1:22 1.20377
54 victim:22 agg1:23 1.20377
55 victim:23 agg1:24 1.20377
56 victim:24 agg1:25 1.20377
57 victim:25 agg1:26 1.20377
58 victim:26 agg1:27 1.20377
59 victim:27 agg1:28 1.20377
60 victim:28 agg1:29 1.20377
61 victim:29 agg1:30 1.14674
62 victim:30 agg1:31 0.601885
63 victim:31 agg1:32 0.278571
64 victim:32 agg1:33 0.221542
65 victim:5 agg2:3 1.41546
66 victim:6 agg2:4 2.93914
67 victim:7 agg2:5 3.04736
68 victim:8 agg2:6 3.04736
69 victim:9 agg2:7 3.04736
70 victim:10 agg2:8 3.04736
71 victim:11 agg2:9 3.04736
72 victim:12 agg2:10 3.04736
73 victim:13 agg2:11 2.33728
74 victim:14 agg2:12 0.813597
75 victim:17 agg3:3 0.739519
76 victim:18 agg3:4 2.2632
77 victim:19 agg3:5 3.04736
78 victim:20 agg3:6 3.04736
79 victim:21 agg3:7 3.04736
80 victim:22 agg3:8 3.04736
81 victim:23 agg3:9 3.04736
82 victim:24 agg3:10 3.04736
83 victim:25 agg3:11 3.04736
84 victim:26 agg3:12 3.04736
85 victim:27 agg3:13 3.04736
86 victim:28 agg3:14 3.04736
87 victim:29 agg3:15 2.90299
88 victim:30 agg3:16 1.37931
*RES
1 u_vdrv:Q victim:1 20
2 victim:1 victim:2 4.7212
3 victim:2 victim:3 20
4 victim:3 victim:4 3.48436
5 victim:4 victim:5 0.82984
6 victim:5 victim:6 10.8539
7 victim:6 victim:7 11.6838
8 victim:7 victim:8 11.6838
9 victim:8 victim:9 11.6838
10 victim:9 victim:10 11.6838
11 victim:10 victim:11 11.6838
12 victim:11 victim:12 11.6838
13 victim:12 victim:13 11.6838
14 victim:13 victim:14 6.23876
15 victim:14 victim:15 5.445
16 victim:15 victim:16 11.6838
17 victim:16 victim:17 6.01304
18 victim:17 victim:18 5.67072
19 victim:18 victim:19 11.6838
20 victim:19 victim:20 11.6838
21 victim:20 victim:21 11.6838
22 victim:21 victim:22 11.6838
23 victim:22 victim:23 11.6838
24 victim:23 victim:24 11.6838
25 victim:24 victim:25 11.6838
26 victim:25 victim:26 11.6838
27 victim:26 victim:27 11.6838
28 victim:27 victim:28 11.6838
29 victim:28 victim:29 11.6838
30 victim:29 victim:30 10.5767
31 victim:30 victim:31 1.10704
32 victim:31 victim:32 4.30056
33 victim:32 victim:33 20
34 victim:33 victim:34 4.5056
35 victim:34 u_vrcv:GATE_N 20
*END

*D_NET agg1 75.5503
*CONN
*I u_agg1:Y O *D sg13g2_inv_4
*I u_a1rcv:CLK I *D sg13g2_dfrbp_1
*CAP
1 agg1:1 0.409214
2 agg1:2 0.409214
3 agg1:3 0.637544
4 agg1:4 0.90847
5 agg1:5 0.33545
6 agg1:6 0.90847
7 agg1:7 1.75242
8 agg1:8 1.81694
9 agg1:9 1.81694
10 agg1:10 1.81694
11 agg1:11 1.81694
12 agg1:12 1.81694
13 agg1:13 1.81694
14 agg1:14 1.39356
15 agg1:15 0.90847
16 agg1:16 1.33185
17 agg1:17 1.37601
18 agg1:18 0.90847
19 agg1:19 1.3494
20 agg1:20 1.81694
21 agg1:21 1.81694
22 agg1:22 1.81694
23 agg1:23 1.81694
24 agg1:24 1.81694
25 agg1:25 1.81694
26 agg1:26 1.81694
27 agg1:27 1.81694
28 agg1:28 1.81694
29 agg1:29 1.81694
30 agg1:30 1.73086
31 agg1:31 0.90847
32 agg1:32 0.420468
33 agg1:33 0.90847
34 agg1:34 0.57408
35 agg1:35 0.409776
36 agg1:36 0.409776
37 agg1:4 victim:3 0.179496
38 agg1:5 victim:4 0.222245
39 agg1:6 victim:5 0.601885
40 agg1:7 victim:6 1.16102
41 agg1:8 victim:7 1.20377
42 agg1:9 victim:8 1.20377
43 agg1:10 victim:9 1.20377
44 agg1:11 victim:10 1.20377
45 agg1:12 victim:11 1.20377
46 agg1:13 victim:12 1.20377
47 agg1:14 victim:13 0.923272
48 agg1:15 victim:14 0.601885
49 agg1:16 victim:15 0.882382
50 agg1:17 victim:16 0.911645
51 agg1:18 victim:17 0.601885
52 agg1:19 victim:18 0.89401
53 agg1:20 victim:19 1.20377
54 agg1:21 victim:20 1.20377
55 agg1:22 victim:21 1.20377
56 agg1:23 victim:22 1.20377
57 agg1:24 victim:23 1.20377
58 agg1:25 victim:24 1.20377
59 agg1:26 victim:25 1.20377
60 agg1:27 victim:26 1.20377
61 agg1:28 victim:27 1.20377
62 agg1:29 victim:28 1.20377
63 agg1:30 victim:29 1.14674
64 agg1:31 victim:30 0.601885
65 agg1:32 victim:31 0.278571
66 agg1:33 victim:32 0.221542
*RES
1 u_agg1:Y agg1:1 20
2 agg1:1 agg1:2 4.807
3 agg1:2 agg1:3 20
4 agg1:3 agg1:4 8.1994
5 agg1:4 agg1:5 3.48436
6 agg1:5 agg1:6 0.82984
7 agg1:6 agg1:7 10.8539
8 agg1:7 agg1:8 11.6838
9 agg1:8 agg1:9 11.6838
10 agg1:9 agg1:10 11.6838
11 agg1:10 agg1:11 11.6838
12 agg1:11 agg1:12 11.6838
13 agg1:12 agg1:13 11.6838
14 agg1:13 agg1:14 11.6838
15 agg1:14 agg1:15 6.23876
16 agg1:15 agg1:16 5.445
17 agg1:16 agg1:17 11.6838
18 agg1:17 agg1:18 6.01304
19 agg1:18 agg1:19 5.67072
20 agg1:19 agg1:20 11.6838
21 agg1:20 agg1:21 11.6838
22 agg1:21 agg1:22 11.6838
23 agg1:22 agg1:23 11.6838
24 agg1:23 agg1:24 11.6838
25 agg1:24 agg1:25 11.6838
26 agg1:25 agg1:26 11.6838
27 agg1:26 agg1:27 11.6838
28 agg1:27 agg1:28 11.6838
29 agg1:28 agg1:29 11.6838
30 agg1:29 agg1:30 11.6838
31 agg1:30 agg1:31 10.5767
32 agg1:31 agg1:32 1.10704
33 agg1:32 agg1:33 4.30056
34 agg1:33 agg1:34 7.3832
35 agg1:34 agg1:35 20
36 agg1:35 agg1:36 4.8136
37 agg1:36 u_a1rcv:CLK 20
*END

*D_NET agg2 42.6237
*CONN
*I u_agg2:X O *D sg13g2_buf_8
*I u_a2rcv:SCD I *D sg13g2_sdfbbp_1
*CAP
1 agg2:1 0.363517
2 agg2:2 0.363517
3 agg2:3 0.843946
4 agg2:4 1.75242
5 agg2:5 1.81694
6 agg2:6 1.81694
7 agg2:7 1.81694
8 agg2:8 1.81694
9 agg2:9 1.81694
10 agg2:10 1.81694
11 agg2:11 1.39356
12 agg2:12 0.485095
13 agg2:13 0.365203
14 agg2:14 0.365203
15 agg2:3 victim:5 1.41546
16 agg2:4 victim:6 2.93914
17 agg2:5 victim:7 3.04736
18 agg2:6 victim:8 3.04736
19 agg2:7 victim:9 3.04736
20 agg2:8 victim:10 3.04736
21 agg2:9 victim:11 3.04736
22 agg2:10 victim:12 3.04736
23 agg2:11 victim:13 2.33728
24 agg2:12 victim:14 0.813597
*RES
1 u_agg2:X agg2:1 20
2 agg2:1 agg2:2 4.2702
3 agg2:2 agg2:3 20
4 agg2:3 agg2:4 10.8539
5 agg2:4 agg2:5 11.6838
6 agg2:5 agg2:6 11.6838
7 agg2:6 agg2:7 11.6838
8 agg2:7 agg2:8 11.6838
9 agg2:8 agg2:9 11.6838
10 agg2:9 agg2:10 11.6838
11 agg2:10 agg2:11 11.6838
12 agg2:11 agg2:12 6.23876
13 agg2:12 agg2:13 20
14 agg2:13 agg2:14 4.29
15 agg2:14 u_a2rcv:SCD 20
*END

*D_NET agg3 61.7238
*CONN
*I u_agg3:Y O *D sg13g2_inv_4
*I u_a3rcv:GATE I *D sg13g2_slgcp_1
*CAP
1 agg3:1 0.370634
2 agg3:2 0.370634
3 agg3:3 0.440927
4 agg3:4 1.3494
5 agg3:5 1.81694
6 agg3:6 1.81694
7 agg3:7 1.81694
8 agg3:8 1.81694
9 agg3:9 1.81694
10 agg3:10 1.81694
11 agg3:11 1.81694
12 agg3:12 1.81694
13 agg3:13 1.81694
14 agg3:14 1.81694
15 agg3:15 1.73086
16 agg3:16 0.822392
17 agg3:17 0.355464
18 agg3:18 0.355464
19 agg3:3 victim:17 0.739519
20 agg3:4 victim:18 2.2632
21 agg3:5 victim:19 3.04736
22 agg3:6 victim:20 3.04736
23 agg3:7 victim:21 3.04736
24 agg3:8 victim:22 3.04736
25 agg3:9 victim:23 3.04736
26 agg3:10 victim:24 3.04736
27 agg3:11 victim:25 3.04736
28 agg3:12 victim:26 3.04736
29 agg3:13 victim:27 3.04736
30 agg3:14 victim:28 3.04736
31 agg3:15 victim:29 2.90299
32 agg3:16 victim:30 1.37931
*RES
1 u_agg3:Y agg3:1 20
2 agg3:1 agg3:2 4.3538
3 agg3:2 agg3:3 20
4 agg3:3 agg3:4 5.67072
5 agg3:4 agg3:5 11.6838
6 agg3:5 agg3:6 11.6838
7 agg3:6 agg3:7 11.6838
8 agg3:7 agg3:8 11.6838
9 agg3:8 agg3:9 11.6838
10 agg3:9 agg3:10 11.6838
11 agg3:10 agg3:11 11.6838
12 agg3:11 agg3:12 11.6838
13 agg3:12 agg3:13 11.6838
14 agg3:13 agg3:14 11.6838
15 agg3:14 agg3:15 11.6838
16 agg3:15 agg3:16 10.5767
17 agg3:16 agg3:17 20
18 agg3:17 agg3:18 4.1756
19 agg3:18 u_a3rcv:GATE 20
*END
