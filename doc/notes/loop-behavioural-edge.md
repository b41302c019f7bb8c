# Edge of the behavioural divided clock

With a correct start the ff settling run held only 9 locked edges at its end, against the 10 that the lock row needs. Its error fell from 92 ps through zero to -29.6 ps and came back only to -12.8 ps by the end at 150 ns, while the linear loop undershoots to -20.5 ps.

The behavioural divided clock rose in 24 ps (10 to 90 %), where the transistor divider's output rises in 3.7 ps at ff and 7.2 ps at ss. The slow edge reached the PFD's switching point late, so DN began 27.7 ps after fb crossed vdd/2 while UP began 23.3 ps after ref did, and the loop settled with fb about 5 ps earlier than with a sharp edge. The model's edge parameter is now 300, which gives 6 ps, and the same ff run holds 15 locked edges with an undershoot of -24 ps. Part of the remaining difference from the linear loop is the pump's own offset, since the transistor loop at ff also settles with fb about 6 ps early. Seen in the loop bench at ff and in copies of its settling deck with both edges.
