#!/usr/bin/env python3
# ============================================================================
# run.py  Logic bench, reset test and cold start runner
# ============================================================================

import argparse
import json
import os
import pathlib
import shutil
import sys
import tempfile
import xml.etree.ElementTree as ElementTree

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parent.parent
for folder in (ROOT, HERE):
    if str(folder) not in sys.path:
        sys.path.insert(0, str(folder))

TOP = "calibration"
SEED = 1
CHANNELS = (3.15e9, 3.25e9)      # fractional range, N of 15.75 to 16.25 at 200 MHz

LOGIC_CASES = [
    "nominal_lock", "bands_high", "bands_low",
    "near_high_45", "near_high_56", "near_low_45", "near_low_56",
    *[f"near_{side}_{megahertz}_phase_{eighths}" for side in ("high", "low")
      for megahertz in (45, 56) for eighths in (1, 2, 3)],
    "tap_phase_0", "tap_phase_1", "tap_phase_2", "tap_phase_3",
    "dead_tap", "half_rate_tap",
    "slip", "relock", "slip_run_63", "slip_run_64", "slip_run_65", "slipping_loop", "outside_pattern", "outside_held",
    "amplitude_short", "high_never", "high_late", "high_glitch", "overrides", "reset_in_search",
    "modulator_words", "modulator_words_dither", "modulator_mean", "modulator_spread", "modulator_spread_single",
    "fractional_3150", "fractional_3200", "fractional_3250", "fractional_spread",
    "window_integer", "window_fractional", "fractional_slip_45", "fractional_slip_55", "mode_change",
    *[f"{kind}_{end}_line_{duty}" for kind in ("slip", "fractional_slip") for end in ("short", "long")
      for duty in (45, 55)],
]


class BenchError(RuntimeError):
    """A simulation that could not run or left no result."""


# ---------------------------------------------------------------- simulation

def base_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    return pathlib.Path(folder) if folder else ROOT / "build" / "logic"


def simulate(folder, module, cases, environment):
    """Build the logic and run the cocotb cases; (results.xml path, log path)."""
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        raise BenchError("Icarus Verilog (iverilog, vvp) is not on PATH")
    sources = sorted((ROOT / "rtl").glob("*.sv"))
    if not sources:
        raise BenchError("no sources in rtl/")
    try:
        from cocotb_tools.runner import get_runner
    except ImportError as error:
        raise BenchError(f"cocotb is not installed: {error}") from error

    folder.mkdir(parents=True, exist_ok=True)
    log = folder / f"{module}.log"
    results = folder / f"{module}.xml"
    results.unlink(missing_ok=True)
    runner = get_runner("icarus")
    try:
        runner.build(sources=sources, hdl_toplevel=TOP, build_dir=folder / f"{module}_sim",
                     timescale=("1ns", "1ps"), always=True, log_file=folder / f"{module}_build.log")
        runner.test(test_module=module, hdl_toplevel=TOP, build_dir=folder / f"{module}_sim",
                    test_dir=folder, results_xml=str(results), testcase=cases, seed=SEED,
                    extra_env=environment, log_file=log)
    except (Exception, SystemExit) as error:
        raise BenchError(f"simulation of {module} failed: {error!r}; see {log}") from error
    if not results.exists():
        raise BenchError(f"no result file from {module}; see {log}")
    return results, log


def failed_cases(results):
    """Names of cocotb tests that failed or errored, and of those that ran."""
    tree = ElementTree.parse(results)
    ran, failed = [], []
    for testcase in tree.iter("testcase"):
        name = testcase.get("name")
        ran.append(name)
        if testcase.find("failure") is not None or testcase.find("error") is not None:
            failed.append(name)
    return ran, failed


def read_checks(path):
    if not path.exists():
        return []
    with open(path) as handle:
        return [json.loads(line) for line in handle if line.strip()]


# ---------------------------------------------------------------- logic bench

def crossings(folder):
    """The delayed reference's flops that the reference's read, listed for the cases."""
    import domains
    try:
        found = domains.crossings(sorted((ROOT / "rtl").glob("*.sv")), TOP, "reference_delayed", "reference")
    except domains.DomainError as error:
        raise BenchError(f"crossings: {error}") from error
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "crossings.json"
    with open(path, "w") as handle:
        json.dump(found, handle)
    return path


