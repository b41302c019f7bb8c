# Duty spread shared by the VCO and the adder

With the merge and the XOR fixed, the duty bench gave means within 0.36 % at every Dmode and corner, but error_pct stayed at 1.58 % (tt), 2.24 % (ss) and 1.54 % (ff). To split the spread, the VCO of each of the eight draws was run alone with the same offsets on its devices and the adder's input load, and the spacing of its rising phases was turned into the duty error that it alone would give at each Dmode. The remainder is the adder and the output buffer.

| Part, worst \|mean\| + 3σ | tt | ss | ff |
|---|---|---|---|
| VCO phase spacing alone | 1.25 % (Dmode 7) | 1.26 % (Dmode 4) | 1.24 % (Dmode 4) |
| adder and buffer alone | 0.92 % | 1.31 % (Dmode 7) | 0.83 % |
| both, as measured | 1.58 % | 2.24 % | 1.54 % |

At tt and ff the adder's part is a nearly constant offset (+0.2 % and +0.3 % of the period, the XOR and the buffer) with a sigma of 0.15 to 0.25 %. The VCO's phases alone take about 1.25 % at every corner, which leaves too little of the 1.5 % for the rest. The row cannot be met by the adder alone while the ring's phase spacing under mismatch stays where it is, and the ring is not part of this block. The figures come from the duty bench runs of 20 December 2026 on the schematic (`signoff sim signoff/peafly.toml duty` at each corner) and a 2.5 ns run of the VCO alone for each draw.

## With the hand-written adder and the redesigned VCO

The duty bench now treats every period as its own sample and prints the spread of the VCO's phases from the same runs. At tt on the redesigned VCO it gave 1.93 % (Dmode 4, odd periods: mean +0.48 %, sigma 0.48 %), with the VCO's phases alone at 1.15 %. The adder's edge-setting devices are drawn as parallel units, and Dmode 0, whose two edges both come from ph0, has a sigma of 0.11 to 0.15 %. The rest of the spread follows the phase that path B uses, as the ring's spacing does. The mean error of +0.1 to +0.5 % is the XOR and the buffer. Run: `signoff sim signoff/peafly.toml duty --corner tt`, 1498 s of CPU.

## With the new datapath

After the toggle, XOR and enable-latch changes (notes on short output pulses, the first period at ss and the duty offset) and with each phase input drawn as two units, the duty bench at tt gave 1.56 % (Dmode 7, odd periods: mean +0.09 %, sigma 0.49 %), against 1.93 % before, with the VCO's phases alone at 1.15 %. Every mean is now within −0.05 % and +0.29 % (Dmode 4), and Dmode 0, whose edges both come from ph0, has a sigma of 0.20 to 0.24 %. Every Dmode and parity other than Dmode 7 odd comes to 1.17 % or less, so the row now turns on the one-step pulse and on the ring's spacing between adjacent phases.

At ss a run with the first period after the release counted gave 2.17 %, set by that first period (Dmode 0 even, mean +0.93 %, sigma 0.41 %), and Dmode 7 odd came to 2.04 % (mean −0.23 %, sigma 0.60 %), with the VCO's phases alone at 1.04 %. The one-step pulse is narrow against the XOR's and the buffer's edges at ss, so a small change of the two paths' skew moves its width by more than the skew. The means at ss run from −0.34 % (Dmode 7) to +0.58 % (Dmode 0, second period), the long high times coming out long as the short decks predicted (note on the duty offset).

Runs: `signoff sim signoff/peafly.toml duty --corner tt` (1772 CPU-s) and `--corner ss` (1455 CPU-s).

At ff the bench gave 1.30 % (Dmode 4, even periods: mean +0.14 %, sigma 0.39 %), against 1.76 % before, with the VCO's phases alone at 1.00 %, so the row is met there (`signoff sim signoff/peafly.toml duty --corner ff`, 2781 CPU-s).

With the first period left out again, the ss bench gave 2.04 % (Dmode 7, odd periods: mean −0.23 %, sigma 0.60 %), with the VCO's phases alone at 1.04 % (`signoff sim signoff/peafly.toml duty --corner ss`, 1672 CPU-s).
