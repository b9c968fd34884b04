*SPEF "IEEE 1481-1998"
*DESIGN "q1_gaten_tm1_1500_3agg_rlc"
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

*D_NET victim 196.327
*CONN
*I u_vdrv:Q O *D sg13g2_dfrbp_1
*I u_vrcv:GATE_N I *D sg13g2_dllrq_1
*CAP
1 victim:4 0.308802
2 victim:5 0.308802
3 victim:6 0.434401
4 victim:7 1.97593
5 victim:9 4.33586
6 victim:11 5.58866
7 victim:13 5.58866
8 victim:15 5.58866
9 victim:17 5.58866
10 victim:19 5.58866
11 victim:21 5.58866
12 victim:23 5.58866
13 victim:25 5.58866
14 victim:27 5.58866
15 victim:29 5.58866
16 victim:31 3.84648
17 victim:33 1.78833
18 victim:35 1.74218
19 victim:37 3.80033
20 victim:39 5.58866
21 victim:41 5.58866
22 victim:43 5.58866
23 victim:45 5.58866
24 victim:47 5.58866
25 victim:49 5.58866
26 victim:51 5.58866
27 victim:53 5.58866
28 victim:55 5.58866
29 victim:57 5.58866
30 victim:59 4.47745
31 victim:61 2.2338
32 victim:63 0.550675
33 victim:65 0.312155
34 victim:66 0.312155
35 victim:6 agg1:7 0.0933557
36 victim:7 agg1:9 0.424641
37 victim:9 agg1:11 0.931805
38 victim:11 agg1:13 1.20104
39 victim:13 agg1:15 1.20104
40 victim:15 agg1:17 1.20104
41 victim:17 agg1:19 1.20104
42 victim:19 agg1:21 1.20104
43 victim:21 agg1:23 1.20104
44 victim:23 agg1:25 1.20104
45 victim:25 agg1:27 1.20104
46 victim:27 agg1:29 1.20104
47 victim:29 agg1:31 1.20104
48 victim:31 agg1:33 0.826634
49 victim:33 agg1:35 0.384323
50 victim:35 agg1:37 0.374405
51 victim:37 agg1:39 0.816716
52 victim:39 agg1:41 1.20104
53 victim:41 agg1:43 1.20104
54 victim:43 agg1:45 1.20104
55 victim:45 agg1:47 1.20104
56 victim:47 agg1:49 1.20104
57 victim:49 agg1:51 1.20104
58 victim:51 agg1:53 1.20104
59 victim:53 agg1:55 1.20104
60 victim:55 agg1:57 1.20104
61 victim:57 agg1:59 1.20104
62 victim:59 agg1:61 0.962233
63 victim:61 agg1:63 0.480057
64 victim:63 agg1:65 0.118344
65 victim:7 agg2:6 0.331285
66 victim:9 agg2:7 0.931805
67 victim:11 agg2:9 1.20104
68 victim:13 agg2:11 1.20104
69 victim:15 agg2:13 1.20104
70 victim:17 agg2:15 1.20104
71 victim:19 agg2:17 1.20104
72 victim:21 agg2:19 1.20104
73 victim:23 agg2:21 1.20104
74 victim:25 agg2:23 1.20104
75 victim:27 agg2:25 1.20104
76 victim:29 agg2:27 1.20104
77 victim:31 agg2:29 0.826634
78 victim:33 agg2:31 0.226114
79 victim:35 agg3:6 0.216196
80 victim:37 agg3:7 0.816716
81 victim:39 agg3:9 1.20104
82 victim:41 agg3:11 1.20104
83 victim:43 agg3:13 1.20104
84 victim:45 agg3:15 1.20104
85 victim:47 agg3:17 1.20104
86 victim:49 agg3:19 1.20104
87 victim:51 agg3:21 1.20104
88 victim:53 agg3:23 1.20104
89 victim:55 agg3:25 1.20104
90 victim:57 agg3:27 1.20104
91 victim:59 agg3:29 0.962233
92 victim:61 agg3:31 0.361714
*RES
1 u_vdrv:Q victim:1 10
2 victim:1 victim:2 5
3 victim:2 victim:3 5
4 victim:3 victim:4 5
5 victim:4 victim:5 4.4572
6 victim:5 victim:6 1
7 victim:6 victim:8 0.087255
8 victim:7 victim:10 0.309636
9 victim:9 victim:12 0.561276
10 victim:11 victim:14 0.561276
11 victim:13 victim:16 0.561276
12 victim:15 victim:18 0.561276
13 victim:17 victim:20 0.561276
14 victim:19 victim:22 0.561276
15 victim:21 victim:24 0.561276
16 victim:23 victim:26 0.561276
17 victim:25 victim:28 0.561276
18 victim:27 victim:30 0.561276
19 victim:29 victim:32 0.561276
20 victim:31 victim:34 0.211338
21 victim:33 victim:36 0.14787
22 victim:35 victim:38 0.202068
23 victim:37 victim:40 0.561276
24 victim:39 victim:42 0.561276
25 victim:41 victim:44 0.561276
26 victim:43 victim:46 0.561276
27 victim:45 victim:48 0.561276
28 victim:47 victim:50 0.561276
29 victim:49 victim:52 0.561276
30 victim:51 victim:54 0.561276
31 victim:53 victim:56 0.561276
32 victim:55 victim:58 0.561276
33 victim:57 victim:60 0.561276
34 victim:59 victim:62 0.338076
35 victim:61 victim:64 0.11061
36 victim:63 victim:65 1
37 victim:65 victim:66 4.5056
38 victim:66 victim:67 5
39 victim:67 victim:68 5
40 victim:68 victim:69 5
41 victim:69 u_vrcv:GATE_N 10
*INDUC
1 victim:8 victim:7 1.38432e-11
2 victim:10 victim:9 4.91245e-11
3 victim:12 victim:11 8.90479e-11
4 victim:14 victim:13 8.90479e-11
5 victim:16 victim:15 8.90479e-11
6 victim:18 victim:17 8.90479e-11
7 victim:20 victim:19 8.90479e-11
8 victim:22 victim:21 8.90479e-11
9 victim:24 victim:23 8.90479e-11
10 victim:26 victim:25 8.90479e-11
11 victim:28 victim:27 8.90479e-11
12 victim:30 victim:29 8.90479e-11
13 victim:32 victim:31 8.90479e-11
14 victim:34 victim:33 3.35293e-11
15 victim:36 victim:35 2.346e-11
16 victim:38 victim:37 3.20586e-11
17 victim:40 victim:39 8.90479e-11
18 victim:42 victim:41 8.90479e-11
19 victim:44 victim:43 8.90479e-11
20 victim:46 victim:45 8.90479e-11
21 victim:48 victim:47 8.90479e-11
22 victim:50 victim:49 8.90479e-11
23 victim:52 victim:51 8.90479e-11
24 victim:54 victim:53 8.90479e-11
25 victim:56 victim:55 8.90479e-11
26 victim:58 victim:57 8.90479e-11
27 victim:60 victim:59 8.90479e-11
28 victim:62 victim:61 5.36366e-11
29 victim:64 victim:63 1.75486e-11
*END

