#!/usr/bin/env python3
# ============================================================================
# bias.py  Bias and peak detector benches at one corner
# ============================================================================
"""Bias block and peak detector figures at one corner, from schematic simulation."""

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

RUNS = pathlib.Path("/tmp/runs/bias")
FREQ = 3.2e9
CODES = {0: 0.35, 1: 0.40, 2: 0.45, 3: 0.50}
SPAN = 0.05
NUMBER = re.compile(r"^\s*([A-Za-z_][\w()\[\].]*)\s*=\s*([-+0-9.eE]+)", re.M)


# ---------------------------------------------------------------- decks

def deck(name, corner, temp, vdd, params):
    """One bench deck with the corner's header, the blocks and parameters."""
    text = (ROOT / "benches" / f"{name}.sp").read_text()
    blocks = "".join(f".include {ROOT / 'spice' / cell}.spice\n" for cell in ("bias", "peakdetector"))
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


def bias_bench(corner, temp, vdd, folder):
    log, cpu = run(deck("bias", corner, temp, vdd, {}), folder)
    found = values(log)
    names = ["i(vmv)", "i(vmd)", "i(vmi)", "i(vmp)", "i(vmr)", "i(vdd)", "v(vmid)", "v(vvar0)",
             "v(vvar1)", "v(vvar2)", "v(vset)", "zmid"]
    op = dict(zip(names, require(found, names, folder)))
    meas = ["off_idd", "on_idd", "fin_vco", "fin_drv", "fin_div", "fin_pd", "fin_ref", "fin_mid",
            "fin_var0", "fin_var2", "set_00", "set_01", "set_10", "set_11"]
    tran = dict(zip(meas, require(found, meas, folder)))

    wave = table(folder / "startup.txt")
    time = wave[:, 0]
    finals = [tran[name] for name in ("fin_vco", "fin_drv", "fin_div", "fin_pd", "fin_ref",
                                      "fin_mid", "fin_var0", "fin_var2")]
    start = max(settled(time, wave[:, 1 + index], final, 200e-9, 1.2e-6)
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
    print(f"  vmid source impedance {op['zmid'] / 1e3:.2f} kohm")
    print(f"  supply, outputs in    {-op['i(vdd)'] * 1e6:.1f} uA on, {-tran['off_idd'] * 1e9:.2f} nA off")
    print(f"  start-up to 1%        {result['startup'] * 1e9:.0f} ns from en")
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


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", default="tt", choices=sorted(spice.corners()))
    parser.add_argument("--temp", type=float, help="override the corner's temperature")
    parser.add_argument("--vdd", type=float, help="override the corner's supply")
    parser.add_argument("--only", choices=["bias", "pd"])
    parser.add_argument("--codes", default="0,1,2,3", help="peak detector codes")
    args = parser.parse_args()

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
            jobs["bias"] = pool.submit(bias_bench, args.corner, args.temp, args.vdd, base / "bias")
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
