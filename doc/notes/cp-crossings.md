# Pump and PFD at the crossings

The cp bench was run once outside CI at four crossings of the corner ranges, with the script started by hand on the same netlists. Every crossing met the mismatch limit and the 30 to 60 ps reset window.

| Crossing | Process, temperature, supply, R and C scale | mismatch_pct | icp_ua_code31 | bias_ua | pfd_reset_ps (min to max) | guard_ps | vset_v |
|---|---|---|---|---|---|---|---|
| Slow and cold | ss, -40 °C, 0.665 V, 1.0 | 0.58 | 56.0 | 8.8 | 48.2 to 50.1 | 164 | 0.271 |
| Fast and hot at low supply | ff, 125 °C, 0.665 V, 1.0 | 2.97 | 86.5 | 13.4 | 41.0 to 41.9 | 141 | 0.357 |
| Slow transistors, low R and C | ss, 125 °C, 0.665 V, 0.8 | 3.61 | 119.2 | 19.5 | 57.1 to 58.8 | 149 | 0.314 |
| Fast transistors, high R and C | ff, -40 °C, 0.735 V, 1.2 | 0.66 | 42.6 | 6.7 | 32.1 to 33.0 | 155 | 0.353 |

Note that Icp·R spreads much further here than at the three corners: against tt (10.6 µA at R × 1.0) the bias current times the scale is +46 % at the slow-transistor, low-R crossing and -25 % at the fast-transistor, high-R crossing. The loop model has to see these cases if the (band, N) table is to cover them.
