#!/usr/bin/env python3
# ============================================================================
# pump.py  Charge pump mismatch and PFD pulse bench runner
# ============================================================================

import argparse
import pathlib
import re
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from artoq import spice  # noqa: E402

RUNS = ROOT / "build" / "pump"

# Stand-ins for the PFD's own CPU time: the steering switches' gate load and
# an ideal filter
GATE_LOAD = """
.subckt chargepump up upb dn dnb iref vctrl hold vmid icp0 icp1 vdd vss
cup   up   vss 22f
cupb  upb  vss 22f
cdn   dn   vss 22f
cdnb  dnb  vss 22f
riref iref vss 30k
.ends chargepump
.subckt loopfilter vctrl vdd vss
rzero vctrl zero 29k
czero zero  vss  10.3p
cpole vctrl vss  0.79p
.ends loopfilter
"""

# Pump current (icp 01), reference edges and feedback offsets of pfd.sp
PUMP_CURRENT = 100e-6
REFERENCE_EDGES = 2e-9 + 10e-9 * np.arange(10)
OFFSETS_PS = (0, 0, 100, -100, 500, 0, 2000, 0, -2000, 0)


def deck(name, corner, vdd, blocks, parameters, extra=""):
    """The bench's text with the corner, the blocks and its parameters after the title."""
    title, body = (ROOT / "benches" / name).read_text().split("\n", 1)
    lines = [title, spice.header(corner, vdd=vdd)]
    if "pfd" in blocks:
        lines.append(f".include {spice.kit_cells()}")
    lines += [f".include {ROOT / 'spice' / block}.spice" for block in blocks]
    lines.append(extra)
    lines += [f".param {key}={value}" for key, value in parameters.items()]
    return "\n".join(lines) + "\n" + body


def printed(log, name):
    """One value printed by the deck; a missing value fails the run."""
    found = re.findall(rf"^{name}\s*=\s*(\S+)", log, re.MULTILINE)
    if not found:
        raise RuntimeError(f"{name} missing from the ngspice log")
    return float(found[-1])


def output_range(folder, tolerance=0.01):
    """Control span where both currents stay within the tolerance of their vmid values."""
    data = np.loadtxt(folder / "sweep.txt")
    vctrl, up, down = data[:, 0], data[:, 1], data[:, 3]
    middle = np.argmin(abs(vctrl - 0.9))
    good = (abs(up / up[middle] - 1) < tolerance) & (abs(down / down[middle] - 1) < tolerance)
    low = middle
    while low > 0 and good[low - 1]:
        low -= 1
    high = middle
    while high < len(vctrl) - 1 and good[high + 1]:
        high += 1
    return vctrl[low], vctrl[high]


def mismatch(corner, vctrl, vdd, code):
    folder = RUNS / corner
    parameters = {"vctrl": vctrl, "icp0": code & 1, "icp1": code >> 1}
    log = spice.run(deck("pump.sp", corner, vdd, ["chargepump"], parameters), folder)
    up = printed(log, "up_ua")
    down = printed(log, "down_ua")
    low, high = output_range(folder)
    supply = spice.corners()[corner]["vdd"] if vdd is None else vdd
    print(f"pump.sp  corner {corner}  vdd {supply:.2f} V  vctrl {vctrl:.2f} V  icp {code:02b}")
    print(f"  up          {up:8.3f} uA")
    print(f"  down        {down:8.3f} uA")
    print(f"  mismatch    {200 * (up - down) / (up + down):8.3f} %")
    print(f"  both on     {printed(log, 'net_ua'):8.3f} uA net")
    print(f"  idle        {printed(log, 'idle_na'):8.3f} nA")
    print(f"  supply      {printed(log, 'supply_ua'):8.1f} uA (reference not included)")
    print(f"  held        {printed(log, 'hold_ua'):8.3f} uA into the pump, to vmid")
    print(f"  range       {low:.2f} to {high:.2f} V (both currents within 1%)")
    print(f"  output cap  {printed(log, 'cout_ff'):8.1f} fF (pump idle)")


def crossings(time, wave, level, start, stop):
    """Rising and falling crossing times of one waveform inside a window."""
    inside = (time >= start) & (time <= stop)
    t, v = time[inside], wave[inside] - level
    edges = np.nonzero(np.sign(v[:-1]) != np.sign(v[1:]))[0]
    rising, falling = [], []
    for i in edges:
        at = t[i] - v[i] * (t[i + 1] - t[i]) / (v[i + 1] - v[i])
        (rising if v[i + 1] > v[i] else falling).append(at)
    return rising, falling


