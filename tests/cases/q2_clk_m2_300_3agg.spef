*SPEF "IEEE 1481-1998"
*DESIGN "q2_clk_m2_300_3agg"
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

*D_NET victim 54.9957
*CONN
*I u_vdrv:Q O *D sg13g2_dfrbp_2
*I u_vrcv:CLK I *D sg13g2_dfrbp_1
*CAP
1 victim:2 0.367097
2 victim:3 0.367097
3 victim:4 0.254893
4 victim:5 0.398636
5 victim:6 0.698807
6 victim:7 1.11013
7 victim:8 1.11013
8 victim:9 1.11013
9 victim:10 1.11013
10 victim:11 1.11013
11 victim:12 1.11013
12 victim:13 1.11013
13 victim:14 1.11013
14 victim:15 0.631969
15 victim:16 0.555063
16 victim:17 1.03322
17 victim:18 0.742181
18 victim:19 0.555063
19 victim:20 0.923007
20 victim:21 1.11013
21 victim:22 1.11013
22 victim:23 1.11013
23 victim:24 1.11013
24 victim:25 1.11013
25 victim:26 1.11013
26 victim:27 1.11013
27 victim:28 0.734533
28 victim:29 0.555063
29 victim:30 0.930656
30 victim:31 0.641917
31 victim:32 0.0868545
32 victim:33 0.35307
33 victim:34 0.35307
34 victim:4 agg1:6 0.156722
35 victim:5 agg1:7 0.245104
36 victim:6 agg1:8 0.429666
37 victim:7 agg1:9 0.682568
38 victim:8 agg1:10 0.682568
39 victim:9 agg1:11 0.682568
40 victim:10 agg1:12 0.682568
41 victim:11 agg1:13 0.682568
42 victim:12 agg1:14 0.682568
43 victim:13 agg1:15 0.682568
44 victim:14 agg1:16 0.682568
45 victim:15 agg1:17 0.38857
46 victim:16 agg1:18 0.341284
47 victim:17 agg1:19 0.635282
48 victim:18 agg1:20 0.456335
49 victim:19 agg1:21 0.341284
50 victim:20 agg1:22 0.567517
51 victim:21 agg1:23 0.682568
52 victim:22 agg1:24 0.682568
53 victim:23 agg1:25 0.682568
54 victim:24 agg1:26 0.682568
55 victim:25 agg1:27 0.682568
56 victim:26 agg1:28 0.682568
57 victim:27 agg1:29 0.682568
58 victim:28 agg1:30 0.451632
59 victim:29 agg1:31 0.341284
60 victim:30 agg1:32 0.57222
61 victim:31 agg1:33 0.394687
62 victim:32 agg1:34 0.0534031
63 victim:5 agg2:4 0.0883817
64 victim:6 agg2:5 0.429666
65 victim:7 agg2:6 0.682568
66 victim:8 agg2:7 0.682568
67 victim:9 agg2:8 0.682568
68 victim:10 agg2:9 0.682568
69 victim:11 agg2:10 0.682568
70 victim:12 agg2:11 0.682568
71 victim:13 agg2:12 0.682568
72 victim:14 agg2:13 0.682568
73 victim:15 agg2:14 0.38857
74 victim:16 agg2:15 0.0472862
75 victim:19 agg3:4 0.226233
76 victim:20 agg3:5 0.567517
77 victim:21 agg3:6 0.682568
78 victim:22 agg3:7 0.682568
79 victim:23 agg3:8 0.682568
80 victim:24 agg3:9 0.682568
81 victim:25 agg3:10 0.682568
82 victim:26 agg3:11 0.682568
83 victim:27 agg3:12 0.682568
84 victim:28 agg3:13 0.451632
85 victim:29 agg3:14 0.110348
*RES
1 u_vdrv:Q victim:1 20
2 victim:1 victim:2 20
3 victim:2 victim:3 4.7212
4 victim:3 victim:4 20
5 victim:4 victim:5 2.9942
6 victim:5 victim:6 1.68854
7 victim:6 victim:7 6.52027
8 victim:7 victim:8 6.52027
9 victim:8 victim:9 6.52027
10 victim:9 victim:10 6.52027
11 victim:10 victim:11 6.52027
12 victim:11 victim:12 6.52027
13 victim:12 victim:13 6.52027
14 victim:13 victim:14 6.52027
15 victim:14 victim:15 6.52027
16 victim:15 victim:16 0.903408
17 victim:16 victim:17 5.61686
18 victim:17 victim:18 6.52027
19 victim:18 victim:19 2.19806
20 victim:19 victim:20 4.32221
21 victim:20 victim:21 6.52027
22 victim:21 victim:22 6.52027
23 victim:22 victim:23 6.52027
24 victim:23 victim:24 6.52027
25 victim:24 victim:25 6.52027
26 victim:25 victim:26 6.52027
27 victim:26 victim:27 6.52027
28 victim:27 victim:28 6.52027
29 victim:28 victim:29 2.10822
30 victim:29 victim:30 4.41206
31 victim:30 victim:31 6.52027
32 victim:31 victim:32 1.02027
33 victim:32 victim:33 20
34 victim:33 victim:34 4.5408
35 victim:34 victim:35 20
36 victim:35 u_vrcv:CLK 20
*END

