# ============================================================================
# plots.py  Lock transient and tuning-curve plots from bench runs
# ============================================================================

import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from artoq import measure

VDD = 1.8


def lock(folder, target):
    """vctrl and reference-to-feedback phase error against time."""
    waves = measure.read_columns(pathlib.Path(folder) / "loop.txt", 4)
    reference = measure.edges(*waves[0], VDD / 2)
    feedback = measure.edges(*waves[1], VDD / 2)
    offsets = measure.edge_offsets(reference, feedback)
    paired = [edge for edge in reference
              if np.min(np.abs(feedback - edge)) < measure.period(reference) / 2]

    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(6, 4.2), dpi=100)
    # Mean over each nanosecond: the tank's second harmonic rides on vctrl
    # through the varactors at about 30 mV peak to peak
    time_axis, vctrl = waves[2]
    grid = np.arange(time_axis[0], time_axis[-1], 1e-9)
    mean = [np.mean(vctrl[(time_axis >= start) & (time_axis < start + 1e-9)]) for start in grid]
    upper.plot((grid + 0.5e-9) * 1e9, mean, linewidth=0.8)
    upper.set_ylabel("vctrl, 1 ns mean (V)")
    lower.plot(np.asarray(paired) * 1e9, offsets * 1e12, marker=".", linewidth=0.8)
    lower.axhline(0, color="grey", linewidth=0.5)
    lower.set_ylabel("fb - ref (ps)")
    lower.set_xlabel("time (ns)")
    upper.set_title("Whole transistor loop, typical corner (schematic)")
    figure.tight_layout()
    figure.savefig(target)


def tuning(folder, target):
    """Frequency against vctrl for every band."""
    rows = [line.split()[1:] for line in (pathlib.Path(folder) / "run.log").read_text().splitlines()
            if line.startswith("tuning ")]
    if not rows:
        raise measure.WaveformError(f"no tuning lines in {folder}/run.log")
    table = np.asarray(rows, dtype=float)
    figure, axes = plt.subplots(figsize=(6, 4.2), dpi=100)
    for band in np.unique(table[:, 0]):
        rows = table[table[:, 0] == band]
        axes.plot(rows[:, 1], rows[:, 2], marker="o", label=f"band {int(band)}")
    axes.axhspan(3.15, 3.25, color="grey", alpha=0.2)
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title("Oscillator tuning, typical corner (schematic)")
    axes.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(target)


if __name__ == "__main__":
    kind, folder, target = sys.argv[1:4]
    {"lock": lock, "tuning": tuning}[kind](folder, target)
