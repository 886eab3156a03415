# ============================================================================
# loopbench.py  Whole transistor loop at one corner, lock figures
# ============================================================================

import os
import pathlib
import sys
import time

import numpy as np

from artoq import measure, spice

ROOT = pathlib.Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "loop.sp"
WIRING = ROOT / "spice" / "pll.spice"

REFERENCE_PERIOD = 10e-9
LAST_CYCLES = 20
PILOT = 20e-9
WHOLE = 1.0e-6
EARLY = 100e-12
OFFSET = 0.020

# Preset codes of the typical corner: band 3 and trim 7 are the oscillator
# bench's calibration at tt (benches/vco.sp, schematic). The lock voltage is
# the whole loop's own mean vctrl over its last 20 cycles at tt, 0.970 V; the
# tank's second harmonic rides on vctrl at about 30 mV peak to peak, so a
# single sample is no lock voltage.
PRESET = {
    "tt": {"band": 3, "trim": 7, "vlock": 0.970},
}


class LoopError(RuntimeError):
    """A loop run that failed or gave no usable waveform."""


def bits(name, code, width):
    return [f".param {name}{k}={(code >> k) & 1}" for k in range(width)]


def deck(header, netlist, preset, tstop, tref):
    """The loop deck: models, cells and wiring ahead of benches/loop.sp."""
    lines = [
        "* Artoq whole loop",
        f".include {header}",
        f".include {netlist}",
        f".include {WIRING}",
        f".param tstop={tstop:.6e}",
        f".param tref={tref:.6e}",
        f".param vstart={preset['vlock'] + OFFSET:.4f}",
        *bits("band", preset["band"], 3),
        *bits("trim", preset["trim"], 4),
    ]
    body = DECK.read_text().split("\n", 1)[1]
    return "\n".join(lines) + "\n" + body


def simulate(folder, text):
    """One ngspice run; returns the waveforms and its wall-clock seconds on one thread."""
    began = time.time()
    try:
        spice.run(text, folder)
    except RuntimeError as error:
        raise LoopError(str(error)) from error
    elapsed = time.time() - began
    waves = measure.read_columns(pathlib.Path(folder) / "loop.txt", 4)
    return waves, elapsed


def first_feedback_edge(waves, vdd, after=5e-9):
    time_axis, feedback = waves[1]
    rising = measure.edges(time_axis, feedback, vdd / 2, least=1)
    later = rising[rising > after]
    if not later.size:
        raise LoopError("no feedback edge in the pilot run")
    return float(later[0])


def mean_over(time_axis, value, start, stop):
    """Time-weighted mean of a waveform between two times."""
    keep = (time_axis >= start) & (time_axis <= stop)
    span = time_axis[keep][-1] - time_axis[keep][0]
    return float(np.trapezoid(value[keep], time_axis[keep]) / span)


def lock_figures(waves, vdd):
    """Phase error, static offset and power over the last reference cycles."""
    time_axis = waves[0][0]
    reference = measure.edges(*waves[0], vdd / 2, least=LAST_CYCLES + 1)
    feedback = measure.edges(*waves[1], vdd / 2, least=LAST_CYCLES + 1)
    last = reference[-LAST_CYCLES:]
    offsets = measure.edge_offsets(last, feedback)
    if offsets.size != LAST_CYCLES:
        raise LoopError(f"{offsets.size} of {LAST_CYCLES} reference edges have a feedback edge")

    # Power and vctrl over whole reference cycles ending at the last reference edge
    start, stop = last[0] - REFERENCE_PERIOD, last[-1]
    power = -vdd * mean_over(*waves[3], start, stop)
    return {
        "lock_error_ps": float(np.max(np.abs(offsets))) * 1e12,
        "static_offset_ps": float(np.mean(offsets)) * 1e12,
        "power_mw": power * 1e3,
        "vctrl_lock_v": mean_over(*waves[2], start, stop),
        "points": time_axis.size,
    }


def main():
    corner = os.environ["SIGNOFF_CORNER"]
    if corner not in PRESET:
        print(f"* loop bench: no whole-loop run at {corner} yet; its rows stay pending")
        return 0
    vdd = float(os.environ["SIGNOFF_VDD"])
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    preset = PRESET[corner]

    # Pilot run: step rate, and the first feedback edge with no reference
    pilot = deck(header, netlist, preset, PILOT, 2 * PILOT)
    waves, seconds = simulate(folder / "pilot", pilot)
    rate = waves[0][0].size / seconds
    first = first_feedback_edge(waves, vdd)
    print(f"pilot_steps_per_second = {rate:.1f}")
    print(f"pilot_predicted_minutes = {seconds * WHOLE / PILOT / 60:.2f}")

    # Whole run, reference 100 ps ahead of that edge
    whole = deck(header, netlist, preset, WHOLE, first - EARLY)
    waves, seconds = simulate(folder / "whole", whole)
    figures = lock_figures(waves, vdd)
    print(f"lock_error_ps = {figures['lock_error_ps']:.3f}")
    print(f"static_offset_ps = {figures['static_offset_ps']:.3f}")
    print(f"power_mw = {figures['power_mw']:.3f}")
    print(f"vctrl_lock_v = {figures['vctrl_lock_v']:.4f}")
    print(f"run_minutes = {seconds / 60:.2f}")
    print(f"steps = {figures['points']}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (LoopError, measure.WaveformError, KeyError) as error:
        print(f"loopbench: {error}", file=sys.stderr)
        sys.exit(1)
