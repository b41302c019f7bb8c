# Controller cases around the loop

import cocotb

from harness import CTRL, F_REF, FA, LOCK_WINDOW, STATUS, T_REF, Bench, icp_address, search_result

LOCK_LIMIT_US = 120
FAIL_LIMIT_US = 160
REF_GAP_US = 1.0
RELOCK_LIMIT = 200e-9


async def lock_at(bench, n, limit_us=LOCK_LIMIT_US):
    await bench.configure(n)
    if await bench.wait_state("LOCKED", limit_us):
        await bench.check_locked(n)
        await check_pump_code(bench, n)
        return True
    return False


async def check_pump_code(bench, n):
    c = bench.controls
    entry = await bench.read(icp_address(c["band"], n))
    bench.check(c["icp"] == entry, f"pump code {c['icp']} equals table entry {entry} of band {c['band']}, N = {n}")


def band_at(bench, state):
    """Band on the pins when the controller last entered a state."""
    bands = [band for _, name, band in bench.states if name == state]
    return bands[-1] if bands else None


def check_rstb_held(bench):
    """rstb must stay low in every state from PRESET up to LOCKED."""
    low = {"RESET", "PRESET", "SEARCH", "CHOOSE", "SETTLE", "FAIL"}
    for t, state, rstb in bench.rstb_log:
        if state in low:
            bench.check(rstb == 0, f"rstb high in {state} at {t * 1e6:.3f} us")


async def lock_case(dut, name, n, case=None):
    bench = Bench(dut, name, case=case)
    await bench.start()
    kept, chosen = search_result(bench.plant, n)
    bench.log.info(f"N = {n}: the search should keep band {sorted(kept)} and settle on band {sorted(chosen)}")
    await lock_at(bench, n)
    bench.check(band_at(bench, "CHOOSE") in kept,
                f"search kept band {band_at(bench, 'CHOOSE')}, expected one of {sorted(kept)}")
    bench.check(band_at(bench, "SETTLE") in chosen,
                f"settled on band {band_at(bench, 'SETTLE')}, expected one of {sorted(chosen)}")
    check_rstb_held(bench)
    return bench


# window crossing at each end of the ratio range and in the middle

@cocotb.test()
async def lock_n8(dut):
    bench = await lock_case(dut, "lock_n8", 8)
    bench.finish()


@cocotb.test()
async def lock_n12(dut):
    bench = await lock_case(dut, "lock_n12", 12)
    bench.finish()


@cocotb.test()
async def lock_n16(dut):
    bench = await lock_case(dut, "lock_n16", 16)
    bench.finish()


# end bands, reached only away from vset

@cocotb.test()
async def end_band_bottom(dut):
    bench = await lock_case(dut, "end_band_bottom", 8, "band_bottom.json")
    bench.check(bench.controls["band"] == 0, "locked in band 0")
    bench.check(bench.plant.at_vset(0) > 8 * F_REF, "band 0 lies above 2 GHz at vset")
    bench.finish()


@cocotb.test()
async def end_band_top(dut):
    bench = await lock_case(dut, "end_band_top", 16, "band_top.json")
    bench.check(bench.controls["band"] == 15, "locked in band 15")
    bench.check(bench.plant.at_vset(15) < 16 * F_REF, "band 15 lies below 4 GHz at vset")
    bench.finish()


# band choice, in both orders

@cocotb.test()
async def band_choice_upper(dut):
    bench = await lock_case(dut, "band_choice_upper", 12, "choice_upper.json")
    bench.check(band_at(bench, "SETTLE") == band_at(bench, "CHOOSE") + 1, "the band above the search's was kept")
    bench.finish()


@cocotb.test()
async def band_choice_lower(dut):
    bench = await lock_case(dut, "band_choice_lower", 12, "choice_lower.json")
    bench.check(band_at(bench, "SETTLE") == band_at(bench, "CHOOSE"), "the search's own band was kept")
    bench.finish()


# calibration that cannot succeed

