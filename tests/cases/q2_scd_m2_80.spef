*SPEF "IEEE 1481-1998"
*DESIGN "q2_scd_m2_80"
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

*D_NET victim 33.3595
*CONN
*I u_vdrv:Q O *D sg13g2_dfrbp_2
*I u_vrcv:SCD I *D sg13g2_sdfbbp_1
*CAP
1 victim:2 0.367097
2 victim:3 0.367097
3 victim:4 0.22271
4 victim:5 0.367263
5 victim:6 0.230179
6 victim:7 0.315805
7 victim:8 0.460357
8 victim:9 0.460357
9 victim:10 0.460357
10 victim:11 0.460357
11 victim:12 0.460357
12 victim:13 0.460357
13 victim:14 0.460357
14 victim:15 0.460357
15 victim:16 0.460357
16 victim:17 0.460357
17 victim:18 0.460357
18 victim:19 0.460357
19 victim:20 0.422197
20 victim:21 0.230179
21 victim:22 0.26834
22 victim:23 0.460357
23 victim:24 0.348384
24 victim:25 0.118206
25 victim:26 0.347596
26 victim:27 0.347596
27 victim:4 agg1:8 0.346652
28 victim:5 agg1:9 0.571651
29 victim:6 agg1:10 0.358277
30 victim:7 agg1:11 0.491555
31 victim:8 agg1:12 0.716554
32 victim:9 agg1:13 0.716554
33 victim:10 agg1:14 0.716554
34 victim:11 agg1:15 0.716554
35 victim:12 agg1:16 0.716554
36 victim:13 agg1:17 0.716554
37 victim:14 agg1:18 0.716554
38 victim:15 agg1:19 0.716554
39 victim:16 agg1:20 0.716554
40 victim:17 agg1:21 0.716554
41 victim:18 agg1:22 0.716554
42 victim:19 agg1:23 0.716554
43 victim:20 agg1:24 0.657156
44 victim:21 agg1:25 0.358277
45 victim:22 agg1:26 0.417675
46 victim:23 agg1:27 0.716554
47 victim:24 agg1:28 0.542266
48 victim:25 agg1:29 0.183989
49 victim:6 agg2:4 0.133278
50 victim:7 agg2:5 0.491555
51 victim:8 agg2:6 0.716554
52 victim:9 agg2:7 0.716554
53 victim:10 agg2:8 0.716554
54 victim:11 agg2:9 0.716554
55 victim:12 agg2:10 0.716554
56 victim:13 agg2:11 0.716554
57 victim:14 agg2:12 0.716554
58 victim:15 agg2:13 0.716554
59 victim:16 agg2:14 0.716554
60 victim:17 agg2:15 0.716554
61 victim:18 agg2:16 0.716554
62 victim:19 agg2:17 0.716554
63 victim:20 agg2:18 0.657156
64 victim:21 agg2:19 0.298879
*RES
1 u_vdrv:Q victim:1 20
2 victim:1 victim:2 20
3 victim:2 victim:3 4.7212
4 victim:3 victim:4 20
5 victim:4 victim:5 2.61615
6 victim:5 victim:6 1.69805
7 victim:6 victim:7 1.00584
8 victim:7 victim:8 2.70389
9 victim:8 victim:9 2.70389
10 victim:9 victim:10 2.70389
11 victim:10 victim:11 2.70389
12 victim:11 victim:12 2.70389
13 victim:12 victim:13 2.70389
14 victim:13 victim:14 2.70389
15 victim:14 victim:15 2.70389
16 victim:15 victim:16 2.70389
17 victim:16 victim:17 2.70389
18 victim:17 victim:18 2.70389
19 victim:18 victim:19 2.70389
20 victim:19 victim:20 2.70389
21 victim:20 victim:21 2.25562
22 victim:21 victim:22 0.448272
23 victim:22 victim:23 2.70389
24 victim:23 victim:24 2.70389
25 victim:24 victim:25 1.38855
26 victim:25 victim:26 20
27 victim:26 victim:27 4.4704
28 victim:27 victim:28 20
29 victim:28 u_vrcv:SCD 20
*END

