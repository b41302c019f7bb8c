# Correction sign with no error to judge

At ss the ten-cycle transistor run stayed within 5 ps of the reference from its fourth edge on, so fewer than three edges carried an error above the 5 ps threshold, and the bench failed by rule because the sign of the pump's correction could not be judged. A loop that starts in lock gives the pump almost nothing to answer.

The transistor run's reference now steps by 25 ps at the fourth compared edge, after three locked cycles, and the sign is judged over the edges from the step on, with the same 5 ps threshold and the same rule that fewer than three judged edges fail. The reference spur is read from the three cycles before the step.

The first step moved the reference 25 ps earlier, so fb arrived late. At ff the error came back through zero to -5.2 ps at the last edge, where the pump put -0.01 fC on the filter, and the bench failed by rule. The filter charge against the error shows that at ff the pump is balanced with fb about 6 ps early (at tt about 2 ps late, at ss about 1 ps early), so an error between -6 and -5 ps is judged although the pump rightly still answers the step. The reference now moves 25 ps later, so fb arrives early and the error decays toward that offset from below, with every judged edge beyond it. This direction fails only where the loop settles with fb more than 5 ps late. Seen in the loop bench at ss and ff.
