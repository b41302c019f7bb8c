# Divider edge jitter over its budget

The noise bench traced an fb edge back through the divider to the phase that clocked it (at N = 8, where the path is the same as at N = 16): t1, u1 and tout of the clock select, then cclkb, the fb flop (fyp, fy, fq) and the fb driver. At ss the three clock-select nets switch at only 7 to 9 V/ns, because each is driven through a 2-fin transmission gate from the level before, and they carry 1.8, 2.3 and 1.9 ps of the 3.6 ps rms that each fb edge gets. Through the loop that is 1.48 ps of the 10 kHz to 100 MHz jitter, against 0.5 ps in the jitter budget (0.78 ps at tt, 0.51 ps at ff), and with the redesigned VCO the divider is the largest source. The whole estimate still meets the 5 ps row (2.32 ps at ss).

The divider is not changed here. What would cut it is steeper edges on the selected clock: an inverter after each select level, or a wider first level and a 4-fin root, would bring each of these nets near the 0.2 to 0.6 ps of the PFD's gates. Retiming fb with a flop clocked straight from a buffered dv phase would take the select path out of the fb timing altogether.

Seen in the noise bench at ss (`signoff sim signoff/peafly.toml noise --corner ss`).
