# Off legs leak into vctrl

At code 1 in the ss corner (125 °C) the static currents differed by 5 % (Idn 3.09 µA against Iup 2.93 µA at vctrl = 0.29 V). With every leg off the same deck still showed 115 nA out of the DN side and 30 nA into the UP side. The steering switches of an off leg still follow UP and DN, so the off sources (gate at the rail, l = 40 nm) leak straight into vctrl, and the PMOS side has 90 off fins at 2.2 nA each.

Each leg now has a head (DN) or foot (UP) switch, driven by the leg's select, that stacks with its off source. With a head as long as the source the stack only halves the leakage, because the middle node sits 25 mV below the rail. The residual is about 3 % at code 1 and ss, and under 1.5 % at codes 8 and 31. A stronger fix would gate each leg's steering switches with its select, at the cost of logic in the UP and DN paths.

Seen in the static-current deck of the cp bench at ss, code 1.
