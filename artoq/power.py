# ============================================================================
# power.py  Supply current of each block in the locked loop
# ============================================================================

import pathlib
import re
import sys

import numpy as np

from artoq import loopbench, measure, spice

ROOT = pathlib.Path(__file__).resolve().parent.parent
FOLDER = ROOT / "build" / "power"
RECORD = ROOT / "runs" / "power.txt"
DRAWN = ROOT / "build" / "extracted" / "phases.spice"

# The typical corner for the budget, and the most power: ff's models and
# supply at the hot end, from ff's preset
POINTS = [("tt", {}), ("ff", {"temp": 105.0})]

# The first feedback edge came near 4 ns at tt in the loop bench's runs. The
# pump's pulses draw tens of microamps, so the edges' alignment hardly
# moves the supply figures.
FIRST_REFERENCE = 4e-9
CYCLES = 5
MEASURED = 3
PERIOD = loopbench.REFERENCE_PERIOD


class PowerError(RuntimeError):
    """A power run that failed or gave no usable currents."""


# ---------------------------------------------------------------- wiring

def statements(text):
    """Netlist lines with their continuations joined."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    return joined


def split_supplies(text):
    """The top wiring with each block's vdd pin on its own 0 V source.
    Returns the netlist and the blocks in wiring order."""
    lines, blocks = [], []
    inside = False
    for line in statements(text):
        words = line.split()
        if words and words[0].lower() == ".subckt" and words[1] == "pll":
            inside = True
        elif words and words[0].lower() == ".ends" and inside:
            if not blocks:
                raise PowerError("no block of the top wiring has a vdd pin")
            lines += ["", "* Supply of each block"]
            lines += [f"vsupply_{block} vdd vdd_{block} 0" for block in blocks]
            inside = False
        elif inside and words and words[0][0].lower() == "x" and "vdd" in words[1:-1]:
            block = words[-1]
            if block in blocks:
                raise PowerError(f"{block} is placed twice; its supplies would merge")
            blocks.append(block)
            line = " ".join([words[0], *(f"vdd_{block}" if word == "vdd" else word for word in words[1:-1]),
                             block])
        lines.append(line)
    if not blocks or inside:
        raise PowerError("no closed subcircuit pll in the top wiring")
    return "\n".join(lines) + "\n", blocks


# ---------------------------------------------------------------- deck

def cells(folder):
    """Schematic blocks, the drawn cell extracted, as the loop bench runs them by hand."""
    if not DRAWN.exists():
        raise PowerError(f"{DRAWN.relative_to(ROOT)} is missing: run make extracted")
    blocks = sorted(path for path in (ROOT / "spice").glob("*.spice")
                    if path.name not in ("pll.spice", "phases.spice"))
    path = folder / "cells.spice"
    path.write_text("\n".join([f".include {spice.kit_cells()}",
                               *(f".include {block}" for block in [*blocks, DRAWN])]) + "\n")
    return path


def deck(folder, corner, overrides, preset, blocks, wiring, tstop):
    """benches/loop.sp from the lock voltage, its saves and control replaced."""
    header = folder / "header.spice"
    header.write_text(spice.header(corner, **overrides))
    text = loopbench.deck(header, cells(folder), preset, tstop, FIRST_REFERENCE, vstart=preset["vlock"])
    original = f".include {loopbench.WIRING}"
    if original not in text:
        raise PowerError("the loop deck does not include the top wiring")
    text = text.replace(original, f".include {wiring}")

    # Keep the loop deck up to its saves
    found = re.search(r"^\.save\b", text, re.MULTILINE)
    if not found:
        raise PowerError("the loop deck has no .save line")
    kept = text[:found.start()].rstrip().splitlines()
    while kept and kept[-1].startswith("*"):
        kept.pop()

    currents = [f"v.xpll.vsupply_{block}#branch" for block in blocks]
    lines = [
        *kept,
        "",
        f".save vsupply#branch {' '.join(currents)}",
        ".options method=trap klu",
        ".control",
        "set numdgt=12",
        f"tran 1p {tstop:.6e} 0 6.25p",
        f"wrdata power.txt vsupply#branch {' '.join(currents)}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------- figures

def cycle_means(time_axis, current, edges):
    """Mean current over each reference cycle between successive edges."""
    return np.array([loopbench.mean_over(time_axis, current, start, stop)
                     for start, stop in zip(edges[:-1], edges[1:])])


def table(waves, blocks, vdd):
    edges = FIRST_REFERENCE + PERIOD * np.arange(CYCLES - MEASURED, CYCLES + 1)
    rows = []
    for name, (time_axis, current) in zip(["supply", *blocks], waves):
        if time_axis[-1] < edges[-1] - 1e-12:
            raise PowerError(f"the run ended at {time_axis[-1] * 1e9:.2f} ns, before {edges[-1] * 1e9:.2f} ns")
        means = cycle_means(time_axis, current, edges)
        sign = -1.0 if name == "supply" else 1.0
        rows.append((name, sign * float(np.mean(means)), float(np.ptp(means))))
    supply = rows[0]
    total = sum(row[1] for row in rows[1:])
    if abs(total - supply[1]) > 1e-3 * supply[1]:
        raise PowerError(f"the blocks draw {total * 1e3:.3f} mA but the supply gives {supply[1] * 1e3:.3f} mA")
    return rows[1:], total, supply, edges


def record(corner, rows, total, supply, edges, preset, vdd, temp, tstop):
    window = f"{edges[0] * 1e9:.0f} to {edges[-1] * 1e9:.0f} ns"
    lines = [
        f"# Corner {corner}, {vdd:.2f} V, {temp:g} C, band {preset['band']}, trim {preset['trim']},"
        f" vctrl from {preset['vlock']:.4f} V, first reference edge at {FIRST_REFERENCE * 1e9:g} ns,"
        f" 6.25 ps steps to {tstop * 1e9:g} ns",
        f"# Mean over the last {MEASURED} reference cycles ({window}); spread is the largest cycle's"
        " mean less the smallest's",
        "",
        f"{'block':<14}{'current mA':>12}{'power mW':>11}{'spread uA':>11}",
    ]
    for name, current, spread in rows:
        lines.append(f"{name:<14}{current * 1e3:>12.3f}{current * vdd * 1e3:>11.2f}{spread * 1e6:>11.1f}")
    lines.append(f"{'sum':<14}{total * 1e3:>12.3f}{total * vdd * 1e3:>11.2f}")
    lines.append(f"{'vsupply':<14}{supply[1] * 1e3:>12.3f}{supply[1] * vdd * 1e3:>11.2f}{supply[2] * 1e6:>11.1f}")
    return "\n".join(lines) + "\n"


def point(corner, overrides):
    """One locked-loop run; its table as text."""
    values = {**spice.corners()[corner], **overrides}
    vdd, temp = float(values["vdd"]), float(values["temp"])
    preset = loopbench.PRESET[corner]
    folder = spice.prepare(FOLDER / f"{corner}_{temp:.0f}C".replace("-", "m"))
    wiring_text, blocks = split_supplies(loopbench.WIRING.read_text())
    wiring = folder / "pll.spice"
    wiring.write_text(wiring_text)
    tstop = FIRST_REFERENCE + CYCLES * PERIOD
    waves, seconds = loopbench.simulate(folder, deck(folder, corner, overrides, preset, blocks, wiring, tstop),
                                        columns=len(blocks) + 1, name="power.txt")
    rows, total, supply, edges = table(waves, blocks, vdd)
    print(f"* {corner} {temp:g} C run took {seconds / 60:.1f} minutes")
    return record(corner, rows, total, supply, edges, preset, vdd, temp, tstop)


def main():
    parts = ["# Generated by make power (python3 -m artoq.power); whole transistor loop, schematic blocks,"
             " the drawn cell phases extracted"]
    for corner, overrides in POINTS:
        parts.append(point(corner, overrides))
    text = "\n".join(parts)
    RECORD.parent.mkdir(parents=True, exist_ok=True)
    RECORD.write_text(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (PowerError, loopbench.LoopError, measure.WaveformError) as error:
        print(f"power: {error}", file=sys.stderr)
        sys.exit(1)
