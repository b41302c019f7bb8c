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
| f at a first lock estimate ± 12 mV | one VCO transient over the bands that the search picks | a better lock estimate |
| f at three points 12 mV apart about each better estimate, each held until it has settled | one VCO transient over the bands that the search picks, and once more for a band whose lock voltage falls outside its points | f and Kvco about lock |
| f 6 mV either side of each final lock voltage, each held until it has settled | one VCO transient after the loop figures | the check of Kvco at lock (kvco_lock_error_pct) |
| UP and DN currents at seven vctrl levels | the pump codes of the table at the picked entries | Icp |
| net charge against fb − ref (seven errors from −60 to +60 ps), reset pulse, guard time | the PFD driving the pump into the filter, at the middle code of those in use | pulse gain, static offset |
| fixed delay from the clocking phase to fb, fb high time, dv0 to ctlclk | two restarts of the divider at 4 GHz and N = 8, each counting two more periods | divider |

The bench runs these on `PEAFLY_JOBS` workers, one ngspice run a worker, and starts each run as soon as the runs it needs have ended, so the divider, pump and charge runs go beside the VCO runs. Each VCO transient stays whole, because a point's frequency depends on the point before it. The divider run takes a step of a thirtieth of the 4 GHz period (8.3 ps), and a run that stalls in ngspice with a time step too small is run once more at 5 ps. The noise runs of the jitter estimate go the same way, beside the relock.

A point of the first three VCO transients is counted from 0.15 to 1.1 ns after its step. The frequency is then still settling: at ff it is 1 % off 0.15 ns after a band change and 0.2 % off after a 12 mV step, so points of transients with other histories differ by up to 0.3 %. The points about lock are therefore held until they have settled (1.2 ns after a band change, 0.7 ns after a 12 mV step) and counted over the next 0.6 ns, and the points of other transients within 24 mV of them are left out of the curve. Each curve is a cubic through its points with the slopes of the monotone interpolant, except at the points about lock, where it takes the slope of the parabola through each point and its two nearest neighbours of the same transient, so that Kvco at lock comes from one transient alone. It is continued in a straight line beyond the points, and it is held at the supply rails. The pump's currents fall in a straight line to zero at the rail they drive towards, beyond the measured levels. The plant file format is `peafly-plant-1`, and `model.plant.Plant.load` rejects a file with a missing band, a curve that does not fall with vctrl, a non-finite number or a missing section.

## Linear loop

The open loop is

    L(s) = Icp/(2π) · Z(s) · Kvco/(s·N) · e^(−s·Tref/2)

with Z(s) the filter's impedance. For each N from 8 to 16 the model takes the band that the controller's search picks at this corner, the pump code of the committed table at that (band, N), the lock voltage where the measured curve crosses N × 250 MHz, Kvco as the curve's slope there, and Icp as the mean of the measured UP and DN currents at that voltage times the pump's narrow-pulse gain. The narrow-pulse gain is the slope of the measured net charge against phase error within ±20 ps, over the static current at the same code. The bandwidth is the unity-gain frequency of L, and the phase margin is read there.

After the loop figures the bench measures the oscillator 6 mV either side of each N's final lock voltage, in one transient with each point held until it has settled, and compares the slope between the two points with the model's Kvco there. kvco_lock_error_pct is the largest difference over the nine ratios, as a share of the measured slope (row kvco_at_lock, at most 5 %), and kvco_lock_error_n, kvco_lock_model_ghz_per_v and kvco_lock_run_ghz_per_v give that ratio and both slopes.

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

`scripts/pump_table.py` runs the model bench's block measurements at tt, ss and ff and at the four crossings of the specification's ranges (ss at −40 °C; ff at 125 °C and 0.665 V; ss with R and C at 0.8; ff with R and C at 1.2), seven runs side by side with one ngspice run each (`signoff sim CONFIG model --corner C [--at ...]` with `PEAFLY_MODEL_PLANT_ONLY=1`, which measures the five pump legs and stops after saving the plant). CONFIG is the configuration less its rows at settings of their own (`scripts/plain_config.py`), so that each run is one case. The script picks each (band, N) code so that the bandwidth is centred in 7 to 13 MHz over the cases whose search picks that band at N. The beta multiplier's current, and with it the pump's, moves with temperature and R (the crossings record gives 1.38 to 3.91 µA a code step), and the band that the search picks moves with the oscillator's speed, so an entry is sized over the cases that share it. The code with the largest worst-case distance to either limit is kept. An entry that no case picks gets the code for the case whose pick at that N is the nearest band. The script writes `model/pump_table.csv`, `rtl/pump_table.svh` (`PUMP_TABLE_RESET[band][n − 8]`) and the seven plants as `model/plant_CASE.json` (tt, ss, ff, ss_cold, ff_hot_low, ss_passives_low, ff_passives_high). To rebuild the table from plants you already have, run `python3 scripts/pump_table.py --plants DIR`.

