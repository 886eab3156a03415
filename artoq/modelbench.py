# ============================================================================
# modelbench.py  Block measurements, fitted loop model and its figures
# ============================================================================

import concurrent.futures
import dataclasses
import functools
import math
import os
import pathlib
import re
import resource
import shutil
import subprocess
import sys
import time

# One BLAS thread in this process and every one it starts: OpenBLAS threads
# spin on other cores at import and after each call, a third more CPU here
for _name in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(_name, "1")

import numpy as np  # noqa: E402
from scipy import optimize  # noqa: E402

from artoq import fractional, measure, model, spice  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"
WIRING = ROOT / "spice" / "pll.spice"
LOGIC = ROOT / "benches" / "logic" / "run.py"

WORKERS = 3
BANDS = 8
TRIMS = 16
TARGET = model.TARGET
REFERENCE = 100e6

# Control points of the band table. Pairs 0.08 V wide are centred on 0.54,
# 0.9 and 1.26 V, so the model's local gains there are the slopes that the
# oscillator bench takes.
CONTROLS = (0.50, 0.58, 0.72, 0.86, 0.94, 1.08, 1.22, 1.30)
GAIN_AT = (0.54, 0.9, 1.26)
WINDOW = (0.5, 1.3)
PINNED = (0.4, 1.4)
COLD, HOT = -40, 105
SEARCH_BAND = 4

# Oscillator runs: a 40 fC differential start-up kick, 5 ns, frequency and
# amplitude over the last 2 ns (about 6 cycles of interpolated crossings)
START_CHARGE = 40e-15
START_EDGES = 20e-12
RUN_TIME = 5e-9
COUNT_TIME = 2e-9
START_CURRENT = 2 * START_CHARGE / START_EDGES   # peak of each side's triangular pulse
PUMP_CONTROLS = np.round(np.arange(0.4, 1.4001, 0.05), 4)
SHIFT = 0.02

# Lock runs of the PFD bench
CYCLE = 1 / REFERENCE
FIRST_EDGE = 2e-9
OVERLAP_CYCLES = 2                      # the first cycle starts the run; the second is measured
SWING = 30e-12                          # feedback offset of the charge-gain runs
SPUR_CYCLES = 4
SPUR_FROM = 12e-9
NODE_AT = 2e6

# Charge kicks
KICKS = 20
KICK_SPACING = 10
KICK_CHARGE = 2e-15
KICK_WIDTH = 4e-12
SETTLE = 5e-9
PHASES = 12
STEPS_PER_CYCLE = 200

JITTER_LOW, JITTER_HIGH = 10e3, 50e6
NOISE_GRID = np.geomspace(1e3, 1e8, 401)


class BenchError(RuntimeError):
    """A simulation that failed or printed something that can't be read."""


@dataclasses.dataclass
class Corner:
    name: str
    vdd: float
    temp: float
    header: str
    netlist: str
    folder: pathlib.Path


# ---------------------------------------------------------------- decks

def compose(name, values):
    """A control-language vector; each value in parentheses so a sign is never read as an operator."""
    return f"compose {name} values " + " ".join(f"({value:.6g})" for value in values)


def wire_load():
    """The vctrl wire load of the top wiring, as a bench element."""
    found = re.search(r"^Cwire_vctrl\s+vctrl\s+vss\s+(\S+)", WIRING.read_text(), re.MULTILINE)
    if not found:
        raise BenchError(f"no Cwire_vctrl on vctrl in {WIRING}")
    return f"Cwire_vctrl vctrl 0 {found.group(1)}"


def bits(name, code, width):
    return {f"{name}{k}": (int(code) >> k) & 1 for k in range(width)}


def deck(name, corner, temperature, parameters=(), table=None, lines=()):
    """A bench of benches/model with the corner's includes and parameters after its title."""
    title, body = (DECKS / name).read_text().split("\n", 1)
    if table is not None:
        if "* run table\n" not in body:
            raise BenchError(f"{name} has no run table marker")
        body = body.replace("* run table\n", "\n".join(table) + "\n", 1)
    head = [title, f".include {corner.header}", *spice.cell_includes(corner.netlist, "sky130_fd_sc_hd__inv_1"), f".temp {temperature}",
            *lines]
    head += [f".param {key}={value}" for key, value in dict(parameters).items()]
    return "\n".join(head) + "\n" + body


def simulate(folder, text, done=None):
    """One ngspice run in its own folder; its log, or BenchError."""
    try:
        log = spice.run(text, folder)
    except RuntimeError as error:
        raise BenchError(str(error)) from error
    if done is not None and not re.search(rf"^{done}\s*$", log, re.MULTILINE):
        raise BenchError(f"{folder}: the run stopped before '{done}'")
    return log


