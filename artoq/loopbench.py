# ============================================================================
# loopbench.py  Whole loop, ten cycles and settling at one corner
# ============================================================================

import concurrent.futures
import math
import os
import pathlib
import re
import subprocess
import sys
import time

import numpy as np
from scipy import optimize

from artoq import measure, model, settling_plot, spice

ROOT = pathlib.Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "loop.sp"
CYCLES_DECK = ROOT / "benches" / "cycles.sp"
SETTLING_DECK = ROOT / "benches" / "settling.sp"
NODE_DECK = ROOT / "benches" / "vctrl_node.sp"
WIRING = ROOT / "spice" / "pll.spice"
BEHAVIOURAL = ROOT / "spice" / "behavioural"
FLIP_FLOP = "sky130_fd_sc_hd__dfrtp_1"

REFERENCE_PERIOD = 10e-9
DIVIDE = 32
LAST_CYCLES = 20
FLAT_PS = 0.1                          # drift of a settled tail, below the edge noise
TAIL_CYCLES = 40
PILOT = 20e-9
WHOLE = 0.5e-6
PULL_IN_STOP = 1.0e-6
EARLY = 100e-12
PULL_IN = 0.020
START_TOLERANCE = 5e-3
STALE = 5e-3
LOCK_WINDOW = 100e-9
FIRST_CYCLES = 10

# Ten cycles
LATE = 50e-12
COUNTED = 10
CYCLES_PILOT = 15e-9
AVERAGED = 3

# Settling run
STEP = 50e-12
COMPARED = 300
BEFORE = 20
SETTLING_FIRST = 5e-9
SETTLING_STEP = 100e-12

# Preset codes and lock voltages, each corner's from its own whole-loop run.
# Band and trim are the oscillator bench's calibration at each corner
# (benches/vco.sp, schematic). vlock is the mean vctrl over the last 100 ns
# of a 0.5 us whole transistor loop from those codes, started at the earlier
# preset with the reference 100 ps early (python3 -m artoq.loopbench CORNER
# whole BAND TRIM VLOCK, schematic blocks with the drawn cell extracted).
# ff moved to band 6, so its first run started from a straight-line estimate
# of 1.0900 V and its preset is the last 100 ns of a second run.
# The tank's second harmonic rides on vctrl at about 30 mV peak to peak, so
# a single sample is no lock voltage.
PRESET = {
    "tt": {"band": 3, "trim": 7, "vlock": 0.9271},
    "ss": {"band": 1, "trim": 12, "vlock": 0.9459},
    "ff": {"band": 6, "trim": 4, "vlock": 1.0738},
}


class LoopError(RuntimeError):
    """A loop run that failed or gave no usable waveform."""


# ---------------------------------------------------------------- decks

def bits(name, code, width):
    return [f".param {name}{k}={(code >> k) & 1}" for k in range(width)]


def body(path):
    """A deck's text after its title line."""
    return path.read_text().split("\n", 1)[1]


def deck(header, netlist, preset, tstop, tref, vstart=None):
    """The loop deck: models, cells and wiring ahead of benches/loop.sp."""
    vstart = preset["vlock"] if vstart is None else vstart
    lines = [
        "* Artoq whole loop",
        f".include {header}",
        *spice.cell_includes(netlist, FLIP_FLOP),
        f".include {WIRING}",
        f".param tstop={tstop:.6e}",
        f".param tref={tref:.6e}",
        f".param vstart={vstart:.4f}",
        *bits("band", preset["band"], 3),
        *bits("trim", preset["trim"], 4),
    ]
    return "\n".join(lines) + "\n" + body(DECK)


def cycles_deck(header, netlist, preset, tstop, tref, kick):
    """The ten-cycle deck: the whole loop started at its lock voltage, tank saved.
    vctrl starts `kick` below it, which the oscillator's start-up adds."""
    lines = [
        "* Artoq ten cycles",
        f".include {header}",
        *spice.cell_includes(netlist, FLIP_FLOP),
        f".include {WIRING}",
        f".param tstop={tstop:.6e}",
        f".param tref={tref:.6e}",
        f".param vstart={preset['vlock'] - kick:.4f} vzero={preset['vlock']:.4f}",
        *bits("band", preset["band"], 3),
        *bits("trim", preset["trim"], 4),
    ]
    return "\n".join(lines) + "\n" + body(CYCLES_DECK)


# ---------------------------------------------------------------- runs

class Run:
    """One ngspice deck in its own folder, as a background process."""

    def __init__(self, folder, text):
        self.folder = spice.prepare(folder)
        (self.folder / "run.sp").write_text(text)
        self.log = open(self.folder / "run.log", "w")
        self.began = time.time()
        self.transient = None
        self.process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=self.folder,
                                        stdout=self.log, stderr=subprocess.STDOUT)
        self.seconds = None

    def stop(self):
        """End the run early, after a failure elsewhere in the bench."""
        if self.process.poll() is None:
            self.process.terminate()
            self.process.wait()
        self.log.close()

    def wait(self, columns=5, name="loop.txt"):
        code = self.process.wait()
        self.seconds = time.time() - self.began
        self.log.close()
        text = (self.folder / "run.log").read_text()
        found = re.search(r"Transient analysis time\s*=\s*(\S+)", text)
        self.transient = float(found.group(1)) if found else None
        failed = [line for line in text.splitlines() if line.lower().startswith("error")]
        if code != 0 or failed:
            raise LoopError(f"ngspice failed in {self.folder}; see run.log")
        return measure.read_columns(self.folder / name, columns)


