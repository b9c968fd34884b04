*SPEF "IEEE 1481-1998"
*DESIGN "q1_rstb_m3_250"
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

*D_NET victim 63.6044
*CONN
*I u_vdrv:Q O *D sg13g2_dfrbp_1
*I u_vrcv:RESET_B I *D sg13g2_dfrbp_1
*CAP
1 victim:1 0.379436
2 victim:2 0.379436
3 victim:3 0.211712
4 victim:4 0.229051
5 victim:5 0.424457
6 victim:6 0.831575
7 victim:7 0.848914
8 victim:8 0.848914
9 victim:9 0.848914
10 victim:10 0.848914
11 victim:11 0.848914
12 victim:12 0.848914
13 victim:13 0.848914
14 victim:14 0.848914
15 victim:15 0.848914
16 victim:16 0.848914
17 victim:17 0.848914
18 victim:18 0.848914
19 victim:19 0.848914
20 victim:20 0.848914
21 victim:21 0.848914
22 victim:22 0.848914
23 victim:23 0.848914
24 victim:24 0.848914
25 victim:25 0.706529
26 victim:26 0.424457
27 victim:27 0.444416
28 victim:28 0.302032
29 victim:29 0.384305
30 victim:30 0.384305
31 victim:3 agg1:5 0.355081
32 victim:4 agg1:6 0.384162
33 victim:5 agg1:7 0.711896
34 victim:6 agg1:8 1.39471
35 victim:7 agg1:9 1.42379
36 victim:8 agg1:10 1.42379
37 victim:9 agg1:11 1.42379
38 victim:10 agg1:12 1.42379
39 victim:11 agg1:13 1.42379
40 victim:12 agg1:14 1.42379
41 victim:13 agg1:15 1.42379
42 victim:14 agg1:16 1.42379
43 victim:15 agg1:17 1.42379
44 victim:16 agg1:18 1.42379
45 victim:17 agg1:19 1.42379
46 victim:18 agg1:20 1.42379
47 victim:19 agg1:21 1.42379
48 victim:20 agg1:22 1.42379
49 victim:21 agg1:23 1.42379
50 victim:22 agg1:24 1.42379
51 victim:23 agg1:25 1.42379
52 victim:24 agg1:26 1.42379
53 victim:25 agg1:27 1.18499
54 victim:26 agg1:28 0.711896
55 victim:27 agg1:29 0.745372
56 victim:28 agg1:30 0.506566
57 victim:5 agg2:3 0.269726
58 victim:6 agg2:4 0.55094
59 victim:7 agg2:5 0.562427
60 victim:8 agg2:6 0.562427
61 victim:9 agg2:7 0.562427
62 victim:10 agg2:8 0.562427
63 victim:11 agg2:9 0.562427
64 victim:12 agg2:10 0.562427
65 victim:13 agg2:11 0.562427
66 victim:14 agg2:12 0.562427
67 victim:15 agg2:13 0.562427
68 victim:16 agg2:14 0.562427
69 victim:17 agg2:15 0.562427
70 victim:18 agg2:16 0.562427
71 victim:19 agg2:17 0.562427
72 victim:20 agg2:18 0.562427
73 victim:21 agg2:19 0.562427
74 victim:22 agg2:20 0.562427
75 victim:23 agg2:21 0.562427
76 victim:24 agg2:22 0.562427
77 victim:25 agg2:23 0.468094
78 victim:26 agg2:24 0.18688
*RES
1 u_vdrv:Q victim:1 20
2 victim:1 victim:2 4.4572
3 victim:2 victim:3 20
4 victim:3 victim:4 2.72281
5 victim:4 victim:5 0.222992
6 victim:5 victim:6 5.23591
7 victim:6 victim:7 5.4589
8 victim:7 victim:8 5.4589
9 victim:8 victim:9 5.4589
10 victim:9 victim:10 5.4589
11 victim:10 victim:11 5.4589
12 victim:11 victim:12 5.4589
13 victim:12 victim:13 5.4589
14 victim:13 victim:14 5.4589
15 victim:14 victim:15 5.4589
16 victim:15 victim:16 5.4589
17 victim:16 victim:17 5.4589
18 victim:17 victim:18 5.4589
19 victim:18 victim:19 5.4589
20 victim:19 victim:20 5.4589
21 victim:20 victim:21 5.4589
22 victim:21 victim:22 5.4589
23 victim:22 victim:23 5.4589
24 victim:23 victim:24 5.4589
25 victim:24 victim:25 5.4589
26 victim:25 victim:26 3.62771
27 victim:26 victim:27 1.83119
28 victim:27 victim:28 3.88441
29 victim:28 victim:29 20
30 victim:29 victim:30 4.5144
31 victim:30 u_vrcv:RESET_B 20
*END

