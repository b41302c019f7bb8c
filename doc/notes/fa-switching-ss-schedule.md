# Switching bench at ss stops at the FREQ 30 to 16 load

With the datapath that heals through path A, the switching bench at ss in the CI check of 21 December 2026 (commit d5249d4) ran its corrupted start and its first three loads as the cycle model gives, then stopped at the FREQ 30 to 16 load with "2 periods after the load, need 3". The next load (FREQ 16 to 17) is placed 4 steps after the A edge that starts the last period the FREQ 30 to 16 load must hold. At ss the output rises about 4.4 steps after its A edge, so that period's rising edge comes after the next load arrives, and the check, which ends at the first rise after the next load, sees one held period too few. At tt (3.4 steps) and ff the same schedule passes.

The cause is in the bench's schedule, not in the adder: the loads are placed in model steps that do not allow for the output's lag. A fix is to place each next load at least the measured output lag after the A edge that starts the last held period, and to check that every arrival class of the bench is kept. It has not been made, so switch_cycles and runt_pulses have no figure at ss.
