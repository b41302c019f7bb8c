# Reset pulse across corners

The first PFD gave UP/DN overlaps of 39 to 42 ps at tt, 54 to 58 ps at ss and 29 to 32 ps at ff, so ff fell below the 30 ps floor. Once the preset point moved to 0.33 V the ss overlap grew to 61 ps, past the 60 ps ceiling. The shortest overlap comes from edges 10 ps apart and the longest from equal edges. Two things widened the spread: the reset was detected by a NOR of ru and fu, whose stacked PMOS pull-up is faster when its inputs fall one after the other, and the NMOS keepers fought the reset pull-up of ru and fu.

The reset is now detected by a NAND of the UP and DN outputs (an NMOS stack), the NMOS keepers are 120 nm long, and the reset pull-downs of ra and fa have two fins. The overlap is 32 to 34 ps at ff, 42 to 43 ps at tt and 56 to 58 ps at ss, which leaves about 2 ps at each end of the window. A reset delay biased from the pump's reference current would track better, but the PFD has no bias port.

Seen in the PFD run of the cp bench at ff and ss.
