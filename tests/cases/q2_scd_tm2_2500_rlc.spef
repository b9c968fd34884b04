*SPEF "IEEE 1481-1998"
*DESIGN "q2_scd_tm2_2500_rlc"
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

*D_NET victim 360.41
*CONN
*I u_vdrv:Q O *D sg13g2_dfrbp_2
*I u_vrcv:SCD I *D sg13g2_sdfbbp_1
*CAP
1 victim:5 0.468971
2 victim:6 0.468971
3 victim:7 0.304861
4 victim:8 3.75533
5 victim:10 8.05677
6 victim:12 9.2126
7 victim:14 9.2126
8 victim:16 9.2126
9 victim:18 9.2126
10 victim:20 9.2126
11 victim:22 9.2126
12 victim:24 9.2126
13 victim:26 9.2126
14 victim:28 9.2126
15 victim:30 9.2126
16 victim:32 9.2126
17 victim:34 9.2126
18 victim:36 9.2126
19 victim:38 9.2126
20 victim:40 9.2126
21 victim:42 9.2126
22 victim:44 9.2126
23 victim:46 9.2126
24 victim:48 9.2126
25 victim:50 9.2126
26 victim:52 9.2126
27 victim:54 9.2126
28 victim:56 7.52813
29 victim:58 3.63795
30 victim:60 0.716122
31 victim:62 0.444058
32 victim:63 0.444058
33 victim:7 agg1:8 0.0891042
34 victim:8 agg1:10 1.0976
35 victim:10 agg1:12 2.35481
36 victim:12 agg1:14 2.69264
37 victim:14 agg1:16 2.69264
38 victim:16 agg1:18 2.69264
39 victim:18 agg1:20 2.69264
40 victim:20 agg1:22 2.69264
41 victim:22 agg1:24 2.69264
42 victim:24 agg1:26 2.69264
43 victim:26 agg1:28 2.69264
44 victim:28 agg1:30 2.69264
45 victim:30 agg1:32 2.69264
46 victim:32 agg1:34 2.69264
47 victim:34 agg1:36 2.69264
48 victim:36 agg1:38 2.69264
49 victim:38 agg1:40 2.69264
50 victim:40 agg1:42 2.69264
51 victim:42 agg1:44 2.69264
52 victim:44 agg1:46 2.69264
53 victim:46 agg1:48 2.69264
54 victim:48 agg1:50 2.69264
55 victim:50 agg1:52 2.69264
56 victim:52 agg1:54 2.69264
57 victim:54 agg1:56 2.69264
58 victim:56 agg1:58 2.2003
59 victim:58 agg1:60 1.06329
60 victim:60 agg1:62 0.209306
61 victim:8 agg2:7 1.00849
62 victim:10 agg2:8 2.35481
63 victim:12 agg2:10 2.69264
64 victim:14 agg2:12 2.69264
65 victim:16 agg2:14 2.69264
66 victim:18 agg2:16 2.69264
67 victim:20 agg2:18 2.69264
68 victim:22 agg2:20 2.69264
69 victim:24 agg2:22 2.69264
70 victim:26 agg2:24 2.69264
71 victim:28 agg2:26 2.69264
72 victim:30 agg2:28 2.69264
73 victim:32 agg2:30 2.69264
74 victim:34 agg2:32 2.69264
75 victim:36 agg2:34 2.69264
76 victim:38 agg2:36 2.69264
77 victim:40 agg2:38 2.69264
78 victim:42 agg2:40 2.69264
79 victim:44 agg2:42 2.69264
80 victim:46 agg2:44 2.69264
81 victim:48 agg2:46 2.69264
82 victim:50 agg2:48 2.69264
83 victim:52 agg2:50 2.69264
84 victim:54 agg2:52 2.69264
85 victim:56 agg2:54 2.2003
86 victim:58 agg2:56 0.853986
*RES
1 u_vdrv:Q victim:1 10
2 victim:1 victim:2 5
3 victim:2 victim:3 5
4 victim:3 victim:4 5
5 victim:4 victim:5 1
6 victim:5 victim:6 0.117768
7 victim:6 victim:7 0.55
8 victim:7 victim:9 0.0187137
9 victim:8 victim:11 0.211805
10 victim:10 victim:13 0.282755
11 victim:12 victim:15 0.282755
12 victim:14 victim:17 0.282755
13 victim:16 victim:19 0.282755
14 victim:18 victim:21 0.282755
15 victim:20 victim:23 0.282755
16 victim:22 victim:25 0.282755
17 victim:24 victim:27 0.282755
18 victim:26 victim:29 0.282755
19 victim:28 victim:31 0.282755
20 victim:30 victim:33 0.282755
21 victim:32 victim:35 0.282755
22 victim:34 victim:37 0.282755
23 victim:36 victim:39 0.282755
24 victim:38 victim:41 0.282755
25 victim:40 victim:43 0.282755
26 victim:42 victim:45 0.282755
27 victim:44 victim:47 0.282755
28 victim:46 victim:49 0.282755
29 victim:48 victim:51 0.282755
30 victim:50 victim:53 0.282755
31 victim:52 victim:55 0.282755
32 victim:54 victim:57 0.282755
33 victim:56 victim:59 0.179355
34 victim:58 victim:61 0.0439588
35 victim:60 victim:62 0.55
36 victim:62 victim:63 0.111512
37 victim:63 victim:64 1
38 victim:64 victim:65 5
39 victim:65 victim:66 5
40 victim:66 victim:67 5
41 victim:67 u_vrcv:SCD 10
*INDUC
1 victim:9 victim:8 9.64103e-12
2 victim:11 victim:10 1.09119e-10
3 victim:13 victim:12 1.45671e-10
4 victim:15 victim:14 1.45671e-10
5 victim:17 victim:16 1.45671e-10
6 victim:19 victim:18 1.45671e-10
7 victim:21 victim:20 1.45671e-10
8 victim:23 victim:22 1.45671e-10
9 victim:25 victim:24 1.45671e-10
10 victim:27 victim:26 1.45671e-10
11 victim:29 victim:28 1.45671e-10
12 victim:31 victim:30 1.45671e-10
13 victim:33 victim:32 1.45671e-10
14 victim:35 victim:34 1.45671e-10
15 victim:37 victim:36 1.45671e-10
16 victim:39 victim:38 1.45671e-10
17 victim:41 victim:40 1.45671e-10
18 victim:43 victim:42 1.45671e-10
19 victim:45 victim:44 1.45671e-10
20 victim:47 victim:46 1.45671e-10
21 victim:49 victim:48 1.45671e-10
22 victim:51 victim:50 1.45671e-10
23 victim:53 victim:52 1.45671e-10
24 victim:55 victim:54 1.45671e-10
25 victim:57 victim:56 1.45671e-10
26 victim:59 victim:58 9.24009e-11
27 victim:61 victim:60 2.26469e-11
*END

