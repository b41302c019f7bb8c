# Bias start-up with the pump attached

With the bias enabled at 1 ns, its reference had reached only 1 µA at 20 ns in the idle deck. The pump puts 1 pF on vbp and 0.2 pF on vbn for decoupling, and the start-up device (one fin) and the bias branches charge them slowly. From a supply ramp of 10 ns the reference reaches 90 % of its final value in about 13 ns at ff, 22 ns at tt and 39 ns at ss, so the benches wait 70 ns or more. A faster start, if the sequencer needs one, calls for a wider start-up device or less decoupling.

Seen in the idle deck of the cp bench at tt, ss and ff.