*D_NET agg1 54.4261
*CONN
*I u_agg1:X O *D sg13g2_buf_8
*I u_a1rcv:SCD I *D sg13g2_sdfbbp_1
*CAP
1 agg1:1 0.394231
2 agg1:2 0.394231
3 agg1:3 0.424457
4 agg1:4 0.637202
5 agg1:5 0.424457
6 agg1:6 0.229051
7 agg1:7 0.424457
8 agg1:8 0.831575
9 agg1:9 0.848914
10 agg1:10 0.848914
11 agg1:11 0.848914
12 agg1:12 0.848914
13 agg1:13 0.848914
14 agg1:14 0.848914
15 agg1:15 0.848914
16 agg1:16 0.848914
17 agg1:17 0.848914
18 agg1:18 0.848914
19 agg1:19 0.848914
20 agg1:20 0.848914
21 agg1:21 0.848914
22 agg1:22 0.848914
23 agg1:23 0.848914
24 agg1:24 0.848914
25 agg1:25 0.848914
26 agg1:26 0.848914
27 agg1:27 0.706529
28 agg1:28 0.424457
29 agg1:29 0.444416
30 agg1:30 0.424457
31 agg1:31 0.546882
32 agg1:32 0.424457
33 agg1:33 0.395917
34 agg1:34 0.395917
35 agg1:5 victim:3 0.355081
36 agg1:6 victim:4 0.384162
37 agg1:7 victim:5 0.711896
38 agg1:8 victim:6 1.39471
39 agg1:9 victim:7 1.42379
40 agg1:10 victim:8 1.42379
41 agg1:11 victim:9 1.42379
42 agg1:12 victim:10 1.42379
43 agg1:13 victim:11 1.42379
44 agg1:14 victim:12 1.42379
45 agg1:15 victim:13 1.42379
46 agg1:16 victim:14 1.42379
47 agg1:17 victim:15 1.42379
48 agg1:18 victim:16 1.42379
49 agg1:19 victim:17 1.42379
50 agg1:20 victim:18 1.42379
51 agg1:21 victim:19 1.42379
52 agg1:22 victim:20 1.42379
53 agg1:23 victim:21 1.42379
54 agg1:24 victim:22 1.42379
55 agg1:25 victim:23 1.42379
56 agg1:26 victim:24 1.42379
57 agg1:27 victim:25 1.18499
58 agg1:28 victim:26 0.711896
59 agg1:29 victim:27 0.745372
60 agg1:30 victim:28 0.506566
*RES
1 u_agg1:X agg1:1 20
2 agg1:1 agg1:2 4.631
3 agg1:2 agg1:3 20
4 agg1:3 agg1:4 5.4589
5 agg1:4 agg1:5 2.7361
6 agg1:5 agg1:6 2.72281
7 agg1:6 agg1:7 0.222992
8 agg1:7 agg1:8 5.23591
9 agg1:8 agg1:9 5.4589
10 agg1:9 agg1:10 5.4589
11 agg1:10 agg1:11 5.4589
12 agg1:11 agg1:12 5.4589
13 agg1:12 agg1:13 5.4589
14 agg1:13 agg1:14 5.4589
15 agg1:14 agg1:15 5.4589
16 agg1:15 agg1:16 5.4589
17 agg1:16 agg1:17 5.4589
18 agg1:17 agg1:18 5.4589
19 agg1:18 agg1:19 5.4589
20 agg1:19 agg1:20 5.4589
21 agg1:20 agg1:21 5.4589
22 agg1:21 agg1:22 5.4589
23 agg1:22 agg1:23 5.4589
24 agg1:23 agg1:24 5.4589
25 agg1:24 agg1:25 5.4589
26 agg1:25 agg1:26 5.4589
27 agg1:26 agg1:27 5.4589
28 agg1:27 agg1:28 3.62771
29 agg1:28 agg1:29 1.83119
30 agg1:29 agg1:30 3.88441
31 agg1:30 agg1:31 1.5745
32 agg1:31 agg1:32 5.4589
33 agg1:32 agg1:33 20
34 agg1:33 agg1:34 4.6508
35 agg1:34 u_a1rcv:SCD 20
*END