*D_NET agg1 299.715
*CONN
*I u_agg1:X O *D sg13g2_buf_8
*I u_a1rcv:GATE I *D sg13g2_slgcp_1
*CAP
1 agg1:5 0.791744
2 agg1:6 0.791744
3 agg1:7 0.850969
4 agg1:8 1.15583
5 agg1:10 3.75533
6 agg1:12 8.05677
7 agg1:14 9.2126
8 agg1:16 9.2126
9 agg1:18 9.2126
10 agg1:20 9.2126
11 agg1:22 9.2126
12 agg1:24 9.2126
13 agg1:26 9.2126
14 agg1:28 9.2126
15 agg1:30 9.2126
16 agg1:32 9.2126
17 agg1:34 9.2126
18 agg1:36 9.2126
19 agg1:38 9.2126
20 agg1:40 9.2126
21 agg1:42 9.2126
22 agg1:44 9.2126
23 agg1:46 9.2126
24 agg1:48 9.2126
25 agg1:50 9.2126
26 agg1:52 9.2126
27 agg1:54 9.2126
28 agg1:56 9.2126
29 agg1:58 7.52813
30 agg1:60 3.63795
31 agg1:62 1.68447
32 agg1:64 0.968344
33 agg1:66 0.782347
34 agg1:67 0.782347
35 agg1:8 victim:7 0.0891042
36 agg1:10 victim:8 1.0976
37 agg1:12 victim:10 2.35481
38 agg1:14 victim:12 2.69264
39 agg1:16 victim:14 2.69264
40 agg1:18 victim:16 2.69264
41 agg1:20 victim:18 2.69264
42 agg1:22 victim:20 2.69264
43 agg1:24 victim:22 2.69264
44 agg1:26 victim:24 2.69264
45 agg1:28 victim:26 2.69264
46 agg1:30 victim:28 2.69264
47 agg1:32 victim:30 2.69264
48 agg1:34 victim:32 2.69264
49 agg1:36 victim:34 2.69264
50 agg1:38 victim:36 2.69264
51 agg1:40 victim:38 2.69264
52 agg1:42 victim:40 2.69264
53 agg1:44 victim:42 2.69264
54 agg1:46 victim:44 2.69264
55 agg1:48 victim:46 2.69264
56 agg1:50 victim:48 2.69264
57 agg1:52 victim:50 2.69264
58 agg1:54 victim:52 2.69264
59 agg1:56 victim:54 2.69264
60 agg1:58 victim:56 2.2003
61 agg1:60 victim:58 1.06329
62 agg1:62 victim:60 0.209306
*RES
1 u_agg1:X agg1:1 10
2 agg1:1 agg1:2 5
3 agg1:2 agg1:3 5
4 agg1:3 agg1:4 5
5 agg1:4 agg1:5 1
6 agg1:5 agg1:6 0.198823
7 agg1:6 agg1:7 0.55
8 agg1:7 agg1:9 0.0522362
9 agg1:8 agg1:11 0.0187137
10 agg1:10 agg1:13 0.211805
11 agg1:12 agg1:15 0.282755
12 agg1:14 agg1:17 0.282755
13 agg1:16 agg1:19 0.282755
14 agg1:18 agg1:21 0.282755
15 agg1:20 agg1:23 0.282755
16 agg1:22 agg1:25 0.282755
17 agg1:24 agg1:27 0.282755
18 agg1:26 agg1:29 0.282755
19 agg1:28 agg1:31 0.282755
20 agg1:30 agg1:33 0.282755
21 agg1:32 agg1:35 0.282755
22 agg1:34 agg1:37 0.282755
23 agg1:36 agg1:39 0.282755
24 agg1:38 agg1:41 0.282755
25 agg1:40 agg1:43 0.282755
26 agg1:42 agg1:45 0.282755
27 agg1:44 agg1:47 0.282755
28 agg1:46 agg1:49 0.282755
29 agg1:48 agg1:51 0.282755
30 agg1:50 agg1:53 0.282755
31 agg1:52 agg1:55 0.282755
32 agg1:54 agg1:57 0.282755
33 agg1:56 agg1:59 0.282755
34 agg1:58 agg1:61 0.179355
35 agg1:60 agg1:63 0.0439588
36 agg1:62 agg1:65 0.0594412
37 agg1:64 agg1:66 0.55
38 agg1:66 agg1:67 0.196463
39 agg1:67 agg1:68 1
40 agg1:68 agg1:69 5
41 agg1:69 agg1:70 5
42 agg1:70 agg1:71 5
43 agg1:71 u_a1rcv:GATE 10
*INDUC
1 agg1:9 agg1:8 2.69718e-11
2 agg1:11 agg1:10 9.66269e-12
3 agg1:13 agg1:12 1.09364e-10
4 agg1:15 agg1:14 1.45998e-10
5 agg1:17 agg1:16 1.45998e-10
6 agg1:19 agg1:18 1.45998e-10
7 agg1:21 agg1:20 1.45998e-10
8 agg1:23 agg1:22 1.45998e-10
9 agg1:25 agg1:24 1.45998e-10
10 agg1:27 agg1:26 1.45998e-10
11 agg1:29 agg1:28 1.45998e-10
12 agg1:31 agg1:30 1.45998e-10
13 agg1:33 agg1:32 1.45998e-10
14 agg1:35 agg1:34 1.45998e-10
15 agg1:37 agg1:36 1.45998e-10
16 agg1:39 agg1:38 1.45998e-10
17 agg1:41 agg1:40 1.45998e-10
18 agg1:43 agg1:42 1.45998e-10
19 agg1:45 agg1:44 1.45998e-10
20 agg1:47 agg1:46 1.45998e-10
21 agg1:49 agg1:48 1.45998e-10
22 agg1:51 agg1:50 1.45998e-10
23 agg1:53 agg1:52 1.45998e-10
24 agg1:55 agg1:54 1.45998e-10
25 agg1:57 agg1:56 1.45998e-10
26 agg1:59 agg1:58 1.45998e-10
27 agg1:61 agg1:60 9.26085e-11
28 agg1:63 agg1:62 2.26977e-11
29 agg1:65 agg1:64 3.0692e-11
*END

