# Time step collapse in the charge run

The model bench's run of the PFD driving the pump into the filter stopped with "Timestep too small", a time step of 2.5e-24 s, at the first reference or fb edge after 16.4 ns. It stopped there with the errors in rising order and in alternating order, with shunt resistors on every node, with `trtol=1`, and with 200 Ω drivers on the code pins, and it stopped at 16.45 ns when the run was cut to end there. The circuit was at rest at that time (vctrl 0.329 V, bias lines steady), so it is the breakpoint fault of the loop bench again, which the loop decks avoid.

The charge deck now sets `minbreak=1e-14` and runs through its 20 ns. Seen at tt with codes 4 and 8.
