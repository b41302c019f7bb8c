# Settling run at ff

At ff the settling run stopped at 23.1 ns with "Timestep too small ... trouble with node ref". A PULSE reference with the same edges, the default relative tolerance and a deck without `minbreak` stopped at the same instant, so the reference source was not the cause.

The run had already gone wrong by then. The behavioural divided clock began high, and at ff the PFD took the first picoseconds as an fb edge, so DN was asserted before anything ran. With the guard low it stayed on, the pump drove DN from its release at 2 ns until the first reference edge at 3 ns, and vctrl rose by 70 mV. The PFD was then one cycle out of step with fb, drove DN for most of the next cycle, and vctrl reached 0.49 V, where the fitted oscillator sits at the low end of its band (2.7 GHz, a divided period of 4.44 ns).

The settling run now starts with fb low and the bias and pump at rest in preset on vset. The preset ends and the pump is enabled at 1.0 ns, the first reference edge comes at 1.5 ns, before half a reference period, and fb follows it 100 ps late, so no DN pulse runs before the first compared edge. The time step still collapses at some points in these decks, which the note on time step collapse describes. Seen in the loop bench at ff and in copies of its settling deck with DN and UP written out.
