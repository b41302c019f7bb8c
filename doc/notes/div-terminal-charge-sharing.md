# Terminal flop stack sharing charge with tx

The first mend for the doubled wire loads moved h2 to the top of the terminal flop's NMOS stack and left the clock device (cclkb) at the bottom, so the nodes below h2 were already discharged when the late count bit arrived. The count then held at 0.30 fF, but at ff and 0.15 fF every restart of the div bench came out one VCO period early (first-edge errors of −228 to −249 ps at 4 GHz, count_errors 4).

At 4 GHz the ripple ends well inside the first half of the cycle, while cclkb is still low. When h2 rose, tx shared its charge with the three discharged nodes below it and fell below half the supply with the clock device off. The second stage of the flop is transparent while cclkb is low, so termb fell half a cycle early, the go flop took it one cycle early and the first count after a restart was N − 1.

The clock device now sits on top of the stack, next to tx, with h2 and bit 3 directly below it. While cclkb is low the stack cannot reach tx, and the late input still finds the nodes beneath it discharged. The restart errors at ff and 0.15 fF went back to −1.3 to 22.7 ps, the same as before the mend.

Seen in restart decks of the div bench at ff with tx, ty and termb probed.
