# Load sample shared a net with a sum bit

The first run of the hand-written adder (tt, nominal devices, loads of Dmode 7, Dmode 0, FREQ 64, FREQ 16 Dmode 3 and FREQ 17) gave the right high times, but every write also moved path A by two phases for good: the period after each load was 18 steps at FREQ 16 and 66 at FREQ 64, and A then sat on ph2 instead of ph0.

The output of the load synchroniser had been named `s1`, which is also the name of bit 1 of the shared adder's sum. The two outputs fought on one net, and whenever the synchroniser held a 1 the sum read select A + 2 at A's next edge. The synchroniser's net is now `ls` (with `lsb` for its complement), and the same deck gives periods of 16, 64 and 16 steps with A staying on ph0. Run: a 13 ns deck of the VCO, adder and buffer at tt, before and after the change.
