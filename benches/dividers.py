# ============================================================================
# dividers.py  divide2 sensitivity curve and divide16 count
# ============================================================================
"""divide2 driven as by the followers, over input frequency and drive, at the
corners and crossings; divide16's counts on the same runs. Schematic."""

import argparse
import concurrent.futures
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from artoq import spice  # noqa: E402

DECK = ROOT / "benches" / "dividers.sp"
RUNS = ROOT / "build" / "dividers"
BLOCKS = [ROOT / "spice" / f"{block}.spice" for block in ("bias", "divide2", "divide16")]
WORKERS = 2

# Corners and crossings: (corner, overrides of header())
SETTINGS = {
    "tt": ("tt", {}),
    "ss": ("ss", {}),
    "ff": ("ff", {}),
    "ss_cold": ("ss", {"temp": -40, "vdd": 1.71}),
    "ff_hot": ("ff", {"temp": 105, "vdd": 1.71}),
    "ss_rc_low": ("ss", {"res": "low", "cap": "low"}),
    "ff_rc_high": ("ff", {"res": "high", "cap": "high"}),
}

# Drive, peak on each side: 0.19 V at the 0.45 V tank set point, 0.31 to
# 0.33 V at the largest tank swing (0.83 V), from the driver and network
# loaded as in benches/quadrature.sp
NOMINAL = 0.19
HALF = 0.095
LARGEST = 0.34
FREQUENCIES = [2.8e9, 3.0e9, 3.2e9, 3.4e9, 3.6e9]
DRIVES = [0.02, 0.03, 0.045, 0.06, 0.075, 0.095, 0.13, 0.19, 0.26, 0.34]
SHORT_DRIVES = [HALF, NOMINAL, LARGEST]

# Input cycles: settling, then counted
SETTLE = 40
WINDOW = 64
CHAIN_SETTLE = 40
CHAIN_WINDOW = 136
CHAIN_POINTS = [(2.8e9, HALF), (3.6e9, HALF), (3.2e9, NOMINAL), (2.8e9, LARGEST), (3.6e9, LARGEST)]
# Largest error of one output period, input cycles
TOLERANCE = 0.25
# Free-running point: no drive, time step as at this input
FREE = 3.2e9


# ---------------------------------------------------------------- deck

def name(fin, amp, chain=False):
    return f"{'chain' if chain else 'point'}_{fin/1e6:.0f}_{1e3*amp:.0f}"


def free_run(folder, vdd):
    """Output frequency with no drive, in GHz; 0 when it does not oscillate."""
    data = load(folder, name(FREE, 0))
    edges = rising(data[:, 0], data[:, 1], 0.2*vdd, 0.8*vdd)
    if len(edges) < 3:
        return 0.0
    return 1e-9*(len(edges) - 1)/(edges[-1] - edges[0])


def commands(fin, amp, chain):
    """One transient: settle, then save the counted window."""
    settle, window = (CHAIN_SETTLE, CHAIN_WINDOW) if chain else (SETTLE, WINDOW)
    start, stop = settle/fin, (settle + window)/fin
    saved = "v(half) v(tap) v(fb)"
    if chain:
        saved += " i(vdivide2) i(vdivide16) v(drive_p) v(in_p) i(vibias)"
    return transient(name(fin, amp, chain), fin, amp, start, stop, saved)


def transient(label, fin, amp, start, stop, saved, after=()):
    """Control lines of one point: its input, a reset, the transient at 50 steps an
    input cycle, its saved nets in LABEL.txt, then `after` and a done marker."""
    return "\n".join([
        f"alterparam fin = {fin:g}",
        f"alterparam amp = {amp:g}",
        "reset",
        f"tran 1p {stop:.6g} {start:.6g} {1/(50*fin):.4g}",
        f"wrdata {label}.txt {saved}",
        *after,
        f"echo \"done {label}\"",
        "destroy all",
    ])


