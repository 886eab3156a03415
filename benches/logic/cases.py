# ============================================================================
# cases.py  Logic bench cases around the loop model
# ============================================================================

import cocotb
import numpy as np
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge, Timer

import spread
from artoq import model, modulator
from harness import (AMPLITUDE, BAND, BAND_OVERRIDE, BIAS, CONTROL, COUNT, DITHER, DOUBLER, DOUBLER_DELAY_PS,
                     FRACTIONAL, IDENTITY, INPUTS_AT_REST, LINE_ENDS_PS, LOST, PARKED, PUMP, RELEASE, RELOCK,
                     SEARCH, SPREAD, START, STATUS, STEP_NAMES, TRIM, TRIM_OVERRIDE, TRIMMING, WINDOW,
                     WINDOW_SPAN, Checks, Crossings, Loop, calibrated_trim, closest_band, number, program,
                     reference_clocks, shifted, signed8, word, write)

LIMIT = 2500             # cycles to lock or park, 25 us
HOLD_CYCLES = 200        # cycles watched after an outcome
LOCK_LIMIT_US = 20.0     # lock time from reset
TRIAL_CYCLES = 154       # settle 20, window 128, read 6
CHECK_CYCLES = 282       # settle 20, window 256, read 6
CHECK_COUNT_HZ = 3.125e6
FULL_SEQUENCE = ["bias", "start", "trim", "search", "release", "locked"]
LOCK_VERDICTS = 64       # good cycles that declare lock
FORCED_CYCLES = 300      # window flag forced after release
SLIP_LAG = 3             # dropped pulse to its registered slip
TRIM_START = 8           # code the oscillator starts on
TRIM_CYCLES = 30         # each trim window
DECISION_LAG = 3         # detector flag driven to its use, through the synchroniser
START_END = 151          # reset_n's release to the start step's last edge

RESET_VALUES = {"bias_enable": 0, "oscillator_enable": 0, "band": 4, "trim": 15,
                "amplitude": 2, "pump": 1, "hold": 1, "locked": 0, "search_fail": 0,
                "lock_fail": 0, "lock_lost": 0, "rdata": 0}


# ---------------------------------------------------------------- helpers

def nominal():
    return model.nominal("tt")


def settled(record):
    return record["locked"] == 1 or record["search_fail"] == 1 or record["lock_fail"] == 1


def step_names(loop):
    return [STEP_NAMES[step] for step, _, _ in loop.steps()]


def first_step(loop, step):
    """Index of the first record after release that shows a step, or None."""
    for record in loop.since_release():
        if record["step"] == step:
            return record["index"]
    return None


def known(loop, checks):
    checks.check("outputs_known", not loop.unknown,
                 "unknown: " + " ".join(sorted(loop.unknown)) if loop.unknown else "")


def held_after(loop, start):
    rows = loop.records[start:]
    return bool(rows) and all(row["hold"] == 1 for row in rows)


async def lock(loop):
    """The record at lock, or None; the bus's STATUS lags by a cycle, so a few more run."""
    record = await loop.until(lambda record: record["locked"] == 1, LIMIT)
    await loop.cycles(4)
    return record


# ---------------------------------------------------------------- nominal

@cocotb.test()
async def nominal_lock(dut):
    checks = Checks("nominal_lock", [
        "sequence", "durations", "trim_result", "trim_before_search", "band_result", "hold",
        "lock_time", "lock_held", "flags_clear", "outputs_known"])
    try:
        parameters = nominal()
        loop = Loop(dut, parameters)
        await loop.start()
        locked = await lock(loop)
        await loop.cycles(HOLD_CYCLES)
        rows = loop.since_release()

        names = step_names(loop)
        checks.check("sequence", names == FULL_SEQUENCE, " ".join(names))

        lengths = {STEP_NAMES[step]: cycles for step, _, cycles in loop.steps()}
        expected = {"bias": 100, "start": 50, "trim": 120, "search": 4 * TRIAL_CYCLES + CHECK_CYCLES}
        checks.check("durations", all(abs(lengths.get(name, 0) - cycles) <= 3
                                      for name, cycles in expected.items()),
                     ", ".join(f"{name} {lengths.get(name)}" for name in expected) + " cycles")

        search = first_step(loop, SEARCH)
        trim = loop.records[search]["trim"] if search is not None else None
        checks.check("trim_result", trim == calibrated_trim(parameters),
                     f"trim {trim}, highest code at or below the set point {calibrated_trim(parameters)}")

        changes = [row["index"] for previous, row in zip(rows, rows[1:]) if row["trim"] != previous["trim"]]
        started = bool(changes) and loop.records[changes[0]]["trim"] == TRIM_START \
            and loop.records[changes[0]]["oscillator_enable"] == 1
        inside = all(any(loop.records[index + lag]["step"] == TRIMMING for lag in range(3))
                     for index in changes[1:])
        after = search is not None and all(row["trim"] == trim for row in loop.records[search:])
        checks.check("trim_before_search", started and inside and after,
                     f"{len(changes)} trim changes, the first to {TRIM_START} with the oscillator on: {started}, "
                     f"the rest in the trim step: {inside}, none after: {after}")

        band = locked["band"] if locked else None
        checks.check("band_result", band == closest_band(parameters),
                     f"band {band}, closest at vmid {closest_band(parameters)}")

        release = first_step(loop, RELEASE)
        hold_ok = release is not None and all(row["hold"] == 1 for row in loop.records[loop.release_cycle:release - 1]) \
            and all(row["hold"] == 0 for row in loop.records[release - 1:])
        checks.check("hold", hold_ok, "held through the search, released with the loop")

        time = loop.microseconds(locked) if locked else None
        checks.check("lock_time", time is not None and time <= LOCK_LIMIT_US,
                     f"{time:.2f} us" if time is not None else "never locked")

        after_lock = loop.records[locked["index"]:] if locked else []
        checks.check("lock_held", bool(after_lock) and all(row["locked"] == 1 and row["lock_lost"] == 0
                                                           for row in after_lock),
                     f"{len(after_lock)} cycles after lock")
        checks.check("flags_clear", loop.status & 0x1e == 0, f"STATUS 0x{loop.status:02x}")
        known(loop, checks)
    finally:
        checks.save()


# ---------------------------------------------------------------- missed bands