*D_NET agg1 171.047
*CONN
*I u_agg1:Y O *D sg13g2_inv_4
*I u_a1rcv:RESET_B I *D sg13g2_dfrbp_1
*CAP
1 agg1:4 0.475091
2 agg1:5 0.475091
3 agg1:6 0.818395
4 agg1:7 1.2528
5 agg1:9 1.97593
6 agg1:11 4.33586
7 agg1:13 5.58866
8 agg1:15 5.58866
9 agg1:17 5.58866
10 agg1:19 5.58866
11 agg1:21 5.58866
12 agg1:23 5.58866
13 agg1:25 5.58866
14 agg1:27 5.58866
15 agg1:29 5.58866
16 agg1:31 5.58866
17 agg1:33 3.84648
18 agg1:35 1.78833
19 agg1:37 1.74218
20 agg1:39 3.80033
21 agg1:41 5.58866
22 agg1:43 5.58866
23 agg1:45 5.58866
24 agg1:47 5.58866
25 agg1:49 5.58866
26 agg1:51 5.58866
27 agg1:53 5.58866
28 agg1:55 5.58866
29 agg1:57 5.58866
30 agg1:59 5.58866
31 agg1:61 4.47745
32 agg1:63 2.2338
33 agg1:65 1.11121
34 agg1:67 0.560532
35 agg1:69 0.473719
36 agg1:70 0.473719
37 agg1:7 victim:6 0.0933557
38 agg1:9 victim:7 0.424641
39 agg1:11 victim:9 0.931805
40 agg1:13 victim:11 1.20104
41 agg1:15 victim:13 1.20104
42 agg1:17 victim:15 1.20104
43 agg1:19 victim:17 1.20104
44 agg1:21 victim:19 1.20104
45 agg1:23 victim:21 1.20104
46 agg1:25 victim:23 1.20104
47 agg1:27 victim:25 1.20104
48 agg1:29 victim:27 1.20104
49 agg1:31 victim:29 1.20104
50 agg1:33 victim:31 0.826634
51 agg1:35 victim:33 0.384323
52 agg1:37 victim:35 0.374405
53 agg1:39 victim:37 0.816716
54 agg1:41 victim:39 1.20104
55 agg1:43 victim:41 1.20104
56 agg1:45 victim:43 1.20104
57 agg1:47 victim:45 1.20104
58 agg1:49 victim:47 1.20104
59 agg1:51 victim:49 1.20104
60 agg1:53 victim:51 1.20104
61 agg1:55 victim:53 1.20104
62 agg1:57 victim:55 1.20104
63 agg1:59 victim:57 1.20104
64 agg1:61 victim:59 0.962233
65 agg1:63 victim:61 0.480057
66 agg1:65 victim:63 0.118344
*RES
1 u_agg1:Y agg1:1 10
2 agg1:1 agg1:2 5
3 agg1:2 agg1:3 5
4 agg1:3 agg1:4 5
5 agg1:4 agg1:5 6.8574
6 agg1:5 agg1:6 1
7 agg1:6 agg1:8 0.164385
8 agg1:7 agg1:10 0.087255
9 agg1:9 agg1:12 0.309636
10 agg1:11 agg1:14 0.561276
11 agg1:13 agg1:16 0.561276
12 agg1:15 agg1:18 0.561276
13 agg1:17 agg1:20 0.561276
14 agg1:19 agg1:22 0.561276
15 agg1:21 agg1:24 0.561276
16 agg1:23 agg1:26 0.561276
17 agg1:25 agg1:28 0.561276
18 agg1:27 agg1:30 0.561276
19 agg1:29 agg1:32 0.561276
20 agg1:31 agg1:34 0.561276
21 agg1:33 agg1:36 0.211338
22 agg1:35 agg1:38 0.14787
23 agg1:37 agg1:40 0.202068
24 agg1:39 agg1:42 0.561276
25 agg1:41 agg1:44 0.561276
26 agg1:43 agg1:46 0.561276
27 agg1:45 agg1:48 0.561276
28 agg1:47 agg1:50 0.561276
29 agg1:49 agg1:52 0.561276
30 agg1:51 agg1:54 0.561276
31 agg1:53 agg1:56 0.561276
32 agg1:55 agg1:58 0.561276
33 agg1:57 agg1:60 0.561276
34 agg1:59 agg1:62 0.561276
35 agg1:61 agg1:64 0.338076
36 agg1:63 agg1:66 0.11061
37 agg1:65 agg1:68 0.11259
38 agg1:67 agg1:69 1
39 agg1:69 agg1:70 6.8376
40 agg1:70 agg1:71 5
41 agg1:71 agg1:72 5
42 agg1:72 agg1:73 5
43 agg1:73 u_a1rcv:RESET_B 10
*INDUC
1 agg1:8 agg1:7 2.61529e-11
2 agg1:10 agg1:9 1.38819e-11
3 agg1:12 agg1:11 4.92616e-11
4 agg1:14 agg1:13 8.92964e-11
5 agg1:16 agg1:15 8.92964e-11
6 agg1:18 agg1:17 8.92964e-11
7 agg1:20 agg1:19 8.92964e-11
8 agg1:22 agg1:21 8.92964e-11
9 agg1:24 agg1:23 8.92964e-11
10 agg1:26 agg1:25 8.92964e-11
11 agg1:28 agg1:27 8.92964e-11
12 agg1:30 agg1:29 8.92964e-11
13 agg1:32 agg1:31 8.92964e-11
14 agg1:34 agg1:33 8.92964e-11
15 agg1:36 agg1:35 3.36229e-11
16 agg1:38 agg1:37 2.35254e-11
17 agg1:40 agg1:39 3.21481e-11
18 agg1:42 agg1:41 8.92964e-11
19 agg1:44 agg1:43 8.92964e-11
20 agg1:46 agg1:45 8.92964e-11
21 agg1:48 agg1:47 8.92964e-11
22 agg1:50 agg1:49 8.92964e-11
23 agg1:52 agg1:51 8.92964e-11
24 agg1:54 agg1:53 8.92964e-11
25 agg1:56 agg1:55 8.92964e-11
26 agg1:58 agg1:57 8.92964e-11
27 agg1:60 agg1:59 8.92964e-11
28 agg1:62 agg1:61 8.92964e-11
29 agg1:64 agg1:63 5.37863e-11
30 agg1:66 agg1:65 1.75975e-11
31 agg1:68 agg1:67 1.79125e-11
*END