async def failing_case(dut, name, n, case):
    bench = Bench(dut, name, case=case)
    await bench.start()
    await bench.configure(n)
    await bench.wait_state("FAIL", FAIL_LIMIT_US)
    status = await bench.status("FAIL")
    c = bench.controls
    bench.check(status["cal_fail"] == 1 and status["lock"] == 0, f"STATUS shows cal_fail without lock: {status}")
    bench.check(c["pump_en"] == 0, "pump off after a failed calibration")
    bench.check(int(dut.rstb.value) == 0, "adder held in reset after a failed calibration")
    bench.check(all(name != "LOCKED" for _, name, _ in bench.states), "never declared lock")
    settle = [t for t, name, _ in bench.states if name == "SETTLE"]
    fail = [t for t, name, _ in bench.states if name == "FAIL"]
    if settle and fail:
        windows = (fail[-1] - settle[-1]) / (2048 * T_REF)
        bench.log.info(f"FAIL after {windows:.2f} long windows in SETTLE")
        bench.check(windows >= 8, f"cal_fail after {windows:.2f} long windows, not before eight")
    check_rstb_held(bench)
    return bench


@cocotb.test()
async def calibration_fail(dut):
    bench = await failing_case(dut, "calibration_fail", 16, "cal_fail.json")
    bench.finish()