def logic():
    folder = base_folder()
    checks = folder / "logic_checks.jsonl"
    checks.unlink(missing_ok=True)
    environment = {"LOGIC_RESULTS": str(checks), "LOGIC_CROSSINGS": str(crossings(folder))}
    results, _ = simulate(folder, "cases", LOGIC_CASES, environment)
    ran, failed = failed_cases(results)
    if not ran:
        raise BenchError("no case ran; see cases.log")
    records = read_checks(checks)

    failures = 0
    for case in LOGIC_CASES:
        print(case)
        own = [record for record in records if record["case"] == case]
        for record in own:
            mark = "pass" if record["passed"] else "miss"
            failures += not record["passed"]
            detail = f"  ({record['detail']})" if record["detail"] else ""
            print(f"  {mark}  {record['check']}{detail}")
        if not own:
            failures += 1
            print("  miss  results (the case left no checks)")
        if case not in ran:
            failures += 1
            print("  miss  ran (absent from the result file)")
        elif case in failed:
            failures += 1
            print("  miss  ran (the case raised; see its log)")
    print(f"failures = {failures}")
    return 0


# ---------------------------------------------------------------- reset test

def reset():
    folder = base_folder()
    record = folder / "reset_state.json"
    record.unlink(missing_ok=True)
    results, log = simulate(folder, "reset_state", ["reset_state"], {"RESET_RESULTS": str(record)})
    _, failed = failed_cases(results)
    if failed or not record.exists():
        raise BenchError(f"the reset test did not finish; see {log}")
    with open(record) as handle:
        found = json.load(handle)
    if found["instants"] < 1:
        raise BenchError("the reset test looked at no output")
    print(f"reset with tap and feedback stopped, outputs read at {found['instants']} instants")
    for name, moment in found["unknown"].items():
        print(f"  unknown  {name}  (first at {moment})")
    print(f"unknown_outputs = {len(found['unknown'])}")
    return 0


# ---------------------------------------------------------------- cold start

def cold_start(parameters, channel=None):
    """Time from reset to lock (us) of the logic around a Parameters' loop, in
    fractional mode at a channel (Hz) when one is given.

    Raises BenchError when the simulation can't run or the loop does not lock
    within 40 us, or locks in the wrong mode.
    """
    base = base_folder()
    base.mkdir(parents=True, exist_ok=True)
    folder = pathlib.Path(tempfile.mkdtemp(prefix="cold-", dir=base))
    source = folder / "parameters.json"
    parameters.save(source)
    record = folder / "startup.json"
    environment = {"LOOP_PARAMETERS": str(source), "STARTUP_RESULTS": str(record)}
    if channel is not None:
        environment["LOOP_CHANNEL"] = repr(float(channel))
    results, log = simulate(folder, "startup", ["cold_start"], environment)
    _, failed = failed_cases(results)
    if failed or not record.exists():
        raise BenchError(f"the cold start did not finish; see {log}")
    with open(record) as handle:
        found = json.load(handle)
    if found["lock_time_us"] is None:
        raise BenchError(f"no lock within 40 us (band {found.get('band')}, trim {found.get('trim')}, "
                         f"STATUS 0x{found.get('status', 0):02x}); see {folder}")
    if found.get("fractional") != int(channel is not None):
        raise BenchError(f"locked with fractional {found.get('fractional')}; see {folder}")
    shutil.rmtree(folder, ignore_errors=True)
    return float(found["lock_time_us"])


def cold(path, channel=None):
    from artoq import model
    if path is None:
        raise BenchError("cold needs --parameters FILE")
    try:
        parameters = model.Parameters.load(path)
    except (OSError, ValueError, TypeError) as error:
        raise BenchError(f"can't read parameters from {path}: {error}") from error
    if channel is not None and not CHANNELS[0] <= channel <= CHANNELS[1]:
        raise BenchError(f"channel {channel:.6g} Hz lies outside {CHANNELS[0]:.4g} to {CHANNELS[1]:.4g} Hz")
    print(f"lock_time_us = {cold_start(parameters, channel):.3f}")
    return 0


# ---------------------------------------------------------------- entry

def main():
    parser = argparse.ArgumentParser(description="Logic bench, reset test and cold start")
    parser.add_argument("bench", choices=("logic", "reset", "cold"))
    parser.add_argument("--parameters", help="Parameters JSON for the cold start")
    parser.add_argument("--channel", type=float, help="fractional cold start at this output frequency, Hz")
    arguments = parser.parse_args()
    try:
        if arguments.bench == "logic":
            return logic()
        if arguments.bench == "reset":
            return reset()
        return cold(arguments.parameters, arguments.channel)
    except BenchError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
