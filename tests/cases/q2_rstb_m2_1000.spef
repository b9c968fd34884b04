*SPEF "IEEE 1481-1998"
*DESIGN "q2_rstb_m2_1000"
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

*D_NET victim 152.818
*CONN
*I u_vdrv:Q O *D sg13g2_dfrbp_2
*I u_vrcv:RESET_B I *D sg13g2_dfrbp_1
*CAP
1 victim:2 0.367097
2 victim:3 0.367097
3 victim:4 0.367263
4 victim:5 0.89672
5 victim:6 2.12418
6 victim:7 3.18945
7 victim:8 3.18945
8 victim:9 3.18945
9 victim:10 3.18945
10 victim:11 3.18945
11 victim:12 3.18945
12 victim:13 3.18945
13 victim:14 3.18945
14 victim:15 3.18945
15 victim:16 3.18945
16 victim:17 3.18945
17 victim:18 3.18945
18 victim:19 3.18945
19 victim:20 3.18945
20 victim:21 3.18945
21 victim:22 3.18945
22 victim:23 3.18945
23 victim:24 3.18945
24 victim:25 3.18945
25 victim:26 3.18945
26 victim:27 3.18945
27 victim:28 3.18945
28 victim:29 2.0856
29 victim:30 0.959273
30 victim:31 0.468396
31 victim:32 0.351017
32 victim:33 0.351017
33 victim:4 agg1:5 0.225814
34 victim:5 agg1:6 0.551354
35 victim:6 agg1:7 1.30607
36 victim:7 agg1:8 1.96105
37 victim:8 agg1:9 1.96105
38 victim:9 agg1:10 1.96105
39 victim:10 agg1:11 1.96105
40 victim:11 agg1:12 1.96105
41 victim:12 agg1:13 1.96105
42 victim:13 agg1:14 1.96105
43 victim:14 agg1:15 1.96105
44 victim:15 agg1:16 1.96105
45 victim:16 agg1:17 1.96105
46 victim:17 agg1:18 1.96105
47 victim:18 agg1:19 1.96105
48 victim:19 agg1:20 1.96105
49 victim:20 agg1:21 1.96105
50 victim:21 agg1:22 1.96105
51 victim:22 agg1:23 1.96105
52 victim:23 agg1:24 1.96105
53 victim:24 agg1:25 1.96105
54 victim:25 agg1:26 1.96105
55 victim:26 agg1:27 1.96105
56 victim:27 agg1:28 1.96105
57 victim:28 agg1:29 1.96105
58 victim:29 agg1:30 1.28235
59 victim:30 agg1:31 0.589815
60 victim:31 agg1:32 0.287996
61 victim:5 agg2:4 0.189079
62 victim:6 agg2:5 0.758583
63 victim:7 agg2:6 1.13901
64 victim:8 agg2:7 1.13901
65 victim:9 agg2:8 1.13901
66 victim:10 agg2:9 1.13901
67 victim:11 agg2:10 1.13901
68 victim:12 agg2:11 1.13901
69 victim:13 agg2:12 1.13901
70 victim:14 agg2:13 1.13901
71 victim:15 agg2:14 1.13901
72 victim:16 agg2:15 1.13901
73 victim:17 agg2:16 1.13901
74 victim:18 agg2:17 1.13901
75 victim:19 agg2:18 1.13901
76 victim:20 agg2:19 1.13901
77 victim:21 agg2:20 1.13901
78 victim:22 agg2:21 1.13901
79 victim:23 agg2:22 1.13901
80 victim:24 agg2:23 1.13901
81 victim:25 agg2:24 1.13901
82 victim:26 agg2:25 1.13901
83 victim:27 agg2:26 1.13901
84 victim:28 agg2:27 1.13901
85 victim:29 agg2:28 0.744805
86 victim:30 agg2:29 0.175301
*RES
1 u_vdrv:Q victim:1 20
2 victim:1 victim:2 20
3 victim:2 victim:3 4.7212
4 victim:3 victim:4 20
5 victim:4 victim:5 4.3142
6 victim:5 victim:6 6.21949
7 victim:6 victim:7 18.7331
8 victim:7 victim:8 18.7331
9 victim:8 victim:9 18.7331
10 victim:9 victim:10 18.7331
11 victim:10 victim:11 18.7331
12 victim:11 victim:12 18.7331
13 victim:12 victim:13 18.7331
14 victim:13 victim:14 18.7331
15 victim:14 victim:15 18.7331
16 victim:15 victim:16 18.7331
17 victim:16 victim:17 18.7331
18 victim:17 victim:18 18.7331
19 victim:18 victim:19 18.7331
20 victim:19 victim:20 18.7331
21 victim:20 victim:21 18.7331
22 victim:21 victim:22 18.7331
23 victim:22 victim:23 18.7331
24 victim:23 victim:24 18.7331
25 victim:24 victim:25 18.7331
26 victim:25 victim:26 18.7331
27 victim:26 victim:27 18.7331
28 victim:27 victim:28 18.7331
29 victim:28 victim:29 18.7331
30 victim:29 victim:30 5.76629
31 victim:30 victim:31 5.5022
32 victim:31 victim:32 20
33 victim:32 victim:33 4.5144
34 victim:33 victim:34 20
35 victim:34 u_vrcv:RESET_B 20
*END

