# Divider count at doubled wire loads

With every local net at 0.30 fF the divider miscounts at the highest VCO frequency of the corner. In the div bench at tt (6.24 GHz) the first fb edge after each release came one VCO period late and the next period held N + 1 cycles, once each at N = 8, 12 and 16, so count_errors was 3. At ss (4.55 GHz) it was 4: the same three misses and a restart whose first edge lay 31.6 ps early against a phase step of 31.2 ps. At ff (8.16 GHz) one period at N = 8 miscounted. At 0.15 fF every corner counts right, and the fixed delay from the clocking phase to fb grows from 65 to 80 ps at tt, from 90 to 115 ps at ss and from 49 to 58 ps at ff. At ss the highest VCO frequency is only 4.55 GHz, so the miss lies close to the 4 GHz that the loop uses at N = 16.

The terminal count is registered on the rising edge, so the ripple through the four counter stages and the terminal gates has one VCO cycle (160 ps at tt, 220 ps at ss). A period of exactly N + 1 cycles is the signature of a terminal count that arrives after the go flop has sampled, so the extra load on the counter's internal nodes most likely pushes that path past the cycle. The path was not timed node by node in these runs. The divider has not been mended here. The fix belongs to the divider: shorten the ripple path (a synchronous low-order stage or stronger terminal gates) and confirm that the div bench counts right at 0.30 fF at every corner.

Seen in the div bench at tt, ss and ff with `--at wire_cap=0.3e-15` (runs div.tt.w030, div.ss.w030 and div.ff.w030 of doc/margins.md).
