# ============================================================================
# prescaler.py  prescaler 2/3 count at the corners and crossings
# ============================================================================
"""The prescaler driven as by the followers and commanded by flops on its
output; every output period is checked against the modulus its commands ask
for. Schematic."""

import argparse
import concurrent.futures
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from artoq import spice  # noqa: E402
from artoq.measure import crossings  # noqa: E402
from dividers import NOMINAL, HALF, LARGEST, SETTINGS, TOLERANCE, load, rising, transient  # noqa: E402

DECK = ROOT / "benches" / "prescaler.sp"
RUNS = ROOT / "build" / "prescaler"
BLOCKS = [ROOT / "spice" / f"{block}.spice" for block in ("bias", "prescaler")]
WORKERS = 2

DRIVES = [HALF, NOMINAL, LARGEST]
FREQUENCIES = [3.2e9]
WIDE = [2.8e9, 3.6e9]
# Command nets: straight from the flops, or through the late chain
TIMINGS = {"early": ("x", "mod_q"), "late": ("p_late", "mod_late")}

# Input cycles: settling, then counted (about 45 output cycles)
SETTLE = 40
WINDOW = 100
# Commands are read this long before the output edge that ends their cycle
READ_AHEAD = 10e-12
# Shortest delay from the input's crossing to out's rising edge
SHORTEST = 0.1e-9


# ---------------------------------------------------------------- deck

def name(timing, fin, amp):
    return f"{timing}_{fin/1e6:.0f}_{1e3*amp:.0f}"


def commands(timing, fin, amp, stop=None):
    """One transient: settle, then save the counted window."""
    start = SETTLE/fin
    stop = stop or (SETTLE + WINDOW)/fin
    saved = "v(out) v(p) v(mod_in) v(in_p) v(in_n) i(vprescaler) i(vibias) i(vstimulus)"
    return transient(name(timing, fin, amp), fin, amp, start, stop, saved,
                     after=["rusage trantime traniter tranpoints"])


def build(setting, timing, points, stop=None):
    """The deck with the setting's models, the blocks, the chosen command nets
    and one transient a point."""
    corner, overrides = SETTINGS[setting]
    text = DECK.read_text()
    title, body = text.split("\n", 1)
    includes = [spice.header(corner, **overrides)] + [f".include {block}" for block in BLOCKS]
    p_net, mod_net = TIMINGS[timing]
    instance = "\n".join([
        f"Xprescaler in_p in_n p mod_in out ibias vddp 0 prescaler",
        f"Vcommand_p   {p_net}  p       0",
        f"Vcommand_mod {mod_net}  mod_in  0",
    ])
    control = "\n".join(commands(timing, fin, amp, stop) for fin, amp in points)
    for marker in ("* commands\n", "* points\n"):
        if body.count(marker) != 1:
            raise ValueError(f"no single '{marker.strip()}' line in the deck")
    body = body.replace("* commands\n", instance + "\n").replace("* points\n", control + "\n")
    return "\n".join([title, *includes, body])


# ---------------------------------------------------------------- measures

def measure(folder, timing, fin, amp, vdd):
    """Counts of one point against its commands, delays and currents."""
    data = load(folder, name(timing, fin, amp))
    time = data[:, 0]
    out, p, mod = data[:, 1], data[:, 3], data[:, 5]
    clock = data[:, 7] - data[:, 9]
    start, stop = time[0], time[-1]
    edges = rising(time, out, 0.2*vdd, 0.8*vdd)
    result = {"edges": len(edges), "ok": False}
    if len(edges) < 4:
        return result
    cycles = np.diff(edges)*fin
    counts = np.rint(cycles)
    # the commands of each output cycle, read just before the edge ending it
    reads = edges[1:] - READ_AHEAD
    command = (np.interp(reads, time, mod) > vdd/2) & (np.interp(reads, time, p) > vdd/2)
    expected = 2 + command[:-1].astype(int)
    exact = (np.all(np.abs(cycles - counts) <= TOLERANCE)
             and np.all(counts[1:] == expected)
             and edges[0] - start < 3.5/fin and stop - edges[-1] < 3.5/fin)
    result.update(ok=bool(exact), cycles=len(cycles), swallows=int(np.sum(counts == 3)),
                  commanded=int(np.sum(command[:-1])),
                  wrong=int(np.sum(counts[1:] != expected) + np.sum(np.abs(cycles - counts) > TOLERANCE)))
    # command changes after the output's rising edge
    changes = np.sort(np.concatenate([crossings(time, wave, vdd/2, direction)
                                      for wave in (mod, p) for direction in ("rise", "fall")]))
    after = [change - edges[edges <= change][-1] for change in changes if np.any(edges <= change)]
    if after:
        result["command_ns"] = (1e9*min(after), 1e9*max(after))
    # delay from the crossing where in_n rises above in_p to out's rising
    # edge, taken as 0.1 ns to 0.1 ns plus an input cycle
    falls = crossings(time, clock, 0.0, "fall")
    delays = [edge - falls[falls < edge - SHORTEST][-1] for edge in edges if np.any(falls < edge - SHORTEST)]
    if delays:
        result["delay_ps"] = (1e12*min(delays), 1e12*np.mean(delays), 1e12*max(delays))
    span = stop - start
    result["prescaler_ma"] = -1e3*np.trapezoid(data[:, 11], time)/span
    result["ibias_ua"] = 1e6*np.trapezoid(data[:, 13], time)/span
    result["stimulus_ma"] = -1e3*np.trapezoid(data[:, 15], time)/span
    return result