def build(setting, points):
    """The deck with the setting's models, both blocks and one transient a point."""
    corner, overrides = SETTINGS[setting]
    text = DECK.read_text()
    title, body = text.split("\n", 1)
    includes = [spice.header(corner, **overrides)] + [f".include {block}" for block in BLOCKS]
    control = "\n".join(commands(fin, amp, chain) for fin, amp, chain in points)
    if body.count("* points\n") != 1:
        raise ValueError("no '* points' line in the deck's control block")
    body = body.replace("* points\n", control + "\n")
    return "\n".join([title, *includes, body])


# ---------------------------------------------------------------- measures

def rising(time, wave, low, high):
    """Rising edges with hysteresis: times the wave crosses the middle going up,
    counted only after it has been below low and then reaches high."""
    middle = 0.5*(low + high)
    edges = []
    armed = False
    index = 0
    below = wave < low
    above = wave > high
    for index in range(len(wave)):
        if below[index]:
            armed = True
        elif above[index] and armed:
            armed = False
            back = index
            while back > 0 and wave[back - 1] > middle:
                back -= 1
            if back == 0:
                continue
            t0, t1 = time[back - 1], time[back]
            v0, v1 = wave[back - 1], wave[back]
            edges.append(t0 + (middle - v0)*(t1 - t0)/(v1 - v0))
    return np.array(edges)


def ratio_ok(edges, fin, ratio, start, stop):
    """Every interval between rising edges is ratio input cycles, and the edges
    cover the window with no gap at either end."""
    period = ratio/fin
    if len(edges) < 2:
        return False
    cycles = np.diff(edges)*fin
    if np.any(np.abs(cycles - ratio) > TOLERANCE):
        return False
    return edges[0] - start < period*(1 + TOLERANCE) and stop - edges[-1] < period*(1 + TOLERANCE)


def load(folder, label):
    path = folder / f"{label}.txt"
    if not path.exists():
        raise RuntimeError(f"{path}: not written, see run.log")
    data = np.loadtxt(path)
    if data.ndim != 2 or len(data) < 20:
        raise RuntimeError(f"{path}: no waveform")
    return data


def measure(folder, fin, amp, chain, vdd):
    """Division checks of one point from its saved window."""
    data = load(folder, name(fin, amp, chain))
    time = data[:, 0]
    start, stop = time[0], time[-1]
    low, high = 0.2*vdd, 0.8*vdd
    result = {"divide2": ratio_ok(rising(time, data[:, 1], low, high), fin, 2, start, stop)}
    if chain:
        result["tap"] = ratio_ok(rising(time, data[:, 3], low, high), fin, 16, start, stop)
        result["fb"] = ratio_ok(rising(time, data[:, 5], low, high), fin, 32, start, stop)
        span = stop - start
        result["divide2_ma"] = -1e3*np.trapezoid(data[:, 7], time)/span
        result["divide16_ma"] = -1e3*np.trapezoid(data[:, 9], time)/span
        result["ibias_ua"] = 1e6*np.trapezoid(data[:, 15], time)/span
        # Input capacitance from the fundamental of the current into in_p
        current = (data[:, 11] - data[:, 13])/50
        voltage = data[:, 13]
        phase = 2*np.pi*fin*time
        i_c, i_s = np.trapezoid(current*np.cos(phase), time), np.trapezoid(current*np.sin(phase), time)
        v_c, v_s = np.trapezoid(voltage*np.cos(phase), time), np.trapezoid(voltage*np.sin(phase), time)
        result["input_ff"] = 1e15*(i_c*v_s - i_s*v_c)/(v_c*v_c + v_s*v_s)/(2*np.pi*fin)
    return result


def run_points(setting, points, folder):
    log = spice.run(build(setting, points), folder)
    missing = [name(fin, amp, chain) for fin, amp, chain in points
               if f"done {name(fin, amp, chain)}" not in log]
    if missing:
        raise RuntimeError(f"{folder}: no transient for {', '.join(missing)}")
    return folder


