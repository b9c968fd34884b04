*SPEF "IEEE 1481-1998"
*DESIGN "q1_scd_m3_1000_3agg"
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

*D_NET victim 162.83
*CONN
*I u_vdrv:Q O *D sg13g2_dfrbp_1
*I u_vrcv:SCD I *D sg13g2_sdfbbp_1
*CAP
1 victim:1 0.379436
2 victim:2 0.379436
3 victim:3 0.229051
4 victim:4 0.820319
5 victim:5 2.04879
6 victim:6 2.91504
7 victim:7 2.91504
8 victim:8 2.91504
9 victim:9 2.91504
10 victim:10 2.91504
11 victim:11 2.91504
12 victim:12 2.91504
13 victim:13 2.91504
14 victim:14 2.91504
15 victim:15 2.91504
16 victim:16 1.72288
17 victim:17 0.820107
18 victim:18 1.19216
19 victim:19 2.09494
20 victim:20 2.91504
21 victim:21 2.91504
22 victim:22 2.91504
23 victim:23 2.91504
24 victim:24 2.91504
25 victim:25 2.91504
26 victim:26 2.91504
27 victim:27 2.91504
28 victim:28 2.91504
29 victim:29 2.91504
30 victim:30 1.76449
31 victim:31 0.674233
32 victim:32 0.367268
33 victim:33 0.38056
34 victim:34 0.38056
35 victim:3 agg1:4 0.151752
36 victim:4 agg1:5 0.543482
37 victim:5 agg1:6 1.35738
38 victim:6 agg1:7 1.93129
39 victim:7 agg1:8 1.93129
40 victim:8 agg1:9 1.93129
41 victim:9 agg1:10 1.93129
42 victim:10 agg1:11 1.93129
43 victim:11 agg1:12 1.93129
44 victim:12 agg1:13 1.93129
45 victim:13 agg1:14 1.93129
46 victim:14 agg1:15 1.93129
47 victim:15 agg1:16 1.93129
48 victim:16 agg1:17 1.14145
49 victim:17 agg1:18 0.543342
50 victim:18 agg1:19 0.78984
51 victim:19 agg1:20 1.38795
52 victim:20 agg1:21 1.93129
53 victim:21 agg1:22 1.93129
54 victim:22 agg1:23 1.93129
55 victim:23 agg1:24 1.93129
56 victim:24 agg1:25 1.93129
57 victim:25 agg1:26 1.93129
58 victim:26 agg1:27 1.93129
59 victim:27 agg1:28 1.93129
60 victim:28 agg1:29 1.93129
61 victim:29 agg1:30 1.93129
62 victim:30 agg1:31 1.16902
63 victim:31 agg1:32 0.446697
64 victim:32 agg1:33 0.243324
65 victim:4 agg2:3 0.391731
66 victim:5 agg2:4 1.35738
67 victim:6 agg2:5 1.93129
68 victim:7 agg2:6 1.93129
69 victim:8 agg2:7 1.93129
70 victim:9 agg2:8 1.93129
71 victim:10 agg2:9 1.93129
72 victim:11 agg2:10 1.93129
73 victim:12 agg2:11 1.93129
74 victim:13 agg2:12 1.93129
75 victim:14 agg2:13 1.93129
76 victim:15 agg2:14 1.93129
77 victim:16 agg2:15 1.14145
78 victim:17 agg2:16 0.175805
79 victim:18 agg3:3 0.422303
80 victim:19 agg3:4 1.38795
81 victim:20 agg3:5 1.93129
82 victim:21 agg3:6 1.93129
83 victim:22 agg3:7 1.93129
84 victim:23 agg3:8 1.93129
85 victim:24 agg3:9 1.93129
86 victim:25 agg3:10 1.93129
87 victim:26 agg3:11 1.93129
88 victim:27 agg3:12 1.93129
89 victim:28 agg3:13 1.93129
90 victim:29 agg3:14 1.93129
91 victim:30 agg3:15 1.16902
92 victim:31 agg3:16 0.203372
*RES
1 u_vdrv:Q victim:1 20
2 victim:1 victim:2 4.4572
3 victim:2 victim:3 20
4 victim:3 victim:4 2.9458
5 victim:4 victim:5 7.60426
6 victim:5 victim:6 18.7451
7 victim:6 victim:7 18.7451
8 victim:7 victim:8 18.7451
9 victim:8 victim:9 18.7451
10 victim:9 victim:10 18.7451
11 victim:10 victim:11 18.7451
12 victim:11 victim:12 18.7451
13 victim:12 victim:13 18.7451
14 victim:13 victim:14 18.7451
15 victim:14 victim:15 18.7451
16 victim:15 victim:16 18.7451
17 victim:16 victim:17 3.41273
18 victim:17 victim:18 7.1346
19 victim:18 victim:19 8.19773
20 victim:19 victim:20 18.7451
21 victim:20 victim:21 18.7451
22 victim:21 victim:22 18.7451
23 victim:22 victim:23 18.7451
24 victim:23 victim:24 18.7451
25 victim:24 victim:25 18.7451
26 victim:25 victim:26 18.7451
27 victim:26 victim:27 18.7451
28 victim:27 victim:28 18.7451
29 victim:28 victim:29 18.7451
30 victim:29 victim:30 18.7451
31 victim:30 victim:31 3.94786
32 victim:31 victim:32 4.7234
33 victim:32 victim:33 20
34 victim:33 victim:34 4.4704
35 victim:34 u_vrcv:SCD 20
*END