def printed(log, tag, columns):
    """Rows of numbers printed after a tag at the start of a line."""
    rows = []
    for line in log.splitlines():
        if line.startswith(tag + " "):
            fields = line.split()[1:]
            if len(fields) != columns:
                raise BenchError(f"unreadable line: {line!r}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError as error:
                raise BenchError(f"unreadable line: {line!r}") from error
    return np.asarray(rows, dtype=float).reshape(-1, columns)


def table_file(path, columns):
    """A wrdata file; each vector is its scale and one value, or two for a complex one."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise BenchError(f"cannot read {path}: {error}") from error
    if data.shape[1] != columns or data.shape[0] < 2 or not np.all(np.isfinite(data)):
        raise BenchError(f"{path} is not a table of {columns} columns")
    return data


# ---------------------------------------------------------------- oscillator

def oscillator(corner, folder, temperature, runs, searching=False):
    """Frequency (Hz) and amplitude (V peak) for each (band, trim, control, slice) run.

    With searching, the deck first searches the trim code at band 4 and vmid as the
    calibration does, and a trim of -1 takes that code. A control of -1 is the bias
    block's vmid.
    """
    runs = np.asarray(runs, dtype=float).reshape(-1, 4)
    if runs.shape[0] < 2:
        raise BenchError("a run table needs two runs, since ngspice reads one value as a scalar")
    if not searching and np.any(runs[:, 1] < 0):
        raise BenchError("a searched trim code needs the search")
    table = [compose("bands", runs[:, 0]), compose("trims", runs[:, 1]),
             compose("controls", runs[:, 2]), compose("slices", runs[:, 3])]
    parameters = {"shift": SHIFT, "searching": int(searching), "kick": f"{START_CURRENT:.4e}",
                  "tstop": f"{RUN_TIME:.4e}", "window": f"{COUNT_TIME:.4e}"}
    text = deck("oscillator.sp", corner, temperature, parameters, table)
    log = simulate(folder, text)
    points = printed(log, "point", 6)
    trim = printed(log, "searched", 1)
    vmid = printed(log, "midlevel", 1)
    if points.shape[0] != runs.shape[0] or trim.shape[0] != 1 or vmid.shape[0] != 1:
        raise BenchError(f"{folder}: {points.shape[0]} of {runs.shape[0]} points printed")
    given = runs[:, 2] >= 0
    if (not np.allclose(points[:, [0, 3]], runs[:, [0, 3]], atol=1e-6)
            or not np.allclose(points[given, 2], runs[given, 2], atol=1e-6)):
        raise BenchError(f"{folder}: points out of order")
    if np.any(points[:, 4] <= 0):
        raise BenchError(f"{folder}: a run did not oscillate")
    return {"trim": int(trim[0, 0]), "vmid": float(vmid[0, 0]), "trims": points[:, 1].astype(int),
            "frequency": points[:, 4] * 1e9, "amplitude": points[:, 5]}


def calibrated_trim(amplitude, setpoint=0.45):
    """Trim code by successive approximation from the top bit, as the calibration does:
    a bit is kept while the amplitude stays at or below the set point."""
    amplitude = np.asarray(amplitude, dtype=float)
    if amplitude.shape != (TRIMS,) or not np.all(np.isfinite(amplitude)):
        raise BenchError("the amplitude table needs one finite value for each trim code")
    code = 0
    for weight in (8, 4, 2, 1):
        if amplitude[code + weight] <= setpoint:
            code += weight
    return code


def band_runs(bands, controls, trim=-1):
    return [(band, trim, control, -1) for band in bands for control in controls]


def share_runs(trim, at=GAIN_AT, band=SEARCH_BAND):
    """Base and one run with each slice's bias raised, at each voltage."""
    return [(band, trim, control, slice_) for control in at for slice_ in (-1, 0, 1, 2)]


def shares(result, offset, at=GAIN_AT):
    """Each slice's share of the gain at each voltage, from the raised-bias runs.

    Raising a slice's gate bias by the shift moves its bell as lowering vctrl would, so
    the share is the frequency's fall over the shift against the local gain, which is
    the sum of the shares' slopes.
    """
    frequency = result["frequency"][offset:offset + 4 * len(at)].reshape(len(at), 4)
    slopes = (frequency[:, 0:1] - frequency[:, 1:]) / SHIFT
    total = slopes.sum(axis=1, keepdims=True)
    if np.any(total <= 0):
        raise BenchError("the slices' summed slope is not positive")
    return slopes / total, total[:, 0]


# ---------------------------------------------------------------- pump, filter, node

def pump(corner, folder):
    simulate(folder, deck("pump.sp", corner, corner.temp), done="pump done")
    curves = {}
    for name in ("up", "down", "idle"):
        data = table_file(folder / f"{name}.txt", 2)
        if data.shape[0] != PUMP_CONTROLS.size or not np.allclose(data[:, 0], PUMP_CONTROLS, atol=1e-6):
            raise BenchError(f"{folder}/{name}.txt does not hold the control sweep")
        curves[name] = data[:, 1]
    return curves


def fit_filter(frequency, admittance):
    """R, C1 and C2 of Y = s C2 + s C1 / (1 + s R C1), by least squares on the relative error."""
    s = 2j * np.pi * frequency

    def error(logs):
        resistor, c1, c2 = np.exp(logs)
        ratio = (s * c2 + s * c1 / (1 + s * resistor * c1)) / admittance - 1
        return np.concatenate([ratio.real, ratio.imag])

    total = admittance[0].imag / (2 * np.pi * frequency[0])
    c2 = admittance[-1].imag / (2 * np.pi * frequency[-1])
    resistor = 1 / admittance[-1].real
    if not (total > c2 > 0 and resistor > 0):
        raise BenchError("filter admittance is not an R-C1 branch beside C2")
    found = optimize.least_squares(error, np.log([resistor, total - c2, c2]), xtol=1e-12, ftol=1e-12)
    worst = float(np.max(np.abs(error(found.x))))
    if worst > 0.02:
        raise BenchError(f"filter fit misses the admittance by {100 * worst:.1f}%")
    resistor, c1, c2 = np.exp(found.x)
    return float(resistor), float(c1), float(c2)


def fit_pair(frequency, response):
    """Time constants of (1 + s tz)/(1 + s tp) fitted to a measured response, and the
    largest relative miss."""
    s = 2j * np.pi * frequency

    def error(logs):
        zero, pole = np.exp(logs)
        ratio = (1 + s * zero) / (1 + s * pole) / response - 1
        return np.concatenate([ratio.real, ratio.imag])

    found = optimize.least_squares(error, np.log([3e-9, 6e-9]), xtol=1e-12, ftol=1e-12)
    zero, pole = np.exp(found.x)
    return float(zero), float(pole), float(np.max(np.abs(error(found.x))))


# The tuning pair is fitted from well below the loop's 2 MHz crossover to
# 5 MHz. A varactor bias with a resonant output impedance puts a peak above
# that, which no pole-zero pair follows; it is printed on its own.
PAIR_BAND = (0.1e6, 5e6)
PEAK_BAND = (0.1e6, 50e6)
SPLIT_AT = 300e6


def node(corner, folder, band, trim):
    """Filter impedance, vctrl node capacitance and the slices' tuning paths at GAIN_AT.

    Each slice's tuning response is vctrl less its gate's response, over vctrl, which is
    (1 + s Rb Cs)/(1 + s Rb (Cs + Cv)) for a gate biased through Rb from a stiff source.
    Rb and Cs + Cv come from the slice's own admittance at 20 MHz, and the split from the
    gate's response far above the pair, Cv/(Cs + Cv).
    """
    parameters = {**bits("band", band, 3), **bits("trim", trim, 4)}
    simulate(folder, deck("node.sp", corner, corner.temp, parameters, lines=[wire_load()]),
             done="node done")
    data = table_file(folder / "filter.txt", 3)
    resistor, c1, c2 = fit_filter(data[:, 0], data[:, 1] + 1j * data[:, 2])

    result = {"resistor": resistor, "c1": c1, "c2": c2, "node": [], "slices": []}
    for k, _ in enumerate(GAIN_AT):
        data = table_file(folder / f"node{k}", 12)
        frequency = data[:, 0]
        admittance = data[:, 1] + 1j * data[:, 2]
        capacitance = admittance.imag / (2 * np.pi * frequency)
        result["node"].append(float(np.interp(np.log(NODE_AT), np.log(frequency), capacitance)))
        inside = (frequency >= PAIR_BAND[0]) & (frequency <= PAIR_BAND[1])
        wide = (frequency >= PEAK_BAND[0]) & (frequency <= PEAK_BAND[1])
        far = int(np.argmin(abs(frequency - SPLIT_AT)))
        slices = []
        for j in range(3):
            gate = data[:, 3 * j + 4] + 1j * data[:, 3 * j + 5]
            own = table_file(folder / f"slice{j}_{k}", 6)
            index = int(np.argmin(abs(own[:, 0] - 20e6)))
            entry = (own[index, 1] + 1j * own[index, 2]) / (own[index, 4] + 1j * own[index, 5])
            impedance = 2 / entry
            total = float(-1 / (2 * np.pi * own[index, 0] * impedance.imag))
            varactor = total * float(gate[far].real)
            slices.append({"frequency": frequency[inside], "response": 1 - gate[inside],
                           "wide_frequency": frequency[wide], "wide_response": 1 - gate[wide],
                           "rb": float(impedance.real), "capacitance": total,
                           "series": total - varactor, "varactor": varactor})
        result["slices"].append(slices)
    return result


# Node charge runs: a 20 mV step with the oscillator running. The start-up
# kick settles the tank and the varactors' mean charge in about 6 ns and the
# varactor gates follow a step through their bias resistors in about 8 ns,
# so the step comes at 10 ns and the run ends 14 ns later. Each charge is the
# mean over the 4 ns before the step or the end, about 13 tank cycles.
CHARGE_STEP = 0.02
CHARGE_RISE = 10e-9
CHARGE_STOP = 24e-9
CHARGE_WINDOW = 4e-9


def node_charge(corner, folder, band, trim, level):
    """Capacitance of vctrl less the filter at `level`, the oscillator running (F)."""
    parameters = {**bits("band", band, 3), **bits("trim", trim, 4), "level": f"{level:.5f}",
                  "step": CHARGE_STEP, "rise": f"{CHARGE_RISE:.4e}", "tstop": f"{CHARGE_STOP:.4e}",
                  "kick": f"{START_CURRENT:.4e}", "tmax": f"{1 / TARGET / 50:.4e}"}
    simulate(folder, deck("charge.sp", corner, corner.temp, parameters, lines=[wire_load()]),
             done="charge done")
    data = table_file(folder / "charge.txt", 6)
    return step_capacitance(data[:, 0], -data[:, 1], data[:, 3] - data[:, 5], (CHARGE_RISE, CHARGE_STOP))


def step_capacitance(time, current, tank, ends, step=CHARGE_STEP, window=CHARGE_WINDOW):
    """Capacitance from the current into the node across a step: the mean charge over
    the window before the step's start, and over the window before the run's end."""
    swing = tank[time > ends[0] - window]
    if swing.size < 2 or np.ptp(swing) < 0.2:
        raise BenchError("the oscillator is not running in the node charge run")
    charge = np.concatenate([[0.0], np.cumsum(0.5 * (current[1:] + current[:-1]) * np.diff(time))])
    means = []
    for end in ends:
        inside = (time >= end - window) & (time <= end)
        if np.count_nonzero(inside) < 10:
            raise BenchError(f"too few points before {end:.3e} s in the node charge run")
        means.append(float(np.mean(charge[inside])))
    return (means[1] - means[0]) / step


def match_pair(frequency, value):
    """Time constants of the pair (1 + s tz)/(1 + s tp) that equals value at one frequency,
    or None where no pair with positive time constants does."""
    omega = 2 * np.pi * frequency
    if abs(value.imag) < 1e-9:
        return None
    pole = (value.real - 1) / (omega * value.imag)
    zero = value.imag / omega + pole * value.real
    if pole <= 0 or zero <= 0:
        return None
    return float(zero), float(pole)


def tuning_pair(node_result, index, weights):
    """One pole-zero pair for the slices together, from their measured responses weighted
    by their shares of the gain, and its largest relative miss over PAIR_BAND.

    The pair matches the response at the crossover (NODE_AT) where a pair with positive
    time constants can, and is a least-squares fit over PAIR_BAND where none can. Returns
    the model's resistance, series and varactor capacitance: the slices' summed
    capacitance, and a resistance and split that give the pair's time constants.
    """
    slices = node_result["slices"][index]
    weights = np.asarray(weights, dtype=float)
    frequency = slices[0]["frequency"]
    response = sum(weight * entry["response"] for weight, entry in zip(weights, slices)) / weights.sum()
    at = complex(np.interp(np.log(NODE_AT), np.log(frequency), response.real),
                 np.interp(np.log(NODE_AT), np.log(frequency), response.imag))
    matched = match_pair(NODE_AT, at)
    if matched is None:
        zero, pole, miss = fit_pair(frequency, response)
    else:
        zero, pole = matched
        s = 2j * np.pi * frequency
        miss = float(np.max(np.abs((1 + s * zero) / (1 + s * pole) / response - 1)))
    capacitance = sum(entry["capacitance"] for entry in slices)
    resistance = pole / capacitance
    series = zero / resistance
    return resistance, series, capacitance - series, miss


def tuning_peak(node_result, index, weights):
    """Largest gain of the weighted tuning response over PEAK_BAND: (dB, Hz)."""
    slices = node_result["slices"][index]
    weights = np.asarray(weights, dtype=float)
    response = sum(weight * entry["wide_response"] for weight, entry in zip(weights, slices)) / weights.sum()
    largest = int(np.argmax(np.abs(response)))
    return float(20 * np.log10(abs(response[largest]))), float(slices[0]["wide_frequency"][largest])


# ---------------------------------------------------------------- PFD, pump and filter in lock

def pfd(corner, folder, vstart, offset, cycles):
    """PFD, pump and filter from vctrl at vstart, the feedback `offset` late, for `cycles`
    reference cycles after the first edge."""
    tstop = FIRST_EDGE + cycles * CYCLE
    parameters = {"vstart": f"{vstart:.5f}", "offset": f"{offset:.4e}", "tstop": f"{tstop:.4e}"}
    simulate(folder, deck("pfd.sp", corner, corner.temp, parameters, lines=[wire_load()]),
             done="pfd done")
    data = table_file(folder / "pfd.txt", 8)
    return {"time": data[:, 0], "up": data[:, 1], "down": data[:, 3], "vctrl": data[:, 5],
            "current": data[:, 7]}


def single_pulse(time, wave, level, start, stop):
    inside = (time >= start) & (time <= stop)
    rising = measure.crossings(time[inside], wave[inside], level, "rise")
    falling = measure.crossings(time[inside], wave[inside], level, "fall")
    if rising.size != 1 or falling.size != 1 or falling[0] <= rising[0]:
        raise measure.WaveformError(f"no single pulse between {start:.3e} and {stop:.3e} s")
    return rising[0], falling[0]


def lock_cycles(run, vdd, first=1, least=2):
    """Overlap of the up and down pulses and the pump's net charge, each cycle from `first`;
    at least `least` cycles."""
    time, current = run["time"], run["current"]
    overlaps, charges = [], []
    k = first
    while FIRST_EDGE + (k + 1) * CYCLE - 2e-9 <= time[-1] + 1e-15:
        start = FIRST_EDGE + k * CYCLE - 2e-9
        stop = start + CYCLE
        up = single_pulse(time, run["up"], vdd / 2, start, stop)
        down = single_pulse(time, run["down"], vdd / 2, start, stop)
        overlaps.append(min(up[1], down[1]) - max(up[0], down[0]))
        inside = (time >= start) & (time <= stop)
        charges.append(np.trapezoid(current[inside], time[inside]))
        k += 1
    if len(overlaps) < least:
        raise measure.WaveformError(f"fewer than {least} whole cycles in the PFD run")
    return np.asarray(overlaps), np.asarray(charges)


def charge_gains(zero, late, early, curves, swing=SWING):
    """Charge a second of feedback offset over the pump's current at 0.9 V, from the
    charges of cycles at zero offset and at `swing` late and early, each in a run of
    its own: a cycle's charge depends on the cycle before, and a run that alternates
    the offsets read 4 to 7% less at tt. Returns (up leading, down leading)."""
    up = float(np.interp(0.9, PUMP_CONTROLS, curves["up"]))
    down = float(np.interp(0.9, PUMP_CONTROLS, curves["down"]))
    if min(len(zero), len(late), len(early)) < 1 or min(up, down) <= 0:
        raise BenchError("the charge gains need each run's cycles and both pump currents")
    return (float((np.mean(late) - np.mean(zero)) / (swing * up)),
            float((np.mean(zero) - np.mean(early)) / (swing * down)))


def mean_charge_gain(late, early, curves, swing=SWING):
    """Charge a second of feedback offset over the mean of the two pump currents at 0.9 V,
    from cycles `swing` late and early. Their difference is the detector current that the
    loop gain takes, 2 swing (gain_up up + gain_down down) / 2, without the zero-offset run."""
    up = float(np.interp(0.9, PUMP_CONTROLS, curves["up"]))
    down = float(np.interp(0.9, PUMP_CONTROLS, curves["down"]))
    if min(len(late), len(early)) < 1 or min(up, down) <= 0:
        raise BenchError("the charge gain needs both runs' cycles and both pump currents")
    return float((np.mean(late) - np.mean(early)) / (swing * (up + down)))


def detector_gains(results, vdd):
    """Overlap and net charge at zero offset, and the charge gains, from the overlap runs."""
    overlaps, charges = lock_cycles(results["overlap"], vdd, least=1)
    late, early = (lock_cycles(results[f"overlap_{name}"], vdd, least=1)[1] for name in ("late", "early"))
    return overlaps, charges, charge_gains(charges, late, early, results["pump"])


# ---------------------------------------------------------------- impulse sensitivity

def kicks(period):
    """Kick start times: one every KICK_SPACING cycles plus 1/KICKS of a cycle."""
    spacing = (KICK_SPACING + 1 / KICKS) * period
    return SETTLE + spacing * np.arange(KICKS)


def kick_sources(starts):
    """Triangular current pulses of KICK_CHARGE into tank_p and out of tank_n."""
    peak = 2 * KICK_CHARGE / KICK_WIDTH
    points = []
    for start in starts:
        points += [f"{start:.6e} 0", f"{start + KICK_WIDTH / 2:.6e} {peak:.6e}",
                   f"{start + KICK_WIDTH:.6e} 0"]
    listing = " ".join(points)
    return [f"Ikick_p 0 tank_p pwl({listing})", f"Ikick_n tank_n 0 pwl({listing})"]


def isf(corner, folder, band, trim, control):
    """The oscillator at a band, trim and control voltage under the kicks, measured."""
    period = 1 / TARGET
    starts = kicks(period)
    tstop = starts[-1] + KICK_SPACING * period
    parameters = {**bits("band", band, 3), **bits("trim", trim, 4), "control": f"{control:.5f}",
                  "kick": f"{START_CURRENT:.4e}",
                  "tstop": f"{tstop:.6e}", "tmax": f"{period / STEPS_PER_CYCLE:.4e}"}
    simulate(folder, deck("isf.sp", corner, corner.temp, parameters, lines=kick_sources(starts)),
             done="isf done")
    data = table_file(folder / "isf.txt", 4)
    return sensitivity(data[:, 0], data[:, 1], data[:, 3], starts)


def sensitivity(time, high, low, starts, charge=KICK_CHARGE, width=KICK_WIDTH):
    """Phase step per unit charge (rad/C) at each kick's phase, and one clean cycle.

    The phase counts from the rising zero crossing of high - low. Crossings over four
    cycles before each kick and from five to nine and a half cycles after it, when the
    amplitude has settled again, are fitted by one period and a step; a late crossing
    is a phase lag.
    """
    crossing = measure.crossings(time, high - low, 0.0, "rise")
    if crossing.size < 10:
        raise measure.WaveformError("the oscillator made fewer than ten cycles")
    period = float(np.median(np.diff(crossing[crossing > SETTLE / 2])))
    phases, steps = [], []
    for start in starts:
        centre = start + width / 2
        before = np.nonzero((crossing > centre - 4.2 * period) & (crossing < start))[0]
        after = np.nonzero((crossing > centre + 5 * period) & (crossing < centre + 9.5 * period))[0]
        if before.size < 3 or after.size < 3:
            raise measure.WaveformError(f"too few crossings around the kick at {start:.3e} s")
        index = np.concatenate([before, after]).astype(float)
        design = np.column_stack([np.ones_like(index), index,
                                  np.r_[np.zeros(before.size), np.ones(after.size)]])
        (_, fitted_period, step), *_ = np.linalg.lstsq(design, crossing[index.astype(int)], rcond=None)
        phases.append(2 * np.pi * ((centre - crossing[before[-1]]) / fitted_period % 1.0))
        steps.append(-2 * np.pi * step / fitted_period / charge)

    # One cycle before the first kick, for the noise runs' bias points
    last = crossing[crossing < starts[0]]
    if last.size < 2:
        raise measure.WaveformError("no whole cycle before the first kick")
    grid = last[-2] + (last[-1] - last[-2]) * np.arange(PHASES) / PHASES
    return {"phase": np.asarray(phases), "sensitivity": np.asarray(steps), "period": period,
            "high": np.interp(grid, time, high), "low": np.interp(grid, time, low)}


def white_phase_noise(phase, sensitivity, noise_phase, density):
    """Phase PSD times f^2 (rad^2 Hz) from the kicks and the current PSD at each bias point."""
    order = np.argsort(noise_phase)
    at = np.interp(np.mod(phase, 2 * np.pi), noise_phase[order], density[order], period=2 * np.pi)
    return float(np.mean(sensitivity ** 2 * at)) / (2 * np.pi) ** 2


def tank_noise(corner, folder, band, trim, control, cycle, weights):
    """Noise densities with the tank held at the cycle's points (A^2/Hz at the carrier),
    the tail current at the trim codes either side, and the tail and gate spectra."""
    codes = [max(trim - 1, 0), trim, min(trim + 1, TRIMS - 1)]
    parameters = {**bits("band", band, 3), **bits("trim", trim, 4), "control": f"{control:.5f}",
                  "carrier": f"{TARGET:.6e}", **{f"w{k}": f"{weight:.5f}" for k, weight in enumerate(weights)}}
    table = [compose("high", cycle["high"]), compose("low", cycle["low"]), compose("codes", codes)]
    log = simulate(folder, deck("tank_noise.sp", corner, corner.temp, parameters, table),
                   done="noise done")
    tank = printed(log, "density_at", 2)
    tail = printed(log, "tail_current", 2)
    if tank.shape[0] != PHASES or tail.shape[0] != 3 or np.any(tank[:, 1] <= 0):
        raise BenchError(f"{folder}: tank or tail lines missing")
    return {"tank": tank[:, 1] ** 2, "codes": tail[:, 0].astype(int), "tail_current": tail[:, 1],
            "gate": table_file(folder / "gate.txt", 2), "tail": table_file(folder / "tail.txt", 2)}


def control_noise(corner, folder, control):
    """Short-circuit current noise spectra of the pump, both sides on, and of the filter."""
    simulate(folder, deck("control_noise.sp", corner, corner.temp, {"control": f"{control:.5f}"}),
             done="noise done")
    return {"pump": table_file(folder / "pump_noise.txt", 2),
            "filter": table_file(folder / "filter_noise.txt", 2)}


# ---------------------------------------------------------------- scheduling

def schedule(tasks, workers=WORKERS, light=()):
    """Run named tasks, each once its inputs are done, at most `workers` simulations at a time.

    tasks maps a name to (function, inputs); the function gets the inputs' results as a
    dict. A free worker takes the first ready task in the order given, so a task on the
    critical path is listed early. Tasks named in `light` run no ngspice and take no
    worker. The first failure is raised.
    """
    results, pending = {}, dict(tasks)
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers + len(light)) as pool:
        running = {}
        while pending or running:
            busy = sum(name not in light for name in running.values())
            for name in [name for name, (_, inputs) in pending.items()
                         if all(key in results for key in inputs)]:
                if name not in light:
                    if busy >= workers:
                        continue
                    busy += 1
                function, inputs = pending.pop(name)
                running[pool.submit(function, {key: results[key] for key in inputs})] = name
            if not running:
                raise BenchError(f"tasks wait on missing inputs: {sorted(pending)}")
            done, _ = concurrent.futures.wait(running, return_when=concurrent.futures.FIRST_COMPLETED)
            for future in done:
                name = running.pop(future)
                try:
                    results[name] = future.result()
                except Exception:
                    for other in running:
                        other.cancel()
                    raise
    return results


