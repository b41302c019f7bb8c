# Controller

`peafly_ctrl` starts the loop, searches the band, watches lock and the reference, and holds the register block. It is synthesisable SystemVerilog in `rtl/`, one module a file, with no latches and no initial values. It runs on four clocks: the reference, the divided feedback fb, ctlclk (the VCO divided by 32) and the bus clock pclk. Every signal that passes between them goes through a named synchroniser, so the flow's constraints can find each crossing by its instance name.

At reset the controller holds preset high, so the VCO runs at vset and ctlclk exists before anything else has happened. The bias, the pump and the adder stay off until you set CTRL.enable.

## Ports

| Port | Direction | Clock | Function |
|---|---|---|---|
| rst_n | in | none | Asynchronous reset, low active. Each clock has its own reset synchroniser |
| ref_clk | in | | 250 MHz reference (`ref` is a keyword in SystemVerilog) |
| fb | in | | Divider output, used on its falling edge |
| ctlclk | in | | VCO ÷ 32 from the divider, 39 to 256 MHz at vset over the bands and corners |
| pclk, psel, penable, pwrite, paddr[11:0], pwdata[31:0] | in | pclk | APB requester side |
| prdata[31:0], pready, pslverr | out | pclk | APB completer side |
| enable | out | ctlclk | Bias enable |
| band[3:0] | out | ctlclk | VCO band, 15 is the fastest |
| n[4:0] | out | ctlclk | Divide ratio, 8 to 16, changed only while restart is high |
| icp[4:0] | out | ctlclk | Pump code, from the table entry of (band, N) |
| preset | out | ctlclk | Ties vctrl to vset |
| pump_en | out | ctlclk, fb (falling edge), ref (falling edge) | Pump enable: the sequencer's enable while the reference monitor sees no missing edge, or the resume enable of the reference domain |
| guard | out | ctlclk | PFD guard, armed in LOCKED and in a hold entered from LOCKED |
| restart | out | ref | Holds the divider, released on a reference edge |
| rstb | out | ctlclk | Adder reset, low active |
| freq[6:0], dmode[2:0] | out | pclk | Adder words, stable from a load toggle until ack follows |
| load | out | pclk | Toggle that asks the adder to take freq and dmode |
| ack | in | adder | Follows load once the adder has taken the words |

The parameter WINDOW_BITS (default 8) sets the short window to 2^WINDOW_BITS reference cycles. Every count target scales with it. Only a testbench should change it.

## Clocks and crossings

| Clock | Logic on it |
|---|---|
| ref | Window counter, good-edge count, restart and the resume of the pump (`ref_domain`) |
| fb, falling edge | Reference monitor (`ref_monitor`) |
| ctlclk | Window count and watchdog (`window_counter`), long windows (`lock_detect`), sequencer |
| pclk | Registers, pump table and the adder handshake (`apb_regs`) |

| Instance | Kind | From | To | Carries |
|---|---|---|---|---|
| windows.msb_sync | bit_sync | ref | ctlclk | Window counter MSB, one rise each short window |
| windows.beat_sync | bit_sync | ref | ctlclk | Counter bit 4, for the reference watchdog |
| good_sync, restart_sync | bit_sync | ref | ctlclk | Good edges seen in a hold, and restart |
| missing_sync | bit_sync | fb | ctlclk | Missing reference edge |
| reference.hold_sync, armed_sync, request_sync | bit_sync | ctlclk | ref | Hold, resume allowed, restart request |
| monitor.run_sync | reset_sync | ctlclk | fb | Monitor enable, cleared at once |
| monitor.toggle_meta, toggle_seen | two flops in ref_monitor | ref | fb | Reference toggle, sampled on the falling fb edge |
| cfg_sync | word_sync | pclk | ctlclk | CTRL.enable and CTRL.N |
| status_sync | word_sync | ctlclk | pclk | STATUS |
| icp_index_sync, icp_word_sync | word_sync | ctlclk, pclk | pclk, ctlclk | Pump table look-up and its answer |
| rstb_sync, ack_sync | bit_sync | ctlclk, adder | pclk | Adder reset and acknowledge |
| ref_reset, ctl_reset, bus_reset | reset_sync | rst_n | each clock | Reset release |

