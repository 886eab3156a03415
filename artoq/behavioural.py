# ============================================================================
# behavioural.py  Loop on behavioural oscillator and dividers
# ============================================================================

import math
import pathlib
import sys

from artoq import loopbench, spice

ROOT = pathlib.Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "behavioural_loop.sp"
BLOCKS = ("bias", "pfd", "chargepump", "loopfilter")
MODELS = ("oscillator", "dividers")

FIRST_EDGE = 5e-9
EARLY = 100e-12
STOP = 1.5e-6


def deck(corner, gain=190e6, vctrl_capacitance=0.69e-12, lock=0.9, sharp=90, drive=200, stop=STOP):
    """Models, blocks and parameters ahead of benches/behavioural_loop.sp."""
    frequency = 3.2e9
    divided = frequency / 32
    lines = ["* Artoq loop, behavioural oscillator", spice.header(corner),
             f".include {spice.kit_cells()}"]
    lines += [f".include {ROOT / 'spice' / block}.spice" for block in BLOCKS]
    lines += [f".include {ROOT / 'spice' / 'behavioural' / model}.spice" for model in MODELS]
    lines += [
        f".param f0={frequency:.6e} gain={gain:.6e} v0={lock:.4f}",
        f".param sharp={sharp:g} drive={drive:g}",
        f".param start={-2 * math.pi * divided * FIRST_EDGE:.9f}",
        f".param tstop={stop:.6e} tref={FIRST_EDGE - EARLY:.6e}",
        f".param vstart={lock + loopbench.PULL_IN:.4f} cvctrl={vctrl_capacitance:.4e}",
    ]
    return "\n".join(lines) + "\n" + DECK.read_text().split("\n", 1)[1]


def main(corner="tt"):
    folder = ROOT / "build" / "behavioural" / corner
    waves, seconds = loopbench.simulate(folder, deck(corner), 4)
    vdd = spice.corners()[corner]["vdd"]
    figures = loopbench.lock_figures(waves, vdd)
    offset = loopbench.static_offset(waves, vdd)
    print(f"lock_error_ps = {figures['lock_error_ps']:.3f}")
    print(f"tail_mean_ps = {figures['tail_mean_ps']:.3f}")
    print(f"static_offset_ps = {offset['static_offset_ps']:.3f}")
    print(f"tail_tau_ns = {offset['tail_tau_ns']:.1f}")
    print(f"run_minutes = {seconds / 60:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:]))
