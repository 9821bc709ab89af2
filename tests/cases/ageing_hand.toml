# One ageing condition whose stress probabilities the hand tests of the aged flop work out.
# The clock and data probabilities differ from one half so that no two groups share a probability
# by symmetry, and 5 years keep the years in the shift.

[conditions.hand]
probabilities = { D = 0.6, CLK = 0.3, RESET_B = 0.9, SCD = 0.5, SCE = 0.5, SET_B = 0.5, GATE = 0.5, GATE_N = 0.5 }
a_mv = 50
years = 5
