# Initial-condition start had no operating point

The switching bench starts its runs from initial conditions, so that the toggles can start corrupted and the adder can run before any reset. The first such run held one ring node low and its complement high with `.ic`, with the supply up from the start. ngspice found no operating point: gmin stepping and source stepping failed, and the transient operating point stopped with "timestep too small" at the VCO's band capacitors. A ring has no static solution with one node held.

The runs now skip the operating point (`uic`), so every node without an initial condition starts at 0 V. The ring then starts on the first cycle and runs at its settled period from the second (245 ps, then 250.5 ps at tt), and the adder's state nodes keep the values they were given. Run: the origin deck of the switching bench at tt, with and without `uic`.
