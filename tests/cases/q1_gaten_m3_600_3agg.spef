*SPEF "IEEE 1481-1998"
*DESIGN "q1_gaten_m3_600_3agg"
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

*D_NET victim 99.2013
*CONN
*I u_vdrv:Q O *D sg13g2_dfrbp_1
*I u_vrcv:GATE_N I *D sg13g2_dllrq_1
*CAP
1 victim:1 0.379436
2 victim:2 0.379436
3 victim:3 0.282538
4 victim:4 0.331687
5 victim:5 0.907423
6 victim:6 1.7657
7 victim:7 1.81485
8 victim:8 1.81485
9 victim:9 1.81485
10 victim:10 1.81485
11 victim:11 1.81485
12 victim:12 1.81485
13 victim:13 1.69086
14 victim:14 0.907423
15 victim:15 1.03141
16 victim:16 1.37006
17 victim:17 0.907423
18 victim:18 1.35221
19 victim:19 1.81485
20 victim:20 1.81485
21 victim:21 1.81485
22 victim:22 1.81485
23 victim:23 1.81485
24 victim:24 1.81485
25 victim:25 1.81485
26 victim:26 1.81485
27 victim:27 1.81485
28 victim:28 1.81485
29 victim:29 1.76467
30 victim:30 0.907423
31 victim:31 0.590331
32 victim:32 0.540156
33 victim:33 0.383556
34 victim:34 0.383556
35 victim:3 agg1:4 0.187189
36 victim:4 agg1:5 0.219751
37 victim:5 agg1:6 0.601191
38 victim:6 agg1:7 1.16982
39 victim:7 agg1:8 1.20238
40 victim:8 agg1:9 1.20238
41 victim:9 agg1:10 1.20238
42 victim:10 agg1:11 1.20238
43 victim:11 agg1:12 1.20238
44 victim:12 agg1:13 1.20238
45 victim:13 agg1:14 1.12024
46 victim:14 agg1:15 0.601191
47 victim:15 agg1:16 0.683334
48 victim:16 agg1:17 0.907701
49 victim:17 agg1:18 0.601191
50 victim:18 agg1:19 0.895873
51 victim:19 agg1:20 1.20238
52 victim:20 agg1:21 1.20238
53 victim:21 agg1:22 1.20238
54 victim:22 agg1:23 1.20238
55 victim:23 agg1:24 1.20238
56 victim:24 agg1:25 1.20238
57 victim:25 agg1:26 1.20238
58 victim:26 agg1:27 1.20238
59 victim:27 agg1:28 1.20238
60 victim:28 agg1:29 1.20238
61 victim:29 agg1:30 1.16914
62 victim:30 agg1:31 0.601191
63 victim:31 agg1:32 0.39111
64 victim:32 agg1:33 0.357867
65 victim:5 agg2:3 0.568629
66 victim:6 agg2:4 1.16982
67 victim:7 agg2:5 1.20238
68 victim:8 agg2:6 1.20238
69 victim:9 agg2:7 1.20238
70 victim:10 agg2:8 1.20238
71 victim:11 agg2:9 1.20238
72 victim:12 agg2:10 1.20238
73 victim:13 agg2:11 1.12024
74 victim:14 agg2:12 0.519048
75 victim:17 agg3:3 0.294682
76 victim:18 agg3:4 0.895873
77 victim:19 agg3:5 1.20238
78 victim:20 agg3:6 1.20238
79 victim:21 agg3:7 1.20238
80 victim:22 agg3:8 1.20238
81 victim:23 agg3:9 1.20238
82 victim:24 agg3:10 1.20238
83 victim:25 agg3:11 1.20238
84 victim:26 agg3:12 1.20238
85 victim:27 agg3:13 1.20238
86 victim:28 agg3:14 1.20238
87 victim:29 agg3:15 1.16914
88 victim:30 agg3:16 0.567949
*RES
1 u_vdrv:Q victim:1 20
2 victim:1 victim:2 4.4572
3 victim:2 victim:3 20
4 victim:3 victim:4 3.6337
5 victim:4 victim:5 0.632104
6 victim:5 victim:6 11.0382
7 victim:6 victim:7 11.6703
8 victim:7 victim:8 11.6703
9 victim:8 victim:9 11.6703
10 victim:9 victim:10 11.6703
11 victim:10 victim:11 11.6703
12 victim:11 victim:12 11.6703
13 victim:12 victim:13 11.6703
14 victim:13 victim:14 10.0757
15 victim:14 victim:15 1.59456
16 victim:15 victim:16 11.6703
17 victim:16 victim:17 5.94994
18 victim:17 victim:18 5.72035
19 victim:18 victim:19 11.6703
20 victim:19 victim:20 11.6703
21 victim:20 victim:21 11.6703
22 victim:21 victim:22 11.6703
23 victim:22 victim:23 11.6703
24 victim:23 victim:24 11.6703
25 victim:24 victim:25 11.6703
26 victim:25 victim:26 11.6703
27 victim:26 victim:27 11.6703
28 victim:27 victim:28 11.6703
29 victim:28 victim:29 11.6703
30 victim:29 victim:30 11.025
31 victim:30 victim:31 0.645304
32 victim:31 victim:32 6.9469
33 victim:32 victim:33 20
34 victim:33 victim:34 4.5056
35 victim:34 u_vrcv:GATE_N 20
*END

