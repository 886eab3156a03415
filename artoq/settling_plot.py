# ============================================================================
# settling_plot.py  Settling run against the model, 50 ps step
# ============================================================================

import os
import pathlib
import sys

import numpy as np

from artoq import measure

ROOT = pathlib.Path(__file__).resolve().parent.parent
TARGET = ROOT / "plots" / "settling.png"
PERIOD = 10e-9


def wanted():
    """Plots are drawn only when ARTOQ_PLOTS=1."""
    return os.environ.get("ARTOQ_PLOTS") == "1"


def plot(folder, target=TARGET, corner="tt"):
    """Both phase-error responses after the step, from the settling run's responses.txt."""
    path = pathlib.Path(folder) / "responses.txt"
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise measure.WaveformError(f"cannot read {path}: {error}") from error
    if table.shape[1] != 2 or table.shape[0] < 2:
        raise measure.WaveformError(f"{path} holds no two responses")

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    cycles = np.arange(table.shape[0])
    figure, axes = plt.subplots(figsize=(5, 3), dpi=80)
    axes.plot(cycles * PERIOD * 1e6, table[:, 0] * 1e12, linewidth=1.0,
              label="settling run (transistor PFD, pump, filter)")
    axes.plot(cycles * PERIOD * 1e6, table[:, 1] * 1e12, linewidth=1.0, linestyle="--", label="model")
    axes.axhline(0, color="grey", linewidth=0.5)
    axes.set_xlabel("time after the step (us)")
    axes.set_ylabel("fb - ref (ps)")
    axes.set_title(f"50 ps reference step, {corner}", fontsize=9)
    axes.legend(fontsize=7)
    figure.tight_layout()
    pathlib.Path(target).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(target)
    plt.close(figure)


if __name__ == "__main__":
    plot(*sys.argv[1:3])
