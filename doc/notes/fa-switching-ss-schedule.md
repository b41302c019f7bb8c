# Switching bench at ss stops at the FREQ 30 to 16 load

With the datapath that heals through path A, the switching bench at ss in the CI check of 21 December 2026 (commit d5249d4) ran its corrupted start and its first three loads as the cycle model gives, then stopped at the FREQ 30 to 16 load with "2 periods after the load, need 3". The next load (FREQ 16 to 17) is placed 4 steps after the A edge that starts the last period the FREQ 30 to 16 load must hold. At ss the output rises about 4.4 steps after its A edge, so that period's rising edge comes after the next load arrives, and the check, which ends at the first rise after the next load, sees one held period too few. At tt (3.4 steps) and ff the same schedule passes.

The cause is in the bench's schedule, not in the adder: the loads were placed in model steps that did not allow for the output's lag.

## Fix

The bench now measures the lag in the run that gives its clock. That run starts from the corrupted toggles with rstb high, and once the output holds FREQ 16, Dmode 0, every rise follows a ph0 edge. The largest lag of its last three rises, plus a margin of 0.5 step for the spread over the eight phases, is the lag the schedule allows for. A next load is placed on the first A edge at or after the start of the last held period whose load time also comes at least that lag after the start, so the check always sees the rise of the last held period. The tail reset is pulled low no earlier than the same lag and one step after the A edge that closes the last load's hold. A run whose own median lag behind the model's A edges exceeds the allowed lag stops with an error, because its checks could then lose a period.

Every load keeps its words, its offset from its A edge and the phase of that edge, which a unit test compares at the lags of tt and ss. At ss the FREQ 16 to 17 load and the late load move one period later than at tt. A unit test feeds the cycle model's edges, delayed by 4.4 steps, through the check, which passes for a schedule made for that lag and loses the period for one made for 3.4 steps.

## Result

`signoff sim signoff/peafly.toml switching --corner ss` on the fixed bench measured a lag of 4.59 steps in the heal run, and 4.60 and 4.59 steps in the two load runs. Every load was checked, and the bench gave cycles = 99, runts = 2, rstb_failures = 0 and ack_failures = 1 in 705 CPU-s. The FREQ 16 to 17 and the Dmode 0 to 7 loads, 4 steps after their A edges, arrive 0.5 and 0.6 step before the output rise at ss, so they take 3 cycles as the model gives for that lag. Two failures of the adder appeared that the old schedule never reached at ss:

- The late load (FREQ 17 to 16 with A on phase 6) gave a low pulse of 0.91 step, a period of 32 steps with a high time of 24, and its ack one VCO cycle later than the model (note on the late load at FREQ 17). The ack failure sets cycles to 99.
- The FREQ 64 to 16 load counted one runt, a high pulse of 4.1 steps at the first release. Every load run at every corner shows such a pulse (3.2 to 4.1 steps) as rstb is released. It fits the note on the short pulse as rstb goes low: the runs pull rstb low 0.23 ns after the VCO is kicked, the synchronised reset takes hold only once ph3 runs, and path A fires once inside the reset. No probe of it was run here. At tt and ff its rise comes before the release and lies outside every window. At ss it comes 13 ps after rstb starts to rise, and because the FREQ 64 to 16 load arrives 0.6 step before the output rise there, that load's window starts one 64-step period earlier and reaches it. Holding rstb low from the start of the load runs would keep the reset in place before the VCO's first edges. It needs a start-low option in the shared deck builder and has not been tried.

At tt the lag was 3.43 steps and at ff 2.69, and both gave cycles = 3 (the late load) and runts = 0.
