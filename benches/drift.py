#!/usr/bin/env python3
# ============================================================================
# drift.py  Lock voltage drift of a fixed band over temperature
# ============================================================================
"""Lock voltage drift of the locking band from -40 to 105 C, schematic simulation."""

import argparse
import concurrent.futures
import pathlib
import re
import resource
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from artoq import spice  # noqa: E402

DECK = ROOT / "benches" / "drift.sp"
RUNS = ROOT / "build" / "drift"
BIAS = ROOT / "spice" / "bias.spice"
BLOCKS = ["vco", "coil", "driver", "divide2"]

COLD = -40
HOT = 105
REFERENCE = 27
TAIL = 50e-6
TAIL_COEFFICIENT = 3.3e-3
FLAT = {"idrv": 50e-6, "idiv": 50e-6}

# Process corners with both supplies
CASES = [("tt", 1.8), ("ss", 1.71), ("ss", 1.89), ("ff", 1.89), ("ff", 1.71)]

# Lock points, and the largest drift the window allows
LOCKS = (0.54, 0.90, 1.26)
LIMIT = 0.12

# Control points at the other temperature, and for the gain
GRID = np.round(np.arange(0.1, 1.71, 0.2), 3)
GAIN_GRID = np.round(np.arange(0.50, 1.301, 0.04), 3)
GAIN_AT = (0.54, 0.90, 1.26)
GAIN_CORNERS = [("tt", 1.8, 27), ("ss", 1.71, 105), ("ff", 1.89, -40)]
GAIN = 190
GAIN_SPREAD = 0.15

# The oscillator, driver and divider as the bias block's loads
BIAS_LOADS = """Artoq bias currents into their receivers
Vdd       vdd        0          {vdd}
Vmid      vmid       0          {vdd/2}
Vvar      vvar       0          {vdd/2}
Xbias     vdd vco_sink drv_sink div_source pd_source ref_source bias_mid
+         bias_var0 bias_var1 bias_var2 bias_set 0 vdd vdd 0 bias
Vvco      ibias_vco  vco_sink   0
Vdriver   ibias_drv  drv_sink   0
Vdivide   div_source ibias_div  0
Xvco      0 0 vmid 0 0 0 0 0 0 0 ibias_vco vvar vvar vvar vmid vdd vdd 0 vco
Xdriver   0 0 drive_p drive_n ibias_drv vdd 0 driver
Xdivide2  drive_p drive_n half ibias_div vdd 0 divide2
XLp       pd_source  pd_source  0 0  sky130_fd_pr__nfet_01v8  w=1  l=0.5  ad=0.29  as=0.29  pd=2.58  ps=2.58
XLr       ref_source ref_source 0 0  sky130_fd_pr__nfet_01v8  w=2  l=0.5  ad=0.58  as=0.58  pd=4.58  ps=4.58
.control
set num_threads=1
op
print i(Vvco) i(Vdriver) i(Vdivide)
.endc
.end
"""


# ---------------------------------------------------------------- runs

def header(corner, vdd, temp, blocks):
    lines = [spice.header(corner, temp=temp, vdd=vdd)]
    return "\n".join(lines + [f".include {ROOT / 'spice' / block}.spice" for block in blocks])


def bias_currents(corner, vdd, temp):
    """The bias block's currents into the oscillator, driver and divider."""
    title, body = BIAS_LOADS.split("\n", 1)
    deck = "\n".join([title, header(corner, vdd, temp, ["bias", *BLOCKS]), body])
    log = spice.run(deck, RUNS / f"bias_{corner}_{vdd:g}_{temp}")
    currents = {}
    for key, source in (("ivco", "vvco"), ("idrv", "vdriver"), ("idiv", "vdivide")):
        found = re.search(rf"^i\({source}\)\s*=\s*(\S+)", log, re.M | re.I)
        if not found:
            raise RuntimeError(f"no current through {source} in the bias run")
        currents[key] = abs(float(found.group(1)))
    return currents