@cocotb.test()
async def slipping_loop(dut):
    bench = await failing_case(dut, "slipping_loop", 12, "slip.json")
    settle = [t for t, name, _ in bench.states if name == "SETTLE"][-1]
    refs = sum(1 for t in bench.ref_edges if t > settle)
    fbs = sum(1 for t in bench.fb_edges if t > settle)
    bench.log.info(f"{refs} reference edges against {fbs} fb edges in SETTLE and FAIL")
    bench.check(refs - fbs >= refs // 400, f"the loop slipped ({refs - fbs} cycles in {refs})")
    bench.finish()


# change of N while locked

@cocotb.test()
async def ratio_change(dut):
    bench = Bench(dut, "ratio_change")
    await bench.start()
    await lock_at(bench, 12)
    before = len(bench.states)
    await bench.configure(9)
    await bench.wait_state("PRESET", 2)
    bench.check(int(dut.rstb.value) == 0 or bench.state() == "PRESET", "adder reset on the change of N")
    if await bench.wait_state("LOCKED", LOCK_LIMIT_US):
        await bench.check_locked(9)
        await check_pump_code(bench, 9)
    path = [name for _, name, _ in bench.states[before:]]
    bench.check(path[:2] == ["PRESET", "SEARCH"], f"a new search after the change of N: {path}")
    check_rstb_held(bench)
    bench.finish()


# reference loss in LOCKED

@cocotb.test()
async def ref_loss_locked(dut):
    bench = Bench(dut, "ref_loss_locked")
    await bench.start()
    await lock_at(bench, 12)
    held = {k: bench.controls[k] for k in ("band", "icp", "n")}
    before = len(bench.states)
    start = bench.now() + 0.1e-6
    bench.stop_reference(start, REF_GAP_US * 1e-6)
    bench.log.info(f"reference stopped from {start * 1e6:.3f} us for {REF_GAP_US} us")

    # watch the hold
    pump_during = []
    lost_seen = False
    while bench.now() < start + REF_GAP_US * 1e-6:
        await bench.run_for(0.05)
        if bench.now() > start + 0.2e-6:
            pump_during.append(bench.controls["pump_en"])
        if bench.now() > start + 0.5e-6 and not lost_seen:
            lost_seen = (await bench.status())["ref_lost"] == 1
        for key, value in held.items():
            bench.check(bench.controls[key] == value, f"{key} held through the loss")
        bench.check(int(dut.rstb.value) == 1, "adder stays released through the hold")
    bench.check(lost_seen, "STATUS.ref_lost set during the loss")
    bench.check(pump_during and not any(pump_during), "pump off during the loss")

    await bench.wait_state("LOCKED", 4)
    await bench.run_for(1.0)
    path = [name for _, name, _ in bench.states[before:]]
    bench.check(path[:2] == ["HOLD", "LOCKED"], f"hold, then straight back to LOCKED: {path}")
    for key, value in held.items():
        bench.check(bench.controls[key] == value, f"{key} held after the resume")

    # relock, from the first reference edge after the gap
    first = min(t for t in bench.ref_edges if t >= start + REF_GAP_US * 1e-6)
    late = [ref for ref, fb in bench.loop.comparisons if ref >= first and abs(fb - ref) > LOCK_WINDOW]
    relock = (max(late) - first + T_REF) if late else 0.0
    bench.log.info(f"relock {relock * 1e9:.1f} ns after the first reference edge of the return")
    bench.check(relock <= RELOCK_LIMIT, f"relock in {relock * 1e9:.1f} ns, within 200 ns")
    await bench.check_locked(12)
    bench.finish()


# reference losses with the reference returning at every phase of a VCO phase step

RETURNS = 16
RETURN_SPACING_US = 2.6


async def ref_loss_returns(dut, name, corner, n, leakage_sign=1):
    bench = Bench(dut, name, corner=corner, leakage_sign=leakage_sign)
    await bench.start()
    await lock_at(bench, n)
    held = {k: bench.controls[k] for k in ("band", "icp", "n")}
    step = 1 / (8 * n * F_REF)
    bench.log.info(f"{corner}, N = {n}, leakage {bench.plant.leakage * 1e9:+.3f} nA:"
                   f" {RETURNS} losses, returns spread over {step * 1e12:.1f} ps")
    start = bench.now() + 0.1e-6
    relocks = []
    for k in range(RETURNS):
        shift = k * step / RETURNS
        end = start + REF_GAP_US * 1e-6
        bench.stop_reference(start, REF_GAP_US * 1e-6, shift)
        before = len(bench.states)

        # watch the hold
        pump_during = []
        while bench.now() < end:
            await bench.run_for(0.05)
            if start + 0.2e-6 < bench.now() < end:
                pump_during.append(bench.controls["pump_en"])
        bench.check(pump_during and not any(pump_during), f"pump off during loss {k}")

        # the return, up to the next loss
        following = end + RETURN_SPACING_US * 1e-6
        await bench.run_for((following - bench.now()) * 1e6)
        path = [state for _, state, _ in bench.states[before:]]
        bench.check(path == ["HOLD", "LOCKED"], f"loss {k}: hold, then straight back to LOCKED: {path}")
        for key, value in held.items():
            bench.check(bench.controls[key] == value, f"loss {k}: {key} held")
        first = min(t for t in bench.ref_edges if t >= end)
        late = [ref for ref, fb in bench.loop.comparisons
                if first <= ref < following and abs(fb - ref) > LOCK_WINDOW]
        relock = (max(late) - first + T_REF) if late else 0.0
        relocks.append(relock)
        bench.log.info(f"loss {k}, reference {shift * 1e12:.1f} ps late: relock {relock * 1e9:.1f} ns")
        bench.check(relock <= RELOCK_LIMIT, f"loss {k}: relock in {relock * 1e9:.1f} ns, within 200 ns")
        start = following

    bench.log.info(f"relock {min(relocks) * 1e9:.1f} to {max(relocks) * 1e9:.1f} ns over {RETURNS} returns")
    await bench.check_locked(n)
    bench.finish()


@cocotb.test()
async def ref_loss_returns_ss_n8(dut):
    await ref_loss_returns(dut, "ref_loss_returns_ss_n8", "ss", 8)


@cocotb.test()
async def ref_loss_returns_ff_n8(dut):
    await ref_loss_returns(dut, "ref_loss_returns_ff_n8", "ff", 8)


@cocotb.test()
async def ref_loss_returns_ff_n8_reversed(dut):
    await ref_loss_returns(dut, "ref_loss_returns_ff_n8_reversed", "ff", 8, leakage_sign=-1)


# reference loss during the search

@cocotb.test()
async def ref_loss_search(dut):
    bench = Bench(dut, "ref_loss_search")
    await bench.start()
    await bench.configure(12)
    await bench.wait_state("SEARCH", 20)
    await bench.run_for(1.5)
    before = len(bench.states)
    start = bench.now() + 0.05e-6
    bench.stop_reference(start, REF_GAP_US * 1e-6)
    bench.log.info(f"reference stopped in SEARCH from {start * 1e6:.3f} us for {REF_GAP_US} us")
    await bench.wait_state("HOLD", 3)
    held = [t for t, name, _ in bench.states[before:] if name == "HOLD"]
    bench.check(bool(held) and held[0] < start + REF_GAP_US * 1e-6, "loss seen while the reference was away")
    if await bench.wait_state("LOCKED", LOCK_LIMIT_US):
        await bench.check_locked(12)
    path = [name for _, name, _ in bench.states[before:]]
    bench.check(path[:3] == ["HOLD", "PRESET", "SEARCH"], f"hold, then a new search: {path}")
    bench.check(band_at(bench, "PRESET") == 8, "the new search starts again from band 8")
    check_rstb_held(bench)
    bench.finish()


# adder reset after a load

@cocotb.test()
async def reset_after_load(dut):
    bench = Bench(dut, "reset_after_load")
    await bench.start()
    await lock_at(bench, 12)
    await bench.run_for(0.5)
    acks = bench.acks
    error, stalls = await bench.write(FA, 3 << 8 | 20)
    bench.check(error == 0, "FA write accepted")
    bench.check(stalls > 0, f"FA write stalls the bus until ack ({stalls} cycles)")
    bench.check(bench.acks == acks + 1 and bench.words == (20, 3), f"adder took 20 and 3: {bench.words}")

    # reset the adder through a return to PRESET
    await bench.configure(10)
    await bench.wait_for(lambda: int(dut.rstb.value) == 0, 2, "rstb low after the change of N")
    await bench.run_for(0.1)
    bench.check(bench.words == (16, 0), "adder in reset at 16 and 0")
    bench.check(int(dut.ack.value) == int(dut.load.value), "ack equals load in reset")
    acks = bench.acks
    if await bench.wait_state("LOCKED", LOCK_LIMIT_US):
        await bench.run_for(0.5)
        bench.check(bench.words == (20, 3), f"words re-issued after the adder's reset: {bench.words}")
        bench.check(bench.acks == acks + 1, f"one handshake for the re-issue ({bench.acks - acks})")
        bench.check(int(dut.ack.value) == int(dut.load.value), "ack equals load after the re-issue")
        fa = await bench.read(FA)
        bench.check(fa == (3 << 8 | 20), f"FA reads back {fa:#x}")
    check_rstb_held(bench)
    bench.finish()


# refused writes

@cocotb.test()
async def register_errors(dut):
    bench = Bench(dut, "register_errors")
    await bench.start()

    # values out of range
    refused = [(CTRL, 7 << 8 | 1, "N = 7"), (CTRL, 17 << 8 | 1, "N = 17"),
               (FA, 15, "FREQ = 15"), (FA, 65 | 2 << 8, "FREQ = 65"),
               (icp_address(3, 10), 0, "pump code 0"), (icp_address(3, 8) + 36, 5, "ratio index 9"),
               (STATUS, 1, "STATUS"), (0x00C, 1, "unmapped 0x00C"), (0x800, 1, "unmapped 0x800")]
    load = int(dut.load.value)
    table = await bench.read(icp_address(3, 10))
    for address, data, what in refused:
        error, _ = await bench.write(address, data)
        bench.check(error == 1, f"write of {what} answered with PSLVERR")
    bench.check(await bench.read(CTRL) == 16 << 8, "CTRL unchanged by refused writes")
    bench.check(await bench.read(FA) == 16, "FA unchanged by refused writes")
    bench.check(await bench.read(icp_address(3, 10)) == table, "pump table unchanged by refused writes")
    bench.check(int(dut.load.value) == load, "no load toggle for a refused write")
    error, _, _ = await bench._transfer(0x00C, 0, False)
    bench.check(error == 1, "read of an unmapped address answered with PSLVERR")
    await bench.run_for(1.0)
    bench.check(bench.controls["enable"] == 0 and bench.controls["n"] == 16, "controller still disabled at N = 16")

    # values in range
    for address, data, what in [(CTRL, 8 << 8, "N = 8"), (FA, 7 << 8 | 64, "FREQ = 64"),
                                (icp_address(3, 10), 17, "pump code 17")]:
        error, _ = await bench.write(address, data)
        bench.check(error == 0, f"write of {what} accepted")
        bench.check(await bench.read(address) == data, f"{what} reads back")
    await bench.run_for(1.0)
    bench.check(bench.controls["n"] == 8, "n pins follow CTRL.N while disabled")
    bench.check(int(dut.load.value) == load, "no load toggle while the adder is in reset")
    bench.finish()