async def missed(dut, case, hertz, band):
    checks = Checks(case, ["search_fail", "band", "loop_held", "parked", "no_lock", "outputs_known"])
    try:
        loop = Loop(dut, shifted(nominal(), hertz))
        await loop.start()
        outcome = await loop.until(settled, LIMIT)
        await loop.cycles(HOLD_CYCLES)
        last = loop.records[-1]
        checks.check("search_fail", outcome is not None and outcome["search_fail"] == 1)
        checks.check("band", last["band"] == band, f"band {last['band']}")
        checks.check("loop_held", held_after(loop, loop.release_cycle), "hold on from reset to the end")
        checks.check("parked", last["step"] == PARKED, f"step {STEP_NAMES[last['step']]}")
        checks.check("no_lock", all(row["locked"] == 0 and row["lock_fail"] == 0 for row in loop.records))
        known(loop, checks)
    finally:
        checks.save()


@cocotb.test()
async def bands_high(dut):
    await missed(dut, "bands_high", 600e6, 7)


@cocotb.test()
async def bands_low(dut):
    await missed(dut, "bands_low", -600e6, 0)


# ---------------------------------------------------------------- near misses

def near(offset):
    """Bands moved so that the nearest one at vmid is offset (Hz) from the target."""
    parameters = nominal()
    edge = 7 if offset > 0 else 0
    return shifted(parameters, model.TARGET + offset - model.frequency(parameters, edge, parameters.vmid))


async def near_miss(dut, case, offset, passes, eighths=0):
    """Nearest band offset (Hz) from the target, tap moved by eighths of its period.

    An eighth of the tap's period is a quarter of its edge spacing, so the variants put
    the check window's ends at four places between two tap edges.
    """
    checks = Checks(case, ["outcome", "band", "count", "outputs_known"])
    try:
        parameters = near(offset)
        band = closest_band(parameters)
        loop = Loop(dut, parameters, tap_phase=eighths / 8)
        await loop.start()
        outcome = await loop.until(settled, LIMIT)
        count = await loop.read(COUNT)
        count = signed8(count) if count is not None else None
        expected = offset / CHECK_COUNT_HZ
        if passes:
            checks.check("outcome", outcome is not None and outcome["locked"] == 1,
                         "locked" if outcome and outcome["locked"] else "did not lock")
        else:
            checks.check("outcome", outcome is not None and outcome["search_fail"] == 1 and
                         held_after(loop, outcome["index"]), "search_fail with the loop held")
        checks.check("band", loop.records[-1]["band"] == band, f"band {loop.records[-1]['band']}, nearest {band}")
        checks.check("count", count is not None and abs(count - expected) < 1,
                     f"COUNT {count}, {expected:+.2f} expected")
        known(loop, checks)
    finally:
        checks.save()


@cocotb.test()
async def near_high_45(dut):
    await near_miss(dut, "near_high_45", 45e6, True)


@cocotb.test()
async def near_high_56(dut):
    await near_miss(dut, "near_high_56", 56e6, False)


@cocotb.test()
async def near_low_45(dut):
    await near_miss(dut, "near_low_45", -45e6, True)


@cocotb.test()
async def near_low_56(dut):
    await near_miss(dut, "near_low_56", -56e6, False)


# Tap phase variants
for _side, _sign in (("high", 1), ("low", -1)):
    for _megahertz, _passes in ((45, True), (56, False)):
        for _eighths in (1, 2, 3):
            _name = f"near_{_side}_{_megahertz}_phase_{_eighths}"

            async def _case(dut, name=_name, offset=_sign * _megahertz * 1e6, passes=_passes,
                            eighths=_eighths):
                await near_miss(dut, name, offset, passes, eighths)

            _case.__name__ = _case.__qualname__ = _name
            globals()[_name] = cocotb.test()(_case)


# ---------------------------------------------------------------- tap phase

async def tap_phase(dut, quarter):
    """Band 4 at 3206.25 MHz gives 513 tap edges a trial window, so every sum is odd,
    and 1026 over the check window."""
    case = f"tap_phase_{quarter}"
    checks = Checks(case, ["first_window_odd", "neighbour_window_odd", "check_window", "band",
                           "outputs_known"])
    try:
        parameters = nominal()
        parameters = shifted(parameters, 3206.25e6 - model.frequency(parameters, 4, parameters.vmid))
        loop = Loop(dut, parameters, tap_phase=quarter / 4)
        await loop.start()
        record = await loop.until(lambda record: record["step"] == SEARCH, LIMIT)
        entry = record["index"] - 1 if record else None
        counts = []
        if entry is not None:
            await loop.watch(COUNT)
            await loop.cycles(4 * TRIAL_CYCLES + CHECK_CYCLES + 20)
            counts = [loop.records[entry + TRIAL_CYCLES * (window + 1) + 10]["count"] for window in range(4)]
            counts.append(loop.records[entry + 4 * TRIAL_CYCLES + CHECK_CYCLES + 10]["count"])
        sums = [target + count if count is not None else None
                for target, count in zip((512, 512, 512, 512, 1024), counts)]
        detail = "sums " + " ".join(str(value) for value in sums)
        checks.check("first_window_odd", len(sums) == 5 and sums[0] == 513, detail)
        checks.check("neighbour_window_odd", len(sums) == 5 and sums[3] == 513, detail)
        checks.check("check_window", len(sums) == 5 and sums[4] == 1026, detail)
        await loop.watch(STATUS)
        outcome = await loop.until(settled, LIMIT)
        checks.check("band", outcome is not None and outcome["band"] == 4,
                     f"band {outcome['band']}" if outcome else "no outcome")
        known(loop, checks)
    finally:
        checks.save()


@cocotb.test()
async def tap_phase_0(dut):
    await tap_phase(dut, 0)


@cocotb.test()
async def tap_phase_1(dut):
    await tap_phase(dut, 1)


@cocotb.test()
async def tap_phase_2(dut):
    await tap_phase(dut, 2)


@cocotb.test()
async def tap_phase_3(dut):
    await tap_phase(dut, 3)


# ---------------------------------------------------------------- broken tap

async def broken_tap(dut, case, rate):
    checks = Checks(case, ["search_fail", "count_saturated", "loop_held", "start_clears_count",
                           "outputs_known"])
    try:
        loop = Loop(dut, nominal(), tap_rate=rate)
        await loop.start()
        outcome = await loop.until(settled, LIMIT)
        count = await loop.read(COUNT)
        await loop.cycles(HOLD_CYCLES)
        checks.check("search_fail", outcome is not None and outcome["search_fail"] == 1)
        checks.check("count_saturated", count is not None and signed8(count) == -128,
                     f"COUNT {signed8(count) if count is not None else 'unknown'}")
        checks.check("loop_held", held_after(loop, loop.release_cycle))
        await loop.write(CONTROL, START)
        await loop.cycles(2)
        cleared = await loop.read(COUNT)
        checks.check("start_clears_count", cleared == 0,
                     f"COUNT {signed8(cleared) if cleared is not None else 'unknown'} after a start")
        known(loop, checks)
    finally:
        checks.save()


