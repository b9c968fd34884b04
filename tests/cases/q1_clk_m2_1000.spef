*SPEF "IEEE 1481-1998"
*DESIGN "q1_clk_m2_1000"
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

*D_NET victim 173.518
*CONN
*I u_vdrv:Q O *D sg13g2_dfrbp_1
*I u_vrcv:CLK I *D sg13g2_dfrbp_1
*CAP
1 victim:2 0.346569
2 victim:3 0.346569
3 victim:4 0.363142
4 victim:5 0.919209
5 victim:6 2.15942
6 victim:7 3.20671
7 victim:8 3.20671
8 victim:9 3.20671
9 victim:10 3.20671
10 victim:11 3.20671
11 victim:12 3.20671
12 victim:13 3.20671
13 victim:14 3.20671
14 victim:15 3.20671
15 victim:16 3.20671
16 victim:17 3.20671
17 victim:18 3.20671
18 victim:19 3.20671
19 victim:20 3.20671
20 victim:21 3.20671
21 victim:22 3.20671
22 victim:23 3.20671
23 victim:24 3.20671
24 victim:25 3.20671
25 victim:26 3.20671
26 victim:27 3.20671
27 victim:28 3.20671
28 victim:29 1.90603
29 victim:30 1.12803
30 victim:31 0.825358
31 victim:32 0.35307
32 victim:33 0.35307
33 victim:4 agg1:5 0.22328
34 victim:5 agg1:6 0.565182
35 victim:6 agg1:7 1.32773
36 victim:7 agg1:8 1.97167
37 victim:8 agg1:9 1.97167
38 victim:9 agg1:10 1.97167
39 victim:10 agg1:11 1.97167
40 victim:11 agg1:12 1.97167
41 victim:12 agg1:13 1.97167
42 victim:13 agg1:14 1.97167
43 victim:14 agg1:15 1.97167
44 victim:15 agg1:16 1.97167
45 victim:16 agg1:17 1.97167
46 victim:17 agg1:18 1.97167
47 victim:18 agg1:19 1.97167
48 victim:19 agg1:20 1.97167
49 victim:20 agg1:21 1.97167
50 victim:21 agg1:22 1.97167
51 victim:22 agg1:23 1.97167
52 victim:23 agg1:24 1.97167
53 victim:24 agg1:25 1.97167
54 victim:25 agg1:26 1.97167
55 victim:26 agg1:27 1.97167
56 victim:27 agg1:28 1.97167
57 victim:28 agg1:29 1.97167
58 victim:29 agg1:30 1.17193
59 victim:30 agg1:31 0.693576
60 victim:31 agg1:32 0.507476
61 victim:5 agg2:4 0.341901
62 victim:6 agg2:5 1.32773
63 victim:7 agg2:6 1.97167
64 victim:8 agg2:7 1.97167
65 victim:9 agg2:8 1.97167
66 victim:10 agg2:9 1.97167
67 victim:11 agg2:10 1.97167
68 victim:12 agg2:11 1.97167
69 victim:13 agg2:12 1.97167
70 victim:14 agg2:13 1.97167
71 victim:15 agg2:14 1.97167
72 victim:16 agg2:15 1.97167
73 victim:17 agg2:16 1.97167
74 victim:18 agg2:17 1.97167
75 victim:19 agg2:18 1.97167
76 victim:20 agg2:19 1.97167
77 victim:21 agg2:20 1.97167
78 victim:22 agg2:21 1.97167
79 victim:23 agg2:22 1.97167
80 victim:24 agg2:23 1.97167
81 victim:25 agg2:24 1.97167
82 victim:26 agg2:25 1.97167
83 victim:27 agg2:26 1.97167
84 victim:28 agg2:27 1.97167
85 victim:29 agg2:28 1.17193
86 victim:30 agg2:29 0.1861
*RES
1 u_vdrv:Q victim:1 20
2 victim:1 victim:2 20
3 victim:2 victim:3 4.4572
4 victim:3 victim:4 20
5 victim:4 victim:5 4.2658
6 victim:5 victim:6 6.53206
7 victim:6 victim:7 18.8345
8 victim:7 victim:8 18.8345
9 victim:8 victim:9 18.8345
10 victim:9 victim:10 18.8345
11 victim:10 victim:11 18.8345
12 victim:11 victim:12 18.8345
13 victim:12 victim:13 18.8345
14 victim:13 victim:14 18.8345
15 victim:14 victim:15 18.8345
16 victim:15 victim:16 18.8345
17 victim:16 victim:17 18.8345
18 victim:17 victim:18 18.8345
19 victim:18 victim:19 18.8345
20 victim:19 victim:20 18.8345
21 victim:20 victim:21 18.8345
22 victim:21 victim:22 18.8345
23 victim:22 victim:23 18.8345
24 victim:23 victim:24 18.8345
25 victim:24 victim:25 18.8345
26 victim:25 victim:26 18.8345
27 victim:26 victim:27 18.8345
28 victim:27 victim:28 18.8345
29 victim:28 victim:29 18.8345
30 victim:29 victim:30 3.55546
31 victim:30 victim:31 9.6954
32 victim:31 victim:32 20
33 victim:32 victim:33 4.5408
34 victim:33 victim:34 20
35 victim:34 u_vrcv:CLK 20
*END