*D_NET agg1 128.59
*CONN
*I u_agg1:Y O *D sg13g2_inv_4
*I u_a1rcv:GATE I *D sg13g2_slgcp_1
*CAP
1 agg1:2 0.373768
2 agg1:3 0.373768
3 agg1:4 0.698005
4 agg1:5 1.06527
5 agg1:6 0.89672
6 agg1:7 2.12418
7 agg1:8 3.18945
8 agg1:9 3.18945
9 agg1:10 3.18945
10 agg1:11 3.18945
11 agg1:12 3.18945
12 agg1:13 3.18945
13 agg1:14 3.18945
14 agg1:15 3.18945
15 agg1:16 3.18945
16 agg1:17 3.18945
17 agg1:18 3.18945
18 agg1:19 3.18945
19 agg1:20 3.18945
20 agg1:21 3.18945
21 agg1:22 3.18945
22 agg1:23 3.18945
23 agg1:24 3.18945
24 agg1:25 3.18945
25 agg1:26 3.18945
26 agg1:27 3.18945
27 agg1:28 3.18945
28 agg1:29 3.18945
29 agg1:30 2.0856
30 agg1:31 0.959273
31 agg1:32 1.10385
32 agg1:33 0.635452
33 agg1:34 0.359912
34 agg1:35 0.359912
35 agg1:5 victim:4 0.225814
36 agg1:6 victim:5 0.551354
37 agg1:7 victim:6 1.30607
38 agg1:8 victim:7 1.96105
39 agg1:9 victim:8 1.96105
40 agg1:10 victim:9 1.96105
41 agg1:11 victim:10 1.96105
42 agg1:12 victim:11 1.96105
43 agg1:13 victim:12 1.96105
44 agg1:14 victim:13 1.96105
45 agg1:15 victim:14 1.96105
46 agg1:16 victim:15 1.96105
47 agg1:17 victim:16 1.96105
48 agg1:18 victim:17 1.96105
49 agg1:19 victim:18 1.96105
50 agg1:20 victim:19 1.96105
51 agg1:21 victim:20 1.96105
52 agg1:22 victim:21 1.96105
53 agg1:23 victim:22 1.96105
54 agg1:24 victim:23 1.96105
55 agg1:25 victim:24 1.96105
56 agg1:26 victim:25 1.96105
57 agg1:27 victim:26 1.96105
58 agg1:28 victim:27 1.96105
59 agg1:29 victim:28 1.96105
60 agg1:30 victim:29 1.28235
61 agg1:31 victim:30 0.589815
62 agg1:32 victim:31 0.287996
*RES
1 u_agg1:Y agg1:1 20
2 agg1:1 agg1:2 20
3 agg1:2 agg1:3 4.807
4 agg1:3 agg1:4 20
5 agg1:4 agg1:5 8.1994
6 agg1:5 agg1:6 4.3142
7 agg1:6 agg1:7 6.21949
8 agg1:7 agg1:8 18.7331
9 agg1:8 agg1:9 18.7331
10 agg1:9 agg1:10 18.7331
11 agg1:10 agg1:11 18.7331
12 agg1:11 agg1:12 18.7331
13 agg1:12 agg1:13 18.7331
14 agg1:13 agg1:14 18.7331
15 agg1:14 agg1:15 18.7331
16 agg1:15 agg1:16 18.7331
17 agg1:16 agg1:17 18.7331
18 agg1:17 agg1:18 18.7331
19 agg1:18 agg1:19 18.7331
20 agg1:19 agg1:20 18.7331
21 agg1:20 agg1:21 18.7331
22 agg1:21 agg1:22 18.7331
23 agg1:22 agg1:23 18.7331
24 agg1:23 agg1:24 18.7331
25 agg1:24 agg1:25 18.7331
26 agg1:25 agg1:26 18.7331
27 agg1:26 agg1:27 18.7331
28 agg1:27 agg1:28 18.7331
29 agg1:28 agg1:29 18.7331
30 agg1:29 agg1:30 18.7331
31 agg1:30 agg1:31 5.76629
32 agg1:31 agg1:32 5.5022
33 agg1:32 agg1:33 7.4646
34 agg1:33 agg1:34 20
35 agg1:34 agg1:35 4.6288
36 agg1:35 agg1:36 20
37 agg1:36 u_a1rcv:GATE 20
*END

