// An unknown name. The net uses *12, which the *NAME_MAP does not hold
*SPEF "IEEE 1481-1998"
*DESIGN "unknown_name_map_entry"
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

*NAME_MAP
*1 route
*2 driver
*3 load_1

*D_NET *1 4.5
*CONN
*I *2:X O *D sky130_fd_sc_hd__buf_8
*I *3:A I *D sky130_fd_sc_hd__nand2_1
*CAP
1 *2:X 0.75
2 *1:1 1.5
3 *12:2 1.5
4 *3:A 0.75
*RES
1 *2:X *1:1 17.7
2 *1:1 *1:2 17.7
3 *1:2 *3:A 17.7
*END
