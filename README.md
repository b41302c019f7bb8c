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

RESULTS_TABLE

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