*D_NET agg2 103.603
*CONN
*I u_agg2:X O *D sg13g2_buf_8
*I u_a2rcv:GATE_N I *D sg13g2_dllrq_1
*CAP
1 agg2:2 0.31766
2 agg2:3 0.31766
3 agg2:4 0.529457
4 agg2:5 2.12418
5 agg2:6 3.18945
6 agg2:7 3.18945
7 agg2:8 3.18945
8 agg2:9 3.18945
9 agg2:10 3.18945
10 agg2:11 3.18945
11 agg2:12 3.18945
12 agg2:13 3.18945
13 agg2:14 3.18945
14 agg2:15 3.18945
15 agg2:16 3.18945
16 agg2:17 3.18945
17 agg2:18 3.18945
18 agg2:19 3.18945
19 agg2:20 3.18945
20 agg2:21 3.18945
21 agg2:22 3.18945
22 agg2:23 3.18945
23 agg2:24 3.18945
24 agg2:25 3.18945
25 agg2:26 3.18945
26 agg2:27 3.18945
27 agg2:28 2.0856
28 agg2:29 0.490877
29 agg2:30 0.321937
30 agg2:31 0.321937
31 agg2:4 victim:5 0.189079
32 agg2:5 victim:6 0.758583
33 agg2:6 victim:7 1.13901
34 agg2:7 victim:8 1.13901
35 agg2:8 victim:9 1.13901
36 agg2:9 victim:10 1.13901
37 agg2:10 victim:11 1.13901
38 agg2:11 victim:12 1.13901
39 agg2:12 victim:13 1.13901
40 agg2:13 victim:14 1.13901
41 agg2:14 victim:15 1.13901
42 agg2:15 victim:16 1.13901
43 agg2:16 victim:17 1.13901
44 agg2:17 victim:18 1.13901
45 agg2:18 victim:19 1.13901
46 agg2:19 victim:20 1.13901
47 agg2:20 victim:21 1.13901
48 agg2:21 victim:22 1.13901
49 agg2:22 victim:23 1.13901
50 agg2:23 victim:24 1.13901
51 agg2:24 victim:25 1.13901
52 agg2:25 victim:26 1.13901
53 agg2:26 victim:27 1.13901
54 agg2:27 victim:28 1.13901
55 agg2:28 victim:29 0.744805
56 agg2:29 victim:30 0.175301
*RES
1 u_agg2:X agg2:1 20
2 agg2:1 agg2:2 20
3 agg2:2 agg2:3 4.0854
4 agg2:3 agg2:4 20
5 agg2:4 agg2:5 6.21949
6 agg2:5 agg2:6 18.7331
7 agg2:6 agg2:7 18.7331
8 agg2:7 agg2:8 18.7331
9 agg2:8 agg2:9 18.7331
10 agg2:9 agg2:10 18.7331
11 agg2:10 agg2:11 18.7331
12 agg2:11 agg2:12 18.7331
13 agg2:12 agg2:13 18.7331
14 agg2:13 agg2:14 18.7331
15 agg2:14 agg2:15 18.7331
16 agg2:15 agg2:16 18.7331
17 agg2:16 agg2:17 18.7331
18 agg2:17 agg2:18 18.7331
19 agg2:18 agg2:19 18.7331
20 agg2:19 agg2:20 18.7331
21 agg2:20 agg2:21 18.7331
22 agg2:21 agg2:22 18.7331
23 agg2:22 agg2:23 18.7331
24 agg2:23 agg2:24 18.7331
25 agg2:24 agg2:25 18.7331
26 agg2:25 agg2:26 18.7331
27 agg2:26 agg2:27 18.7331
28 agg2:27 agg2:28 18.7331
29 agg2:28 agg2:29 5.76629
30 agg2:29 agg2:30 20
31 agg2:30 agg2:31 4.1404
32 agg2:31 agg2:32 20
33 agg2:32 u_a2rcv:GATE_N 20
*END