@cocotb.test()
async def dead_tap(dut):
    await broken_tap(dut, "dead_tap", 0.0)


@cocotb.test()
async def half_rate_tap(dut):
    await broken_tap(dut, "half_rate_tap", 0.5)


# ---------------------------------------------------------------- lock loss

async def swallowed_pulse(dut, case, relock, duty=None, delay_ps=None):
    """One feedback pulse dropped on the logic's input, as a divider glitch would; with
    delay_ps, the doubler's line at that length and each crossing's settling checked."""
    names = ["locked_first", "held_before_slip", "loss_on_slip"]
    names += ["relocked", "loss_reported"] if relock else ["sticky", "restart_clears"]
    names += ["crossing_settled"] if delay_ps is not None else []
    checks = Checks(case, names + ["outputs_known"])
    try:
        loop = Loop(dut, nominal(), duty=duty, delay_ps=delay_ps or DOUBLER_DELAY_PS)
        crossings = Crossings(dut) if delay_ps is not None else None
        await loop.start()
        if crossings:
            crossings.start()
        if relock:
            await loop.write(CONTROL, RELOCK)
        locked = await lock(loop)
        checks.check("locked_first", locked is not None)
        await loop.cycles(100)
        slip = len(loop.records) + 5
        loop.swallowed.add(slip)
        lost = await loop.until(lambda record: record["locked"] == 0, 30)
        checks.check("held_before_slip", lost is not None and lost["index"] > slip,
                     f"lock fell at cycle {lost['index'] - slip if lost else None} from the slip")
        checks.check("loss_on_slip", lost is not None and lost["index"] - slip <= 4 and lost["lock_lost"] == 1,
                     f"{lost['index'] - slip} cycles" if lost else "lock kept")
        if relock:
            again = await loop.until(lambda record: record["locked"] == 1, 300)
            checks.check("relocked", again is not None,
                         f"after {again['index'] - lost['index']} cycles" if again and lost else "")
            await loop.cycles(50)
            checks.check("loss_reported", loop.records[-1]["lock_lost"] == 1)
        else:
            await loop.cycles(300)
            last = loop.records[-1]
            checks.check("sticky", last["locked"] == 0 and last["lock_lost"] == 1 and last["step"] == LOST,
                         f"step {STEP_NAMES[last['step']]}")
            await loop.write(CONTROL, START)
            again = await lock(loop)
            checks.check("restart_clears", again is not None and again["lock_lost"] == 0,
                         "CONTROL start, locked again with lock_lost clear" if again else "no lock after start")
        if crossings:
            crossings.check(checks)
        known(loop, checks)
    finally:
        checks.save()


@cocotb.test()
async def slip(dut):
    await swallowed_pulse(dut, "slip", False)


@cocotb.test()
async def relock(dut):
    await swallowed_pulse(dut, "relock", True)


async def slip_in_run(dut, case, verdict):
    """One feedback pulse dropped so that its slip is the given verdict of a good run.

    The window flag is forced for the first 300 cycles of release, so the loop has
    settled when the run starts. The detector's run count is read once to place the
    dropped pulse; a dropped pulse in cycle i is registered as a slip on edge i + 3.
    Lock is due on the 64th good verdict, so a slip on the 63rd or 64th withholds it
    until 64 more, and one on the 65th is a loss.
    """
    names = ["slip_placed"]
    names += (["locked_on_64th", "lost", "sticky"] if verdict > LOCK_VERDICTS
              else ["no_lock_on_slip", "locked_later", "not_lost"])
    checks = Checks(case, names + ["outputs_known"])
    try:
        loop = Loop(dut, nominal())
        await loop.start()
        release = await loop.until(lambda record: record["hold"] == 0, LIMIT)
        start = release["index"] if release else 0
        loop.outside_forced = lambda index: index < start + FORCED_CYCLES
        await loop.cycles(FORCED_CYCLES + 10)
        index = len(loop.records) - 1
        run = int(dut.lock_detector.run.value)
        dropped = index + (verdict - 1) - run - SLIP_LAG
        loop.swallowed.add(dropped)
        edge = dropped + SLIP_LAG
        while len(loop.records) <= edge:
            await loop.next_cycle()
        placed = int(dut.lock_detector.run.value)
        slipped = int(dut.lock_detector.slip.value)
        checks.check("slip_placed", slipped == 1 and placed == verdict - 1,
                     f"slip {slipped} with {placed} good verdicts before it")
        await loop.cycles(2 * LOCK_VERDICTS + 20)
        rows = loop.records[edge:]
        if verdict > LOCK_VERDICTS:
            declared = [row["index"] - edge for row in loop.records[start:] if row["locked"] == 1]
            checks.check("locked_on_64th", declared[:1] == [0],
                         f"lock declared {declared[0]} cycles from the slip's edge" if declared else "never locked")
            lost = next((row for row in rows if row["lock_lost"] == 1), None)
            checks.check("lost", lost is not None and lost["index"] - edge == 1 and lost["locked"] == 0,
                         f"lock_lost {lost['index'] - edge} cycles after the slip" if lost else "never lost")
            last = loop.records[-1]
            checks.check("sticky", last["locked"] == 0 and last["lock_lost"] == 1 and last["step"] == LOST,
                         f"step {STEP_NAMES[last['step']]}")
        else:
            early = [row["index"] for row in loop.records[start:edge + 1] if row["locked"] == 1]
            first = next((row["index"] - edge for row in rows if row["locked"] == 1), None)
            checks.check("no_lock_on_slip", not early and first is not None and first > 1,
                         f"locked {len(early)} cycles up to the slip")
            checks.check("locked_later", first is not None and first == LOCK_VERDICTS + 1,
                         f"locked {first} cycles after the slip" if first is not None else "never locked")
            checks.check("not_lost", all(row["lock_lost"] == 0 for row in loop.records))
        known(loop, checks)
    finally:
        checks.save()


@cocotb.test()
async def slip_run_63(dut):
    await slip_in_run(dut, "slip_run_63", 63)


@cocotb.test()
async def slip_run_64(dut):
    await slip_in_run(dut, "slip_run_64", 64)


@cocotb.test()
async def slip_run_65(dut):
    await slip_in_run(dut, "slip_run_65", 65)


