The adder's write path and the PFD are the parts most sensitive to wire load. Their gates have one or two fins, so a further 0.15 fF on each node is a large share of it, and both sit on timing paths with little slack at ss. At ss with 0.30 fF every load of the duty and switching benches writes a wrong value into path B, so the first load of each duty draw gives a period of 24 steps and the switching bench fails four of its eight loads. The written select reaches path B's flops only about 50 ps before the commit edge at ss with 0.15 fF, and later with 0.30 fF. At ss with 0.15 fF the same path already loses a written bit on one draw of the duty bench, so duty_error is unmeasured at ss at both loads (note on the written select at ss). The PFD's reset pulse at ss grows from 59 to 68 ps, past the 60 ps of its design window, and its guard from 220 to 264 ps, past 250 ps. The rows that depend on them (relock, bandwidth, phase margin and lock) still hold at ss with 0.30 fF.

The output's duty moves little at tt and ff, because the toggles and the output XOR are sized so that both output edges slow alike with wire load (note on duty against wire load). duty_error goes from 0.77 to 1.03 % at tt and from 1.30 to 0.96 % at ff, where the adder before that sizing went from 1.21 to 1.80 % at tt. The late-load window takes 3 cycles at tt and ff at both loads, as the adder's cycle model gives, and no load gives a runt there. The divider counts right at every corner at both loads, and its restart stays within a phase step (worst −15.0 ps at ss against Δ = 31.3 ps). The ring and the pump hardly move. The ring's nodes carry the band capacitors and wide devices, so its highest frequency falls by 0.3 to 0.4 %, and the pump's mismatch is set by its replica, not by edge timing. At the loop level the least bandwidth falls by 2 to 3 % (to 9.19, 9.24 and 9.54 MHz), the phase margin moves by 0.2° or less, the relock by 8 ns or less and the jitter at ss rises from 2.27 to 2.33 ps. The loop bench locks at every corner, with 16, 17 and 24 locked edges at 0.30 fF against 18, 22 and 24 at 0.15 fF. The power rises by 2 to 4 % (1.13 to 1.16 mW at tt).

The vco, div, cp and loop runs were made on commit b44a126 and the duty, switching, model and power runs on commits 800948d and 3495674. The three commits hold the same VCO, divider, pump, filter, bias and PFD, and the last two the same adder, so every run is on the circuits that the CI check runs. The vco, div, cp and loop benches do not simulate the adder.