AMPLITUDE_PARTS = (range(0, 6), range(6, 11), range(11, 16))

# Every band is measured at the pair about vmid, which is all that band search
# reads; the band it picks is measured at every control.
CENTRE = (0.86, 0.94)


def fit_tasks(corner):
    """The block measurements of fit(), as tasks: the amplitude against trim first, then
    at the trim code calibration takes every band at the centre pair and the shares,
    then the searched band's other controls."""
    folder = corner.folder
    tasks = {}
    for k, trims in enumerate(AMPLITUDE_PARTS):
        runs = [(SEARCH_BAND, trim, -1, -1) for trim in trims]
        tasks[f"amplitude{k}"] = (lambda _, k=k, runs=runs:
                                  oscillator(corner, folder / f"amplitude{k}", corner.temp, runs), ())
    tasks["trim"] = (lambda inputs: trim_of(inputs), tuple(f"amplitude{k}" for k in range(len(AMPLITUDE_PARTS))))
    tasks["centre"] = (lambda inputs: oscillator(corner, folder / "centre", corner.temp,
                                                 band_runs(range(BANDS), CENTRE, inputs["trim"]["trim"])),
                       ("trim",))
    tasks["shares"] = (lambda inputs: oscillator(corner, folder / "shares", corner.temp,
                                                 share_runs(inputs["trim"]["trim"])), ("trim",))
    tasks["searched"] = (lambda inputs: centre_band(corner, inputs["centre"]), ("centre",))
    tasks["row"] = (lambda inputs: oscillator(corner, folder / "row", corner.temp,
                                              band_runs([inputs["searched"]], OUTSIDE, inputs["trim"]["trim"])),
                    ("trim", "searched"))
    tasks["overlap"] = (lambda _: pfd(corner, folder / "overlap", 0.9, 0.0, OVERLAP_CYCLES), ())
    for name, offset in (("late", SWING), ("early", -SWING)):
        tasks[f"overlap_{name}"] = (lambda _, name=name, offset=offset:
                                    pfd(corner, folder / f"overlap_{name}", 0.9, offset, OVERLAP_CYCLES), ())
    tasks["node"] = (lambda _: node(corner, folder / "node", 0, 0), ())
    tasks["pump"] = (lambda _: pump(corner, folder / "pump"), ())
    tasks.update(charge_tasks(corner, lambda inputs: (inputs["searched"], inputs["trim"]["trim"]),
                              ("trim", "searched")))
    return tasks


