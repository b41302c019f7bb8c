# Short output pulses lost or clipped

At Dmode 7 and FREQ = 16 the high pulse is one phase step (31 ps at 4 GHz). With a two-stage output buffer (4 and 14 fins into 20 fF) the pulse came out at 19 ps at tt and did not reach half the supply at ss, so the output showed no clock. The second stage ran at a fan-out of about 14. The buffer now has four stages (3, 8, 20 and 50 fins).

Even then the adder at ss (pulse phases) gave a 24 ps pulse, although the two paths matched within 0.1 ps up to the toggles. Every output rise of the XOR is started by a falling toggle output and every fall by a rising one, and the toggle fell through a one-fin stack, so the XOR rose slowly and a short pulse was clipped before it reached full swing. A larger XOR made it worse (5 to 8 ps short), because it slowed the toggles further.

Each toggle output now drives the XOR through its own 2-fin inverter, and the toggle's last stage is 3 fins up and 2 fins down. In a standalone run of the toggles, inverters, XOR and buffer the high-time error stays within 0.2 to 0.8 ps at tt for pulses of 31, 250 and 469 ps, and from -3.1 to +0.4 ps at ss.

## One-step pulse lost at ss in the full adder

In the switching bench at ss (nominal devices, 4 GHz), the load from Dmode 0 to Dmode 7 at FREQ 16 was taken at the right commit, and count A, count B and both selects then stepped as the cycle model gives. Yet `out` showed no rising edge for 80 steps, from the last Dmode 0 period until the next load of Dmode 0. Every one-step pulse of Dmode 7 was lost. A probe of the same deck with the adder from before the count B fix (note on count B at ss) gave the same gap, so that fix did not cause it. A second probe of that deck wrote out both paths' toggle clocks, toggle outputs and XOR inputs. Path B's toggle clock rose only 25 ps after path A's (5.885 and 5.910 ns), and path A's toggle outputs settled 15 to 30 ps after their clock, so path B sampled them while they moved. One of path B's toggles took the new state of A and the other did not, `clk` rose for 15 ps instead of 31, and the output buffer did not pass that pulse. This is the setup of path B's toggles at H = 1, which is one phase step less path A's clock-to-output delay, and at ss it is gone. A fix needs path B to end the pulse without sampling path A's toggles that same step, which is a change of the toggle structure, and it has not been tried.

Runs: switching bench at ss, and probes of its `dmode` deck to 6.2 and 6.3 ns with the adder before and after the count B fix.