def simulate(folder, text, columns=5, name="loop.txt"):
    """One ngspice run; returns the waveforms and its wall-clock seconds on one thread."""
    run = Run(folder, text)
    waves = run.wait(columns, name)
    return waves, run.seconds


def prediction(run, points, stop=WHOLE):
    """Minutes of a run to `stop` and steps per second, from the pilot.

    Only the transient scales with the stop time; parsing and the operating point are
    paid once. ngspice's transient time is wall-clock time, so it carries the
    machine's load.
    """
    if run.transient is None or run.transient <= 0:
        raise LoopError("the pilot printed no transient time")
    once = max(run.seconds - run.transient, 0.0)
    return (once + run.transient * stop / PILOT) / 60, points / run.transient


def start_voltage(waves):
    """vctrl at t = 0."""
    time_axis, vctrl = waves[2]
    if time_axis[0] != 0.0:
        raise LoopError("the run's first point is not at t = 0")
    return float(vctrl[0])


def check_start(waves, wanted, name="vctrl_start_v"):
    """vctrl at t = 0, failing when the operating point lost the .ic values."""
    found = start_voltage(waves)
    print(f"{name} = {found:.4f}")
    if abs(found - wanted) > START_TOLERANCE:
        raise LoopError(f"vctrl started at {found:.4f} V, not {wanted:.4f} V")
    return found


# ---------------------------------------------------------------- lock figures

def start_kick(waves, vdd):
    """Rise of vctrl from its start to its mean over up to 4 ns before the first fb edge."""
    # The divider's state at t = 0 sets the first edge, which came at 3.9 ns at
    # tt in one run, so the window shrinks but never starts before 1 ns.
    first = first_feedback_edge(waves, vdd)
    start = max(first - 4e-9, 1e-9)
    stop = first - 0.3e-9
    if stop - start < 1.5e-9:
        raise LoopError(f"the first fb edge at {first * 1e9:.2f} ns leaves no settled window")
    return mean_over(*waves[2], start, stop) - start_voltage(waves)


def first_feedback_edge(waves, vdd, after=2e-9):
    time_axis, feedback = waves[1]
    rising = measure.edges(time_axis, feedback, vdd / 2, least=1)
    later = rising[rising > after]
    if not later.size:
        raise LoopError("no feedback edge in the pilot run")
    return float(later[0])


def rise_time(waves, vdd):
    """Mean 10 to 90% rise time of fb."""
    time_axis, feedback = waves[1]
    low = measure.edges(time_axis, feedback, 0.1 * vdd, least=1)
    high = measure.edges(time_axis, feedback, 0.9 * vdd, least=1)
    pairs = [later[0] - start for start in low if (later := high[high > start]).size]
    if not pairs:
        raise LoopError("no whole fb rising edge in the pilot run")
    return float(np.mean(pairs))


def sharpness(rise):
    """The behavioural dividers' sharp parameter for a 10 to 90% rise time at 100 MHz."""
    return 2 * math.atanh(0.8) / (2 * math.pi * rise / REFERENCE_PERIOD)


def mean_over(time_axis, value, start, stop):
    """Time-weighted mean of a waveform between two times."""
    keep = (time_axis >= start) & (time_axis <= stop)
    span = time_axis[keep][-1] - time_axis[keep][0]
    return float(np.trapezoid(value[keep], time_axis[keep]) / span)


