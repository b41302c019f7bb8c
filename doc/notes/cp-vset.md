# Preset voltage

The first preset reference was a resistor divider, which gave vset = 0.397 V at tt, 0.373 V at ss and 0.418 V at ff. The VCO's mid-span voltage is 0.329 V, 0.338 V and 0.334 V at those corners and behaves like vdd minus a PMOS drop, so no fixed fraction of vdd can follow it (the divider moved 45 mV between ss and ff).

vset is now made by a PMOS drop multiplier: a six-fin PMOS whose source-gate voltage is set by Rtop and scaled by (1 + Rbot/Rtop), loaded by 20 kΩ and enabled only while preset is high. Operating points of the reference alone gave 0.331 V, 0.339 V and 0.336 V, within 2 mV of the targets. The ratio Rbot/Rtop trims it (about 4 mV per 0.01 of ratio).

Seen in the idle deck of the cp bench at tt, ss and ff.
