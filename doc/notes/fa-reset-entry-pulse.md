# Short pulse as rstb goes low

In the switching bench at ss the freq64 run counted one runt at its FREQ 64 to 16 load. The pulse was not near that load. It was a high pulse of 4.12 steps at 0.99 ns, inside the run's first reset (rstb low from 0.24 to 0.99 ns). A probe of the same deck showed the synchronised reset rising at 0.751 ns, just after the ck3 edge at 0.709 ns, so the cycle that edge started still had count A at zero and path A fired at 0.875 ns. At the next ck3 edge count B was loaded with its reset value, so B never ended the pulse, and the reset device on the toggle output pulled it down once A's toggle clock fell, 4.12 steps after the rise. A reset that lands in the cycle before an A edge therefore cuts one high pulse short. The toggle change does not alter this, because A's toggle output rises at its edge whichever state it takes.

The bench's window for a load starts one old period before the output rise that precedes the load, which for the FREQ 64 to 16 load reaches back to 0.97 ns, into that reset. Counting only pulses after the release would leave the reset's own pulse to the release checks. The window and the reset belong to the controller and its bench, and neither was changed here.

Runs: switching bench at ss, and a probe of its freq64 deck to 1.6 ns.
