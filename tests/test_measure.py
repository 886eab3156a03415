# ============================================================================
# test_measure.py  Known answers for the edge measurements
# ============================================================================

import numpy as np
import pytest

from artoq import measure
from artoq.quadrature_post import figures

FREQUENCY = 3.2e9
PERIOD = 1 / FREQUENCY
VDD = 1.8


def clock(delay_deg=0.0, duty=0.5, cycles=20, frequency=FREQUENCY, points=400):
    """A rail-to-rail clock with finite edges, delayed by a phase in degrees."""
    time = np.linspace(0, cycles / frequency, cycles * points + 1)
    phase = np.mod(time * frequency - delay_deg / 360.0, 1.0)
    edge = 0.03
    rise = np.clip(phase / edge, 0, 1)
    fall = np.clip((phase - duty) / edge, 0, 1)
    return time, VDD * (rise - fall)


def rising(wave):
    return measure.edges(*wave, VDD / 2)


# ---------------------------------------------------------------- phase error

def test_quadrature_lag_reads_zero_error():
    error = measure.phase_error_deg(rising(clock(0)), rising(clock(90)), 90)
    assert error == pytest.approx(0, abs=0.05)


def test_known_error_has_its_sign():
    late = measure.phase_error_deg(rising(clock(0)), rising(clock(97)), 90)
    early = measure.phase_error_deg(rising(clock(0)), rising(clock(83)), 90)
    assert late == pytest.approx(7, abs=0.05)
    assert early == pytest.approx(-7, abs=0.05)


def test_swapped_i_and_q_is_caught():
    error = measure.phase_error_deg(rising(clock(90)), rising(clock(0)), 90)
    assert abs(error) == pytest.approx(180, abs=0.05)


def test_inverted_output_is_caught():
    error = measure.phase_error_deg(rising(clock(0)), rising(clock(180)), 90)
    assert error == pytest.approx(90, abs=0.05)


def test_factor_of_two_in_phase():
    error = measure.phase_error_deg(rising(clock(0)), rising(clock(45)), 90)
    assert error == pytest.approx(-45, abs=0.05)


def test_factor_of_two_in_frequency_fails():
    doubled = clock(0, cycles=40, frequency=2 * FREQUENCY)
    with pytest.raises(measure.WaveformError):
        measure.phase_error_deg(rising(clock(0)), rising(doubled), 90)


def test_lag_near_a_whole_cycle_does_not_cancel():
    error = measure.phase_error_deg(rising(clock(0)), rising(clock(359.5)), 0)
    assert error == pytest.approx(-0.5, abs=0.05)


# ---------------------------------------------------------------- reference and feedback

def test_edge_offsets_keep_sign_and_size():
    reference = np.arange(10) * 10e-9
    assert np.allclose(measure.edge_offsets(reference, reference + 12e-12), 12e-12)
    assert np.allclose(measure.edge_offsets(reference, reference - 12e-12), -12e-12)


def test_edge_offsets_fail_without_edges():
    with pytest.raises(measure.WaveformError):
        measure.edge_offsets(np.arange(10) * 10e-9, np.array([]))


# ---------------------------------------------------------------- duty cycle

@pytest.mark.parametrize("duty", [0.40, 0.50, 0.53])
def test_duty_reads_its_value(duty):
    time, value = clock(0, duty=duty)
    assert measure.duty_pct(time, value, VDD / 2) == pytest.approx(100 * duty, abs=0.1)


def test_duty_of_inverted_clock_is_complement():
    time, value = clock(0, duty=0.40)
    assert measure.duty_pct(time, VDD - value, VDD / 2) == pytest.approx(60, abs=0.1)


# ---------------------------------------------------------------- worst of several

@pytest.mark.parametrize("values", [[1.0, -3.0, 2.5], [-3.0, 2.5, 1.0], [2.5, 1.0, -3.0]])
def test_worst_phase_in_any_order(values):
    assert measure.worst(values) == -3.0


