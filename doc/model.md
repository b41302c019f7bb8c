# Loop model

The loop model takes every parameter from ngspice runs of the blocks at the corner being judged, and answers two questions about the loop at that corner: its small-signal bandwidth and phase margin at every divide ratio, and its behaviour edge by edge, through a loss of reference and the relock that follows. The model bench (`benches/model.py`, bench `model` in `signoff/peafly.toml`) measures the blocks, writes the measured plant as `plant.json` in its run folder, and runs both parts.

## Measured plant

The bench measures only what the model uses. Every figure comes from a run made in the same bench run at that corner.

| Figure | Run | Used for |
|---|---|---|
| R, C1, C2 | read from the lpf subcircuit of the corner's netlist, scaled by res_scale and cap_scale, with the wire load of each node | filter |
| vset, pump leakage | the pump's preset from a supply ramp (the cp bench's idle run) | search and hold |
| f(band, vset), all 16 bands | one VCO transient stepping the band code | band search |
| f at both window ends (0.15 V and vdd − 0.15 V) | one VCO transient over the bands that the search picks, or all 16 for the pump table | tuning curves |
| f at the lock estimate ± 12 mV | one VCO transient over the bands that the search picks | Kvco at lock |
| UP and DN currents at seven vctrl levels | the pump codes of the table at the picked entries | Icp |
| net charge against fb − ref (seven errors from −60 to +60 ps), reset pulse, guard time | the PFD driving the pump into the filter, at the middle code of those in use | pulse gain, static offset |
| fixed delay from the clocking phase to fb, fb high time, dv0 to ctlclk | two restarts of the divider at 4 GHz and N = 8, each counting two more periods | divider |

The bench runs these on `PEAFLY_JOBS` workers, one ngspice run a worker, and starts each run as soon as the runs it needs have ended, so the divider, pump and charge runs go beside the VCO runs. Each VCO transient stays whole, because a point's frequency depends on the point before it. The divider run takes a step of a thirtieth of the 4 GHz period (8.3 ps), and a run that stalls in ngspice with a time step too small is run once more at 5 ps. The noise runs of the jitter estimate go the same way, beside the relock.

Each curve is interpolated monotonically between its points and continued in a straight line beyond them, and it is held at the supply rails. The pump's currents fall in a straight line to zero at the rail they drive towards, beyond the measured levels. The plant file format is `peafly-plant-1`, and `model.plant.Plant.load` rejects a file with a missing band, a curve that does not fall with vctrl, a non-finite number or a missing section.

## Linear loop

The open loop is

    L(s) = Icp/(2π) · Z(s) · Kvco/(s·N) · e^(−s·Tref/2)

with Z(s) the filter's impedance. For each N from 8 to 16 the model takes the band that the controller's search picks at this corner, the pump code of the committed table at that (band, N), the lock voltage where the measured curve crosses N × 250 MHz, Kvco as the curve's slope there, and Icp as the mean of the measured UP and DN currents at that voltage times the pump's narrow-pulse gain. The narrow-pulse gain is the slope of the measured net charge against phase error within ±20 ps, over the static current at the same code. The bandwidth is the unity-gain frequency of L, and the phase margin is read there.

The search is modelled as the controller runs it: successive approximation from the MSB, keeping each bit while the count of ctlclk cycles over 256 reference cycles at vset is below 8·N, then the chosen band and the next one up are counted over 2048 cycles and the nearer to 64·N is kept.

## Event-driven loop

`model.events.EventLoop` advances the loop from edge to edge. Between events the pump current is constant, so the filter is updated in closed form, and the VCO phase is the integral of the measured f(band, vctrl) along that trajectory (four-point Gauss-Legendre, steps of at most 1 ns). The elements are modelled as follows:

| Element | Model |
|---|---|
| PFD | UP rises on a reference edge and DN on an fb edge; both fall one measured reset pulse after the later one. With guard asserted, a pulse that stays alone for the measured guard time ends both |
| Pump | measured UP and DN currents at the present vctrl and code while the pulses are high, plus the measured charge that level pulses miss (edge charge and static offset), added at the end of each comparison. Off when pump_en is low or preset is high. The leakage flows at all times |
| Filter | R, C1 and C2 as measured. Preset holds both capacitors at vset |
| VCO | phase in cycles of ph0, integrated on the measured curve of the present band |
| Divider | fb rises every N cycles and falls after the measured high time, ctlclk toggles every 16 cycles, each after its measured delay. restart holds fb low, and N is taken only while held. After restart falls, the next reference edge starts the count on the last of the eight phases to rise at or before it |

### Using it from a testbench

You build a loop from a plant file and the controller's outputs, then alternate between setting outputs and advancing time:

```python
from model.events import EventLoop

loop = EventLoop.from_file("model/plant_tt.json", band=9, n=12, icp_code=14,
                           preset=True, pump_en=False, restart=True)
edges = loop.advance(t_end=2e-6, ref_edges=[k * 4e-9 for k in range(1, 501)])
loop.control(preset=False, restart=False, pump_en=True)
```

| Call | What it does |
|---|---|
| `EventLoop(plant, band, n, icp_code, vctrl=None, vc1=None, phase=0, time=0, preset=False, pump_en=True, guard=False, restart=False, divider_origin=0, phase_noise=None, charge_noise=None)` | a loop at a given state. vctrl and vc1 default to vset |
| `EventLoop.from_file(path, band, n, icp_code, **state)` | the same, from a plant file |
| `EventLoop.in_lock(plant, band, n, icp_code, first_ref, **state)` | a loop at its lock voltage whose next fb edge meets `first_ref`, half a reference period from its start, with the guard asserted |
| `control(band=, n=, icp_code=, preset=, pump_en=, guard=, restart=)` | sets any of the controller's outputs at the present time |
| `advance(t_end, ref_edges)` | runs to `t_end` with the reference's rising edges, which must rise in time, lie after the present time and not beyond `t_end`. Returns `[(time, "fb" or "ctlclk", level), ...]` in time order. An empty list of edges models a lost reference |
| `time`, `vctrl`, `vc1`, `phase`, `frequency` | the present state |
| `comparisons` | (ref, fb) times of every completed comparison |
| `guard_cuts` | pulses that the guard has ended |

Edges that fall after `t_end` stay queued and are returned by the next call, so you may advance in steps as short as you need, for example to one ctlclk edge at a time.

The noise hooks are optional. `phase_noise(t0, t1)` returns the excess VCO phase in cycles between two times. The model calls it on consecutive intervals of 0.5 ns and spreads each result evenly over its interval, so a positive value makes the following edges earlier. `charge_noise(index)` returns extra charge in coulombs (positive into vctrl) for comparison number `index`, counted from zero.

## Relock

The relock run starts in lock with the band that the search picks and the table's code, the controller in LOCKED and the guard asserted, and then removes the reference for 1 µs (249 edges). The model's controller is timed as the RTL times it, with the reference edges of the return counted from 1:

| Event | When it happens in the model |
|---|---|
| Pump off | the falling fb edge at which the reference monitor finds its two previous samples of the reference toggle equal, which in lock is the second falling fb edge after the first missing reference edge |
| HOLD | the third rising ctlclk edge after the pump goes off |
| restart high | edge 3 |
| restart low | edge 6 |
| Divider start | edge 7, on the last of the eight phases to rise at or before it |
| Pump on | the falling reference edge after edge 7 |
| LOCKED | the third rising ctlclk edge after edge 8 |
| Monitor's first check | the sixth falling fb edge after LOCKED |

The monitor's samples are taken from the fb falls and reference edges of the run itself, so a slipped fb edge is caught as the RTL would catch it. The fb edges on the first two missing reference edges give lone DN pulses that reach the filter before the guard ends them. HOLD freezes the band and pump code and keeps the guard asserted, and changes nothing else that the loop sees. The divider keeps running through the gap, because its restart comes from the reference domain, and its fb edges give lone DN pulses that the guard ends with the pump off.

The reference comes back at an offset from its old grid. The bench runs 16 offsets spread evenly over one VCO phase step (k/16 × 1/(8·N·250 MHz), k = 0 to 15), the measured leakage flowing each way and every N from 8 to 16, which is 288 cases a corner. The run up to the return is shared by the 16 offsets. From Python you can run the cases with `model.analysis.relocks(plant, band, n, code, leakage, offsets)`, and `model.analysis.worst_relock(results)` gives the bench's figures over a list of them.

relock_ns runs from the first reference edge after the gap to the first edge after which every edge stays within 20 ps to the end of the run (150 reference cycles), and it is the worst over the 288 cases. A case never relocks when an edge in the last 10 is outside 20 ps, or when the monitor flags a missing edge after LOCKED, which in the RTL would start a second HOLD. The second HOLD is not modelled. A case that never relocks is printed as 10 000 ns. codes_held is 1 when, in every case, the band and pump code are unchanged at the end, the loop has relocked and vctrl is inside the control window.

The bench prints one progress line a N, with the worst of its 32 cases, and these figures besides relock_ns and codes_held:

| Figure | Meaning |
|---|---|
| relock_worst_n, relock_worst_offset_ps, relock_worst_leakage_na | the case with the worst relock, the first found on a tie |
| relock_missed | cases that never relock |
| pump_off_ns | worst time from the first missing reference edge to pump off |
| hold_ns | worst time from the first missing reference edge to HOLD |
| first_error_min_ps, first_error_max_ps | range of the first restarted fb edge against edge 8, fb late positive |