def charge_tasks(corner, codes, inputs=()):
    """The node charge runs at each of GAIN_AT, at the band and trim that codes(inputs) gives."""
    return {f"charge{k}": (lambda found, k=k, level=level: node_charge(
        corner, corner.folder / f"charge{k}", *codes(found), level), inputs)
        for k, level in enumerate(GAIN_AT)}


OUTSIDE = tuple(control for control in CONTROLS if control not in CENTRE)
LIGHT = ("trim", "searched")


def centre_table(result):
    """Each band at the centre pair, (BANDS, 2) in Hz, and vmid, which must lie inside it."""
    vmid = result["vmid"]
    if not CENTRE[0] <= vmid <= CENTRE[1]:
        raise BenchError(f"vmid {vmid:.4f} V is outside the centre pair {CENTRE}")
    return result["frequency"].reshape(BANDS, len(CENTRE)), vmid


def centre_band(corner, result):
    """The band that the model's search picks from the centre pairs."""
    table, vmid = centre_table(result)
    parameters = dataclasses.replace(model.nominal(corner.name), reference_hz=REFERENCE,
                                     controls=np.asarray(CENTRE), bands=table, vmid=vmid)
    return model.search_band(parameters)[0]


def band_table(centre, band, row):
    """The band table: every band's centre pair measured, the searched band's other
    controls measured, and the other bands' other controls drawn from the searched
    band's curve, scaled about its centre pair to each band's own pair.

    Against the whole table measured, the drawn points are within 1.9 MHz at tt, 4.9 MHz
    at ss and 4.0 MHz at ff, and every figure the bench prints came out the same at the
    three corners with the whole table measured.
    """
    inner = [CONTROLS.index(control) for control in CENTRE]
    outer = [CONTROLS.index(control) for control in OUTSIDE]
    searched = np.empty(len(CONTROLS))
    searched[inner] = centre[band]
    searched[outer] = row
    middle = centre.mean(axis=1)
    spread = centre[:, 1] - centre[:, 0]
    if np.any(spread <= 0):
        raise BenchError("a band's frequency does not rise over the centre pair")
    return middle[:, None] + (searched[None, :] - middle[band]) * (spread / spread[band])[:, None]


def trim_of(inputs):
    parts = [inputs[f"amplitude{k}"] for k in range(len(AMPLITUDE_PARTS))]
    amplitude = np.concatenate([part["amplitude"] for part in parts])
    return {"trim": calibrated_trim(amplitude), "amplitude": amplitude, "vmid": parts[0]["vmid"]}


def build(corner, results):
    """Parameters from the block measurements, and the details the figures need."""
    centre, _ = centre_table(results["centre"])
    bands = band_table(centre, results["searched"], results["row"]["frequency"])
    gain_shares, gains = shares(results["shares"], 0)
    middle = GAIN_AT.index(0.9)
    parameters, details = assemble(corner, results, bands, results["trim"]["amplitude"],
                                   results["trim"]["vmid"], gain_shares[middle])
    details.update({"trim": results["trim"]["trim"], "shares": gain_shares, "share_gains": gains})
    return parameters, details


def assemble(corner, results, bands, amplitude, vmid, middle_shares):
    """Parameters from a band table, the amplitudes and the pump, node and overlap runs."""
    curves = results["pump"]
    node_result = results["node"]
    overlaps, charges, gains_up_down = detector_gains(results, corner.vdd)
    middle = GAIN_AT.index(0.9)
    nodes = [results[f"charge{k}"] for k in range(len(GAIN_AT))]
    if not all(0 < capacitance < 5e-12 for capacitance in nodes):
        raise BenchError(f"node capacitance out of reach: {nodes}")
    resistance, series, varactor, miss = tuning_pair(node_result, middle, middle_shares)
    parameters = model.Parameters(
        corner=corner.name, vdd=corner.vdd, reference_hz=REFERENCE,
        controls=np.asarray(CONTROLS), bands=bands,
        pump_controls=PUMP_CONTROLS, pump_up=curves["up"], pump_down=curves["down"],
        pump_leakage=curves["idle"],
        reset_overlap=float(np.mean(overlaps)),
        gain_up=gains_up_down[0], gain_down=gains_up_down[1],
        resistor=node_result["resistor"], c1=node_result["c1"],
        c2=node_result["c2"] + nodes[middle],
        tuning_resistance=resistance, tuning_series=series, tuning_varactor=varactor,
        amplitude=amplitude, vmid=vmid)
    details = {"node": node_result, "nodes": nodes, "pair_miss": miss,
               "peak": tuning_peak(node_result, middle, middle_shares),
               "charge": float(np.mean(charges)), "overlaps": overlaps}
    return parameters, details


def row_tasks(corner, band, trim):
    """The lighter fit's measurements: one band's table at a given trim code, the slices'
    shares at 0.9 V, and the pump, node and overlap runs."""
    blocks = fit_tasks(corner)
    runs = band_runs([band], CONTROLS, trim) + share_runs(trim, at=(0.9,))
    tasks = {"row": (lambda _: oscillator(corner, corner.folder / "oscillator", corner.temp, runs), ())}
    tasks.update({name: blocks[name] for name in ("overlap", "overlap_late", "overlap_early", "node", "pump")})
    tasks.update(charge_tasks(corner, lambda _: (band, trim)))
    return tasks


def build_row(corner, results, band):
    """Parameters of the lighter fit. The other bands' rows and the amplitude table are
    not measured and hold NaN, so a band search or trim search on them fails."""
    row = results["row"]
    bands = np.full((BANDS, len(CONTROLS)), np.nan)
    bands[band] = row["frequency"][:len(CONTROLS)]
    gain_shares, _ = shares(row, len(CONTROLS), at=(0.9,))
    return assemble(corner, results, bands, np.full(TRIMS, np.nan), row["vmid"], gain_shares[0])[0]


def fit(corner, vdd, temp, header, netlist, folder, band=None, trim=None):
    """Measure the blocks on transistors at one corner and build the loop model's Parameters.

    Given band and trim, only that band's table is measured at that trim code, with what
    the settling model needs besides (pump, node, overlap, the shares at 0.9 V); the
    amplitude search and the other bands are skipped.
    """
    context = Corner(corner, float(vdd), float(temp), str(header), str(netlist), pathlib.Path(folder).resolve())
    if band is None and trim is None:
        return build(context, schedule(fit_tasks(context), light=LIGHT))[0]
    if band is None or trim is None or not (0 <= int(band) < BANDS and 0 <= int(trim) < TRIMS):
        raise BenchError(f"the lighter fit needs a band below {BANDS} and a trim below {TRIMS}")
    return build_row(context, schedule(row_tasks(context, int(band), int(trim))), int(band))


def at_voltage(parameters, details, index):
    """Parameters with the node capacitance (transient) and tuning pair measured at GAIN_AT[index]."""
    node_result = details["node"]
    resistance, series, varactor, _ = tuning_pair(node_result, index, details["shares"][index])
    return dataclasses.replace(parameters, c2=node_result["c2"] + details["nodes"][index],
                               tuning_resistance=resistance, tuning_series=series,
                               tuning_varactor=varactor)


# ---------------------------------------------------------------- control window

def held_voltage(parameters, band, row=None):
    """Lock voltage of a band; the nearer window end pushed outside when it can't reach 3.2 GHz."""
    if row is not None:
        parameters = dataclasses.replace(parameters, bands=np.where(
            np.arange(BANDS)[:, None] == band, row[None, :], parameters.bands))
    return fractional.held_voltage(parameters, band, TARGET, PINNED)


def other_search(corner, temperature):
    """Trim search and every band at vmid at another temperature, as calibration there."""
    return oscillator(corner, corner.folder / f"search{temperature:+d}", temperature,
                      [(band, -1, -1, -1) for band in range(BANDS)], searching=True)


def searched_band(parameters, result):
    """The band that the model's search picks from a table of each band at vmid alone."""
    searched = dataclasses.replace(parameters, controls=np.array([result["vmid"]]),
                                   bands=result["frequency"].reshape(BANDS, 1), vmid=result["vmid"])
    return model.search_band(searched)[0]


# ---------------------------------------------------------------- figures

def lock_point(corner, results):
    """Parameters, the searched band, its lock voltage and gain, from the block measurements."""
    parameters, details = build(corner, results)
    band, count_error = model.search_band(parameters)
    vlock = held_voltage(parameters, band)
    if not WINDOW[0] - 0.1 < vlock < WINDOW[1] + 0.1:
        raise BenchError(f"the searched band {band} has no lock voltage near the window")
    gain = float(model.local_gains(parameters, band, [vlock])[0])
    return {"parameters": parameters, "details": details, "band": band, "count_error": count_error,
            "vlock": vlock, "gain": gain, "trim": details["trim"]}


def hold(corner, temperature, lock, search):
    """The band and trim searched at another temperature, over the window at `temperature`."""
    band = searched_band(lock["parameters"], search)
    if temperature == corner.temp and search["trim"] == lock["trim"]:
        return {"band": band, "trim": search["trim"], "vlock": held_voltage(lock["parameters"], band)}
    return {"band": band, "trim": search["trim"],
            "vlock": held_at(corner, temperature, lock["parameters"], band, search)}


