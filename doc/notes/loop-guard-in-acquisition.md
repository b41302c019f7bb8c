# Guard armed during acquisition

The first settling run from preset held guard high, and the loop ran away: the phase error grew by about 230 ps a cycle and vctrl rose although fb was late. The PFD's guard ends UP or DN once it has been high alone for 104 to 200 ps (ff to ss), well inside its 250 ps limit, so with phase errors above that it cut every UP pulse short, and the DN pulse that followed the late fb edge won.

The guard is meant for LOCKED only, where it stops the pump after a missing reference edge, so the settling run and the whole-transistor lock now start with guard low, as the controller will, and only the run that starts in lock arms it. Seen in the loop bench at tt and in a PFD and pump deck with fb 200 ps late.