*D_NET agg1 129.501
*CONN
*I u_agg1:Y O *D sg13g2_inv_4
*I u_a1rcv:GATE I *D sg13g2_slgcp_1
*CAP
1 agg1:2 0.373768
2 agg1:3 0.373768
3 agg1:4 0.684146
4 agg1:5 1.04729
5 agg1:6 0.919209
6 agg1:7 2.15942
7 agg1:8 3.20671
8 agg1:9 3.20671
9 agg1:10 3.20671
10 agg1:11 3.20671
11 agg1:12 3.20671
12 agg1:13 3.20671
13 agg1:14 3.20671
14 agg1:15 3.20671
15 agg1:16 3.20671
16 agg1:17 3.20671
17 agg1:18 3.20671
18 agg1:19 3.20671
19 agg1:20 3.20671
20 agg1:21 3.20671
21 agg1:22 3.20671
22 agg1:23 3.20671
23 agg1:24 3.20671
24 agg1:25 3.20671
25 agg1:26 3.20671
26 agg1:27 3.20671
27 agg1:28 3.20671
28 agg1:29 3.20671
29 agg1:30 1.90603
30 agg1:31 1.12803
31 agg1:32 1.30068
32 agg1:33 0.475325
33 agg1:34 0.359912
34 agg1:35 0.359912
35 agg1:5 victim:4 0.22328
36 agg1:6 victim:5 0.565182
37 agg1:7 victim:6 1.32773
38 agg1:8 victim:7 1.97167
39 agg1:9 victim:8 1.97167
40 agg1:10 victim:9 1.97167
41 agg1:11 victim:10 1.97167
42 agg1:12 victim:11 1.97167
43 agg1:13 victim:12 1.97167
44 agg1:14 victim:13 1.97167
45 agg1:15 victim:14 1.97167
46 agg1:16 victim:15 1.97167
47 agg1:17 victim:16 1.97167
48 agg1:18 victim:17 1.97167
49 agg1:19 victim:18 1.97167
50 agg1:20 victim:19 1.97167
51 agg1:21 victim:20 1.97167
52 agg1:22 victim:21 1.97167
53 agg1:23 victim:22 1.97167
54 agg1:24 victim:23 1.97167
55 agg1:25 victim:24 1.97167
56 agg1:26 victim:25 1.97167
57 agg1:27 victim:26 1.97167
58 agg1:28 victim:27 1.97167
59 agg1:29 victim:28 1.97167
60 agg1:30 victim:29 1.17193
61 agg1:31 victim:30 0.693576
62 agg1:32 victim:31 0.507476
*RES
1 u_agg1:Y agg1:1 20
2 agg1:1 agg1:2 20
3 agg1:2 agg1:3 4.807
4 agg1:3 agg1:4 20
5 agg1:4 agg1:5 8.0366
6 agg1:5 agg1:6 4.2658
7 agg1:6 agg1:7 6.53206
8 agg1:7 agg1:8 18.8345
9 agg1:8 agg1:9 18.8345
10 agg1:9 agg1:10 18.8345
11 agg1:10 agg1:11 18.8345
12 agg1:11 agg1:12 18.8345
13 agg1:12 agg1:13 18.8345
14 agg1:13 agg1:14 18.8345
15 agg1:14 agg1:15 18.8345
16 agg1:15 agg1:16 18.8345
17 agg1:16 agg1:17 18.8345
18 agg1:17 agg1:18 18.8345
19 agg1:18 agg1:19 18.8345
20 agg1:19 agg1:20 18.8345
21 agg1:20 agg1:21 18.8345
22 agg1:21 agg1:22 18.8345
23 agg1:22 agg1:23 18.8345
24 agg1:23 agg1:24 18.8345
25 agg1:24 agg1:25 18.8345
26 agg1:25 agg1:26 18.8345
27 agg1:26 agg1:27 18.8345
28 agg1:27 agg1:28 18.8345
29 agg1:28 agg1:29 18.8345
30 agg1:29 agg1:30 18.8345
31 agg1:30 agg1:31 3.55546
32 agg1:31 agg1:32 9.6954
33 agg1:32 agg1:33 5.5836
34 agg1:33 agg1:34 20
35 agg1:34 agg1:35 4.6288
36 agg1:35 agg1:36 20
37 agg1:36 u_a1rcv:GATE 20
*END

