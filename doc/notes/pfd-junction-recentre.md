# Reset pulse and guard with junction capacitance

Once every device carried its junction geometry, the UP/DN overlap grew to 53.6 to 55.2 ps at tt, 73.5 to 75.7 ps at ss and 40.6 to 41.8 ps at ff, so ss was well past the 60 ps ceiling. The guard lasted 243 ps at ss, too close to its 250 ps limit. Timing the nodes at ss with equal edges showed where the 71 ps went: 15 ps on each edge of the UP and DN outputs, which drive the 31 fins of the pump's steering gates, and 17.5 ps for ru to rise against its keeper.

The output inverters now have four fins, the pull-ups of ru and fu four, and the reset pull-downs of ra and fa three. The guard resistor is 30 kΩ. The overlap is 42.3 to 43.4 ps at tt, 57.3 to 59.0 ps at ss and 32.3 to 33.0 ps at ff, and the guard 158, 220 and 112 ps. The spread between ss and ff (a ratio of 1.8) is the gates' own, so the window leaves only 1 to 2 ps at each end.

Seen in the PFD run of the cp bench at tt, ss and ff.
