*SPEF "IEEE 1481-1998"
*DESIGN "q1_scd_m2_150"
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

*D_NET victim 23.6818
*CONN
*I u_vdrv:Q O *D sg13g2_dfrbp_1
*I u_vrcv:SCD I *D sg13g2_sdfbbp_1
*CAP
1 victim:2 0.346569
2 victim:3 0.346569
3 victim:4 0.178766
4 victim:5 0.470898
5 victim:6 0.584264
6 victim:7 0.584264
7 victim:8 0.584264
8 victim:9 0.3283
9 victim:10 0.292132
10 victim:11 0.548096
11 victim:12 0.584264
12 victim:13 0.584264
13 victim:14 0.584264
14 victim:15 0.584264
15 victim:16 0.584264
16 victim:17 0.584264
17 victim:18 0.584264
18 victim:19 0.558179
19 victim:20 0.292132
20 victim:21 0.318217
21 victim:22 0.584264
22 victim:23 0.584264
23 victim:24 0.584264
24 victim:25 0.584264
25 victim:26 0.376881
26 victim:27 0.0847495
27 victim:28 0.347596
28 victim:29 0.347596
29 victim:4 agg1:7 0.109915
30 victim:5 agg1:8 0.289534
31 victim:6 agg1:9 0.359238
32 victim:7 agg1:10 0.359238
33 victim:8 agg1:11 0.359238
34 victim:9 agg1:12 0.201857
35 victim:10 agg1:13 0.179619
36 victim:11 agg1:14 0.337
37 victim:12 agg1:15 0.359238
38 victim:13 agg1:16 0.359238
39 victim:14 agg1:17 0.359238
40 victim:15 agg1:18 0.359238
41 victim:16 agg1:19 0.359238
42 victim:17 agg1:20 0.359238
43 victim:18 agg1:21 0.359238
44 victim:19 agg1:22 0.3432
45 victim:20 agg1:23 0.179619
46 victim:21 agg1:24 0.195658
47 victim:22 agg1:25 0.359238
48 victim:23 agg1:26 0.359238
49 victim:24 agg1:27 0.359238
50 victim:25 agg1:28 0.359238
51 victim:26 agg1:29 0.231728
52 victim:27 agg1:30 0.0521087
53 victim:10 agg2:4 0.157381
54 victim:11 agg2:5 0.337
55 victim:12 agg2:6 0.359238
56 victim:13 agg2:7 0.359238
57 victim:14 agg2:8 0.359238
58 victim:15 agg2:9 0.359238
59 victim:16 agg2:10 0.359238
60 victim:17 agg2:11 0.359238
61 victim:18 agg2:12 0.359238
62 victim:19 agg2:13 0.3432
63 victim:20 agg2:14 0.163581
*RES
1 u_vdrv:Q victim:1 20
2 victim:1 victim:2 20
3 victim:2 victim:3 4.4572
4 victim:3 victim:4 20
5 victim:4 victim:5 2.09994
6 victim:5 victim:6 3.43165
7 victim:6 victim:7 3.43165
8 victim:7 victim:8 3.43165
9 victim:8 victim:9 3.43165
10 victim:9 victim:10 0.424864
11 victim:10 victim:11 3.00678
12 victim:11 victim:12 3.43165
13 victim:12 victim:13 3.43165
14 victim:13 victim:14 3.43165
15 victim:14 victim:15 3.43165
16 victim:15 victim:16 3.43165
17 victim:16 victim:17 3.43165
18 victim:17 victim:18 3.43165
19 victim:18 victim:19 3.43165
20 victim:19 victim:20 3.12523
21 victim:20 victim:21 0.306416
22 victim:21 victim:22 3.43165
23 victim:22 victim:23 3.43165
24 victim:23 victim:24 3.43165
25 victim:24 victim:25 3.43165
26 victim:25 victim:26 3.43165
27 victim:26 victim:27 0.995544
28 victim:27 victim:28 20
29 victim:28 victim:29 4.4704
30 victim:29 victim:30 20
31 victim:30 u_vrcv:SCD 20
*END

