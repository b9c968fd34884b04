*SPEF "IEEE 1481-1998"
*DESIGN "q1_gaten_m2_50"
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

*D_NET victim 14.4732
*CONN
*I u_vdrv:Q O *D sg13g2_dfrbp_1
*I u_vrcv:GATE_N I *D sg13g2_dllrq_1
*CAP
1 victim:2 0.346569
2 victim:3 0.346569
3 victim:4 0.0465886
4 victim:5 0.229272
5 victim:6 0.316554
6 victim:7 0.182684
7 victim:8 0.231497
8 victim:9 0.365367
9 victim:10 0.365367
10 victim:11 0.365367
11 victim:12 0.365367
12 victim:13 0.365367
13 victim:14 0.365367
14 victim:15 0.365367
15 victim:16 0.365367
16 victim:17 0.365367
17 victim:18 0.365367
18 victim:19 0.213121
19 victim:20 0.182684
20 victim:21 0.33493
21 victim:22 0.365367
22 victim:23 0.365367
23 victim:24 0.284895
24 victim:25 0.102212
25 victim:26 0.350333
26 victim:27 0.350333
27 victim:4 agg1:8 0.0286453
28 victim:5 agg1:9 0.14097
29 victim:6 agg1:10 0.194635
30 victim:7 agg1:11 0.112324
31 victim:8 agg1:12 0.142338
32 victim:9 agg1:13 0.224648
33 victim:10 agg1:14 0.224648
34 victim:11 agg1:15 0.224648
35 victim:12 agg1:16 0.224648
36 victim:13 agg1:17 0.224648
37 victim:14 agg1:18 0.224648
38 victim:15 agg1:19 0.224648
39 victim:16 agg1:20 0.224648
40 victim:17 agg1:21 0.224648
41 victim:18 agg1:22 0.224648
42 victim:19 agg1:23 0.131039
43 victim:20 agg1:24 0.112324
44 victim:21 agg1:25 0.205934
45 victim:22 agg1:26 0.224648
46 victim:23 agg1:27 0.224648
47 victim:24 agg1:28 0.17517
48 victim:25 agg1:29 0.0628455
49 victim:7 agg2:4 0.0300133
50 victim:8 agg2:5 0.142338
51 victim:9 agg2:6 0.224648
52 victim:10 agg2:7 0.224648
53 victim:11 agg2:8 0.224648
54 victim:12 agg2:9 0.224648
55 victim:13 agg2:10 0.224648
56 victim:14 agg2:11 0.224648
57 victim:15 agg2:12 0.224648
58 victim:16 agg2:13 0.224648
59 victim:17 agg2:14 0.224648
60 victim:18 agg2:15 0.224648
61 victim:19 agg2:16 0.131039
62 victim:20 agg2:17 0.0187146
*RES
1 u_vdrv:Q victim:1 20
2 victim:1 victim:2 20
3 victim:2 victim:3 4.4572
4 victim:3 victim:4 20
5 victim:4 victim:5 0.547272
6 victim:5 victim:6 2.14597
7 victim:6 victim:7 1.57256
8 victim:7 victim:8 0.573408
9 victim:8 victim:9 2.14597
10 victim:9 victim:10 2.14597
11 victim:10 victim:11 2.14597
12 victim:11 victim:12 2.14597
13 victim:12 victim:13 2.14597
14 victim:13 victim:14 2.14597
15 victim:14 victim:15 2.14597
16 victim:15 victim:16 2.14597
17 victim:16 victim:17 2.14597
18 victim:17 victim:18 2.14597
19 victim:18 victim:19 2.14597
20 victim:19 victim:20 0.357544
21 victim:20 victim:21 1.78842
22 victim:21 victim:22 2.14597
23 victim:22 victim:23 2.14597
24 victim:23 victim:24 2.14597
25 victim:24 victim:25 1.20067
26 victim:25 victim:26 20
27 victim:26 victim:27 4.5056
28 victim:27 victim:28 20
29 victim:28 u_vrcv:GATE_N 20
*END