def bias_settings():
    """Varactor biases at 27 C (V) and their common slope (mV/K), from the bias block's line."""
    found = re.search(r"^\.param\s+vvar0_v\s*=\s*(\S+)\s+vvar1_v\s*=\s*(\S+)\s+vvar2_v\s*=\s*(\S+)"
                      r"\s+vvar_slope\s*=\s*(\S+)\s*$", BIAS.read_text(), re.M)
    if not found:
        raise RuntimeError(f"no varactor bias line in {BIAS}")
    values = [float(value) for value in found.groups()]
    return tuple(values[:3]), values[3]


def varactor_biases(temp, slope):
    """vvar0..2 at this temperature."""
    return [bias + slope * 1e-3 * (temp - REFERENCE) for bias in bias_settings()[0]]


def ideal_currents(temp):
    """The tail reference rising like the coil's loss, flat driver and divider references."""
    return {"ivco": TAIL * (1 + TAIL_COEFFICIENT * (temp - REFERENCE)), **FLAT}


def measure(name, corner, vdd, temp, points, band=-1, trim=-1, slope=0.0, currents=None):
    """Frequency and amplitude at the control points; band -1 searches."""
    points = np.atleast_1d(np.asarray(points, dtype=float))
    parameters = {"band": band, "trim": trim, "count": len(points), **(currents or ideal_currents(temp))}
    for index, bias in enumerate(varactor_biases(temp, slope)):
        parameters[f"vvar{index}"] = round(bias, 6)
    title, body = DECK.read_text().split("\n", 1)
    body = body.replace("CONTROL_POINTS", " ".join(f"{point:.6g}" for point in points))
    lines = [title, header(corner, vdd, temp, BLOCKS)]
    lines += [f".param {key}={value}" for key, value in parameters.items()]
    log = spice.run("\n".join(lines) + "\n" + body, RUNS / name)

    rows = re.findall(r"^point (\S+) (\S+) (\S+) (\S+)\s*$", log, re.M)
    if len(rows) != len(points):
        raise RuntimeError(f"{name}: {len(rows)} of {len(points)} points printed")
    data = np.array(rows, dtype=float)
    if band < 0:
        setting = re.search(r"^setting (\S+) (\S+)\s*$", log, re.M)
        if not setting:
            raise RuntimeError(f"{name}: no band and trim printed")
        band, trim = (int(float(value)) for value in setting.groups())
    return {"band": band, "trim": trim, "vctrl": data[:, 0], "freq": data[:, 1],
            "settling": abs(data[:, 1] - data[:, 2]) * 1e3, "amplitude": data[:, 3]}


def parallel(jobs):
    """At most three ngspice runs at a time."""
    with concurrent.futures.ThreadPoolExecutor(max_workers=3) as pool:
        futures = [pool.submit(measure, *arguments, **options) for arguments, options in jobs]
        return [future.result() for future in futures]


# ---------------------------------------------------------------- analysis

def crossing(vctrl, freq, target):
    """First control voltage where the frequency reaches the target, cubic through four points."""
    changes = np.nonzero(np.diff(np.sign(freq - target)) != 0)[0]
    if len(changes) == 0:
        return None
    low = int(changes[0])
    first = max(0, min(low - 1, len(vctrl) - 4))
    chosen = slice(first, first + 4)
    span = vctrl[low + 1] - vctrl[low]
    for root in np.roots(np.polyfit(vctrl[chosen] - vctrl[low], freq[chosen] - target, 3)):
        if abs(root.imag) < 1e-9 and 0 <= root.real <= span:
            return vctrl[low] + root.real
    return vctrl[low] + span * (target - freq[low]) / (freq[low + 1] - freq[low])


