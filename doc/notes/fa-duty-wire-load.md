# Duty against wire load

Path A times every rising output edge and path B every falling one, and the two edges pass the same stages with opposite polarity. A rising output starts from a falling toggle output (one stage after the clock), a rising XOR driver output and a falling XOR middle node. A falling output starts from a rising toggle output (two stages, through y), a falling XOR driver output and a rising XOR middle node, which also charges the stack node below it. When you double the wire load, a stage whose two edges see unequal drive on a wire-loaded node moves one output edge more than the other, and every Dmode's high time moves by the same amount.

On commit b44a126 the duty bench gave 1.21 % at tt with 0.15 fF and 1.80 % with 0.30 fF, and the means of every Dmode and parity moved from +0.07 to +0.23 % of the period to +0.61 to +0.78 % (`signoff sim signoff/peafly.toml duty --corner tt --at wire_cap=0.3e-15`, and the same without `--at`). At ss with 0.15 fF the bench gave 1.53 %, and at ff 1.45 % with 0.30 fF, with every mean between +0.22 and +0.55 %.

## Stage delays

The decks of seed 1 of those tt runs at both loads were run again to 4.2 ns with every stage of both paths saved, and each output edge after 1.8 ns (five rising and five falling, Dmode 0, both edges on ph0) was traced back to the merge node through the devices that switched it. Delays are in ps, at the half-supply crossings.

| Stage | Rising output, 0.15 fF | 0.30 fF | Falling output, 0.15 fF | 0.30 fF | Change of fall − rise |
|---|---|---|---|---|---|
| merge driver | 12.0 | 13.5 | 11.7 | 13.1 | 0.0 |
| toggle | 17.6 | 18.9 | 16.6 | 19.7 | +1.9 |
| XOR driver | 10.9 | 11.7 | 7.0 | 7.5 | −0.3 |
| XOR first level | 5.4 | 6.1 | 12.0 | 13.8 | +1.1 |
| XOR output | 7.3 | 8.6 | 7.3 | 8.8 | +0.2 |
| buffer stage 1 | 6.9 | 7.8 | 7.8 | 8.7 | 0.0 |
| buffer stage 2 | 7.1 | 7.5 | 6.4 | 6.9 | 0.0 |
| buffer stage 3 | 5.6 | 6.0 | 6.5 | 6.5 | −0.4 |
| buffer stage 4 | 8.2 | 8.1 | 7.4 | 7.5 | +0.3 |
| total | 81.1 | 88.2 | 82.6 | 92.7 | +2.9 |

Two stages carry the whole move. In the toggle, the rising output discharges y and the four stack nodes below it through 1-fin units (2.4 ps of the 3.2 ps it gains), while the falling output only discharges q. In the XOR's first level, the falling output raises the middle node through one 2-fin PMOS and charges the stack node under it as well, because path B's input sits at the bottom of the stack, while the rising output pulls the middle node down through the 5 and 6-fin NMOS. The merge driver, the XOR output NAND and the buffer move both edges to within 0.4 ps of each other.

## Fix

Each change was tried on the seed 1 netlists at both loads. Figures are the falling output's delay less the rising output's from the merge node to `out`, at 0.15 and 0.30 fF. Each run adds its change to the run it names.

| Run | Change | 0.15 fF | 0.30 fF | Move |
|---|---|---|---|---|
| before | | +1.59 | +4.50 | +2.91 |
| 1 | toggle y pull-down units 2 fins | −3.37 | −1.82 | +1.55 |
| 2 | 1 and XOR first-level PMOS 4 fins | −10.20 | −9.43 | +0.77 |
| 3 | 2 and toggle q pull-down units 2 fins | +0.13 | +1.69 | +1.56 |
| 4 | 2 and XOR driver PMOS 2 fins | −5.66 | −4.48 | +1.18 |
| 5 | 3 with the y pull-down units at 4 fins | −4.45 | −3.71 | +0.74 |
| 6 | 3 and merge driver PMOS 2 fins | +1.58 | +2.97 | +1.39 |
| 7 | 5, 6 and 4 together | +2.76 | +3.71 | +0.95 |
| 8 | 7 with the XOR first-level PMOS at 6 fins | +0.10 | +0.65 | +0.55 |
| 9 | 7 with two of the four XOR driver units at 2 fins | +1.16 | | |
| 10 | 7 with the XOR first-level PMOS at 5 fins | +1.22 | +1.98 | +0.76 |

The wider y pull-down and XOR pull-ups take the load out of the falling output. The two q pull-down stacks at 2 fins and the XOR drivers' 2-fin pull-ups bring the rising output earlier again by an amount that hardly depends on the load. The merge driver's 2-fin pull-up both centres the duty and lowers the move, because it sharpens the clock of every toggle input.

