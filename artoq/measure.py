# ============================================================================
# measure.py  Edge, phase, duty, spur and jitter measurements
# ============================================================================

import numpy as np


class WaveformError(ValueError):
    """A waveform that is missing, garbled or too short to measure."""


# ---------------------------------------------------------------- input checks

def checked(time, value):
    """Both arrays as floats, or WaveformError for anything not measurable."""
    if time is None or value is None:
        raise WaveformError("waveform missing")
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or value.shape != time.shape:
        raise WaveformError("time and value differ in shape")
    if time.size < 3:
        raise WaveformError("waveform has fewer than three points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise WaveformError("waveform holds a non-finite value")
    if np.any(np.diff(time) <= 0):
        raise WaveformError("time does not increase")
    return time, value


# ---------------------------------------------------------------- edges

def crossings(time, value, level, direction="rise"):
    """Times at which value crosses level, interpolated linearly."""
    time, value = checked(time, value)
    above = value > level
    if direction == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    elif direction == "fall":
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    else:
        raise ValueError(f"direction must be rise or fall, not {direction}")
    v0 = value[index]
    v1 = value[index + 1]
    fraction = (level - v0) / (v1 - v0)
    return time[index] + fraction * (time[index + 1] - time[index])


def edges(time, value, level, direction="rise", least=2):
    """Crossings, failing where fewer than `least` are found."""
    found = crossings(time, value, level, direction)
    if found.size < least:
        raise WaveformError(f"{found.size} {direction} edges found, {least} needed")
    return found


def period(edge_times):
    """Mean period of an edge train."""
    edge_times = np.asarray(edge_times, dtype=float)
    if edge_times.size < 2:
        raise WaveformError("a period needs two edges")
    spacing = np.diff(edge_times)
    if np.any(spacing <= 0):
        raise WaveformError("edges out of order")
    return float(np.mean(spacing))


# ---------------------------------------------------------------- phase

def wrap_degrees(angle):
    """Angle folded into (-180, 180]."""
    folded = np.mod(np.asarray(angle, dtype=float) + 180.0, 360.0) - 180.0
    return np.where(folded == -180.0, 180.0, folded)


def phase_lag_deg(leading, lagging):
    """Mean phase by which the lagging train follows the leading one, 0 to 360."""
    leading = np.asarray(leading, dtype=float)
    lagging = np.asarray(lagging, dtype=float)
    cycle = period(leading)
    if lagging.size < 2:
        raise WaveformError("lagging train has fewer than two edges")
    if abs(period(lagging) - cycle) > 0.01 * cycle:
        raise WaveformError("the two trains differ in frequency")
    lags = []
    for start in leading[:-1]:
        later = lagging[lagging >= start]
        if later.size:
            lags.append((later[0] - start) / cycle)
    if not lags:
        raise WaveformError("no lagging edge follows a leading edge")

    # Average on the circle so that lags near 0 and 360 degrees do not cancel
    angle = 2 * np.pi * np.asarray(lags)
    mean = np.arctan2(np.mean(np.sin(angle)), np.mean(np.cos(angle)))
    return float(np.mod(np.degrees(mean), 360.0))


def phase_error_deg(leading, lagging, expected_deg):
    """Lag of one edge train behind another, less the expected lag, in (-180, 180]."""
    return float(wrap_degrees(phase_lag_deg(leading, lagging) - expected_deg))


def edge_offsets(reference, feedback):
    """Feedback edge time less the nearest reference edge time, for each reference edge."""
    reference = np.asarray(reference, dtype=float)
    feedback = np.asarray(feedback, dtype=float)
    if reference.size < 2 or feedback.size < 2:
        raise WaveformError("an edge train has fewer than two edges")
    cycle = period(reference)
    offsets = []
    for edge in reference:
        nearest = feedback[np.argmin(np.abs(feedback - edge))]
        if abs(nearest - edge) < cycle / 2:
            offsets.append(nearest - edge)
    if not offsets:
        raise WaveformError("no feedback edge lies within half a cycle of a reference edge")
    return np.asarray(offsets)


# ---------------------------------------------------------------- duty cycle

def duty_pct(time, value, level):
    """Mean share of each whole cycle spent above level, in percent."""
    rising = edges(time, value, level, "rise")
    falling = crossings(time, value, level, "fall")
    highs = []
    for start, stop in zip(rising[:-1], rising[1:]):
        inside = falling[(falling > start) & (falling < stop)]
        if inside.size != 1:
            raise WaveformError("a cycle holds other than one falling edge")
        highs.append((inside[0] - start) / (stop - start))
    return 100.0 * float(np.mean(highs))


# ---------------------------------------------------------------- worst case

def worst(values, target=0.0):
    """The value farthest from target, whichever order the values come in."""
    values = [float(value) for value in values]
    if not values or not all(np.isfinite(values)):
        raise WaveformError("no finite value to judge")
    distance = [abs(value - target) for value in values]
    farthest = max(distance)

    # Ties go to the value above target, so the answer never depends on order
    tied = [value for value, gap in zip(values, distance) if gap == farthest]
    return max(tied)


# ---------------------------------------------------------------- spur and jitter

def ripple_amplitudes(time, value, fundamental, harmonics=3, points=256):
    """Peak amplitude of each harmonic of the fundamental, by a Hann-windowed DFT over the
    last whole periods of the record, after the straight-line trend is removed."""
    time, value = checked(time, value)
    if not (np.isfinite(fundamental) and fundamental > 0):
        raise WaveformError("fundamental must be a positive frequency")
    periods = int(np.floor((time[-1] - time[0]) * fundamental * (1 + 1e-9)))
    if periods < 2:
        raise WaveformError("record holds fewer than two whole periods")
    if time.size < 4 * harmonics * periods:
        raise WaveformError("record too sparse for the harmonics asked")

    # Uniform grid over whole periods, ending at the last sample
    count = periods * points
    grid = time[-1] - periods / fundamental + np.arange(count) * (1 / (fundamental * points))
    sampled = np.interp(grid, time, value)
    index = np.arange(count)
    sampled = sampled - np.polyval(np.polyfit(index, sampled, 1), index)

    # An exactly flat record is a node held by a source, not a quiet loop
    if np.ptp(sampled) <= 1e-12 * (1 + np.max(np.abs(value))):
        raise WaveformError("record is flat, no ripple to measure")
    window = 0.5 - 0.5 * np.cos(2 * np.pi * index / count)

    amplitudes = []
    for n in range(1, harmonics + 1):
        turn = np.exp(-2j * np.pi * n * periods * index / count)
        amplitudes.append(2 * abs(np.sum(window * sampled * turn)) / np.sum(window))
    return np.asarray(amplitudes)


def spur_dbc(time, vctrl, reference_hz, gain_hz_per_v, harmonics=3):
    """Largest reference spur, dBc, from the settled control ripple by narrow-band FM.

    Harmonic n of the ripple, of peak amplitude A_n, puts a sideband of
    gain A_n / (2 n reference) at n x reference; the worst of harmonics 1 to 3 is returned.
    """
    if not (np.isfinite(gain_hz_per_v) and gain_hz_per_v > 0):
        raise WaveformError("oscillator gain must be positive")
    amplitudes = ripple_amplitudes(time, vctrl, reference_hz, harmonics)
    orders = np.arange(1, harmonics + 1)
    with np.errstate(divide="ignore"):
        levels = 20 * np.log10(gain_hz_per_v * amplitudes / (2 * orders * reference_hz))
    return float(np.max(levels))


def integrated_jitter(frequency, phase_psd, low=10e3, high=50e6, carrier=3.2e9, per_decade=400):
    """Rms jitter (s) from a one-sided phase PSD (rad^2/Hz), low to high.

    The PSD is interpolated log-log onto a log grid and integrated by trapezoid.
    """
    frequency, phase_psd = checked(frequency, phase_psd)
    if frequency[0] <= 0:
        raise WaveformError("frequencies must be positive")
    if np.any(phase_psd <= 0):
        raise WaveformError("phase PSD must be positive")
    if not (0 < low < high and carrier > 0):
        raise WaveformError("band must have 0 < low < high and a positive carrier")
    if frequency[0] > low * (1 + 1e-9) or frequency[-1] < high * (1 - 1e-9):
        raise WaveformError(f"PSD spans {frequency[0]:.3g} to {frequency[-1]:.3g} Hz, "
                            f"not {low:.3g} to {high:.3g} Hz")
    points = int(np.ceil(np.log10(high / low) * per_decade)) + 1
    grid = np.geomspace(low, high, points)
    density = np.exp(np.interp(np.log(grid), np.log(frequency), np.log(phase_psd)))
    variance = np.sum(0.5 * (density[1:] + density[:-1]) * np.diff(grid))
    return float(np.sqrt(variance) / (2 * np.pi * carrier))


def phase_spur(phase, rate_hz, lowest_hz=10e3):
    """Largest line of a phase sequence (rad, sampled at rate_hz): (dBc, Hz).

    The straight-line trend is removed and a flat-top window read bin by bin, so a tone
    of peak phase deviation b reads 20 log10(b / 2), each sideband's level, wherever it
    falls between bins. Bins below lowest_hz, or within eight bins of zero, are left out.
    Every bin counts, so the figure bounds any spur from above by the noise in a bin.
    """
    if phase is None:
        raise WaveformError("phase sequence missing")
    phase = np.asarray(phase, dtype=float)
    if phase.ndim != 1 or phase.size < 1024:
        raise WaveformError("a phase sequence needs at least 1024 samples")
    if not np.all(np.isfinite(phase)):
        raise WaveformError("phase sequence holds a non-finite value")
    if not (np.isfinite(rate_hz) and rate_hz > 0):
        raise WaveformError("sample rate must be positive")
    index = np.arange(phase.size)
    residue = phase - np.polyval(np.polyfit(index, phase, 1), index)
    from scipy.signal import windows          # imported here, as in model.bandwidth_margin
    window = windows.flattop(phase.size, sym=False)
    amplitude = 2 * np.abs(np.fft.rfft(residue * window)) / np.sum(window)
    frequency = np.fft.rfftfreq(phase.size, 1 / rate_hz)
    keep = (frequency >= lowest_hz) & (np.arange(frequency.size) >= 8)
    if not np.any(keep):
        raise WaveformError("no bin above the lowest frequency")
    largest = np.argmax(np.where(keep, amplitude, -1.0))
    with np.errstate(divide="ignore"):
        level = 20 * np.log10(amplitude[largest] / 2)
    return float(level), float(frequency[largest])


def swings(time, value, level, hysteresis):
    """Crossings of level by a noisy wave, counted once per swing: each is the first
    crossing after the wave was last beyond level -+ hysteresis on the side it leaves."""
    side = np.where(value < level - hysteresis, -1, np.where(value > level + hysteresis, 1, 0))
    beyond = np.nonzero(side)[0]
    found = {"rise": [], "fall": []}
    for before, after in zip(beyond[:-1], beyond[1:]):
        if side[before] == side[after]:
            continue
        direction = "rise" if side[after] > 0 else "fall"
        span = slice(max(before - 1, 0), min(after + 2, value.size))
        found[direction].append(crossings(time[span], value[span], level, direction)[0])
    return np.asarray(found["rise"]), np.asarray(found["fall"])


def spread(time, frequency, nominal_hz, smoothing=64):
    """Depth (ppm below nominal_hz) and rate (Hz) of a triangular down-spread, from a
    sampled output frequency.

    Rises of the smoothed record through its mean, once per swing, give the period. A
    straight line is fitted to the raw record over 80% of each ramp about every crossing,
    and the bottom is where each falling line meets the next rising one, so a spread
    upward reads near zero.
    """
    time, frequency = checked(time, frequency)
    if not (np.isfinite(nominal_hz) and nominal_hz > 0):
        raise WaveformError("nominal frequency must be positive")
    smoothing = int(smoothing)
    if not 1 <= smoothing <= time.size // 8:
        raise WaveformError("smoothing must span 1 to an eighth of the record")
    smoothed = np.convolve(frequency, np.ones(smoothing) / smoothing, mode="valid")
    middle = time[(smoothing - 1) // 2:(smoothing - 1) // 2 + smoothed.size]
    level = float(np.mean(smoothed))
    rises, falls = swings(middle, smoothed, level, 0.25 * np.ptp(smoothed))
    if rises.size < 2:
        raise WaveformError("the record holds fewer than two rises, so no whole period")
    period = float(np.median(np.diff(rises)))

    lines = []
    reach = 0.4 * period / 2
    for crossing in np.sort(np.concatenate([rises, falls])):
        if crossing - reach < time[0] or crossing + reach > time[-1]:
            continue
        inside = (time >= crossing - reach) & (time <= crossing + reach)
        if np.count_nonzero(inside) < 8:
            raise WaveformError("too few samples on a ramp")
        slope, offset = np.polyfit(time[inside] - crossing, frequency[inside], 1)
        lines.append((crossing, slope, offset))

    # Troughs where a falling line meets the next rising one
    bottoms = []
    for (first, fall, at_first), (second, rise, at_second) in zip(lines[:-1], lines[1:]):
        if fall < 0 < rise:
            meet = (at_second - at_first + fall * first - rise * second) / (fall - rise)
            bottoms.append(at_first + fall * (meet - first))
    if not bottoms:
        raise WaveformError("no whole trough inside the record")
    bottom = float(np.mean(bottoms))
    return (nominal_hz - bottom) / nominal_hz * 1e6, 1 / period


# ---------------------------------------------------------------- files

def read_columns(path, columns):
    """A wrdata file as (time, value) pairs, one for each vector."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise WaveformError(f"cannot read {path}: {error}") from error
    if table.shape[1] != 2 * columns:
        raise WaveformError(f"{path} has {table.shape[1]} columns, {2 * columns} expected")
    return [checked(table[:, 2 * k], table[:, 2 * k + 1]) for k in range(columns)]
