# Toggle state at the start of a deck

The reset no longer clears the output toggles, because clearing them cut the last pulse short as the reset was entered (note on the short pulse as rstb goes low). A deck must therefore start from a consistent state. In each TSPC toggle (`fa_toggle`) the node `y` is pulled high while the clock is low. Started from 0 V, `y` turned on the output pull-ups and set both outputs of a pair high, which held the output XOR low until B fired.

The duty and switching benches now start their adder decks with `y` precharged in all four toggles (`xfa.xpatha.xtq.y`, `xfa.xpatha.xtv.y`, `xfa.xpathb.xtq.y` and `xfa.xpathb.xtv.y`). Keepers (`fa_keeper`, 60 nm devices) hold the toggle outputs through a long reset, when the toggle clocks stop low and nothing else drives them.

The runs were made with `signoff sim` on a short development deck of the adder and its output buffer, driven by ideal 4 GHz phase sources (pulse sources through 100 Ω with 12 ps edges). The deck is not kept in the project. Steps are phase steps of 31.25 ps, and the step figures are from the schematic.
