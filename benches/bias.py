#!/usr/bin/env python3
# ============================================================================
# bias.py  Bias and peak detector benches, corner or sweep
# ============================================================================
"""Bias block and peak detector figures at one corner or over a sweep, from schematic simulation."""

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

RUNS = ROOT / "build" / "bias"
EN_RISE = 200e-9
BIAS_WAIT = 1.0e-6
FREQ = 3.2e9
CODES = {0: 0.35, 1: 0.40, 2: 0.45, 3: 0.50}
SPAN = 0.05
NUMBER = re.compile(r"^\s*([A-Za-z_][\w()\[\].]*)\s*=\s*([-+0-9.eE]+)", re.M)


# ---------------------------------------------------------------- decks

def deck(name, corner, temp, vdd, params, overrides=None):
    """One bench deck with the corner's header, the blocks and parameters."""
    text = (ROOT / "benches" / f"{name}.sp").read_text()
    blocks = "".join(f".include {ROOT / 'spice' / cell}.spice\n" for cell in ("bias", "peakdetector"))
    # a later .param replaces the block file's own value
    blocks += "".join(f".param {key} = {value}\n" for key, value in (overrides or {}).items())
    text = text.replace("*@header\n", spice.header(corner, temp=temp, vdd=vdd) + blocks)
    for key, value in params.items():
        text, count = re.subn(rf"^(\.param .*\b{key}\s*=\s*)\S+", rf"\g<1>{value}", text, flags=re.M)
        if count != 1:
            raise ValueError(f"parameter {key} not found once in {name}.sp")
    return text