def tail_fit(times, errors):
    """Constant, amplitude and time constant of errors = c + a exp(-(t - t0) / tau), in s;
    a settled tail gives its mean with no amplitude or time constant."""
    times = np.asarray(times, dtype=float)
    errors = np.asarray(errors, dtype=float)
    if times.size < 8 or times.size != errors.size:
        raise measure.WaveformError("a tail fit needs eight or more matched points")

    # Fitted in ns and ps, where the solver's tolerances suit the numbers
    elapsed = (times - times[0]) * 1e9
    picoseconds = errors * 1e12

    # A settled tail has no decay to fit: its mean, when its drift is within its noise
    line = np.polyfit(elapsed, picoseconds, 1)
    noise = float(np.sqrt(np.mean((np.polyval(line, elapsed) - picoseconds) ** 2)))
    if abs(line[0]) * elapsed[-1] < max(2 * noise, FLAT_PS):
        return float(np.mean(errors)), 0.0, 0.0, noise * 1e-12

    def law(t, constant, amplitude, tau):
        return constant + amplitude * np.exp(-t / tau)

    spread = max(float(np.ptp(picoseconds)), 1e-3)
    guess = (picoseconds[-1], picoseconds[0] - picoseconds[-1], 150.0)
    try:
        found, _ = optimize.curve_fit(law, elapsed, picoseconds, p0=guess, maxfev=10000,
                                      bounds=([-1e3, -10 * spread, 10.0], [1e3, 10 * spread, 2000.0]))
    except (RuntimeError, ValueError) as error:
        raise measure.WaveformError(f"the tail fit did not converge: {error}") from error
    residual = float(np.sqrt(np.mean((law(elapsed, *found) - picoseconds) ** 2)))
    constant, amplitude, tau = found

    # The constant is an extrapolation unless the tail spans a time constant
    if not (10.5 < tau <= elapsed[-1] and abs(constant) < 999.0 and abs(amplitude) < 9.9 * spread):
        raise measure.WaveformError(f"the tail fit gave a constant of {constant:.1f} ps with a time"
                                    f" constant of {tau:.0f} ns over {elapsed[-1]:.0f} ns; the tail"
                                    " has not settled enough to fix it")
    return float(constant) * 1e-12, float(amplitude) * 1e-12, float(tau) * 1e-9, residual * 1e-12


def last_offsets(waves, vdd, count):
    """The last count reference edges and the feedback offset at each."""
    reference = measure.edges(*waves[0], vdd / 2, least=count + 1)
    feedback = measure.edges(*waves[1], vdd / 2, least=count + 1)
    last = reference[-count:]
    offsets = measure.edge_offsets(last, feedback)
    if offsets.size != count:
        raise LoopError(f"{offsets.size} of {count} reference edges have a feedback edge")
    return last, offsets


def static_offset(waves, vdd):
    """Static phase offset, the constant of an exponential fitted to the last
    TAIL_CYCLES errors, which are still settling after 1 us; with its time constant."""
    tail, offsets = last_offsets(waves, vdd, TAIL_CYCLES)
    constant, _, tau, residual = tail_fit(tail, offsets)
    return {"static_offset_ps": constant * 1e12, "tail_tau_ns": tau * 1e9, "tail_residual_ps": residual * 1e12}


def lock_figures(waves, vdd):
    """Largest and mean phase error, power and vctrl over the last reference cycles."""
    time_axis = waves[0][0]
    last, offsets = last_offsets(waves, vdd, LAST_CYCLES)

    # Power and vctrl over whole reference cycles ending at the last reference edge
    start, stop = last[0] - REFERENCE_PERIOD, last[-1]
    power = -vdd * mean_over(*waves[3], start, stop)
    return {
        "lock_error_ps": float(np.max(np.abs(offsets))) * 1e12,
        "tail_mean_ps": float(np.mean(offsets)) * 1e12,
        "power_mw": power * 1e3,
        "vctrl_lock_v": mean_over(*waves[2], start, stop),
        "points": time_axis.size,
    }


# ---------------------------------------------------------------- ten cycles

def cycle_counts(tank_time, tank, feedback_edges):
    """Rising zero crossings of the tank between successive feedback edges."""
    crossings = measure.crossings(tank_time, tank, 0.0, "rise")
    feedback_edges = np.asarray(feedback_edges, dtype=float)
    if feedback_edges.size < 2:
        raise measure.WaveformError("counting needs two feedback edges")
    if crossings.size < 2 or crossings[0] > feedback_edges[0] or crossings[-1] < feedback_edges[-1]:
        raise measure.WaveformError("the tank's crossings do not span the feedback edges")
    return [int(np.count_nonzero((crossings > start) & (crossings <= stop)))
            for start, stop in zip(feedback_edges[:-1], feedback_edges[1:])]


def mean_frequency(crossings, start, stop):
    """Mean frequency of the crossings inside a window, first to last."""
    inside = crossings[(crossings >= start) & (crossings <= stop)]
    if inside.size < 3:
        raise measure.WaveformError("fewer than three crossings in a frequency window")
    return (inside.size - 1) / (inside[-1] - inside[0])


def correction(tank_time, tank, feedback_edges, reference_edge):
    """Frequency over the last reference cycles less the frequency before the first
    reference edge, in Hz."""
    crossings = measure.crossings(tank_time, tank, 0.0, "rise")
    feedback_edges = np.asarray(feedback_edges, dtype=float)
    before = mean_frequency(crossings, reference_edge - 4e-9, reference_edge)
    after = mean_frequency(crossings, feedback_edges[-1 - AVERAGED], feedback_edges[-1])
    return after - before, before, after


# ---------------------------------------------------------------- settling run

def oscillator_table(parameters, band, low=0.3, high=1.5, step=0.01):
    """The fitted band's frequency as pairs for the behavioural oscillator's pwl."""
    controls = np.round(np.arange(low, high + step / 2, step), 6)
    frequencies = model.frequency(parameters, band, controls)
    return ", ".join(f"{v:.4f}, {f:.6e}" for v, f in zip(controls, frequencies))


