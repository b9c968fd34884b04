*SPEF "IEEE 1481-1998"
*DESIGN "spine_rc"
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

*D_NET victim 126.886
*CONN
*I u_vdrv:Q O *D sg13g2_dfrbp_1
*I u_vrcv:CLK I *D sg13g2_dfrbp_1
*CAP
1 victim:1 0.379436
2 victim:2 0.379436
3 victim:3 0.229051
4 victim:4 0.626377
5 victim:5 1.02912
6 victim:6 1.26358
7 victim:7 1.26358
8 victim:8 1.26358
9 victim:9 1.26358
10 victim:10 1.26358
11 victim:11 1.26358
12 victim:12 1.26358
13 victim:13 1.26358
14 victim:14 1.26358
15 victim:15 1.26358
16 victim:16 1.26358
17 victim:17 1.26358
18 victim:18 1.26358
19 victim:19 1.26358
20 victim:20 1.26358
21 victim:21 1.26358
22 victim:22 1.26358
23 victim:23 1.26358
24 victim:24 1.26358
25 victim:25 1.26358
26 victim:26 0.850871
27 victim:27 0.63179
28 victim:28 0.600424
29 victim:29 0.187715
30 victim:30 0.386553
31 victim:31 0.386553
32 victim:3 agg1:5 0.384162
33 victim:4 agg1:6 1.05055
34 victim:5 agg1:7 1.72603
35 victim:6 agg1:8 2.11927
36 victim:7 agg1:9 2.11927
37 victim:8 agg1:10 2.11927
38 victim:9 agg1:11 2.11927
39 victim:10 agg1:12 2.11927
40 victim:11 agg1:13 2.11927
41 victim:12 agg1:14 2.11927
42 victim:13 agg1:15 2.11927
43 victim:14 agg1:16 2.11927
44 victim:15 agg1:17 2.11927
45 victim:16 agg1:18 2.11927
46 victim:17 agg1:19 2.11927
47 victim:18 agg1:20 2.11927
48 victim:19 agg1:21 2.11927
49 victim:20 agg1:22 2.11927
50 victim:21 agg1:23 2.11927
51 victim:22 agg1:24 2.11927
52 victim:23 agg1:25 2.11927
53 victim:24 agg1:26 2.11927
54 victim:25 agg1:27 2.11927
55 victim:26 agg1:28 1.42707
56 victim:27 agg1:29 1.05963
57 victim:28 agg1:30 1.00703
58 victim:29 agg1:31 0.314835
59 victim:4 agg2:3 0.666393
60 victim:5 agg2:4 1.72603
61 victim:6 agg2:5 2.11927
62 victim:7 agg2:6 2.11927
63 victim:8 agg2:7 2.11927
64 victim:9 agg2:8 2.11927
65 victim:10 agg2:9 2.11927
66 victim:11 agg2:10 2.11927
67 victim:12 agg2:11 2.11927
68 victim:13 agg2:12 2.11927
69 victim:14 agg2:13 2.11927
70 victim:15 agg2:14 2.11927
71 victim:16 agg2:15 2.11927
72 victim:17 agg2:16 2.11927
73 victim:18 agg2:17 2.11927
74 victim:19 agg2:18 2.11927
75 victim:20 agg2:19 2.11927
76 victim:21 agg2:20 2.11927
77 victim:22 agg2:21 2.11927
78 victim:23 agg2:22 2.11927
79 victim:24 agg2:23 2.11927
80 victim:25 agg2:24 2.11927
81 victim:26 agg2:25 1.42707
82 victim:27 agg2:26 0.367441
*RES
1 u_vdrv:Q victim:1 20
2 victim:1 victim:2 4.4572
3 victim:2 victim:3 20
4 victim:3 victim:4 2.9458
5 victim:4 victim:5 5.10998
6 victim:5 victim:6 8.12539
7 victim:6 victim:7 8.12539
8 victim:7 victim:8 8.12539
9 victim:8 victim:9 8.12539
10 victim:9 victim:10 8.12539
11 victim:10 victim:11 8.12539
12 victim:11 victim:12 8.12539
13 victim:12 victim:13 8.12539
14 victim:13 victim:14 8.12539
15 victim:14 victim:15 8.12539
16 victim:15 victim:16 8.12539
17 victim:16 victim:17 8.12539
18 victim:17 victim:18 8.12539
19 victim:18 victim:19 8.12539
20 victim:19 victim:20 8.12539
21 victim:20 victim:21 8.12539
22 victim:21 victim:22 8.12539
23 victim:22 victim:23 8.12539
24 victim:23 victim:24 8.12539
25 victim:24 victim:25 8.12539
26 victim:25 victim:26 8.12539
27 victim:26 victim:27 2.81758
28 victim:27 victim:28 5.30781
29 victim:28 victim:29 2.41419
30 victim:29 victim:30 20
31 victim:30 victim:31 4.5408
32 victim:31 u_vrcv:CLK 20
*END

