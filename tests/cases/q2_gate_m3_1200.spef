*SPEF "IEEE 1481-1998"
*DESIGN "q2_gate_m3_1200"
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

*D_NET victim 196.505
*CONN
*I u_vdrv:Q O *D sg13g2_dfrbp_2
*I u_vrcv:GATE I *D sg13g2_slgcp_1
*CAP
1 victim:1 0.40191
2 victim:2 0.40191
3 victim:3 0.232814
4 victim:4 1.08808
5 victim:5 2.5932
6 victim:6 3.47588
7 victim:7 3.47588
8 victim:8 3.47588
9 victim:9 3.47588
10 victim:10 3.47588
11 victim:11 3.47588
12 victim:12 3.47588
13 victim:13 3.47588
14 victim:14 3.47588
15 victim:15 3.47588
16 victim:16 3.47588
17 victim:17 3.47588
18 victim:18 3.47588
19 victim:19 3.47588
20 victim:20 3.47588
21 victim:21 3.47588
22 victim:22 3.47588
23 victim:23 3.47588
24 victim:24 3.47588
25 victim:25 3.47588
26 victim:26 3.47588
27 victim:27 3.47588
28 victim:28 2.15238
29 victim:29 1.13751
30 victim:30 0.723074
31 victim:31 0.370821
32 victim:32 0.370821
33 victim:3 agg1:4 0.154245
34 victim:4 agg1:5 0.720879
35 victim:5 agg1:6 1.71806
36 victim:6 agg1:7 2.30286
37 victim:7 agg1:8 2.30286
38 victim:8 agg1:9 2.30286
39 victim:9 agg1:10 2.30286
40 victim:10 agg1:11 2.30286
41 victim:11 agg1:12 2.30286
42 victim:12 agg1:13 2.30286
43 victim:13 agg1:14 2.30286
44 victim:14 agg1:15 2.30286
45 victim:15 agg1:16 2.30286
46 victim:16 agg1:17 2.30286
47 victim:17 agg1:18 2.30286
48 victim:18 agg1:19 2.30286
49 victim:19 agg1:20 2.30286
50 victim:20 agg1:21 2.30286
51 victim:21 agg1:22 2.30286
52 victim:22 agg1:23 2.30286
53 victim:23 agg1:24 2.30286
54 victim:24 agg1:25 2.30286
55 victim:25 agg1:26 2.30286
56 victim:26 agg1:27 2.30286
57 victim:27 agg1:28 2.30286
58 victim:28 agg1:29 1.42601
59 victim:29 agg1:30 0.753632
60 victim:30 agg1:31 0.479055
61 victim:4 agg2:3 0.566634
62 victim:5 agg2:4 1.71806
63 victim:6 agg2:5 2.30286
64 victim:7 agg2:6 2.30286
65 victim:8 agg2:7 2.30286
66 victim:9 agg2:8 2.30286
67 victim:10 agg2:9 2.30286
68 victim:11 agg2:10 2.30286
69 victim:12 agg2:11 2.30286
70 victim:13 agg2:12 2.30286
71 victim:14 agg2:13 2.30286
72 victim:15 agg2:14 2.30286
73 victim:16 agg2:15 2.30286
74 victim:17 agg2:16 2.30286
75 victim:18 agg2:17 2.30286
76 victim:19 agg2:18 2.30286
77 victim:20 agg2:19 2.30286
78 victim:21 agg2:20 2.30286
79 victim:22 agg2:21 2.30286
80 victim:23 agg2:22 2.30286
81 victim:24 agg2:23 2.30286
82 victim:25 agg2:24 2.30286
83 victim:26 agg2:25 2.30286
84 victim:27 agg2:26 2.30286
85 victim:28 agg2:27 1.42601
86 victim:29 agg2:28 0.274577
*RES
1 u_vdrv:Q victim:1 20
2 victim:1 victim:2 4.7212
3 victim:2 victim:3 20
4 victim:3 victim:4 2.9942
5 victim:4 victim:5 10.9995
6 victim:5 victim:6 22.3515
7 victim:6 victim:7 22.3515
8 victim:7 victim:8 22.3515
9 victim:8 victim:9 22.3515
10 victim:9 victim:10 22.3515
11 victim:10 victim:11 22.3515
12 victim:11 victim:12 22.3515
13 victim:12 victim:13 22.3515
14 victim:13 victim:14 22.3515
15 victim:14 victim:15 22.3515
16 victim:15 victim:16 22.3515
17 victim:16 victim:17 22.3515
18 victim:17 victim:18 22.3515
19 victim:18 victim:19 22.3515
20 victim:19 victim:20 22.3515
21 victim:20 victim:21 22.3515
22 victim:21 victim:22 22.3515
23 victim:22 victim:23 22.3515
24 victim:23 victim:24 22.3515
25 victim:24 victim:25 22.3515
26 victim:25 victim:26 22.3515
27 victim:26 victim:27 22.3515
28 victim:27 victim:28 22.3515
29 victim:28 victim:29 5.33007
30 victim:29 victim:30 9.2994
31 victim:30 victim:31 20
32 victim:31 victim:32 4.356
33 victim:32 u_vrcv:GATE 20
*END