def reference_source(vdd, first, stepped, step, cycles):
    """pwl text of the reference: 50 ps edges, every edge from `stepped` on delayed by step."""
    points = []
    for k in range(cycles):
        edge = first + k * REFERENCE_PERIOD + (step if k >= stepped else 0.0)
        fall = edge + REFERENCE_PERIOD / 2
        points += [(edge - 25e-12, 0.0), (edge + 25e-12, vdd), (fall - 25e-12, vdd), (fall + 25e-12, 0.0)]
    return " ".join(f"{t:.6e} {v:g}" for t, v in [(0.0, 0.0), *points])


def settling_deck(header, netlist, parameters, band, drawn_c2, rise, step=STEP, compared=COMPARED,
                  largest=SETTLING_STEP):
    """The settling deck: fitted behavioural oscillator and dividers, transistor PFD,
    pump, filter and bias, in lock at t = 0 and the reference stepped after BEFORE cycles.
    rise is the transistor fb's 10 to 90% rise time, which the behavioural fb copies."""
    p = parameters
    vlock = model.lock_voltage(p, band)
    if vlock is None:
        raise LoopError(f"band {band} of the fitted model does not reach {DIVIDE * 0.1:.1f} GHz")
    tuning = p.tuning_resistance * (p.tuning_series + p.tuning_varactor)
    share = p.tuning_series / (p.tuning_series + p.tuning_varactor)
    node = p.c2 - drawn_c2
    if node <= 0:
        raise LoopError(f"the fitted vctrl capacitance {p.c2:.3e} F is below the drawn C2")
    cycles = BEFORE + compared + 2
    tstop = SETTLING_FIRST + (cycles - 1) * REFERENCE_PERIOD
    start = -2 * math.pi * SETTLING_FIRST / REFERENCE_PERIOD
    lines = [
        "* Artoq settling run",
        f".include {header}",
        *spice.cell_includes(netlist, FLIP_FLOP),
        *(f".include {BEHAVIOURAL / name}.spice" for name in ("fitted", "dividers")),
        f".param tstop={tstop:.6e} tmax={largest:.3e} vstart={vlock:.5f} cvctrl={node:.4e}",
        f".param start={start:.9f} tuning={tuning:.4e} share={share:.5f} sharp={sharpness(rise):.3f}",
        f".func tuned(v) {{pwl(v, {oscillator_table(p, band)})}}",
        f"vreference ref_source 0 pwl({reference_source(p.vdd, SETTLING_FIRST, BEFORE, step, cycles)})",
        f"vmarker marker 0 pwl({reference_source(p.vdd, SETTLING_FIRST, cycles, 0.0, cycles)})",
    ]
    return "\n".join(lines) + "\n" + body(SETTLING_DECK), vlock


def settling_errors(waves, vdd, compared=COMPARED):
    """fb less reference for every reference edge, in s, with the edge times."""
    reference = measure.edges(*waves[0], vdd / 2, least=BEFORE + compared)
    feedback = measure.edges(*waves[1], vdd / 2, least=BEFORE + compared)
    offsets = measure.edge_offsets(reference, feedback)
    if offsets.size != reference.size:
        raise LoopError(f"{offsets.size} of {reference.size} reference edges have a feedback edge")
    return reference, offsets


def agreement(run_errors, model_errors, step=STEP):
    """Largest difference of two step responses over their common cycles, as % of the step."""
    run_errors = np.asarray(run_errors, dtype=float)
    model_errors = np.asarray(model_errors, dtype=float)
    if run_errors.size < COMPARED or model_errors.size < COMPARED:
        raise measure.WaveformError(f"a comparison needs {COMPARED} cycles of each response")
    difference = run_errors[:COMPARED] - model_errors[:COMPARED]

    # A slipped model or run gives NaN, which np.max would carry through
    if not np.all(np.isfinite(difference)):
        bad = int(np.count_nonzero(~np.isfinite(difference)))
        raise measure.WaveformError(f"{bad} of {COMPARED} compared cycles are not finite; a response slipped")
    return float(np.max(np.abs(difference)) / abs(step) * 100)


def settling_figures(stepped, still, vdd, parameters, band, vlock):
    """settle_error_ps, model_error_pct and both responses.

    The response is the stepped run less the still one, cycle by cycle, as the model's
    is: a start in lock is not the loop's settled state (the transistor PFD and pump
    hold a static offset that takes the integral path's time to build), and that slow
    transient must not be read as the step's.
    """
    _, offsets = settling_errors(stepped, vdd)
    _, resting = settling_errors(still, vdd)
    response = offsets[BEFORE:BEFORE + COMPARED] - resting[BEFORE:BEFORE + COMPARED]
    predicted = (model.step_response(parameters, band, vlock, step=STEP, cycles=COMPARED)
                 - model.step_response(parameters, band, vlock, step=0.0, cycles=COMPARED))
    return {
        "settle_error_ps": float(np.max(np.abs(offsets[-LAST_CYCLES:]))) * 1e12,
        "settle_offset_ps": float(np.mean(resting[-LAST_CYCLES:])) * 1e12,
        "model_error_pct": agreement(response, predicted),
        "response": response,
        "predicted": predicted,
    }