On the plants of 23 December 2026 the table gives, in the model, these bandwidths and phase margins:

| Case | Bandwidth over N = 8 to 16 (MHz) | Least phase margin (°) |
|---|---|---|
| tt | 9.57 to 10.86 | 61.6 |
| ss | 9.16 to 9.80 | 61.3 |
| ff | 9.75 to 10.82 | 60.3 |
| ss at −40 °C | 8.78 to 10.27 | 60.6 |
| ff at 125 °C and 0.665 V | 9.52 to 10.61 | 60.2 |
| ss with R and C at 0.8 | 10.12 to 11.19 | 60.3 |
| ff with R and C at 1.2 | 9.04 to 10.21 | 60.7 |

These come from the script's own lines, on the plants alone. The model bench's own figures below are from its own block runs, which differ from the plants' by the run-to-run spread of the measurement.

## Results

The figures below come from the model bench on the schematic, 23 December 2026, one ngspice run a bench (`PEAFLY_JOBS=1`), with the committed pump table: `signoff sim signoff/peafly.toml model --corner ff`, which also runs the two rows at the ff crossings, and the same at tt and ss on the configuration less those rows (`scripts/plain_config.py`). Every figure is from the model, with its parameters measured on transistors in the same run.

| Figure | Limit | tt | ss | ff |
|---|---|---|---|---|
| Least bandwidth (MHz) | ≥ 7 | 9.58 (N 8) | 9.19 (N 10) | 9.76 (N 10) |
| Greatest bandwidth (MHz) | ≤ 13 | 10.83 (N 13) | 9.79 (N 9) | 10.83 (N 12) |
| Least phase margin (°) | ≥ 55 | 61.6 (N 13) | 61.3 (N 9) | 60.3 (N 10) |
| Kvco at lock against one run 6 mV either side, largest difference (%) | ≤ 5 | 1.87 (N 8) | 1.45 (N 8) | 2.17 (N 8) |
| Relock after 1 µs without reference, worst of 288 cases (ns) | ≤ 200 | 56 (N 8) | 60 (N 8) | 52 (N 8) |
| Worst relock case, return offset (ps) and leakage (nA) | | 15.6, −0.021 | 39.1, −0.012 | 23.4, −0.135 |
| Cases that never relock | | 0 | 0 | 0 |
| Codes held | 1 | 1 | 1 | 1 |
| Pump off after the first missing reference edge, worst (ns) | | 6.54 | 6.54 | 6.54 |
| HOLD after the first missing reference edge, worst (ns) | | 44.1 | 44.1 | 44.3 |
| First compared edge after a restart, fb late (ps) | | 7.6 to 69.5 | 33.3 to 94.5 | −10.6 to 51.6 |
| Kvco at lock, least to greatest (GHz/V) | | 1.25 to 2.94 | 1.16 to 3.05 | 1.25 to 2.75 |
| Pump codes in use | | 10 to 12 | 7 to 9 | 13 to 18 |
| Narrow-pulse gain | | 0.929 | 0.930 | 0.944 |
| Static offset, fb late (ps) | | 3.8 | 3.1 | 3.6 |
| PFD reset pulse (ps) | | 43.1 | 58.5 | 32.6 |
| Guard time (ps) | | 155 | 216 | 110 |
| Divider delay, phase to fb (ps) | | 65.8 | 90.9 | 47.6 |
| CPU time of the whole bench, with the jitter estimate (s) | | 526 | 537 | 571 |

At ff the same run gives the rows at the two ff crossings:

| Figure | Limit | ff, R and C at 1.2 | ff, 125 °C, 0.665 V |
|---|---|---|---|
| Bandwidth over N = 8 to 16 (MHz) | 7 to 13 | 9.04 to 10.21 | 9.54 to 10.61 |
| Least phase margin (°) | ≥ 55 | 60.7 | 60.2 |

The five runs went side by side with three vco bench runs, eight ngspice runs on eight cores, so their CPU times are higher than on an idle machine. The divider run stalled at its 8.3 ps step in two of the three ff runs and was run again at 5 ps. The model's Kvco at lock and the slope of the check run agreed within 2.2 % at every N in all five runs.

The first compared edge after a restart lands late by the divider delay less up to one phase step (an eighth of a VCO period), because the restart starts the count on the last phase to rise at or before the reference edge. The guard time stays above the first error by at least 58 ps (at ff), so no first comparison is cut, and every one of the 288 cases a corner relocks.

With the deliberate leg-size fault of `tests/faults/pump_leg_size.patch` applied to a copy, earlier runs of the bench on the previous divider gave a least bandwidth of 5.57 MHz at tt (N 14, code 9) and 5.98 MHz at ff, so bandwidth_low fails as it must. The fault was not run at ss, and it was not run on the present divider.