A `word_sync` is a toggle handshake: only its toggle passes two flops, and the word it carries is held still until the acknowledge returns. The held word must reach its capture flops within one period of the destination clock, which a maximum delay of that period covers. The first flop of every `bit_sync` and `reset_sync` needs no timing from the other clock. The resume enable of the pump (`reference.pump_resume`) is clocked on the falling reference edge, so its inputs have half a reference period.

## Normal operation

The sequencer runs on ctlclk and moves through the states below. Each output is registered from the next state, so no decode glitch reaches the analog blocks.

| State | Code | enable | preset | pump_en | restart | guard | rstb | Leaves when |
|---|---|---|---|---|---|---|---|---|
| RESET | 0 | 0 | 1 | 0 | 1 | 0 | 0 | CTRL.enable is set |
| PRESET | 1 | 1 | 1 | 0 | 1 | 0 | 0 | One whole short window at band 8 has passed after N was taken |
| SEARCH | 2 | 1 | 1 | 0 | 1 | 0 | 0 | Four short windows, one a band bit |
| CHOOSE | 3 | 1 | 1 | 0 | 1 | 0 | 0 | The chosen band and the next one up have each been counted over a long window |
| SETTLE | 4 | 1 | 1, then 0 | 0, then 1 | 1, then 0 | 0 | 0 | Four long windows in a row within ±1 count (LOCKED), or eight without that (FAIL) |
| LOCKED | 5 | 1 | 0 | 1 | 0 | 1 | 1 | A long window off by 3 counts or more (PRESET), or a missing reference edge (HOLD) |
| HOLD | 6 | 1 | held | 0 | see below | from LOCKED | held | Six good reference edges |
| FAIL | 7 | 1 | 1 | 0 | 1 | 0 | 0 | A change of CTRL.N, or CTRL.enable cleared |

The window counter in the reference domain is WINDOW_BITS wide, and its MSB rises once every short window (256 reference cycles). It crosses into ctlclk through two flops, and the ctlclk cycles between two of its rises are the window's count: 8·N at lock. Eight short windows make a long window of 2048 reference cycles, whose count is 64·N at lock. The quantisation is ±1 count in either.

The search is a successive approximation from the MSB. Band 8 is set in PRESET. In each SEARCH window the bit under test is kept if the count is below 8·N, and the next bit down is set for the following window, so any band from 0 to 15 can result. CHOOSE then counts that band and the next one up over a long window each, still at vset, and keeps the one whose count is nearer to 64·N (the lower one on a tie). Band 15 is kept without a second window. There is no count test after the search, so an end band that reaches the target only away from vset still gets its chance in SETTLE.

SETTLE asks the register block for the table entry of (band, N), loads it onto icp, drops preset and the restart request, and turns the pump on once restart has been seen low. The long windows are counted from the next window edge after the pump is on. Lock is declared after four consecutive long windows within ±1 count of 64·N (0.1 to 0.2 %). After eight long windows without that, cal_fail is raised and the controller goes to FAIL, where the pump is off and vctrl is tied to vset.

In LOCKED the adder is released, the guard is armed and the reference monitor runs. The long windows go on, and one that is off by 3 counts or more is a loss of lock, which returns to PRESET.

## Reference loss and hold

In LOCKED the reference monitor toggles a flop on every reference edge and shifts it into two flops on every falling fb edge, half a reference period from the locked edges. Two equal samples mean a missing edge, so the monitor flags it on the second falling fb edge after the first missing reference edge. The flag turns the pump off at once in the fb domain, after the PFD's guard has ended the lone DN pulses of the two fb edges in between, and HOLD follows on the third ctlclk edge after the flag. The monitor's enable is cleared at once when LOCKED is left, and it ignores its first three samples after it starts.

Outside LOCKED, a watchdog on ctlclk declares the reference lost when no window edge arrives within twice the last window's count. A gap shorter than a window only stretches that window, so the watchdog also watches bit 4 of the reference counter, which changes every 64 ns, and declares the reference lost after 32 ctlclk cycles without a change. That is 125 to 830 ns at vset over the bands and corners.

HOLD freezes band, icp and n and turns the pump off. While the reference is present, the reference domain counts good edges, and the sequencer leaves HOLD on the sixth. What happens next depends on where HOLD was entered:

- From LOCKED, the codes are resumed. The reference domain raises restart as soon as it sees the hold, releases it on the fourth good edge, and turns the pump on at the falling edge after the next one, which starts the divider. The guard has ended that edge's lone UP pulse by then, and the first restarted fb edge is compared half a period later. The sequencer's own pump enable follows a few ctlclk cycles later and takes over. rstb stays high throughout, and the long windows restart from the next window edge.
- From any other state, the controller returns to PRESET and searches again.