# ---------------------------------------------------------------- node capacitance

def node_deck(header, netlist, preset, vnode, vstep):
    lines = [
        "* Artoq vctrl node",
        f".include {header}",
        *spice.cell_includes(netlist, FLIP_FLOP),
        f".param vnode={vnode:.4f} vstep={vstep:g}",
        *bits("band", preset["band"], 3),
        *bits("trim", preset["trim"], 4),
    ]
    return "\n".join(lines) + "\n" + body(NODE_DECK)


def charge(waves):
    """Charge delivered into vctrl by its source against time."""
    time_axis, current = waves[0]
    delivered = np.concatenate([[0.0], np.cumsum(np.diff(time_axis) * (current[1:] + current[:-1]) / 2)])
    return time_axis, -delivered


def node_capacitance(header, netlist, preset, vnode, folder, step=0.01):
    """Capacitance of vctrl less the filter, from the charge a 10 mV step takes,
    against an unstepped run, averaged 40 to 60 ns after the step."""
    runs = [Run(pathlib.Path(folder) / name, node_deck(header, netlist, preset, vnode, size))
            for name, size in (("still", 0.0), ("stepped", step))]
    still, stepped = (charge(run.wait(1, "node.txt")) for run in runs)
    difference = []
    for window in ((30e-9, 40e-9), (80e-9, 100e-9)):
        difference.append(mean_over(*stepped, *window) - mean_over(*still, *window))
    return (difference[1] - difference[0]) / step


# ---------------------------------------------------------------- bench

def fitted(corner, vdd, temp, header, netlist, folder, band, trim):
    """The lighter fit: the preset band's table at the preset trim, with the pump, node
    and PFD runs; the band search and trim are the model bench's."""
    from artoq import modelbench
    return modelbench.fit(corner, vdd, temp, header, netlist, folder, band=band, trim=trim)


def whole_loop(header, netlist, preset, folder, vdd, stop=WHOLE, pull_in=0.0):
    """Pilot, then the whole run started in the background; it always runs.
    pull_in starts vctrl and the filter's zero node that far above the preset."""
    wanted = preset["vlock"] + pull_in
    run = Run(folder / "pilot", deck(header, netlist, preset, PILOT, 2 * PILOT, vstart=wanted))
    waves = run.wait()
    check_start(waves, wanted)
    first = first_feedback_edge(waves, vdd)
    rise = rise_time(waves, vdd)
    predicted, rate = prediction(run, waves[0][0].size, stop)
    print(f"pilot_steps_per_second = {rate:.1f}")
    print(f"predicted_minutes = {predicted:.2f}")
    print(f"fb_rise_ps = {rise * 1e12:.2f}")
    tref = first - EARLY
    whole = Run(folder / "whole", deck(header, netlist, preset, stop, tref, vstart=wanted))
    whole.tref = tref
    whole.wanted = wanted
    return whole, rise


def feedback_cycles(waves, vdd, tref):
    """Feedback edges from the first one after the first reference edge."""
    feedback = measure.edges(*waves[1], vdd / 2, least=FIRST_CYCLES + 1)
    feedback = feedback[feedback > tref - REFERENCE_PERIOD / 2]
    if feedback.size < FIRST_CYCLES + 1:
        raise LoopError(f"{feedback.size} feedback edges after the first reference edge,"
                        f" {FIRST_CYCLES + 1} needed")
    return feedback


def initial_error(waves, vdd, tref):
    """fb less reference at the first reference edge, in s."""
    reference = measure.edges(*waves[0], vdd / 2, least=2)
    reference = reference[reference > tref - REFERENCE_PERIOD / 2][:2]
    offsets = measure.edge_offsets(reference, measure.edges(*waves[1], vdd / 2, least=2))
    if offsets.size != 2:
        raise LoopError("the first reference edges have no feedback edges")
    return float(offsets[0])


def first_correction(tank_time, tank, feedback, error):
    """Mean frequency over the first ten feedback cycles less 32 x fref, in Hz, signed
    so that a correction toward the initial error is positive; with the mean frequency.
    A late feedback edge (error > 0) needs the oscillator faster."""
    if error == 0.0:
        raise LoopError("the initial phase error is zero; a correction has no direction")
    crossings = measure.crossings(tank_time, tank, 0.0, "rise")
    mean = mean_frequency(crossings, feedback[0], feedback[FIRST_CYCLES])
    return math.copysign(1.0, error) * (mean - DIVIDE / REFERENCE_PERIOD), mean


def lock_window(waves, vdd):
    """The last 100 ns, ending at the last reference edge."""
    last = last_offsets(waves, vdd, LAST_CYCLES)[0]
    return last[-1] - LOCK_WINDOW, last[-1]