*D_NET agg2 30.5533
*CONN
*I u_agg2:Y O *D sg13g2_inv_4
*I u_a2rcv:GATE_N I *D sg13g2_dllrq_1
*CAP
1 agg2:1 0.362768
2 agg2:2 0.362768
3 agg2:3 0.407118
4 agg2:4 0.831575
5 agg2:5 0.848914
6 agg2:6 0.848914
7 agg2:7 0.848914
8 agg2:8 0.848914
9 agg2:9 0.848914
10 agg2:10 0.848914
11 agg2:11 0.848914
12 agg2:12 0.848914
13 agg2:13 0.848914
14 agg2:14 0.848914
15 agg2:15 0.848914
16 agg2:16 0.848914
17 agg2:17 0.848914
18 agg2:18 0.848914
19 agg2:19 0.848914
20 agg2:20 0.848914
21 agg2:21 0.848914
22 agg2:22 0.848914
23 agg2:23 0.706529
24 agg2:24 0.282073
25 agg2:25 0.360333
26 agg2:26 0.360333
27 agg2:3 victim:5 0.269726
28 agg2:4 victim:6 0.55094
29 agg2:5 victim:7 0.562427
30 agg2:6 victim:8 0.562427
31 agg2:7 victim:9 0.562427
32 agg2:8 victim:10 0.562427
33 agg2:9 victim:11 0.562427
34 agg2:10 victim:12 0.562427
35 agg2:11 victim:13 0.562427
36 agg2:12 victim:14 0.562427
37 agg2:13 victim:15 0.562427
38 agg2:14 victim:16 0.562427
39 agg2:15 victim:17 0.562427
40 agg2:16 victim:18 0.562427
41 agg2:17 victim:19 0.562427
42 agg2:18 victim:20 0.562427
43 agg2:19 victim:21 0.562427
44 agg2:20 victim:22 0.562427
45 agg2:21 victim:23 0.562427
46 agg2:22 victim:24 0.562427
47 agg2:23 victim:25 0.468094
48 agg2:24 victim:26 0.18688
*RES
1 u_agg2:Y agg2:1 20
2 agg2:1 agg2:2 4.2614
3 agg2:2 agg2:3 20
4 agg2:3 agg2:4 5.23591
5 agg2:4 agg2:5 5.4589
6 agg2:5 agg2:6 5.4589
7 agg2:6 agg2:7 5.4589
8 agg2:7 agg2:8 5.4589
9 agg2:8 agg2:9 5.4589
10 agg2:9 agg2:10 5.4589
11 agg2:10 agg2:11 5.4589
12 agg2:11 agg2:12 5.4589
13 agg2:12 agg2:13 5.4589
14 agg2:13 agg2:14 5.4589
15 agg2:14 agg2:15 5.4589
16 agg2:15 agg2:16 5.4589
17 agg2:16 agg2:17 5.4589
18 agg2:17 agg2:18 5.4589
19 agg2:18 agg2:19 5.4589
20 agg2:19 agg2:20 5.4589
21 agg2:20 agg2:21 5.4589
22 agg2:21 agg2:22 5.4589
23 agg2:22 agg2:23 5.4589
24 agg2:23 agg2:24 3.62771
25 agg2:24 agg2:25 20
26 agg2:25 agg2:26 4.2328
27 agg2:26 u_a2rcv:GATE_N 20
*END
