*SPEF "IEEE 1481-1998"
*DESIGN "q2_clk_m3_400_3agg"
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

*D_NET victim 99.3534
*CONN
*I u_vdrv:Q O *D sg13g2_dfrbp_2
*I u_vrcv:CLK I *D sg13g2_dfrbp_1
*CAP
1 victim:1 0.40191
2 victim:2 0.40191
3 victim:3 0.0121864
4 victim:4 0.33545
5 victim:5 0.64973
6 victim:6 0.976197
7 victim:7 1.29946
8 victim:8 1.29946
9 victim:9 1.29946
10 victim:10 1.29946
11 victim:11 1.29946
12 victim:12 1.29946
13 victim:13 1.05991
14 victim:14 0.64973
15 victim:15 0.889284
16 victim:16 0.978742
17 victim:17 0.64973
18 victim:18 0.970449
19 victim:19 1.29946
20 victim:20 1.29946
21 victim:21 1.29946
22 victim:22 1.29946
23 victim:23 1.29946
24 victim:24 1.29946
25 victim:25 1.29946
26 victim:26 1.29946
27 victim:27 1.29946
28 victim:28 1.20803
29 victim:29 0.64973
30 victim:30 0.741166
31 victim:31 0.821517
32 victim:32 0.171786
33 victim:33 0.386553
34 victim:34 0.386553
35 victim:3 agg1:4 0.0204389
36 victim:4 agg1:5 0.562615
37 victim:5 agg1:6 1.08972
38 victim:6 agg1:7 1.63727
39 victim:7 agg1:8 2.17945
40 victim:8 agg1:9 2.17945
41 victim:9 agg1:10 2.17945
42 victim:10 agg1:11 2.17945
43 victim:11 agg1:12 2.17945
44 victim:12 agg1:13 2.17945
45 victim:13 agg1:14 1.77767
46 victim:14 agg1:15 1.08972
47 victim:15 agg1:16 1.4915
48 victim:16 agg1:17 1.64154
49 victim:17 agg1:18 1.08972
50 victim:18 agg1:19 1.62763
51 victim:19 agg1:20 2.17945
52 victim:20 agg1:21 2.17945
53 victim:21 agg1:22 2.17945
54 victim:22 agg1:23 2.17945
55 victim:23 agg1:24 2.17945
56 victim:24 agg1:25 2.17945
57 victim:25 agg1:26 2.17945
58 victim:26 agg1:27 2.17945
59 victim:27 agg1:28 2.17945
60 victim:28 agg1:29 2.02609
61 victim:29 agg1:30 1.08972
62 victim:30 agg1:31 1.24308
63 victim:31 agg1:32 1.37784
64 victim:32 agg1:33 0.288119
65 victim:5 agg2:3 0.216292
66 victim:6 agg2:4 0.646755
67 victim:7 agg2:5 0.860926
68 victim:8 agg2:6 0.860926
69 victim:9 agg2:7 0.860926
70 victim:10 agg2:8 0.860926
71 victim:11 agg2:9 0.860926
72 victim:12 agg2:10 0.860926
73 victim:13 agg2:11 0.702216
74 victim:14 agg2:12 0.271753
75 victim:17 agg3:3 0.212484
76 victim:18 agg3:4 0.642947
77 victim:19 agg3:5 0.860926
78 victim:20 agg3:6 0.860926
79 victim:21 agg3:7 0.860926
80 victim:22 agg3:8 0.860926
81 victim:23 agg3:9 0.860926
82 victim:24 agg3:10 0.860926
83 victim:25 agg3:11 0.860926
84 victim:26 agg3:12 0.860926
85 victim:27 agg3:13 0.860926
86 victim:28 agg3:14 0.800348
87 victim:29 agg3:15 0.369885
*RES
1 u_vdrv:Q victim:1 20
2 victim:1 victim:2 4.7212
3 victim:2 victim:3 20
4 victim:3 victim:4 0.156728
5 victim:4 victim:5 4.15747
6 victim:5 victim:6 4.19866
7 victim:6 victim:7 8.35613
8 victim:7 victim:8 8.35613
9 victim:8 victim:9 8.35613
10 victim:9 victim:10 8.35613
11 victim:10 victim:11 8.35613
12 victim:11 victim:12 8.35613
13 victim:12 victim:13 8.35613
14 victim:13 victim:14 5.27525
15 victim:14 victim:15 3.08088
16 victim:15 victim:16 8.35613
17 victim:16 victim:17 4.23139
18 victim:17 victim:18 4.12474
19 victim:18 victim:19 8.35613
20 victim:19 victim:20 8.35613
21 victim:20 victim:21 8.35613
22 victim:21 victim:22 8.35613
23 victim:22 victim:23 8.35613
24 victim:23 victim:24 8.35613
25 victim:24 victim:25 8.35613
26 victim:25 victim:26 8.35613
27 victim:26 victim:27 8.35613
28 victim:27 victim:28 8.35613
29 victim:28 victim:29 7.18018
30 victim:29 victim:30 1.17594
31 victim:30 victim:31 8.35613
32 victim:31 victim:32 2.20933
33 victim:32 victim:33 20
34 victim:33 victim:34 4.5408
35 victim:34 u_vrcv:CLK 20
*END