def held_at(corner, temperature, parameters, band, search):
    """Lock voltage of a band at another temperature from the two controls either side of
    its crossing, which are all that the whole row's interpolation reads there.

    The walk starts at the pair about the band's lock voltage in the table and moves two
    controls at a time towards 3.2 GHz, since the frequency rises with the control; it
    runs the whole row where it leaves the table.
    """
    folder = corner.folder / f"hold{temperature:+g}"
    start = model.lock_voltage(parameters, band)
    index = int(np.clip(np.searchsorted(CONTROLS, parameters.vmid if start is None else start),
                        1, len(CONTROLS) - 1))
    wanted, rates = [index - 1, index], {}
    while wanted:
        found = oscillator(corner, folder.with_name(f"{folder.name}_{len(rates) // 2}"), temperature,
                           band_runs([band], [CONTROLS[k] for k in wanted], search["trim"]))
        rates.update(zip(wanted, found["frequency"] - TARGET))
        for k in sorted(rates):
            if rates[k] == 0:
                return CONTROLS[k]
            if k + 1 in rates and rates[k] * rates[k + 1] < 0:
                return CONTROLS[k] + (CONTROLS[k + 1] - CONTROLS[k]) * rates[k] / (rates[k] - rates[k + 1])
        # Two runs at least, so at an end of the table one control is run again
        if all(rate > 0 for rate in rates.values()):
            low = max(min(rates) - 2, 0)
            wanted = [low, low + 1] if min(rates) > 0 else []
        else:
            high = min(max(rates) + 2, len(CONTROLS) - 1)
            wanted = [high - 1, high] if max(rates) < len(CONTROLS) - 1 else []
    row = oscillator(corner, folder.with_name(folder.name + "_row"), temperature,
                     band_runs([band], CONTROLS, search["trim"]))["frequency"]
    return held_voltage(parameters, band, row)


# Calibration at one end of the temperature range, then held at the other
ENDS = {"tt": ((COLD, HOT), (HOT, COLD)), "ss": ((COLD, HOT),), "ff": ((HOT, COLD),)}


def run(corner):
    """Every figure of the model bench at one corner, as (name, value) pairs in print order."""
    began = time.time()
    revision()
    folder = corner.folder
    ends = ENDS.get(corner.name, ())
    blocks = tuple(fit_tasks(corner))

    def at_lock(function):
        return lambda inputs: function(inputs["lock"])

    tasks = dict(fit_tasks(corner))
    tasks["lock"] = (lambda inputs: lock_point(corner, inputs), blocks)
    tasks["isf"] = (at_lock(lambda lock: isf(corner, folder / "isf", lock["band"], lock["trim"],
                                             lock["vlock"])), ("lock",))
    tasks["prelude"] = (at_lock(lambda lock: oscillator(corner, folder / "prelude", corner.temp,
                                                        prelude_runs(lock))), ("lock",))
    tasks["noise"] = (lambda inputs: tank_noise(
        corner, folder / "tank_noise", inputs["lock"]["band"], inputs["lock"]["trim"],
        inputs["lock"]["vlock"], inputs["isf"], prelude_shares(inputs["prelude"], inputs["lock"]["gain"])),
        ("lock", "isf", "prelude"))
    tasks["spur"] = (at_lock(lambda lock: pfd(corner, folder / "spur", lock["vlock"],
                                              static_offset(lock["parameters"], lock["details"],
                                                            lock["vlock"]), SPUR_CYCLES)), ("lock",))
    tasks["control"] = (at_lock(lambda lock: control_noise(corner, folder / "control_noise",
                                                           lock["vlock"])), ("lock",))
    for searched, held in ends:
        tasks[f"search{searched}"] = (lambda _, t=searched: other_search(corner, t), ())
        tasks[f"hold{held}"] = (lambda inputs, t=searched, h=held: hold(corner, h, inputs["lock"],
                                                                       inputs[f"search{t}"]),
                                ("lock", f"search{searched}"))
    tasks["cold"] = (lambda inputs: cold_start(inputs["lock"]["parameters"], corner), ("lock",))
    results = schedule(tasks, light=LIGHT + ("lock", "cold"))

    lock = results["lock"]
    parameters, details = lock["parameters"], lock["details"]
    figures = spur_figures(results["spur"], corner, lock["gain"])
    figures += margin_figures(parameters, details, lock["band"])
    figures.append(("vctrl_lock_v", lock["vlock"]))
    for searched, held in ends:
        result = results[f"hold{held}"]
        end = "cold" if searched == COLD else "hot"
        figures += [("vctrl_lock_v", result["vlock"]), (f"band_searched_{end}", result["band"]),
                    (f"trim_searched_{end}", result["trim"])]
    figures += jitter_figures(parameters, results, lock["gain"], corner)
    figures += results["cold"]
    figures += [("model_band", lock["band"]), ("model_trim", lock["trim"]), ("model_vlock", lock["vlock"]),
                ("model_count_error", lock["count_error"])]
    figures += detail_figures(parameters, details)
    figures += fractional_figures(corner, lock, results, ends)
    figures += [("run_minutes", (time.time() - began) / 60), ("cpu_minutes", cpu_seconds() / 60)]
    return figures


def cpu_seconds():
    """CPU of this process and of every process it has waited for, as GNU time counts it."""
    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    return sum(part.ru_utime + part.ru_stime for part in usage)


def prelude_runs(lock):
    """At the lock point: base, each slice's bias raised, and the trim codes either side."""
    band, trim, vlock = lock["band"], lock["trim"], lock["vlock"]
    return ([(band, trim, vlock, slice_) for slice_ in (-1, 0, 1, 2)]
            + [(band, code, vlock, -1) for code in (max(trim - 1, 0), min(trim + 1, TRIMS - 1))])


def prelude_shares(prelude, gain):
    frequency = prelude["frequency"]
    slopes = (frequency[0] - frequency[1:4]) / SHIFT
    if not np.all(np.isfinite(slopes)) or gain <= 0:
        raise BenchError("the slices' shares at the lock voltage can't be read")
    return slopes / gain


def static_offset(parameters, details, vlock):
    """Feedback delay that cancels the pump's net charge a cycle at the lock voltage.

    The net charge measured at zero offset and 0.9 V is moved to the lock voltage by the
    DC mismatch of the two currents over the overlap.
    """
    up = np.interp(vlock, parameters.pump_controls, parameters.pump_up)
    down = np.interp(vlock, parameters.pump_controls, parameters.pump_down)
    mismatch = (up - down) - (np.interp(0.9, parameters.pump_controls, parameters.pump_up)
                              - np.interp(0.9, parameters.pump_controls, parameters.pump_down))
    charge = details["charge"] + mismatch * parameters.reset_overlap
    return -charge / (0.5 * (up + down))


def spur_figures(run_result, corner, gain):
    overlaps, charges = lock_cycles(run_result, corner.vdd)
    keep = run_result["time"] >= SPUR_FROM
    spur = measure.spur_dbc(run_result["time"][keep], run_result["vctrl"][keep], REFERENCE, gain)
    return [("spur_dbc", spur), ("spur_net_charge_fc", float(np.mean(charges[1:])) * 1e15)]


def margin_figures(parameters, details, band):
    """The bandwidth and margin rows, then the parameters that set them: the filter, and
    at each of GAIN_AT the oscillator's gain, the detector current, C2 and the tuning pair."""
    bandwidths, margins, inputs = [], [], []
    for index, (voltage, gain) in enumerate(zip(GAIN_AT, model.local_gains(parameters, band, GAIN_AT))):
        local = at_voltage(parameters, details, index)
        bandwidth, margin = model.bandwidth_margin(local, gain, voltage)
        bandwidths.append(bandwidth)
        margins.append(margin)
        inputs += [("gain_mhz_per_v", gain / 1e6),
                   ("detector_ua", model.detector_current(local, voltage) * 1e6),
                   ("loop_c2_pf", local.c2 * 1e12),
                   ("tuning_zero_ns", local.tuning_resistance * local.tuning_series * 1e9),
                   ("tuning_pole_ns", local.tuning_resistance
                    * (local.tuning_series + local.tuning_varactor) * 1e9)]
    return ([("bandwidth_mhz", measure.worst(bandwidths, target=2e6) / 1e6),
             ("phase_margin_deg", min(margins)),
             ("filter_r_kohm", parameters.resistor / 1e3), ("filter_c1_pf", parameters.c1 * 1e12)]
            + inputs)


def noise_inputs(parameters, results):
    """Device noise at the lock point on NOISE_GRID: the free-running oscillator's phase
    PSD (tank and tail), the varactor gates' voltage PSD, the filter's short-circuit
    current PSD, the pump's current PSD with both sides on, and the tail's pushing."""
    kicked = results["isf"]
    noise = results["noise"]
    prelude = results["prelude"]
    control = results["control"]
    frequency = NOISE_GRID

    # Tank: kicks against the differential noise current at each bias point
    noise_phase = 2 * np.pi * np.arange(PHASES) / PHASES
    white = white_phase_noise(kicked["phase"], kicked["sensitivity"], noise_phase, noise["tank"])

    # Tail: the trim's frequency step against its current step, on the tail's own noise
    tail_rise = noise["tail_current"][2] - noise["tail_current"][0]
    frequency_rise = prelude["frequency"][5] - prelude["frequency"][4]
    if tail_rise <= 0:
        raise BenchError("the tail current does not rise with the trim code")
    pushing = frequency_rise / tail_rise
    tail_density = np.exp(np.interp(np.log(frequency), np.log(noise["tail"][:, 0]),
                                    np.log(noise["tail"][:, 1] ** 2)))
    gate_density = np.exp(np.interp(np.log(frequency), np.log(noise["gate"][:, 0]),
                                    np.log(noise["gate"][:, 1] ** 2)))
    filter_current = np.exp(np.interp(np.log(frequency), np.log(control["filter"][:, 0]),
                                      np.log(control["filter"][:, 1] ** 2)))
    return {"frequency": frequency, "pushing": pushing,
            "oscillator": white / frequency ** 2 + pushing ** 2 * tail_density / frequency ** 2,
            "gate": gate_density, "filter": filter_current,
            "pump": (control["pump"][:, 0], control["pump"][:, 1] ** 2)}


