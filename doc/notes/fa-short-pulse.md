# Short output pulses lost or clipped

At Dmode 7 and FREQ = 16 the high pulse is one phase step (31 ps at 4 GHz). With a two-stage output buffer (4 and 14 fins into 20 fF) the pulse came out at 19 ps at tt and did not reach half the supply at ss, so the output showed no clock. The second stage ran at a fan-out of about 14. The buffer now has four stages (3, 8, 20 and 50 fins).

Even then the adder at ss (pulse phases) gave a 24 ps pulse, although the two paths matched within 0.1 ps up to the toggles. Every output rise of the XOR is started by a falling toggle output and every fall by a rising one, and the toggle fell through a one-fin stack, so the XOR rose slowly and a short pulse was clipped before it reached full swing. A larger XOR made it worse (5 to 8 ps short), because it slowed the toggles further.

Each toggle output now drives the XOR through its own 2-fin inverter, and the toggle's last stage is 3 fins up and 2 fins down. In a standalone run of the toggles, inverters, XOR and buffer the high-time error stays within 0.2 to 0.8 ps at tt for pulses of 31, 250 and 469 ps, and from -3.1 to +0.4 ps at ss.

## One-step pulse lost at ss in the full adder

In the switching bench at ss (nominal devices, 4 GHz), the load from Dmode 0 to Dmode 7 at FREQ 16 was taken at the right commit, and count A, count B and both selects then stepped as the cycle model gives. Yet `out` showed no rising edge for 80 steps, from the last Dmode 0 period until the next load of Dmode 0. Every one-step pulse of Dmode 7 was lost. A probe of the same deck with the adder from before the count B fix (note on count B at ss) gave the same gap, so that fix did not cause it. A second probe of that deck wrote out both paths' toggle clocks, toggle outputs and XOR inputs. Path B's toggle clock rose only 25 ps after path A's (5.885 and 5.910 ns), and path A's toggle outputs settled 15 to 30 ps after their clock, so path B sampled them while they moved. One of path B's toggles took the new state of A and the other did not, `clk` rose for 15 ps instead of 31, and the output buffer did not pass that pulse. This is the setup of path B's toggles at H = 1, which is one phase step less path A's clock-to-output delay, and at ss it is gone. A fix needs path B to end the pulse without sampling path A's toggles that same step, which is a change of the toggle structure, and it has not been tried.

Runs: switching bench at ss, and probes of its `dmode` deck to 6.2 and 6.3 ns with the adder before and after the count B fix.

## Fix: path B toggles on its own state

Path B's toggles now take the complement of their own state, as path A's did, and path A's take the complement of path B's state at each A edge. B fires at least eight phase steps before the next A edge (FREQ − H ≥ FREQ/2), so A samples a state that has been still for at least 250 ps at 4 GHz, and nothing samples A. A lost or extra edge on either path is gone after the next A edge, and the pair that is set in reset still takes the complement of the other through its inverter, so an unequal pair is made complementary at its next edge.

A probe of the switching bench's dmode deck at ss with only this change still lost the one-step pulse. Path B no longer sampled a moving A, but `clk` peaked at 0.41 V. Each path's pair has one output that rises through two stages (29 ps after the clock at ss) and one that falls through one (18.5 ps), and the XOR's pull-up conducted from the slow rising output of A to the fast falling output of B, a window of about 15 ps for a 26 ps clock skew.

| Attempt at ss, nominal devices | Figure |
|---|---|
| XOR fed by A's toggles directly and B's inverters | pulse passed, but every high time 21 to 23 ps long at Dmode 0 |
| XOR fed by both paths' toggles directly | 20 to 24 ps long at Dmode 0 |
| toggles balanced (y pulled down by 3 units, output up by 6 and down by 2 stacks), XOR on the inverters as before | Dmode 0 within −2.0 to +4.4 ps, Dmode 7 pulse 10 ps short, because the XOR's output rose too slowly |
| same toggles, XOR as a NAND of two NANDs | Dmode 0 within 1.1 ps, but alternate periods 3 ps apart |
| second XOR unit with its inputs complemented | Dmode 0 −0.1 to −0.7 ps, Dmode 7 −3.8 to −4.6 ps |

The toggles now have four units pulling y down and eight pulling the output up against two stacks down, so the rising and falling outputs switch within 1 to 2 ps of each other at tt and ss (22.0 and 21.0 to 23.2 ps at ss). The output XOR is a NAND of two NANDs in two units, each edge passing one NMOS stack and one PMOS. The switching half of the output stack's NMOS pair sits on top in one unit and at the bottom in the other, because an edge through the bottom device also moves the stack's middle node, which cost 3 ps on every other period with both units alike. The first-level NMOS sets the short pulse: with 3 fins Dmode 7 came out 4 ps short at ss, with 4 fins 0.2 ps long but Dmode 0 3.2 ps long. The half on top of the output stack has 5 fins and the one below 6, which at ss gave +2.0 to +2.6 ps at Dmode 0 and −0.5 to −1.2 ps at Dmode 7, and at tt (VCO at 5.5 GHz) +0.4 to +1.0 ps and −1.0 to −1.9 ps.

Runs: short decks of the duty cell set from initial conditions with the words latched for Dmode 0 or 7, 2.3 ns at ss and 2.0 ns at tt, nominal devices.

In the switching bench at ss the load from Dmode 0 to Dmode 7 then settled in 3 cycles as the cycle model gives, and so did the load back to Dmode 0 (2 cycles), with no runt. The bench itself stopped before it reached those loads, because its check of the corrupted start needs five output rises before 2.6 ns and the new toggles gave four, all of them right (no wrong period). The figures above are the bench's own measures applied to the waves of that run with the check allowed four rises. The duty bench at ss then ran all eight draws, with Dmode 7 at −0.34 % (even) and −0.23 % (odd) on average.