*D_NET agg1 84.8329
*CONN
*I u_agg1:Y O *D sg13g2_inv_4
*I u_a1rcv:RESET_B I *D sg13g2_dfrbp_1
*CAP
1 agg1:1 0.401348
2 agg1:2 0.401348
3 agg1:3 0.637544
4 agg1:4 0.64973
5 agg1:5 0.33545
6 agg1:6 0.64973
7 agg1:7 0.976197
8 agg1:8 1.29946
9 agg1:9 1.29946
10 agg1:10 1.29946
11 agg1:11 1.29946
12 agg1:12 1.29946
13 agg1:13 1.29946
14 agg1:14 1.05991
15 agg1:15 0.64973
16 agg1:16 0.889284
17 agg1:17 0.978742
18 agg1:18 0.64973
19 agg1:19 0.970449
20 agg1:20 1.29946
21 agg1:21 1.29946
22 agg1:22 1.29946
23 agg1:23 1.29946
24 agg1:24 1.29946
25 agg1:25 1.29946
26 agg1:26 1.29946
27 agg1:27 1.29946
28 agg1:28 1.29946
29 agg1:29 1.20803
30 agg1:30 0.64973
31 agg1:31 0.741166
32 agg1:32 0.821517
33 agg1:33 0.64973
34 agg1:34 0.477944
35 agg1:35 0.399663
36 agg1:36 0.399663
37 agg1:4 victim:3 0.0204389
38 agg1:5 victim:4 0.562615
39 agg1:6 victim:5 1.08972
40 agg1:7 victim:6 1.63727
41 agg1:8 victim:7 2.17945
42 agg1:9 victim:8 2.17945
43 agg1:10 victim:9 2.17945
44 agg1:11 victim:10 2.17945
45 agg1:12 victim:11 2.17945
46 agg1:13 victim:12 2.17945
47 agg1:14 victim:13 1.77767
48 agg1:15 victim:14 1.08972
49 agg1:16 victim:15 1.4915
50 agg1:17 victim:16 1.64154
51 agg1:18 victim:17 1.08972
52 agg1:19 victim:18 1.62763
53 agg1:20 victim:19 2.17945
54 agg1:21 victim:20 2.17945
55 agg1:22 victim:21 2.17945
56 agg1:23 victim:22 2.17945
57 agg1:24 victim:23 2.17945
58 agg1:25 victim:24 2.17945
59 agg1:26 victim:25 2.17945
60 agg1:27 victim:26 2.17945
61 agg1:28 victim:27 2.17945
62 agg1:29 victim:28 2.02609
63 agg1:30 victim:29 1.08972
64 agg1:31 victim:30 1.24308
65 agg1:32 victim:31 1.37784
66 agg1:33 victim:32 0.288119
*RES
1 u_agg1:Y agg1:1 20
2 agg1:1 agg1:2 4.7146
3 agg1:2 agg1:3 20
4 agg1:3 agg1:4 8.1994
5 agg1:4 agg1:5 0.156728
6 agg1:5 agg1:6 4.15747
7 agg1:6 agg1:7 4.19866
8 agg1:7 agg1:8 8.35613
9 agg1:8 agg1:9 8.35613
10 agg1:9 agg1:10 8.35613
11 agg1:10 agg1:11 8.35613
12 agg1:11 agg1:12 8.35613
13 agg1:12 agg1:13 8.35613
14 agg1:13 agg1:14 8.35613
15 agg1:14 agg1:15 5.27525
16 agg1:15 agg1:16 3.08088
17 agg1:16 agg1:17 8.35613
18 agg1:17 agg1:18 4.23139
19 agg1:18 agg1:19 4.12474
20 agg1:19 agg1:20 8.35613
21 agg1:20 agg1:21 8.35613
22 agg1:21 agg1:22 8.35613
23 agg1:22 agg1:23 8.35613
24 agg1:23 agg1:24 8.35613
25 agg1:24 agg1:25 8.35613
26 agg1:25 agg1:26 8.35613
27 agg1:26 agg1:27 8.35613
28 agg1:27 agg1:28 8.35613
29 agg1:28 agg1:29 8.35613
30 agg1:29 agg1:30 7.18018
31 agg1:30 agg1:31 1.17594
32 agg1:31 agg1:32 8.35613
33 agg1:32 agg1:33 2.20933
34 agg1:33 agg1:34 6.1468
35 agg1:34 agg1:35 20
36 agg1:35 agg1:36 4.6948
37 agg1:36 u_a1rcv:RESET_B 20
*END