*D_NET agg2 123.185
*CONN
*I u_agg2:X O *D sg13g2_buf_8
*I u_a2rcv:RESET_B I *D sg13g2_dfrbp_1
*CAP
1 agg2:2 0.324845
2 agg2:3 0.324845
3 agg2:4 0.556067
4 agg2:5 2.15942
5 agg2:6 3.20671
6 agg2:7 3.20671
7 agg2:8 3.20671
8 agg2:9 3.20671
9 agg2:10 3.20671
10 agg2:11 3.20671
11 agg2:12 3.20671
12 agg2:13 3.20671
13 agg2:14 3.20671
14 agg2:15 3.20671
15 agg2:16 3.20671
16 agg2:17 3.20671
17 agg2:18 3.20671
18 agg2:19 3.20671
19 agg2:20 3.20671
20 agg2:21 3.20671
21 agg2:22 3.20671
22 agg2:23 3.20671
23 agg2:24 3.20671
24 agg2:25 3.20671
25 agg2:26 3.20671
26 agg2:27 3.20671
27 agg2:28 1.90603
28 agg2:29 0.302672
29 agg2:30 0.329805
30 agg2:31 0.329805
31 agg2:4 victim:5 0.341901
32 agg2:5 victim:6 1.32773
33 agg2:6 victim:7 1.97167
34 agg2:7 victim:8 1.97167
35 agg2:8 victim:9 1.97167
36 agg2:9 victim:10 1.97167
37 agg2:10 victim:11 1.97167
38 agg2:11 victim:12 1.97167
39 agg2:12 victim:13 1.97167
40 agg2:13 victim:14 1.97167
41 agg2:14 victim:15 1.97167
42 agg2:15 victim:16 1.97167
43 agg2:16 victim:17 1.97167
44 agg2:17 victim:18 1.97167
45 agg2:18 victim:19 1.97167
46 agg2:19 victim:20 1.97167
47 agg2:20 victim:21 1.97167
48 agg2:21 victim:22 1.97167
49 agg2:22 victim:23 1.97167
50 agg2:23 victim:24 1.97167
51 agg2:24 victim:25 1.97167
52 agg2:25 victim:26 1.97167
53 agg2:26 victim:27 1.97167
54 agg2:27 victim:28 1.97167
55 agg2:28 victim:29 1.17193
56 agg2:29 victim:30 0.1861
*RES
1 u_agg2:X agg2:1 20
2 agg2:1 agg2:2 20
3 agg2:2 agg2:3 4.1778
4 agg2:3 agg2:4 20
5 agg2:4 agg2:5 6.53206
6 agg2:5 agg2:6 18.8345
7 agg2:6 agg2:7 18.8345
8 agg2:7 agg2:8 18.8345
9 agg2:8 agg2:9 18.8345
10 agg2:9 agg2:10 18.8345
11 agg2:10 agg2:11 18.8345
12 agg2:11 agg2:12 18.8345
13 agg2:12 agg2:13 18.8345
14 agg2:13 agg2:14 18.8345
15 agg2:14 agg2:15 18.8345
16 agg2:15 agg2:16 18.8345
17 agg2:16 agg2:17 18.8345
18 agg2:17 agg2:18 18.8345
19 agg2:18 agg2:19 18.8345
20 agg2:19 agg2:20 18.8345
21 agg2:20 agg2:21 18.8345
22 agg2:21 agg2:22 18.8345
23 agg2:22 agg2:23 18.8345
24 agg2:23 agg2:24 18.8345
25 agg2:24 agg2:25 18.8345
26 agg2:25 agg2:26 18.8345
27 agg2:26 agg2:27 18.8345
28 agg2:27 agg2:28 18.8345
29 agg2:28 agg2:29 3.55546
30 agg2:29 agg2:30 20
31 agg2:30 agg2:31 4.2416
32 agg2:31 agg2:32 20
33 agg2:32 u_a2rcv:RESET_B 20
*END