*D_NET agg1 75.7421
*CONN
*I u_agg1:Y O *D sg13g2_inv_4
*I u_a1rcv:SCD I *D sg13g2_sdfbbp_1
*CAP
1 agg1:1 0.409214
2 agg1:2 0.409214
3 agg1:3 0.624886
4 agg1:4 0.907423
5 agg1:5 0.331687
6 agg1:6 0.907423
7 agg1:7 1.7657
8 agg1:8 1.81485
9 agg1:9 1.81485
10 agg1:10 1.81485
11 agg1:11 1.81485
12 agg1:12 1.81485
13 agg1:13 1.81485
14 agg1:14 1.69086
15 agg1:15 0.907423
16 agg1:16 1.03141
17 agg1:17 1.37006
18 agg1:18 0.907423
19 agg1:19 1.35221
20 agg1:20 1.81485
21 agg1:21 1.81485
22 agg1:22 1.81485
23 agg1:23 1.81485
24 agg1:24 1.81485
25 agg1:25 1.81485
26 agg1:26 1.81485
27 agg1:27 1.81485
28 agg1:28 1.81485
29 agg1:29 1.81485
30 agg1:30 1.76467
31 agg1:31 0.907423
32 agg1:32 0.590331
33 agg1:33 0.907423
34 agg1:34 0.367268
35 agg1:35 0.403783
36 agg1:36 0.403783
37 agg1:4 victim:3 0.187189
38 agg1:5 victim:4 0.219751
39 agg1:6 victim:5 0.601191
40 agg1:7 victim:6 1.16982
41 agg1:8 victim:7 1.20238
42 agg1:9 victim:8 1.20238
43 agg1:10 victim:9 1.20238
44 agg1:11 victim:10 1.20238
45 agg1:12 victim:11 1.20238
46 agg1:13 victim:12 1.20238
47 agg1:14 victim:13 1.12024
48 agg1:15 victim:14 0.601191
49 agg1:16 victim:15 0.683334
50 agg1:17 victim:16 0.907701
51 agg1:18 victim:17 0.601191
52 agg1:19 victim:18 0.895873
53 agg1:20 victim:19 1.20238
54 agg1:21 victim:20 1.20238
55 agg1:22 victim:21 1.20238
56 agg1:23 victim:22 1.20238
57 agg1:24 victim:23 1.20238
58 agg1:25 victim:24 1.20238
59 agg1:26 victim:25 1.20238
60 agg1:27 victim:26 1.20238
61 agg1:28 victim:27 1.20238
62 agg1:29 victim:28 1.20238
63 agg1:30 victim:29 1.16914
64 agg1:31 victim:30 0.601191
65 agg1:32 victim:31 0.39111
66 agg1:33 victim:32 0.357867
*RES
1 u_agg1:Y agg1:1 20
2 agg1:1 agg1:2 4.807
3 agg1:2 agg1:3 20
4 agg1:3 agg1:4 8.0366
5 agg1:4 agg1:5 3.6337
6 agg1:5 agg1:6 0.632104
7 agg1:6 agg1:7 11.0382
8 agg1:7 agg1:8 11.6703
9 agg1:8 agg1:9 11.6703
10 agg1:9 agg1:10 11.6703
11 agg1:10 agg1:11 11.6703
12 agg1:11 agg1:12 11.6703
13 agg1:12 agg1:13 11.6703
14 agg1:13 agg1:14 11.6703
15 agg1:14 agg1:15 10.0757
16 agg1:15 agg1:16 1.59456
17 agg1:16 agg1:17 11.6703
18 agg1:17 agg1:18 5.94994
19 agg1:18 agg1:19 5.72035
20 agg1:19 agg1:20 11.6703
21 agg1:20 agg1:21 11.6703
22 agg1:21 agg1:22 11.6703
23 agg1:22 agg1:23 11.6703
24 agg1:23 agg1:24 11.6703
25 agg1:24 agg1:25 11.6703
26 agg1:25 agg1:26 11.6703
27 agg1:26 agg1:27 11.6703
28 agg1:27 agg1:28 11.6703
29 agg1:28 agg1:29 11.6703
30 agg1:29 agg1:30 11.6703
31 agg1:30 agg1:31 11.025
32 agg1:31 agg1:32 0.645304
33 agg1:32 agg1:33 6.9469
34 agg1:33 agg1:34 4.7234
35 agg1:34 agg1:35 20
36 agg1:35 agg1:36 4.7432
37 agg1:36 u_a1rcv:SCD 20
*END

