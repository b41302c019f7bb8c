# Divider terminal count missed at the slow corner

The first counter sampled its terminal count on the falling select clock and skipped the very next rising edge. At ss and 4.6 GHz it counted 9 instead of 8, because the transition from count 8 to 7 ripples through all four stages and the terminal gate then charged its output through six series PMOS, so the terminal arrived after the go flop had sampled. Splitting the terminal gate into two AOI gates and delaying the go flop clock recovered 22 ps at 4.6 GHz, but the transistor VCO later reached 7.3 to 8.2 GHz at tt and 10 to 11.2 GHz at ff, where half a cycle is not enough for the ripple counter.

The fix registers the terminal count on the rising edge (a whole cycle for the ripple) and lets the go flop skip the edge after next. The count then runs one step past the terminal, so the reset count is 13 instead of 14, and N = 16 ends on count 15 through its own term. A standalone deck at ss, 4.6 GHz and N = 8 showed the miss. The div bench at 8.2 GHz (tt), 5.9 GHz (ss) and 11.2 GHz (ff) showed the fix, and standalone decks at N = 8 and 12 still counted at 10.5 GHz (tt), 7.6 GHz (ss) and 13 GHz (ff).
