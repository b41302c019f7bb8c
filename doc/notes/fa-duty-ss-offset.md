# Long high times at ss

With the kicked start of the duty bench, the bench at ss gave 1.53 % (Dmode 0 even periods: mean +0.59 %, sigma 0.31 %). Dmode 0 odd came to 1.50 %, the means of Dmode 1 to 6 lay between +0.20 % and +0.34 %, and Dmode 7 between −0.05 % and −0.03 %. At tt every mean lay between +0.07 % and +0.23 %. Run: `signoff sim signoff/peafly.toml duty --corner ss`, 1877 CPU-s.

To find the edge that carries the offset, nominal decks of the duty cells (kicked start, release, Dmode 0, then a load of Dmode 7 and one of Dmode 4, 4.7 ns) wrote out every stage of both paths, and each stage's crossing times were turned into the high time it would give. Figures are high-time errors in ps, on the toggle clock of each path (`k`) and on the output.

| Stage | tt Dmode 0 | tt Dmode 7 | ss Dmode 0 | ss Dmode 7 | ss Dmode 4 |
|---|---|---|---|---|---|
| toggle clock | 0.0 | −0.2, 0.0 | 0.0 | −1.4, −1.1 | −1.2 |
| output | +0.6 | 0.0, +0.2 | +2.2, +2.3 | −2.8, −1.3 | +1.6 |

Two causes were found. Path A always fires on ph0 at FREQ 16, and at ss its toggle clock came 1.2 ps later than path B's on any other phase, because the count-zero enable of the ph0 gate arrives just before ph0 rises (note on the first period at ss). The VCO's phases themselves lay within 0.2 ps of their places at both corners, so Dmode 0, with both edges on ph0, was the only Dmode that did not lose those 1.2 ps. From the toggle clock to the output, the XOR's falling output (first-level PMOS, then the output NMOS stack) took 6 ps longer than its rising one at tt and 9 ps longer at ss, against 4.3 and 5.6 ps the other way in the inverters that drive it, which leaves every long high time 0.6 ps long at tt and 2.2 ps long at ss.

## Attempts

1. The four PMOS of the count-zero NOR4 widened from 2 to 4 fins. At ss path A then fired in every VCO cycle: the larger output took longer to fall through the 1-fin NMOS, and ph0 passed its gate in the cycle that must not fire. Not kept.
2. The same with 3 fins. The toggle clock error of Dmode 7 and 4 at ss fell to −0.2 to −0.6 ps, but the falling enable has the same narrower margin, so this was not kept either.
3. The NOR4's inputs reordered, with count bit 0, the last to fall as a count reaches zero, on the PMOS next to the output. Its stack above is then charged before the bit falls. At ss the toggle clock errors of Dmode 7 and 4 fell to −0.5, −0.1 and −0.1 ps, with no change of size or load, and tt and ff were unchanged to 0.01 ps. The output errors at ss became +2.1 and +2.6 ps (Dmode 0), −1.0 and +0.4 ps (Dmode 7) and +3.0 ps (Dmode 4), so every Dmode but 7 now carried the XOR's offset.
4. Attempt 3 with the XOR's output NMOS widened from 3 to 4 fins, to speed up the falling output. At ss the output errors became −0.8 ps (Dmode 0) and −5.2 and −3.7 ps (Dmode 7), far too short. Not kept.
5. Attempt 3 with the lower first-level NMOS of each XOR unit at 5 fins like the upper one (6 before). Output errors at ss: +0.9 and +1.3 ps (Dmode 0), −2.6 and −1.2 ps (Dmode 7), +1.8 ps (Dmode 4). At tt: −0.2 and −0.1 ps (Dmode 0), −0.7 and −0.6 ps (Dmode 7), +0.4 ps (Dmode 4). At ff Dmode 0 moved from +0.3 and 0.0 ps to −2.2 and −0.3 ps, Dmode 7 from −0.5 and −0.7 ps to −1.5 and −0.4 ps, and Dmode 4 from 0.0 to −0.5 ps. This is kept.

With attempt 5 the duty bench at ss gave 1.47 % (Dmode 7 odd periods: mean −0.08 %, sigma 0.46 %), against 1.53 % before. Dmode 0 came down to means of +0.29 % and +0.27 % with sigmas of 0.26 % and 0.29 % (1.06 % and 1.12 %), and the other means lie between −0.08 % and +0.29 %. The sigmas of Dmode 1 to 7 rose by 0.03 to 0.05 %, so the row is now set by the spread of the short pulse (1.47 %) and of Dmode 5 and 6 (1.45 % each), with little margin. Run: `signoff sim signoff/peafly.toml duty --corner ss`, 1963 CPU-s and 1031 s of wall time.

The duty bench at ff then gave 1.54 % (Dmode 6 even periods: mean −0.13 %, sigma 0.47 %), against 1.31 % in the last run before the kicked start, with every mean between −0.24 % and +0.02 % (`signoff sim signoff/peafly.toml duty --corner ff`, 2998 CPU-s on a loaded machine). The fifth attempt fixes ss by moving ff past the limit, so its XOR size was returned to 6 fins. The ff bench was not run with the kicked start alone, so part of that change may come from the start. The reordered NOR4 of attempt 3 is kept, because it removes a timing fault at ss and leaves tt and ff unchanged. The duty bench has not been run at ss with attempt 3 alone. From the nominal decks it should give about 1.55 %, with Dmode 1 to 6 about 0.2 % longer than in the run before and Dmode 0 unchanged, so the row stays open at ss. A change that shortens the long high times at ss alone is still needed. The XOR's offset grows from tt to ss, and every XOR size tried here moved ff or Dmode 7 as far as ss.

With the reordered NOR4 the switching bench at tt gave 3 cycles (the FREQ 17 to 16 load in the late-load window, model 3, as before), no runt and no reset or ack failure (`signoff sim signoff/peafly.toml switching --corner tt`, 804 CPU-s and 476 s of wall time).

The duty bench at ss with attempt 3 alone then gave 1.69 % (every mean of Dmode 0 to 6 between +0.38 % and +0.52 %), against 1.53 % without it, on the same mismatch draws, because the reorder changes no device line and so no offset (`signoff sim signoff/peafly.toml duty --corner ss`, run pre.duty.ss of 21 December 2026). The nominal decks did not show this, so the reorder was taken out again, and the count-zero NOR4 has its first order. The row stays open at ss at 1.53 %.
