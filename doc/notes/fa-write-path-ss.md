# Written select misses path B's flops at ss

With the step adder of its own for path A, the count-zero enable and the commit flop mended (notes on the late load at ss and on the stall at ss), the duty bench at ss with 0.15 fF stopped on one mismatch draw with a wrong high time after a Dmode load. On the merged adder (commit c177a74) seed 2 gave a period of 16 steps with a high time of 6.9 after the load of Dmode 5 (3 expected). The bench at ss with 0.30 fF failed at its first load on every draw it reached, with a period of 24 steps.

## Cause

A probe of seed 2 at ss with 0.15 fF saved path B's write chain from the pin adder (`ps`) through the write mux (`bs`) and the commit mux (`sbn`) to the flops of select B. `wen` rises 84 to 85 ps before the commit edge at every write, because the write decision is registered on ck7 and `wen` follows it through three inverters. The written select then has to charge `bs`, `sbn` and the flop's input through three 1-fin pass gates from a 1-fin inverter. At the failing write (commit edge at 7.235 ns) `sbn0` and `sbn1` stood at 0.48 and 0.42 V at the edge and crossed half the supply again 28 ps after it, while `ps` itself drooped from 0.62 to 0.46 V as the chain drew charge from it. The C2MOS flop of select B took the old value on one bit, so path B fired on the wrong phase.

The path is the one that limits count B at ss (note on count B at ss): the loaded value reaches path B's flops only about 50 ps before the commit edge, and the flop needs about that long to resolve its master at ss. Which draw fails depends on the draw, so every change of device count moves the failure to another seed.

## Attempt

The commit muxes into path B's next state were drawn at 2 fins and the copy of select A that feeds the commit and pin adders at 2 fins (commit 04f55ba). In the same probe of the bench's seed 1 on that commit, every written bit crossed half the supply 46 to 50 ps before the commit edge, and no bit stood near mid-rail at the edge. The bench still stopped at ss with 0.15 fF, on seed 1 after the load of Dmode 3 (a high time of 7.06 steps, 5 expected). There select B went from 6 to 5 and bit 1 fell only 50 ps before the edge, so the flop kept it and path B fired on phase 7. At ss with 0.30 fF the first load still gives a period of 24 steps. The switching bench at ss with 0.15 fF on the same commit lost the FREQ 16 to 64 load (cycles = 99, the cycle model gives 2), which the merged adder had passed, so the change was reverted and the shipped adder keeps 1-fin commit muxes.

The fix needs more time between `wen` and the commit edge than the half cycle from ck7, for example a write decision registered earlier in the commit cycle, or a flop for path B's state whose master resolves in well under 50 ps at ss. Neither was built.

## Runs

- `signoff sim signoff/peafly.toml duty --corner ss` (0.15 fF) on commit c177a74: stopped on seed 2 (Dmode 5 load); on commit 04f55ba: stopped on seed 1 (Dmode 3 load). Both from `make margins`.
- The same at `--at wire_cap=0.3e-15` on both commits: stopped at the first load, a period of 23.9 steps with a high time of 8.0.
- `signoff sim signoff/peafly.toml switching --corner ss` on commit 04f55ba: cycles = 99 at the FREQ 16 to 64 load, runts 0; on commit 800948d (the merged adder): cycles = 3 as the cycle model gives, runts 0. Both from `make margins`.
- Probes: the bench's seed 2 deck of c177a74 to 7.9 ns and its seed 1 deck of 04f55ba to 5.9 ns, at ss with 0.15 fF, with 55 of the adder's nodes saved.