@cocotb.test()
async def slipping_loop(dut):
    """Locked loop forced three bands slower, beyond its control range."""
    checks = Checks("slipping_loop", ["locked_first", "loop_slipped", "lost", "sticky", "outputs_known"])
    try:
        loop = Loop(dut, nominal())
        await loop.start()
        locked = await lock(loop)
        checks.check("locked_first", locked is not None)
        await loop.cycles(50)
        start = len(loop.records)
        band = min(7, loop.records[-1]["band"] + 3)
        await loop.write(BAND, band)
        await loop.write(CONTROL, BAND_OVERRIDE)
        lost = await loop.until(lambda record: record["lock_lost"] == 1, 300)
        await loop.cycles(300)
        slipped = [row["index"] for row in loop.records[start:] if row["feedback_edges"] < 2]
        checks.check("loop_slipped", bool(slipped), f"{len(slipped)} cycles with a missing feedback pulse")
        checks.check("lost", lost is not None, f"{lost['index'] - start} cycles after the band step" if lost else "")
        last = loop.records[-1]
        checks.check("sticky", last["locked"] == 0 and last["lock_lost"] == 1 and last["step"] == LOST,
                     f"step {STEP_NAMES[last['step']]}")
        known(loop, checks)
    finally:
        checks.save()


@cocotb.test()
async def outside_pattern(dut):
    """Window flag forced in 3 of 16 cycles (kept), then 4 of 16 (lost)."""
    checks = Checks("outside_pattern", ["locked_first", "three_of_sixteen_kept", "four_of_sixteen_lost",
                                        "sticky", "outputs_known"])
    try:
        loop = Loop(dut, nominal())
        await loop.start()
        locked = await lock(loop)
        checks.check("locked_first", locked is not None)
        start = len(loop.records)
        loop.outside_forced = lambda index: (index - start) % 6 == 0
        await loop.cycles(300)
        kept = all(row["locked"] == 1 for row in loop.records[start:])
        checks.check("three_of_sixteen_kept", kept, "300 cycles")
        start = len(loop.records)
        loop.outside_forced = lambda index: (index - start) % 4 == 0
        lost = await loop.until(lambda record: record["locked"] == 0, 40)
        checks.check("four_of_sixteen_lost", lost is not None and lost["lock_lost"] == 1,
                     f"{lost['index'] - start} cycles" if lost else "lock kept")
        loop.outside_forced = None
        await loop.cycles(200)
        last = loop.records[-1]
        checks.check("sticky", last["locked"] == 0 and last["lock_lost"] == 1 and last["step"] == LOST,
                     f"step {STEP_NAMES[last['step']]}")
        known(loop, checks)
    finally:
        checks.save()


@cocotb.test()
async def outside_held(dut):
    """A pump leakage of 15 uA holds the loop 1.5 ns off, outside the window, without slipping."""
    checks = Checks("outside_held", ["steady_outside", "no_lock", "lock_fail", "loop_held", "outputs_known"])
    try:
        parameters = nominal()
        parameters.pump_leakage = np.full_like(parameters.pump_controls, 15e-6)
        loop = Loop(dut, parameters)
        await loop.start()
        outcome = await loop.until(settled, 3000)
        release = first_step(loop, RELEASE)
        await loop.cycles(HOLD_CYCLES)
        last = loop.records[outcome["index"] - 200:outcome["index"]] if outcome and release else []
        steady = bool(last) and all(row["feedback_edges"] == 2 and row["outside"] for row in last)
        offset = np.nanmean([abs(row["error"]) for row in last]) * 1e9 if last else float("nan")
        checks.check("steady_outside", steady,
                     f"one feedback pulse and the window flag in each of the last 200 cycles, "
                     f"mean offset {offset:.2f} ns")
        checks.check("no_lock", all(row["locked"] == 0 for row in loop.records))
        timeout = outcome["index"] - release if outcome and release else None
        checks.check("lock_fail", outcome is not None and outcome["lock_fail"] == 1 and
                     timeout is not None and abs(timeout - 800) <= 3, f"after {timeout} cycles of release")
        checks.check("loop_held", outcome is not None and held_after(loop, outcome["index"] + 1))
        known(loop, checks)
    finally:
        checks.save()


# ---------------------------------------------------------------- amplitude

@cocotb.test()
async def amplitude_short(dut):
    """Amplitude below the set point at every trim code: top code kept, flagged, search goes on."""
    await short_amplitude(dut, "amplitude_short", lambda parameters: setattr(
        parameters, "amplitude", np.linspace(0.10, 0.40, 16)))


@cocotb.test()
async def high_never(dut):
    """The detector's flag never rises, at any code."""
    await short_amplitude(dut, "high_never", forced=lambda index, high: False)


async def short_amplitude(dut, case, adjust=None, forced=None):
    """Every code tried short: 8, 12, 14 and 15, which sets the flag."""
    checks = Checks(case, ["codes_tried", "trim_top", "flagged", "sequence", "locked", "outputs_known"])
    try:
        parameters = nominal()
        if adjust:
            adjust(parameters)
        loop = Loop(dut, parameters)
        loop.high_forced = forced
        await loop.start()
        locked = await lock(loop)
        search = first_step(loop, SEARCH)
        tried = codes_tried(loop, search)
        checks.check("codes_tried", tried == [8, 12, 14, 15], "trim " + " ".join(map(str, tried)))
        trims = {row["trim"] for row in loop.records[search:]} if search else set()
        checks.check("trim_top", trims == {15}, f"trim {sorted(trims)} from the search on")
        checks.check("flagged", bool(loop.status & 0x10), f"STATUS 0x{loop.status:02x}")
        names = step_names(loop)
        checks.check("sequence", names == FULL_SEQUENCE, " ".join(names))
        checks.check("locked", locked is not None and locked["band"] == closest_band(parameters))
        known(loop, checks)
    finally:
        checks.save()


def codes_tried(loop, search):
    """Trim codes in use with the oscillator on, in order, up to the search."""
    codes = []
    for row in loop.records[loop.release_cycle:search]:
        if row["oscillator_enable"] == 1 and (not codes or codes[-1] != row["trim"]):
            codes.append(row["trim"])
    return codes


def trim_entry(loop):
    """Edge on which the trim step began, from STATUS, which lags it by a cycle."""
    record = first_step(loop, TRIMMING)
    return record - 1 if record is not None else None


def trimmed(loop, checks, parameters, locked, trim=None):
    """The trim kept, the flag clear and lock, after a disturbed trim step."""
    if trim is None:
        search = first_step(loop, SEARCH)
        trim = loop.records[search]["trim"] if search is not None else None
    checks.check("trim_result", trim == calibrated_trim(parameters),
                 f"trim {trim}, highest code at or below the set point {calibrated_trim(parameters)}")
    checks.check("flag_clear", not loop.status & 0x10, f"STATUS 0x{loop.status:02x}")
    checks.check("locked", locked is not None)
    known(loop, checks)


