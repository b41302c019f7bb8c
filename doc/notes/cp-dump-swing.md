# Time step through the dump-node swing

The static-current decks stopped with "timestep too small" a few nanoseconds after UP or DN was switched, at every corner, when the maximum step was 1 ns (also with gear integration and looser tolerances). While UP is held on, the DN legs push the whole code current into the dump node, which the buffer cannot sink, so the node rails. When DN takes over, the node swings to the other rail in about 5 ns and the large steps taken during the swing leave the solver on a point from which it cannot recover.

The bench now caps the step at 200 ps and sets trtol = 1. This is a bench setting only. In closed-loop operation the UP and DN pulses are tens of picoseconds and the 0.5 pF reservoir holds the dump node within a few millivolts of vctrl.

Seen in the static-current decks of the cp bench at tt and ff.