## Pump code table

`scripts/pump_table.py` runs the model bench's block measurements at tt, ss and ff (`signoff sim signoff/peafly.toml model --corner C` with `PEAFLY_MODEL_PLANT_ONLY=1`, which measures the five pump legs and stops after saving the plant) and picks each (band, N) code so that the bandwidth is centred in 7 to 13 MHz over the corners whose search picks that band at N. The code with the largest worst-case distance to either limit is kept. An entry that no corner picks gets the code for the corner whose pick at that N is the nearest band. The script writes `model/pump_table.csv`, `rtl/pump_table.svh` (`PUMP_TABLE_RESET[band][n − 8]`) and the three plants as `model/plant_tt.json`, `model/plant_ss.json` and `model/plant_ff.json`. To rebuild the table from plants you already have, run `python3 scripts/pump_table.py --plants DIR`.

## Results

The figures below come from the model bench on the schematic, 22 December 2026, one corner a run with two workers (`PEAFLY_JOBS=2 signoff sim signoff/peafly.toml model --corner C`), with the committed pump table. Every figure is from the model, with its parameters measured on transistors in the same run.

| Figure | Limit | tt | ss | ff |
|---|---|---|---|---|
| Least bandwidth (MHz) | ≥ 7 | 9.51 (N 14) | 9.46 (N 15) | 9.71 (N 11) |
| Greatest bandwidth (MHz) | ≤ 13 | 10.36 (N 12) | 10.50 (N 8) | 10.39 (N 12) |
| Least phase margin (°) | ≥ 55 | 62.0 (N 12) | 60.3 (N 8) | 60.3 (N 11) |
| Relock after 1 µs without reference, worst of 288 cases (ns) | ≤ 200 | 56 (N 8) | 60 (N 13) | 52 (N 8) |
| Worst relock case, return offset (ps) and leakage (nA) | | 46.9, −0.021 | 0.0, −0.012 | 50.8, +0.135 |
| Cases that never relock | | 0 | 0 | 0 |
| Codes held | 1 | 1 | 1 | 1 |
| Pump off after the first missing reference edge, worst (ns) | | 6.54 | 6.55 | 6.53 |
| HOLD after the first missing reference edge, worst (ns) | | 44.1 | 44.1 | 44.3 |
| First compared edge after a restart, fb late (ps) | | 8.7 to 69.4 | 32.5 to 94.6 | −10.9 to 51.3 |
| Kvco at lock, least to greatest (GHz/V) | | 1.30 to 2.99 | 1.20 to 3.11 | 1.27 to 2.99 |
| Pump codes in use | | 9 to 11 | 7 to 10 | 9 to 16 |
| Narrow-pulse gain | | 0.929 | 0.931 | 0.945 |
| Static offset, fb late (ps) | | 3.8 | 4.2 | 2.5 |
| PFD reset pulse (ps) | | 43.1 | 58.5 | 32.6 |
| Guard time (ps) | | 155 | 216 | 110 |
| Divider delay, phase to fb (ps) | | 65.8 | 90.9 | 47.6 |
| CPU time of the whole bench, with the jitter estimate (s) | | 365 | 353 | 390 |

The divider run stalled at its 8.3 ps step at ff and was run again at 5 ps. At tt and ss it ran at 8.3 ps. Because the jitter estimate runs beside the block runs and the relock, these runs do not give the CPU time of the block runs and the model alone, so the budget of 360 CPU-s for that part was not checked.

The first compared edge after a restart lands late by the divider delay less up to one phase step (an eighth of a VCO period), because the restart starts the count on the last phase to rise at or before the reference edge. In these runs the greatest first error lies 3.7 to 3.8 ps beyond the divider delay at each corner. The guard time stays above the first error by at least 58 ps (at ff), so no first comparison is cut, and every one of the 288 cases a corner relocks.

The committed plants were measured on the divider before its restart change and are not regenerated, because the pump table does not depend on the divider. Their divider delay (64.8, 90.6 and 49.4 ps at tt, ss and ff) differs from these runs by under 2 ps. Run from Python on the same day over the same 288 cases a corner, they give the same relock_ns, no case that fails to relock, codes held at every corner, and first compared edges within 3 ps of the table.

With the deliberate leg-size fault of `tests/faults/pump_leg_size.patch` applied to a copy, earlier runs of the bench on the previous divider gave a least bandwidth of 5.57 MHz at tt (N 14, code 9) and 5.98 MHz at ff, so bandwidth_low fails as it must. The fault was not run at ss, and it was not run on the present divider.