*D_NET agg1 144.435
*CONN
*I u_agg1:X O *D sg13g2_buf_8
*I u_a1rcv:CLK I *D sg13g2_dfrbp_1
*CAP
1 agg1:1 0.402097
2 agg1:2 0.402097
3 agg1:3 0.64986
4 agg1:4 0.882674
5 agg1:5 1.08808
6 agg1:6 2.5932
7 agg1:7 3.47588
8 agg1:8 3.47588
9 agg1:9 3.47588
10 agg1:10 3.47588
11 agg1:11 3.47588
12 agg1:12 3.47588
13 agg1:13 3.47588
14 agg1:14 3.47588
15 agg1:15 3.47588
16 agg1:16 3.47588
17 agg1:17 3.47588
18 agg1:18 3.47588
19 agg1:19 3.47588
20 agg1:20 3.47588
21 agg1:21 3.47588
22 agg1:22 3.47588
23 agg1:23 3.47588
24 agg1:24 3.47588
25 agg1:25 3.47588
26 agg1:26 3.47588
27 agg1:27 3.47588
28 agg1:28 3.47588
29 agg1:29 2.15238
30 agg1:30 1.13751
31 agg1:31 1.3235
32 agg1:32 0.600424
33 agg1:33 0.409776
34 agg1:34 0.409776
35 agg1:4 victim:3 0.154245
36 agg1:5 victim:4 0.720879
37 agg1:6 victim:5 1.71806
38 agg1:7 victim:6 2.30286
39 agg1:8 victim:7 2.30286
40 agg1:9 victim:8 2.30286
41 agg1:10 victim:9 2.30286
42 agg1:11 victim:10 2.30286
43 agg1:12 victim:11 2.30286
44 agg1:13 victim:12 2.30286
45 agg1:14 victim:13 2.30286
46 agg1:15 victim:14 2.30286
47 agg1:16 victim:15 2.30286
48 agg1:17 victim:16 2.30286
49 agg1:18 victim:17 2.30286
50 agg1:19 victim:18 2.30286
51 agg1:20 victim:19 2.30286
52 agg1:21 victim:20 2.30286
53 agg1:22 victim:21 2.30286
54 agg1:23 victim:22 2.30286
55 agg1:24 victim:23 2.30286
56 agg1:25 victim:24 2.30286
57 agg1:26 victim:25 2.30286
58 agg1:27 victim:26 2.30286
59 agg1:28 victim:27 2.30286
60 agg1:29 victim:28 1.42601
61 agg1:30 victim:29 0.753632
62 agg1:31 victim:30 0.479055
*RES
1 u_agg1:X agg1:1 20
2 agg1:1 agg1:2 4.7234
3 agg1:2 agg1:3 20
4 agg1:3 agg1:4 8.3578
5 agg1:4 agg1:5 2.9942
6 agg1:5 agg1:6 10.9995
7 agg1:6 agg1:7 22.3515
8 agg1:7 agg1:8 22.3515
9 agg1:8 agg1:9 22.3515
10 agg1:9 agg1:10 22.3515
11 agg1:10 agg1:11 22.3515
12 agg1:11 agg1:12 22.3515
13 agg1:12 agg1:13 22.3515
14 agg1:13 agg1:14 22.3515
15 agg1:14 agg1:15 22.3515
16 agg1:15 agg1:16 22.3515
17 agg1:16 agg1:17 22.3515
18 agg1:17 agg1:18 22.3515
19 agg1:18 agg1:19 22.3515
20 agg1:19 agg1:20 22.3515
21 agg1:20 agg1:21 22.3515
22 agg1:21 agg1:22 22.3515
23 agg1:22 agg1:23 22.3515
24 agg1:23 agg1:24 22.3515
25 agg1:24 agg1:25 22.3515
26 agg1:25 agg1:26 22.3515
27 agg1:26 agg1:27 22.3515
28 agg1:27 agg1:28 22.3515
29 agg1:28 agg1:29 22.3515
30 agg1:29 agg1:30 5.33007
31 agg1:30 agg1:31 9.2994
32 agg1:31 agg1:32 7.722
33 agg1:32 agg1:33 20
34 agg1:33 agg1:34 4.8136
35 agg1:34 u_a1rcv:CLK 20
*END

