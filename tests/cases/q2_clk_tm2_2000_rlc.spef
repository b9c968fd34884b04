*SPEF "IEEE 1481-1998"
*DESIGN "q2_clk_tm2_2000_rlc"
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

*D_NET victim 281.554
*CONN
*I u_vdrv:Q O *D sg13g2_dfrbp_2
*I u_vrcv:CLK I *D sg13g2_dfrbp_1
*CAP
1 victim:5 0.468971
2 victim:6 0.468971
3 victim:7 0.292648
4 victim:8 2.74501
5 victim:10 6.01424
6 victim:12 7.12376
7 victim:14 7.12376
8 victim:16 7.12376
9 victim:18 7.12376
10 victim:20 7.12376
11 victim:22 7.12376
12 victim:24 7.12376
13 victim:26 7.12376
14 victim:28 7.12376
15 victim:30 7.12376
16 victim:32 7.12376
17 victim:34 7.12376
18 victim:36 7.12376
19 victim:38 7.12376
20 victim:40 7.12376
21 victim:42 7.12376
22 victim:44 7.12376
23 victim:46 7.12376
24 victim:48 7.12376
25 victim:50 7.12376
26 victim:52 7.12376
27 victim:54 7.12376
28 victim:56 5.41798
29 victim:58 3.02432
30 victim:60 1.16823
31 victim:62 0.451051
32 victim:63 0.451051
33 victim:7 agg1:8 0.0877725
34 victim:8 agg1:10 0.823297
35 victim:10 agg1:12 1.80382
36 victim:12 agg1:14 2.1366
37 victim:14 agg1:16 2.1366
38 victim:16 agg1:18 2.1366
39 victim:18 agg1:20 2.1366
40 victim:20 agg1:22 2.1366
41 victim:22 agg1:24 2.1366
42 victim:24 agg1:26 2.1366
43 victim:26 agg1:28 2.1366
44 victim:28 agg1:30 2.1366
45 victim:30 agg1:32 2.1366
46 victim:32 agg1:34 2.1366
47 victim:34 agg1:36 2.1366
48 victim:36 agg1:38 2.1366
49 victim:38 agg1:40 2.1366
50 victim:40 agg1:42 2.1366
51 victim:42 agg1:44 2.1366
52 victim:44 agg1:46 2.1366
53 victim:46 agg1:48 2.1366
54 victim:48 agg1:50 2.1366
55 victim:50 agg1:52 2.1366
56 victim:52 agg1:54 2.1366
57 victim:54 agg1:56 2.1366
58 victim:56 agg1:58 1.62499
59 victim:58 agg1:60 0.907071
60 victim:60 agg1:62 0.350381
61 victim:8 agg2:7 0.735525
62 victim:10 agg2:8 1.80382
63 victim:12 agg2:10 2.1366
64 victim:14 agg2:12 2.1366
65 victim:16 agg2:14 2.1366
66 victim:18 agg2:16 2.1366
67 victim:20 agg2:18 2.1366
68 victim:22 agg2:20 2.1366
69 victim:24 agg2:22 2.1366
70 victim:26 agg2:24 2.1366
71 victim:28 agg2:26 2.1366
72 victim:30 agg2:28 2.1366
73 victim:32 agg2:30 2.1366
74 victim:34 agg2:32 2.1366
75 victim:36 agg2:34 2.1366
76 victim:38 agg2:36 2.1366
77 victim:40 agg2:38 2.1366
78 victim:42 agg2:40 2.1366
79 victim:44 agg2:42 2.1366
80 victim:46 agg2:44 2.1366
81 victim:48 agg2:46 2.1366
82 victim:50 agg2:48 2.1366
83 victim:52 agg2:50 2.1366
84 victim:54 agg2:52 2.1366
85 victim:56 agg2:54 1.62499
86 victim:58 agg2:56 0.556691
*RES
1 u_vdrv:Q victim:1 10
2 victim:1 victim:2 5
3 victim:2 victim:3 5
4 victim:3 victim:4 5
5 victim:4 victim:5 1
6 victim:5 victim:6 0.117768
7 victim:6 victim:7 0.55
8 victim:7 victim:9 0.0249517
9 victim:8 victim:11 0.209092
10 victim:10 victim:13 0.303692
11 victim:12 victim:15 0.303692
12 victim:14 victim:17 0.303692
13 victim:16 victim:19 0.303692
14 victim:18 victim:21 0.303692
15 victim:20 victim:23 0.303692
16 victim:22 victim:25 0.303692
17 victim:24 victim:27 0.303692
18 victim:26 victim:29 0.303692
19 victim:28 victim:31 0.303692
20 victim:30 victim:33 0.303692
21 victim:32 victim:35 0.303692
22 victim:34 victim:37 0.303692
23 victim:36 victim:39 0.303692
24 victim:38 victim:41 0.303692
25 victim:40 victim:43 0.303692
26 victim:42 victim:45 0.303692
27 victim:44 victim:47 0.303692
28 victim:46 victim:49 0.303692
29 victim:48 victim:51 0.303692
30 victim:50 victim:53 0.303692
31 victim:52 victim:55 0.303692
32 victim:54 victim:57 0.303692
33 victim:56 victim:59 0.158254
34 victim:58 victim:61 0.099605
35 victim:60 victim:62 0.55
36 victim:62 victim:63 0.113268
37 victim:63 victim:64 1
38 victim:64 victim:65 5
39 victim:65 victim:66 5
40 victim:66 victim:67 5
41 victim:67 u_vrcv:CLK 10
*INDUC
1 victim:9 victim:8 9.55739e-12
2 victim:11 victim:10 8.00899e-11
3 victim:13 victim:12 1.16325e-10
4 victim:15 victim:14 1.16325e-10
5 victim:17 victim:16 1.16325e-10
6 victim:19 victim:18 1.16325e-10
7 victim:21 victim:20 1.16325e-10
8 victim:23 victim:22 1.16325e-10
9 victim:25 victim:24 1.16325e-10
10 victim:27 victim:26 1.16325e-10
11 victim:29 victim:28 1.16325e-10
12 victim:31 victim:30 1.16325e-10
13 victim:33 victim:32 1.16325e-10
14 victim:35 victim:34 1.16325e-10
15 victim:37 victim:36 1.16325e-10
16 victim:39 victim:38 1.16325e-10
17 victim:41 victim:40 1.16325e-10
18 victim:43 victim:42 1.16325e-10
19 victim:45 victim:44 1.16325e-10
20 victim:47 victim:46 1.16325e-10
21 victim:49 victim:48 1.16325e-10
22 victim:51 victim:50 1.16325e-10
23 victim:53 victim:52 1.16325e-10
24 victim:55 victim:54 1.16325e-10
25 victim:57 victim:56 1.16325e-10
26 victim:59 victim:58 6.0617e-11
27 victim:61 victim:60 3.81523e-11
*END