*D_NET agg1 120.895
*CONN
*I u_agg1:X O *D sg13g2_buf_8
*I u_a1rcv:RESET_B I *D sg13g2_dfrbp_1
*CAP
1 agg1:1 0.402097
2 agg1:2 0.402097
3 agg1:3 0.637202
4 agg1:4 0.866252
5 agg1:5 0.820319
6 agg1:6 2.04879
7 agg1:7 2.91504
8 agg1:8 2.91504
9 agg1:9 2.91504
10 agg1:10 2.91504
11 agg1:11 2.91504
12 agg1:12 2.91504
13 agg1:13 2.91504
14 agg1:14 2.91504
15 agg1:15 2.91504
16 agg1:16 2.91504
17 agg1:17 1.72288
18 agg1:18 0.820107
19 agg1:19 1.19216
20 agg1:20 2.09494
21 agg1:21 2.91504
22 agg1:22 2.91504
23 agg1:23 2.91504
24 agg1:24 2.91504
25 agg1:25 2.91504
26 agg1:26 2.91504
27 agg1:27 2.91504
28 agg1:28 2.91504
29 agg1:29 2.91504
30 agg1:30 2.91504
31 agg1:31 1.76449
32 agg1:32 0.674233
33 agg1:33 1.15056
34 agg1:34 0.783288
35 agg1:35 0.407529
36 agg1:36 0.407529
37 agg1:4 victim:3 0.151752
38 agg1:5 victim:4 0.543482
39 agg1:6 victim:5 1.35738
40 agg1:7 victim:6 1.93129
41 agg1:8 victim:7 1.93129
42 agg1:9 victim:8 1.93129
43 agg1:10 victim:9 1.93129
44 agg1:11 victim:10 1.93129
45 agg1:12 victim:11 1.93129
46 agg1:13 victim:12 1.93129
47 agg1:14 victim:13 1.93129
48 agg1:15 victim:14 1.93129
49 agg1:16 victim:15 1.93129
50 agg1:17 victim:16 1.14145
51 agg1:18 victim:17 0.543342
52 agg1:19 victim:18 0.78984
53 agg1:20 victim:19 1.38795
54 agg1:21 victim:20 1.93129
55 agg1:22 victim:21 1.93129
56 agg1:23 victim:22 1.93129
57 agg1:24 victim:23 1.93129
58 agg1:25 victim:24 1.93129
59 agg1:26 victim:25 1.93129
60 agg1:27 victim:26 1.93129
61 agg1:28 victim:27 1.93129
62 agg1:29 victim:28 1.93129
63 agg1:30 victim:29 1.93129
64 agg1:31 victim:30 1.16902
65 agg1:32 victim:31 0.446697
66 agg1:33 victim:32 0.243324
*RES
1 u_agg1:X agg1:1 20
2 agg1:1 agg1:2 4.7234
3 agg1:2 agg1:3 20
4 agg1:3 agg1:4 8.195
5 agg1:4 agg1:5 2.9458
6 agg1:5 agg1:6 7.60426
7 agg1:6 agg1:7 18.7451
8 agg1:7 agg1:8 18.7451
9 agg1:8 agg1:9 18.7451
10 agg1:9 agg1:10 18.7451
11 agg1:10 agg1:11 18.7451
12 agg1:11 agg1:12 18.7451
13 agg1:12 agg1:13 18.7451
14 agg1:13 agg1:14 18.7451
15 agg1:14 agg1:15 18.7451
16 agg1:15 agg1:16 18.7451
17 agg1:16 agg1:17 18.7451
18 agg1:17 agg1:18 3.41273
19 agg1:18 agg1:19 7.1346
20 agg1:19 agg1:20 8.19773
21 agg1:20 agg1:21 18.7451
22 agg1:21 agg1:22 18.7451
23 agg1:22 agg1:23 18.7451
24 agg1:23 agg1:24 18.7451
25 agg1:24 agg1:25 18.7451
26 agg1:25 agg1:26 18.7451
27 agg1:26 agg1:27 18.7451
28 agg1:27 agg1:28 18.7451
29 agg1:28 agg1:29 18.7451
30 agg1:29 agg1:30 18.7451
31 agg1:30 agg1:31 18.7451
32 agg1:31 agg1:32 3.94786
33 agg1:32 agg1:33 4.7234
34 agg1:33 agg1:34 10.0738
35 agg1:34 agg1:35 20
36 agg1:35 agg1:36 4.7872
37 agg1:36 u_a1rcv:RESET_B 20
*END