*D_NET agg1 44.8443
*CONN
*I u_agg1:X O *D sg13g2_buf_8
*I u_a1rcv:GATE_N I *D sg13g2_dllrq_1
*CAP
1 agg1:2 0.367268
2 agg1:3 0.367268
3 agg1:4 0.555063
4 agg1:5 0.711489
5 agg1:6 0.411319
6 agg1:7 0.398636
7 agg1:8 0.698807
8 agg1:9 1.11013
9 agg1:10 1.11013
10 agg1:11 1.11013
11 agg1:12 1.11013
12 agg1:13 1.11013
13 agg1:14 1.11013
14 agg1:15 1.11013
15 agg1:16 1.11013
16 agg1:17 0.631969
17 agg1:18 0.555063
18 agg1:19 1.03322
19 agg1:20 0.742181
20 agg1:21 0.555063
21 agg1:22 0.923007
22 agg1:23 1.11013
23 agg1:24 1.11013
24 agg1:25 1.11013
25 agg1:26 1.11013
26 agg1:27 1.11013
27 agg1:28 1.11013
28 agg1:29 1.11013
29 agg1:30 0.734533
30 agg1:31 0.555063
31 agg1:32 0.930656
32 agg1:33 0.641917
33 agg1:34 0.555063
34 agg1:35 0.468208
35 agg1:36 0.371544
36 agg1:37 0.371544
37 agg1:6 victim:4 0.156722
38 agg1:7 victim:5 0.245104
39 agg1:8 victim:6 0.429666
40 agg1:9 victim:7 0.682568
41 agg1:10 victim:8 0.682568
42 agg1:11 victim:9 0.682568
43 agg1:12 victim:10 0.682568
44 agg1:13 victim:11 0.682568
45 agg1:14 victim:12 0.682568
46 agg1:15 victim:13 0.682568
47 agg1:16 victim:14 0.682568
48 agg1:17 victim:15 0.38857
49 agg1:18 victim:16 0.341284
50 agg1:19 victim:17 0.635282
51 agg1:20 victim:18 0.456335
52 agg1:21 victim:19 0.341284
53 agg1:22 victim:20 0.567517
54 agg1:23 victim:21 0.682568
55 agg1:24 victim:22 0.682568
56 agg1:25 victim:23 0.682568
57 agg1:26 victim:24 0.682568
58 agg1:27 victim:25 0.682568
59 agg1:28 victim:26 0.682568
60 agg1:29 victim:27 0.682568
61 agg1:30 victim:28 0.451632
62 agg1:31 victim:29 0.341284
63 agg1:32 victim:30 0.57222
64 agg1:33 victim:31 0.394687
65 agg1:34 victim:32 0.0534031
*RES
1 u_agg1:X agg1:1 20
2 agg1:1 agg1:2 20
3 agg1:2 agg1:3 4.7234
4 agg1:3 agg1:4 20
5 agg1:4 agg1:5 6.52027
6 agg1:5 agg1:6 1.83753
7 agg1:6 agg1:7 2.9942
8 agg1:7 agg1:8 1.68854
9 agg1:8 agg1:9 6.52027
10 agg1:9 agg1:10 6.52027
11 agg1:10 agg1:11 6.52027
12 agg1:11 agg1:12 6.52027
13 agg1:12 agg1:13 6.52027
14 agg1:13 agg1:14 6.52027
15 agg1:14 agg1:15 6.52027
16 agg1:15 agg1:16 6.52027
17 agg1:16 agg1:17 6.52027
18 agg1:17 agg1:18 0.903408
19 agg1:18 agg1:19 5.61686
20 agg1:19 agg1:20 6.52027
21 agg1:20 agg1:21 2.19806
22 agg1:21 agg1:22 4.32221
23 agg1:22 agg1:23 6.52027
24 agg1:23 agg1:24 6.52027
25 agg1:24 agg1:25 6.52027
26 agg1:25 agg1:26 6.52027
27 agg1:26 agg1:27 6.52027
28 agg1:27 agg1:28 6.52027
29 agg1:28 agg1:29 6.52027
30 agg1:29 agg1:30 6.52027
31 agg1:30 agg1:31 2.10822
32 agg1:31 agg1:32 4.41206
33 agg1:32 agg1:33 6.52027
34 agg1:33 agg1:34 1.02027
35 agg1:34 agg1:35 5.5
36 agg1:35 agg1:36 20
37 agg1:36 agg1:37 4.7784
38 agg1:37 agg1:38 20
39 agg1:38 u_a1rcv:GATE_N 20
*END