def jitter_figures(parameters, results, gain, corner):
    kicked = results["isf"]
    inputs = noise_inputs(parameters, results)
    frequency = inputs["frequency"]
    pushing = inputs["pushing"]

    # Filter: short-circuit current noise over its own admittance
    s = 2j * np.pi * frequency
    admittance = s * parameters.c2 + s * parameters.c1 / (1 + s * parameters.resistor * parameters.c1)
    filter_voltage = inputs["filter"] / np.abs(admittance) ** 2

    sources = {
        "oscillator": ("oscillator", frequency, inputs["oscillator"]),
        "pump": ("pump", *inputs["pump"]),
        "filter": ("control", frequency, filter_voltage),
        "bias": ("oscillator", frequency, gain ** 2 * inputs["gate"] / frequency ** 2),
    }
    shaped = model.closed_loop_noise(parameters, gain, frequency, sources)
    total = sum(shaped.values())
    jitter = measure.integrated_jitter(frequency, total, JITTER_LOW, JITTER_HIGH, TARGET)
    figures = [("jitter_ps", jitter * 1e12)]
    for name, density in shaped.items():
        figures.append((f"jitter_share_{name}_ps",
                        measure.integrated_jitter(frequency, density, JITTER_LOW, JITTER_HIGH, TARGET) * 1e12))
    figures.append(("isf_rms_per_fc", float(np.sqrt(np.mean(kicked["sensitivity"] ** 2))) * 1e-15))
    figures.append(("tail_pushing_mhz_per_ma", pushing / 1e6 * 1e-3))
    if corner.name == "tt":
        noise_plot(frequency, shaped, jitter, corner)
    return figures


@functools.cache
def revision():
    """The git short hash of the project, marked when the tree has changes; read once a
    run, before its plots are copied into the tree."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                              text=True, check=True).stdout.strip()
        changes = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                                 capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "revision unknown (no git)"
    return f"revision {head}" + (" with changes" if changes else "")


def noise_plot(frequency, shaped, jitter, corner):
    """phase_noise.txt and phase_noise.png in the run folder, copied to plots/ when
    ARTOQ_PLOTS=1."""
    from artoq import plots
    names = list(shaped)
    total = sum(shaped.values())
    data = corner.folder / "phase_noise.txt"
    header = "\n".join([f"model bench, {corner.name}, {revision()}", f"jitter_ps = {jitter * 1e12:.6g}",
                        " ".join(["frequency_hz", "total", *names])])
    np.savetxt(data, np.column_stack([frequency, total, *(shaped[name] for name in names)]),
               fmt="%.9e", header=header)
    picture = corner.folder / "phase_noise.png"
    plots.phase_noise(data, picture)
    if os.environ.get("ARTOQ_PLOTS") == "1":
        for path in (data, picture):
            shutil.copyfile(path, ROOT / "plots" / path.name)


def cold_start(parameters, corner):
    """Lock time from cold start: the logic in Icarus around the fitted model."""
    if not LOGIC.exists():
        raise BenchError(f"{LOGIC} is missing, so the cold start can't run")
    path = corner.folder / "parameters.json"
    parameters.save(path)
    result = subprocess.run([sys.executable, str(LOGIC), "cold", "--parameters", str(path)],
                            cwd=ROOT, capture_output=True, text=True)
    (corner.folder / "cold_start.log").write_text(result.stdout + result.stderr)
    found = re.findall(r"^lock_time_us\s*=\s*(\S+)\s*$", result.stdout, re.MULTILINE)
    if result.returncode != 0 or len(found) != 1:
        raise BenchError("the cold start run failed; see cold_start.log")
    return [("lock_time_us", float(found[0]))]


def detail_figures(parameters, details):
    node_result = details["node"]
    middle = GAIN_AT.index(0.9)
    figures = [("filter_c2_drawn_pf", node_result["c2"] * 1e12)]
    figures += [("vctrl_node_pf", capacitance * 1e12) for capacitance in details["nodes"]]
    figures += [("vctrl_node_ac_pf", capacitance * 1e12) for capacitance in node_result["node"]]
    for k, entry in enumerate(node_result["slices"][middle]):
        figures += [(f"slice{k}_rb_kohm", entry["rb"] / 1e3), (f"slice{k}_cs_ff", entry["series"] * 1e15),
                    (f"slice{k}_cv_ff", entry["varactor"] * 1e15),
                    (f"slice{k}_rb_c_ns", entry["rb"] * entry["capacitance"] * 1e9)]
    figures += [("tuning_fit_miss_pct", 100 * details["pair_miss"]),
                ("tuning_peak_db", details["peak"][0]), ("tuning_peak_mhz", details["peak"][1] / 1e6),
                ("reset_overlap_ps", parameters.reset_overlap * 1e12),
                ("charge_gain_up", parameters.gain_up), ("charge_gain_down", parameters.gain_down),
                ("pump_up_ua", float(np.interp(0.9, parameters.pump_controls, parameters.pump_up)) * 1e6),
                ("pump_down_ua", float(np.interp(0.9, parameters.pump_controls, parameters.pump_down)) * 1e6),
                ("vmid_v", parameters.vmid)]
    return figures


# ---------------------------------------------------------------- fractional mode

# Failures that leave one row unmeasured; the other figures are still printed
FAILURES = []

FRACTIONAL_SETTLE = 1024
PUMP_NOMINAL = 100e-6
FRACTIONAL_CYCLES = 1 << 16
TRACED_CYCLES = 1024
DUTIES = (0.45, 0.55)
SPREAD_PERIODS = 3
SPREAD_SMOOTHING = 64

# A channel 195 kHz off N = 16 beside the three of the jitter runs, of which 3.2 GHz
# is an integer with dither
NEAR_INTEGER = (16 * fractional.ONE + (1 << 14),)


def fractional_runs():
    """The edge runs: name -> (word, mode, cycles, duty, traced)."""
    runs = {}
    for channel in fractional.CHANNELS:
        runs[f"channel{channel / 1e9:.2f}"] = (fractional.word(channel), fractional.RUNNING,
                                               FRACTIONAL_CYCLES, 0.5, 0)
    for k, value in enumerate(NEAR_INTEGER):
        runs[f"near{k}"] = (value, fractional.RUNNING, FRACTIONAL_CYCLES, 0.5, 0)
    for duty in DUTIES:
        runs[f"duty{round(100 * duty)}"] = (fractional.word(TARGET), fractional.RUNNING,
                                            TRACED_CYCLES, duty, TRACED_CYCLES)
    runs["spread"] = (fractional.word(TARGET), fractional.RUNNING | fractional.SPREAD,
                      SPREAD_PERIODS * 2 * fractional.SPREAD_HALF, 0.5, 0)
    return runs


def modulus_source(folder, value, mode, cycles):
    """The RTL modulator's stream, run alone in Icarus, with the integer part first: the
    value after fb edge k sets cycle k + 1, so the plant's first cycle takes INT."""
    from artoq import sequence
    stream = sequence.modulus_stream(folder, value, mode, cycles)
    return np.concatenate([[value >> fractional.FRACTION_BITS], stream]).astype(int)


def edge_task(arguments):
    """The RTL modulator's stream and one edge run on it, in a worker process: the run,
    the stream and the run's own CPU seconds."""
    parameters, band, folder, value, mode, cycles, duty, traced = arguments
    moduli = modulus_source(folder, value, mode, FRACTIONAL_SETTLE + cycles + 16)
    began = time.process_time()
    run = fractional.edge_run(parameters, band, moduli, fractional.ratio(value), cycles, FRACTIONAL_SETTLE,
                              duty, traced)
    return run, moduli, time.process_time() - began


def channel_lock(parameters, value, spread=False):
    """Band after search and the window check, and the lock voltage at the word (at the
    spread's low end when it is on)."""
    band, stepped = fractional.lock_point(parameters, value, spread)
    low = value - fractional.spread_depth(value) if spread else value
    return band, stepped, fractional.held_voltage(parameters, band, fractional.ratio(low) * fractional.PFD_HZ)


def fractional_margins(parameters, details, band, divide):
    """Bandwidth farthest from 2 MHz and least margin over the band's gains at GAIN_AT,
    each with the node capacitance and tuning pair measured there."""
    bandwidths, margins = [], []
    for index, (voltage, gain) in enumerate(zip(GAIN_AT, model.local_gains(parameters, band, GAIN_AT))):
        local = at_voltage(parameters, details, index)
        bandwidth, margin = fractional.bandwidth_margin(local, gain, divide, voltage)
        bandwidths.append(bandwidth)
        margins.append(margin)
    return measure.worst(bandwidths, target=2e6), min(margins)


def crossing(controls, rates):
    """Control voltage where a measured row (NaN where not run) crosses zero between two
    neighbouring controls, or None."""
    for k in range(len(controls) - 1):
        low, high = rates[k], rates[k + 1]
        if np.isfinite(low) and np.isfinite(high) and low * high <= 0 and low != high:
            return controls[k] + (controls[k + 1] - controls[k]) * low / (low - high)
    return None


def held_rows(corner, temperature, wanted, trim, parameters, shift=None):
    """Lock voltage of each (band, target) at another temperature and trim code.

    Each band is run at the controls either side of its lock voltages in the corner's
    table, moved by shift[band] (Hz) where given, all in one run; a band whose targets
    fall outside those is then run over the rest of CONTROLS, and a target its row can't
    reach is pinned past the window.
    """
    folder = corner.folder / f"fractional_rows{temperature:+g}"
    table = np.full((BANDS, len(CONTROLS)), np.nan)
    runs = []
    for band in sorted({band for band, _ in wanted}):
        indices = set()
        moved = (shift or {}).get(band, 0.0)
        for _, target in (item for item in wanted if item[0] == band):
            estimate = fractional.held_voltage(parameters, band, target - moved)
            k = int(np.clip(np.searchsorted(CONTROLS, estimate), 1, len(CONTROLS) - 1))
            indices |= {k - 1, k}
        runs += [(band, trim, CONTROLS[k], -1) for k in sorted(indices)]
    found = oscillator(corner, folder, temperature, runs)
    for (band, _, control, _), value in zip(runs, found["frequency"]):
        table[band, CONTROLS.index(control)] = value

    missing = sorted({band for band, target in wanted if crossing(CONTROLS, table[band] - target) is None})
    if missing:
        rest = [(band, trim, control, -1) for band in missing for k, control in enumerate(CONTROLS)
                if np.isnan(table[band, k])]
        if rest:
            # Two runs at least, so a single control is run twice
            found = oscillator(corner, folder.with_name(folder.name + "_rest"), temperature,
                               rest if len(rest) > 1 else rest * 2)
            for (band, _, control, _), value in zip(rest, found["frequency"]):
                table[band, CONTROLS.index(control)] = value
    rows = dataclasses.replace(parameters, bands=np.where(np.isnan(table), parameters.bands, table))
    voltages = []
    for band, target in wanted:
        voltage = crossing(CONTROLS, table[band] - target)
        voltages.append(voltage if voltage is not None else fractional.held_voltage(rows, band, target))
    return voltages


