# Reset pulse and guard at doubled wire loads

With every local net at 0.30 fF the PFD's reset pulse at ss grows from 57.3 to 59.0 ps to 66.3 to 68.2 ps, past the 60 ps ceiling of the reset window, and the guard from 220 to 264 ps, past the 250 ps that a lone pulse may last. At tt the pulse grows from 42 to 50 ps and the guard from 158 to 190 ps, both inside their windows.

Every gate of the reset path and of the guard timer has one or two fins, so a 0.15 fF step on each node adds about 15 % to the reset and 20 % to the guard. The reset window had only 1 to 2 ps left at each end after the junction re-centring, so it cannot absorb any wire load beyond the estimate. The PFD has not been mended here. Wider gates in the reset path and a guard resistor sized against the doubled load would restore both margins, and the pump's narrow-pulse gain must then be measured again.

Seen in the cp bench at tt and ss with `--at wire_cap=0.3e-15` (runs cp.tt.w030 and cp.ss.w030 of doc/margins.md).