*D_NET agg1 14.6323
*CONN
*I u_agg1:Y O *D sg13g2_inv_4
*I u_a1rcv:CLK I *D sg13g2_dfrbp_1
*CAP
1 agg1:2 0.373768
2 agg1:3 0.373768
3 agg1:4 0.182684
4 agg1:5 0.365367
5 agg1:6 0.365367
6 agg1:7 0.318779
7 agg1:8 0.182684
8 agg1:9 0.229272
9 agg1:10 0.316554
10 agg1:11 0.182684
11 agg1:12 0.231497
12 agg1:13 0.365367
13 agg1:14 0.365367
14 agg1:15 0.365367
15 agg1:16 0.365367
16 agg1:17 0.365367
17 agg1:18 0.365367
18 agg1:19 0.365367
19 agg1:20 0.365367
20 agg1:21 0.365367
21 agg1:22 0.365367
22 agg1:23 0.213121
23 agg1:24 0.182684
24 agg1:25 0.33493
25 agg1:26 0.365367
26 agg1:27 0.365367
27 agg1:28 0.284895
28 agg1:29 0.182684
29 agg1:30 0.263156
30 agg1:31 0.365367
31 agg1:32 0.365367
32 agg1:33 0.182684
33 agg1:34 0.374281
34 agg1:35 0.374281
35 agg1:8 victim:4 0.0286453
36 agg1:9 victim:5 0.14097
37 agg1:10 victim:6 0.194635
38 agg1:11 victim:7 0.112324
39 agg1:12 victim:8 0.142338
40 agg1:13 victim:9 0.224648
41 agg1:14 victim:10 0.224648
42 agg1:15 victim:11 0.224648
43 agg1:16 victim:12 0.224648
44 agg1:17 victim:13 0.224648
45 agg1:18 victim:14 0.224648
46 agg1:19 victim:15 0.224648
47 agg1:20 victim:16 0.224648
48 agg1:21 victim:17 0.224648
49 agg1:22 victim:18 0.224648
50 agg1:23 victim:19 0.131039
51 agg1:24 victim:20 0.112324
52 agg1:25 victim:21 0.205934
53 agg1:26 victim:22 0.224648
54 agg1:27 victim:23 0.224648
55 agg1:28 victim:24 0.17517
56 agg1:29 victim:25 0.0628455
*RES
1 u_agg1:Y agg1:1 20
2 agg1:1 agg1:2 20
3 agg1:2 agg1:3 4.807
4 agg1:3 agg1:4 20
5 agg1:4 agg1:5 2.14597
6 agg1:5 agg1:6 2.14597
7 agg1:6 agg1:7 2.14597
8 agg1:7 agg1:8 1.5987
9 agg1:8 agg1:9 0.547272
10 agg1:9 agg1:10 2.14597
11 agg1:10 agg1:11 1.57256
12 agg1:11 agg1:12 0.573408
13 agg1:12 agg1:13 2.14597
14 agg1:13 agg1:14 2.14597
15 agg1:14 agg1:15 2.14597
16 agg1:15 agg1:16 2.14597
17 agg1:16 agg1:17 2.14597
18 agg1:17 agg1:18 2.14597
19 agg1:18 agg1:19 2.14597
20 agg1:19 agg1:20 2.14597
21 agg1:20 agg1:21 2.14597
22 agg1:21 agg1:22 2.14597
23 agg1:22 agg1:23 2.14597
24 agg1:23 agg1:24 0.357544
25 agg1:24 agg1:25 1.78842
26 agg1:25 agg1:26 2.14597
27 agg1:26 agg1:27 2.14597
28 agg1:27 agg1:28 2.14597
29 agg1:28 agg1:29 1.20067
30 agg1:29 agg1:30 0.945296
31 agg1:30 agg1:31 2.14597
32 agg1:31 agg1:32 2.14597
33 agg1:32 agg1:33 2.14597
34 agg1:33 agg1:34 20
35 agg1:34 agg1:35 4.8136
36 agg1:35 agg1:36 20
37 agg1:36 u_a1rcv:CLK 20
*END

*D_NET agg2 8.04859
*CONN
*I u_agg2:X O *D sg13g2_buf_8
*I u_a2rcv:SCD I *D sg13g2_sdfbbp_1
*CAP
1 agg2:2 0.324845
2 agg2:3 0.324845
3 agg2:4 0.0488135
4 agg2:5 0.231497
5 agg2:6 0.365367
6 agg2:7 0.365367
7 agg2:8 0.365367
8 agg2:9 0.365367
9 agg2:10 0.365367
10 agg2:11 0.365367
11 agg2:12 0.365367
12 agg2:13 0.365367
13 agg2:14 0.365367
14 agg2:15 0.365367
15 agg2:16 0.213121
16 agg2:17 0.0304373
17 agg2:18 0.326384
18 agg2:19 0.326384
19 agg2:4 victim:7 0.0300133
20 agg2:5 victim:8 0.142338
21 agg2:6 victim:9 0.224648
22 agg2:7 victim:10 0.224648
23 agg2:8 victim:11 0.224648
24 agg2:9 victim:12 0.224648
25 agg2:10 victim:13 0.224648
26 agg2:11 victim:14 0.224648
27 agg2:12 victim:15 0.224648
28 agg2:13 victim:16 0.224648
29 agg2:14 victim:17 0.224648
30 agg2:15 victim:18 0.224648
31 agg2:16 victim:19 0.131039
32 agg2:17 victim:20 0.0187146
*RES
1 u_agg2:X agg2:1 20
2 agg2:1 agg2:2 20
3 agg2:2 agg2:3 4.1778
4 agg2:3 agg2:4 20
5 agg2:4 agg2:5 0.573408
6 agg2:5 agg2:6 2.14597
7 agg2:6 agg2:7 2.14597
8 agg2:7 agg2:8 2.14597
9 agg2:8 agg2:9 2.14597
10 agg2:9 agg2:10 2.14597
11 agg2:10 agg2:11 2.14597
12 agg2:11 agg2:12 2.14597
13 agg2:12 agg2:13 2.14597
14 agg2:13 agg2:14 2.14597
15 agg2:14 agg2:15 2.14597
16 agg2:15 agg2:16 2.14597
17 agg2:16 agg2:17 0.357544
18 agg2:17 agg2:18 20
19 agg2:18 agg2:19 4.1976
20 agg2:19 agg2:20 20
21 agg2:20 u_a2rcv:SCD 20
*END