def drift(corner, vdd, slope=0.0, block=False):
    """Locks searched at each temperature end, and the control each needs at the other end."""
    label = f"{corner}_{vdd:g}_{'block' if block else 'ideal'}_{slope:g}"
    currents = {temp: bias_currents(corner, vdd, temp) if block else ideal_currents(temp)
                for temp in (COLD, HOT)}
    common = {"slope": slope}

    locks = parallel([((f"{label}_lock_{temp}", corner, vdd, temp, LOCKS),
                       {**common, "currents": currents[temp]}) for temp in (COLD, HOT)])
    pairs = list(zip(locks, (HOT, COLD)))
    held = parallel([((f"{label}_hold_{temp}", corner, vdd, temp, GRID),
                      {**common, "currents": currents[temp], "band": lock["band"], "trim": lock["trim"]})
                     for lock, temp in pairs])

    # Interpolated points, checked by a run at each
    estimates = []
    for lock, curve in zip(locks, held):
        estimates.append([crossing(curve["vctrl"], curve["freq"], target) for target in lock["freq"]])
    checks = parallel([((f"{label}_check_{temp}", corner, vdd, temp, [v for v in found if v is not None]),
                        {**common, "currents": currents[temp], "band": lock["band"], "trim": lock["trim"]})
                       for (lock, temp), found in zip(pairs, estimates) if any(v is not None for v in found)])

    rows = []
    checks = iter(checks)
    for (lock, temp), curve, found in zip(pairs, held, estimates):
        check = next(checks) if any(v is not None for v in found) else None
        index = 0
        for vctrl, target, estimate in zip(LOCKS, lock["freq"], found):
            start = COLD if temp == HOT else HOT
            row = {"corner": corner, "vdd": vdd, "from": start, "to": temp,
                   "band": lock["band"], "trim": lock["trim"], "lock": vctrl, "freq": target,
                   "lock_amplitude": lock["amplitude"][LOCKS.index(vctrl)], "needed": None,
                   "tail": (currents[start]["ivco"] * 1e6, currents[temp]["ivco"] * 1e6)}
            if estimate is not None:
                slope = np.interp(estimate, curve["vctrl"][1:], np.diff(curve["freq"]) / np.diff(curve["vctrl"]))
                error = (target - check["freq"][index]) / slope
                row.update(needed=estimate + error, correction=error * 1e3,
                           settling=check["settling"][index], amplitude=check["amplitude"][index])
                index += 1
            else:
                row.update(reach=curve["freq"].max(), amplitude=curve["amplitude"].max())
            rows.append(row)
    return rows


def shift_fit(rows):
    """The common coefficient (mV/K) that best centres the drifts, treating it as a shift in control."""
    signed = [(row["needed"] - row["lock"]) * (1 if row["to"] == HOT else -1) for row in rows
              if row["needed"] is not None]
    if not signed:
        raise RuntimeError("no lock point reached at the other temperature")
    shift = -(max(signed) + min(signed)) / 2
    return shift / (HOT - COLD) * 1e3, (max(signed) - min(signed)) / 2 * 1e3


def gains(runs):
    """Centred gains of the locking band, searched at each corner as the calibration does."""
    jobs = [((f"gain_{corner}_{vdd:g}_{temp}_{slope:g}", corner, vdd, temp, GAIN_GRID),
             {"slope": slope}) for corner, vdd, temp, slope in runs]
    results = []
    middle = GAIN_GRID[1:-1]
    for curve in parallel(jobs):
        centred = (curve["freq"][2:] - curve["freq"][:-2]) * 1e3 / (GAIN_GRID[2:] - GAIN_GRID[:-2])
        results.append((curve, {at: centred[np.argmin(abs(middle - at))] for at in GAIN_AT}, centred))
    return results


# ---------------------------------------------------------------- report