def crossed_voltages(corner, lock, ends, searches):
    """Lock voltages at the spread's top and low end for each channel, the band searched
    with the spread on at one temperature end, checked by the window there, and held at
    the other end with the searched trim.

    The window check at the search temperature reads the band's frequency at vmid there
    and the corner's local gain at vmid, since only vmid is measured at that end.
    """
    parameters = lock["parameters"]
    voltages, labels = [], []
    for searched, held in ends:
        search = searches[searched]
        table = dataclasses.replace(parameters, controls=np.array([search["vmid"]]),
                                    bands=search["frequency"].reshape(BANDS, 1), vmid=search["vmid"])
        chosen = []
        for channel in fractional.CHANNELS:
            value = fractional.word(channel)
            band, _ = model.search_band(table, fractional.search_targets(value, spread=True))
            centre = fractional.ratio(value - fractional.spread_depth(value) / 2) * fractional.PFD_HZ
            gain = float(model.local_gains(parameters, band, [parameters.vmid])[0])
            estimate = search["vmid"] + (centre - search["frequency"][band]) / gain
            band = int(np.clip(band + fractional.window_step(table, estimate), 0, BANDS - 1))
            chosen.append((channel, value, band))
        wanted, names = [], []
        for channel, value, band in chosen:
            for end, word in (("top", value), ("low", value - fractional.spread_depth(value))):
                wanted.append((band, fractional.ratio(word) * fractional.PFD_HZ))
                names.append((searched, held, channel, end, band))
        if held == corner.temp and search["trim"] == lock["trim"]:
            voltages += [fractional.held_voltage(parameters, band, target) for band, target in wanted]
        else:
            # Where the held end was searched too, its bands at vmid move the estimates
            shift = None
            if held in searches:
                other = searches[held]
                shift = {band: float(other["frequency"][band] - model.frequency(parameters, band, other["vmid"]))
                         for band, _ in wanted}
            voltages += held_rows(corner, held, wanted, search["trim"], parameters, shift)
        labels += names
    return voltages, labels


def fractional_noise(parameters, inputs, gain, divide, vctrl, errors, celsius, frequency):
    """Device noise of integer mode's sources through the fractional loop on `frequency`.

    The pump conducts for the reference's lead and the reset overlap, so its density
    with both sides on is weighted by half the mean lead plus the overlap, a share of
    each PFD period, and by the fractional scale, since its current is halved. The offset
    current is a copy of one side at its own current, on at every instant. R3 adds its
    own thermal noise.
    """
    p = parameters
    pump_frequency, pump_density = inputs["pump"]
    side = float(np.interp(vctrl, p.pump_controls, p.pump_up))
    lead = float(np.nanmean(errors))
    share = (lead / 2 + p.reset_overlap) * fractional.PFD_HZ
    grid = inputs["frequency"]
    sources = {
        "oscillator": ("oscillator", grid, inputs["oscillator"]),
        "pump": ("current", pump_frequency, pump_density * share * p.fractional_scale),
        "filter": ("current", grid, inputs["filter"]),
        "third": ("third", None, model.thermal_density(p.r3, celsius)),
        "bias": ("oscillator", grid, gain ** 2 * inputs["gate"] / grid ** 2),
    }
    if p.offset_current > 0:
        sources["offset"] = ("current", pump_frequency, pump_density * p.offset_current / (2 * side))
    return fractional.device_noise(p, gain, frequency, divide, sources, vctrl)


def integrate(frequency, density, carrier):
    return measure.integrated_jitter(frequency, density, JITTER_LOW, JITTER_HIGH, carrier) * 1e12


def channel_jitter(parameters, inputs, band, value, run, moduli, celsius):
    """Jitter at one channel on the edge run's Welch grid, extended flat to 10 kHz: the
    device sources through the fractional loop, and the edge model's phase (quantization
    and folding) beside the RTL sequence through the linear loop (quantization alone)."""
    divide = fractional.ratio(value)
    carrier = divide * fractional.PFD_HZ
    vctrl = fractional.held_voltage(parameters, band, carrier)
    gain = float(model.local_gains(parameters, band, [vctrl])[0])
    welch, edge = fractional.phase_density(run.phases)
    inside = welch > JITTER_LOW
    frequency = np.concatenate([[JITTER_LOW], welch[inside]])
    edge = np.concatenate([[edge[inside][0]], edge[inside]])
    _, sequence_density = fractional.sequence_density(moduli, divide)
    sequence_density = np.concatenate([[sequence_density[inside][0]], sequence_density[inside]])
    quantization = sequence_density * np.abs(fractional.closed_loop(parameters, gain, frequency, divide, vctrl)) ** 2
    shaped = fractional_noise(parameters, inputs, gain, divide, vctrl, run.errors, celsius, frequency)
    device = sum(shaped.values())
    parts = {"device": integrate(frequency, device, carrier), "edge": integrate(frequency, edge, carrier),
             "quantization": integrate(frequency, quantization, carrier)}
    parts["folding"] = math.sqrt(max(parts["edge"] ** 2 - parts["quantization"] ** 2, 0.0))
    total = device + edge
    return {"jitter": integrate(frequency, total, carrier), "parts": parts, "frequency": frequency, "carrier": carrier,
            "shaped": shaped, "quantization": quantization, "edge": edge, "total": total,
            "formula": integrate(frequency, fractional.quantization_density(
                frequency, fractional.closed_loop(parameters, gain, frequency, divide, vctrl)), carrier)}


def tracked_offset(parameters):
    """Parameters with the offset current at the corner: a copy of the pump's reference,
    it moves with the pump's current, planned at its nominal 100 uA."""
    current = float(np.interp(parameters.vmid, parameters.pump_controls, parameters.pump_up))
    return dataclasses.replace(parameters, offset_current=parameters.offset_current * current / PUMP_NOMINAL)


def fractional_figures(corner, lock, results, ends):
    """Every fractional figure at one corner, the planned values first."""
    began = time.time()
    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    details = lock["details"]
    planned = lock["parameters"].offset_current
    p = tracked_offset(lock["parameters"])
    figures = [("frac_planned_doubler_delay_ns", p.doubler_delay * 1e9),
               ("frac_planned_prescaler_delay_ps", p.prescaler_delay * 1e12),
               ("frac_planned_divider_delay_ps", p.divider_delay * 1e12),
               ("frac_planned_r3_kohm", p.r3 / 1e3), ("frac_planned_c3_pf", p.c3 * 1e12),
               ("frac_planned_third_pole_mhz", 1 / (2 * np.pi * p.r3 * p.c3) / 1e6),
               ("frac_planned_offset_ua", planned * 1e6), ("frac_offset_ua", p.offset_current * 1e6),
               ("frac_pump_scale", p.fractional_scale)]

    # Linear loop and lock voltage at each channel
    bands = {}
    for channel in fractional.CHANNELS:
        value = fractional.word(channel)
        band, stepped, vlock = channel_lock(p, value)
        bands[value] = band
        bandwidth, margin = fractional_margins(p, details, band, fractional.ratio(value))
        figures += [("frac_channel_ghz", channel / 1e9), ("frac_band", band), ("frac_window_stepped", int(stepped)),
                    ("frac_bandwidth_mhz", bandwidth / 1e6), ("frac_phase_margin_deg", margin),
                    ("frac_vctrl_lock_v", vlock)]
    for channel in fractional.CHANNELS:
        band, stepped, vlock = channel_lock(p, fractional.word(channel), spread=True)
        figures += [("frac_spread_low_band", band), ("frac_vctrl_lock_v", vlock)]
    searches = {end: results[f"search{end}"] for pair in ends for end in pair if f"search{end}" in results}
    voltages, labels = crossed_voltages(corner, lock, ends, searches)
    for voltage, (searched, held, channel, end, band) in zip(voltages, labels):
        figures += [(f"frac_crossed_band_{'cold' if searched == COLD else 'hot'}", band),
                    ("frac_vctrl_lock_v", voltage)]

    # Each run on its own RTL modulator stream, in parallel
    runs = fractional_runs()
    tasks = {}
    for name, (value, mode, cycles, duty, traced) in runs.items():
        band = bands.get(value)
        if band is None:
            band = fractional.lock_point(p, value, bool(mode & fractional.SPREAD))[0]
        tasks[name] = (p, band, corner.folder / "sequence" / name, value, mode, cycles, duty, traced)
    with concurrent.futures.ProcessPoolExecutor(max_workers=WORKERS) as pool:
        futures = {name: pool.submit(edge_task, arguments) for name, arguments in tasks.items()}
        colds = {channel: pool.submit(fractional_cold_start, p, corner, channel) for channel in fractional.CHANNELS}
        done = {name: future.result() for name, future in futures.items()}
        locks = []
        for channel, future in colds.items():
            try:
                locks.append(("frac_lock_time_us", future.result()))
            except BenchError as error:
                FAILURES.append(str(error))
    edges = {name: result[0] for name, result in done.items()}
    moduli = {name: result[1] for name, result in done.items()}
    edge_cpu = sum(result[2] for result in done.values())

    # Jitter at each channel
    inputs = noise_inputs(p, results)
    worst = None
    for channel in fractional.CHANNELS:
        name = f"channel{channel / 1e9:.2f}"
        value = fractional.word(channel)
        used = moduli[name][1 + FRACTIONAL_SETTLE:1 + FRACTIONAL_SETTLE + FRACTIONAL_CYCLES]
        found = channel_jitter(p, inputs, tasks[name][1], value, edges[name], used, corner.temp)
        figures += [("frac_jitter_ps", found["jitter"])]
        figures += [(f"frac_jitter_{part}_ps", found["parts"][part])
                    for part in ("device", "quantization", "folding", "edge")]
        figures.append(("frac_jitter_formula_ps", found["formula"]))
        figures += [(f"frac_jitter_share_{name}_ps", integrate(found["frequency"], density, found["carrier"]))
                    for name, density in found["shaped"].items()]
        lead = edges[name].errors
        figures += [("frac_lead_min_ns", float(np.nanmin(lead)) * 1e9),
                    ("frac_lead_max_ns", float(np.nanmax(lead)) * 1e9)]
        if worst is None or found["jitter"] > worst[1]["jitter"]:
            worst = (channel, found)
    if corner.name == "tt":
        fractional_plot(corner, *worst)

    # Fractional spurs and the mean frequency
    for name, (value, mode, _, _, traced) in runs.items():
        if name.startswith(("channel", "near")):
            level, offset = measure.phase_spur(2 * np.pi * edges[name].phases, fractional.PFD_HZ)
            figures += [("frac_spur_dbc", level), ("frac_spur_offset_mhz", offset / 1e6),
                        ("frac_frequency_error_ppm", fractional.frequency_error_ppm(edges[name], value))]

    # Reference spurs at 100 and 200 MHz
    value = fractional.word(TARGET)
    vlock = fractional.held_voltage(p, bands[value], TARGET)
    gain = float(model.local_gains(p, bands[value], [vlock])[0])
    for duty in DUTIES:
        trace = edges[f"duty{round(100 * duty)}"].trace
        amplitudes = measure.ripple_amplitudes(trace[:, 0], trace[:, 1], p.reference_hz, harmonics=2)
        levels = 20 * np.log10(gain * amplitudes / (2 * np.arange(1, 3) * p.reference_hz))
        figures += [("frac_reference_spur_dbc", measure.spur_dbc(trace[:, 0], trace[:, 1], p.reference_hz,
                                                                 gain, harmonics=2)),
                    ("frac_reference_spur_100mhz_dbc", levels[0]), ("frac_reference_spur_200mhz_dbc", levels[1])]

    # Spread
    run = edges["spread"]
    middle = 0.5 * (run.times[1:] + run.times[:-1])
    output = np.diff(run.phases) / np.diff(run.times)
    depth, rate = measure.spread(middle, output, fractional.ratio(value) * fractional.PFD_HZ, SPREAD_SMOOTHING)
    figures += [("spread_depth_ppm", depth), ("spread_rate_khz", rate / 1e3)]

    figures += locks

    after = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    cpu = sum((now.ru_utime + now.ru_stime) - (then.ru_utime + then.ru_stime) for now, then in zip(after, usage))
    figures += [("frac_edge_cpu_minutes", edge_cpu / 60), ("frac_run_minutes", (time.time() - began) / 60),
                ("frac_cpu_minutes", cpu / 60)]
    return figures