*D_NET agg1 82.5304
*CONN
*I u_agg1:X O *D sg13g2_buf_8
*I u_a1rcv:GATE_N I *D sg13g2_dllrq_1
*CAP
1 agg1:1 0.394231
2 agg1:2 0.394231
3 agg1:3 0.63179
4 agg1:4 0.637202
5 agg1:5 0.234463
6 agg1:6 0.626377
7 agg1:7 1.02912
8 agg1:8 1.26358
9 agg1:9 1.26358
10 agg1:10 1.26358
11 agg1:11 1.26358
12 agg1:12 1.26358
13 agg1:13 1.26358
14 agg1:14 1.26358
15 agg1:15 1.26358
16 agg1:16 1.26358
17 agg1:17 1.26358
18 agg1:18 1.26358
19 agg1:19 1.26358
20 agg1:20 1.26358
21 agg1:21 1.26358
22 agg1:22 1.26358
23 agg1:23 1.26358
24 agg1:24 1.26358
25 agg1:25 1.26358
26 agg1:26 1.26358
27 agg1:27 1.26358
28 agg1:28 0.850871
29 agg1:29 0.63179
30 agg1:30 0.600424
31 agg1:31 0.63179
32 agg1:32 0.444074
33 agg1:33 0.398914
34 agg1:34 0.398914
35 agg1:5 victim:3 0.384162
36 agg1:6 victim:4 1.05055
37 agg1:7 victim:5 1.72603
38 agg1:8 victim:6 2.11927
39 agg1:9 victim:7 2.11927
40 agg1:10 victim:8 2.11927
41 agg1:11 victim:9 2.11927
42 agg1:12 victim:10 2.11927
43 agg1:13 victim:11 2.11927
44 agg1:14 victim:12 2.11927
45 agg1:15 victim:13 2.11927
46 agg1:16 victim:14 2.11927
47 agg1:17 victim:15 2.11927
48 agg1:18 victim:16 2.11927
49 agg1:19 victim:17 2.11927
50 agg1:20 victim:18 2.11927
51 agg1:21 victim:19 2.11927
52 agg1:22 victim:20 2.11927
53 agg1:23 victim:21 2.11927
54 agg1:24 victim:22 2.11927
55 agg1:25 victim:23 2.11927
56 agg1:26 victim:24 2.11927
57 agg1:27 victim:25 2.11927
58 agg1:28 victim:26 1.42707
59 agg1:29 victim:27 1.05963
60 agg1:30 victim:28 1.00703
61 agg1:31 victim:29 0.314835
*RES
1 u_agg1:X agg1:1 20
2 agg1:1 agg1:2 4.631
3 agg1:2 agg1:3 20
4 agg1:3 agg1:4 8.12539
5 agg1:4 agg1:5 0.069608
6 agg1:5 agg1:6 2.9458
7 agg1:6 agg1:7 5.10998
8 agg1:7 agg1:8 8.12539
9 agg1:8 agg1:9 8.12539
10 agg1:9 agg1:10 8.12539
11 agg1:10 agg1:11 8.12539
12 agg1:11 agg1:12 8.12539
13 agg1:12 agg1:13 8.12539
14 agg1:13 agg1:14 8.12539
15 agg1:14 agg1:15 8.12539
16 agg1:15 agg1:16 8.12539
17 agg1:16 agg1:17 8.12539
18 agg1:17 agg1:18 8.12539
19 agg1:18 agg1:19 8.12539
20 agg1:19 agg1:20 8.12539
21 agg1:20 agg1:21 8.12539
22 agg1:21 agg1:22 8.12539
23 agg1:22 agg1:23 8.12539
24 agg1:23 agg1:24 8.12539
25 agg1:24 agg1:25 8.12539
26 agg1:25 agg1:26 8.12539
27 agg1:26 agg1:27 8.12539
28 agg1:27 agg1:28 8.12539
29 agg1:28 agg1:29 2.81758
30 agg1:29 agg1:30 5.30781
31 agg1:30 agg1:31 2.41419
32 agg1:31 agg1:32 5.7112
33 agg1:32 agg1:33 20
34 agg1:33 agg1:34 4.686
35 agg1:34 u_a1rcv:GATE_N 20
*END