def sweep(setting, folder, chain_only=False, drives=None):
    """Every point of one setting, split over the workers."""
    corner, overrides = SETTINGS[setting]
    vdd = overrides.get("vdd", spice.corners()[corner]["vdd"])
    points = [(fin, amp, True) for fin, amp in CHAIN_POINTS]
    if not chain_only:
        points.append((FREE, 0.0, False))
        points += [(fin, amp, False) for fin in FREQUENCIES for amp in drives or DRIVES]
    shares = [points[index::WORKERS] for index in range(WORKERS)]
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        jobs = [pool.submit(run_points, setting, share, folder / f"worker{index}")
                for index, share in enumerate(shares) if share]
        folders = [job.result() for job in jobs]
    results = {}
    for index, share in enumerate(shares):
        for fin, amp, chain in share:
            if amp == 0:
                results["free"] = free_run(folders[index], vdd)
            else:
                results[(fin, amp, chain)] = measure(folders[index], fin, amp, chain, vdd)
    return results


# ---------------------------------------------------------------- report

def report(setting, results, chain_only=False, drives=None):
    """Figures as name = number lines; returns the count of failures."""
    short = drives is not None
    drives = drives or DRIVES
    corner, overrides = SETTINGS[setting]
    described = ", ".join(f"{key} {value}" for key, value in overrides.items())
    print(f"# {setting}: corner {corner}" + (f", {described}" if described else "")
          + " (schematic, benches/dividers.sp)")
    failures = 0
    if not chain_only:
        print("# drive mV  " + "  ".join(f"{fin/1e9:.1f}G" for fin in FREQUENCIES))
        for amp in drives:
            marks = ["  ok" if results[(fin, amp, False)]["divide2"] else "FAIL" for fin in FREQUENCIES]
            print(f"# {1e3*amp:8.0f}  " + "  ".join(marks))
        for fin in FREQUENCIES if not short else []:
            passing = [results[(fin, amp, False)]["divide2"] for amp in drives]
            least = None
            for index in range(len(drives) - 1, -1, -1):
                if not passing[index]:
                    break
                least = drives[index]
            value = f"{1e3*least:.0f}" if least is not None else "nan"
            print(f"divide2_min_drive_mv_{fin/1e6:.0f}mhz = {value}")
        failures = sum(1 for fin in FREQUENCIES for amp in drives
                       if amp >= HALF - 1e-9 and not results[(fin, amp, False)]["divide2"])
    chain_failures = 0
    for fin, amp in CHAIN_POINTS:
        result = results[(fin, amp, True)]
        failures += 0 if result["divide2"] else 1
        chain_failures += 0 if result["tap"] and result["fb"] else 1
    if "free" in results:
        print(f"divide2_free_run_ghz = {results['free']:.3f}")
    print(f"divide2_failures = {failures}")
    print(f"divide16_failures = {chain_failures}")
    nominal = results[(3.2e9, NOMINAL, True)]
    print(f"ibias_div_ua = {nominal['ibias_ua']:.1f}")
    print(f"divide2_ma = {nominal['divide2_ma']:.3f}")
    print(f"divide16_ma = {nominal['divide16_ma']:.3f}")
    print(f"divide2_input_ff = {nominal['input_ff']:.1f}")
    return failures + chain_failures


def main():
    parser = argparse.ArgumentParser(description="divide2 sensitivity and divide16 count")
    parser.add_argument("settings", nargs="*", help="corners and crossings: "
                        + ", ".join(SETTINGS) + " (all when none is named)")
    parser.add_argument("--chain", action="store_true", help="only the divide16 count points")
    parser.add_argument("--short", action="store_true",
                        help="only half the nominal, the nominal and the largest drive")
    parser.add_argument("--runs", type=pathlib.Path, default=RUNS, help="folder for run folders")
    arguments = parser.parse_args()
    settings = arguments.settings or list(SETTINGS)
    unknown = [setting for setting in settings if setting not in SETTINGS]
    if unknown:
        parser.error(f"unknown setting {', '.join(unknown)}")
    drives = SHORT_DRIVES if arguments.short else None
    total = 0
    for setting in settings:
        results = sweep(setting, arguments.runs.resolve() / setting, arguments.chain, drives)
        total += report(setting, results, arguments.chain, drives)
    print("division " + ("exact at every point" if total == 0 else f"WRONG at {total} points"))
    return 0 if total == 0 else 1


if __name__ == "__main__":
    sys.exit(main())