If you model the relock, count the reference edges of the return from 1. The divider runs on through the gap with the pump off. Edges 1 and 2 synchronise the hold, restart rises on edge 3 and falls on edge 6, edge 7 starts the divider, the pump comes on at the falling edge after edge 7, and edge 8 meets the first restarted fb edge.

## Change of N

A CTRL write with a new N returns the controller to PRESET from any state but RESET. The divider takes a new N only while it is held: n changes after restart has been high long enough to be seen back in ctlclk, and PRESET waits for that before it counts its window. A loss of lock with the reference present also returns to PRESET. Both hold the adder in reset until the next LOCKED.

## Registers

The block is an APB completer on pclk. Addresses are byte addresses, and every register is 32 bits wide.

| Address | Name | Bits | Field | Reset | Access |
|---|---|---|---|---|---|
| 0x000 | CTRL | 0 | enable | 0 | RW |
| | | 12:8 | N, 8 to 16 | 16 | RW |
| 0x004 | STATUS | 0 | lock | 0 | RO |
| | | 1 | cal_fail | 0 | RO |
| | | 2 | ref_lost (in HOLD) | 0 | RO |
| | | 11:8 | band | 0 | RO |
| | | 18:16 | state code | 0 | RO |
| 0x008 | FA | 6:0 | FREQ, 16 to 64 | 16 | RW |
| | | 10:8 | Dmode | 0 | RW |
| 0x400 + 0x40·band + 4·(N − 8) | ICP | 4:0 | Pump code of (band, N), 1 to 31 | `PUMP_TABLE_RESET` | RW |

STATUS reaches pclk through a handshake, so it lags the sequencer by a few cycles of each clock.

The following accesses complete with PSLVERR and change nothing:

- a CTRL write with N outside 8 to 16, a FA write with FREQ outside 16 to 64, or an ICP write of code 0;
- a write to STATUS;
- any access to an unused address, including ICP addresses with N − 8 above 8.

The ICP reset values come from `rtl/pump_table.svh`, which `scripts/pump_table.py` generates from the model at the three corners and the four crossings of the specification's ranges. The table's flops have no reset pins. They load these values on every pclk edge while the bus reset is held, and the reset synchroniser holds that reset for two pclk edges after rst_n rises, so the table is loaded even when pclk is stopped during reset. The table has one read port. An APB read of an ICP word takes it in the read's setup cycle, and a look-up of the sequencer that meets such a read waits one pclk cycle. A new entry is used at the next SETTLE.

## Adder handshake

A FA write updates freq and dmode and toggles load, and pready stays low until ack, synchronised into pclk, equals load again. While rstb is low, or for 15 pclk cycles after it has been seen high, the write completes at once and load is not toggled, because an adder in reset acknowledges a load without taking the words. After every adder reset the register block toggles load once more with the words it holds, so the adder, which leaves reset at FREQ 16 and Dmode 0 with ack equal to load, always ends up with the register's words.

## Verification

You run the logic bench with `make logic`, or through signoff as the bench `logic` (one run, with no corners). It first runs the reset test in Icarus, which counts the output bits that are X or Z in reset without clocks, in reset with clocks and after the release. It then runs each cocotb case in its own Icarus process. The cases close the controller's loops around the model's event-driven loop (`model/events.py`) on the measured plant of a corner (`model/plant_tt.json` and the others), and play an adder that acknowledges loads as the adder's design describes. The controller's outputs reach the loop at the next reference edge. A case counts as run when it reaches its end, and as failed when any check fails or it does not finish.

Icarus takes no array parameters, so the bench writes `PUMP_TABLE_RESET` again as one vector in its run folder and compiles the RTL with `PEAFLY_FLAT_TABLE` defined. Yosys and Verilator read the header as it is.

The bench uses the model's loop as it is. Only the case plants are scaled in frequency (`peafly/logic_plant.py`), so that a case's target lands where the case needs it against the bands.

Every case uses the real window of 256 reference cycles. The checks that apply to every case are that no output is ever unknown, that n never changes while the divider runs, that the pump is never on while preset is, and, where the case records it, that rstb stays low from PRESET until LOCKED.

