# ============================================================================
# crossings.py  Each block's shortest bench at the corner crossings
# ============================================================================
"""Runs the oscillator, quadrature, dividers, bias and peak detector, pump and
PFD benches once at each crossing of the corners, and writes
runs/crossings.txt with their figures and a pass or miss for each check."""

import argparse
import importlib.util
import os
import pathlib
import re
import subprocess
import sys
import threading
import tomllib
import traceback

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from artoq import spice  # noqa: E402
import dividers  # noqa: E402

RUNS = ROOT / "build" / "crossings"
REPORT = ROOT / "runs" / "crossings.txt"
PROCESSES = 3
CROSSINGS = ["ss_cold", "ff_hot", "ss_rc_low", "ff_rc_high"]
NUMBER = r"([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)"

# Cells each sign-off deck instantiates
CELLS = {
    "vco": ["bias", "vco", "coil", "driver", "divide2", "peakdetector"],
    "quadrature": ["coil", "bias", "driver", "phases", "polyphase", "buffer"],
}

# Block budgets
PUMP_MISMATCH_PCT = 2.0
PUMP_WINDOW = [0.5, 0.9, 1.3]
PFD_WINDOW_PS = 1000

# Start-up sequence, from en: the bias wait, then the trim after the start step
BIAS_WAIT_NS = 1000
TRIM_START_NS = 1500
FILTER_MATCH = 0.1


def setting(name):
    """The crossing's corner and its overrides of the corner's own settings."""
    corner, overrides = dividers.SETTINGS[name]
    values = dict(spice.corners()[corner])
    values.update(overrides)
    return corner, overrides, values


def describe(name):
    corner, overrides, values = setting(name)
    return (f"{name}: process {values['process']}, {values['vdd']:g} V, {values['temp']:g} C,"
            f" res {values.get('res', 'typ')}, cap {values.get('cap', 'typ')}")


def limits():
    """Limits of the rows checked here, by row name, from the locked file and pll.toml."""
    found = {}
    for path in (ROOT / "signoff" / "pll.limits.toml", ROOT / "signoff" / "pll.toml"):
        with open(path, "rb") as handle:
            for row in tomllib.load(handle).get("spec", []):
                found[row["name"]] = (row.get("min"), row.get("max"))
    return found


# ---------------------------------------------------------------- process tokens

class Tokens:
    """At most PROCESSES ngspice processes at once; a job takes as many as it runs."""

    def __init__(self, count):
        self.free = count
        self.condition = threading.Condition()

    def take(self, count):
        with self.condition:
            self.condition.wait_for(lambda: self.free >= count)
            self.free -= count

    def give(self, count):
        with self.condition:
            self.free += count
            self.condition.notify_all()


# ---------------------------------------------------------------- checks

class Result:
    """Figures and checks of one bench at one crossing."""

    def __init__(self, bench, crossing):
        self.bench = bench
        self.crossing = crossing
        self.figures = []
        self.checks = []
        self.notes = []

    def figure(self, name, value, unit=""):
        self.figures.append((name, value, unit))

    def check(self, label, ok):
        self.checks.append((label, bool(ok)))

    def fail(self, reason):
        self.checks.append((f"bench ran: {reason}", False))

    def missed(self):
        return [label for label, ok in self.checks if not ok]


def within(value, low, high):
    return (low is None or value >= low) and (high is None or value <= high)


def span(low, high, unit):
    if low is not None and high is not None:
        return f"{low:g} to {high:g} {unit}"
    return f"at least {low:g} {unit}" if low is not None else f"at most {high:g} {unit}"


def printed(log, name):
    """Every value of 'name = number' in a log, in order."""
    return [float(value) for value in re.findall(rf"^\s*{name}\s*=\s*{NUMBER}\s*$", log, re.M)]


def applied(folder, name):
    """Each deck run under folder carries the crossing's temperature, supply and models."""
    corner, overrides, values = setting(name)
    rescap = (f"res_{spice.RESCAP[values.get('res', 'typ')]}"
              f"__cap_{spice.RESCAP[values.get('cap', 'typ')]}.spice")
    decks = list(pathlib.Path(folder).rglob("run.sp"))
    if not decks:
        return False
    for deck in decks:
        text = deck.read_text()
        if (f".temp {values['temp']}" not in text or f".param vdd={values['vdd']}" not in text
                or f"corners/{values['process']}.spice" not in text or rescap not in text):
            return False
    return True


