# Divider restart at the slow corner and -40 C

At ss, -40 C and 0.665 V the div bench counted 10 errors. Nine were the bench's own: the counter started one VCO period after the reference edge at the top frequency (5.78 GHz), so the last fb edge of each ratio came 246 ps after the last reference edge, after the judging window had closed at 150 ps. Every counted period was right. The window now stays open until the next clear edge, which is what stops the counter.

The tenth was a real restart miss. With the release edge 8 ps after phase 6 rose, the slow sampler still saw phase 6 low and selected it. Run then reached the go flop 13 ps after the first selected clock edge, so the counter started one period late and the first fb edge came 243 ps after the reference edge, against a delta of 31 ps. The arm flop's output pass gate and inverter now have two fins and the run inverter is at l=20n, which brings run to the go flop earlier. The worst restart error over the four release phases is then 17 ps at ss and -40 C, 20 ps at tt, 13 ps at ss, 23 ps at ff and 19 ps at ff, 125 C and 0.665 V, all within delta.

Seen in the div bench at ss and -40 C, and in restart decks at each corner with the go flop's nodes probed.
