*SPEF "IEEE 1481-1998"
*DESIGN "q2_rstb_m3_200_low"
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

*D_NET victim 17.1004
*CONN
*I u_vdrv:Q O *D sg13g2_dfrbp_2
*I u_vrcv:RESET_B I *D sg13g2_dfrbp_1
*CAP
1 victim:1 0.40191
2 victim:2 0.40191
3 victim:3 0.283961
4 victim:4 0.567922
5 victim:5 0.567922
6 victim:6 0.457246
7 victim:7 0.283961
8 victim:8 0.394638
9 victim:9 0.567922
10 victim:10 0.429876
11 victim:11 0.283961
12 victim:12 0.422007
13 victim:13 0.567922
14 victim:14 0.567922
15 victim:15 0.567922
16 victim:16 0.567922
17 victim:17 0.541408
18 victim:18 0.283961
19 victim:19 0.310476
20 victim:20 0.567922
21 victim:21 0.567922
22 victim:22 0.309107
23 victim:23 0.283961
24 victim:24 0.542776
25 victim:25 0.567922
26 victim:26 0.567922
27 victim:27 0.567922
28 victim:28 0.567922
29 victim:29 0.567922
30 victim:30 0.567922
31 victim:31 0.567922
32 victim:32 0.283961
33 victim:33 0.384305
34 victim:34 0.384305
35 victim:7 agg1:3 0.0425888
36 victim:8 agg1:4 0.151858
37 victim:9 agg1:5 0.218539
38 victim:10 agg1:6 0.165418
39 victim:11 agg1:7 0.0561488
40 victim:18 agg2:3 0.0102029
41 victim:19 agg2:4 0.119472
42 victim:20 agg2:5 0.218539
43 victim:21 agg2:6 0.218539
44 victim:22 agg2:7 0.118946
45 victim:23 agg2:8 0.00967628
*RES
1 u_vdrv:Q victim:1 20
2 victim:1 victim:2 4.7212
3 victim:2 victim:3 20
4 victim:3 victim:4 3.652
5 victim:4 victim:5 3.652
6 victim:5 victim:6 3.652
7 victim:6 victim:7 2.2286
8 victim:7 victim:8 1.4234
9 victim:8 victim:9 3.652
10 victim:9 victim:10 3.652
11 victim:10 victim:11 1.8766
12 victim:11 victim:12 1.7754
13 victim:12 victim:13 3.652
14 victim:13 victim:14 3.652
15 victim:14 victim:15 3.652
16 victim:15 victim:16 3.652
17 victim:16 victim:17 3.652
18 victim:17 victim:18 3.311
19 victim:18 victim:19 0.341
20 victim:19 victim:20 3.652
21 victim:20 victim:21 3.652
22 victim:21 victim:22 3.652
23 victim:22 victim:23 0.3234
24 victim:23 victim:24 3.3286
25 victim:24 victim:25 3.652
26 victim:25 victim:26 3.652
27 victim:26 victim:27 3.652
28 victim:27 victim:28 3.652
29 victim:28 victim:29 3.652
30 victim:29 victim:30 3.652
31 victim:30 victim:31 3.652
32 victim:31 victim:32 3.652
33 victim:32 victim:33 20
34 victim:33 victim:34 4.5144
35 victim:34 u_vrcv:RESET_B 20
*END

*D_NET agg1 3.65861
*CONN
*I u_agg1:X O *D sg13g2_buf_8
*I u_a1rcv:GATE I *D sg13g2_slgcp_1
*CAP
1 agg1:1 0.347785
2 agg1:2 0.347785
3 agg1:3 0.110676
4 agg1:4 0.394638
5 agg1:5 0.567922
6 agg1:6 0.429876
7 agg1:7 0.145915
8 agg1:8 0.339732
9 agg1:9 0.339732
10 agg1:3 victim:7 0.0425888
11 agg1:4 victim:8 0.151858
12 agg1:5 victim:9 0.218539
13 agg1:6 victim:10 0.165418
14 agg1:7 victim:11 0.0561488
*RES
1 u_agg1:X agg1:1 20
2 agg1:1 agg1:2 4.0854
3 agg1:2 agg1:3 20
4 agg1:3 agg1:4 1.4234
5 agg1:4 agg1:5 3.652
6 agg1:5 agg1:6 3.652
7 agg1:6 agg1:7 1.8766
8 agg1:7 agg1:8 20
9 agg1:8 agg1:9 3.9908
10 agg1:9 u_a1rcv:GATE 20
*END

*D_NET agg2 3.92319
*CONN
*I u_agg2:Y O *D sg13g2_inv_4
*I u_a2rcv:CLK I *D sg13g2_dfrbp_1
*CAP
1 agg2:1 0.354902
2 agg2:2 0.354902
3 agg2:3 0.0265144
4 agg2:4 0.310476
5 agg2:5 0.567922
6 agg2:6 0.567922
7 agg2:7 0.309107
8 agg2:8 0.025146
9 agg2:9 0.355464
10 agg2:10 0.355464
11 agg2:3 victim:18 0.0102029
12 agg2:4 victim:19 0.119472
13 agg2:5 victim:20 0.218539
14 agg2:6 victim:21 0.218539
15 agg2:7 victim:22 0.118946
16 agg2:8 victim:23 0.00967628
*RES
1 u_agg2:Y agg2:1 20
2 agg2:1 agg2:2 4.169
3 agg2:2 agg2:3 20
4 agg2:3 agg2:4 0.341
5 agg2:4 agg2:5 3.652
6 agg2:5 agg2:6 3.652
7 agg2:6 agg2:7 3.652
8 agg2:7 agg2:8 0.3234
9 agg2:8 agg2:9 20
10 agg2:9 agg2:10 4.1756
11 agg2:10 u_a2rcv:CLK 20
*END