# ---------------------------------------------------------------- decks of signoff benches

def compose(bench, name, params=None):
    """A sign-off deck with the crossing's models and the cells it instantiates."""
    corner, overrides, values = setting(name)
    title, body = (ROOT / "benches" / f"{bench}.sp").read_text().split("\n", 1)
    for key, value in (params or {}).items():
        body, count = re.subn(rf"^\.param {key}\s*=.*$", f".param {key}   = {value}", body, flags=re.M)
        if count != 1:
            raise ValueError(f"no single .param {key} line in benches/{bench}.sp")
    includes = [f".include {ROOT / 'spice' / cell}.spice" for cell in CELLS[bench]]
    return "\n".join([title, spice.header(corner, **overrides), ".option seed=1", *includes, body])


def vco(name, folder, rows):
    result = Result("vco (benches/vco.sp)", name)
    try:
        log = spice.run(compose("vco", name), folder)
    except RuntimeError as error:
        # The deck echoes an error line for a run that does not oscillate
        # and goes on, so its figures are still read
        log = (folder / "run.log").read_text() if (folder / "run.log").exists() else ""
        errors = [line for line in log.splitlines() if line.lower().startswith("error")]
        result.fail(f"{error}; {'; '.join(errors[:3])}")
    names = {"f_low_ghz": "GHz", "f_high_ghz": "GHz", "overlap_mhz": "MHz",
             "amplitude_min_v": "V", "amplitude_max_v": "V", "switch_vdg_max_v": "V",
             "pair_stress_v": "V", "varactor_gate_well_v": "V"}
    found = {}
    for figure, unit in names.items():
        values = printed(log, figure)
        if not values:
            result.fail(f"no {figure} in the log")
            return result
        found[figure] = values[-1]
        result.figure(figure, values[-1], unit)
    gains = printed(log, "gain_mhz_per_v")
    if len(gains) != 3:
        result.fail(f"{len(gains)} gain_mhz_per_v values, expected 3")
        return result
    result.figure("gain_mhz_per_v", f"{min(gains):.1f} to {max(gains):.1f}", "MHz/V")
    locked = re.findall(r"^trim code (\S+), locking band (\S+)", log, re.M)
    if locked:
        result.notes.append(f"trim code {locked[-1][0]}, locking band {locked[-1][1]}")
    for row, figure in (("range_low", "f_low_ghz"), ("range_high", "f_high_ghz"),
                        ("band_overlap", "overlap_mhz")):
        low, high = rows[row]
        unit = names[figure]
        result.check(f"{row}, {span(low, high, unit)}", within(found[figure], low, high))
    low, high = rows["gain_window"]
    result.check(f"gain_window (project row), {span(low, high, 'MHz/V')}",
                 all(within(gain, low, high) for gain in gains))
    low, high = rows["pair_stress"]
    result.check(f"pair_stress (project row), {span(low, high, 'V')}",
                 within(found["pair_stress_v"], low, high))
    return result


def quadrature(name, folder, rows):
    result = Result("quadrature (benches/quadrature.sp, fout 3.2 GHz, no mismatch)", name)
    corner, overrides, values = setting(name)
    try:
        spice.run(compose("quadrature", name, {"fout": "3.2e9"}), folder)
    except RuntimeError as error:
        result.fail(str(error))
        return result
    post = subprocess.run([sys.executable, "-m", "artoq.quadrature_post"], cwd=ROOT,
                          capture_output=True, text=True,
                          env={**os.environ, "SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": str(values["vdd"])})
    if post.returncode != 0:
        result.fail(f"quadrature_post: {post.stderr.strip()}")
        return result
    errors = printed(post.stdout, "phase_error_deg")
    duties = printed(post.stdout, "duty_pct")
    if len(errors) != 4 or len(duties) != 4:
        result.fail(f"{len(errors)} phase errors and {len(duties)} duties, expected 4 each")
        return result
    result.figure("phase_error_deg", " ".join(f"{value:+.2f}" for value in errors), "deg")
    result.figure("duty_pct", " ".join(f"{value:.2f}" for value in duties), "%")
    low, high = rows["iq_phase_error"]
    result.check(f"iq_phase_error, {span(low, high, 'deg')}",
                 all(within(value, low, high) for value in errors))
    low, high = rows["duty_cycle"]
    result.check(f"duty_cycle, {span(low, high, '%')}", all(within(value, low, high) for value in duties))
    return result


