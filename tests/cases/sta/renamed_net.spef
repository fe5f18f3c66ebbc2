// Net branched_tree_1 of the sky130A tuning set, unchanged.
// The Verilog beside it renames the net.
// branched_tree net 1 of 2: 449 um of met2 in 23 segments, 461 um of met1 in 24 segments, 139 um of met1 in 7 segments, 396 um of met1 in 20 segments
// Totals: length 1445 um, resistance 1290.179 ohm, capacitance 119.3766 fF
*SPEF "IEEE 1481-1998"
*DESIGN "branched_tree_1"
*DATE "not recorded"
*VENDOR "loadmodel-bench"
*PROGRAM "loadmodel nets"
*VERSION "1"
*DESIGN_FLOW "PIN_CAP NONE"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 PS
*C_UNIT 1 FF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

*D_NET route 119.377
*CONN
*I driver:X O *D sky130_fd_sc_hd__buf_8
*I load_1:A I *D sky130_fd_sc_hd__nand2_1
*I load_2:B I *D sky130_fd_sc_hd__nand2_1
*I load_3:B I *D sky130_fd_sc_hd__nand2_1
*CAP
1 driver:X 0.760273
2 route:1 2.33443
3 route:2 1.52055
4 route:3 2.36192
5 route:4 1.52055
6 route:5 1.52055
7 route:6 1.52055
8 route:7 1.52055
9 route:8 1.52055
10 route:9 1.52055
11 route:10 1.52055
12 route:11 1.52055
13 route:12 1.52055
14 route:13 1.52055
15 route:14 1.52055
16 route:15 1.52055
17 route:16 1.52055
18 route:17 1.52055
19 route:18 1.52055
20 route:19 1.52055
21 route:20 1.52055
22 route:21 1.52055
23 route:22 1.52055
24 route:23 1.59923
25 load_1:A 0.813886
26 route:24 1.62777
27 route:25 1.62777
28 route:26 1.62777
29 route:27 1.62777
30 route:28 1.62777
31 route:29 1.62777
32 route:30 1.62777
33 route:31 1.62777
34 route:32 1.62777
35 route:33 1.62777
36 route:34 1.62777
37 route:35 1.62777
38 route:36 1.62777
39 route:37 1.62777
40 route:38 1.62777
41 route:39 1.62777
42 route:40 1.62777
43 route:41 1.62777
44 route:42 1.62777
45 route:43 1.62777
46 route:44 1.62777
47 route:45 1.62777
48 route:46 1.62777
49 load_2:B 0.841377
50 route:47 1.68275
51 route:48 1.68275
52 route:49 1.68275
53 route:50 1.68275
54 route:51 1.68275
55 route:52 1.68275
56 load_3:B 0.838955
57 route:53 1.67791
58 route:54 1.67791
59 route:55 1.67791
60 route:56 1.67791
61 route:57 1.67791
62 route:58 1.67791
63 route:59 1.67791
64 route:60 1.67791
65 route:61 1.67791
66 route:62 1.67791
67 route:63 1.67791
68 route:64 1.67791
69 route:65 1.67791
70 route:66 1.67791
71 route:67 1.67791
72 route:68 1.67791
73 route:69 1.67791
74 route:70 1.67791
75 route:71 1.67791
*RES
1 driver:X route:1 17.4301
2 route:1 route:2 17.4301
3 route:2 route:3 17.4301
4 route:3 route:4 17.4301
5 route:4 route:5 17.4301
6 route:5 route:6 17.4301
7 route:6 route:7 17.4301
8 route:7 route:8 17.4301
9 route:8 route:9 17.4301
10 route:9 route:10 17.4301
11 route:10 route:11 17.4301
12 route:11 route:12 17.4301
13 route:12 route:13 17.4301
14 route:13 route:14 17.4301
15 route:14 route:15 17.4301
16 route:15 route:16 17.4301
17 route:16 route:17 17.4301
18 route:17 route:18 17.4301
19 route:18 route:19 17.4301
20 route:19 route:20 17.4301
21 route:20 route:21 17.4301
22 route:21 route:22 17.4301
23 route:22 route:23 17.4301
24 route:1 route:24 17.1503
25 route:24 route:25 17.1503
26 route:25 route:26 17.1503
27 route:26 route:27 17.1503
28 route:27 route:28 17.1503
29 route:28 route:29 17.1503
30 route:29 route:30 17.1503
31 route:30 route:31 17.1503
32 route:31 route:32 17.1503
33 route:32 route:33 17.1503
34 route:33 route:34 17.1503
35 route:34 route:35 17.1503
36 route:35 route:36 17.1503
37 route:36 route:37 17.1503
38 route:37 route:38 17.1503
39 route:38 route:39 17.1503
40 route:39 route:40 17.1503
41 route:40 route:41 17.1503
42 route:41 route:42 17.1503
43 route:42 route:43 17.1503
44 route:43 route:44 17.1503
45 route:44 route:45 17.1503
46 route:45 route:46 17.1503
47 route:46 load_1:A 17.1503
48 route:3 route:47 17.7296
49 route:47 route:48 17.7296
50 route:48 route:49 17.7296
51 route:49 route:50 17.7296
52 route:50 route:51 17.7296
53 route:51 route:52 17.7296
54 route:52 load_2:B 17.7296
55 route:23 route:53 17.6786
56 route:53 route:54 17.6786
57 route:54 route:55 17.6786
58 route:55 route:56 17.6786
59 route:56 route:57 17.6786
60 route:57 route:58 17.6786
61 route:58 route:59 17.6786
62 route:59 route:60 17.6786
63 route:60 route:61 17.6786
64 route:61 route:62 17.6786
65 route:62 route:63 17.6786
66 route:63 route:64 17.6786
67 route:64 route:65 17.6786
68 route:65 route:66 17.6786
69 route:66 route:67 17.6786
70 route:67 route:68 17.6786
71 route:68 route:69 17.6786
72 route:69 route:70 17.6786
73 route:70 route:71 17.6786
74 route:71 load_3:B 17.6786
*END