def print_drift(title, rows):
    print(f"\n{title}")
    print("case        lock at  band  trim  lock V  needed V  drift mV  amplitude V    ibias_vco uA"
          "  check mV  settle MHz")
    for row in rows:
        case = f"{row['corner']} {row['vdd']:.2f} V"
        start = f"{row['from']:>4} C"
        if row["needed"] is None:
            print(f"{case:<11} {start:>7}  {row['band']:>4}  {row['trim']:>4}  {row['lock']:6.2f}"
                  f"  not reached at {row['to']} C: at most {row['reach']:.4f} GHz against {row['freq']:.4f},"
                  f" amplitude up to {row['amplitude']:.3f} V")
            continue
        drifted = (row["needed"] - row["lock"]) * 1e3
        print(f"{case:<11} {start:>7}  {row['band']:>4}  {row['trim']:>4}  {row['lock']:6.2f}"
              f"  {row['needed']:8.3f}  {drifted:+8.0f}  {row['lock_amplitude']:5.3f} > {row['amplitude']:5.3f}"
              f"  {row['tail'][0]:5.1f} > {row['tail'][1]:5.1f}"
              f"  {row['correction']:+8.1f}  {row['settling']:10.2f}")
    reached = [row for row in rows if row["needed"] is not None]
    if reached:
        drifts = [(row["needed"] - row["lock"]) * 1e3 for row in reached]
        print(f"drift_max_mv = {max(drifts):.1f}")
        print(f"drift_min_mv = {min(drifts):.1f}")
        print(f"needed_max_v = {max(row['needed'] for row in reached):.3f}")
        print(f"needed_min_v = {min(row['needed'] for row in reached):.3f}")
        print(f"beyond_limit = {sum(abs(drifted) > LIMIT * 1e3 for drifted in drifts)}")
    print(f"not_reached = {len(rows) - len(reached)}")


def print_gains(runs, measured):
    low, high = GAIN * (1 - GAIN_SPREAD), GAIN * (1 + GAIN_SPREAD)
    print(f"\nLocking band's gain, {low:.1f} to {high:.1f} MHz/V at 0.54, 0.90 and 1.26 V")
    print("corner  temp  slope mV/K  band  trim  gain at 0.54 / 0.90 / 1.26 V  window min..max MHz/V")
    for (corner, vdd, temp, slope), (curve, at, centred) in zip(runs, measured):
        outside = sum(not low <= at[point] <= high for point in GAIN_AT)
        print(f"{corner:<6}  {temp:>4}  {slope:+10.2f}  {curve['band']:>4}  {curve['trim']:>4}"
              f"  {at[0.54]:7.1f} {at[0.90]:7.1f} {at[1.26]:7.1f}"
              f"        {centred.min():6.1f}..{centred.max():.1f}{'  missed' if outside else ''}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", action="append", help="process corner, tt ss or ff (repeatable)")
    parser.add_argument("--slope", type=float, help="common vvar slope, mV/K (default: the bias block's line)")
    parser.add_argument("--tail", choices=("ideal", "block"), default="ideal",
                        help="oscillator tail reference: ideal, rising 3.3e-3/K, or the bias block's")
    parser.add_argument("--gains", action="store_true", help="also sweep the locking band's gain at each corner")
    arguments = parser.parse_args()
    cases = [case for case in CASES if not arguments.corner or case[0] in arguments.corner]
    biases, slope = bias_settings()
    slope = slope if arguments.slope is None else arguments.slope
    before = resource.getrusage(resource.RUSAGE_CHILDREN)

    print(f"vvar0..2 at 27 C: {', '.join(f'{bias:.3f}' for bias in biases)} V, slope {slope:+.2f} mV/K")
    for temp in (COLD, HOT):
        print(f"vvar0..2 at {temp} C: {', '.join(f'{bias:.3f}' for bias in varactor_biases(temp, slope))} V")
    tail = "the bias block's tail reference" if arguments.tail == "block" else \
        f"ideal tail reference, {TAIL * 1e6:.0f} uA at 27 C rising {TAIL_COEFFICIENT:.1e}/K"
    rows = [row for corner, vdd in cases for row in drift(corner, vdd, slope, block=arguments.tail == "block")]
    print_drift(f"Band and trim searched at one end, held at the other; {tail}", rows)
    fitted, worst = shift_fit(rows)
    print(f"centring_slope_mv_per_k = {slope + fitted:.3f}")
    print(f"centred_drift_mv = {worst:.1f}")

    if arguments.gains:
        runs = [(corner, vdd, temp, slope) for corner, vdd, temp in GAIN_CORNERS
                if not arguments.corner or corner in arguments.corner]
        print_gains(runs, gains(runs))

    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"\ncpu_s = {after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime:.0f}")


if __name__ == "__main__":
    main()