# ---------------------------------------------------------------- script benches

def script(command, folder):
    """Run one bench script; return its output, or raise on a non-zero exit."""
    folder.mkdir(parents=True, exist_ok=True)
    run = subprocess.run([sys.executable, *command], cwd=ROOT, capture_output=True, text=True)
    (folder / "bench.log").write_text(run.stdout + run.stderr)
    if run.returncode not in (0, 1) or "Traceback" in run.stderr or not run.stdout.strip():
        tail = (run.stderr.strip().splitlines() or ["no output"])[-1]
        raise RuntimeError(f"exit {run.returncode}: {tail}")
    return run.stdout, run.returncode


def divider(name, folder, rows):
    result = Result("dividers (benches/dividers.py)", name)
    try:
        output, code = script(["benches/dividers.py", name, "--short", "--runs", str(folder)], folder)
    except RuntimeError as error:
        result.fail(str(error))
        return result
    counts = {}
    for figure in ("divide2_failures", "divide16_failures", "divide2_free_run_ghz", "divide2_ma",
                   "divide2_input_ff"):
        values = printed(output, figure)
        if not values:
            result.fail(f"no {figure} in the output")
            return result
        counts[figure] = values[-1]
        result.figure(figure, values[-1], {"divide2_ma": "mA", "divide2_input_ff": "fF",
                                           "divide2_free_run_ghz": "GHz"}.get(figure, ""))
    drives = ", ".join(f"{1e3*drive:.0f}" for drive in dividers.SHORT_DRIVES)
    result.check(f"divide2 divides by 2 at {drives} mV peak drive, 2.8 to 3.6 GHz",
                 counts["divide2_failures"] == 0)
    result.check("divide16 counts 16 (tap) and 32 (fb)", counts["divide16_failures"] == 0)
    return result


def module_command(module, name, folder, argv):
    """Arguments that run a bench script's main with the crossing's models."""
    return ["benches/crossings.py", "--module", module, "--crossing", name, "--folder", str(folder),
            "--", *argv]


def bias(name, folder, rows):
    result = Result("bias (benches/bias.py)", name)
    corner, overrides, values = setting(name)
    argv = ["--corner", corner, "--temp", str(values["temp"]), "--vdd", str(values["vdd"]), "--only", "bias"]
    try:
        output, code = script(module_command("bias", name, folder, argv), folder)
    except RuntimeError as error:
        result.fail(str(error))
        return result
    if not applied(folder, name):
        result.fail("a deck without the crossing's models")
        return result
    lines = [line.strip() for line in output.splitlines() if line.startswith("  ") and "CPU" not in line]
    if not lines:
        result.fail("no figures in the output")
        return result
    result.notes += lines
    startup = re.search(r"start-up to 1%\s+(\S+) ns from en", output)
    timer = re.search(rf"switches open {NUMBER} ns \(nfets\), {NUMBER} ns \(pfets\)", output)
    impedance = re.search(rf"vvar0 {NUMBER} ohm\s+vvar1 {NUMBER} ohm\s+vvar2 {NUMBER} ohm", output)
    if not startup or not timer or not impedance:
        result.fail("no start-up, filter timer or filter impedance line in the output")
        return result
    # A start-up that never settles prints inf, which is a miss
    settle = float(startup.group(1))
    opened = [float(timer.group(1)), float(timer.group(2))]
    impedances = [float(value) for value in impedance.groups()]
    result.figure("startup_ns", settle, "ns")
    result.figure("filter_timer_ns", f"{opened[0]:.0f} {opened[1]:.0f}", "ns (nfets, pfets)")
    result.check(f"every output within 1% by the end of the bias wait, {BIAS_WAIT_NS} ns after en",
                 settle <= BIAS_WAIT_NS)
    result.check(f"filter switches open after the start-up and before the trim, {TRIM_START_NS} ns after en",
                 all(settle < value < TRIM_START_NS for value in opened))
    result.check(f"each filter's source impedance within {FILTER_MATCH:.0%} of vvar0's (no switch leakage)",
                 all(abs(value / impedances[0] - 1) <= FILTER_MATCH for value in impedances))
    return result


