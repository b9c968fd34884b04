*SPEF "IEEE 1481-1998"
*DESIGN "q1_gate_m2_300_low"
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

*D_NET victim 27.4116
*CONN
*I u_vdrv:Q O *D sg13g2_dfrbp_1
*I u_vrcv:GATE I *D sg13g2_slgcp_1
*CAP
1 victim:2 0.346569
2 victim:3 0.346569
3 victim:4 0.268752
4 victim:5 0.468471
5 victim:6 0.668189
6 victim:7 0.936941
7 victim:8 0.936941
8 victim:9 0.896113
9 victim:10 0.468471
10 victim:11 0.509298
11 victim:12 0.936941
12 victim:13 0.936941
13 victim:14 0.936941
14 victim:15 0.936941
15 victim:16 0.936941
16 victim:17 0.936941
17 victim:18 0.936941
18 victim:19 0.936941
19 victim:20 0.936941
20 victim:21 0.816443
21 victim:22 0.468471
22 victim:23 0.588969
23 victim:24 0.936941
24 victim:25 0.936941
25 victim:26 0.574548
26 victim:27 0.468471
27 victim:28 0.830864
28 victim:29 0.936941
29 victim:30 0.936941
30 victim:31 0.936941
31 victim:32 0.936941
32 victim:33 0.468471
33 victim:34 0.338701
34 victim:35 0.338701
35 victim:5 agg1:4 0.0713232
36 victim:6 agg1:5 0.238622
37 victim:7 agg1:6 0.334598
38 victim:8 agg1:7 0.334598
39 victim:9 agg1:8 0.320018
40 victim:10 agg1:9 0.152719
41 victim:22 agg2:4 0.043032
42 victim:23 agg2:5 0.210331
43 victim:24 agg2:6 0.334598
44 victim:25 agg2:7 0.334598
45 victim:26 agg2:8 0.205181
46 victim:27 agg2:9 0.0378821
*RES
1 u_vdrv:Q victim:1 20
2 victim:1 victim:2 20
3 victim:2 victim:3 4.4572
4 victim:3 victim:4 20
5 victim:4 victim:5 3.157
6 victim:5 victim:6 2.34608
7 victim:6 victim:7 5.50308
8 victim:7 victim:8 5.50308
9 victim:8 victim:9 5.50308
10 victim:9 victim:10 5.02348
11 victim:10 victim:11 0.4796
12 victim:11 victim:12 5.50308
13 victim:12 victim:13 5.50308
14 victim:13 victim:14 5.50308
15 victim:14 victim:15 5.50308
16 victim:15 victim:16 5.50308
17 victim:16 victim:17 5.50308
18 victim:17 victim:18 5.50308
19 victim:18 victim:19 5.50308
20 victim:19 victim:20 5.50308
21 victim:20 victim:21 5.50308
22 victim:21 victim:22 4.0876
23 victim:22 victim:23 1.41548
24 victim:23 victim:24 5.50308
25 victim:24 victim:25 5.50308
26 victim:25 victim:26 5.50308
27 victim:26 victim:27 1.24608
28 victim:27 victim:28 4.257
29 victim:28 victim:29 5.50308
30 victim:29 victim:30 5.50308
31 victim:30 victim:31 5.50308
32 victim:31 victim:32 5.50308
33 victim:32 victim:33 5.50308
34 victim:33 victim:34 20
35 victim:34 victim:35 4.356
36 victim:35 victim:36 20
37 victim:36 u_vrcv:GATE 20
*END

*D_NET agg1 6.80962
*CONN
*I u_agg1:Y O *D sg13g2_inv_4
*I u_a1rcv:GATE_N I *D sg13g2_dllrq_1
*CAP
1 agg1:2 0.32416
2 agg1:3 0.32416
3 agg1:4 0.199719
4 agg1:5 0.668189
5 agg1:6 0.936941
6 agg1:7 0.936941
7 agg1:8 0.896113
8 agg1:9 0.427643
9 agg1:10 0.321937
10 agg1:11 0.321937
11 agg1:4 victim:5 0.0713232
12 agg1:5 victim:6 0.238622
13 agg1:6 victim:7 0.334598
14 agg1:7 victim:8 0.334598
15 agg1:8 victim:9 0.320018
16 agg1:9 victim:10 0.152719
*RES
1 u_agg1:Y agg1:1 20
2 agg1:1 agg1:2 20
3 agg1:2 agg1:3 4.169
4 agg1:3 agg1:4 20
5 agg1:4 agg1:5 2.34608
6 agg1:5 agg1:6 5.50308
7 agg1:6 agg1:7 5.50308
8 agg1:7 agg1:8 5.50308
9 agg1:8 agg1:9 5.02348
10 agg1:9 agg1:10 20
11 agg1:10 agg1:11 4.1404
12 agg1:11 agg1:12 20
13 agg1:12 u_a1rcv:GATE_N 20
*END

*D_NET agg2 5.71426
*CONN
*I u_agg2:X O *D sg13g2_buf_8
*I u_a2rcv:CLK I *D sg13g2_dfrbp_1
*CAP
1 agg2:2 0.31766
2 agg2:3 0.31766
3 agg2:4 0.120498
4 agg2:5 0.588969
5 agg2:6 0.936941
6 agg2:7 0.936941
7 agg2:8 0.574548
8 agg2:9 0.106077
9 agg2:10 0.324674
10 agg2:11 0.324674
11 agg2:4 victim:22 0.043032
12 agg2:5 victim:23 0.210331
13 agg2:6 victim:24 0.334598
14 agg2:7 victim:25 0.334598
15 agg2:8 victim:26 0.205181
16 agg2:9 victim:27 0.0378821
*RES
1 u_agg2:X agg2:1 20
2 agg2:1 agg2:2 20
3 agg2:2 agg2:3 4.0854
4 agg2:3 agg2:4 20
5 agg2:4 agg2:5 1.41548
6 agg2:5 agg2:6 5.50308
7 agg2:6 agg2:7 5.50308
8 agg2:7 agg2:8 5.50308
9 agg2:8 agg2:9 1.24608
10 agg2:9 agg2:10 20
11 agg2:10 agg2:11 4.1756
12 agg2:11 agg2:12 20
13 agg2:12 u_a2rcv:CLK 20
*END