*D_NET agg1 26.2135
*CONN
*I u_agg1:Y O *D sg13g2_inv_4
*I u_a1rcv:GATE_N I *D sg13g2_dllrq_1
*CAP
1 agg1:2 0.366584
2 agg1:3 0.366584
3 agg1:4 0.230179
4 agg1:5 0.460357
5 agg1:6 0.460357
6 agg1:7 0.237648
7 agg1:8 0.230179
8 agg1:9 0.367263
9 agg1:10 0.230179
10 agg1:11 0.315805
11 agg1:12 0.460357
12 agg1:13 0.460357
13 agg1:14 0.460357
14 agg1:15 0.460357
15 agg1:16 0.460357
16 agg1:17 0.460357
17 agg1:18 0.460357
18 agg1:19 0.460357
19 agg1:20 0.460357
20 agg1:21 0.460357
21 agg1:22 0.460357
22 agg1:23 0.460357
23 agg1:24 0.422197
24 agg1:25 0.230179
25 agg1:26 0.26834
26 agg1:27 0.460357
27 agg1:28 0.348384
28 agg1:29 0.230179
29 agg1:30 0.342152
30 agg1:31 0.460357
31 agg1:32 0.460357
32 agg1:33 0.230179
33 agg1:34 0.36436
34 agg1:35 0.36436
35 agg1:8 victim:4 0.346652
36 agg1:9 victim:5 0.571651
37 agg1:10 victim:6 0.358277
38 agg1:11 victim:7 0.491555
39 agg1:12 victim:8 0.716554
40 agg1:13 victim:9 0.716554
41 agg1:14 victim:10 0.716554
42 agg1:15 victim:11 0.716554
43 agg1:16 victim:12 0.716554
44 agg1:17 victim:13 0.716554
45 agg1:18 victim:14 0.716554
46 agg1:19 victim:15 0.716554
47 agg1:20 victim:16 0.716554
48 agg1:21 victim:17 0.716554
49 agg1:22 victim:18 0.716554
50 agg1:23 victim:19 0.716554
51 agg1:24 victim:20 0.657156
52 agg1:25 victim:21 0.358277
53 agg1:26 victim:22 0.417675
54 agg1:27 victim:23 0.716554
55 agg1:28 victim:24 0.542266
56 agg1:29 victim:25 0.183989
*RES
1 u_agg1:Y agg1:1 20
2 agg1:1 agg1:2 20
3 agg1:2 agg1:3 4.7146
4 agg1:3 agg1:4 20
5 agg1:4 agg1:5 2.70389
6 agg1:5 agg1:6 2.70389
7 agg1:6 agg1:7 2.70389
8 agg1:7 agg1:8 0.087736
9 agg1:8 agg1:9 2.61615
10 agg1:9 agg1:10 1.69805
11 agg1:10 agg1:11 1.00584
12 agg1:11 agg1:12 2.70389
13 agg1:12 agg1:13 2.70389
14 agg1:13 agg1:14 2.70389
15 agg1:14 agg1:15 2.70389
16 agg1:15 agg1:16 2.70389
17 agg1:16 agg1:17 2.70389
18 agg1:17 agg1:18 2.70389
19 agg1:18 agg1:19 2.70389
20 agg1:19 agg1:20 2.70389
21 agg1:20 agg1:21 2.70389
22 agg1:21 agg1:22 2.70389
23 agg1:22 agg1:23 2.70389
24 agg1:23 agg1:24 2.70389
25 agg1:24 agg1:25 2.25562
26 agg1:25 agg1:26 0.448272
27 agg1:26 agg1:27 2.70389
28 agg1:27 agg1:28 2.70389
29 agg1:28 agg1:29 1.38855
30 agg1:29 agg1:30 1.31534
31 agg1:30 agg1:31 2.70389
32 agg1:31 agg1:32 2.70389
33 agg1:32 agg1:33 2.70389
34 agg1:33 agg1:34 20
35 agg1:34 agg1:35 4.686
36 agg1:35 agg1:36 20
37 agg1:36 u_a1rcv:GATE_N 20
*END

*D_NET agg2 18.0575
*CONN
*I u_agg2:X O *D sg13g2_buf_8
*I u_a2rcv:RESET_B I *D sg13g2_dfrbp_1
*CAP
1 agg2:2 0.332029
2 agg2:3 0.332029
3 agg2:4 0.0856259
4 agg2:5 0.315805
5 agg2:6 0.460357
6 agg2:7 0.460357
7 agg2:8 0.460357
8 agg2:9 0.460357
9 agg2:10 0.460357
10 agg2:11 0.460357
11 agg2:12 0.460357
12 agg2:13 0.460357
13 agg2:14 0.460357
14 agg2:15 0.460357
15 agg2:16 0.460357
16 agg2:17 0.460357
17 agg2:18 0.422197
18 agg2:19 0.192018
19 agg2:20 0.33699
20 agg2:21 0.33699
21 agg2:4 victim:6 0.133278
22 agg2:5 victim:7 0.491555
23 agg2:6 victim:8 0.716554
24 agg2:7 victim:9 0.716554
25 agg2:8 victim:10 0.716554
26 agg2:9 victim:11 0.716554
27 agg2:10 victim:12 0.716554
28 agg2:11 victim:13 0.716554
29 agg2:12 victim:14 0.716554
30 agg2:13 victim:15 0.716554
31 agg2:14 victim:16 0.716554
32 agg2:15 victim:17 0.716554
33 agg2:16 victim:18 0.716554
34 agg2:17 victim:19 0.716554
35 agg2:18 victim:20 0.657156
36 agg2:19 victim:21 0.298879
*RES
1 u_agg2:X agg2:1 20
2 agg2:1 agg2:2 20
3 agg2:2 agg2:3 4.2702
4 agg2:3 agg2:4 20
5 agg2:4 agg2:5 1.00584
6 agg2:5 agg2:6 2.70389
7 agg2:6 agg2:7 2.70389
8 agg2:7 agg2:8 2.70389
9 agg2:8 agg2:9 2.70389
10 agg2:9 agg2:10 2.70389
11 agg2:10 agg2:11 2.70389
12 agg2:11 agg2:12 2.70389
13 agg2:12 agg2:13 2.70389
14 agg2:13 agg2:14 2.70389
15 agg2:14 agg2:15 2.70389
16 agg2:15 agg2:16 2.70389
17 agg2:16 agg2:17 2.70389
18 agg2:17 agg2:18 2.70389
19 agg2:18 agg2:19 2.25562
20 agg2:19 agg2:20 20
21 agg2:20 agg2:21 4.334
22 agg2:21 agg2:22 20
23 agg2:22 u_a2rcv:RESET_B 20
*END