def detector(name, folder, rows):
    result = Result("peak detector (benches/bias.py, code 10)", name)
    corner, overrides, values = setting(name)
    argv = ["--corner", corner, "--temp", str(values["temp"]), "--vdd", str(values["vdd"]),
            "--only", "pd", "--codes", "2"]
    try:
        output, code = script(module_command("bias", name, folder, argv), folder)
    except RuntimeError as error:
        result.fail(str(error))
        return result
    if not applied(folder, name):
        result.fail("a deck without the crossing's models")
        return result
    result.notes += [line.strip() for line in output.splitlines() if line.startswith("  ") and "CPU" not in line]
    source = re.search(rf"lowest rectifier source {NUMBER} V", output)
    trip = re.search(rf"trip {NUMBER} V peak \(set {NUMBER}\)", output)
    if not source or not trip:
        result.fail("no detector trip or rectifier source level in the output")
        return result
    result.figure("detector_trip_v", float(trip.group(1)), "V peak")
    result.figure("rectifier_source_min_v", float(source.group(1)), "V")
    result.check("rectifier source above 0 V (tank-side junctions reverse-biased)",
                 float(source.group(1)) > 0)
    return result


def pump(name, folder, rows):
    result = Result("pump and PFD (benches/pump.py, benches/pfd.sp)", name)
    corner, overrides, values = setting(name)
    argv = ["--corner", corner, "--vdd", str(values["vdd"]), "--vctrl", *map(str, PUMP_WINDOW)]
    try:
        output, code = script(module_command("pump", name, folder / "pump", argv), folder / "pump")
        pfd_output, code = script(module_command("pump", name, folder / "pfd",
                                                 argv[:4] + ["--vctrl", "0.9", "--pfd"]), folder / "pfd")
    except RuntimeError as error:
        result.fail(str(error))
        return result
    if not applied(folder, name):
        result.fail("a deck without the crossing's models")
        return result
    mismatch = [float(value) for value in re.findall(rf"^\s*mismatch\s+{NUMBER} %", output, re.M)]
    if len(mismatch) != len(PUMP_WINDOW):
        result.fail(f"{len(mismatch)} mismatch values, expected {len(PUMP_WINDOW)}")
        return result
    result.figure("pump_mismatch_pct", " ".join(f"{value:+.3f}" for value in mismatch),
                  f"% at {', '.join(map(str, PUMP_WINDOW))} V")
    ranges = re.findall(r"range\s+(\S+) to (\S+) V", output)
    if ranges:
        result.figure("pump_range_v", f"{ranges[0][0]} to {ranges[0][1]}", "V")
    result.check(f"pump mismatch under {PUMP_MISMATCH_PCT:g}% over "
                 f"{PUMP_WINDOW[0]} to {PUMP_WINDOW[-1]} V",
                 all(abs(value) < PUMP_MISMATCH_PCT for value in mismatch))
    cycles = re.findall(r"^\s+(\d+)\s+(-?\d+)\s+(\d+)\s+(\d+)\s+(-?\d+)\s+\S+\s+\S+\s+(\d)\s+\S+\s*$",
                        pfd_output, re.M)
    if len(cycles) != 9:
        result.fail(f"{len(cycles)} PFD cycles in the output, expected 9")
        return result
    result.figure("pfd_up_ps", " ".join(cycle[2] for cycle in cycles), "ps, cycles 1 to 9")
    result.figure("pfd_dn_ps", " ".join(cycle[3] for cycle in cycles), "ps")
    result.figure("pfd_outside", " ".join(cycle[5] for cycle in cycles), "")
    offset = re.search(rf"static phase offset\s+{NUMBER} ps", pfd_output)
    if offset:
        result.figure("pfd_static_offset_ps", float(offset.group(1)), "ps")
    expected = [int(abs(int(cycle[1])) > PFD_WINDOW_PS) for cycle in cycles]
    result.check(f"outside high exactly after the cycles off by more than {PFD_WINDOW_PS} ps",
                 [int(cycle[5]) for cycle in cycles] == expected)
    return result


# ---------------------------------------------------------------- module mode