def whole_figures(waves, vdd, tref):
    """Lock error, counts, correction, power and vctrl of a whole-loop run, with the
    window of the last 100 ns."""
    figures = lock_figures(waves, vdd)
    figures["window"] = lock_window(waves, vdd)
    figures["vctrl_lock_v"] = mean_over(*waves[2], *figures["window"])
    feedback = feedback_cycles(waves, vdd, tref)
    tank_time, tank = waves[4]
    figures["counts"] = cycle_counts(tank_time, tank, feedback)
    error = initial_error(waves, vdd, tref)
    figures["initial_error_ps"] = error * 1e12
    correction_hz, mean = first_correction(tank_time, tank, feedback, error)
    figures["correction_khz"] = correction_hz / 1e3
    figures["first_frequency_ghz"] = mean / 1e9
    return figures


def whole_spur(waves, window, gain):
    """Reference spur of the whole loop from vctrl's ripple over the window, by
    narrow-band FM with the fitted band's gain at the lock voltage."""
    start, stop = window
    time_axis, vctrl = waves[2]
    keep = (time_axis >= start) & (time_axis <= stop)
    return measure.spur_dbc(time_axis[keep], vctrl[keep], 1 / REFERENCE_PERIOD, gain)


def zero_node(time_axis, vctrl, resistor, capacitor):
    """The filter's zero node, rebuilt from vctrl through R into C1; both start equal."""
    tau = resistor * capacitor
    decay = np.exp(-np.diff(time_axis) / tau)
    middle = 0.5 * (vctrl[1:] + vctrl[:-1])
    zero = np.empty_like(vctrl)
    zero[0] = vctrl[0]
    for k in range(decay.size):
        zero[k + 1] = zero[k] * decay[k] + middle[k] * (1 - decay[k])
    return zero


def net_charge(waves, window, parameters):
    """Net pump charge a reference cycle over the window, from the charge held on C1
    (the zero node rebuilt from vctrl) and on C2."""
    start, stop = window
    time_axis, vctrl = waves[2]
    zero = zero_node(time_axis, vctrl, parameters.resistor, parameters.c1)
    held = parameters.c1 * zero + parameters.c2 * vctrl
    early = mean_over(time_axis, held, start - REFERENCE_PERIOD, start)
    late = mean_over(time_axis, held, stop - REFERENCE_PERIOD, stop)
    return float((late - early) / ((stop - start) / REFERENCE_PERIOD))


def report_whole(whole, vdd, preset):
    """Wait for the whole loop, print its figures and fail a stale preset."""
    waves = whole.wait()
    check_start(waves, whole.wanted)
    figures = whole_figures(waves, vdd, whole.tref)
    print(f"lock_error_ps = {figures['lock_error_ps']:.3f}")
    print(f"tail_mean_ps = {figures['tail_mean_ps']:.3f}")
    for count in figures["counts"]:
        print(f"cycle_count = {count}")
    print(f"initial_error_ps = {figures['initial_error_ps']:.2f}")
    print(f"first_frequency_ghz = {figures['first_frequency_ghz']:.6f}")
    print(f"correction_khz = {figures['correction_khz']:.1f}")
    print(f"power_mw = {figures['power_mw']:.3f}")
    print(f"vctrl_lock_v = {figures['vctrl_lock_v']:.4f}")
    print(f"run_minutes = {whole.seconds / 60:.2f}")
    print(f"steps = {figures['points']}")
    return waves, figures


def from_preset(figures, preset):
    """The run's mean vctrl over its last 100 ns less the preset, printed."""
    moved = figures["vctrl_lock_v"] - preset["vlock"]
    print(f"vctrl_from_preset_mv = {moved * 1e3:.2f}")
    return moved


def stale(figures, preset):
    """Fail when the run's mean vctrl over its last 100 ns is off the preset."""
    moved = from_preset(figures, preset)
    if abs(moved) > STALE:
        raise LoopError(f"the preset is stale: vctrl settled at {figures['vctrl_lock_v']:.4f} V,"
                        f" {moved * 1e3:+.1f} mV from the preset {preset['vlock']:.4f} V; re-record"
                        f" it (python3 -m artoq.loopbench CORNER whole BAND TRIM VLOCK) on this revision")


