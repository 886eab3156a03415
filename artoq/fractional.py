# ============================================================================
# fractional.py  Fractional-N loop: linear analysis and edge runs
# ============================================================================

import dataclasses
import math

import numpy as np
from scipy import optimize, signal

from artoq import model, modulator

FRACTION_BITS = 24
ONE = 1 << FRACTION_BITS
PFD_HZ = 200e6                          # doubler on
CHANNELS = (3.15e9, 3.2e9, 3.25e9)
WINDOW_REACH = 0.3                      # comparators at vmid +- 0.3 V

# Modes of the MODE register
FRACTIONAL, DOUBLER, SPREAD, DITHER = 1, 2, 4, 8
RUNNING = FRACTIONAL | DOUBLER | DITHER

# Spread's half period in feedback cycles with the doubler
SPREAD_HALF = 3175


# ---------------------------------------------------------------- word

def word(channel, pfd_hz=PFD_HZ):
    """Frequency word INT x 2^24 + FRAC nearest a channel."""
    return int(round(channel / pfd_hz * ONE))


def ratio(value):
    return value / ONE


def spread_depth(value):
    """Depth of the down-spread in FRAC units."""
    return modulator.depth(value)


def search_targets(value, spread=False):
    """Trial and check counts of the band search, as the logic rounds them: 32 N and
    64 N, N at the spread's centre when it is on."""
    return modulator.band_targets(value, RUNNING | (SPREAD if spread else 0))


# ---------------------------------------------------------------- linear loop

def impedance(parameters, frequencies):
    """Oscillator node's voltage over the pump's current: C2 - C3 and R, C1 at the pump,
    then R3 to C3."""
    p = parameters
    s = 2j * np.pi * np.asarray(frequencies, dtype=float)
    third = 1 + s * p.r3 * p.c3
    admittance = s * (p.c2 - p.c3) + s * p.c1 / (1 + s * p.resistor * p.c1) + s * p.c3 / third
    return 1 / (admittance * third)


def loop_delay(parameters):
    """Half a PFD period of sampling, and the prescaler's and divider's delays."""
    return 1 / (2 * PFD_HZ) + parameters.prescaler_delay + parameters.divider_delay


def _rational(parameters, gain, frequencies, divide, vctrl):
    """Loop gain without its delay."""
    p = parameters
    s = 2j * np.pi * np.asarray(frequencies, dtype=float)
    tau = model._time_constants(p)
    tuning = (1 + s * tau["tuning_zero"]) / (1 + s * tau["tuning_pole"])
    current = model.detector_current(p, vctrl, p.fractional_scale)
    return current * gain * impedance(p, frequencies) * tuning / (divide * s)


def open_loop(parameters, gain, frequencies, divide, vctrl=None):
    """Loop gain G(j 2 pi f) in fractional mode at N = divide: the pump at its fractional
    scale, the third pole, the tuning pair, and the loop's delay."""
    s = 2j * np.pi * np.asarray(frequencies, dtype=float)
    return _rational(parameters, gain, frequencies, divide, vctrl) * np.exp(-s * loop_delay(parameters))


def bandwidth_margin(parameters, gain, divide, vctrl=None):
    """(unity-gain frequency in Hz, phase margin in degrees) of the fractional loop."""
    def excess(log_f):
        return np.log(abs(_rational(parameters, gain, 10.0 ** log_f, divide, vctrl)))
    unity = 10.0 ** optimize.brentq(excess, 2.0, 9.0, xtol=1e-10)

    # The rational part's phase lies within 90 deg of -180, so -G is read without a wrap
    rational = _rational(parameters, gain, unity, divide, vctrl)
    margin = math.degrees(np.angle(-rational)) - 360 * unity * loop_delay(parameters)
    return float(unity), float(margin)


def closed_loop(parameters, gain, frequencies, divide, vctrl=None):
    """G/(1 + G): the divider's phase error to the oscillator's phase."""
    loop = open_loop(parameters, gain, frequencies, divide, vctrl)
    return loop / (1 + loop)