@cocotb.test()
async def high_late(dut):
    """The flag held low through the start step and 10 cycles into the first trim window.

    The start step decides nothing, so the trim finds the highest code at or below the
    set point and the flag stays clear.
    """
    checks = Checks("high_late", ["trim_result", "flag_clear", "locked", "outputs_known"])
    try:
        parameters = nominal()
        loop = Loop(dut, parameters)
        entry = []

        def late(index, high):
            if not entry:
                found = trim_entry(loop)
                if found is None:
                    return False
                entry.append(found)
            return high and index >= entry[0] + 10

        loop.high_forced = late
        await loop.start()
        locked = await lock(loop)
        trimmed(loop, checks, parameters, locked)
    finally:
        checks.save()


@cocotb.test()
async def high_glitch(dut):
    """The flag inverted for one cycle where a decision on a single sample would read it:
    the end of the start step and of each trim window."""
    checks = Checks("high_glitch", ["glitches", "trim_result", "flag_clear", "locked", "outputs_known"])
    try:
        parameters = nominal()
        loop = Loop(dut, parameters)
        glitched = []
        entry = []

        def glitch(index, high):
            if not entry:
                found = trim_entry(loop)
                if found is None:
                    if loop.release_cycle is not None and index == loop.release_cycle + START_END - DECISION_LAG:
                        glitched.append(index)
                        return not high
                    return high
                entry.append(found)
            offset = index - entry[0] + DECISION_LAG
            if 0 < offset <= 4 * TRIM_CYCLES and offset % TRIM_CYCLES == 0:
                glitched.append(index)
                return not high
            return high

        loop.high_forced = glitch
        await loop.start()
        locked = await lock(loop)
        search = first_step(loop, SEARCH)
        trim = loop.records[search]["trim"] if search is not None else None
        placed = bool(entry) and len(glitched) == 5 and glitched[0] == entry[0] - DECISION_LAG
        checks.check("glitches", placed, f"{len(glitched)} one-cycle glitches, the first "
                     f"{entry[0] - glitched[0] if entry and glitched else None} cycles before the trim step")
        trimmed(loop, checks, parameters, locked, trim)
    finally:
        checks.save()


# ---------------------------------------------------------------- overrides

@cocotb.test()
async def overrides(dut):
    checks = Checks("overrides", ["outputs_follow", "steps_skipped", "locked", "readback", "outputs_known"])
    try:
        loop = Loop(dut, nominal())
        await loop.start()
        await loop.write(BAND, 3)
        await loop.write(TRIM, 9)
        await loop.write(AMPLITUDE, 3)
        await loop.write(PUMP, 2)
        await loop.write(CONTROL, BAND_OVERRIDE | TRIM_OVERRIDE)
        written = len(loop.records)
        locked = await lock(loop)
        rows = loop.records[written + 1:]
        follow = all((row["band"], row["trim"], row["amplitude"], row["pump"]) == (3, 9, 3, 2) for row in rows)
        checks.check("outputs_follow", follow, "band 3, trim 9, amplitude 3, pump 2")
        names = step_names(loop)
        checks.check("steps_skipped", names == ["bias", "start", "release", "locked"], " ".join(names))
        checks.check("locked", locked is not None)
        values = [await loop.read(address) for address in (BAND, TRIM, AMPLITUDE, PUMP, CONTROL, IDENTITY)]
        checks.check("readback", values == [3, 9, 3, 2, 0x0c, 0x32],
                     " ".join("x" if value is None else f"0x{value:02x}" for value in values))
        known(loop, checks)
    finally:
        checks.save()


# ---------------------------------------------------------------- reset

@cocotb.test()
async def reset_in_search(dut):
    checks = Checks("reset_in_search", ["reset_values", "restarted", "same_result", "outputs_known"])
    try:
        parameters = nominal()
        loop = Loop(dut, parameters)
        await loop.start()
        await loop.until(lambda record: record["step"] == SEARCH, LIMIT)
        await loop.cycles(200)
        await FallingEdge(dut.reference)
        dut.reset_n.value = 0
        during = await loop.cycles(3)
        await FallingEdge(dut.reference)
        dut.reset_n.value = 1
        loop.release_cycle = len(loop.records)
        await loop.cycles(3)
        wrong = [name for name, value in RESET_VALUES.items() if during[name] != value]
        checks.check("reset_values", not wrong, "differ: " + " ".join(wrong) if wrong else "")
        locked = await lock(loop)
        names = step_names(loop)
        checks.check("restarted", names == FULL_SEQUENCE, " ".join(names))
        result = (locked["band"], locked["trim"]) if locked else None
        checks.check("same_result", result == (closest_band(parameters), calibrated_trim(parameters)),
                     f"band and trim {result}")
        known(loop, checks)
    finally:
        checks.save()


# ---------------------------------------------------------------- modulator

FEEDBACK_PS = 5000       # 200 MHz, a plain clock into feedback
FEEDBACK_LAG_PS = 1000   # its edges 1 ns after the reference's
RUN_LIMIT = 400          # reference cycles from the MODE write to the modulator running
COMPARED = 4000          # feedback cycles compared with the mirror
MEAN_CYCLES = 1 << 15
SPREAD_PERIODS = 3
SUM_BOUND = 2.01         # MASH 1-1-1's running-sum error, cycles, with the dither's drift
WORDS = [(16, 0), (16, 1), (15, 1 << 23), (15, (1 << 24) - 1), (15, (1 << 24) - 37), (16, 37),
         (15, 0xC00000), (16, 0x400000)]


def word_name(integer, fraction):
    return f"word_{integer}_{fraction:06x}"


class Stream:
    """The logic with band and trim overridden and feedback a plain clock.

    The sequence goes from the start step to release and locks on the clock, so a
    fractional MODE runs the modulator from release on. The modulus is read after
    every rising feedback edge.
    """

    def __init__(self, dut, period_ps=FEEDBACK_PS):
        self.dut = dut
        self.period_ps = period_ps
        self.values = []
        self.clocks = []

    async def start(self):
        dut = self.dut
        for name, value in INPUTS_AT_REST:
            getattr(dut, name).value = value
        self.clocks = reference_clocks(dut)
        cocotb.start_soon(self._feedback())
        cocotb.start_soon(self._read())
        await FallingEdge(dut.reference)
        for _ in range(5):
            await FallingEdge(dut.reference)
        dut.reset_n.value = 1
        for _ in range(3):
            await FallingEdge(dut.reference)
        await write(dut, BAND, 4)
        await write(dut, TRIM, 8)
        await write(dut, CONTROL, BAND_OVERRIDE | TRIM_OVERRIDE)

    async def _feedback(self):
        await Timer(FEEDBACK_LAG_PS, unit="ps")
        clock = Clock(self.dut.feedback, self.period_ps, unit="ps")
        self.clocks.append(clock)
        clock.start()

    async def _read(self):
        while True:
            await RisingEdge(self.dut.feedback)
            await ReadOnly()
            self.values.append(number(self.dut.modulus))

    async def run(self, integer, fraction, mode, count):
        """count values of the modulus from the clear at the MODE write, or None.

        The clear holds the modulus at 32, so the stream starts at the first other
        value after a 32.
        """
        mark = len(self.values)
        await program(self.dut, integer, fraction, mode)
        start = None
        for _ in range(RUN_LIMIT):
            await FallingEdge(self.dut.reference)
            cleared = next((i for i in range(mark, len(self.values)) if self.values[i] == 32), None)
            if cleared is not None:
                start = next((i for i in range(cleared, len(self.values)) if self.values[i] != 32), None)
            if start is not None:
                break
        if start is None:
            return None
        remaining = start + count - len(self.values)
        if remaining > 0:
            await Timer((remaining + 2) * self.period_ps, unit="ps")
        return self.values[start:start + count]


