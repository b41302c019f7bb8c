# VCO preset voltage

A first preset of 0.37 V put every band at 33 % of its span at tt and at 38 % at ss, because the mid-span voltage v_mid sat near 0.33 V at every corner. It was seen in the vco bench at tt, ss and ff with PEAFLY_VCO_POINTS=7, where v_mid came to 0.329 V, 0.338 V and 0.334 V. Every band has its v_mid within 5 mV of the others at a corner, so one vset serves all sixteen. A fixed fraction of vdd does not fit either: 0.5 vdd moves by 35 mV between ss and ff, where v_mid moves by 4 mV.

The header sets v_mid. A band is halfway across its span where the header's source-gate voltage is a little above threshold, so vdd - v_mid behaves like a PMOS drop. It is 0.369 V at tt, falls by 0.34 mV/K, grows by 0.27 V for each volt of vdd and hardly depends on the process (0.326 V at ss and 0.330 V at ff, both at 125 C and 0.665 V, from 7-point sweeps of bands 0 and 15). vset_voltage() now models vset as vdd minus that drop, which a diode-connected copy of the header can provide.

The formula has since been removed. The vco bench takes vset from a run of the pump's own preset, which tracks the same PMOS drop.
