# VCO band capacitor fringe

Band capacitors of 6 to 48 fins at l=80n gave only a 3.1x range between band 0 and band 15 at tt, with band 15 at 5.5 GHz, because the off-state capacitance of a fin (overlap and fringe) stays on the node while the bit is high. It was seen in a sweep of bands 0 and 15 at tt. Capacitors with the same gate area at l=160n and half the fins gave 3.9x with band 15 at 7.6 GHz in the same sweep, so the band capacitors use few fins and long gates (3, 6, 12 and 24 fins at l=190n).
