# Frequency offset of the wrong sign in the linear loop

The loop bench sizes its settling run with the linear loop's settling time from a 100 ps late divided edge and the preset's frequency offset. At ff the settling run from vset held only 9 locked edges at its end, against 10 needed. The linear loop's error trajectory peaked at the same 361 ps as the run, but three reference cycles earlier.

The cause was the sign of the offset in `phase_step_error`. The bench passes the oscillator's relative offset, positive when fast, and the model slid the divided edges later for a positive offset, where a fast oscillator makes them early. The step and the offset therefore added in the model where they oppose each other in the circuit (ff, 2.2 % fast), and opposed where they add (tt, 4.7 % slow). The model now slides the edges earlier for a fast oscillator, and a test checks both signs.

With the sign corrected, the model follows the settling run at ff to the peak (−360 ps at the tenth edge in both), and follows the whole-transistor lock at tt to within 1 % of its 676 ps peak. Its tail at ff still decays about 25 % faster than the settling run's.
