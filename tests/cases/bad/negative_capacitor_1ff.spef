// A negative capacitor of -1 fF. Capacitor 3 has the value -1; capacitors 1 and 4 of 0 are read
*SPEF "IEEE 1481-1998"
*DESIGN "negative_capacitor_1ff"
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

*D_NET route 0.5
*CONN
*I driver:X O *D sky130_fd_sc_hd__buf_8
*I load_1:A I *D sky130_fd_sc_hd__nand2_1
*CAP
1 driver:X 0
2 route:1 1.5
3 route:2 -1
4 load_1:A 0
*RES
1 driver:X route:1 17.7
2 route:1 route:2 17.7
3 route:2 load_1:A 17.7
*END