def run(text, folder):
    """Run one deck; return its log and the CPU time of its ngspice process."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    log = spice.run(text, folder)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    return log, after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime


def values(log):
    """Every 'name = number' line of a log, last one wins."""
    found = {name.lower(): float(number) for name, number in NUMBER.findall(log)}
    return found


def require(found, names, where):
    missing = [name for name in names if name not in found]
    if missing:
        raise RuntimeError(f"{where}: no value for {', '.join(missing)}")
    return [found[name] for name in names]


def table(path):
    """A wrdata file written with one scale column."""
    data = np.loadtxt(path)
    if data.ndim != 2 or len(data) < 10:
        raise RuntimeError(f"{path}: no waveform")
    return data


# ---------------------------------------------------------------- bias bench

def settled(time, wave, final, start, stop, band=0.01):
    """Time after start from which a wave stays within band of its final value."""
    window = (time >= start) & (time <= stop)
    time, wave = time[window], wave[window]
    index = np.nonzero(np.abs(wave - final) > band * abs(final))[0]
    if len(index) == 0:
        return 0.0
    if index[-1] + 1 >= len(time):
        return float("inf")
    return time[index[-1] + 1] - start


def bias_bench(corner, temp, vdd, folder, overrides=None):
    log, cpu = run(deck("bias", corner, temp, vdd, {}, overrides), folder)
    found = values(log)
    names = ["i(vmv)", "i(vmd)", "i(vmi)", "i(vmp)", "i(vmr)", "i(vdd)", "v(vmid)", "v(vvar0)",
             "v(vvar1)", "v(vvar2)", "v(vset)", "zmid", "zvar0", "zvar1", "zvar2"]
    op = dict(zip(names, require(found, names, folder)))
    meas = ["off_idd", "on_idd", "fin_vco", "fin_drv", "fin_div", "fin_pd", "fin_ref", "fin_mid",
            "fin_var0", "fin_var1", "fin_var2", "set_00", "set_01", "set_10", "set_11", "timer_fast",
            "timer_release", "held0", "held1", "held2"]
    tran = dict(zip(meas, require(found, meas, folder)))

    wave = table(folder / "startup.txt")
    time = wave[:, 0]
    finals = [tran[name] for name in ("fin_vco", "fin_drv", "fin_div", "fin_pd", "fin_ref",
                                      "fin_mid", "fin_var0", "fin_var1", "fin_var2")]
    start = max(settled(time, wave[:, 1 + index], final, EN_RISE, EN_RISE + BIAS_WAIT)
                for index, final in enumerate(finals))

    sweep = table(folder / "compliance.txt")
    vout = sweep[:, 0]
    ranges = {"ibias_vco": (0.6, 1.5), "ibias_drv": (0.6, 1.5), "ibias_div": (0.3, 1.2),
              "ibias_pd": (0.3, 1.2), "iref": (0.3, 1.2)}
    compliance = {}
    for index, (name, (low, high)) in enumerate(ranges.items()):
        current = sweep[:, 1 + index]
        inside = (vout >= low - 1e-9) & (vout <= high + 1e-9)
        compliance[name] = (current[inside].min(), current[inside].max(), low, high)
    return {"op": op, "tran": tran, "startup": start, "compliance": compliance, "cpu": cpu}


# ---------------------------------------------------------------- peak detector bench

def crossings(time, wave, level):
    """Interpolated times and directions of the crossings of a level."""
    above = wave > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    times = time[index] + (level - wave[index]) * (time[index + 1] - time[index]) / (
        wave[index + 1] - wave[index])
    return list(zip(times, np.where(above[index + 1], "rise", "fall")))


def detector_bench(corner, temp, vdd, code, folder):
    nominal = CODES[code]
    params = {"code": code, "alow": f"{nominal - SPAN:.3f}", "ahigh": f"{nominal + SPAN:.3f}"}
    log, cpu = run(deck("peakdetector", corner, temp, vdd, params), folder)
    found = values(log)
    names = ["cin_small", "y_ic", "y_is", "y_vc", "y_vs", "tank_high", "idd_off", "idd_on",
             "hold_min"]
    meas = dict(zip(names, require(found, names, folder)))

    vdd = spice.corners()[corner]["vdd"] if vdd is None else vdd
    wave = table(folder / "high.txt")
    events = [event for event in crossings(wave[:, 0], wave[:, 1], vdd / 2) if event[0] > 250e-9]
    expected = ["rise", "fall", "rise", "fall", "rise"]
    if [kind for _, kind in events] != expected:
        raise RuntimeError(f"{folder}: high crossed as {events}, expected {expected}")
    (enable, _), (step_down, _), (step_up, _), (trip_down, _), (trip_up, _) = events

    low, high = nominal - SPAN, nominal + SPAN
    ratio = meas["tank_high"] / high
    source_down = high + (low - high) * (trip_down - 550e-9) / 250e-9
    source_up = low + (high - low) * (trip_up - 800e-9) / 250e-9
    current = complex(2 * meas["y_is"], 2 * meas["y_ic"])
    voltage = complex(2 * meas["y_vs"], 2 * meas["y_vc"])
    return {
        "trip": ratio * (source_down + source_up) / 2,
        "lag": ratio * (source_up - source_down) / 2,
        "enable": enable - 250e-9,
        "fall": step_down - 350e-9,
        "rise": step_up - 450e-9,
        "cin_small": meas["cin_small"],
        "cin_large": (current / voltage).imag / (2 * np.pi * FREQ),
        "amplitude": meas["tank_high"],
        "idd_on": -meas["idd_on"],
        "idd_off": -meas["idd_off"],
        "hold_min": meas["hold_min"],
        "cpu": cpu,
    }


# ---------------------------------------------------------------- report

def report_bias(label, result):
    op, tran = result["op"], result["tran"]
    print(f"bias, {label} (benches/bias.sp, schematic)")
    print(f"  outputs into diodes   ibias_vco {op['i(vmv)'] * 1e6:6.2f} uA   ibias_drv {op['i(vmd)'] * 1e6:6.2f} uA"
          f"   ibias_div {op['i(vmi)'] * 1e6:6.2f} uA   ibias_pd {op['i(vmp)'] * 1e6:6.2f} uA"
          f"   iref {op['i(vmr)'] * 1e6:6.2f} uA")
    print(f"  voltages              vmid {op['v(vmid)']:.4f} V   vvar0 {op['v(vvar0)']:.4f} V"
          f"   vvar1 {op['v(vvar1)']:.4f} V   vvar2 {op['v(vvar2)']:.4f} V")
    print(f"  vset less vmid        00 {tran['set_00'] - tran['fin_mid']:.4f} V   01 {tran['set_01'] - tran['fin_mid']:.4f} V"
          f"   10 {tran['set_10'] - tran['fin_mid']:.4f} V   11 {tran['set_11'] - tran['fin_mid']:.4f} V")
    print(f"  source impedance      vmid {op['zmid']:.0f} ohm   vvar0 {op['zvar0']:.0f} ohm"
          f"   vvar1 {op['zvar1']:.0f} ohm   vvar2 {op['zvar2']:.0f} ohm (1 kHz)")
    print(f"  supply, outputs in    {-op['i(vdd)'] * 1e6:.1f} uA on, {-tran['off_idd'] * 1e9:.2f} nA off")
    print(f"  start-up to 1%        {result['startup'] * 1e9:.0f} ns from en")
    print(f"  filter timer          switches open {(tran['timer_fast'] - EN_RISE) * 1e9:.0f} ns (nfets),"
          f" {(tran['timer_release'] - EN_RISE) * 1e9:.0f} ns (pfets) from en")
    print(f"  filter less its tap   vvar0 {tran['held0'] * 1e3:+.2f} mV   vvar1 {tran['held1'] * 1e3:+.2f} mV"
          f"   vvar2 {tran['held2'] * 1e3:+.2f} mV (2.7 us from en)")
    for name, (low, high, start, stop) in result["compliance"].items():
        print(f"  {name:9s} over {start:.1f} to {stop:.1f} V: {low * 1e6:6.2f} to {high * 1e6:6.2f} uA")
    print(f"  CPU {result['cpu']:.1f} s")


def report_detector(label, results):
    print(f"peak detector, {label} (benches/peakdetector.sp, schematic)")
    for code, result in sorted(results.items()):
        print(f"  code {code:02b}: trip {result['trip']:.4f} V peak (set {CODES[code]:.2f}),"
              f" ramp lag {result['lag'] * 1e3:.1f} mV, en to high {result['enable'] * 1e9:.0f} ns,"
              f" step down {result['fall'] * 1e9:.0f} ns, step up {result['rise'] * 1e9:.0f} ns")
    first = results[min(results)]
    print(f"  input capacitance per side: {first['cin_small'] * 1e15:.2f} fF small-signal,"
          f" {first['cin_large'] * 1e15:.2f} fF at {first['amplitude']:.2f} V peak")
    print(f"  supply {first['idd_on'] * 1e6:.1f} uA on (bias input not counted),"
          f" {first['idd_off'] * 1e9:.2f} nA off")
    print(f"  lowest rectifier source {min(result['hold_min'] for result in results.values()):.3f} V"
          f" (junctions on the tank side reverse-biased while above 0)")
    print(f"  CPU {max(result['cpu'] for result in results.values()):.1f} s per code")


# ---------------------------------------------------------------- sweep

SWEEP_CORNERS = ("tt", "ss", "ff")
SWEEP_TEMPS = (-40.0, 27.0, 105.0)
SWEEP_SUPPLIES = (1.71, 1.89)
# detector at the set point of 0.45 V: both supplies at both ends at tt, the
# slow and fast corners, and both crossings
DETECTOR_POINTS = [("tt", -40.0, 1.71), ("tt", -40.0, 1.89), ("tt", 105.0, 1.71),
                   ("tt", 105.0, 1.89), ("ss", 105.0, 1.71), ("ff", -40.0, 1.89),
                   ("ss", -40.0, 1.71), ("ff", 105.0, 1.71)]
DETECTOR_CODE = 2


def folder_name(corner, temp, vdd, slope=None):
    name = f"{corner}_{temp:.0f}C_{vdd:.2f}V".replace("-", "m")
    return name if slope is None else f"{name}_slope{slope:+.1f}".replace("-", "m").replace("+", "p")


def sweep(slope, detector):
    """Bias bench over corners, temperatures and supplies; detector at its points."""
    points = [(corner, temp, vdd) for corner in SWEEP_CORNERS for temp in SWEEP_TEMPS
              for vdd in SWEEP_SUPPLIES]
    points += [("tt", temp, 1.8) for temp in (17.0, 27.0, 37.0)]
    overrides = None if slope is None else {"vvar_slope": slope}
    base = RUNS / "sweep"
    # two ngspice processes at most
    with concurrent.futures.ProcessPoolExecutor(max_workers=2) as pool:
        jobs = {point: pool.submit(bias_bench, *point, base / folder_name(*point, slope), overrides)
                for point in points}
        if detector:
            for point in DETECTOR_POINTS:
                jobs[("pd", *point)] = pool.submit(detector_bench, *point, DETECTOR_CODE,
                                                   base / f"pd_{folder_name(*point)}")
        results, failures = {}, {}
        for key, job in jobs.items():
            try:
                results[key] = job.result()
            except RuntimeError as error:
                failures[key] = str(error)
    report_sweep(results, slope)
    for key, reason in failures.items():
        print(f"  FAILED {' '.join(str(part) for part in key)}: {reason}")
    if failures:
        sys.exit(1)


def report_sweep(results, slope):
    label = "vvar_slope as in spice/bias.spice" if slope is None else f"vvar_slope {slope:+.2f} mV/K"
    print(f"bias sweep, {label} (benches/bias.sp, schematic)")
    print("  corner  temp   vdd    vmid    vvar0   vvar1   vvar2   ibias_vco  ibias_drv  iref"
          "     supply  start-up")
    rows = {key: value for key, value in results.items() if key[0] != "pd"}
    for (corner, temp, vdd), result in rows.items():
        op = result["op"]
        print(f"  {corner:6s} {temp:5.0f} {vdd:5.2f}  {op['v(vmid)']:.4f}  {op['v(vvar0)']:.4f}"
              f"  {op['v(vvar1)']:.4f}  {op['v(vvar2)']:.4f}  {op['i(vmv)'] * 1e6:6.2f} uA"
              f"  {op['i(vmd)'] * 1e6:6.2f} uA  {op['i(vmr)'] * 1e6:6.2f} uA"
              f"  {-op['i(vdd)'] * 1e6:5.1f} uA  {result['startup'] * 1e9:4.0f} ns")
    grid = {key: value for key, value in rows.items() if key[2] in SWEEP_SUPPLIES}
    mids = [result["op"]["v(vmid)"] for result in grid.values()]
    print(f"  vmid {min(mids):.4f} to {max(mids):.4f} V, {1e3 * (min(mids) - 0.9):+.1f} to"
          f" {1e3 * (max(mids) - 0.9):+.1f} mV from 0.9 V")
    for name in ("vvar0", "vvar1", "vvar2"):
        parts = []
        for temp in SWEEP_TEMPS:
            level = [result["op"][f"v({name})"] for key, result in grid.items() if key[1] == temp]
            parts.append(f"{temp:.0f} C {min(level):.4f} to {max(level):.4f}")
        print(f"  {name}  " + ",  ".join(parts) + " V")
    for corner in SWEEP_CORNERS:
        for vdd in SWEEP_SUPPLIES:
            if any((corner, temp, vdd) not in grid for temp in SWEEP_TEMPS):
                continue
            tail = [grid[(corner, temp, vdd)]["op"]["i(vmv)"] for temp in SWEEP_TEMPS]
            print(f"  ibias_vco {corner} {vdd:.2f} V: " + ", ".join(
                f"{temp:.0f} C {current * 1e6:.2f} uA" for temp, current in zip(SWEEP_TEMPS, tail))
                  + f", mean coefficient {(tail[2] - tail[0]) / (145 * tail[1]) * 1e3:.2f}e-3/K")
    if all(("tt", temp, 1.8) in rows for temp in (17.0, 27.0, 37.0)):
        tail = [rows[("tt", temp, 1.8)]["op"]["i(vmv)"] for temp in (17.0, 27.0, 37.0)]
        print(f"  ibias_vco tt 1.80 V: {tail[1] * 1e6:.2f} uA at 27 C, coefficient"
              f" {(tail[2] - tail[0]) / (20 * tail[1]) * 1e3:.2f}e-3/K from 17 and 37 C")
    for corner in SWEEP_CORNERS:
        currents = {vdd: [grid[(corner, temp, vdd)]["op"]["i(vmr)"] for temp in SWEEP_TEMPS
                          if (corner, temp, vdd) in grid] for vdd in SWEEP_SUPPLIES}
        if not all(currents.values()):
            continue
        print(f"  iref {corner}: " + ",  ".join(
            f"{vdd:.2f} V {min(value) * 1e6:.2f} to {max(value) * 1e6:.2f} uA"
            for vdd, value in currents.items()))
    print(f"  supply at most {max(-r['op']['i(vdd)'] for r in grid.values()) * 1e6:.1f} uA,"
          f" start-up at most {max(r['startup'] for r in grid.values()) * 1e9:.0f} ns,"
          f" source impedance at most vmid {max(r['op']['zmid'] for r in grid.values()):.0f} ohm,"
          f" vvar {max(max(r['op'][f'zvar{k}'] for k in range(3)) for r in grid.values()):.0f} ohm")
    detector = {key[1:]: value for key, value in results.items() if key[0] == "pd"}
    if detector:
        nominal = CODES[DETECTOR_CODE]
        print(f"peak detector, code {DETECTOR_CODE:02b}, set {nominal:.2f} V peak"
              " (benches/peakdetector.sp, schematic)")
        for (corner, temp, vdd), result in detector.items():
            print(f"  {corner:6s} {temp:5.0f} C {vdd:5.2f} V: trip {result['trip']:.4f} V peak"
                  f" ({(result['trip'] / nominal - 1) * 100:+.2f}%), ramp lag {result['lag'] * 1e3:.1f} mV")


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", default="tt", choices=sorted(spice.corners()))
    parser.add_argument("--temp", type=float, help="override the corner's temperature")
    parser.add_argument("--vdd", type=float, help="override the corner's supply")
    parser.add_argument("--only", choices=["bias", "pd"])
    parser.add_argument("--codes", default="0,1,2,3", help="peak detector codes")
    parser.add_argument("--sweep", action="store_true",
                        help="bias over corners, -40/27/105 C and 1.71/1.89 V")
    parser.add_argument("--detector", action="store_true", help="with --sweep, the detector too")
    parser.add_argument("--slope", type=float, help="override vvar_slope, mV/K")
    args = parser.parse_args()
    if args.sweep:
        sweep(args.slope, args.detector)
        return
    overrides = None if args.slope is None else {"vvar_slope": args.slope}

    label = args.corner
    if args.temp is not None:
        label += f" {args.temp:.0f}C"
    if args.vdd is not None:
        label += f" {args.vdd:.2f}V"
    base = RUNS / label.replace(" ", "_").replace("-", "m")
    codes = [int(code) for code in args.codes.split(",")]

    # two ngspice processes at most
    with concurrent.futures.ProcessPoolExecutor(max_workers=2) as pool:
        jobs = {}
        if args.only != "pd":
            jobs["bias"] = pool.submit(bias_bench, args.corner, args.temp, args.vdd, base / "bias",
                                       overrides)
        if args.only != "bias":
            for code in codes:
                jobs[code] = pool.submit(detector_bench, args.corner, args.temp, args.vdd, code,
                                         base / f"peakdetector{code:02b}")
        results = {key: job.result() for key, job in jobs.items()}

    if "bias" in results:
        report_bias(label, results.pop("bias"))
    if results:
        report_detector(label, results)


if __name__ == "__main__":
    main()
