# Phase-step agreement and the transistor run's start

The first transistor runs with the 55 ps reference step gave agreement_pct = 9.6 % at tt and 23.0 % at ss, against 20 %. At ss the circuit's error came back faster than the model's from the second edge after the step on, and ended 10 ps past it.

The run was not at rest before the step. Written out, vctrl rose about 8 mV above C1 in the first 0.2 ns, where the pump, enabled from time zero, met its `uic` start. The first reference edge, which releases the divider, then gave a lone UP pulse that the guard cut after 160 to 220 ps, and that took vctrl 10 to 14 mV down again. vctrl then relaxed onto C1 with a time constant of 4 to 5 ns (R, C2 and the header's gate), and at ss it was still 0.9 mV below C1 at the first compared edge. The pre-step errors drifted by 2 ps a cycle (-10.2, -12.3 and -12.1 ps), and the loop was still answering the start when the step came.

The transistor decks now hold the pump off until 0.4 ns after the first reference edge, as the controller does when it releases the divider, and the start probe measures the jump of vctrl against C1 in the first 0.25 ns, which the later decks take off their start (vctrl lower by the jump and C1 higher by C2/C1 of it, so the filter's charge is unchanged). With the pump off at the start the jump is only -0.5 mV at ss. At ss the pre-step errors are now -10.2, -9.3 and -8.6 ps, and agreement_pct is 19.8 %. On the redesigned VCO it is 11.6 % at tt, 13.5 % at ss and 12.0 % at ff.

Note that the remaining difference is mostly the model's own. The linear model carries the pump's sampling as a delay of half a reference period in a first-order Padé form, so at the first edge after the step it moves by 1.3 ps where the circuit moves by 8 ps, and it lags the circuit by about one reference cycle throughout. Computed offline on the first ss run's edges, the same parameters without that delay gave 20.0 %, and an exact sampled-data form (the pump's charge at each compared edge, the filter's exact response between edges) gave 16.0 %.

Seen in the loop bench at tt and ss.
