# Pump and PFD at the crossings

The cp bench was run once outside CI at four crossings of the corner ranges (`signoff sim signoff/peafly.toml cp` with the `--corner` and `--at` settings below), after the PFD was re-centred for junction capacitance. Every crossing met the mismatch limit, the 30 to 60 ps reset window and the 250 ps guard, and the bias started at each.

| Crossing | Settings | mismatch_pct | icp_ua_code31 | bias_ua | pfd_reset_ps (min to max) | guard_ps | vset_v | CPU (s) |
|---|---|---|---|---|---|---|---|---|
| Slow and cold | `--corner ss --at temp=-40` | 0.54 | 44.2 | 7.44 | 50.1 to 51.9 | 208 | 0.278 | 44.6 |
| Fast and hot at low supply | `--corner ff --at temp=125 --at vdd=0.665` | 2.30 | 112.7 | 17.64 | 41.1 to 42.2 | 130 | 0.344 | 36.6 |
| Slow transistors, low R and C | `--corner ss --at res_scale=0.8 --at cap_scale=0.8` | 3.59 | 119.2 | 19.46 | 57.5 to 59.6 | 174 | 0.314 | 43.0 |
| Fast transistors, high R and C | `--corner ff --at res_scale=1.2 --at cap_scale=1.2` | 0.68 | 42.6 | 6.67 | 32.3 to 32.8 | 157 | 0.353 | 43.0 |

The reset pulse keeps only 0.4 ps of margin at the slow crossing with low R and C, and 2.3 ps at the fast one with high R and C.

Note that the pump current spreads much further here than at the three corners. Against tt (10.6 µA of bias and 68.7 µA at code 31) the bias is 7.4 µA at ss and -40 °C and 17.6 µA at ff, 125 °C and 0.665 V, so Icp·R moves from -30 % to +66 % of tt (-25 % and +46 % at the two crossings of R and C against the transistors). The pump code must absorb this, so the model's (band, N) table has to see these cases if the bandwidth row is to hold at the crossings.
