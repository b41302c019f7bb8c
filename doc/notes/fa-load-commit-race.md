# Load taken at the commit edge wrote a half period

In the switching bench at ff, the load from FREQ 16 to 64 gave one 64-step period with the old high time of 8 steps before the new high time of 32 held. The load arrived 2.4 steps after an output rise and was sampled by the load synchroniser at the ck3 edge that ends the commit cycle. At that edge `pend` rose 20 ps after ck3 while `commit` was still falling, and the write enable pulsed for 27 ps. The pulse wrote part of the new words after path B had already been loaded from the old ones, and `ack` did not toggle. Path A ran the next period with the new FREQ and path B with the old high time.

The synchroniser now holds its value at a commit edge (a transmission-gate mux on its input, selected by `commit`), so a load that arrives in a commit cycle is taken at the next edge and written whole at the next commit. At FREQ 16 to 23 that next commit comes no later than before, because the sample at the commit edge could only ever be acted on at the following commit. A deck with the load 8 ps ahead of that edge at ff now writes in the next commit cycle with a full-cycle write enable, and the period after it is 64 steps with a high time of 32.

The same run also exposed a fault in the bench. The check of each load ended one old period after the next load arrived, which at FREQ 64 included periods of the following load. It now ends with the period in which the next load arrives.