def compared(stream, w0, mode):
    """(passed, detail) of a stream against the mirror's, cycle by cycle."""
    if stream is None:
        return False, "the modulator never ran"
    expected = modulator.stream(w0, mode, len(stream))
    wrong = [i for i, (got, want) in enumerate(zip(stream, expected)) if got != want]
    if not wrong:
        return True, f"{len(stream)} cycles equal"
    first = wrong[0]
    return False, (f"{len(wrong)} of {len(stream)} cycles differ, the first at {first}: "
                   f"{stream[first]} against {int(expected[first])}")


def corrections(stream, w0, mode):
    """y of the stream past the latency, from the RTL's own values."""
    values = np.array([value if value is not None else -99 for value in stream[modulator.LATENCY:]])
    whole, _ = modulator.classic(w0, mode, len(values))
    return values - whole


async def words(dut, case, mode):
    checks = Checks(case, [word_name(*pair) for pair in WORDS] + ["range", "locked_through", "outputs_known"])
    try:
        bench = Stream(dut)
        await bench.start()
        lowest, highest, unlocked = 0, 0, []
        for integer, fraction in WORDS:
            w0 = modulator.word(integer, fraction)
            stream = await bench.run(integer, fraction, mode, COMPARED)
            checks.check(word_name(integer, fraction), *compared(stream, w0, mode))
            if stream is not None:
                y = corrections(stream, w0, mode)
                lowest, highest = min(lowest, int(y.min())), max(highest, int(y.max()))
            if number(dut.locked) != 1 or number(dut.fractional) != 1:
                unlocked.append(word_name(integer, fraction))
        checks.check("range", -3 <= lowest and highest <= 4, f"y from {lowest} to {highest}")
        checks.check("locked_through", not unlocked,
                     "lost lock or left fractional mode: " + " ".join(unlocked) if unlocked else "")
        missing = [name for name in ("modulus", "fractional", "doubler") if number(getattr(dut, name)) is None]
        checks.check("outputs_known", not missing and None not in bench.values,
                     "unknown: " + " ".join(missing) if missing else "")
    finally:
        checks.save()


@cocotb.test()
async def modulator_words(dut):
    """Each word's modulus stream against the mirror, dither off."""
    await words(dut, "modulator_words", FRACTIONAL | DOUBLER)


@cocotb.test()
async def modulator_words_dither(dut):
    await words(dut, "modulator_words_dither", FRACTIONAL | DOUBLER | DITHER)


@cocotb.test()
async def modulator_mean(dut):
    """The running sum of the modulus stays within the quantiser's bound of the word's."""
    checks = Checks("modulator_mean", ["mean", "mean_dither"])
    try:
        bench = Stream(dut)
        await bench.start()
        integer, fraction = word(3.17e9)
        w0 = modulator.word(integer, fraction)
        for name, mode in (("mean", FRACTIONAL | DOUBLER), ("mean_dither", FRACTIONAL | DOUBLER | DITHER)):
            stream = await bench.run(integer, fraction, mode, MEAN_CYCLES + modulator.LATENCY)
            if stream is None or None in stream:
                checks.check(name, False, "the modulator never ran or left an unknown modulus")
                continue
            values = np.array(stream[modulator.LATENCY:], dtype=float)
            target = w0 / 2 ** 24
            error = np.cumsum(values - target)
            ppm = (values.mean() - target) / target * 1e6
            checks.check(name, np.max(np.abs(error)) <= SUM_BOUND,
                         f"running sum within {np.max(np.abs(error)):.3f} cycles of the word's over "
                         f"{values.size} cycles, mean {ppm:+.3f} ppm of N")
    finally:
        checks.save()


async def spread_case(dut, case, mode, period_ps):
    checks = Checks(case, ["stream", "depth", "rate"])
    try:
        bench = Stream(dut, period_ps)
        await bench.start()
        integer, fraction = 16, 0
        w0 = modulator.word(integer, fraction)
        half = modulator.half_period(bool(mode & DOUBLER))
        stream = await bench.run(integer, fraction, mode, SPREAD_PERIODS * 2 * half + modulator.LATENCY)
        checks.check("stream", *compared(stream, w0, mode))
        try:
            if stream is None or None in stream:
                raise ValueError("the modulator never ran or left an unknown modulus")
            depth, rate = spread.spread_figures(stream[modulator.LATENCY:], 1e12 / period_ps)
        except ValueError as error:
            depth = rate = None
            detail = str(error)
        checks.check("depth", depth is not None and 4900 <= depth <= 5100,
                     f"{depth:.1f} ppm of N" if depth is not None else detail)
        checks.check("rate", rate is not None and 30e3 <= rate <= 33e3,
                     f"{rate / 1e3:.3f} kHz at {1e6 / period_ps:.0f} MHz feedback" if rate is not None else detail)
    finally:
        checks.save()


@cocotb.test()
async def modulator_spread(dut):
    """Spread at 3.2 GHz: depth and rate measured on the RTL's own modulus at 200 MHz."""
    await spread_case(dut, "modulator_spread", FRACTIONAL | DOUBLER | SPREAD, FEEDBACK_PS)


@cocotb.test()
async def modulator_spread_single(dut):
    """The same without the doubler, at 100 MHz, with its half period of 1587."""
    await spread_case(dut, "modulator_spread_single", FRACTIONAL | SPREAD, 2 * FEEDBACK_PS)


# ---------------------------------------------------------------- fractional loop

