# Divider phase samplers loaded the phases

The phase samplers first took dv0 to dv3 through a pass gate straight into a latch with a weak keeper, and the clock-select gates hung on the latch nodes. At 7.3 GHz (tt) the keeper fights and the select-line load pulled the dv lines to about 0.4 V while the samplers tracked, the latch nodes lagged the phases by about 50 ps, and the div bench stopped on a sample of (1, 1, 0, 1), which is no thermometer code.

Each sampler now has an inverter in front, a keeper that is clocked off while the pass gate is open, and two buffers that drive the select lines. The faster sampler then sampled about 12 ps after the reference edge, so the extra inverter on the reference path was removed and the input inverter was lengthened to 40 nm, which brought the restart error within delta of the reference edge at all three corners at 4 GHz. The div bench at tt and a standalone restart deck at tt, ss and ff showed both steps.
