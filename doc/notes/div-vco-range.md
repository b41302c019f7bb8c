# VCO top frequency above the divider's first target

The divider was first sized to count up to 4.4 GHz at tt, 4.6 GHz at ss and 5.0 GHz at ff. The transistor VCO at band 15 and vctrl = 0, which the div bench measures first, ran at 7.3 to 8.2 GHz at tt, 5.2 to 5.9 GHz at ss and 10.0 to 11.2 GHz at ff (the figures moved while the VCO was being designed). At 7.3 GHz the first counter gave nine wrong fb periods and the divide by 32 counted 33.

The counter was reworked (see the note on the terminal count) and now counts every ratio at the VCO's top frequency at each corner. Note that the loop locks at 2 to 4 GHz, so the top frequency only matters when the loop runs away, and then the divider must still count or the loop will not recover.