Run 8 is kept. Run 10 would centre tt and ff better, but on the full ss deck of seed 1 with 0.15 fF it left the mean over the Dmodes at +0.42 % against +0.06 % with run 8, because the XOR's pull-up sets more of the falling output's delay at ss. The adder now has these sizes.

| Devices | Before | Now |
|---|---|---|
| toggle, y pull-down (8 devices in 4 stacks) | 1 fin | 4 fins |
| toggle, q pull-down (4 devices in 2 stacks) | 1 fin | 2 fins |
| merge driver PMOS (2 units) | 1 fin | 2 fins |
| XOR driver PMOS (4 units on each driver output) | 1 fin | 2 fins |
| XOR first-level PMOS (4 in each unit) | 2 fins | 6 fins |

The output buffer is unchanged, so the edge rate at `out` is as before. The change adds 164 fins of device width, all in stages that switch at every output edge, and the power bench has not been run on it. No device was added or removed, so every mismatch draw falls on the same device as before and the bench runs compare directly with those of commit b44a126. The delay from the merge node to `out` fell from 81 to 73 ps at tt. After the change, the table above reads as follows.

| Stage | Rising output, 0.15 fF | 0.30 fF | Falling output, 0.15 fF | 0.30 fF | Change of fall − rise |
|---|---|---|---|---|---|
| merge driver | 11.6 | 12.4 | 11.1 | 12.0 | 0.0 |
| toggle | 12.6 | 13.4 | 13.1 | 14.1 | +0.2 |
| XOR driver | 7.3 | 7.7 | 8.0 | 8.6 | +0.3 |
| XOR first level | 6.2 | 6.9 | 7.0 | 7.5 | −0.2 |
| XOR output | 7.5 | 8.7 | 6.4 | 7.6 | 0.0 |
| buffer stage 1 | 6.8 | 7.8 | 7.3 | 8.4 | +0.1 |
| buffer stage 2 | 7.0 | 7.6 | 6.6 | 6.9 | −0.3 |
| buffer stage 3 | 5.9 | 5.9 | 6.4 | 6.6 | +0.2 |
| buffer stage 4 | 8.0 | 8.1 | 7.3 | 7.5 | +0.1 |
| total | 73.0 | 78.5 | 73.1 | 79.2 | +0.6 |

## Bench results

With these sizes the duty bench at tt with 0.30 fF gave 1.18 % (Dmode 6 odd periods: mean +0.05 %, sigma 0.38 %) against 1.80 % on commit b44a126, with 8 samples, the means of every Dmode and parity between −0.16 % and +0.11 % and the sigmas between 0.19 % and 0.38 % (`PEAFLY_JOBS=1 signoff sim signoff/peafly.toml duty --corner tt --at wire_cap=0.3e-15`, 1349 CPU-s). The VCO's phases alone gave 0.49 %. In every draw ack toggled once for each load, 2.79 to 2.87 steps after its ph7 edge.

The other corners were checked only on single draws. The full duty decks of seeds 1 and 2 at ff and at ss, all with 0.15 fF, were run again with the new sizes, and every period after the first was taken against the duty table at half the supply. Figures are the mean over Dmode 0 to 7 of each Dmode's mean error, in % of the period.

| Corner, draw | Commit b44a126 | Now | Range of the Dmodes now |
|---|---|---|---|
| ff, seed 1 | +0.26 | −0.07 | −0.38 to +0.35 |
| ff, seed 2 | +0.01 | −0.14 | −0.57 to +0.26 |
| ss, seed 1 | +0.55 | +0.06 | −0.30 to +0.88 |
| ss, seed 2 | +0.41 | −0.09 | −0.28 to +0.27 |

On those draws the change moves every high time down by 0.14 to 0.33 % at ff and by 0.48 and 0.50 % at ss with 0.15 fF, and Dmode 7 at ss by 0.44 and 0.40 %. Applied to the bench means of commit b44a126 (−0.02 to +0.15 % at ff, −0.05 to +0.59 % at ss), that puts the ff means near −0.25 % and the ss means of Dmode 0 to 6 between −0.3 % and +0.1 %. Dmode 7 at ss would come near −0.5 %, which with its sigma of 0.43 % would miss the row, and with the ff sigmas of up to 0.41 % the ff row would sit close to 1.5 %. These are estimates from one or two draws, whose Dmodes scatter by about 0.2 %. The duty bench has not been run at ss, ff or at tt with 0.15 fF on these sizes.

## On the merged adder

These sizes were merged with path A's step adder and the mended enable and commit (notes on the late load at ss and on the stall at ss), which add devices, so the draws moved. `make margins` on that adder gave duty_error 0.77 % at tt and 1.30 % at ff with 0.15 fF, and 1.03 and 0.96 % with 0.30 fF, with every mean at tt and ff between −0.32 and +0.08 % at 0.15 fF, and the power bench 1.13 mW at tt (1.12 mW before). At ss the duty bench stops at both loads on a written select that misses path B's flops (note on the written select at ss), so the ss means were not measured.