*D_NET agg2 18.1692
*CONN
*I u_agg2:Y O *D sg13g2_inv_4
*I u_a2rcv:RESET_B I *D sg13g2_dfrbp_1
*CAP
1 agg2:2 0.331345
2 agg2:3 0.331345
3 agg2:4 0.143744
4 agg2:5 0.698807
5 agg2:6 1.11013
6 agg2:7 1.11013
7 agg2:8 1.11013
8 agg2:9 1.11013
9 agg2:10 1.11013
10 agg2:11 1.11013
11 agg2:12 1.11013
12 agg2:13 1.11013
13 agg2:14 0.631969
14 agg2:15 0.076906
15 agg2:16 0.329805
16 agg2:17 0.329805
17 agg2:4 victim:5 0.0883817
18 agg2:5 victim:6 0.429666
19 agg2:6 victim:7 0.682568
20 agg2:7 victim:8 0.682568
21 agg2:8 victim:9 0.682568
22 agg2:9 victim:10 0.682568
23 agg2:10 victim:11 0.682568
24 agg2:11 victim:12 0.682568
25 agg2:12 victim:13 0.682568
26 agg2:13 victim:14 0.682568
27 agg2:14 victim:15 0.38857
28 agg2:15 victim:16 0.0472862
*RES
1 u_agg2:Y agg2:1 20
2 agg2:1 agg2:2 20
3 agg2:2 agg2:3 4.2614
4 agg2:3 agg2:4 20
5 agg2:4 agg2:5 1.68854
6 agg2:5 agg2:6 6.52027
7 agg2:6 agg2:7 6.52027
8 agg2:7 agg2:8 6.52027
9 agg2:8 agg2:9 6.52027
10 agg2:9 agg2:10 6.52027
11 agg2:10 agg2:11 6.52027
12 agg2:11 agg2:12 6.52027
13 agg2:12 agg2:13 6.52027
14 agg2:13 agg2:14 6.52027
15 agg2:14 agg2:15 0.903408
16 agg2:15 agg2:16 20
17 agg2:16 agg2:17 4.2416
18 agg2:17 agg2:18 20
19 agg2:18 u_a2rcv:RESET_B 20
*END

*D_NET agg3 17.425
*CONN
*I u_agg3:Y O *D sg13g2_inv_4
*I u_a3rcv:SCD I *D sg13g2_sdfbbp_1
*CAP
1 agg3:2 0.331345
2 agg3:3 0.331345
3 agg3:4 0.367944
4 agg3:5 0.923007
5 agg3:6 1.11013
6 agg3:7 1.11013
7 agg3:8 1.11013
8 agg3:9 1.11013
9 agg3:10 1.11013
10 agg3:11 1.11013
11 agg3:12 1.11013
12 agg3:13 0.734533
13 agg3:14 0.17947
14 agg3:15 0.326384
15 agg3:16 0.326384
16 agg3:4 victim:19 0.226233
17 agg3:5 victim:20 0.567517
18 agg3:6 victim:21 0.682568
19 agg3:7 victim:22 0.682568
20 agg3:8 victim:23 0.682568
21 agg3:9 victim:24 0.682568
22 agg3:10 victim:25 0.682568
23 agg3:11 victim:26 0.682568
24 agg3:12 victim:27 0.682568
25 agg3:13 victim:28 0.451632
26 agg3:14 victim:29 0.110348
*RES
1 u_agg3:Y agg3:1 20
2 agg3:1 agg3:2 20
3 agg3:2 agg3:3 4.2614
4 agg3:3 agg3:4 20
5 agg3:4 agg3:5 4.32221
6 agg3:5 agg3:6 6.52027
7 agg3:6 agg3:7 6.52027
8 agg3:7 agg3:8 6.52027
9 agg3:8 agg3:9 6.52027
10 agg3:9 agg3:10 6.52027
11 agg3:10 agg3:11 6.52027
12 agg3:11 agg3:12 6.52027
13 agg3:12 agg3:13 6.52027
14 agg3:13 agg3:14 2.10822
15 agg3:14 agg3:15 20
16 agg3:15 agg3:16 4.1976
17 agg3:16 agg3:17 20
18 agg3:17 u_a3rcv:SCD 20
*END