@pytest.mark.parametrize("values", [[49.0, 52.5], [52.5, 49.0]])
def test_worst_duty_in_either_order(values):
    assert measure.worst(values, target=50.0) == 52.5


@pytest.mark.parametrize("values", [[47.0, 53.0], [53.0, 47.0]])
def test_worst_tie_does_not_depend_on_order(values):
    assert measure.worst(values, target=50.0) == 53.0


def test_worst_of_nothing_fails():
    with pytest.raises(measure.WaveformError):
        measure.worst([])


# ---------------------------------------------------------------- quadrature figures

def quadrature(delays, duty=0.5):
    return [clock(delay, duty=duty) for delay in delays]


def test_quadrature_figures_of_ideal_outputs():
    errors, duties = figures(quadrature([0, 90, 180, 270]), VDD)
    assert np.allclose(errors, 0, atol=0.05)
    assert np.allclose(duties, 50, atol=0.1)


def test_quadrature_figures_catch_swapped_i_and_q():
    errors, _ = figures(quadrature([90, 0, 180, 270]), VDD)
    assert max(abs(error) for error in errors) > 80


def test_quadrature_figures_report_each_pair():
    errors, _ = figures(quadrature([0, 92, 180, 270]), VDD)
    assert errors == pytest.approx([2, -2, 0, 0], abs=0.05)


def test_quadrature_figures_report_each_duty():
    waves = quadrature([0, 90, 180, 270])
    waves[2] = clock(180, duty=0.46)
    _, duties = figures(waves, VDD)
    assert duties == pytest.approx([50, 50, 46, 50], abs=0.1)


# ---------------------------------------------------------------- missing or garbled input

@pytest.mark.parametrize("time, value", [
    (None, None),
    ([], []),
    ([0, 1, 2], [0, 1]),
    ([0, 1, 1, 2], [0, 1, 0, 1]),
    ([0, 1, 2, 3], [0, np.nan, 0, 1]),
])
def test_garbled_waveform_fails(time, value):
    with pytest.raises(measure.WaveformError):
        measure.edges(time, value, 0.9)


def test_flat_waveform_fails():
    time = np.linspace(0, 1e-9, 100)
    with pytest.raises(measure.WaveformError):
        measure.duty_pct(time, np.zeros_like(time), 0.9)


def test_garbled_file_fails():
    with pytest.raises(measure.WaveformError):
        measure.read_columns("tests/cases/garbled_outputs.txt", 4)


def test_short_file_fails():
    with pytest.raises(measure.WaveformError):
        measure.read_columns("tests/cases/three_vectors.txt", 4)


def test_missing_file_fails(tmp_path):
    with pytest.raises(measure.WaveformError):
        measure.read_columns(tmp_path / "absent.txt", 4)


# ---------------------------------------------------------------- reference spur

REFERENCE = 100e6
GAIN = 190e6


def ripple(amplitudes, periods=20, points=300, offset=0.97, drift=0.0):
    """Control voltage with a peak ripple at each harmonic of the reference, as listed."""
    time = np.linspace(0, periods / REFERENCE, periods * points + 1)
    value = offset + drift * time
    for n, amplitude in enumerate(amplitudes, start=1):
        value = value + amplitude * np.sin(2 * np.pi * n * REFERENCE * time + 0.3 * n)
    return time, value


def sideband(amplitude, n=1):
    return 20 * np.log10(GAIN * amplitude / (2 * n * REFERENCE))


def test_spur_of_a_known_ripple():
    level = measure.spur_dbc(*ripple([1e-3]), REFERENCE, GAIN)
    assert level == pytest.approx(-60.45, abs=0.02)
    assert level == pytest.approx(sideband(1e-3), abs=0.02)


def test_spur_ignores_sign_and_drift():
    time, value = ripple([1e-3], drift=2e3)
    assert measure.spur_dbc(time, 2 * 0.97 - value, REFERENCE, GAIN) == pytest.approx(sideband(1e-3), abs=0.05)


