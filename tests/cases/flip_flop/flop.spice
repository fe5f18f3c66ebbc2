* Made-up flip-flop for the cell list tests: ports only, never simulated.
.subckt made_up_dff Q Q_N CLK D RESET_B VDD VSS
.ends made_up_dff