def quantization_density(frequencies, closed, pfd_hz=PFD_HZ, step=1.0):
    """One-sided phase PSD at the oscillator (rad^2/Hz) of a third-order MASH whose
    modulus steps by `step` oscillator cycles:
    2 (2 pi step)^2 / (12 pfd) (2 sin(pi f / pfd))^4 |H|^2."""
    frequencies = np.asarray(frequencies, dtype=float)
    shaping = (2 * np.sin(np.pi * frequencies / pfd_hz)) ** 4
    return 2 * (2 * np.pi * step) ** 2 / (12 * pfd_hz) * shaping * np.abs(closed) ** 2


def sequence_density(moduli, divide, pfd_hz=PFD_HZ, segment=1 << 14):
    """One-sided PSD (rad^2/Hz, at the oscillator) of the phase that a modulus sequence
    puts on the divider: the running sum of each cycle's modulus less N, by Welch's
    method. Returns (frequencies, density), the zero frequency left out."""
    moduli = np.asarray(moduli, dtype=float)
    if moduli.ndim != 1 or moduli.size < 2 * segment or not np.all(np.isfinite(moduli)):
        raise ValueError(f"a modulus sequence of at least {2 * segment} finite values is needed")
    return phase_density(np.cumsum(moduli - divide), pfd_hz, segment)


def phase_density(phase_cycles, pfd_hz=PFD_HZ, segment=1 << 14):
    """One-sided PSD (rad^2/Hz) of an oscillator phase sampled at the PFD's edges, in
    cycles, by Welch's method with each segment's line removed. The zero frequency is
    left out."""
    phase_cycles = np.asarray(phase_cycles, dtype=float)
    if phase_cycles.size < 2 * segment or not np.all(np.isfinite(phase_cycles)):
        raise ValueError(f"a phase record of at least {2 * segment} finite values is needed")
    frequencies, density = signal.welch(2 * np.pi * phase_cycles, fs=pfd_hz, window="hann",
                                        nperseg=segment, detrend="linear", scaling="density")
    return frequencies[1:], density[1:]


# ---------------------------------------------------------------- device noise

def device_noise(parameters, gain, frequencies, divide, sources, vctrl=None):
    """Oscillator phase PSD of each device source in fractional mode, one-sided, rad^2/Hz.

    sources maps a name to (kind, source_frequencies, density), as model.closed_loop_noise
    takes them. Kinds:
      oscillator  free-running oscillator phase PSD, shaped by 1/(1 + G)
      current     a current PSD at the pump's node (A^2/Hz), through the filter's impedance
                  to the oscillator node, the tuning pair and 2 pi Kvco/s, shaped by 1/(1 + G)
      third       R3's series voltage PSD (4 k T R3), divided onto C3 by the loop it closes
                  with the filter, then as the node's voltage
    """
    p = parameters
    frequencies = np.asarray(frequencies, dtype=float)
    s = 2j * np.pi * frequencies
    loop = open_loop(p, gain, frequencies, divide, vctrl)
    high_pass = np.abs(1 / (1 + loop)) ** 2
    tau = model._time_constants(p)
    tuning = np.abs((1 + s * tau["tuning_zero"]) / (1 + s * tau["tuning_pole"])) ** 2
    tuned = (gain / frequencies) ** 2 * high_pass * tuning
    filter_side = 1 / (s * (p.c2 - p.c3) + s * p.c1 / (1 + s * p.resistor * p.c1))
    onto_c3 = np.abs((1 / (s * p.c3)) / (filter_side + p.r3 + 1 / (s * p.c3))) ** 2

    result = {}
    for name, (kind, source_frequencies, density) in sources.items():
        density = model._density_on(frequencies, source_frequencies, density)
        if kind == "oscillator":
            shaped = density * high_pass
        elif kind == "current":
            shaped = density * np.abs(impedance(p, frequencies)) ** 2 * tuned
        elif kind == "third":
            shaped = density * onto_c3 * tuned
        else:
            raise ValueError(f"unknown noise source kind {kind!r} for {name}")
        result[name] = shaped
    return result