*D_NET agg2 28.0173
*CONN
*I u_agg2:X O *D sg13g2_buf_8
*I u_a2rcv:CLK I *D sg13g2_dfrbp_1
*CAP
1 agg2:1 0.355651
2 agg2:2 0.355651
3 agg2:3 0.858274
4 agg2:4 1.7657
5 agg2:5 1.81485
6 agg2:6 1.81485
7 agg2:7 1.81485
8 agg2:8 1.81485
9 agg2:9 1.81485
10 agg2:10 1.81485
11 agg2:11 1.69086
12 agg2:12 0.783438
13 agg2:13 0.36333
14 agg2:14 0.36333
15 agg2:3 victim:5 0.568629
16 agg2:4 victim:6 1.16982
17 agg2:5 victim:7 1.20238
18 agg2:6 victim:8 1.20238
19 agg2:7 victim:9 1.20238
20 agg2:8 victim:10 1.20238
21 agg2:9 victim:11 1.20238
22 agg2:10 victim:12 1.20238
23 agg2:11 victim:13 1.12024
24 agg2:12 victim:14 0.519048
*RES
1 u_agg2:X agg2:1 20
2 agg2:1 agg2:2 4.1778
3 agg2:2 agg2:3 20
4 agg2:3 agg2:4 11.0382
5 agg2:4 agg2:5 11.6703
6 agg2:5 agg2:6 11.6703
7 agg2:6 agg2:7 11.6703
8 agg2:7 agg2:8 11.6703
9 agg2:8 agg2:9 11.6703
10 agg2:9 agg2:10 11.6703
11 agg2:10 agg2:11 11.6703
12 agg2:11 agg2:12 10.0757
13 agg2:12 agg2:13 20
14 agg2:13 agg2:14 4.268
15 agg2:14 u_a2rcv:CLK 20
*END

*D_NET agg3 38.9666
*CONN
*I u_agg3:Y O *D sg13g2_inv_4
*I u_a3rcv:RESET_B I *D sg13g2_dfrbp_1
*CAP
1 agg3:1 0.362768
2 agg3:2 0.362768
3 agg3:3 0.444786
4 agg3:4 1.35221
5 agg3:5 1.81485
6 agg3:6 1.81485
7 agg3:7 1.81485
8 agg3:8 1.81485
9 agg3:9 1.81485
10 agg3:10 1.81485
11 agg3:11 1.81485
12 agg3:12 1.81485
13 agg3:13 1.81485
14 agg3:14 1.81485
15 agg3:15 1.76467
16 agg3:16 0.857248
17 agg3:17 0.361082
18 agg3:18 0.361082
19 agg3:3 victim:17 0.294682
20 agg3:4 victim:18 0.895873
21 agg3:5 victim:19 1.20238
22 agg3:6 victim:20 1.20238
23 agg3:7 victim:21 1.20238
24 agg3:8 victim:22 1.20238
25 agg3:9 victim:23 1.20238
26 agg3:10 victim:24 1.20238
27 agg3:11 victim:25 1.20238
28 agg3:12 victim:26 1.20238
29 agg3:13 victim:27 1.20238
30 agg3:14 victim:28 1.20238
31 agg3:15 victim:29 1.16914
32 agg3:16 victim:30 0.567949
*RES
1 u_agg3:Y agg3:1 20
2 agg3:1 agg3:2 4.2614
3 agg3:2 agg3:3 20
4 agg3:3 agg3:4 5.72035
5 agg3:4 agg3:5 11.6703
6 agg3:5 agg3:6 11.6703
7 agg3:6 agg3:7 11.6703
8 agg3:7 agg3:8 11.6703
9 agg3:8 agg3:9 11.6703
10 agg3:9 agg3:10 11.6703
11 agg3:10 agg3:11 11.6703
12 agg3:11 agg3:12 11.6703
13 agg3:12 agg3:13 11.6703
14 agg3:13 agg3:14 11.6703
15 agg3:14 agg3:15 11.6703
16 agg3:15 agg3:16 11.025
17 agg3:16 agg3:17 20
18 agg3:17 agg3:18 4.2416
19 agg3:18 u_a3rcv:RESET_B 20
*END