FRACTIONAL_LIMIT = 3000  # cycles to lock in fractional mode, 30 us
CHANNEL_MODE = FRACTIONAL | DOUBLER | DITHER
WINDOW_HOLD = 20         # cycles at vmid before the band step's release
SLIP_WATCH = 500         # cycles watched for a false slip
SLIP_REPORT = 6          # dropped pulse to lock_lost, cycles
OUTSIDE_FORCED = 100     # cycles with the PFD's window flag forced in fractional mode


def channel_target(hertz, mode):
    """Channel the search aims at: the word's, or the spread's centre."""
    integer, fraction = word(hertz, bool(mode & DOUBLER))
    w0 = modulator.word(integer, fraction)
    if mode & SPREAD:
        w0 -= modulator.depth(w0) / 2
    compared = 200e6 if mode & DOUBLER else 100e6
    return w0 / 2 ** 24 * compared


def fractional_band(parameters, hertz, mode):
    """Band that the model's search keeps for the channel's targets."""
    from artoq import fractional
    integer, fraction = word(hertz, bool(mode & DOUBLER))
    targets = fractional.search_targets(modulator.word(integer, fraction), bool(mode & SPREAD))
    band, _ = model.search_band(parameters, targets)
    return band


async def fractional_lock(loop, hertz, mode=CHANNEL_MODE, limit=FRACTIONAL_LIMIT):
    """Channel programmed (the MODE write restarts the sequence); the record at lock, or None."""
    integer, fraction = word(hertz, bool(mode & DOUBLER))
    await loop.program(integer, fraction, mode)
    written = len(loop.records)
    record = await loop.until(lambda record: record["locked"] == 1 and record["index"] > written, limit)
    await loop.cycles(4)
    return record


def in_mode(record, fractional):
    return record is not None and record["fractional"] == int(fractional) and record["doubler"] == int(fractional)


def followed(loop, checks):
    """Every modulus load made ahead of the logic matched the value it then made."""
    checks.check("modulus_followed", not loop.feed.wrong,
                 f"{len(loop.feed.late)} modulus loads before the logic made them, "
                 f"{len(loop.feed.wrong)} unlike the logic's")


async def search_channel(dut, case, hertz, mode=CHANNEL_MODE):
    checks = Checks(case, ["band", "locked", "mode", "window_clear", "modulus_followed", "lock_held",
                           "outputs_known"])
    try:
        parameters = nominal()
        loop = Loop(dut, parameters)
        await loop.start()
        locked = await fractional_lock(loop, hertz, mode)
        await loop.cycles(HOLD_CYCLES)
        expected = fractional_band(parameters, hertz, mode)
        rows = loop.since_release()
        released = next((row for previous, row in zip(rows, rows[1:])
                         if previous["hold"] == 1 and row["hold"] == 0), None)
        band = released["band"] if released else None
        checks.check("band", band == expected,
                     f"band {band} at release, the model's search for {channel_target(hertz, mode) / 1e6:.3f} MHz "
                     f"{expected}")
        checks.check("locked", locked is not None,
                     f"{loop.microseconds(locked):.2f} us from reset, vctrl {locked['vctrl']:.3f} V" if locked else
                     f"STATUS 0x{loop.status:02x}")
        checks.check("mode", in_mode(locked, True), "fractional and doubler on at lock")
        window = await loop.read(WINDOW)
        checks.check("window_clear", window == 0, f"WINDOW 0x{window:02x}" if window is not None else "unknown")
        followed(loop, checks)
        after = loop.records[locked["index"]:] if locked else []
        checks.check("lock_held", bool(after) and all(row["locked"] == 1 and row["lock_lost"] == 0 for row in after),
                     f"{len(after)} cycles after lock")
        known(loop, checks)
    finally:
        checks.save()


@cocotb.test()
async def fractional_3150(dut):
    await search_channel(dut, "fractional_3150", 3.15e9)


@cocotb.test()
async def fractional_3200(dut):
    await search_channel(dut, "fractional_3200", 3.2e9)


@cocotb.test()
async def fractional_3250(dut):
    await search_channel(dut, "fractional_3250", 3.25e9)


@cocotb.test()
async def fractional_spread(dut):
    """Spread on at 3.2 GHz: the search aims at the spread's centre."""
    await search_channel(dut, "fractional_spread", 3.2e9, CHANNEL_MODE | SPREAD)


# ---------------------------------------------------------------- window check

async def window_case(dut, case, hertz, mode, drift):
    """Every band moved by drift once the loop is released, as after a search at one
    temperature end, so the lock point falls outside vmid +- 0.3 V."""
    checks = Checks(case, ["outside_first", "band_stepped", "held_at_vmid", "locked_after_step",
                           "inside", "window_register", "mode", "modulus_followed", "outputs_known"])
    try:
        parameters = nominal()
        loop = Loop(dut, parameters)
        loop.drifted = shifted(parameters, drift)
        await loop.start()
        if mode:
            locked = await fractional_lock(loop, hertz, mode)
        else:
            locked = await lock(loop)
        await loop.cycles(HOLD_CYCLES)
        rows = loop.since_release()
        searched = fractional_band(parameters, hertz, mode) if mode else closest_band(parameters)
        towards = 1 if drift > 0 else -1
        released = [row["index"] for previous, row in zip(rows, rows[1:]) if previous["hold"] == 1 and row["hold"] == 0]
        second = released[-1] if len(released) >= 2 else None
        first = released[-2] if second is not None else None
        flagged = [row for row in loop.records[first:second] if row["window_low" if drift > 0 else "window_high"]] \
            if first is not None else []
        checks.check("outside_first", bool(flagged),
                     f"{len(flagged)} cycles with vctrl beyond vmid {'-' if drift > 0 else '+'} {WINDOW_SPAN} V "
                     "before the step")
        bands = [row["band"] for row in loop.records[first:]] if first is not None else []
        checks.check("band_stepped", bands and bands[0] == searched and bands[-1] == searched + towards
                     and len(set(bands)) == 2,
                     f"band {bands[0] if bands else None} to {bands[-1] if bands else None}, "
                     f"searched {searched}, expected {searched + towards}")
        held = None
        if second is not None:
            held = sum(1 for row in loop.records[first:second] if row["hold"] == 1)
        checks.check("held_at_vmid", held is not None and abs(held - WINDOW_HOLD) <= 2,
                     f"held {held} cycles between the two releases" if held is not None else
                     f"{len(released)} releases")
        early = [row["index"] for row in loop.records[loop.release_cycle:second or len(loop.records)]
                 if row["locked"] == 1]
        checks.check("locked_after_step", locked is not None and not early and second is not None
                     and locked["index"] > second,
                     f"lock {locked['index'] - second if locked and second else None} cycles after the second "
                     f"release, {len(early)} locked cycles before it")
        voltage = locked["vctrl"] if locked else None
        checks.check("inside", voltage is not None and abs(voltage - parameters.vmid) < WINDOW_SPAN,
                     f"vctrl {voltage:.3f} V at lock" if voltage is not None else "never locked")
        expected = (0x01 if drift > 0 else 0x02) | 0x04
        window = await loop.read(WINDOW)
        checks.check("window_register", window == expected,
                     f"WINDOW 0x{window:02x}, 0x{expected:02x} expected" if window is not None else "unknown")
        checks.check("mode", in_mode(locked, bool(mode)), "fractional" if mode else "integer")
        followed(loop, checks)
        known(loop, checks)
    finally:
        checks.save()