*D_NET agg2 19.0041
*CONN
*I u_agg2:X O *D sg13g2_buf_8
*I u_a2rcv:GATE_N I *D sg13g2_dllrq_1
*CAP
1 agg2:1 0.355651
2 agg2:2 0.355651
3 agg2:3 0.326466
4 agg2:4 0.976197
5 agg2:5 1.29946
6 agg2:6 1.29946
7 agg2:7 1.29946
8 agg2:8 1.29946
9 agg2:9 1.29946
10 agg2:10 1.29946
11 agg2:11 1.05991
12 agg2:12 0.410177
13 agg2:13 0.360333
14 agg2:14 0.360333
15 agg2:3 victim:5 0.216292
16 agg2:4 victim:6 0.646755
17 agg2:5 victim:7 0.860926
18 agg2:6 victim:8 0.860926
19 agg2:7 victim:9 0.860926
20 agg2:8 victim:10 0.860926
21 agg2:9 victim:11 0.860926
22 agg2:10 victim:12 0.860926
23 agg2:11 victim:13 0.702216
24 agg2:12 victim:14 0.271753
*RES
1 u_agg2:X agg2:1 20
2 agg2:1 agg2:2 4.1778
3 agg2:2 agg2:3 20
4 agg2:3 agg2:4 4.19866
5 agg2:4 agg2:5 8.35613
6 agg2:5 agg2:6 8.35613
7 agg2:6 agg2:7 8.35613
8 agg2:7 agg2:8 8.35613
9 agg2:8 agg2:9 8.35613
10 agg2:9 agg2:10 8.35613
11 agg2:10 agg2:11 8.35613
12 agg2:11 agg2:12 5.27525
13 agg2:12 agg2:13 20
14 agg2:13 agg2:14 4.2328
15 agg2:14 u_a2rcv:GATE_N 20
*END

*D_NET agg3 25.9526
*CONN
*I u_agg3:X O *D sg13g2_buf_8
*I u_a3rcv:SCD I *D sg13g2_sdfbbp_1
*CAP
1 agg3:1 0.355651
2 agg3:2 0.355651
3 agg3:3 0.320719
4 agg3:4 0.970449
5 agg3:5 1.29946
6 agg3:6 1.29946
7 agg3:7 1.29946
8 agg3:8 1.29946
9 agg3:9 1.29946
10 agg3:10 1.29946
11 agg3:11 1.29946
12 agg3:12 1.29946
13 agg3:13 1.29946
14 agg3:14 1.20803
15 agg3:15 0.558295
16 agg3:16 0.357337
17 agg3:17 0.357337
18 agg3:3 victim:17 0.212484
19 agg3:4 victim:18 0.642947
20 agg3:5 victim:19 0.860926
21 agg3:6 victim:20 0.860926
22 agg3:7 victim:21 0.860926
23 agg3:8 victim:22 0.860926
24 agg3:9 victim:23 0.860926
25 agg3:10 victim:24 0.860926
26 agg3:11 victim:25 0.860926
27 agg3:12 victim:26 0.860926
28 agg3:13 victim:27 0.860926
29 agg3:14 victim:28 0.800348
30 agg3:15 victim:29 0.369885
*RES
1 u_agg3:X agg3:1 20
2 agg3:1 agg3:2 4.1778
3 agg3:2 agg3:3 20
4 agg3:3 agg3:4 4.12474
5 agg3:4 agg3:5 8.35613
6 agg3:5 agg3:6 8.35613
7 agg3:6 agg3:7 8.35613
8 agg3:7 agg3:8 8.35613
9 agg3:8 agg3:9 8.35613
10 agg3:9 agg3:10 8.35613
11 agg3:10 agg3:11 8.35613
12 agg3:11 agg3:12 8.35613
13 agg3:12 agg3:13 8.35613
14 agg3:13 agg3:14 8.35613
15 agg3:14 agg3:15 7.18018
16 agg3:15 agg3:16 20
17 agg3:16 agg3:17 4.1976
18 agg3:17 u_a3rcv:SCD 20
*END
