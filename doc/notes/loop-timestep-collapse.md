# Time step collapse in the loop decks

With a correct start the ff settling run still stopped, at 33.6 ns, as the behavioural divided clock fell. The time step fell by a factor of 8 thirteen times, so Newton iteration failed even at steps far below a picosecond. The same happened in the transistor decks, in the first 0.4 ns while the ring starts and also after the compared edges had begun. A start probe stopped at 0.37 ns with 4 ps steps at tt, another at 0.29 ns with 3 ps steps at ff, and one ff transistor run stopped at 11.0 ns with 3 ps steps and at 0.29 ns with 2 ps steps. The point is fixed for a given deck and moves with the largest step.

Gmin, itl4, rshunt, vntol, trtol, a reference held 1 mV above ground, 100 fF on ref and a reference driven through two inverters did not avoid it, or only moved it. ngspice names the first node after the reference source in nearly every case, even with the reference held at a constant level, so the name says nothing about the cause. Written out at 5 ps steps, the ref node swung by ±0.1 mV from one step to the next, which is the ringing of trapezoidal integration on a node whose time constant (200 Ω and a few fF) is far below the step. Gear integration took some of the decks through but stopped an ff transistor deck at 6.3 ns with 3 ps steps, and it runs the ring 0.1 % slow.

Trapezoidal integration with xmu = 0.4 damps that ringing, and it took the decks that had stopped through (the ff settling run at 5 ps for 5 ns, the ff probes at 3 ps, the ff transistor run at 2 and 3 ps), but not the tt probe at 4 ps. In the next ff bench run with it a settling run still stopped at 15.5 ns with 5 ps steps and a probe at 2.0 ns with 3 ps steps. It also runs the ring 0.25 % fast at 3 ps, and it moved the ff settling run's error by 3 ps in the tail, which cut its locked edges from 15 to 10, so it is not used.

Most stops in the transistor decks came in the first 0.4 ns, while the ring and the divider settle from `uic`. The restart source now has a PWL corner every picosecond up to 0.45 ns, which holds ngspice to 1 ps steps there, and every deck that had stopped in that time (the ff transistor run at 2 ps, the ff probe at 3 ps, the tt probe at 4 ps) then ran through. Later stops remain possible, and the settling run's come at any time, so a run still repeats at the next smaller step (5, 4, 3 and then 2 ps for the settling run, 3, 2 and then 1.5 ps for the transistor runs) when its log shows a collapsed time step, and the stopped run's log is kept beside it. The start probes and the transistor run repeat together, so they always take the same step and the start stays in lock.

The transistor decks also started the ring off balance, with ring0 at 0 V and ring4 at vdd over an empty ring supply. ring4 went to 1.08 V in the first step and the supply to 0.64 V within 10 ps. The ring now starts from a running ring's levels (rings 0 to 3 low, rings 4 to 7 and the ring supply at 0.75 vdd, each phase buffer following its node). Seen in the loop bench at tt and ff and in copies of its decks.
