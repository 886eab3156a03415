# ============================================================================
# ripple_post.py  Edge shift of the buffered outputs under supply ripple
# ============================================================================

import os
import pathlib
import sys

import numpy as np

from artoq import measure

NAMES = ("I", "Q", "Ib", "Qb")

# As the deck's ripple
RIPPLE_PERIOD = 100e-9
RIPPLE_PEAK = 10e-3


def edge_shift_ps(clean, rippled, level):
    """Peak-to-peak of the rippled copy's rising edges less the clean copy's,
    over one whole ripple period, in ps."""
    edges_clean = measure.edges(*clean, level, least=3)
    edges_rippled = measure.edges(*rippled, level, least=3)
    cycle = measure.period(edges_clean)

    # Whole cycles covering a ripple period, from the second edge on, so
    # every edge has its partner inside the record
    cycles = int(np.ceil(RIPPLE_PERIOD / cycle * (1 - 1e-9)))
    window = edges_clean[1:cycles + 2]
    end = min(clean[0][-1], rippled[0][-1])
    if window.size < cycles + 1 or end < window[-1] + cycle / 2:
        raise measure.WaveformError(
            f"record holds {window.size - 1} whole cycles after its first edge, "
            f"{cycles} needed for a ripple period")
    start, stop = window[0], window[-1]

    # Every cycle of the window, once in each copy
    spacing = np.diff(window)
    if np.max(spacing) > 1.5 * np.median(spacing):
        raise measure.WaveformError("the clean copy skips an edge")
    around = (edges_rippled > start - cycle / 2) & (edges_rippled < stop + cycle / 2)
    shifts = measure.edge_offsets(window, edges_rippled)
    if shifts.size != window.size or np.count_nonzero(around) != window.size:
        raise measure.WaveformError(
            f"the rippled copy has {np.count_nonzero(around)} edges against the clean "
            f"copy's {window.size}, {shifts.size} of them matched")
    return 1e12 * float(np.ptp(shifts))


def rail_ripple(time, difference):
    """Peak ripple of the rippled rail over the clean one."""
    time, difference = measure.checked(time, difference)
    if time[-1] - time[0] < RIPPLE_PERIOD:
        raise measure.WaveformError("rail record shorter than one ripple period")
    return 0.5 * float(np.ptp(difference))


def figures(waves, rails, vdd):
    """Each output's edge shift and the rail's ripple; fails where the ripple is missing."""
    if len(waves) != 2 * len(NAMES):
        raise measure.WaveformError(f"{len(waves)} outputs, {2 * len(NAMES)} expected")
    ripple = rail_ripple(*rails)
    if ripple < 0.5 * RIPPLE_PEAK:
        raise measure.WaveformError(
            f"rail ripple {1e3 * ripple:.3f} mV peak, {1e3 * RIPPLE_PEAK:.0f} mV applied")
    shifts = [edge_shift_ps(waves[k], waves[k + len(NAMES)], vdd / 2)
              for k in range(len(NAMES))]
    if not max(shifts) > 0:
        raise measure.WaveformError("rippled and clean copies agree exactly")
    return shifts, ripple


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    waves = measure.read_columns(folder / "outputs.txt", 2 * len(NAMES))
    (rails,) = measure.read_columns(folder / "rails.txt", 1)
    shifts, ripple = figures(waves, rails, vdd)
    print(f"* rail ripple {1e3 * ripple:.3f} mV peak")
    for name, shift in zip(NAMES, shifts):
        print(f"* {name} edge shift {shift:.4f} ps peak-to-peak")
    worst = int(np.argmax(shifts))
    print(f"* worst of the four outputs: {NAMES[worst]}")
    print(f"edge_shift_ps = {shifts[worst]:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (measure.WaveformError, KeyError) as error:
        print(f"ripple_post: {error}", file=sys.stderr)
        sys.exit(1)
