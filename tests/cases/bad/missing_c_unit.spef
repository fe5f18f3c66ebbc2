// A missing header entry. The header has no *C_UNIT
*SPEF "IEEE 1481-1998"
*DESIGN "missing_c_unit"
*DATE "not recorded"
*VENDOR "loadmodel-bench"
*PROGRAM "loadmodel"
*VERSION "1"
*DESIGN_FLOW "PIN_CAP NONE"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 PS
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

*D_NET route 4.5
*CONN
*I driver:X O *D sky130_fd_sc_hd__buf_8
*I load_1:A I *D sky130_fd_sc_hd__nand2_1
*CAP
1 driver:X 0.75
2 route:1 1.5
3 route:2 1.5
4 load_1:A 0.75
*RES
1 driver:X route:1 17.7
2 route:1 route:2 17.7
3 route:2 load_1:A 17.7
*END
