# ----------------------------------------------------------------------------
# flop.toml  made-up flip-flop for the cell list tests
# ----------------------------------------------------------------------------
# Pins follow sg13g2_dfrbp_1. The held states of D and CLK differ from any arc
# side state, so a probe that takes an arc's state shows.
[[cell]]
name          = "made_up_dff"
role          = "driver"
output        = "Q"
other_outputs = ["Q_N"]
function      = "IQ"
functions     = { Q_N = "IQN" }
ff            = { state = "IQ", inverted_state = "IQN", next_state = "D", clocked_on = "CLK", clear = "!RESET_B" }
pin_states    = { D = { CLK = 1, RESET_B = 1 }, CLK = { D = 0, RESET_B = 1 } }
arc           = [ { from = "CLK", sense = "non_unate", type = "rising_edge", data = "D", clear = "RESET_B", side = { RESET_B = 1 } },
                  { from = "RESET_B", sense = "positive_unate", type = "clear", side = { CLK = 0, D = 1 } },
                  { from = "CLK", to = "Q_N", sense = "non_unate", type = "rising_edge", data = "D", clear = "RESET_B", side = { RESET_B = 1 } },
                  { from = "RESET_B", to = "Q_N", sense = "negative_unate", type = "preset", side = { CLK = 0, D = 1 } } ]
