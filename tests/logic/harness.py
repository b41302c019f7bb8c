# Logic bench harness

import dataclasses
import json
import os
import sys
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, First, ReadOnly, RisingEdge, Timer, ValueChange
from cocotb.utils import get_sim_time

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases"
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from model.events import EventLoop  # noqa: E402
from model.plant import F_REF, T_REF  # noqa: E402
from peafly.logic_bench import STATES, status_fields, unpack  # noqa: E402
from peafly.logic_plant import case_plant, phase_errors, search_result  # noqa: E402

CTRL = 0x000
STATUS = 0x004
FA = 0x008

PCLK_NS = 5
POLL_NS = 200
LOCK_WINDOW = 20e-12
APB_STALL_LIMIT = 400
STATUS_READS = 20
ADDER_TAKE_NS = 12
ADDER_RESET_NS = 3


def icp_address(band, n):
    return 0x400 | band << 6 | (n - 8) << 2


def plant_path(corner):
    return ROOT / "model" / f"plant_{corner}.json"


class Bench:
    """One case: the controller, the loop around it, the adder's handshake and the checks."""

    def __init__(self, dut, name, corner="tt", case=None, leakage_sign=1):
        self.dut = dut
        self.name = name
        self.case = json.loads((CASES / case).read_text()) if case else {}
        self.corner = self.case.get("corner", corner)
        data = json.loads(plant_path(self.corner).read_text())
        self.plant = case_plant(data, self.case)
        if leakage_sign not in (1, -1):
            raise ValueError(f"leakage sign {leakage_sign}, expected 1 or -1")
        if leakage_sign < 0:
            self.plant = dataclasses.replace(self.plant, leakage=-self.plant.leakage, _curves={})
        self.loop = EventLoop(self.plant, band=0, n=16, icp_code=0, preset=True, pump_en=False,
                              guard=False, restart=True)
        self.gaps = []
        self.ref_edges = []
        self.fb_edges = []
        self.checks = 0
        self.failures = []
        self.controls = None
        self.states = []
        self.rstb_log = []
        self.words = (16, 0)
        self.acks = 0
        self.unknown_reported = False
        self.log = dut._log

    # checks

    def check(self, condition, text):
        self.checks += 1
        if not condition:
            self.failures.append(text)
            self.log.error(f"check failed: {text}")
        return condition

    def finish(self):
        result = dict(case=self.name, checks=self.checks, failures=self.failures, finished=True)
        out = Path(os.environ.get("LOGIC_RESULTS", "."))
        out.mkdir(parents=True, exist_ok=True)
        (out / f"{self.name}.json").write_text(json.dumps(result, indent=1))
        self.log.info(f"case {self.name} finished: {self.checks} checks, {len(self.failures)} failed")
        assert not self.failures, "; ".join(self.failures)

    # time and state

    def now(self):
        return get_sim_time("ps") * 1e-12

    def state(self):
        return STATES[int(self.dut.ctrl.control.state.value)]

    async def wait_for(self, condition, limit_us, what):
        """Poll every 200 ns until condition() holds or limit_us of simulated time has passed."""
        end = self.now() + limit_us * 1e-6
        while self.now() < end:
            if condition():
                return True
            await Timer(POLL_NS, unit="ns")
        self.check(False, f"{what} within {limit_us} us")
        return False

    async def wait_state(self, name, limit_us):
        """Wait until the controller enters a state, however briefly it stays there. FAIL ends
        the wait early, since only a change of CTRL leaves it."""
        mark = len(self.states)
        entered = lambda state: self.state() == state or any(s[1] == state for s in self.states[mark:])
        await self.wait_for(lambda: entered(name) or entered("FAIL"), limit_us, f"state {name}")
        return self.check(entered(name), f"state {name} reached, not FAIL") if name != "FAIL" else entered(name)

    async def run_for(self, us):
        await Timer(round(us * 1e6), unit="ps")

    # start-up

    async def start(self):
        dut = self.dut
        for pin in ("ref_clk", "fb", "ctlclk", "psel", "penable", "pwrite", "ack"):
            getattr(dut, pin).value = 0
        dut.paddr.value = 0
        dut.pwdata.value = 0
        dut.rst_n.value = 0
        Clock(dut.pclk, PCLK_NS, unit="ns").start()
        cocotb.start_soon(self._drive())
        cocotb.start_soon(self._adder())
        cocotb.start_soon(self._watch_state())
        await Timer(40, unit="ns")
        dut.rst_n.value = 1
        await Timer(40, unit="ns")
        self.log.info(f"case {self.name}: reset released, plant {self.corner}"
                      f" {self.case.get('about', '')}")

    async def _watch_state(self):
        signal = self.dut.ctrl.control.state
        rstb = self.dut.rstb
        last = None
        while True:
            await First(ValueChange(signal), ValueChange(rstb))
            await ReadOnly()
            if not (signal.value.is_resolvable and rstb.value.is_resolvable):
                self.check(False, f"state or rstb unknown at {self.now() * 1e6:.3f} us")
                continue
            name = STATES[int(signal.value)]
            self.rstb_log.append((self.now(), name, int(rstb.value)))
            if name == last:
                continue
            last = name
            c = self.controls or {}
            band = int(self.dut.ctrl.band.value)
            self.states.append((self.now(), name, band))
            self.log.info(f"{self.now() * 1e6:9.3f} us  {name:6s} band {band} n {c.get('n')}"
                          f" vctrl {self.loop.vctrl:.3f} V  f {self.loop.frequency / 1e9:.4f} GHz")

    # loop

    def stop_reference(self, start, length, shift=0.0):
        """Leave out every reference edge in [start, start + length), and move every later edge
        by shift, so the reference can return at any phase against the held oscillator."""
        if not 0 <= shift < T_REF / 2:
            raise ValueError(f"reference shift {shift:.3g} s outside 0 to half a period")
        self.gaps.append((start, start + length, shift))

    def _present(self, t):
        return not any(a <= t < b for a, b, _ in self.gaps)

    def _rise(self, period):
        """The reference's rising edge of a period, moved by the shifts of the gaps before it."""
        nominal = period * T_REF
        return nominal + sum(shift for _, end, shift in self.gaps if end <= nominal)

    async def _drive(self):
        """Run the loop one reference period at a time, and play its edges into the controller.
        The controller's outputs reach the loop at the next reference edge."""
        dut = self.dut
        period = 0
        while True:
            period += 1
            rise = self._rise(period)
            fall = rise - T_REF / 2
            present = self._present(rise)
            edges = self.loop.advance(rise, [rise] if present else [])
            if present:
                self.ref_edges.append(rise)
                edges += [(fall, "ref_clk", 0), (rise, "ref_clk", 1)]
            for t, pin, level in sorted(edges, key=lambda e: e[0]):
                if pin == "fb" and level:
                    self.fb_edges.append(t)
                wait = round(t * 1e12) - get_sim_time("ps")
                await Timer(max(wait, 1), unit="ps")
                getattr(dut, pin).value = level
            rest = round(rise * 1e12) - get_sim_time("ps")
            if rest > 0 or not edges:
                await Timer(max(rest, 1), unit="ps")
            await ReadOnly()
            self._read_controls()

    def _read_controls(self):
        value = self.dut.controls.value
        if not value.is_resolvable:
            if not self.unknown_reported:
                self.check(False, f"controller outputs unknown at {self.now() * 1e6:.3f} us: {value}")
                self.unknown_reported = True
            return
        new = unpack(int(value))
        old = self.controls
        if old is not None and new != old:
            if new["n"] != old["n"]:
                self.check(old["restart"] and new["restart"],
                           f"n changed from {old['n']} to {new['n']} with the divider running")
            if new["pump_en"] and new["preset"]:
                self.check(False, f"pump on while preset at {self.now() * 1e6:.3f} us")
        if new == old:
            return
        changed = {k: v for k, v in new.items() if old is None or old[k] != v}
        pump = new["pump_en"] and new["enable"]
        self.loop.control(band=changed.get("band"), n=changed.get("n"), icp_code=changed.get("icp"),
                          preset=changed.get("preset"), guard=changed.get("guard"),
                          restart=changed.get("restart"),
                          pump_en=pump if old is None or pump != (old["pump_en"] and old["enable"]) else None)
        self.controls = new

    def lock_error(self, count=64):
        """Largest phase error over the last PFD comparisons, in seconds."""
        return max(abs(e) for e in phase_errors(self.loop.comparisons[-count:]))

    # adder handshake

    async def _adder(self):
        dut = self.dut
        while True:
            await First(ValueChange(dut.load), ValueChange(dut.rstb))
            if not int(dut.rstb.value):
                # in reset the adder's synchroniser follows load and the words return to 16 and 0
                self.words = (16, 0)
                await Timer(ADDER_RESET_NS, unit="ns")
                if int(dut.ack.value) != int(dut.load.value):
                    dut.ack.value = int(dut.load.value)
                continue
            if int(dut.load.value) == int(dut.ack.value):
                continue
            await Timer(ADDER_TAKE_NS, unit="ns")
            if int(dut.rstb.value) and int(dut.load.value) != int(dut.ack.value):
                self.words = (int(dut.freq.value), int(dut.dmode.value))
                self.acks += 1
                dut.ack.value = int(dut.load.value)

    # APB

    async def _transfer(self, address, data, write):
        dut = self.dut
        await RisingEdge(dut.pclk)
        dut.psel.value = 1
        dut.penable.value = 0
        dut.pwrite.value = int(write)
        dut.paddr.value = address
        dut.pwdata.value = data
        await RisingEdge(dut.pclk)
        dut.penable.value = 1
        stalls = 0
        while True:
            await FallingEdge(dut.pclk)
            if int(dut.pready.value):
                error = int(dut.pslverr.value)
                read = int(dut.prdata.value) if not write else None
                break
            stalls += 1
            if stalls > APB_STALL_LIMIT:
                self.check(False, f"APB transfer to {address:#05x} stalled for {stalls} cycles")
                error, read = None, None
                break
        await RisingEdge(dut.pclk)
        dut.psel.value = 0
        dut.penable.value = 0
        return error, read, stalls

    async def write(self, address, data):
        error, _, stalls = await self._transfer(address, data, True)
        return error, stalls

    async def read(self, address):
        error, value, _ = await self._transfer(address, 0, False)
        self.check(error == 0, f"read of {address:#05x} answered with an error")
        return value

    async def configure(self, n, enable=1):
        error, _ = await self.write(CTRL, n << 8 | enable)
        self.check(error == 0, f"CTRL write of N = {n} refused")

    async def status(self, state=None):
        """STATUS, read again until it shows a state if one is given, because it reaches pclk
        through a handshake a few cycles after the sequencer."""
        for _ in range(STATUS_READS):
            fields = status_fields(await self.read(STATUS))
            if state is None or fields["state"] == state:
                break
        return fields

    # common checks

    async def check_locked(self, n):
        """The controller reports lock, and the loop really is locked at N x 250 MHz."""
        status = await self.status("LOCKED")
        c = self.controls
        self.check(status["lock"] == 1, "STATUS.lock set in LOCKED")
        self.check(status["band"] == c["band"], "STATUS.band equals the band pins")
        self.check(c["n"] == n, f"n pins read {c['n']}, expected {n}")
        self.check(c["pump_en"] == 1 and c["guard"] == 1 and c["preset"] == 0 and c["restart"] == 0,
                   f"pump on, guard armed, preset and restart low in LOCKED: {c}")
        self.check(int(self.dut.rstb.value) == 1, "adder released in LOCKED")
        error = self.lock_error()
        self.check(error <= LOCK_WINDOW, f"phase error {error * 1e12:.1f} ps within 20 ps at lock")
        f = self.loop.frequency
        self.check(abs(f / (n * F_REF) - 1) < 2e-3, f"VCO at {f / 1e9:.4f} GHz for N = {n}")
        self.log.info(f"locked at band {c['band']}, pump code {c['icp']}, phase error"
                      f" {error * 1e12:.2f} ps, vctrl {self.loop.vctrl:.3f} V")
