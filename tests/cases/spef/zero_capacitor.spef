// A routed net as a routed flow writes it, with capacitors of 0 fF at its pin nodes; a project test case
*SPEF "IEEE 1481-1998"
*DESIGN "zero_capacitor"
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

*D_NET n42 4.75
*CONN
*I u_drv:X O *D sky130_fd_sc_hd__buf_8
*I u_inv_a:A I *D sky130_fd_sc_hd__inv_1
*I u_inv_b:A I *D sky130_fd_sc_hd__inv_1
*I u_nand:B I *D sky130_fd_sc_hd__nand2_1
*CAP
1 u_drv:X 0
2 n42:1 1.25
3 n42:2 1.25
4 u_inv_a:A 0
5 n42:3 1.5
6 u_inv_b:A 0.000
7 n42:4 0.75
8 u_nand:B 0
*RES
1 u_drv:X n42:1 12.5
2 n42:1 n42:2 20
3 n42:2 u_inv_a:A 8
4 n42:1 n42:3 15
5 n42:3 u_inv_b:A 9.5
6 n42:3 n42:4 30
7 n42:4 u_nand:B 6
*END
