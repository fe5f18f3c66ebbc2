// Test input of the Ceff hand check: a pi whose resistor is 1 milliohm, so
// Ceff must equal C1 + C2. Written for the test, not generated.
*SPEF "IEEE 1481-1998"
*DESIGN "short_pi"
*DATE "not recorded"
*VENDOR "loadmodel-bench"
*PROGRAM "loadmodel test case"
*VERSION "1"
*DESIGN_FLOW "PIN_CAP NONE"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 PS
*C_UNIT 1 FF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

*D_NET route 120
*CONN
*I driver:X O *D sg13g2_buf_16
*I load_1:A I *D sg13g2_inv_1
*CAP
1 driver:X 20
2 load_1:A 100
*RES
1 driver:X load_1:A 0.001
*END