*D_NET agg1 233.7
*CONN
*I u_agg1:X O *D sg13g2_buf_8
*I u_a1rcv:GATE_N I *D sg13g2_dllrq_1
*CAP
1 agg1:5 0.748037
2 agg1:6 0.748037
3 agg1:7 0.816876
4 agg1:8 1.10952
5 agg1:10 2.74501
6 agg1:12 6.01424
7 agg1:14 7.12376
8 agg1:16 7.12376
9 agg1:18 7.12376
10 agg1:20 7.12376
11 agg1:22 7.12376
12 agg1:24 7.12376
13 agg1:26 7.12376
14 agg1:28 7.12376
15 agg1:30 7.12376
16 agg1:32 7.12376
17 agg1:34 7.12376
18 agg1:36 7.12376
19 agg1:38 7.12376
20 agg1:40 7.12376
21 agg1:42 7.12376
22 agg1:44 7.12376
23 agg1:46 7.12376
24 agg1:48 7.12376
25 agg1:50 7.12376
26 agg1:52 7.12376
27 agg1:54 7.12376
28 agg1:56 7.12376
29 agg1:58 5.41798
30 agg1:60 3.02432
31 agg1:62 1.70579
32 agg1:64 0.53756
33 agg1:66 0.7535
34 agg1:67 0.7535
35 agg1:8 victim:7 0.0877725
36 agg1:10 victim:8 0.823297
37 agg1:12 victim:10 1.80382
38 agg1:14 victim:12 2.1366
39 agg1:16 victim:14 2.1366
40 agg1:18 victim:16 2.1366
41 agg1:20 victim:18 2.1366
42 agg1:22 victim:20 2.1366
43 agg1:24 victim:22 2.1366
44 agg1:26 victim:24 2.1366
45 agg1:28 victim:26 2.1366
46 agg1:30 victim:28 2.1366
47 agg1:32 victim:30 2.1366
48 agg1:34 victim:32 2.1366
49 agg1:36 victim:34 2.1366
50 agg1:38 victim:36 2.1366
51 agg1:40 victim:38 2.1366
52 agg1:42 victim:40 2.1366
53 agg1:44 victim:42 2.1366
54 agg1:46 victim:44 2.1366
55 agg1:48 victim:46 2.1366
56 agg1:50 victim:48 2.1366
57 agg1:52 victim:50 2.1366
58 agg1:54 victim:52 2.1366
59 agg1:56 victim:54 2.1366
60 agg1:58 victim:56 1.62499
61 agg1:60 victim:58 0.907071
62 agg1:62 victim:60 0.350381
*RES
1 u_agg1:X agg1:1 10
2 agg1:1 agg1:2 5
3 agg1:2 agg1:3 5
4 agg1:3 agg1:4 5
5 agg1:4 agg1:5 1
6 agg1:5 agg1:6 0.187848
7 agg1:6 agg1:7 0.55
8 agg1:7 agg1:9 0.0696483
9 agg1:8 agg1:11 0.0249517
10 agg1:10 agg1:13 0.209092
11 agg1:12 agg1:15 0.303692
12 agg1:14 agg1:17 0.303692
13 agg1:16 agg1:19 0.303692
14 agg1:18 agg1:21 0.303692
15 agg1:20 agg1:23 0.303692
16 agg1:22 agg1:25 0.303692
17 agg1:24 agg1:27 0.303692
18 agg1:26 agg1:29 0.303692
19 agg1:28 agg1:31 0.303692
20 agg1:30 agg1:33 0.303692
21 agg1:32 agg1:35 0.303692
22 agg1:34 agg1:37 0.303692
23 agg1:36 agg1:39 0.303692
24 agg1:38 agg1:41 0.303692
25 agg1:40 agg1:43 0.303692
26 agg1:42 agg1:45 0.303692
27 agg1:44 agg1:47 0.303692
28 agg1:46 agg1:49 0.303692
29 agg1:48 agg1:51 0.303692
30 agg1:50 agg1:53 0.303692
31 agg1:52 agg1:55 0.303692
32 agg1:54 agg1:57 0.303692
33 agg1:56 agg1:59 0.303692
34 agg1:58 agg1:61 0.158254
35 agg1:60 agg1:63 0.099605
36 agg1:62 agg1:65 0.0458333
37 agg1:64 agg1:66 0.55
38 agg1:66 agg1:67 0.18922
39 agg1:67 agg1:68 1
40 agg1:68 agg1:69 5
41 agg1:69 agg1:70 5
42 agg1:70 agg1:71 5
43 agg1:71 u_a1rcv:GATE_N 10
*INDUC
1 agg1:9 agg1:8 2.6736e-11
2 agg1:11 agg1:10 9.57823e-12
3 agg1:13 agg1:12 8.02646e-11
4 agg1:15 agg1:14 1.16579e-10
5 agg1:17 agg1:16 1.16579e-10
6 agg1:19 agg1:18 1.16579e-10
7 agg1:21 agg1:20 1.16579e-10
8 agg1:23 agg1:22 1.16579e-10
9 agg1:25 agg1:24 1.16579e-10
10 agg1:27 agg1:26 1.16579e-10
11 agg1:29 agg1:28 1.16579e-10
12 agg1:31 agg1:30 1.16579e-10
13 agg1:33 agg1:32 1.16579e-10
14 agg1:35 agg1:34 1.16579e-10
15 agg1:37 agg1:36 1.16579e-10
16 agg1:39 agg1:38 1.16579e-10
17 agg1:41 agg1:40 1.16579e-10
18 agg1:43 agg1:42 1.16579e-10
19 agg1:45 agg1:44 1.16579e-10
20 agg1:47 agg1:46 1.16579e-10
21 agg1:49 agg1:48 1.16579e-10
22 agg1:51 agg1:50 1.16579e-10
23 agg1:53 agg1:52 1.16579e-10
24 agg1:55 agg1:54 1.16579e-10
25 agg1:57 agg1:56 1.16579e-10
26 agg1:59 agg1:58 1.16579e-10
27 agg1:61 agg1:60 6.07492e-11
28 agg1:63 agg1:62 3.82355e-11
29 agg1:65 agg1:64 1.75941e-11
*END

