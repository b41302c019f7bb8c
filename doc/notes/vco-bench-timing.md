# VCO bench timing

The vco bench now takes vset from the pump's own preset. A first preset run of 400 ns ended with vctrl still rising by 2.8 mV in its last 40 ns (0.3189 V, then 0.3217 V), because the pump charges the filter's 5 pF from zero with a time constant of about 150 ns. The run now lasts 1 µs with a 400 ps step limit and must settle within 1 mV over its last 40 ns. It settled at 0.3309 V at tt.

The gain at 4 GHz was first read around a control voltage interpolated from the three points of the band sweep (0.15 V, vset, vdd − 0.15 V). The tuning curve is S-shaped, so the estimate sat 53 mV too high at tt and the run beside it did not reach 4 GHz. A coarse run of five points across the window now finds the 4 GHz point, and a fine run 25 mV either side of it gives the gain.

The ring takes up to 1.4 ns from the supply ramp to start at ss in band 0, and band 0 at ss runs at 1.3 GHz, so a step of 1.0 ns held less than one whole cycle after settling. Each run now starts its first step at 1.5 ns and holds each control voltage for 1.1 ns. Seen in the vco bench at ss.
