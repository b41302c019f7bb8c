# Charge sharing in path B's cycle match

At tt, with H = 1 (FREQ 17, Dmode 7) and path A walking through the phases, path B missed its edges at phases 5, 6 and 7. At each of them the count and B's target were equal, yet the match node stayed near 0.04 V.

B's cycle match then passed the count bits through pass-gate XORs (`fa_xor`) into a NOR3. The count bits are the outputs of the C2MOS flops on ck3 (`fa_flop`), and their output stage floats while ck3 is low. When B's target switched the pass gates, the floating count nodes shared their charge with the match nodes, and the match never reached a logic level.

The match is now made in static gates (`fa_match_static`). Each bit is compared in an AOI22 wired as an XNOR, and a NAND3 and an inverter give the match (`mb` for path B, `mc` for the commit path). The count only drives gates, so a switching target can no longer draw charge from it.

The runs were made with `signoff sim` at tt on a short development deck of the adder and its output buffer, driven by ideal 4 GHz phase sources (pulse sources through 100 Ω with 12 ps edges). The deck is not kept in the project. Steps are phase steps of 31.25 ps, and the step figures are from the schematic.
