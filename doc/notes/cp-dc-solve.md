# DC solve at ff, -40 °C

At ff and -40 °C the DC solve failed for some static-current decks (code 8), for the idle deck and for the PFD deck, after gmin and source stepping. Off devices at -40 °C leave stack nodes and the amplifiers' internal nodes with almost no conductance, and the PFD's keeper latches and guard loop give the solver more than one answer. Whenever ngspice falls back to gmin stepping it also warns of a singular matrix on the devices' thermal nodes, which the run check treats as a failure even when the solve then succeeds.

The bench works around it without touching the circuits:
- the static decks put 10 GΩ from every node to ground (rshunt), which moves the currents by well under 0.1 nA;
- the idle deck ramps the supply from zero over 10 ns, so its DC solve is trivial, and reads its figures at 100 ns (a shunt there moved the leakage by up to 0.5 nA);
- the PFD deck is seeded with the DC solutions of the pump and of the PFD alone, holds ru and fu high through the solve and starts with guard low;
- every deck allows 500 Newton steps (itl1 = 500).

The static decks cannot start from a supply ramp as well, because the replica loop then needs about 0.5 µs to charge its 2 pF.

Seen in the cp bench at ff.
