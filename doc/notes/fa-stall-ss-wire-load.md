# Adder stalls at ss with doubled wire loads

The duty bench at ss with every wire load doubled (`signoff sim signoff/peafly.toml duty --corner ss --at wire_cap=0.3e-15`, commit b44a126) stopped on its first draw. The output rose at 0.020, 1.011 and 2.234 ns and never again, and ack followed none of the seven loads. At 0.15 fF the same draw gives 16-step periods from 1.957 ns on.

## Cause

Two paths that start at the ck3 edge miss their edges at 0.30 fF. Both begin at the count flops.

The first is the enable latch of phase 0 (node `l` of `fa_phase_gate`, in both paths). Its node must fall below half the supply before ph0 rises and closes the latch. The enable is the count-zero NOR4 (`u0`), and its four series PMOS had count bit 0 on top, so the whole stack charged only after the bit fell. The figures below are from the first A edge after the release of seed 1. The window is the time from ck3 to the fall of the inverted phase (`x0`).

| Seed 1 at ss | 0.15 fF | 0.30 fF |
|---|---|---|
| u0 crosses half supply, after ck3 | 71 ps | 89 ps |
| x0 falls and closes the latch, after ck3 | 120 ps | 114 ps |
| l when x0 falls | 0.17 V | 0.59 V |
| l crosses half supply before x0 falls | 14.9 ps (12 % of the window) | missed |

At 0.30 fF path A's latch took the enable one VCO cycle late, and ph0 passed in the cycle after the count-zero one. Path B's count is zero for one cycle only, so its latch never took the enable (l at 0.63 V when x0 fell) and path B never fired again. With path B still, path A's toggles sample the same state at every edge, so the output stopped. With the enable 25 ps ahead of x0 the latch was about 20 ps short, because the latch needs about 45 ps from the enable's half-supply crossing to its own at 0.30 fF.

The second is the commit flop. Count A zero came from the decrement's NOR2 on the buffered copies of the count and a second NOR2, 165 ps after ck3, and `cmd` (the next count A decoded as 1) rose only 36 ps before the ck3 edge that ends the cycle. The master of the commit flop stood at 0.40 V at that edge and crossed half the supply 1 to 5 ps after it. At 0.15 fF `cmd` rose 81 ps ahead and the master crossed half supply 51 ps before the edge (21 % of the 249 ps cycle). Commit never rose after the release, so no load was written.

## Fix

- The enable of phases 0 to 3 comes from its own NOR4 (`fa_nor4_enable`) with 3-fin PMOS and 2-fin NMOS, and count bit 0 drives the PMOS next to the output. As a count reaches zero, bit 0 is the last input to fall, so the stack above it is already charged. The wider NMOS let the enable fall sooner in the cycle after, where ph0 must not pass. The enable of phases 4 to 7 has half a cycle through the hold latches and keeps the 2-fin `fa_nor4`.
- Count A zero is decoded by a NAND3 of the flops' complements, with bit 0 next to the output, and an inverter. The adder now has two more transistors, so every mismatch draw after this gate moves.
- The commit flop has a 2-fin slave (`fa_flop_set_drive`). With the first two changes alone, the write decision `wd` rose only 16 ps before ck7 at 0.30 fF, because commit rose 72 ps after ck3, and the write flop missed it. With the 2-fin slave commit rises 55 ps after ck3 and `wd` 32 ps before ck7.

## Attempts

Each attempt is a probe of seed 1 at ss with 0.30 fF on the draws of commit b44a126, with no offset on the added transistors. The phase 0 figures are the lead of `l` over `x0` at the first edge after the release for path A and path B, then the same lead for the rising `l` in the cycle after, where ph0 must not pass.

| Attempt | Phase 0 lead, A and B | Lead in the cycle after, A and B | Commit flop master before ck3 |
|---|---|---|---|
| b44a126 | missed, missed | not comparable | missed (0.40 V at the edge) |
| 1. NOR4 reordered, bit 0 next to the output | 16.4 ps, 11.3 ps | 6.2 ps, not comparable | missed (0.37 V) |
| 2. as 1, count A zero from a NOR3 of the count flops' outputs | 13.0 ps, 11.5 ps | 6.2 ps, 4.0 ps | 73 ps |
| 3. as 1, count A zero from a NAND3 of the complements | 16.4 ps, 11.5 ps | 6.2 ps, 3.7 ps | 84 ps |
| 4. as 3, NOR4 of phases 0 to 3 with 3-fin PMOS and 2-fin NMOS | 19.9 ps, 15.4 ps | 12.3 ps, 9.5 ps | 81 ps |