*D_NET agg2 57.5787
*CONN
*I u_agg2:Y O *D sg13g2_inv_4
*I u_a2rcv:GATE I *D sg13g2_slgcp_1
*CAP
1 agg2:1 0.362768
2 agg2:2 0.362768
3 agg2:3 0.591269
4 agg2:4 2.04879
5 agg2:5 2.91504
6 agg2:6 2.91504
7 agg2:7 2.91504
8 agg2:8 2.91504
9 agg2:9 2.91504
10 agg2:10 2.91504
11 agg2:11 2.91504
12 agg2:12 2.91504
13 agg2:13 2.91504
14 agg2:14 2.91504
15 agg2:15 1.72288
16 agg2:16 0.265357
17 agg2:17 0.347598
18 agg2:18 0.347598
19 agg2:3 victim:4 0.391731
20 agg2:4 victim:5 1.35738
21 agg2:5 victim:6 1.93129
22 agg2:6 victim:7 1.93129
23 agg2:7 victim:8 1.93129
24 agg2:8 victim:9 1.93129
25 agg2:9 victim:10 1.93129
26 agg2:10 victim:11 1.93129
27 agg2:11 victim:12 1.93129
28 agg2:12 victim:13 1.93129
29 agg2:13 victim:14 1.93129
30 agg2:14 victim:15 1.93129
31 agg2:15 victim:16 1.14145
32 agg2:16 victim:17 0.175805
*RES
1 u_agg2:Y agg2:1 20
2 agg2:1 agg2:2 4.2614
3 agg2:2 agg2:3 20
4 agg2:3 agg2:4 7.60426
5 agg2:4 agg2:5 18.7451
6 agg2:5 agg2:6 18.7451
7 agg2:6 agg2:7 18.7451
8 agg2:7 agg2:8 18.7451
9 agg2:8 agg2:9 18.7451
10 agg2:9 agg2:10 18.7451
11 agg2:10 agg2:11 18.7451
12 agg2:11 agg2:12 18.7451
13 agg2:12 agg2:13 18.7451
14 agg2:13 agg2:14 18.7451
15 agg2:14 agg2:15 18.7451
16 agg2:15 agg2:16 3.41273
17 agg2:16 agg2:17 20
18 agg2:17 agg2:18 4.0832
19 agg2:18 u_a2rcv:GATE 20
*END

*D_NET agg3 57.8817
*CONN
*I u_agg3:X O *D sg13g2_buf_8
*I u_a3rcv:GATE_N I *D sg13g2_dllrq_1
*CAP
1 agg3:1 0.355651
2 agg3:2 0.355651
3 agg3:3 0.637414
4 agg3:4 2.09494
5 agg3:5 2.91504
6 agg3:6 2.91504
7 agg3:7 2.91504
8 agg3:8 2.91504
9 agg3:9 2.91504
10 agg3:10 2.91504
11 agg3:11 2.91504
12 agg3:12 2.91504
13 agg3:13 2.91504
14 agg3:14 2.91504
15 agg3:15 1.76449
16 agg3:16 0.306965
17 agg3:17 0.360333
18 agg3:18 0.360333
19 agg3:3 victim:18 0.422303
20 agg3:4 victim:19 1.38795
21 agg3:5 victim:20 1.93129
22 agg3:6 victim:21 1.93129
23 agg3:7 victim:22 1.93129
24 agg3:8 victim:23 1.93129
25 agg3:9 victim:24 1.93129
26 agg3:10 victim:25 1.93129
27 agg3:11 victim:26 1.93129
28 agg3:12 victim:27 1.93129
29 agg3:13 victim:28 1.93129
30 agg3:14 victim:29 1.93129
31 agg3:15 victim:30 1.16902
32 agg3:16 victim:31 0.203372
*RES
1 u_agg3:X agg3:1 20
2 agg3:1 agg3:2 4.1778
3 agg3:2 agg3:3 20
4 agg3:3 agg3:4 8.19773
5 agg3:4 agg3:5 18.7451
6 agg3:5 agg3:6 18.7451
7 agg3:6 agg3:7 18.7451
8 agg3:7 agg3:8 18.7451
9 agg3:8 agg3:9 18.7451
10 agg3:9 agg3:10 18.7451
11 agg3:10 agg3:11 18.7451
12 agg3:11 agg3:12 18.7451
13 agg3:12 agg3:13 18.7451
14 agg3:13 agg3:14 18.7451
15 agg3:14 agg3:15 18.7451
16 agg3:15 agg3:16 3.94786
17 agg3:16 agg3:17 20
18 agg3:17 agg3:18 4.2328
19 agg3:18 u_a3rcv:GATE_N 20
*END