def test_spur_of_a_harmonic_is_divided_by_its_order():
    level = measure.spur_dbc(*ripple([0, 1e-3]), REFERENCE, GAIN)
    assert level == pytest.approx(sideband(1e-3, 2), abs=0.02)


@pytest.mark.parametrize("amplitudes, order", [([1e-3, 0, 0.2e-3], 1), ([0.2e-3, 0, 2e-3], 3)])
def test_spur_takes_the_worst_harmonic_in_either_order(amplitudes, order):
    level = measure.spur_dbc(*ripple(amplitudes), REFERENCE, GAIN)
    assert level == pytest.approx(sideband(amplitudes[order - 1], order), abs=0.02)


@pytest.mark.parametrize("time, value", [
    (None, None),
    ([0, 1e-9, 2e-9], [0.9, 0.9]),
    (np.linspace(0, 15e-9, 200), np.sin(np.linspace(0, 15e-9, 200) * 1e9)),
    (np.linspace(0, 50e-9, 200), np.full(200, 0.9)),
    (np.linspace(0, 50e-9, 200), np.where(np.arange(200) == 7, np.nan, 0.9)),
])
def test_spur_of_a_garbled_ripple_fails(time, value):
    with pytest.raises(measure.WaveformError):
        measure.spur_dbc(time, value, REFERENCE, GAIN)


def test_spur_without_a_gain_fails():
    with pytest.raises(measure.WaveformError):
        measure.spur_dbc(*ripple([1e-3]), REFERENCE, 0.0)


# ---------------------------------------------------------------- integrated jitter

def test_jitter_of_a_flat_phase_psd():
    frequency = np.geomspace(1e3, 1e9, 61)
    jitter = measure.integrated_jitter(frequency, np.full(61, 1e-14))
    expected = np.sqrt(1e-14 * (50e6 - 10e3)) / (2 * np.pi * 3.2e9)
    assert jitter == pytest.approx(expected, rel=1e-4)
    assert jitter == pytest.approx(35.17e-15, rel=1e-3)


def test_jitter_of_a_falling_phase_psd():
    frequency = np.geomspace(1e3, 1e9, 25)
    jitter = measure.integrated_jitter(frequency, 1e-2 / frequency ** 2)
    expected = np.sqrt(1e-2 * (1 / 10e3 - 1 / 50e6)) / (2 * np.pi * 3.2e9)
    assert jitter == pytest.approx(expected, rel=1e-3)


def test_jitter_counts_only_its_band():
    frequency = np.geomspace(1e3, 1e9, 601)
    bump = np.where((frequency > 60e6) & (frequency < 200e6), 1e-9, 1e-14)
    flat = measure.integrated_jitter(frequency, np.full(601, 1e-14))
    assert measure.integrated_jitter(frequency, bump) == pytest.approx(flat, rel=1e-6)


@pytest.mark.parametrize("frequency, psd", [
    (np.geomspace(20e3, 1e9, 30), np.full(30, 1e-14)),
    (np.geomspace(1e3, 10e6, 30), np.full(30, 1e-14)),
    (np.geomspace(1e3, 1e9, 30), np.where(np.arange(30) == 9, -1e-14, 1e-14)),
    (np.geomspace(1e3, 1e9, 30)[::-1], np.full(30, 1e-14)),
    (None, None),
])
def test_jitter_of_a_garbled_psd_fails(frequency, psd):
    with pytest.raises(measure.WaveformError):
        measure.integrated_jitter(frequency, psd)


# ---------------------------------------------------------------- phase spur

RATE = 200e6


def tone(peak, frequency, count=1 << 16, rate=RATE):
    index = np.arange(count)
    return peak * np.sin(2 * np.pi * frequency * index / rate + 0.3)


def test_phase_spur_of_a_known_tone():
    # A peak deviation of 0.01 rad puts each sideband at 20 log10(0.005), -46.02 dBc
    level, frequency = measure.phase_spur(tone(0.01, 1.2345e6), RATE)
    assert level == pytest.approx(-46.02, abs=0.05)
    assert frequency == pytest.approx(1.2345e6, abs=RATE / (1 << 16))


