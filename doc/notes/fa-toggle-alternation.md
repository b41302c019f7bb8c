# Adder output period alternated by 10 ps

With one TSPC toggle per path and the XOR fed by the toggle output and an inverter of it, the output period alternated between 490 and 510 ps at FREQ = 16 (tt, pulse phases). The TSPC output rises through two stages after its clock but falls through one, and the XOR saw the complement one inverter later than the true signal, so alternate periods took different paths.

Each path now has two toggles on the same clock, one cleared and one set in reset, so both polarities switch together and the alternation is gone.
