# Divider first period short after a restart

With the VCO at the lock point of its ratio and a 250 MHz reference that stays low for a whole half period before the release edge, the divider's first period after a restart was one VCO cycle short. Every later period counted N. The div bench did not see it, because its restart case ran N = 8 at 4 GHz with the reference low for only a few hundred picoseconds before the release edge, and its ratio runs judge only the periods between fb edges.

The div bench now restarts the divider four times at the lock point of every ratio from 8 to 16 (N × 250 MHz), with a 2 ns high and 2 ns low reference. Restart falls 170 ps after the hold edge in two of the four restarts and at the falling edge in the other two, and the four release edges are spread over one phase step. The first period is taken from the release edge to the first fb edge. A restart counts as a divider error when that edge lies more than the PFD's guard time less 40 ps from its reference edge (115 ps at tt, 176 ps at ss, 70 ps at ff), or when the first period does not round to N VCO periods.

## Before the fix

Schematic figures from the div bench on the previous divider.

| Corner | Ratios that missed | First fb edge, missed ratios | First period | First fb edge, other ratios | count_errors |
|---|---|---|---|---|---|
| tt | 12 | −276 to −245 ps | 11.17 to 11.26 | +58 to +107 ps | 4 |
| ss | 9 | −362 to −318 ps | 8.18 to 8.28 | +70 to +142 ps | 4 |
| ff | 15, and 11 late edges at other ratios | −218 to −195 ps | 14.18 to 14.27 | +37 to +91 ps | 15 (restarts only) |

The ff figures come from the same restart decks run outside signoff on the previous netlist, because that corner's bench run stalled at N = 8 before the bench repeated stalled runs. At ff, 11 restarts at N = 8 to 13 and 16 counted right but put the first fb edge 71 to 91 ps late, beyond the 70 ps limit.

## Cause

While restart is held, the arm flop keeps the phase samplers open whenever the reference is low, so the clock select follows the phases and the selected clock becomes a train of short pulses. In the reported ff run at N = 16 the go node rose about 0.9 ns into each low half of the reference although run was low. The go flop's output stage is dynamic while the clock is low, and nothing holds it there, so the short clock pulses and leakage can move it. The counter was then already counting when the release edge came, and its first count ended one VCO cycle early. The go node itself was not probed in the div bench runs here.

The earlier restart rule had a second weakness. The counter started on the first phase to rise after the reference edge, so even a correct first edge came one fixed delay plus up to one phase step after its reference edge (up to 142 ps at ss and 107 ps at tt above). At ff and N = 8 that reaches the guard time.

## Fix

The go flop's middle node (gy) is now pulled low through armb while run is low, and its precharge goes through a series PMOS gated by armb. Go is therefore held low with no clock at all, from the hold edge until run rises after the release edge, and the counter stays in its reset state. The first count then starts from that state on the first falling edge of the selected phase after run rises, like every later count.

The clock select now takes the last phase to rise before the sampling instant, which is one phase step ahead of the phase it took before. That phase has already risen at the release edge, so the first fb edge lands a fixed delay after that phase's edge plus N VCO periods, which is between one phase step less than the fixed delay and the fixed delay after the reference edge. The eight phases still load the select tree equally. The restart figures of the div bench changed meaning with it: restart_worst_ps (first fb edge less the fixed delay, at N = 16) is now negative and may exceed one phase step by the sampling lead.

## After the fix

Schematic figures from the div bench at each corner (36 restarts a corner, plus the count runs at the highest VCO frequency).

| Corner | First fb edge | Limit | First period | Fixed delay | count_errors | CPU |
|---|---|---|---|---|---|---|
| tt | +0.1 to +55.6 ps | ±115 ps | 8.00 to 16.22 | 64.4 to 66.4 ps | 0 | 326 s |
| ss | +18.6 to +78.4 ps | ±176 ps | 8.04 to 16.31 | 90.4 to 91.5 ps | 0 | 305 s |
| ff | −15.8 to +42.2 ps | ±70 ps | 7.98 to 16.16 | 46.1 to 49.4 ps | 0 | 384 s |

The bench now takes 5.1 to 6.4 CPU-minutes a corner, against 1.3 before, which adds to the CI time that is listed as open (ci-cpu-budget). The restart runs need a step of at most 8 ps, because runs at 2 to 2.75 GHz with steps of 10 to 17 ps stalled on the squaring inverters of the phase drivers. An 8 ps step still stalled once at ff (N = 16), and the bench then ran that deck again at 5 ps. The same bench on the new divider at two crossings of the specification's ranges and at the doubled wire load (`signoff sim` with `--at`, 22 December 2026) also counted every period right:

| Run | First fb edge | Limit | First period | Fixed delay | count_errors |
|---|---|---|---|---|---|
| ss, −40 °C | +6.5 to +73.4 ps | ±176 ps | 8.01 to 16.27 | 80.7 to 82.2 ps | 0 |
| ff, 125 °C, 0.665 V | −5.2 to +50.3 ps | ±70 ps | 7.99 to 16.20 | 61.3 to 62.8 ps | 0 |
| ss, 0.30 fF on every net | +40.2 to +101.9 ps | ±176 ps | 8.09 to 16.34 | 112.0 to 116.3 ps | 0 |

The limits there are those of the corner at its nominal settings, because the bench keeps one guard time a corner.