*D_NET agg2 224.755
*CONN
*I u_agg2:Y O *D sg13g2_inv_4
*I u_a2rcv:SCD I *D sg13g2_sdfbbp_1
*CAP
1 agg2:5 0.14445
2 agg2:6 0.14445
3 agg2:7 2.45236
4 agg2:8 6.01424
5 agg2:10 7.12376
6 agg2:12 7.12376
7 agg2:14 7.12376
8 agg2:16 7.12376
9 agg2:18 7.12376
10 agg2:20 7.12376
11 agg2:22 7.12376
12 agg2:24 7.12376
13 agg2:26 7.12376
14 agg2:28 7.12376
15 agg2:30 7.12376
16 agg2:32 7.12376
17 agg2:34 7.12376
18 agg2:36 7.12376
19 agg2:38 7.12376
20 agg2:40 7.12376
21 agg2:42 7.12376
22 agg2:44 7.12376
23 agg2:46 7.12376
24 agg2:48 7.12376
25 agg2:50 7.12376
26 agg2:52 7.12376
27 agg2:54 5.41798
28 agg2:56 1.8561
29 agg2:58 0.138113
30 agg2:59 0.138113
31 agg2:7 victim:8 0.735525
32 agg2:8 victim:10 1.80382
33 agg2:10 victim:12 2.1366
34 agg2:12 victim:14 2.1366
35 agg2:14 victim:16 2.1366
36 agg2:16 victim:18 2.1366
37 agg2:18 victim:20 2.1366
38 agg2:20 victim:22 2.1366
39 agg2:22 victim:24 2.1366
40 agg2:24 victim:26 2.1366
41 agg2:26 victim:28 2.1366
42 agg2:28 victim:30 2.1366
43 agg2:30 victim:32 2.1366
44 agg2:32 victim:34 2.1366
45 agg2:34 victim:36 2.1366
46 agg2:36 victim:38 2.1366
47 agg2:38 victim:40 2.1366
48 agg2:40 victim:42 2.1366
49 agg2:42 victim:44 2.1366
50 agg2:44 victim:46 2.1366
51 agg2:46 victim:48 2.1366
52 agg2:48 victim:50 2.1366
53 agg2:50 victim:52 2.1366
54 agg2:52 victim:54 2.1366
55 agg2:54 victim:56 1.62499
56 agg2:56 victim:58 0.556691
*RES
1 u_agg2:Y agg2:1 10
2 agg2:1 agg2:2 5
3 agg2:2 agg2:3 5
4 agg2:3 agg2:4 5
5 agg2:4 agg2:5 1
6 agg2:5 agg2:6 0.0362744
7 agg2:6 agg2:7 0.55
8 agg2:7 agg2:9 0.209092
9 agg2:8 agg2:11 0.303692
10 agg2:10 agg2:13 0.303692
11 agg2:12 agg2:15 0.303692
12 agg2:14 agg2:17 0.303692
13 agg2:16 agg2:19 0.303692
14 agg2:18 agg2:21 0.303692
15 agg2:20 agg2:23 0.303692
16 agg2:22 agg2:25 0.303692
17 agg2:24 agg2:27 0.303692
18 agg2:26 agg2:29 0.303692
19 agg2:28 agg2:31 0.303692
20 agg2:30 agg2:33 0.303692
21 agg2:32 agg2:35 0.303692
22 agg2:34 agg2:37 0.303692
23 agg2:36 agg2:39 0.303692
24 agg2:38 agg2:41 0.303692
25 agg2:40 agg2:43 0.303692
26 agg2:42 agg2:45 0.303692
27 agg2:44 agg2:47 0.303692
28 agg2:46 agg2:49 0.303692
29 agg2:48 agg2:51 0.303692
30 agg2:50 agg2:53 0.303692
31 agg2:52 agg2:55 0.303692
32 agg2:54 agg2:57 0.158254
33 agg2:56 agg2:58 0.55
34 agg2:58 agg2:59 0.0346829
35 agg2:59 agg2:60 1
36 agg2:60 agg2:61 5
37 agg2:61 agg2:62 5
38 agg2:62 agg2:63 5
39 agg2:63 u_a2rcv:SCD 10
*INDUC
1 agg2:9 agg2:8 7.98984e-11
2 agg2:11 agg2:10 1.16047e-10
3 agg2:13 agg2:12 1.16047e-10
4 agg2:15 agg2:14 1.16047e-10
5 agg2:17 agg2:16 1.16047e-10
6 agg2:19 agg2:18 1.16047e-10
7 agg2:21 agg2:20 1.16047e-10
8 agg2:23 agg2:22 1.16047e-10
9 agg2:25 agg2:24 1.16047e-10
10 agg2:27 agg2:26 1.16047e-10
11 agg2:29 agg2:28 1.16047e-10
12 agg2:31 agg2:30 1.16047e-10
13 agg2:33 agg2:32 1.16047e-10
14 agg2:35 agg2:34 1.16047e-10
15 agg2:37 agg2:36 1.16047e-10
16 agg2:39 agg2:38 1.16047e-10
17 agg2:41 agg2:40 1.16047e-10
18 agg2:43 agg2:42 1.16047e-10
19 agg2:45 agg2:44 1.16047e-10
20 agg2:47 agg2:46 1.16047e-10
21 agg2:49 agg2:48 1.16047e-10
22 agg2:51 agg2:50 1.16047e-10
23 agg2:53 agg2:52 1.16047e-10
24 agg2:55 agg2:54 1.16047e-10
25 agg2:57 agg2:56 6.04721e-11
*END
