// The net of name_map.spef with every name written out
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

*D_NET out_bus 6.75
*CONN
*I u_drive:X O *D sky130_fd_sc_hd__buf_4
*I u_sink_a:A I *D sky130_fd_sc_hd__nand2_1
*I u_sink_b:B I *D sky130_fd_sc_hd__nand2_1
*P out_port O
*CAP
1 u_drive:X 0.5
2 out_bus:1 1.25
3 out_bus:2 1.25
4 out_bus:3 1.5
5 u_sink_a:A 0.5
6 u_sink_b:B 0.75
7 out_port 1
*RES
1 u_drive:X out_bus:1 12.5
2 out_bus:1 out_bus:2 20
3 out_bus:2 u_sink_a:A 8
4 out_bus:1 out_bus:3 15
5 out_bus:3 u_sink_b:B 9.5
6 out_bus:3 out_port 30
*END