*D_NET agg2 290.689
*CONN
*I u_agg2:Y O *D sg13g2_inv_4
*I u_a2rcv:RESET_B I *D sg13g2_dfrbp_1
*CAP
1 agg2:5 0.100744
2 agg2:6 0.100744
3 agg2:7 3.45047
4 agg2:8 8.05677
5 agg2:10 9.2126
6 agg2:12 9.2126
7 agg2:14 9.2126
8 agg2:16 9.2126
9 agg2:18 9.2126
10 agg2:20 9.2126
11 agg2:22 9.2126
12 agg2:24 9.2126
13 agg2:26 9.2126
14 agg2:28 9.2126
15 agg2:30 9.2126
16 agg2:32 9.2126
17 agg2:34 9.2126
18 agg2:36 9.2126
19 agg2:38 9.2126
20 agg2:40 9.2126
21 agg2:42 9.2126
22 agg2:44 9.2126
23 agg2:46 9.2126
24 agg2:48 9.2126
25 agg2:50 9.2126
26 agg2:52 9.2126
27 agg2:54 7.52813
28 agg2:56 2.92183
29 agg2:58 0.0987767
30 agg2:59 0.0987767
31 agg2:7 victim:8 1.00849
32 agg2:8 victim:10 2.35481
33 agg2:10 victim:12 2.69264
34 agg2:12 victim:14 2.69264
35 agg2:14 victim:16 2.69264
36 agg2:16 victim:18 2.69264
37 agg2:18 victim:20 2.69264
38 agg2:20 victim:22 2.69264
39 agg2:22 victim:24 2.69264
40 agg2:24 victim:26 2.69264
41 agg2:26 victim:28 2.69264
42 agg2:28 victim:30 2.69264
43 agg2:30 victim:32 2.69264
44 agg2:32 victim:34 2.69264
45 agg2:34 victim:36 2.69264
46 agg2:36 victim:38 2.69264
47 agg2:38 victim:40 2.69264
48 agg2:40 victim:42 2.69264
49 agg2:42 victim:44 2.69264
50 agg2:44 victim:46 2.69264
51 agg2:46 victim:48 2.69264
52 agg2:48 victim:50 2.69264
53 agg2:50 victim:52 2.69264
54 agg2:52 victim:54 2.69264
55 agg2:54 victim:56 2.2003
56 agg2:56 victim:58 0.853986
*RES
1 u_agg2:Y agg2:1 10
2 agg2:1 agg2:2 5
3 agg2:2 agg2:3 5
4 agg2:3 agg2:4 5
5 agg2:4 agg2:5 1
6 agg2:5 agg2:6 0.0252988
7 agg2:6 agg2:7 0.55
8 agg2:7 agg2:9 0.211805
9 agg2:8 agg2:11 0.282755
10 agg2:10 agg2:13 0.282755
11 agg2:12 agg2:15 0.282755
12 agg2:14 agg2:17 0.282755
13 agg2:16 agg2:19 0.282755
14 agg2:18 agg2:21 0.282755
15 agg2:20 agg2:23 0.282755
16 agg2:22 agg2:25 0.282755
17 agg2:24 agg2:27 0.282755
18 agg2:26 agg2:29 0.282755
19 agg2:28 agg2:31 0.282755
20 agg2:30 agg2:33 0.282755
21 agg2:32 agg2:35 0.282755
22 agg2:34 agg2:37 0.282755
23 agg2:36 agg2:39 0.282755
24 agg2:38 agg2:41 0.282755
25 agg2:40 agg2:43 0.282755
26 agg2:42 agg2:45 0.282755
27 agg2:44 agg2:47 0.282755
28 agg2:46 agg2:49 0.282755
29 agg2:48 agg2:51 0.282755
30 agg2:50 agg2:53 0.282755
31 agg2:52 agg2:55 0.282755
32 agg2:54 agg2:57 0.179355
33 agg2:56 agg2:58 0.55
34 agg2:58 agg2:59 0.0248049
35 agg2:59 agg2:60 1
36 agg2:60 agg2:61 5
37 agg2:61 agg2:62 5
38 agg2:62 agg2:63 5
39 agg2:63 u_a2rcv:RESET_B 10
*INDUC
1 agg2:9 agg2:8 1.08979e-10
2 agg2:11 agg2:10 1.45485e-10
3 agg2:13 agg2:12 1.45485e-10
4 agg2:15 agg2:14 1.45485e-10
5 agg2:17 agg2:16 1.45485e-10
6 agg2:19 agg2:18 1.45485e-10
7 agg2:21 agg2:20 1.45485e-10
8 agg2:23 agg2:22 1.45485e-10
9 agg2:25 agg2:24 1.45485e-10
10 agg2:27 agg2:26 1.45485e-10
11 agg2:29 agg2:28 1.45485e-10
12 agg2:31 agg2:30 1.45485e-10
13 agg2:33 agg2:32 1.45485e-10
14 agg2:35 agg2:34 1.45485e-10
15 agg2:37 agg2:36 1.45485e-10
16 agg2:39 agg2:38 1.45485e-10
17 agg2:41 agg2:40 1.45485e-10
18 agg2:43 agg2:42 1.45485e-10
19 agg2:45 agg2:44 1.45485e-10
20 agg2:47 agg2:46 1.45485e-10
21 agg2:49 agg2:48 1.45485e-10
22 agg2:51 agg2:50 1.45485e-10
23 agg2:53 agg2:52 1.45485e-10
24 agg2:55 agg2:54 1.45485e-10
25 agg2:57 agg2:56 9.22829e-11
*END