*D_NET agg2 75.7924
*CONN
*I u_agg2:Y O *D sg13g2_inv_4
*I u_a2rcv:GATE I *D sg13g2_slgcp_1
*CAP
1 agg2:1 0.370634
2 agg2:2 0.370634
3 agg2:3 0.397327
4 agg2:4 1.02912
5 agg2:5 1.26358
6 agg2:6 1.26358
7 agg2:7 1.26358
8 agg2:8 1.26358
9 agg2:9 1.26358
10 agg2:10 1.26358
11 agg2:11 1.26358
12 agg2:12 1.26358
13 agg2:13 1.26358
14 agg2:14 1.26358
15 agg2:15 1.26358
16 agg2:16 1.26358
17 agg2:17 1.26358
18 agg2:18 1.26358
19 agg2:19 1.26358
20 agg2:20 1.26358
21 agg2:21 1.26358
22 agg2:22 1.26358
23 agg2:23 1.26358
24 agg2:24 1.26358
25 agg2:25 0.850871
26 agg2:26 0.219081
27 agg2:27 0.355464
28 agg2:28 0.355464
29 agg2:3 victim:4 0.666393
30 agg2:4 victim:5 1.72603
31 agg2:5 victim:6 2.11927
32 agg2:6 victim:7 2.11927
33 agg2:7 victim:8 2.11927
34 agg2:8 victim:9 2.11927
35 agg2:9 victim:10 2.11927
36 agg2:10 victim:11 2.11927
37 agg2:11 victim:12 2.11927
38 agg2:12 victim:13 2.11927
39 agg2:13 victim:14 2.11927
40 agg2:14 victim:15 2.11927
41 agg2:15 victim:16 2.11927
42 agg2:16 victim:17 2.11927
43 agg2:17 victim:18 2.11927
44 agg2:18 victim:19 2.11927
45 agg2:19 victim:20 2.11927
46 agg2:20 victim:21 2.11927
47 agg2:21 victim:22 2.11927
48 agg2:22 victim:23 2.11927
49 agg2:23 victim:24 2.11927
50 agg2:24 victim:25 2.11927
51 agg2:25 victim:26 1.42707
52 agg2:26 victim:27 0.367441
*RES
1 u_agg2:Y agg2:1 20
2 agg2:1 agg2:2 4.3538
3 agg2:2 agg2:3 20
4 agg2:3 agg2:4 5.10998
5 agg2:4 agg2:5 8.12539
6 agg2:5 agg2:6 8.12539
7 agg2:6 agg2:7 8.12539
8 agg2:7 agg2:8 8.12539
9 agg2:8 agg2:9 8.12539
10 agg2:9 agg2:10 8.12539
11 agg2:10 agg2:11 8.12539
12 agg2:11 agg2:12 8.12539
13 agg2:12 agg2:13 8.12539
14 agg2:13 agg2:14 8.12539
15 agg2:14 agg2:15 8.12539
16 agg2:15 agg2:16 8.12539
17 agg2:16 agg2:17 8.12539
18 agg2:17 agg2:18 8.12539
19 agg2:18 agg2:19 8.12539
20 agg2:19 agg2:20 8.12539
21 agg2:20 agg2:21 8.12539
22 agg2:21 agg2:22 8.12539
23 agg2:22 agg2:23 8.12539
24 agg2:23 agg2:24 8.12539
25 agg2:24 agg2:25 8.12539
26 agg2:25 agg2:26 2.81758
27 agg2:26 agg2:27 20
28 agg2:27 agg2:28 4.1756
29 agg2:28 u_a2rcv:GATE 20
*END