def ten_cycles(header, netlist, preset, folder, vdd, kick):
    """Ten reference cycles from lock with the feedback 50 ps late; their supply power."""
    wanted = preset["vlock"] - kick
    pilot = cycles_deck(header, netlist, preset, CYCLES_PILOT, 2 * CYCLES_PILOT, kick)
    waves, _ = simulate(folder / "pilot", pilot, 5, "cycles.txt")
    check_start(waves, wanted, "cycles_vctrl_start_v")
    first = first_feedback_edge(waves, vdd)
    tref = first - LATE
    tstop = first + (COUNTED + 0.5) * REFERENCE_PERIOD
    waves, seconds = simulate(folder / "run", cycles_deck(header, netlist, preset, tstop, tref, kick),
                              5, "cycles.txt")
    check_start(waves, wanted, "cycles_vctrl_start_v")
    feedback = measure.edges(*waves[1], vdd / 2, least=COUNTED + 1)
    feedback = feedback[feedback > tref][:COUNTED + 1]
    if feedback.size != COUNTED + 1:
        raise LoopError(f"{feedback.size - 1} of {COUNTED} reference cycles have feedback edges")
    late = feedback[0] - tref
    tank_time, tank = waves[4]
    counts = cycle_counts(tank_time, tank, feedback)
    rise, before, after = correction(tank_time, tank, feedback, tref)
    for count in counts:
        print(f"cycle_count = {count}")
    print(f"start_kick_mv = {kick * 1e3:.2f}")
    print(f"feedback_late_ps = {late * 1e12:.2f}")
    print(f"frequency_start_ghz = {before / 1e9:.6f}")
    print(f"frequency_end_ghz = {after / 1e9:.6f}")
    print(f"correction_khz = {rise / 1e3:.1f}")
    print(f"cycles_minutes = {seconds / 60:.2f}")

    # Supply power over the counted reference cycles
    power = -vdd * mean_over(*waves[3], tref, tref + COUNTED * REFERENCE_PERIOD)
    print(f"cycles_power_mw = {power * 1e3:.3f}")
    return power


def settling(header, netlist, parameters, band, folder, vdd, drawn_c2, rise):
    folder = pathlib.Path(folder)
    decks = {name: settling_deck(header, netlist, parameters, band, drawn_c2, rise, step=step)
             for name, step in (("stepped", STEP), ("still", 0.0))}
    vlock = decks["stepped"][1]

    # Stepped and still runs side by side
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        runs = {name: pool.submit(simulate, folder / name, text, 4) for name, (text, _) in decks.items()}
        (stepped, seconds), (still, _) = runs["stepped"].result(), runs["still"].result()
    figures = settling_figures(stepped, still, vdd, parameters, band, vlock)
    print(f"settling_fb_rise_ps = {rise_time(stepped, vdd) * 1e12:.2f}")
    print(f"settle_error_ps = {figures['settle_error_ps']:.3f}")
    print(f"settle_offset_ps = {figures['settle_offset_ps']:.3f}")
    print(f"model_error_pct = {figures['model_error_pct']:.2f}")
    print(f"settling_minutes = {seconds / 60:.2f}")
    np.savetxt(folder / "responses.txt",
               np.column_stack([figures["response"], figures["predicted"]]),
               header="settling run, model: stepped less still, fb less reference after the step (s)")
    return figures


def drawn_capacitance(header, netlist, folder):
    """The filter's drawn C2 at this corner, from an AC run of the filter alone."""
    lines = [
        "* Artoq drawn C2",
        f".include {header}",
        *spice.cell_includes(netlist, FLIP_FLOP),
        "vnode node 0 dc 0.9 ac 1",
        "xfilter node 0 0 loopfilter",
        ".control",
        "ac lin 1 1e9 1e9",
        "let drawn = imag(vnode#branch) / (2 * 3.141592653589793 * 1e9)",
        "print drawn",
        ".endc",
        ".end",
    ]
    log = spice.run("\n".join(lines), folder)
    for line in log.splitlines():
        if line.strip().startswith("drawn"):
            return -float(line.split("=")[1])
    raise LoopError("the drawn C2 run printed no value")


