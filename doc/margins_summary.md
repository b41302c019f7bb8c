The divider and the PFD are the blocks most sensitive to wire load, because their gates have one or two fins and their internal nodes carry only a few femtofarads, so a further 0.15 fF on each is a large share of every node. At 0.30 fF the divider miscounts at the highest VCO frequency of every corner, so the divider_count row fails at tt, ss and ff, and at ss one restart also lands outside its phase step. The PFD's reset pulse at ss grows past the 60 ps ceiling of its window and its guard past 250 ps. The longer reset also raises the static phase offset that the model finds, from 3.8 to 5.7 ps at tt. The ring and the pump hardly move. The ring's nodes carry the band capacitors and wide devices, so its highest frequency falls by only 0.3 %, and the pump's mismatch is set by its replica, not by edge timing. At the loop level the bandwidth and phase margin move by about 2 % at tt and ff, the relock changes by 8 ns or less and the jitter rises by about 4 %, all inside their rows. At ss the model bench stopped in its jitter estimate and printed no figures, but its log shows that the band search then picks band 15 instead of band 14 at N = 15, where the pump table's code gives 12.56 MHz and 57.1°, close to the 13 MHz and 55° rows. The power rises by 2 to 4 %. The loop bench at tt gives no lock at 0.30 fF, so lock_typical and lock fail there, but only through its sign check on an overshoot edge that lands at 5.5 ps instead of 4.5 ps, while the agreement and spur move little (doc/notes/loop-wire-load-sign.md).

Two runs failed in their benches rather than in the design: the vco bench's preset deck at ff and the model bench's PFD noise deck at ss (doc/notes/vco-preset-timestep.md and doc/notes/model-pfd-noise-start.md). The VCO's range and overlap at ff and the jitter at ss are therefore unmeasured at 0.30 fF. The loop bench was run at tt only, for lack of time. The duty and switching benches were not run on the present circuits, because the adder and the VCO's drawing are still being changed, and every margin here is a first pass that must be run again on the final circuits. The runs were made on commit 67e6fcd76379, before the redrawn VCO, the changed adder and the regenerated pump table that followed it.