Without a commit, count B wraps from 0 to 7 instead of being loaded, so the cycle after the B edge is not the normal one in the first two rows. Attempt 2 loads count bit 0 with three more fins, which delayed the enable by 3.5 ps, so the NAND3 on the complements was kept. Attempt 4 is the fix. Its first bench run at 0.30 fF showed the late write decision. A 2-fin slave in the commit flop moved `wd` from 16 to 32 ps ahead of ck7, and 4-fin and 6-fin commit drivers on top of it added only 2.5 ps, so they were not kept.

## Timing with the fix

The figures below are from probes of the bench's own decks with the fix, 0 to 2.6 ns, and each gives the worst of seeds 1 to 8. The phase 0 window (ck3 to the fall of `x0`) is 121 to 128 ps at 0.15 fF and 115 to 123 ps at 0.30 fF, and the commit window is one VCO cycle (249 ps). The figures before the fix are from seed 1 of commit b44a126.

| Lead at ss | 0.15 fF before | 0.15 fF after | 0.30 fF before | 0.30 fF after |
|---|---|---|---|---|
| `l` below half supply before `x0` falls, first edge after the release | 10.5 ps (9 %) | 42.5 ps (35 %) | missed | 19.0 ps (16 %) |
| the same, later edges | 16.9 ps | 45.4 ps | missed | 26.4 ps (23 %) |
| `l` back above half supply before `x0` falls, cycle after | 16.4 ps | 28.7 ps | missed | 2.6 ps |
| highest gate voltage in that cycle | 0.11 V | 0.10 V | | 0.19 V |
| commit flop master below half supply before ck3 | 51 ps (21 %) | 110 ps (44 %) | missed | 78 ps (31 %) |

The enable now rises 47 to 56 ps after ck3 at 0.30 fF, against 89 ps before.

## Runs

- `signoff sim signoff/peafly.toml duty --corner ss --at wire_cap=0.15e-15` with the fix gave 1.59 % (Dmode 1 odd: mean +0.53 %, sigma 0.36 %) with 8 samples, every ack 3.1 to 3.3 steps after its ph7 edge, 1286 CPU-s. The means of Dmode 0 to 6 are +0.47 to +0.59 % and those of Dmode 7 +0.22 and +0.23 %, against 1.53 % and means of −0.03 to +0.59 % on commit b44a126. Path A's ph0 edge is no longer late at ss, so every long high time now carries the output XOR's offset, as the reordered NOR4 did before (note on long high times at ss). The draws differ from those of commit b44a126, because the NAND3 adds two transistors.
- The same bench at ss with 0.30 fF was stopped twice after its first draw, first with the first two changes and then with all three. In the first run's first draw no load was written, which a probe traced to the late write decision, and the second showed the fault below. A third run with all three changes went through all eight draws and failed on the first load (`period 24.17 and high 8.30 steps at 2.967e-09 s, expected 16 and 8`). The output ran in every draw, and two periods of about 24 steps followed the first load in seeds 1, 2, 3, 4 and 7, where seeds 5, 6 and 8 kept 16-step periods throughout.
- The duty bench was not run at tt or ff with the fix, and the switching bench was not run.

## Open at ss with 0.30 fF

The output no longer stops, and every load is written, but the first load of seed 1 gives a wrong period. The write enable rises 75 ps before the commit edge, and count B and select B still take path A's old sum at that edge (count B 1 and select B 0, where Dmode 1 needs 0 and 7). Count B bit 0 rose 65 ps after ck3, so path B's phase 0 enable fell only 28 ps before ph0 and path B passed ph0 in a cycle where it must not fire. The loaded value reaches count B through the write enable and two muxes, and at 0.15 fF it already arrives only about 55 ps before the commit edge (note on count B at ss). The duty bench at ss with 0.30 fF therefore still fails.

In the cycle after a phase 0 edge, the enable latch is back above half supply only 2.6 to 13.8 ps before ph0 at 0.30 fF, and the gate reaches 0.19 V, so that margin is thin. The enable falls 62 to 69 ps after ck3 there, because count bit 0 rises through the flop's 1-fin slave in about 35 ps.

## On the merged adder

The fix was merged with path A's step adder and the sized toggles and XOR. `make margins` on that adder gave the duty bench at tt and ff and the switching bench at tt, ss and ff at both loads without a stall. At ss the duty bench still stops at both loads, on the written select (note on the written select at ss).