# ---------------------------------------------------------------- band and window

def lock_point(parameters, value, spread=False):
    """Band search with the channel's targets, then the window check's single step on
    the lock voltage at the search's channel: (band, stepped)."""
    band, _ = model.search_band(parameters, search_targets(value, spread))
    target = ratio(value - (spread_depth(value) / 2 if spread else 0)) * PFD_HZ
    voltage = held_voltage(parameters, band, target)
    step = window_step(parameters, voltage)
    if step:
        band = int(np.clip(band + step, 0, parameters.bands.shape[0] - 1))
    return band, step != 0


def window_step(parameters, voltage):
    """Band step of the window check: +1 when vctrl is below vmid - 0.3 V, -1 above
    vmid + 0.3 V (the band is too slow, so the code falls), else 0."""
    if voltage > parameters.vmid + WINDOW_REACH:
        return -1
    if voltage < parameters.vmid - WINDOW_REACH:
        return 1
    return 0


def held_voltage(parameters, band, target, pinned=(0.4, 1.4)):
    """Lock voltage of a band at a target frequency; the nearer window end pushed outside
    when it can't reach it."""
    voltage = model.lock_voltage(parameters, band, target)
    if voltage is not None:
        return voltage
    return pinned[0] if np.all(parameters.bands[band] > target) else pinned[1]


# ---------------------------------------------------------------- edge runs

@dataclasses.dataclass
class Run:
    """What an edge run of the fractional loop gave, after its settling cycles."""
    times: np.ndarray                   # each PFD cycle's end, the next reference edge, s
    phases: np.ndarray                  # oscillator phase there, cycles
    errors: np.ndarray                  # fb rise less its reference edge, s (NaN: none)
    trace: np.ndarray                   # (time, seen) at each substep of the traced cycles


def edge_run(parameters, band, moduli, divide, cycles, settle=2048, duty=0.5, traced=0):
    """The plant in fractional mode with the doubler, its divider fed from `moduli`, for
    settle + cycles PFD cycles; the last `traced` cycles keep the oscillator's control.

    The plant starts with every node at the lock voltage and its first reference edge
    the offset current's lead before its first fb edge, so the settling is short.
    Reference edges rise every 10 ns and fall duty x 10 ns after each rise.
    """
    p = parameters
    target = divide * PFD_HZ
    voltage = held_voltage(p, band, target)
    plant = model.Plant(p, vctrl=voltage)
    plant.band = band
    plant.fractional = True
    plant.doubler = True
    given = iter(np.asarray(moduli, dtype=int).tolist())

    def source():
        try:
            return next(given)
        except StopIteration:
            raise ValueError("the modulus sequence ran out before the run ended") from None
    plant.modulus = source

    period = 1 / p.reference_hz
    current = model.detector_current(p, voltage, p.fractional_scale)
    lead = p.offset_current / (current * PFD_HZ) if current > 0 else 0.0
    first = p.divide / model.frequency(p, band, plant.seen) - lead
    total = settle + cycles
    edges = first + period * (np.arange(total + 1) // 2 + duty * (np.arange(total + 1) % 2))

    times, phases, errors = [], [], []
    for k in range(total):
        if k == total - traced:
            plant.trace = []
        cycle = plant.cycle(float(edges[k]), end=float(edges[k + 1]))
        if k >= settle:
            times.append(float(edges[k + 1]))
            phases.append(plant.phase)
            errors.append(cycle.error)
    trace = np.asarray(plant.trace if plant.trace is not None else [], dtype=float).reshape(-1, 2)

    # Each segment repeats the last one's end
    if trace.size:
        trace = trace[np.concatenate([[True], np.diff(trace[:, 0]) > 0])]
    return Run(np.asarray(times), np.asarray(phases), np.asarray(errors), trace)


def frequency_error_ppm(run, value):
    """Mean output frequency, from the line through the phase record, against the word."""
    slope = np.polyfit(run.times - run.times[0], run.phases - run.phases[0], 1)[0]
    return float((slope / (ratio(value) * PFD_HZ) - 1) * 1e6)
