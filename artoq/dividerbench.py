# ============================================================================
# dividerbench.py  Prescaler and mmd against a modulus sequence
# ============================================================================

import concurrent.futures
import os
import pathlib
import sys
import time

import numpy as np

from artoq import spice

ROOT = pathlib.Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "divider.sp"

FOUT = 3.2e9
STEP = 1 / (26 * FOUT)
PILOT = 20e-9

# Tank peak a side for each drive: the followers' output is printed beside
# its count, 0.19 V (full) and 0.095 V (half) a side at the nominal point.
DRIVES = {"full": 0.45, "half": 0.225}

# Sequences, one a drive: two cycles at 8 from the operating point, not
# judged, since the chain starts from whatever state that left; then steps
# 8 -> 32 -> 8 and every modulus from 9 to 31 once, low and high in turn
# (9, 31, 10, 30, ...), so each cycle changes the modulus and most cross a
# range; the half drive takes them in the reverse order.
SETTLE = 2


def interleaved(low, high):
    """low, high, low + 1, high - 1, ... until they meet."""
    order = []
    while low <= high:
        order.append(low)
        if high != low:
            order.append(high)
        low, high = low + 1, high - 1
    return order


SEQUENCES = {
    "full": [8] * SETTLE + [8, 32, 8] + interleaved(9, 31) + [32],
    "half": [8] * SETTLE + [32, 8, 32] + interleaved(9, 31)[::-1] + [8],
}

# Delays: cycles at 8, 16 and 32, each taken twice after a change
DELAY_SEQUENCE = [16] * SETTLE + [8, 8, 8, 16, 16, 16, 32, 32]
DELAY_MODULI = (8, 16, 32)

# Modulus bits after each fb rising edge, as the logic's registered output
LOGIC_DELAY = 1e-9
# Columns saved: time and value of each
SAVED = ["v(drive_p)", "v(drive_n)", "v(clock)", "v(fb)", "i(vprescaler)", "i(vmmd)"]


class DividerError(RuntimeError):
    """A divider run that failed or gave no usable waveform."""


# ---------------------------------------------------------------- deck

def state_file(sequence):
    """d_state table: one state a cycle, bits 5 to 0, the last back to the first."""
    lines = []
    for index, modulus in enumerate(sequence):
        if not 8 <= modulus <= 63:
            raise DividerError(f"modulus {modulus} outside 8 to 63")
        bits = " ".join("1s" if (modulus >> bit) & 1 else "0s" for bit in range(5, -1, -1))
        lines.append(f"{index} {bits} 1 -> {(index + 1) % len(sequence)}")
    return "\n".join(lines) + "\n"


def duration(sequence):
    """Transient stop: the sequence and 24 cycles more, since the first fb edge
    comes up to one settling cycle and the delays after t = 0."""
    return (sum(sequence) + 24) / FOUT


def build(header, netlist, tank, stop):
    """The deck with models, cells and one transient."""
    text = DECK.read_text()
    title, body = text.split("\n", 1)
    if body.count("* transient\n") != 1:
        raise DividerError("no '* transient' line in the deck's control block")
    control = "\n".join([
        "save " + " ".join(SAVED),
        f"tran {STEP:.4g} {stop:.6g} 0 {STEP:.4g}",
        "wrdata divider.txt " + " ".join(SAVED),
        "echo \"done divider\"",
    ])
    body = body.replace("* transient\n", control + "\n")
    lines = [title, f".include {header}", *spice.cell_includes(netlist, "sky130_fd_sc_hd__buf_2"),
             f".param tank = {tank:g}", f".param delay = {LOGIC_DELAY:g}"]
    return "\n".join(lines) + "\n" + body


def simulate(header, netlist, folder, tank, sequence, stop=None):
    """One transient in its own folder; its columns and wall-clock seconds."""
    folder = spice.prepare(folder)
    (folder / "sequence.in").write_text(state_file(sequence))
    began = time.time()
    log = spice.run(build(header, netlist, tank, stop or duration(sequence)), folder)
    seconds = time.time() - began
    if "done divider" not in log:
        raise DividerError(f"{folder}: the transient did not finish; see run.log")
    return read(folder / "divider.txt"), seconds, log