def pulse(time, wave, level, start, stop):
    rising, falling = crossings(time, wave, level, start, stop)
    if len(rising) != 1 or len(falling) != 1 or falling[0] < rising[0]:
        raise RuntimeError(f"no single pulse between {start * 1e9:.1f} and {stop * 1e9:.1f} ns")
    return rising[0], falling[0]


def pfd(corner, vdd, vctrl, load):
    folder = RUNS / corner
    blocks = ["pfd", "chargepump", "loopfilter"] if load else ["pfd"]
    log = spice.run(deck("pfd.sp", corner, vdd, blocks, {"vstart": vctrl},
                         "" if load else GATE_LOAD), folder)
    columns = np.loadtxt(folder / "pfd.txt")
    time = columns[:, 0]
    up, upb, down, downb, outside, current = (columns[:, 2 * k + 1] for k in range(2, 8))
    supply = spice.corners()[corner]["vdd"] if vdd is None else vdd
    level = supply / 2
    cpu = cpu_seconds(log)
    print(f"pfd.sp  corner {corner}  vdd {supply:.2f} V  vstart {vctrl:.2f} V  "
          f"{'pump and filter' if load else 'gate load'}")
    print("  cycle  offset ps   up ps   dn ps   overlap ps   skew up ps   skew dn ps   outside"
          "   charge fC")
    charges = []
    for k, edge in enumerate(REFERENCE_EDGES[1:], start=1):
        start, stop = edge - 2.5e-9, edge + 5e-9
        up_on, up_off = pulse(time, up, level, start, stop)
        down_on, down_off = pulse(time, down, level, start, stop)
        upb_off, upb_on = pulse(time, -upb, -level, start, stop)
        downb_off, downb_on = pulse(time, -downb, -level, start, stop)
        overlap = min(up_off, down_off) - max(up_on, down_on)
        skew_up = max(abs(up_on - upb_off), abs(up_off - upb_on))
        skew_down = max(abs(down_on - downb_off), abs(down_off - downb_on))
        flag = int(np.interp(edge + 7e-9, time, outside) > level)
        cycle = (time >= edge - 2.5e-9) & (time <= edge + 7.5e-9)
        charge = np.trapezoid(current[cycle], time[cycle])
        charges.append(charge)
        print(f"  {k:5d}  {OFFSETS_PS[k]:9d}  {(up_off - up_on) * 1e12:6.0f}  "
              f"{(down_off - down_on) * 1e12:6.0f}  {overlap * 1e12:11.0f}  "
              f"{skew_up * 1e12:11.1f}  {skew_down * 1e12:11.1f}  {flag:8d}  "
              f"{charge * 1e15:10.2f}")
    if load:
        # Cycle 1 follows one cycle at the same zero offset, so its charge is
        # the pump's net charge in lock; the loop offsets the phase to cancel it.
        offset = -charges[0] / PUMP_CURRENT
        print(f"  static phase offset  {offset * 1e12:.1f} ps (fb late positive, cycle 1)")
    print(f"  CPU       {cpu:.1f} s for 100 ns, {cpu / 10:.2f} s per 10 ns")


def cpu_seconds(log):
    """ngspice's own analysis time, which leaves out reading the models."""
    found = re.findall(r"^Total analysis time \(seconds\) = (\S+)", log, re.MULTILINE)
    if not found:
        raise RuntimeError("analysis time missing from the ngspice log")
    return float(found[-1])


def main():
    parser = argparse.ArgumentParser(description="Charge pump mismatch or PFD bench at one corner")
    parser.add_argument("--corner", default="tt", choices=sorted(spice.corners()))
    parser.add_argument("--vctrl", type=float, nargs="+", default=[0.9])
    parser.add_argument("--vdd", type=float, help="supply override in V")
    parser.add_argument("--code", type=int, default=1, choices=range(4), help="icp code")
    parser.add_argument("--pfd", action="store_true", help="run the PFD bench instead")
    parser.add_argument("--gate-load", action="store_true",
                        help="PFD bench with the pump's gate load in place of the pump")
    arguments = parser.parse_args()
    if arguments.pfd:
        for vctrl in arguments.vctrl:
            pfd(arguments.corner, arguments.vdd, vctrl, not arguments.gate_load)
        return
    for vctrl in arguments.vctrl:
        mismatch(arguments.corner, vctrl, arguments.vdd, arguments.code)


if __name__ == "__main__":
    main()