def run_module(module, name, folder, argv):
    """A bench script's main with header() held to the crossing and its run
    folders under folder. bias.py and pump.py take no res, cap or (pump)
    temperature setting, so header() fills in what its caller leaves out."""
    corner, overrides, values = setting(name)
    fill = {key: values[key] for key in ("process", "res", "cap", "temp", "vdd") if key in values}
    original = spice.header

    def header(corner, **given):
        for key, value in fill.items():
            if given.get(key) is None:
                given[key] = value
        return original(corner, **given)

    spice.header = header
    spec = importlib.util.spec_from_file_location(f"{module}_crossing", ROOT / "benches" / f"{module}.py")
    bench = importlib.util.module_from_spec(spec)
    # Registered, so its worker processes can find its functions
    sys.modules[spec.name] = bench
    spec.loader.exec_module(bench)
    bench.RUNS = pathlib.Path(folder)
    sys.argv = [f"{module}.py", *argv]
    return bench.main()


# ---------------------------------------------------------------- report

BENCHES = [("detector", detector, 1), ("vco", vco, 1), ("dividers", divider, 2), ("bias", bias, 1),
           ("pump", pump, 1), ("quadrature", quadrature, 1)]


def job(tokens, bench, function, weight, name, rows, results):
    try:
        folder = RUNS / name / bench
        result = function(name, folder, rows)
    except Exception as error:  # noqa: BLE001
        result = Result(bench, name)
        result.fail(f"{type(error).__name__}: {error}")
        (RUNS / name).mkdir(parents=True, exist_ok=True)
        (RUNS / name / f"{bench}.traceback").write_text(traceback.format_exc())
    finally:
        tokens.give(weight)
    results[(name, bench)] = result


REPORT_ORDER = ["vco", "quadrature", "dividers", "bias", "detector", "pump"]


def write(results, names, benches):
    benches = [bench for bench in REPORT_ORDER if bench in benches]
    lines = ["# Generated by make crossings (benches/crossings.py); schematic simulations",
             "# Each block's shortest bench once at each crossing of the corners, nominal"
             " devices (no mismatch samples), run folders under build/crossings.", ""]
    misses = []
    for name in names:
        lines.append(f"## {describe(name)}")
        for bench in benches:
            result = results[(name, bench)]
            lines.append(f"{result.bench}")
            for figure, value, unit in result.figures:
                text = f"{value:.4g}" if isinstance(value, float) else str(value)
                lines.append(f"  {figure} = {text} {unit}".rstrip())
            for note in result.notes:
                lines.append(f"  | {note}")
            for label, ok in result.checks:
                lines.append(f"  {'pass' if ok else 'MISS'}  {label}")
                if not ok:
                    misses.append(f"{name}, {bench}: {label}")
        lines.append("")
    lines.append(f"## Summary: {len(misses)} missed")
    lines += [f"  MISS  {miss}" for miss in misses]
    REPORT.parent.mkdir(parents=True, exist_ok=True)
    REPORT.write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return len(misses)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--crossings", nargs="+", default=CROSSINGS, choices=CROSSINGS)
    parser.add_argument("--benches", nargs="+", default=[bench for bench, _, _ in BENCHES],
                        choices=[bench for bench, _, _ in BENCHES])
    parser.add_argument("--processes", type=int, default=PROCESSES, help="ngspice processes at once")
    parser.add_argument("--module", help=argparse.SUPPRESS)
    parser.add_argument("--crossing", help=argparse.SUPPRESS)
    parser.add_argument("--folder", help=argparse.SUPPRESS)
    parser.add_argument("rest", nargs=argparse.REMAINDER, help=argparse.SUPPRESS)
    arguments = parser.parse_args()
    if arguments.module:
        rest = arguments.rest[1:] if arguments.rest[:1] == ["--"] else arguments.rest
        return run_module(arguments.module, arguments.crossing, arguments.folder, rest)

    rows = limits()
    if arguments.processes < 2:
        parser.error("the dividers bench runs two processes")
    tokens = Tokens(arguments.processes)
    results = {}
    threads = []
    # Longest jobs first, each started once its processes are free
    for bench, function, weight in BENCHES:
        if bench not in arguments.benches:
            continue
        for name in arguments.crossings:
            tokens.take(weight)
            thread = threading.Thread(target=job, args=(tokens, bench, function, weight, name, rows, results))
            thread.start()
            threads.append(thread)
    for thread in threads:
        thread.join()
    missed = write(results, arguments.crossings, arguments.benches)
    return 0 if missed == 0 else 1


if __name__ == "__main__":
    sys.exit(main())