PLOT_BINS = 200


def log_bins(columns, bins=PLOT_BINS):
    """Rows averaged over logarithmic bins of the first column, empty bins dropped.

    The edge run's Welch grid holds 8192 points; the means of 200 bins keep the
    plotted total's integral within 0.1% of the full grid's and the file small.
    """
    frequency = columns[:, 0]
    edges = np.geomspace(frequency[0], frequency[-1] * (1 + 1e-9), bins + 1)
    index = np.clip(np.searchsorted(edges, frequency, side="right") - 1, 0, bins - 1)
    return np.array([columns[index == k].mean(axis=0) for k in range(bins) if np.any(index == k)])


def fractional_plot(corner, channel, found):
    """fractional_noise.txt and .png in the run folder, copied to plots/ when ARTOQ_PLOTS=1."""
    from artoq import plots
    names = list(found["shaped"])
    data = corner.folder / "fractional_noise.txt"
    header = "\n".join([f"model bench, {corner.name}, {revision()}, fractional at {channel / 1e9:.2f} GHz",
                        f"frac_jitter_ps = {found['jitter']:.6g}",
                        " ".join(["frequency_hz", "total", "edge", "quantization", *names])])
    columns = np.column_stack([found["frequency"], found["total"], found["edge"], found["quantization"],
                               *(found["shaped"][name] for name in names)])
    np.savetxt(data, log_bins(columns), fmt="%.6e", header=header)
    picture = corner.folder / "fractional_noise.png"
    plots.fractional_noise(data, picture)
    if os.environ.get("ARTOQ_PLOTS") == "1":
        for path in (data, picture):
            shutil.copyfile(path, ROOT / "plots" / path.name)


def fractional_cold_start(parameters, corner, channel):
    """Lock time from cold start in fractional mode: the logic in Icarus around the model."""
    if not LOGIC.exists():
        raise BenchError(f"{LOGIC} is missing, so the fractional cold start can't run")
    folder = corner.folder / f"fractional_cold{channel / 1e9:.2f}"
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "parameters.json"
    parameters.save(path)
    result = subprocess.run([sys.executable, str(LOGIC), "cold", "--parameters", str(path),
                             "--channel", f"{channel:.6e}"], cwd=ROOT, capture_output=True, text=True)
    (folder / "cold_start.log").write_text(result.stdout + result.stderr)
    found = re.findall(r"^lock_time_us\s*=\s*(\S+)\s*$", result.stdout, re.MULTILINE)
    if result.returncode != 0 or len(found) != 1:
        raise BenchError(f"the fractional cold start at {channel / 1e9:.2f} GHz failed; see {folder / 'cold_start.log'}")
    return float(found[0])


# ---------------------------------------------------------------- short bench: loop gain

SLOPE_CONTROLS = tuple(control for voltage in GAIN_AT for control in (voltage - 0.04, voltage + 0.04))


def gain_tasks(corner):
    """The short bench's measurements: pump, the PFD's charge gain, filter and node, the
    slices' shares, and the oscillator's gain in the band that calibration picks at the
    corner."""
    folder = corner.folder
    blocks = fit_tasks(corner)
    tasks = {name: blocks[name] for name in ("overlap_late", "overlap_early", "pump", "node")}
    tasks["search"] = (lambda _: oscillator(corner, folder / "search", corner.temp,
                                            [(band, -1, -1, -1) for band in range(BANDS)], searching=True), ())
    tasks["band"] = (lambda inputs: searched_band(model.nominal(corner.name), inputs["search"]), ("search",))
    tasks["slopes"] = (lambda inputs: oscillator(
        corner, folder / "slopes", corner.temp,
        band_runs([inputs["band"]], SLOPE_CONTROLS, inputs["search"]["trim"])), ("search", "band"))
    tasks["shares"] = (lambda inputs: oscillator(corner, folder / "shares", corner.temp,
                                                 share_runs(inputs["search"]["trim"])), ("search",))
    return tasks


def gain_figures(corner, results):
    """Loop bandwidth at each of GAIN_AT from the measured pump, charge gains, filter, tuning
    pair and oscillator gain, as the model takes them, but with the node's capacitance from
    its AC analysis in place of the charge runs, and one charge gain for both sides."""
    curves = results["pump"]
    late, early = (lock_cycles(results[f"overlap_{name}"], corner.vdd, least=1)[1]
                   for name in ("late", "early"))
    charge_gain = mean_charge_gain(late, early, curves)
    node_result = results["node"]
    gain_shares, _ = shares(results["shares"], 0)
    base = dataclasses.replace(
        model.nominal(corner.name), reference_hz=REFERENCE, pump_controls=PUMP_CONTROLS,
        pump_up=curves["up"], pump_down=curves["down"], pump_leakage=curves["idle"],
        gain_up=charge_gain, gain_down=charge_gain, resistor=node_result["resistor"], c1=node_result["c1"])
    frequency = results["slopes"]["frequency"].reshape(len(GAIN_AT), 2)
    gains = (frequency[:, 1] - frequency[:, 0]) / 0.08
    if np.any(gains <= 0):
        raise BenchError("the oscillator's gain is not positive in the searched band")
    figures = [("search_band", results["band"]), ("search_trim", results["search"]["trim"]),
               ("pump_up_ua", float(np.interp(0.9, PUMP_CONTROLS, curves["up"])) * 1e6),
               ("pump_down_ua", float(np.interp(0.9, PUMP_CONTROLS, curves["down"])) * 1e6),
               ("charge_gain", charge_gain), ("filter_r_kohm", base.resistor / 1e3),
               ("filter_c1_pf", base.c1 * 1e12)]
    for index, (voltage, gain) in enumerate(zip(GAIN_AT, gains)):
        resistance, series, varactor, _ = tuning_pair(node_result, index, gain_shares[index])
        local = dataclasses.replace(base, c2=node_result["c2"] + node_result["node"][index],
                                    tuning_resistance=resistance, tuning_series=series,
                                    tuning_varactor=varactor)
        bandwidth, _ = model.bandwidth_margin(local, gain, voltage)
        figures += [("gain_mhz_per_v", gain / 1e6),
                    ("detector_ua", model.detector_current(local, voltage) * 1e6),
                    ("loop_c2_pf", local.c2 * 1e12),
                    ("tuning_zero_ns", resistance * series * 1e9),
                    ("tuning_pole_ns", resistance * (series + varactor) * 1e9),
                    ("bandwidth_mhz", bandwidth / 1e6)]
    return figures


def gain_bench(corner):
    began = time.time()
    figures = gain_figures(corner, schedule(gain_tasks(corner), light=("band",)))
    return figures + [("run_minutes", (time.time() - began) / 60), ("cpu_minutes", cpu_seconds() / 60)]


def main(part="model"):
    corner = Corner(os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD"]),
                    float(os.environ["SIGNOFF_TEMP"]), os.environ["SIGNOFF_HEADER"],
                    os.environ["SIGNOFF_NETLIST"], pathlib.Path(os.environ["SIGNOFF_DIR"]).resolve())
    if part == "gain":
        figures = gain_bench(corner)
    elif part == "model":
        print("* jitter_ps is an estimate: kicked-transient impulse sensitivity and .noise "
              "densities through the linear loop, not a noise transient", flush=True)
        print("* frac_ figures: the fitted loop in fractional mode on the RTL modulator's stream (Icarus); "
              "the doubler delay, prescaler and divider delays, R3, C3 and offset current are planned "
              "(frac_planned_); frac_jitter_ps is an estimate, device densities through the linear loop "
              "beside the edge model's quantization and folding", flush=True)
        figures = run(corner)
    else:
        raise BenchError(f"unknown part {part}: model or gain")
    for name, value in figures:
        print(f"{name} = {value:.6g}", flush=True)
    for failure in FAILURES:
        print(f"modelbench: {failure}", file=sys.stderr)
    return 1 if FAILURES else 0


if __name__ == "__main__":
    try:
        sys.exit(main(*sys.argv[1:2]))
    except (BenchError, measure.WaveformError, KeyError, ValueError) as error:
        print(f"modelbench: {error}", file=sys.stderr)
        sys.exit(1)