| Case | Plant | What it checks |
|---|---|---|
| lock_n8, lock_n12, lock_n16 | tt | Lock at each end and the middle of the ratio range: the searched and chosen bands, the pump code from the table, the loop within 20 ps and at N·250 MHz |
| end_band_bottom | ff, scaled so band 0 is 2 % above 2 GHz at vset | Search ends on band 0 and SETTLE locks it at N = 8 |
| end_band_top | ss, scaled so band 15 is 3 % below 4 GHz at vset | Search ends on band 15 and SETTLE locks it at N = 16 |
| band_choice_upper, band_choice_lower | tt, scaled so 3 GHz lies 80 % and 20 % of the way from band 7 to band 8 | CHOOSE keeps the nearer band, in both orders |
| calibration_fail | tt, scaled so band 15 tops out 2.5 % below 4 GHz | cal_fail after no fewer than eight long windows, pump off, no lock, adder in reset |
| slipping_loop | tt, scaled so band 15 tops out 0.5 % below 3 GHz | A loop slipping one reference cycle in 200 is never declared locked |
| ratio_change | tt | N from 12 to 9 in LOCKED: PRESET, a new search and lock at N = 9 |
| ref_loss_locked | tt | 1 µs without reference in LOCKED: HOLD, pump off, ref_lost, codes and rstb held, back to LOCKED without a search, relock within 200 ns |
| ref_loss_search | tt | 1 µs without reference in SEARCH: HOLD, then PRESET and a new search from band 8 |
| ref_loss_returns_ss_n8, ref_loss_returns_ff_n8 | ss, ff | Sixteen losses of 1 µs in LOCKED at N = 8, 2.6 µs apart, the reference returning each time one sixteenth of a VCO phase step later: pump off, codes held, HOLD and straight back to LOCKED, relock within 200 ns every time |
| ref_loss_returns_ff_n8_reversed | ff, leakage reversed | The same with the filter's leakage flowing the other way |
| reset_after_load | tt | A FA load stalls the bus until ack; after the adder's reset by a change of N the words are re-issued once |
| register_errors | tt, disabled | Out-of-range and misplaced writes get PSLVERR and change nothing; legal writes read back |

## Results

These figures come from the logic bench's script (`python3 benches/logic.py`, the command that `signoff sim signoff/peafly.toml logic --corner tt` runs) on 23 December 2026, on the measured plants of the model (`model/plant_tt.json`, `plant_ss.json`, `plant_ff.json`) and the generated pump table. Its simulations took 207 CPU-seconds.

| Row | Limit | Value | Run |
|---|---|---|---|
| logic_failures | 0 | 0 | logic bench, RTL in Icarus around the model |
| logic_cases | at least 6 | 17 | logic bench |
| reset_unknowns | 0 | 0 | reset test in Icarus |

A lock case declared LOCKED about 56 µs after reset: 1.5 µs in PRESET, 4.1 µs of search, 16.4 µs of band choice and 33.8 µs in SETTLE. A search that ends on band 15 skips the second window of the band choice and locked at 48 µs. The largest phase error over the last 64 comparisons at lock was 3.76 ps (N = 8 at tt, band 3). Both failing cases raised cal_fail after 8.12 long windows in SETTLE. After the 1 µs loss in LOCKED the loop was back within 20 ps 48 ns after the first reference edge of the return at tt, N = 12. Over the sixteen returns of each N = 8 case it was 52 to 60 ns at ss and at most 52 ns at ff with either sign of the leakage. These figures include the bench's delay of up to one reference period from an output to the loop, and the specification's relock row is judged by the model bench instead.

The fault `tests/faults/lock_target_32n.patch` compares the long windows with 32·N. A patched copy run by hand, before the three ref_loss_returns cases were added, gave failures = 11 with cases = 14: only calibration_fail, slipping_loop and register_errors still passed.

The RTL passes Verilator's lint with every warning on except unused signals, and Yosys synthesises it with no latch into 1027 flops, 720 of them in the pump table. It goes through the stock OpenROAD flow on asap7 (`make flow`, `doc/flow.md`). It has not been through a gate-level simulation or a formal check of its crossings here.

You can also check the RTL alone:

```
verilator --lint-only -Wall -Wno-UNUSEDSIGNAL -Irtl rtl/*.sv --top-module peafly_ctrl
yosys -p 'read_slang rtl/*.sv; synth -top peafly_ctrl'
```
