// A missing section. The net has no *CAP
*SPEF "IEEE 1481-1998"
*DESIGN "missing_cap"
*DATE "not recorded"
*VENDOR "loadmodel-bench"
*PROGRAM "loadmodel"
*VERSION "1"
*DESIGN_FLOW "PIN_CAP NONE"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 PS
*C_UNIT 1 FF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

*D_NET route 0
*CONN
*I driver:X O *D sky130_fd_sc_hd__buf_8
*I load_1:A I *D sky130_fd_sc_hd__nand2_1
*RES
1 driver:X route:1 17.7
2 route:1 route:2 17.7
3 route:2 load_1:A 17.7
*END