def main():
    corner = os.environ["SIGNOFF_CORNER"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    temp = float(os.environ["SIGNOFF_TEMP"])
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    if corner not in PRESET:
        raise LoopError(f"no preset codes for corner {corner}")
    preset = PRESET[corner]

    # Whole loop first, in the background
    whole, rise = whole_loop(header, netlist, preset, folder / "loop", vdd)
    try:
        parameters = beside(corner, vdd, temp, header, netlist, folder, preset, rise)
    except BaseException:
        whole.stop()
        raise

    # Whole loop
    waves, figures = report_whole(whole, vdd, preset)
    gain = model.local_gains(parameters, preset["band"], at=(figures["vctrl_lock_v"],))[0]
    print(f"whole_spur_dbc = {whole_spur(waves, figures['window'], gain):.2f}")
    print(f"whole_gain_mhz_per_v = {gain / 1e6:.2f}")
    print(f"whole_net_charge_fc = {net_charge(waves, figures['window'], parameters) * 1e15:.3f}")
    stale(figures, preset)
    return 0


def beside(corner, vdd, temp, header, netlist, folder, preset, rise):
    """What runs beside the whole loop: blocks and model, then settling; the fitted
    parameters."""
    with concurrent.futures.ThreadPoolExecutor(max_workers=1) as pool:
        pending = pool.submit(drawn_capacitance, header, netlist, folder / "drawn")

        # Blocks and model
        parameters = fitted(corner, vdd, temp, header, netlist, folder / "model", preset["band"], preset["trim"])
        vlock = model.lock_voltage(parameters, preset["band"])
        print(f"* recorded band {preset['band']}, trim {preset['trim']}, lock {preset['vlock']:.3f} V;"
              f" the fitted band's lock {vlock if vlock is None else round(vlock, 3)} V; the model"
              " bench prints the model's own band search and trim")
        if vlock is not None:
            print(f"model_vctrl_lock_v = {vlock:.4f}")
        drawn = pending.result()

    # Settling run
    settling(header, netlist, parameters, preset["band"], folder / "settling", vdd, drawn, rise)
    if corner == "tt" and settling_plot.wanted():
        settling_plot.plot(folder / "settling")
    return parameters


def standalone(corner, part, band=None, trim=None, vlock=None, stop=None):
    """One part of the bench outside signoff, in build/loop/CORNER: the pilot alone,
    the whole loop as the sign-off runs it (for recording a preset), the 20 mV pull-in,
    the ten cycles, the lock voltage's estimate or the node capacitance."""
    folder = ROOT / "build" / "loop" / corner
    spec = spice.corners()[corner]
    vdd = float(spec["vdd"])
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(spice.header(corner))
    netlist = folder / "cells.spice"
    # Schematic blocks, but the drawn cell extracted, as the sign-off simulates it
    drawn = ROOT / "build" / "extracted" / "phases.spice"
    if not drawn.exists():
        raise LoopError(f"{drawn.relative_to(ROOT)} is missing: run make extracted")
    blocks = sorted(path for path in (ROOT / "spice").glob("*.spice") if path.name not in ("pll.spice", "phases.spice"))
    netlist.write_text("\n".join([f".include {spice.kit_cells()}", *(f".include {path}" for path in [*blocks, drawn])]) + "\n")
    preset = dict(PRESET.get(corner, {}))
    preset.update({key: value for key, value in (("band", band), ("trim", trim), ("vlock", vlock))
                   if value is not None})
    print(f"* {corner}: band {preset['band']}, trim {preset['trim']}, lock {preset['vlock']:.4f} V")
    if part == "pilot":
        run = Run(folder / "pilot", deck(header, netlist, preset, PILOT, 2 * PILOT))
        waves = run.wait()
        check_start(waves, preset["vlock"])
        predicted, rate = prediction(run, waves[0][0].size)
        print(f"first_feedback_ns = {first_feedback_edge(waves, vdd) * 1e9:.4f}")
        print(f"pilot_steps_per_second = {rate:.1f}")
        print(f"predicted_minutes = {predicted:.2f}")
    elif part in ("whole", "pullin"):
        pull_in = PULL_IN if part == "pullin" else 0.0
        stop = stop or (PULL_IN_STOP if part == "pullin" else WHOLE)
        whole, _ = whole_loop(header, netlist, preset, folder / part, vdd, stop=stop, pull_in=pull_in)
        _, figures = report_whole(whole, vdd, preset)
        from_preset(figures, preset)
    elif part == "cycles":
        run = Run(folder / "pilot", deck(header, netlist, preset, PILOT, 2 * PILOT))
        ten_cycles(header, netlist, preset, folder / "cycles", vdd, start_kick(run.wait(), vdd))
    elif part == "frequency":
        points = []
        for k, shift in enumerate((-0.05, 0.05)):
            shifted = dict(preset, vlock=preset["vlock"] + shift)
            run = Run(folder / f"frequency{k}", cycles_deck(header, netlist, shifted, CYCLES_PILOT, 2 * CYCLES_PILOT, 0.0))
            waves = run.wait(5, "cycles.txt")
            first = first_feedback_edge(waves, vdd)
            crossings = measure.crossings(*waves[4], 0.0, "rise")
            points.append((mean_over(*waves[2], 3e-9, first - 0.3e-9), mean_frequency(crossings, 3e-9, first - 0.3e-9)))
        (v0, f0), (v1, f1) = points
        gain = (f1 - f0) / (v1 - v0)
        print(f"frequency_ghz = {f0 / 1e9:.6f} at {v0:.4f} V, {f1 / 1e9:.6f} at {v1:.4f} V")
        print(f"gain_mhz_per_v = {gain / 1e6:.2f}")
        print(f"lock_estimate_v = {v0 + (DIVIDE * 1e8 - f0) / gain:.4f}")
    elif part == "node":
        capacitance = node_capacitance(header, netlist, preset, preset["vlock"], folder / "node")
        print(f"node_capacitance_pf = {capacitance * 1e12:.4f}")
    else:
        raise LoopError(f"unknown part {part}")
    return 0


if __name__ == "__main__":
    try:
        if len(sys.argv) > 1:
            corner, part, *codes = sys.argv[1:]
            numbers = [int(codes[0]), int(codes[1]), *map(float, codes[2:])] if codes else []
            sys.exit(standalone(corner, part, *numbers))
        sys.exit(main())
    except (LoopError, measure.WaveformError, KeyError, ValueError) as error:
        print(f"loopbench: {error}", file=sys.stderr)
        sys.exit(1)
