# fb high time and the reference monitor

The model bench measures fb's high time in the divider's restart run at N = 8 at about 5 VCO cycles. The reference monitor samples its reference toggle on the falling fb edge, which the plan places half a reference period from the locked edges. With a high time of 5 VCO cycles the falling edge comes 5/N of a reference period after the compared edge, about 1.25 ns at N = 16 and 2.5 ns at N = 8. That is still far from the next reference edge, so a missing edge is seen, but the sample lies closer to the locked edge than the plan says. The high time has not been measured at N = 16, and the logic bench's model takes it from the N = 8 run.

Seen in the model bench at tt, ss and ff.