@cocotb.test()
async def window_integer(dut):
    """Bands 110 MHz faster after the search: vctrl settles low, the code rises by one."""
    await window_case(dut, "window_integer", 3.2e9, 0, 110e6)


@cocotb.test()
async def window_fractional(dut):
    """Bands 90 MHz slower after the search at 3.2 GHz: vctrl settles high, the code falls by one."""
    await window_case(dut, "window_fractional", 3.2e9, CHANNEL_MODE, -90e6)


# ---------------------------------------------------------------- fractional slip

async def fractional_slip(dut, case, duty, delay_ps=None):
    """Locked in fractional mode with an uneven reference: no false slip; then one feedback
    pulse dropped on the logic's input, and later a whole reference period of them; with
    delay_ps, the doubler's line at that length and each crossing's settling checked."""
    names = ["locked", "no_false_slip", "outside_ignored", "pulse_caught", "period_caught", "modulus_followed"]
    names += ["crossing_settled"] if delay_ps is not None else []
    checks = Checks(case, names + ["outputs_known"])
    try:
        loop = Loop(dut, nominal(), duty=duty, delay_ps=delay_ps or DOUBLER_DELAY_PS)
        crossings = Crossings(dut) if delay_ps is not None else None
        await loop.start()
        if crossings:
            crossings.start()
        await loop.write(CONTROL, RELOCK)
        locked = await fractional_lock(loop, 3.2e9)
        checks.check("locked", in_mode(locked, True),
                     f"{loop.microseconds(locked):.2f} us from reset" if locked else f"STATUS 0x{loop.status:02x}")
        await loop.cycles(SLIP_WATCH)
        watched = loop.records[locked["index"]:] if locked else []
        checks.check("no_false_slip", bool(watched) and all(row["locked"] == 1 and row["lock_lost"] == 0
                                                            for row in watched),
                     f"{len(watched)} cycles at {duty:.0%} duty")

        # PFD window flag forced, which fractional mode ignores
        start = len(loop.records)
        loop.outside_forced = lambda index: True
        await loop.cycles(OUTSIDE_FORCED)
        loop.outside_forced = None
        forced = loop.records[start:]
        checks.check("outside_ignored", bool(forced) and all(row["locked"] == 1 for row in forced),
                     f"{len(forced)} cycles with the window flag forced")

        for name, pulses in (("pulse_caught", 1), ("period_caught", 2)):
            again = await loop.until(lambda record: record["locked"] == 1, FRACTIONAL_LIMIT)
            await loop.cycles(50)
            drop = len(loop.records) + 5
            loop.dropped[drop] = pulses
            lost = await loop.until(lambda record: record["locked"] == 0, 40)
            delay = lost["index"] - drop if lost else None
            dropped = f"{pulses} dropped pulse{'s' if pulses > 1 else ''}"
            checks.check(name, again is not None and lost is not None and delay <= SLIP_REPORT
                         and lost["lock_lost"] == 1,
                         f"lock fell {delay} cycles after {dropped}" if lost else f"lock kept after {dropped}")
        followed(loop, checks)
        if crossings:
            crossings.check(checks)
        known(loop, checks)
    finally:
        checks.save()


@cocotb.test()
async def fractional_slip_45(dut):
    await fractional_slip(dut, "fractional_slip_45", 0.45)


@cocotb.test()
async def fractional_slip_55(dut):
    await fractional_slip(dut, "fractional_slip_55", 0.55)


# ---------------------------------------------------------------- line ends

# The doubler's line at each end of its range over the corners (1.85 and 4.1 ns)
# with the reference's duty at 45 and 55%, in integer mode and in fractional mode
# with the doubler: lock, then a dropped pulse caught as a slip
for _end, _delay in zip(("short", "long"), LINE_ENDS_PS):
    for _duty in (45, 55):
        _name = f"slip_{_end}_line_{_duty}"

        async def _integer(dut, name=_name, duty=_duty / 100, delay=_delay):
            await swallowed_pulse(dut, name, False, duty, delay)

        _integer.__name__ = _integer.__qualname__ = _name
        globals()[_name] = cocotb.test()(_integer)

        _name = f"fractional_slip_{_end}_line_{_duty}"

        async def _fractional(dut, name=_name, duty=_duty / 100, delay=_delay):
            await fractional_slip(dut, name, duty, delay)

        _fractional.__name__ = _fractional.__qualname__ = _name
        globals()[_name] = cocotb.test()(_fractional)


# ---------------------------------------------------------------- mode change

@cocotb.test()
async def mode_change(dut):
    """MODE written while locked, integer to fractional and back: each write restarts the
    sequence, lock returns in the new mode and lock_lost stays clear."""
    checks = Checks("mode_change", ["locked_integer", "restarted", "locked_fractional", "restarted_back",
                                    "locked_back", "never_lost", "modulus_followed", "outputs_known"])
    try:
        loop = Loop(dut, nominal())
        await loop.start()
        first = await lock(loop)
        checks.check("locked_integer", in_mode(first, False))
        await loop.cycles(100)

        for restarted, locked_name, mode in (("restarted", "locked_fractional", CHANNEL_MODE),
                                             ("restarted_back", "locked_back", 0)):
            written = len(loop.records)
            record = await fractional_lock(loop, 3.2e9, mode)
            steps = [row["step"] for row in loop.records[written:]]
            order = [step for i, step in enumerate(steps) if i == 0 or step != steps[i - 1]]
            names = [STEP_NAMES[step] for step in order]
            checks.check(restarted, names[-6:] == FULL_SEQUENCE and BIAS in order,
                         " ".join(names))
            checks.check(locked_name, in_mode(record, bool(mode)),
                         f"{(record['index'] - written) * 1e-2:.2f} us after the write" if record else "no lock")
            await loop.cycles(100)
        checks.check("never_lost", all(row["lock_lost"] == 0 for row in loop.records) and not loop.status & 0x08,
                     f"STATUS 0x{loop.status:02x}")
        followed(loop, checks)
        known(loop, checks)
    finally:
        checks.save()
