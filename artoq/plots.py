# ============================================================================
# plots.py  Lock transient, tuning-curve and phase-noise plots from bench runs
# ============================================================================

import importlib.util
import pathlib
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from artoq import measure

ROOT = pathlib.Path(__file__).resolve().parent.parent
VDD = 1.8


def lock(folder, target):
    """vctrl and reference-to-feedback phase error against time."""
    waves = measure.read_columns(pathlib.Path(folder) / "loop.txt", 5)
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
    upper.set_title("Whole transistor loop at tt, 20 mV pull-in\n(schematic blocks, phases extracted)", fontsize=10)
    figure.tight_layout()
    figure.savefig(target)


def tuning(folder, target):
    """Frequency against vctrl for every band, at the trim code the oscillator bench calibrated."""
    log = (pathlib.Path(folder) / "run.log").read_text()
    found = re.search(r"^trim code (\S+), locking band (\S+)\s*$", log, re.M)
    if not found:
        raise measure.WaveformError(f"no calibrated trim code in {folder}/run.log")
    trim, locked = (int(float(value)) for value in found.groups())

    # Nine control points a band, from the drift bench's deck at the typical corner
    loader = importlib.util.spec_from_file_location("drift", ROOT / "benches" / "drift.py")
    drift = importlib.util.module_from_spec(loader)
    loader.loader.exec_module(drift)
    drift.RUNS = ROOT / "build" / "tuning"
    points = np.round(np.arange(0.5, 1.301, 0.1), 3)
    jobs = [((f"band{band}", "tt", VDD, 27, points), {"band": band, "trim": trim}) for band in range(8)]
    curves = drift.parallel(jobs)

    figure, axes = plt.subplots(figsize=(6, 4.2), dpi=100)
    for band, curve in enumerate(curves):
        axes.plot(curve["vctrl"], curve["freq"], marker="o", markersize=3,
                  linewidth=1.6 if band == locked else 0.8, label=f"band {band}")
    axes.axhspan(3.15, 3.25, color="grey", alpha=0.2)
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title(f"Oscillator tuning, typical corner, trim {trim} (schematic)")
    axes.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(target)


def read_noise(path, figure="jitter_ps"):
    """The phase-noise data file: its stamp, source names, frequency and densities.

    The first lines are comments: the stamp, then `FIGURE = VALUE`, then the
    column names; each row is a frequency and one-sided densities in rad^2/Hz, the
    total first.
    """
    lines = pathlib.Path(path).read_text().splitlines()
    comments = [line[1:].strip() for line in lines if line.startswith("#")]
    found = [re.fullmatch(rf"{figure} = (\S+)", line) for line in comments]
    jitter = [float(match.group(1)) for match in found if match]
    if len(comments) != 3 or len(jitter) != 1:
        raise measure.WaveformError(f"{path} lacks its stamp, jitter line or column names")
    names = comments[2].split()
    table = np.loadtxt(path, ndmin=2)
    if names[:2] != ["frequency_hz", "total"] or table.shape[1] != len(names) or table.shape[0] < 2:
        raise measure.WaveformError(f"{path} does not hold frequency, total and each source")
    return {"stamp": comments[0], "jitter_ps": jitter[0], "names": names[2:], "frequency": table[:, 0],
            "total": table[:, 1], "sources": table[:, 2:]}


def _noise_plot(noise, target, title, labels=None, dashed=(), size=(5, 3.4), legend=7):
    """L(f) of each source and their total, with the 10 kHz to 50 MHz span shaded."""
    labels = labels or {}
    frequency = noise["frequency"]
    figure, axes = plt.subplots(figsize=size, dpi=80)
    for name, density in zip(noise["names"], noise["sources"].T):
        style = "--" if name in dashed else "-"
        axes.semilogx(frequency, 10 * np.log10(density / 2), style, linewidth=1.0, label=labels.get(name, name))
    axes.semilogx(frequency, 10 * np.log10(noise["total"] / 2), "k", linewidth=1.2, label="total")
    axes.axvspan(10e3, 50e6, color="grey", alpha=0.08)
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_title(title, fontsize=8)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=legend)
    figure.tight_layout()
    figure.savefig(target)
    plt.close(figure)


def phase_noise(data, target):
    """L(f) of each source and their total, from the model bench's data file."""
    noise = read_noise(data)
    _noise_plot(noise, target, f"Phase noise by source (model)\n{noise['stamp']}, "
                               f"{noise['jitter_ps']:.3f} ps from 10 kHz to 50 MHz")


def fractional_noise(data, target):
    """L(f) in fractional mode: the device sources, the RTL sequence's quantization through
    the linear loop, the edge model's quantization with folding, and the total."""
    noise = read_noise(data, "frac_jitter_ps")
    labels = {"edge": "quantization and folding (edge model)", "quantization": "quantization (linear)"}
    _noise_plot(noise, target, f"Fractional phase noise by source (model)\n{noise['stamp']}\n"
                               f"{noise['jitter_ps']:.3f} ps from 10 kHz to 50 MHz",
                labels=labels, dashed=("quantization",), size=(5.5, 3.8), legend=6)


if __name__ == "__main__":
    kind, folder, target = sys.argv[1:4]
    {"lock": lock, "tuning": tuning, "noise": phase_noise, "fractional": fractional_noise}[kind](folder, target)