def test_phase_spur_catches_a_doubled_tone():
    level, _ = measure.phase_spur(tone(0.02, 1.2345e6), RATE)
    assert level == pytest.approx(-40.0, abs=0.05)


def test_phase_spur_ignores_the_trend_and_the_sign():
    index = np.arange(1 << 16)
    drift = 3.0 + 1e-3 * index
    level, _ = measure.phase_spur(drift - tone(0.01, 5e6), RATE)
    assert level == pytest.approx(-46.02, abs=0.05)


@pytest.mark.parametrize("first, second", [(0.01, 0.003), (0.003, 0.01)])
def test_phase_spur_picks_the_larger_in_either_order(first, second):
    level, frequency = measure.phase_spur(tone(first, 2e6) + tone(second, 7e6), RATE)
    assert level == pytest.approx(-46.02, abs=0.1)
    assert frequency == pytest.approx(2e6 if first > second else 7e6, abs=2 * RATE / (1 << 16))


def test_phase_spur_leaves_out_the_lowest_bins():
    level, frequency = measure.phase_spur(tone(0.1, 5e3) + tone(0.001, 3e6), RATE)
    assert frequency == pytest.approx(3e6, abs=RATE / (1 << 16))


@pytest.mark.parametrize("phase", [None, np.zeros(100), np.full(4096, np.nan), np.zeros((2, 4096))])
def test_phase_spur_of_a_garbled_sequence_fails(phase):
    with pytest.raises(measure.WaveformError):
        measure.phase_spur(phase, RATE)


def test_phase_spur_needs_a_rate():
    with pytest.raises(measure.WaveformError):
        measure.phase_spur(tone(0.01, 1e6), 0.0)


# ---------------------------------------------------------------- spread

NOMINAL = 3.2e9


def triangle(depth_ppm=5000.0, rate=31.5e3, periods=3.2, noise_ppm=200.0, direction=-1, step=5e-9, start=0.3):
    """A triangular spread below (direction -1) or above the nominal frequency, with
    white noise on each sample."""
    time = np.arange(0, periods / rate, step)
    position = np.mod(time * rate + start, 1.0)
    shape = 1 - 2 * np.abs(position - 0.5) * 2 + 1       # 0 at the ends, 2 at the middle
    frequency = NOMINAL * (1 + direction * depth_ppm * 1e-6 * shape / 2)
    noise = np.random.default_rng(7).normal(0.0, noise_ppm * 1e-6 * NOMINAL, time.size)
    return time, frequency + noise


def test_spread_of_a_known_triangle():
    depth, rate = measure.spread(*triangle(), NOMINAL)
    assert depth == pytest.approx(5000, abs=25)
    assert rate == pytest.approx(31.5e3, rel=0.003)


def test_spread_catches_a_doubled_depth_and_rate():
    depth, rate = measure.spread(*triangle(depth_ppm=10000, rate=63e3, periods=6.4), NOMINAL)
    assert depth == pytest.approx(10000, abs=50)
    assert rate == pytest.approx(63e3, rel=0.003)


def test_spread_upward_reads_near_zero():
    depth, _ = measure.spread(*triangle(direction=1), NOMINAL)
    assert abs(depth) < 50


def test_spread_of_a_short_record_fails():
    with pytest.raises(measure.WaveformError):
        measure.spread(*triangle(periods=1.1), NOMINAL)


@pytest.mark.parametrize("garble", ["missing", "nan", "shape", "nominal"])
def test_spread_of_a_garbled_record_fails(garble):
    time, frequency = triangle()
    nominal = NOMINAL
    if garble == "missing":
        frequency = None
    elif garble == "nan":
        frequency[100] = np.nan
    elif garble == "shape":
        frequency = frequency[:-1]
    else:
        nominal = -1.0
    with pytest.raises(measure.WaveformError):
        measure.spread(time, frequency, nominal)
