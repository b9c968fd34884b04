*SPEF "IEEE 1481-1998"
*DESIGN "q2_gate_m2_60"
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

*D_NET victim 22.0473
*CONN
*I u_vdrv:Q O *D sg13g2_dfrbp_2
*I u_vrcv:GATE I *D sg13g2_slgcp_1
*CAP
1 victim:2 0.367097
2 victim:3 0.367097
3 victim:4 0.0139414
4 victim:5 0.195299
5 victim:6 0.240951
6 victim:7 0.181358
7 victim:8 0.303122
8 victim:9 0.362715
9 victim:10 0.362715
10 victim:11 0.362715
11 victim:12 0.362715
12 victim:13 0.362715
13 victim:14 0.362715
14 victim:15 0.362715
15 victim:16 0.362715
16 victim:17 0.362715
17 victim:18 0.362715
18 victim:19 0.362715
19 victim:20 0.362715
20 victim:21 0.362715
21 victim:22 0.199861
22 victim:23 0.181358
23 victim:24 0.344212
24 victim:25 0.294492
25 victim:26 0.113134
26 victim:27 0.338701
27 victim:28 0.338701
28 victim:4 agg1:8 0.0217
29 victim:5 agg1:9 0.303986
30 victim:6 agg1:10 0.375045
31 victim:7 agg1:11 0.282286
32 victim:8 agg1:12 0.471814
33 victim:9 agg1:13 0.564573
34 victim:10 agg1:14 0.564573
35 victim:11 agg1:15 0.564573
36 victim:12 agg1:16 0.564573
37 victim:13 agg1:17 0.564573
38 victim:14 agg1:18 0.564573
39 victim:15 agg1:19 0.564573
40 victim:16 agg1:20 0.564573
41 victim:17 agg1:21 0.564573
42 victim:18 agg1:22 0.564573
43 victim:19 agg1:23 0.564573
44 victim:20 agg1:24 0.564573
45 victim:21 agg1:25 0.564573
46 victim:22 agg1:26 0.311087
47 victim:23 agg1:27 0.282286
48 victim:24 agg1:28 0.535771
49 victim:25 agg1:29 0.458381
50 victim:26 agg1:30 0.176095
51 victim:7 agg2:4 0.0748675
52 victim:8 agg2:5 0.186376
53 victim:9 agg2:6 0.223018
54 victim:10 agg2:7 0.223018
55 victim:11 agg2:8 0.223018
56 victim:12 agg2:9 0.223018
57 victim:13 agg2:10 0.223018
58 victim:14 agg2:11 0.223018
59 victim:15 agg2:12 0.223018
60 victim:16 agg2:13 0.223018
61 victim:17 agg2:14 0.223018
62 victim:18 agg2:15 0.223018
63 victim:19 agg2:16 0.223018
64 victim:20 agg2:17 0.223018
65 victim:21 agg2:18 0.223018
66 victim:22 agg2:19 0.122886
67 victim:23 agg2:20 0.0113771
*RES
1 u_vdrv:Q victim:1 20
2 victim:1 victim:2 20
3 victim:2 victim:3 4.7212
4 victim:3 victim:4 20
5 victim:4 victim:5 0.163768
6 victim:5 victim:6 2.13039
7 victim:6 victim:7 0.70004
8 victim:7 victim:8 1.43035
9 victim:8 victim:9 2.13039
10 victim:9 victim:10 2.13039
11 victim:10 victim:11 2.13039
12 victim:11 victim:12 2.13039
13 victim:12 victim:13 2.13039
14 victim:13 victim:14 2.13039
15 victim:14 victim:15 2.13039
16 victim:15 victim:16 2.13039
17 victim:16 victim:17 2.13039
18 victim:17 victim:18 2.13039
19 victim:18 victim:19 2.13039
20 victim:19 victim:20 2.13039
21 victim:20 victim:21 2.13039
22 victim:21 victim:22 2.13039
23 victim:22 victim:23 0.21736
24 victim:23 victim:24 1.91303
25 victim:24 victim:25 2.13039
26 victim:25 victim:26 1.32898
27 victim:26 victim:27 20
28 victim:27 victim:28 4.356
29 victim:28 victim:29 20
30 victim:29 u_vrcv:GATE 20
*END

