# ============================================================================
# quadrature_post.py  Phase error and duty of the buffered outputs
# ============================================================================

import os
import pathlib
import sys

import numpy as np

from artoq import measure

NAMES = ("I", "Q", "Ib", "Qb")
CYCLES = 10


def figures(waves, vdd):
    """Phase error of each adjacent pair and duty of each output, last cycles only."""
    level = vdd / 2
    rising = [measure.edges(time, value, level, least=CYCLES + 2) for time, value in waves]
    start = rising[0][-CYCLES - 1]
    window = []
    for (time, value), edge in zip(waves, rising):
        keep = time >= start - 0.5 * measure.period(edge)
        window.append((time[keep], value[keep]))
    window_edges = [measure.edges(time, value, level, least=CYCLES - 1) for time, value in window]

    errors = []
    for k in range(4):
        leading = window_edges[k]
        lagging = window_edges[(k + 1) % 4]
        errors.append(measure.phase_error_deg(leading, lagging, 90.0))
    duties = [measure.duty_pct(time, value, level) for time, value in window]
    return errors, duties


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    waves = measure.read_columns(folder / "outputs.txt", 4)
    errors, duties = figures(waves, vdd)
    for k, error in enumerate(errors):
        print(f"* {NAMES[k]} to {NAMES[(k + 1) % 4]}")
        print(f"phase_error_deg = {error:.4f}")
    for name, duty in zip(NAMES, duties):
        print(f"* {name}")
        print(f"duty_pct = {duty:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (measure.WaveformError, KeyError) as error:
        print(f"quadrature_post: {error}", file=sys.stderr)
        sys.exit(1)
