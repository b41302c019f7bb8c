# Controller layout flow

The controller `peafly_ctrl` is taken from its RTL to a routed layout by the stock OpenROAD flow (ORFS) on the asap7 platform. The flow is the one installed under `$FLOW_HOME`, and the project adds only a small design configuration, its own SDC and a report hook in `flow/`. Yosys reads the SystemVerilog through its slang front end and maps it at the slow corner. OpenROAD then places the cells, builds the clock trees, repairs setup and hold at the slow and the fast corner together, routes, and extracts the parasitics of the routed layout. The flow's final report step writes the worst slack of each corner, after detailed routing and with the SDC's derates, into a report of its own, and the bench reads its figures from there and from the router's metrics.

## Running it

You run the flow with `make flow`, which also redraws `doc/plots/controller_layout.png` from the routed GDS, or through signoff as the bench `flow`:

```
signoff sim signoff/peafly.toml flow --corner tt
```

The bench runs once, with no transistor corner, because the flow times the logic at its own Liberty corners. It works in `build/flow/orfs` (or in the bench's run folder under signoff), which it empties first, and it runs the flow's steps `synth`, `floorplan`, `place`, `cts`, `route` and `finish` one after the other with `NUM_CORES` taken from `PEAFLY_FLOW_THREADS`, or from `PEAFLY_JOBS` when that is unset (2 when both are). `make test` sets `PEAFLY_FLOW_THREADS` to the machine's core count, because signoff starts the flow bench after every other bench. It prints the CPU and wall time of each step. The bench fails when a step fails, or when a report or a figure in it is missing or does not parse.

| Figure | Source | Row |
|---|---|---|
| flow.setup_slack_slow_ns | `6_corner_slack.rpt`, scene slow, worst path group, max | slack_slow_setup, at least 0 |
| flow.hold_slack_slow_ns | the same, scene slow, min | slack_slow_hold, at least 0 |
| flow.setup_slack_fast_ns | the same, scene fast, max | slack_fast_setup, at least 0 |
| flow.hold_slack_fast_ns | the same, scene fast, min | slack_fast_hold, at least 0 |
| flow.route_violations | `5_2_route.json` (detailedroute__route__drc_errors), which must agree with the entries of `5_route_drc.rpt` | route_violations, 0 |
| flow.cells, flow.area_um2 | `6_report.json`, standard cells of the finished design | none |

Each path group's worst slack counts, so recovery and removal on the asynchronous resets, the synchronisers' maximum delays and the port paths are judged alongside the register paths.

## Settings

| Setting | Value | Reason |
|---|---|---|
| CORNER | WC | Synthesis maps at the slow corner, because the platform's default is the fast one |
| CORNERS | slow fast, with the WC and BC NLDM Liberty lists | Repair and reports see both corners in one session |
| ABC_AREA | 1 | Every path has ample room, and area mapping gives fewer cells to route |
| ABC_CLOCK_PERIOD_IN_PS | 4000 | The SDC holds four clocks, and ctlclk and ref carry most of the logic |
| CORE_UTILIZATION, PLACE_DENSITY | 30 %, 0.55 | Leaves room for the cell padding |
| CELL_PAD_IN_SITES_GLOBAL_PLACEMENT, _DETAIL_PLACEMENT | 2, 1 | Separates neighbouring cells, which cut pin access in the global routing step from 293 to 36 CPU-seconds |
| SETUP_SLACK_MARGIN, HOLD_SLACK_MARGIN | 20 ps | Repair aims past zero, so the routed slack stays positive |
| GPL_TIMING_DRIVEN, GPL_ROUTABILITY_DRIVEN | 0 | The slack is large and the routing demand low |
| MAX_ROUTING_LAYER | M5 | A run up to M7 left under 0.1 mm of wire above M5 |
| DETAILED_ROUTE_ARGS | `-verbose 1 -drc_report_iter_step 5 -no_pin_access` | The detailed router reuses the access points of the global routing step instead of finding them again |
| POST_FINAL_REPORT_TCL | `flow/corner_report.tcl` | Worst slack of each corner after routing |

## Clocks

Every clock is constrained at the highest frequency it can reach. The SDC is in ps and fF, the units of the asap7 Liberty.

| Clock | Port | Source | Period (ps) | Reason |
|---|---|---|---|---|
| ref | ref_clk | Reference | 4000 | 250 MHz |
| ctlclk | ctlclk | VCO ÷ 32 | 4000 | The top band at ff runs at 8.00 GHz (vco bench), so ctlclk reaches 250 MHz during the search |
| fb | fb | Divider | 1000 | The top band over N = 8. Every fb flop is held in reset outside LOCKED (the monitor's enable is `next == LOCKED` in the sequencer), where fb runs at 250 MHz, so 1 GHz has margin |
| pclk | pclk | SoC bus | 5000 | 200 MHz |

Each clock has 50 ps of setup and 20 ps of hold uncertainty and a 20 ps transition at its port. Cell and net delays are derated by 5 %, early and late, at both corners.

## Crossings

Every signal that crosses between clocks passes a synchroniser in the RTL (see the controller's guide, Clocks and crossings), and the SDC names the first flop of each one. A crossing into a synchroniser has a maximum delay of one period of the destination clock, with the clock latencies left out, and no hold check. The held word of a `word_sync` is bounded the same way at its capture flops, because it stays still from the toggle until the acknowledge returns. No clock group is cut as a whole, so any other path between two clocks would still be timed.

| Synchroniser | From | To | Bound (ps) |
|---|---|---|---|
| windows.msb_sync, windows.beat_sync, good_sync, restart_sync | ref | ctlclk | 4000 |
| missing_sync | fb | ctlclk | 4000 |
| reference.hold_sync, reference.armed_sync, reference.request_sync | ctlclk | ref | 4000 |
| monitor.toggle_meta | ref | fb | 1000 |
| monitor.run_sync (its reset, from the monitor's enable) | ctlclk | fb | 1000 |
| rstb_sync, status_sync.request_sync, icp_index_sync.request_sync, cfg_sync.acknowledge_sync, icp_word_sync.acknowledge_sync | ctlclk | pclk | 5000 |
| cfg_sync.request_sync, icp_word_sync.request_sync, status_sync.acknowledge_sync, icp_index_sync.acknowledge_sync | pclk | ctlclk | 4000 |
| cfg_sync.dst_word, icp_word_sync.dst_word (held words) | pclk | ctlclk | 4000 |
| status_sync.dst_word, icp_index_sync.dst_word (held words) | ctlclk | pclk | 5000 |

Two inputs are asynchronous and are cut only onto their synchronisers. rst_n asserts every reset synchroniser (ref_reset, ctl_reset, bus_reset and monitor.run_sync) at once and is released by their two flops, and ack from the adder enters ack_sync.

## Ports

| Ports | Clock | Input or output delay (ps), max and min |
|---|---|---|
| psel, penable, pwrite, paddr, pwdata | pclk | 2000 (40 %), 0 |
| prdata, pready, pslverr, freq, dmode, load | pclk | 1500 (30 %), 0 |
| enable, band, n, icp, preset, guard, rstb | ctlclk | 1000 (25 %), 0 |
| restart | ref | 1000 (25 %), 0, against the edge on which the divider samples it |
| pump_en | ctlclk, falling fb and falling ref | at most 1000 from each register, with the clock latency left out |
| rst_n, ack | none | asynchronous, see above |

Every input is driven by a BUFx4 and every output carries 2 fF. The minimum input delay of 0 makes the flow add hold buffers on the APB inputs, because the capture registers see the clock tree's latency and the bus is taken to launch at the clock port.

## Results

These figures come from `signoff sim signoff/peafly.toml flow --corner tt` with `PEAFLY_FLOW_THREADS=2` on 22 December 2026, on the present RTL, whose reference monitor stops the pump from the fb domain. signoff judged all five rows met. The cells after synthesis, the cells the flow added and the routed wire come from an earlier run on the files of commit fa3dff8 and were not read again.

| Row | Limit | Value | Worst path |
|---|---|---|---|
| slack_slow_setup | at least 0 ns | 0.413 ns | paddr to pready, the APB's combinational ready (pclk group) |
| slack_slow_hold | at least 0 ns | 0.064 ns | windows.beat_sync's first flop onto its second (ctlclk group) |
| slack_fast_setup | at least 0 ns | 0.813 ns | the monitor's warm-up counter (fb group) |
| slack_fast_hold | at least 0 ns | 0.019 ns | cfg_sync.acknowledge_sync's first flop onto its second (pclk group) |
| route_violations | 0 | 0 | |

| Figure | Value |
|---|---|
| Cells after synthesis | 5710, 1027 of them flops (720 in the pump table), 801 µm² |
| Standard cells in the routed design | 7284, 910 µm² |
| Cells the flow added | 328 tie cells, 572 endcaps and taps, 410 hold buffers, 69 port buffers |
| Routed wire and vias | 35.4 mm, 63750 vias, 0 violations after four iterations |
| CPU time | 20.5 CPU-minutes (1231 s) |
| Wall time | 11.5 minutes (692 s) on two threads, with other benches running |

The CI check of 21 December 2026 (commit 8841bce), before the reference monitor changed, ran the flow bench on eight threads, as `make test` sets it, and gave slacks of 0.470, 0.063, 0.814 and 0.017 ns with no violation, 7244 cells and 911 µm², in 32.0 CPU-minutes and 8.5 minutes of wall time.

The steps of the run of 22 December 2026 took these times.

| Step | CPU (s) | Wall (s) |
|---|---|---|
| synth | 14 | 14 |
| floorplan | 24 | 23 |
| place | 57 | 46 |
| cts | 62 | 34 |
| route | 1035 | 541 |
| finish | 38 | 34 |

In the earlier run on commit fa3dff8, whose route step took 2991 CPU-seconds, the detailed router took 2847 of them, in four iterations of 17.2, 20.0, 7.7 and 1.7 CPU-minutes that left 1391, 152, 63 and 0 violations, most of the first ones end-of-line keep-out on M2. The global routing step, its pin access included, took the other 129 s. The flow therefore still costs more than the 10 CPU-minutes planned for it (see the note on the flow's run time), and the bench keeps signoff's default time limit.

A separate OpenSTA session on an earlier routed database, with the SDC as committed and the clocks propagated, found timed paths between two different clocks only in the group of the synchronisers' maximum delays, for every ordered pair of the four clocks. That session used no parasitics and is not part of the bench, and it was not repeated on this run.

The plot `doc/plots/controller_layout.png` shows the routed metal (M1 grey, M2 blue, M3 red, M4 green, M5 orange, M6 purple) of this run, drawn by `scripts/plot_layout.py` from the flow's GDS with KLayout's Python module. M6 carries only the power grid.

## Fault

The fault `fb_period_ns` (`tests/faults/fb_period_ns.patch`) writes the fb period in ns (1) in the SDC, whose times are in ps, so fb is timed at 1 ps. It is a `[[fault]]` of `signoff/peafly.toml`, and the row slack_slow_setup must catch it. Its run is a whole flow run at tt, so it costs about as much as the clean bench.

A patched copy of commit fa3dff8 was run once with `signoff sim signoff/peafly.toml flow --corner tt` and `PEAFLY_JOBS=2` on 21 December 2026. signoff judged slack_slow_setup missed at −0.334 ns, on the monitor's warm-up counter (fb group), and slack_fast_setup missed as well at −0.177 ns. The other three rows were met, with 0.041 and 0.006 ns of hold slack and no routing violation. Timing repair reported the 15 fb endpoints that it could not repair after the floorplan and after the clock trees and went on, so the run took 63.5 CPU-minutes and 36.4 minutes of wall time, 52.8 CPU-minutes of it in the detailed router's six iterations.

## Limits

The flow's own LVS (`make lvs`) fails as installed and was not run, nor was a DRC of the GDS in KLayout beyond the router's own check, nor a gate-level simulation. The slack comes from the flow's own timer on its own extraction, at the asap7 Liberty corners (SS at 0.63 V and 100 °C, FF at 0.77 V and 25 °C), which are not the transistor corners of the analog benches.