*D_NET agg1 21.0692
*CONN
*I u_agg1:X O *D sg13g2_buf_8
*I u_a1rcv:SCD I *D sg13g2_sdfbbp_1
*CAP
1 agg1:2 0.360083
2 agg1:3 0.360083
3 agg1:4 0.181358
4 agg1:5 0.362715
5 agg1:6 0.362715
6 agg1:7 0.348774
7 agg1:8 0.181358
8 agg1:9 0.195299
9 agg1:10 0.240951
10 agg1:11 0.181358
11 agg1:12 0.303122
12 agg1:13 0.362715
13 agg1:14 0.362715
14 agg1:15 0.362715
15 agg1:16 0.362715
16 agg1:17 0.362715
17 agg1:18 0.362715
18 agg1:19 0.362715
19 agg1:20 0.362715
20 agg1:21 0.362715
21 agg1:22 0.362715
22 agg1:23 0.362715
23 agg1:24 0.362715
24 agg1:25 0.362715
25 agg1:26 0.199861
26 agg1:27 0.181358
27 agg1:28 0.344212
28 agg1:29 0.294492
29 agg1:30 0.181358
30 agg1:31 0.249581
31 agg1:32 0.362715
32 agg1:33 0.181358
33 agg1:34 0.361623
34 agg1:35 0.361623
35 agg1:8 victim:4 0.0217
36 agg1:9 victim:5 0.303986
37 agg1:10 victim:6 0.375045
38 agg1:11 victim:7 0.282286
39 agg1:12 victim:8 0.471814
40 agg1:13 victim:9 0.564573
41 agg1:14 victim:10 0.564573
42 agg1:15 victim:11 0.564573
43 agg1:16 victim:12 0.564573
44 agg1:17 victim:13 0.564573
45 agg1:18 victim:14 0.564573
46 agg1:19 victim:15 0.564573
47 agg1:20 victim:16 0.564573
48 agg1:21 victim:17 0.564573
49 agg1:22 victim:18 0.564573
50 agg1:23 victim:19 0.564573
51 agg1:24 victim:20 0.564573
52 agg1:25 victim:21 0.564573
53 agg1:26 victim:22 0.311087
54 agg1:27 victim:23 0.282286
55 agg1:28 victim:24 0.535771
56 agg1:29 victim:25 0.458381
57 agg1:30 victim:26 0.176095
*RES
1 u_agg1:X agg1:1 20
2 agg1:1 agg1:2 20
3 agg1:2 agg1:3 4.631
4 agg1:3 agg1:4 20
5 agg1:4 agg1:5 2.13039
6 agg1:5 agg1:6 2.13039
7 agg1:6 agg1:7 2.13039
8 agg1:7 agg1:8 1.96662
9 agg1:8 agg1:9 0.163768
10 agg1:9 agg1:10 2.13039
11 agg1:10 agg1:11 0.70004
12 agg1:11 agg1:12 1.43035
13 agg1:12 agg1:13 2.13039
14 agg1:13 agg1:14 2.13039
15 agg1:14 agg1:15 2.13039
16 agg1:15 agg1:16 2.13039
17 agg1:16 agg1:17 2.13039
18 agg1:17 agg1:18 2.13039
19 agg1:18 agg1:19 2.13039
20 agg1:19 agg1:20 2.13039
21 agg1:20 agg1:21 2.13039
22 agg1:21 agg1:22 2.13039
23 agg1:22 agg1:23 2.13039
24 agg1:23 agg1:24 2.13039
25 agg1:24 agg1:25 2.13039
26 agg1:25 agg1:26 2.13039
27 agg1:26 agg1:27 0.21736
28 agg1:27 agg1:28 1.91303
29 agg1:28 agg1:29 2.13039
30 agg1:29 agg1:30 1.32898
31 agg1:30 agg1:31 0.801416
32 agg1:31 agg1:32 2.13039
33 agg1:32 agg1:33 2.13039
34 agg1:33 agg1:34 20
35 agg1:34 agg1:35 4.6508
36 agg1:35 agg1:36 20
37 agg1:36 u_a1rcv:SCD 20
*END

*D_NET agg2 9.9797
*CONN
*I u_agg2:Y O *D sg13g2_inv_4
*I u_a2rcv:CLK I *D sg13g2_dfrbp_1
*CAP
1 agg2:2 0.331345
2 agg2:3 0.331345
3 agg2:4 0.121764
4 agg2:5 0.303122
5 agg2:6 0.362715
6 agg2:7 0.362715
7 agg2:8 0.362715
8 agg2:9 0.362715
9 agg2:10 0.362715
10 agg2:11 0.362715
11 agg2:12 0.362715
12 agg2:13 0.362715
13 agg2:14 0.362715
14 agg2:15 0.362715
15 agg2:16 0.362715
16 agg2:17 0.362715
17 agg2:18 0.362715
18 agg2:19 0.199861
19 agg2:20 0.0185036
20 agg2:21 0.331858
21 agg2:22 0.331858
22 agg2:4 victim:7 0.0748675
23 agg2:5 victim:8 0.186376
24 agg2:6 victim:9 0.223018
25 agg2:7 victim:10 0.223018
26 agg2:8 victim:11 0.223018
27 agg2:9 victim:12 0.223018
28 agg2:10 victim:13 0.223018
29 agg2:11 victim:14 0.223018
30 agg2:12 victim:15 0.223018
31 agg2:13 victim:16 0.223018
32 agg2:14 victim:17 0.223018
33 agg2:15 victim:18 0.223018
34 agg2:16 victim:19 0.223018
35 agg2:17 victim:20 0.223018
36 agg2:18 victim:21 0.223018
37 agg2:19 victim:22 0.122886
38 agg2:20 victim:23 0.0113771
*RES
1 u_agg2:Y agg2:1 20
2 agg2:1 agg2:2 20
3 agg2:2 agg2:3 4.2614
4 agg2:3 agg2:4 20
5 agg2:4 agg2:5 1.43035
6 agg2:5 agg2:6 2.13039
7 agg2:6 agg2:7 2.13039
8 agg2:7 agg2:8 2.13039
9 agg2:8 agg2:9 2.13039
10 agg2:9 agg2:10 2.13039
11 agg2:10 agg2:11 2.13039
12 agg2:11 agg2:12 2.13039
13 agg2:12 agg2:13 2.13039
14 agg2:13 agg2:14 2.13039
15 agg2:14 agg2:15 2.13039
16 agg2:15 agg2:16 2.13039
17 agg2:16 agg2:17 2.13039
18 agg2:17 agg2:18 2.13039
19 agg2:18 agg2:19 2.13039
20 agg2:19 agg2:20 0.21736
21 agg2:20 agg2:21 20
22 agg2:21 agg2:22 4.268
23 agg2:22 agg2:23 20
24 agg2:23 u_a2rcv:CLK 20
*END
