# peafly

peafly is clock-generator IP for dynamic frequency scaling on an ASAP7 SoC. An integer-N charge-pump PLL locks a four-stage pseudo-differential ring oscillator to a 250 MHz reference at N·250 MHz (N = 8 to 16, so 2 to 4 GHz), and the ring's eight phases feed a two-path flying adder that makes f_out = 8·f_VCO/FREQ (FREQ = 16 to 64, so 0.25 to 2 GHz) at the duty of the flying adder's duty table. A new FREQ or Dmode word is taken on the adder's own clock and reaches the new period within two output cycles.

Every analog block is a hand-written transistor netlist on the kit's low-threshold FinFETs (`nmos_lvt`, `pmos_lvt`) at 0.7 V. The design is pre-layout, so every figure below comes from the schematic with estimated wire loads.

```
 ref ──► pfd ──up/dn──► cp ──► lpf ──vctrl──► vco ──ph0..ph7──► fa ──► outbuf ──► clk_out
          ▲  guard       ▲ icp,en,preset       ▲ band  │dv0..dv7  ▲ freq,dmode,load,rstb
          └──── fb ◄──── div ◄─────────────────────────┘          │
                         │ ctlclk, restart                        │
 bias ──vbn,vbp──► cp    └────────► controller (not built yet) ◄──┘
```

## Results

Every figure below was made by the sign-off run (`signoff run signoff/peafly.toml`) of 20 December 2026 on the schematic, with wire loads of 0.15 fF on every local net. "tt, ss, ff" give the value at each corner. Rows marked open are listed in `signoff/pending` with their reason.

| Row | Limit | tt | ss | ff | Status | Source |
|---|---|---|---|---|---|---|
| range_low (GHz) | ≤ 2.0 | 1.373 | 1.167 | 1.544 | met | vco bench, transistors |
| range_high (GHz) | ≥ 4.0 | 7.90 | 5.62 | 10.83 | met | vco bench, transistors |
| band_overlap (%) | ≥ 10 | 42.2 | 47.7 | 28.2 | met | vco bench, transistors |
| divider_count | 0 | 0 | 0 | 0 | met | div bench, transistors |
| pump_mismatch (%) | ≤ 5 | 0.53 | 2.76 | 0.70 | met | cp bench, transistors |
| lock_typical (cycles) | ≥ 10 | 26 | | | met | loop bench: settling run from preset with behavioural VCO and divider, confirmed by the ten-cycle transistor run |
| lock (cycles) | ≥ 10 | 26 | 30 | 11 | met | loop bench, as above (see below) |
| reference_spur (dBc) | ≤ −35 | −69.5 | −66.1 | −62.6 | met | loop bench, ten-cycle transistor run, three locked cycles |
| duty_error (%) | ≤ 1.5 | 1.58 | 2.24 | 1.54 | open | duty bench, transistors, 8 mismatch draws |
| duty_samples | ≥ 8 | 8 | 8 | 8 | met | duty bench |
| switch_cycles | ≤ 2 | 3 | 3 | 3 | open | switching bench, transistors; 3 for a load in the late-load window, 2 or fewer for every other load |
| runt_pulses | 0 | 0 | 0 | 0 | met | switching bench, transistors |
| power (mW) | ≤ 12 | 0.64 | | | met | power bench, whole IP on transistors at 4 GHz VCO and 2 GHz output |
| model_agreement, bandwidth, phase margin, jitter, relock, codes held | | | | | open | the loop model is not built yet |
| logic and flow rows | | | | | open | the controller is not built yet |

Further figures from the same run, for design use:

| Figure | tt | ss | ff | Source |
|---|---|---|---|---|
| f(vset) position in every band's span (%) | 48.9 to 50.3 | 49.5 to 50.5 | 48.8 to 51.4 | vco bench |
| Kvco of the band that gives 4 GHz, at vset (GHz/V) | 4.69 | 4.48 | 4.56 | vco bench |
| vset (V) | 0.331 | 0.339 | 0.336 | cp bench, preset on |
| Pump current at code 31 (µA) | 68.7 | 73.9 | 70.1 | cp bench |
| PFD reset pulse (ps) | 41.7 to 43.2 | 56.0 to 57.6 | 32.3 to 33.5 | cp bench |
| Guard time (ps) | 146 | 200 | 104 | cp bench |
| Divider restart, worst first-edge offset (ps), against Δ = 31.2 ps | 25.4 | 24.8 | 20.3 | div bench at 4 GHz |
| Largest duty error mean over Dmode (%) | +0.24 | −0.33 | +0.36 | duty bench |

