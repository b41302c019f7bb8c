# Pump replica loop start-up

With the bias and pump started from a supply ramp and vctrl held, the UP bias (vbnup) of the replica loop was still rising at 2.7 mV/ns after 100 ns, and the dump node sat 35 mV above vctrl. The replica amplifier slews the 2 pF on vbnup with about 5 µA, so the pump reaches its rest point only about 120 ns after the supply, and until then UP and DN do not match.

The loop benches now start from the node voltages that a 250 ns run of the bias and pump alone reaches. The controller must keep the pump off (PRESET) for at least 150 ns after enabling the bias. Seen in the loop bench's pump rest run at tt.