*D_NET agg1 23.2105
*CONN
*I u_agg1:X O *D sg13g2_buf_8
*I u_a1rcv:GATE I *D sg13g2_slgcp_1
*CAP
1 agg1:2 0.367268
2 agg1:3 0.367268
3 agg1:4 0.292132
4 agg1:5 0.584264
5 agg1:6 0.405498
6 agg1:7 0.292132
7 agg1:8 0.470898
8 agg1:9 0.584264
9 agg1:10 0.584264
10 agg1:11 0.584264
11 agg1:12 0.3283
12 agg1:13 0.292132
13 agg1:14 0.548096
14 agg1:15 0.584264
15 agg1:16 0.584264
16 agg1:17 0.584264
17 agg1:18 0.584264
18 agg1:19 0.584264
19 agg1:20 0.584264
20 agg1:21 0.584264
21 agg1:22 0.558179
22 agg1:23 0.292132
23 agg1:24 0.318217
24 agg1:25 0.584264
25 agg1:26 0.584264
26 agg1:27 0.584264
27 agg1:28 0.584264
28 agg1:29 0.376881
29 agg1:30 0.292132
30 agg1:31 0.499515
31 agg1:32 0.584264
32 agg1:33 0.292132
33 agg1:34 0.359912
34 agg1:35 0.359912
35 agg1:7 victim:4 0.109915
36 agg1:8 victim:5 0.289534
37 agg1:9 victim:6 0.359238
38 agg1:10 victim:7 0.359238
39 agg1:11 victim:8 0.359238
40 agg1:12 victim:9 0.201857
41 agg1:13 victim:10 0.179619
42 agg1:14 victim:11 0.337
43 agg1:15 victim:12 0.359238
44 agg1:16 victim:13 0.359238
45 agg1:17 victim:14 0.359238
46 agg1:18 victim:15 0.359238
47 agg1:19 victim:16 0.359238
48 agg1:20 victim:17 0.359238
49 agg1:21 victim:18 0.359238
50 agg1:22 victim:19 0.3432
51 agg1:23 victim:20 0.179619
52 agg1:24 victim:21 0.195658
53 agg1:25 victim:22 0.359238
54 agg1:26 victim:23 0.359238
55 agg1:27 victim:24 0.359238
56 agg1:28 victim:25 0.359238
57 agg1:29 victim:26 0.231728
58 agg1:30 victim:27 0.0521087
*RES
1 u_agg1:X agg1:1 20
2 agg1:1 agg1:2 20
3 agg1:2 agg1:3 4.7234
4 agg1:3 agg1:4 20
5 agg1:4 agg1:5 3.43165
6 agg1:5 agg1:6 3.43165
7 agg1:6 agg1:7 1.3317
8 agg1:7 agg1:8 2.09994
9 agg1:8 agg1:9 3.43165
10 agg1:9 agg1:10 3.43165
11 agg1:10 agg1:11 3.43165
12 agg1:11 agg1:12 3.43165
13 agg1:12 agg1:13 0.424864
14 agg1:13 agg1:14 3.00678
15 agg1:14 agg1:15 3.43165
16 agg1:15 agg1:16 3.43165
17 agg1:16 agg1:17 3.43165
18 agg1:17 agg1:18 3.43165
19 agg1:18 agg1:19 3.43165
20 agg1:19 agg1:20 3.43165
21 agg1:20 agg1:21 3.43165
22 agg1:21 agg1:22 3.43165
23 agg1:22 agg1:23 3.12523
24 agg1:23 agg1:24 0.306416
25 agg1:24 agg1:25 3.43165
26 agg1:25 agg1:26 3.43165
27 agg1:26 agg1:27 3.43165
28 agg1:27 agg1:28 3.43165
29 agg1:28 agg1:29 3.43165
30 agg1:29 agg1:30 0.995544
31 agg1:30 agg1:31 2.4361
32 agg1:31 agg1:32 3.43165
33 agg1:32 agg1:33 3.43165
34 agg1:33 agg1:34 20
35 agg1:34 agg1:35 4.6288
36 agg1:35 agg1:36 20
37 agg1:36 u_a1rcv:GATE 20
*END

*D_NET agg2 10.5604
*CONN
*I u_agg2:Y O *D sg13g2_inv_4
*I u_a2rcv:CLK I *D sg13g2_dfrbp_1
*CAP
1 agg2:2 0.331345
2 agg2:3 0.331345
3 agg2:4 0.255964
4 agg2:5 0.548096
5 agg2:6 0.584264
6 agg2:7 0.584264
7 agg2:8 0.584264
8 agg2:9 0.584264
9 agg2:10 0.584264
10 agg2:11 0.584264
11 agg2:12 0.584264
12 agg2:13 0.558179
13 agg2:14 0.266047
14 agg2:15 0.331858
15 agg2:16 0.331858
16 agg2:4 victim:10 0.157381
17 agg2:5 victim:11 0.337
18 agg2:6 victim:12 0.359238
19 agg2:7 victim:13 0.359238
20 agg2:8 victim:14 0.359238
21 agg2:9 victim:15 0.359238
22 agg2:10 victim:16 0.359238
23 agg2:11 victim:17 0.359238
24 agg2:12 victim:18 0.359238
25 agg2:13 victim:19 0.3432
26 agg2:14 victim:20 0.163581
*RES
1 u_agg2:Y agg2:1 20
2 agg2:1 agg2:2 20
3 agg2:2 agg2:3 4.2614
4 agg2:3 agg2:4 20
5 agg2:4 agg2:5 3.00678
6 agg2:5 agg2:6 3.43165
7 agg2:6 agg2:7 3.43165
8 agg2:7 agg2:8 3.43165
9 agg2:8 agg2:9 3.43165
10 agg2:9 agg2:10 3.43165
11 agg2:10 agg2:11 3.43165
12 agg2:11 agg2:12 3.43165
13 agg2:12 agg2:13 3.43165
14 agg2:13 agg2:14 3.12523
15 agg2:14 agg2:15 20
16 agg2:15 agg2:16 4.268
17 agg2:16 agg2:17 20
18 agg2:17 u_a2rcv:CLK 20
*END