*D_NET agg2 81.5909
*CONN
*I u_agg2:X O *D sg13g2_buf_8
*I u_a2rcv:CLK I *D sg13g2_dfrbp_1
*CAP
1 agg2:4 0.14739
2 agg2:5 0.14739
3 agg2:6 1.54153
4 agg2:7 4.33586
5 agg2:9 5.58866
6 agg2:11 5.58866
7 agg2:13 5.58866
8 agg2:15 5.58866
9 agg2:17 5.58866
10 agg2:19 5.58866
11 agg2:21 5.58866
12 agg2:23 5.58866
13 agg2:25 5.58866
14 agg2:27 5.58866
15 agg2:29 3.84648
16 agg2:31 1.05215
17 agg2:33 0.153639
18 agg2:34 0.153639
19 agg2:6 victim:7 0.331285
20 agg2:7 victim:9 0.931805
21 agg2:9 victim:11 1.20104
22 agg2:11 victim:13 1.20104
23 agg2:13 victim:15 1.20104
24 agg2:15 victim:17 1.20104
25 agg2:17 victim:19 1.20104
26 agg2:19 victim:21 1.20104
27 agg2:21 victim:23 1.20104
28 agg2:23 victim:25 1.20104
29 agg2:25 victim:27 1.20104
30 agg2:27 victim:29 1.20104
31 agg2:29 victim:31 0.826634
32 agg2:31 victim:33 0.226114
*RES
1 u_agg2:X agg2:1 10
2 agg2:1 agg2:2 5
3 agg2:2 agg2:3 5
4 agg2:3 agg2:4 5
5 agg2:4 agg2:5 2.1274
6 agg2:5 agg2:6 1
7 agg2:6 agg2:8 0.309636
8 agg2:7 agg2:10 0.561276
9 agg2:9 agg2:12 0.561276
10 agg2:11 agg2:14 0.561276
11 agg2:13 agg2:16 0.561276
12 agg2:15 agg2:18 0.561276
13 agg2:17 agg2:20 0.561276
14 agg2:19 agg2:22 0.561276
15 agg2:21 agg2:24 0.561276
16 agg2:23 agg2:26 0.561276
17 agg2:25 agg2:28 0.561276
18 agg2:27 agg2:30 0.561276
19 agg2:29 agg2:32 0.211338
20 agg2:31 agg2:33 1
21 agg2:33 agg2:34 2.2176
22 agg2:34 agg2:35 5
23 agg2:35 agg2:36 5
24 agg2:36 agg2:37 5
25 agg2:37 u_a2rcv:CLK 10
*INDUC
1 agg2:8 agg2:7 4.41744e-11
2 agg2:10 agg2:9 8.00747e-11
3 agg2:12 agg2:11 8.00747e-11
4 agg2:14 agg2:13 8.00747e-11
5 agg2:16 agg2:15 8.00747e-11
6 agg2:18 agg2:17 8.00747e-11
7 agg2:20 agg2:19 8.00747e-11
8 agg2:22 agg2:21 8.00747e-11
9 agg2:24 agg2:23 8.00747e-11
10 agg2:26 agg2:25 8.00747e-11
11 agg2:28 agg2:27 8.00747e-11
12 agg2:30 agg2:29 8.00747e-11
13 agg2:32 agg2:31 3.01506e-11
*END