def read(path):
    """The saved columns as time and one array a net, in SAVED order."""
    if not path.exists():
        raise DividerError(f"{path}: not written")
    try:
        data = np.loadtxt(path)
    except ValueError as error:
        raise DividerError(f"{path}: unreadable: {error}") from error
    if data.ndim != 2 or data.shape[1] != 2 * len(SAVED) or len(data) < 100:
        raise DividerError(f"{path}: no waveform of {len(SAVED)} nets")
    if not np.all(np.isfinite(data)):
        raise DividerError(f"{path}: non-finite values")
    return data[:, 0], {name: data[:, 2 * k + 1] for k, name in enumerate(SAVED)}


# ---------------------------------------------------------------- measures

def crossings(time_axis, wave, level, direction="rise"):
    """Interpolated times the wave crosses level going up (or down)."""
    wave = np.asarray(wave, dtype=float) - level
    if direction == "fall":
        wave = -wave
    index = np.where((wave[:-1] < 0) & (wave[1:] >= 0))[0]
    t0, t1 = time_axis[index], time_axis[index + 1]
    v0, v1 = wave[index], wave[index + 1]
    return t0 - v0 * (t1 - t0) / (v1 - v0)


def counts(input_edges, feedback_edges):
    """Input rising crossings in each fb cycle, (edge k, edge k+1]."""
    input_edges = np.asarray(input_edges)
    feedback_edges = np.asarray(feedback_edges)
    if feedback_edges.size < 2:
        raise DividerError("fewer than two fb edges")
    return np.searchsorted(input_edges, feedback_edges[1:], side="right") \
        - np.searchsorted(input_edges, feedback_edges[:-1], side="right")


def compare(found, sequence, settle=SETTLE):
    """Cycles counted wrong against the command, and cycles missing.

    The modulus written after fb edge k sets cycle k + 1 (edge k + 1 to
    k + 2), and the state machine holds sequence[k + 1] after edge k, so
    cycle c should count sequence[c]. Cycles before settle are not judged.
    """
    judged = len(sequence) - settle
    if judged <= 0:
        raise DividerError("no cycle to judge")
    found = list(found)[settle:len(sequence)]
    wrong = sum(1 for index, count in enumerate(found) if count != sequence[settle + index])
    return wrong + (judged - len(found)), wrong


def edge_delays(time_axis, input_wave, clock, feedback, vdd, sequence, moduli=DELAY_MODULI, settle=SETTLE):
    """Delay from the driving input crossing to fb's rise at each modulus, and the
    prescaler's share (input crossing to out's rise), in seconds.

    The prescaler's share is taken from the last input crossing before out's
    edge, and the mmd's from the last out edge before fb's edge."""
    inputs = crossings(time_axis, input_wave, 0.0)
    outs = crossings(time_axis, clock, vdd / 2)
    feedbacks = crossings(time_axis, feedback, vdd / 2)
    shares, figures = [], {}
    for modulus in moduli:
        found = []
        for cycle in range(settle, min(len(sequence), feedbacks.size - 1)):
            if sequence[cycle] != modulus:
                continue
            edge = feedbacks[cycle + 1]
            out = outs[outs < edge]
            if not out.size:
                raise DividerError("no out edge before an fb edge")
            source = inputs[inputs < out[-1]]
            if not source.size:
                raise DividerError("no input crossing before an out edge")
            shares.append(out[-1] - source[-1])
            found.append(edge - source[-1])
        if not found:
            raise DividerError(f"no judged cycle at modulus {modulus}")
        figures[modulus] = float(np.mean(found))
    return figures, float(np.mean(shares))


def mean_current(time_axis, current):
    """Mean supply current, drawn positive, in A."""
    return float(-np.trapezoid(current, time_axis) / (time_axis[-1] - time_axis[0]))


def amplitude(time_axis, wave, start):
    """Half the peak-to-peak of a wave after start."""
    keep = time_axis >= start
    return float(np.ptp(wave[keep]) / 2)