def run_points(setting, timing, points, folder, stop=None):
    log = spice.run(build(setting, timing, points, stop), folder)
    missing = [name(timing, fin, amp) for fin, amp in points if f"done {name(timing, fin, amp)}" not in log]
    if missing:
        raise RuntimeError(f"{folder}: no transient for {', '.join(missing)}")
    return folder


def sweep(setting, folder, frequencies, drives, timings, workers=WORKERS):
    """Every point of one setting, one run per timing and frequency."""
    corner, overrides = SETTINGS[setting]
    vdd = overrides.get("vdd", spice.corners()[corner]["vdd"])
    runs = [(timing, fin) for timing in timings for fin in frequencies]
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        jobs = {(timing, fin): pool.submit(run_points, setting, timing, [(fin, amp) for amp in drives],
                                           folder / f"{timing}_{fin/1e6:.0f}")
                for timing, fin in runs}
        folders = {key: job.result() for key, job in jobs.items()}
    return {(timing, fin, amp): measure(folders[(timing, fin)], timing, fin, amp, vdd)
            for timing, fin in runs for amp in drives}


# ---------------------------------------------------------------- report

def report(setting, results):
    """Figures as name = number lines; returns the count of failures."""
    corner, overrides = SETTINGS[setting]
    described = ", ".join(f"{key} {value}" for key, value in overrides.items())
    print(f"# {setting}: corner {corner}" + (f", {described}" if described else "")
          + " (schematic, benches/prescaler.sp)")
    failures = 0
    for (timing, fin, amp), result in sorted(results.items()):
        label = f"{timing:5s} {fin/1e9:.1f} GHz {1e3*amp:3.0f} mV"
        if result.get("cycles") is None:
            print(f"# {label}  FAIL  {result['edges']} output edges")
            failures += 1
            continue
        failures += 0 if result["ok"] else 1
        low, high = result.get("command_ns", (float("nan"),)*2)
        delay = result.get("delay_ps", (float("nan"),)*3)
        print(f"# {label}  {'  ok' if result['ok'] else 'FAIL'}  cycles {result['cycles']}"
              f"  swallows {result['swallows']}/{result['commanded']}  wrong {result['wrong']}"
              f"  commands {low:.3f} to {high:.3f} ns  delay {delay[0]:.1f} {delay[1]:.1f} {delay[2]:.1f} ps"
              f"  prescaler {result['prescaler_ma']:.3f} mA  ibias {result['ibias_ua']:.1f} uA"
              f"  stimulus {result['stimulus_ma']:.3f} mA")
    print(f"prescaler_failures = {failures}")
    return failures


def main():
    parser = argparse.ArgumentParser(description="prescaler 2/3 count")
    parser.add_argument("settings", nargs="*", help="corners and crossings: "
                        + ", ".join(SETTINGS) + " (all when none is named)")
    parser.add_argument("--wide", action="store_true", help="2.8 and 3.6 GHz besides 3.2 GHz")
    parser.add_argument("--timing", choices=list(TIMINGS), action="append",
                        help="command nets (both when none is named)")
    parser.add_argument("--drive", type=float, action="append", help="peak drive a side, V")
    parser.add_argument("--runs", type=pathlib.Path, default=RUNS, help="folder for run folders")
    arguments = parser.parse_args()
    settings = arguments.settings or list(SETTINGS)
    unknown = [setting for setting in settings if setting not in SETTINGS]
    if unknown:
        parser.error(f"unknown setting {', '.join(unknown)}")
    frequencies = FREQUENCIES + (WIDE if arguments.wide else [])
    timings = arguments.timing or list(TIMINGS)
    drives = arguments.drive or DRIVES
    total = 0
    for setting in settings:
        results = sweep(setting, arguments.runs.resolve() / setting, frequencies, drives, timings)
        total += report(setting, results)
    print("division " + ("exact at every point" if total == 0 else f"WRONG at {total} points"))
    return 0 if total == 0 else 1


if __name__ == "__main__":
    sys.exit(main())