*D_NET agg2 138.573
*CONN
*I u_agg2:Y O *D sg13g2_inv_4
*I u_a2rcv:SCD I *D sg13g2_sdfbbp_1
*CAP
1 agg2:1 0.362768
2 agg2:2 0.362768
3 agg2:3 0.855264
4 agg2:4 2.5932
5 agg2:5 3.47588
6 agg2:6 3.47588
7 agg2:7 3.47588
8 agg2:8 3.47588
9 agg2:9 3.47588
10 agg2:10 3.47588
11 agg2:11 3.47588
12 agg2:12 3.47588
13 agg2:13 3.47588
14 agg2:14 3.47588
15 agg2:15 3.47588
16 agg2:16 3.47588
17 agg2:17 3.47588
18 agg2:18 3.47588
19 agg2:19 3.47588
20 agg2:20 3.47588
21 agg2:21 3.47588
22 agg2:22 3.47588
23 agg2:23 3.47588
24 agg2:24 3.47588
25 agg2:25 3.47588
26 agg2:26 3.47588
27 agg2:27 2.15238
28 agg2:28 0.41444
29 agg2:29 0.357337
30 agg2:30 0.357337
31 agg2:3 victim:4 0.566634
32 agg2:4 victim:5 1.71806
33 agg2:5 victim:6 2.30286
34 agg2:6 victim:7 2.30286
35 agg2:7 victim:8 2.30286
36 agg2:8 victim:9 2.30286
37 agg2:9 victim:10 2.30286
38 agg2:10 victim:11 2.30286
39 agg2:11 victim:12 2.30286
40 agg2:12 victim:13 2.30286
41 agg2:13 victim:14 2.30286
42 agg2:14 victim:15 2.30286
43 agg2:15 victim:16 2.30286
44 agg2:16 victim:17 2.30286
45 agg2:17 victim:18 2.30286
46 agg2:18 victim:19 2.30286
47 agg2:19 victim:20 2.30286
48 agg2:20 victim:21 2.30286
49 agg2:21 victim:22 2.30286
50 agg2:22 victim:23 2.30286
51 agg2:23 victim:24 2.30286
52 agg2:24 victim:25 2.30286
53 agg2:25 victim:26 2.30286
54 agg2:26 victim:27 2.30286
55 agg2:27 victim:28 1.42601
56 agg2:28 victim:29 0.274577
*RES
1 u_agg2:Y agg2:1 20
2 agg2:1 agg2:2 4.2614
3 agg2:2 agg2:3 20
4 agg2:3 agg2:4 10.9995
5 agg2:4 agg2:5 22.3515
6 agg2:5 agg2:6 22.3515
7 agg2:6 agg2:7 22.3515
8 agg2:7 agg2:8 22.3515
9 agg2:8 agg2:9 22.3515
10 agg2:9 agg2:10 22.3515
11 agg2:10 agg2:11 22.3515
12 agg2:11 agg2:12 22.3515
13 agg2:12 agg2:13 22.3515
14 agg2:13 agg2:14 22.3515
15 agg2:14 agg2:15 22.3515
16 agg2:15 agg2:16 22.3515
17 agg2:16 agg2:17 22.3515
18 agg2:17 agg2:18 22.3515
19 agg2:18 agg2:19 22.3515
20 agg2:19 agg2:20 22.3515
21 agg2:20 agg2:21 22.3515
22 agg2:21 agg2:22 22.3515
23 agg2:22 agg2:23 22.3515
24 agg2:23 agg2:24 22.3515
25 agg2:24 agg2:25 22.3515
26 agg2:25 agg2:26 22.3515
27 agg2:26 agg2:27 22.3515
28 agg2:27 agg2:28 5.33007
29 agg2:28 agg2:29 20
30 agg2:29 agg2:30 4.1976
31 agg2:30 u_a2rcv:SCD 20
*END