# ---------------------------------------------------------------- bench

def judge(time_axis, waves, vdd, sequence):
    """Failures, wrong counts, the fb edge count and the followers' amplitude."""
    differential = waves["v(drive_p)"] - waves["v(drive_n)"]
    inputs = crossings(time_axis, differential, 0.0)
    feedbacks = crossings(time_axis, waves["v(fb)"], vdd / 2)
    found = counts(inputs, feedbacks)
    failures, wrong = compare(found, sequence)
    return failures, wrong, found


def delays(header, netlist, folder, vdd):
    """For the model bench: the delays at moduli 8, 16 and 32 from a short run at
    full drive, {8: s, 16: s, 32: s}, and the prescaler's share, in seconds."""
    (time_axis, waves), _, _ = simulate(header, netlist, pathlib.Path(folder), DRIVES["full"], DELAY_SEQUENCE)
    differential = waves["v(drive_p)"] - waves["v(drive_n)"]
    return edge_delays(time_axis, differential, waves["v(clock)"], waves["v(fb)"], vdd, DELAY_SEQUENCE)


def main():
    began = time.time()
    vdd = float(os.environ["SIGNOFF_VDD"])
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"]).resolve()
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]

    # Both drives at once, one core each
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        jobs = {name: pool.submit(simulate, header, netlist, folder / name, tank, SEQUENCES[name])
                for name, tank in DRIVES.items()}
        results = {name: job.result() for name, job in jobs.items()}

    total = 0
    for name, ((time_axis, waves), seconds, _) in results.items():
        differential = waves["v(drive_p)"] - waves["v(drive_n)"]
        start = time_axis[-1] / 2
        failures, wrong, found = judge(time_axis, waves, vdd, SEQUENCES[name])
        total += failures
        print(f"* {name} drive: {len(found)} fb cycles, {failures} failures, counts "
              + " ".join(str(int(count)) for count in found))
        print(f"{name}_drive_mv = {1e3 * amplitude(time_axis, waves['v(drive_p)'], start):.1f}")
        print(f"{name}_failures = {failures}")
        print(f"{name}_cpu_minutes = {seconds / 60:.2f}")
        if name == "full":
            figures, share = edge_delays(time_axis, differential, waves["v(clock)"], waves["v(fb)"], vdd, SEQUENCES[name])
            for modulus, value in figures.items():
                print(f"delay_{modulus}_ps = {value * 1e12:.1f}")
            print(f"prescaler_delay_ps = {share * 1e12:.1f}")
            print(f"prescaler_ma = {1e3 * mean_current(time_axis, waves['i(vprescaler)']):.3f}")
            print(f"mmd_ma = {1e3 * mean_current(time_axis, waves['i(vmmd)']):.3f}")
    print(f"modulus_failures = {total}")
    print(f"minutes = {(time.time() - began) / 60:.2f}")
    return 0


def pilot(corner):
    """A 20 ns run at full drive outside signoff, in build/divider/CORNER: steps a second."""
    folder = ROOT / "build" / "divider" / corner
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(spice.header(corner))
    netlist = folder / "cells.spice"
    blocks = [ROOT / "spice" / f"{block}.spice" for block in ("bias", "driver", "coil", "prescaler", "mmd")]
    netlist.write_text("\n".join([f".include {spice.kit_cells()}"] + [f".include {path}" for path in blocks]) + "\n")
    (time_axis, _), seconds, log = simulate(header, netlist, folder / "pilot", DRIVES["full"], SEQUENCES["full"], PILOT)
    print(f"pilot_steps = {time_axis.size}")
    print(f"pilot_seconds = {seconds:.1f}")
    print(f"pilot_steps_per_second = {time_axis.size / seconds:.1f}")
    return 0


if __name__ == "__main__":
    try:
        if len(sys.argv) > 2 and sys.argv[1] == "pilot":
            sys.exit(pilot(sys.argv[2]))
        sys.exit(main())
    except (DividerError, KeyError, ValueError, RuntimeError) as error:
        print(f"dividerbench: {error}", file=sys.stderr)
        sys.exit(1)
