// A branched net with a port load, its names given by *NAME_MAP indices
*SPEF "IEEE 1481-1998"
*DESIGN "branch_port"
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
*1 out_bus
*2 u_drive
*3 u_sink_a
*4 u_sink_b
*5 sky130_fd_sc_hd__nand2_1
*6 out_port

*PORTS
*6 O *C 120.0 45.5 *L 0.002

*D_NET *1 6.75
*CONN
*I *2:X O *C 10.5 20.0 *D sky130_fd_sc_hd__buf_4
*I *3:A I *C 40.0 20.0 *L 0.0024 *D *5
*I *4:B I *L 0.0024 *C 40.0 60.0 *D *5
*P *6 O *C 120.0 45.5 *L 0.002
*CAP
1 *2:X 0.5
2 *1:1 1.25
3 *1:2 1.25
4 *1:3 1.50
5 *3:A 0.5
6 *4:B 0.75
7 *6 1.0
*RES
1 *2:X *1:1 12.5
2 *1:1 *1:2 20.0
3 *1:2 *3:A 8.0
4 *1:1 *1:3 15.0
5 *1:3 *4:B 9.5
6 *1:3 *6 30.0
*END