*D_NET agg3 81.7972
*CONN
*I u_agg3:X O *D sg13g2_buf_8
*I u_a3rcv:GATE I *D sg13g2_slgcp_1
*CAP
1 agg3:4 0.14739
2 agg3:5 0.14739
3 agg3:6 1.006
4 agg3:7 3.80033
5 agg3:9 5.58866
6 agg3:11 5.58866
7 agg3:13 5.58866
8 agg3:15 5.58866
9 agg3:17 5.58866
10 agg3:19 5.58866
11 agg3:21 5.58866
12 agg3:23 5.58866
13 agg3:25 5.58866
14 agg3:27 5.58866
15 agg3:29 4.47745
16 agg3:31 1.68312
17 agg3:33 0.140835
18 agg3:34 0.140835
19 agg3:6 victim:35 0.216196
20 agg3:7 victim:37 0.816716
21 agg3:9 victim:39 1.20104
22 agg3:11 victim:41 1.20104
23 agg3:13 victim:43 1.20104
24 agg3:15 victim:45 1.20104
25 agg3:17 victim:47 1.20104
26 agg3:19 victim:49 1.20104
27 agg3:21 victim:51 1.20104
28 agg3:23 victim:53 1.20104
29 agg3:25 victim:55 1.20104
30 agg3:27 victim:57 1.20104
31 agg3:29 victim:59 0.962233
32 agg3:31 victim:61 0.361714
*RES
1 u_agg3:X agg3:1 10
2 agg3:1 agg3:2 5
3 agg3:2 agg3:3 5
4 agg3:3 agg3:4 5
5 agg3:4 agg3:5 2.1274
6 agg3:5 agg3:6 1
7 agg3:6 agg3:8 0.202068
8 agg3:7 agg3:10 0.561276
9 agg3:9 agg3:12 0.561276
10 agg3:11 agg3:14 0.561276
11 agg3:13 agg3:16 0.561276
12 agg3:15 agg3:18 0.561276
13 agg3:17 agg3:20 0.561276
14 agg3:19 agg3:22 0.561276
15 agg3:21 agg3:24 0.561276
16 agg3:23 agg3:26 0.561276
17 agg3:25 agg3:28 0.561276
18 agg3:27 agg3:30 0.561276
19 agg3:29 agg3:32 0.338076
20 agg3:31 agg3:33 1
21 agg3:33 agg3:34 2.0328
22 agg3:34 agg3:35 5
23 agg3:35 agg3:36 5
24 agg3:36 agg3:37 5
25 agg3:37 u_a3rcv:GATE 10
*INDUC
1 agg3:8 agg3:7 2.8841e-11
2 agg3:10 agg3:9 8.01103e-11
3 agg3:12 agg3:11 8.01103e-11
4 agg3:14 agg3:13 8.01103e-11
5 agg3:16 agg3:15 8.01103e-11
6 agg3:18 agg3:17 8.01103e-11
7 agg3:20 agg3:19 8.01103e-11
8 agg3:22 agg3:21 8.01103e-11
9 agg3:24 agg3:23 8.01103e-11
10 agg3:26 agg3:25 8.01103e-11
11 agg3:28 agg3:27 8.01103e-11
12 agg3:30 agg3:29 8.01103e-11
13 agg3:32 agg3:31 4.82532e-11
*END