The loop bench runs at N = 12 in two runs side by side. The settling run uses the transistor PFD, pump, filter and bias with a behavioural oscillator and divider, whose cubic fit is taken from transistor runs of the VCO at the same corner around the lock voltage and vset (worst residue under 0.02 %). It starts from preset on vset with the divided edge 100 ps late, and it lasts the linear loop's settling time to 10 ps plus 40 ns, with the pump current measured at that corner. The ten-cycle transistor run starts in lock: short probes of the same deck find the control voltage at which the transistor ring runs at N × 250 MHz and the first divided edge, and the reference is placed on it. The reference then steps 25 ps later at the fourth compared edge, so the pump must answer a known error. The bench counts lock from the settling run only when the transistor run shows the right count in every divider period and, at every edge after the step with more than 5 ps of error, pump charge of the sign that reduces it. The spur is read from the transistor run's three locked cycles before the step. No random jitter or phase noise is given yet: those need the model.

The whole transistor loop at tt, from preset to lock, is recorded in `doc/lock_full.md` (`make lock-full`, 596 devices, 28 locked edges after 379 ns, 55 CPU-minutes).

The last CI run (`.ci/run` on a clean clone with an empty HOME, 20 December 2026) took 25 minutes of wall time on 8 cores and ended in SIGNOFF OPEN. The benches' own CPU times came to 169.7 minutes: duty 61.3, loop 43.0, switching 36.0, div 12.5, vco 9.1, power 6.6 and cp 1.2. That is within the budget of 200 CPU-minutes, or about 85 minutes of work for each core of a 2-core machine.

The duty row is open because the spread under mismatch is too wide. The means are within 0.36 % at every Dmode, but the VCO's phase spacing under mismatch takes about 1.25 % of the 1.5 % alone (`doc/notes/fa-duty-spread.md`). The switching row is open because a load that arrives in the last steps before an output rise at FREQ 16 to 21, with path A on a late phase, misses its commit and takes 3 cycles (`doc/notes/fa-late-load-window.md`).

## Setting up and running

The project needs `signoff`, the sign-off command installed on this machine, together with ngspice 45, the ASAP7 kit under `$PDK_ROOT` and Python 3.11. Only a run whose last line reads SIGNOFF PASS is signed off. Until the open items in `signoff/pending` are closed, a clean run ends in SIGNOFF OPEN.

On a fresh machine, two commands cover everything:

| Command | What it does |
|---|---|
| `make run` | Runs the closed loop at tt (the loop bench through `signoff sim`), prints its figures and writes `doc/plots/lock_transient_tt.png` |
| `make test` | What CI runs: the unit tests of the measurement code, then `signoff run signoff/peafly.toml` at every corner, the CPU time of each bench and the open items |

`.ci/run` installs what is missing (ngspice and the Python packages in `requirements.txt`) and calls `make test`. Further targets are `make bench-NAME CORNER=ss` for one bench at one corner, `make lock-full` for the whole-transistor lock at tt (outside CI, recorded in `doc/lock_full.md`) and `make plots`.

## Blocks

Each block is one subcircuit in `ip/`, with its ports in the order below. `ip/peafly.spice` instantiates them all, and `ip/peafly_loop.spice` holds the loop alone, with the adder's input stages as loads.

| Block | Ports | Function |
|---|---|---|
| bias | vdd vss en vbn vbp | Beta multiplier with start-up, 10 µA |
| cp | vdd vss up upb dn dnb en icp0..icp4 preset vbn vbp vctrl | Current-steering pump, 2.5 µA a code step, replica-matched, with preset to vset |
| lpf | vctrl vss | 17.5 kΩ and 5 pF in series, 0.17 pF across |
| vco | vdd vss vctrl b0..b3 ph0..ph7 dv0..dv7 | Eight-phase ring with a PMOS header on vctrl and 16 capacitor bands |
| div | vdd vss dv0..dv7 n0..n4 restart ref fb ctlclk | TSPC counter for N = 8 to 16 with phase-aligned restart, and ÷32 for ctlclk |
| pfd | vdd vss ref fb guard up upb dn dnb | Tri-state NAND PFD with reset delay and the 250 ps guard |
| fa | vdd vss rstb ph0..ph7 f0..f6 d0..d2 load ack clk | Two-path flying adder (see `doc/fa_design.md`) |
| outbuf | vdd vss in out | Inverter chain into the 20 fF root of a clock tree |

The benches are Python scripts in `benches/` that `signoff` runs as command benches at tt, ss and ff. The measurement code is in `peafly/` with its tests in `tests/`, and the linear loop calculation used to size the pump code and the settling run is in `model/`.

## Design notes

`doc/design_review.rst` holds the review of the plan and what covers each finding. `doc/notes/` keeps a short note for each design failure met on the way, with its cause and fix.
