# Leakage through the preset switch

With the PMOS drop reference, the leakage into vctrl with en = 0 rose from 2.5 nA to 5.6 nA at ss. While preset is low the reference is off, and its 16-fin top switch leaks more than the 8-fin bottom switch, so vset floats up to near vdd and the off preset switch sees most of the supply.

The preset switch is now two pass gates in series, and while preset is low their middle node is tied to the dump node, which the buffer holds at vctrl. The pass gate on the vctrl side then sees only a few millivolts.

Seen in the idle deck of the cp bench at ss.
