// Net branched_tree_1 of the sky130A tuning set, unchanged.
// branched_tree net 1 of 2: 449 um of met2 in 23 segments, 461 um of met1 in 24 segments, 139 um of met1 in 7 segments, 396 um of met1 in 20 segments
// Totals: length 1445 um, resistance 1290.179 ohm, capacitance 119.3766 fF
module branched_tree_1 (in, out_1, out_2, out_3);
  input in;
  output out_1;
  output out_2;
  output out_3;
  wire route;

  sky130_fd_sc_hd__buf_8 driver (.A(in), .X(route));
  sky130_fd_sc_hd__nand2_1 load_1 (.B(1'b1), .A(route), .Y(out_1));
  sky130_fd_sc_hd__nand2_1 load_2 (.A(1'b1), .B(route), .Y(out_2));
  sky130_fd_sc_hd__nand2_1 load_3 (.A(1'b1), .B(route), .Y(out_3));
endmodule
