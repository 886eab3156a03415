# ============================================================================
# test_fractional.py  Known answers for the fractional loop
# ============================================================================

import dataclasses
import math

import numpy as np
import pytest

from artoq import fractional, model, modulator


@pytest.fixture(scope="module")
def nominal():
    return model.nominal("tt")


# ---------------------------------------------------------------- word and search

def test_words_of_the_channels():
    assert fractional.word(3.2e9) == 16 << 24
    assert fractional.word(3.15e9) == 15 * (1 << 24) + 3 * (1 << 22)
    assert fractional.word(3.25e9) == 16 * (1 << 24) + (1 << 22)


def test_search_targets_of_integer_and_fractional_channels():
    assert fractional.search_targets(16 << 24) == (512, 1024)
    assert fractional.search_targets(fractional.word(3.15e9)) == (504, 1008)
    assert fractional.search_targets(fractional.word(3.25e9)) == (520, 1040)


def test_search_targets_at_the_spread_centre():
    # 16 less half of 5001 ppm: 15.95999, so 510.72 and 1021.44
    assert fractional.search_targets(16 << 24, spread=True) == (511, 1021)


def test_spread_depth_is_5001_ppm():
    value = 16 << 24
    assert fractional.spread_depth(value) / value == pytest.approx(1311 / 2 ** 18, rel=1e-6)


def test_window_step_falls_when_vctrl_is_high(nominal):
    assert fractional.window_step(nominal, nominal.vmid + 0.31) == -1
    assert fractional.window_step(nominal, nominal.vmid - 0.31) == 1
    assert fractional.window_step(nominal, nominal.vmid + 0.29) == 0
    assert fractional.window_step(nominal, nominal.vmid - 0.29) == 0


def test_lock_point_steps_toward_the_window(nominal):
    # Band 3 locks 3.2 GHz at 0.97 V; 3.2 GHz less 60 MHz is 0.32 V below it, outside
    # the window, and one band up puts it back
    value = fractional.word(3.2e9 - 60e6)
    band, _ = model.search_band(nominal, fractional.search_targets(value))
    voltage = fractional.held_voltage(nominal, band, 3.2e9 - 60e6)
    stepped, moved = fractional.lock_point(nominal, value)
    assert moved == (abs(voltage - nominal.vmid) > 0.3)
    if moved:
        assert stepped == band + (1 if voltage < nominal.vmid else -1)


# ---------------------------------------------------------------- linear loop

def test_third_pole_impedance_integrates_at_low_frequency(nominal):
    impedance = fractional.impedance(nominal, 1e3)
    assert abs(impedance) == pytest.approx(1 / (2 * math.pi * 1e3 * (nominal.c1 + nominal.c2)), rel=1e-3)


def test_fractional_loop_matches_integer_without_the_third_pole(nominal):
    # Half the pump against half of N gives integer mode's gain; with R3 negligible and
    # no divider delay, only the PFD's delay differs: 5 ns less 2.5 ns of phase
    flat = dataclasses.replace(nominal, r3=1e-3, prescaler_delay=0.0, divider_delay=0.0)
    integer = model.bandwidth_margin(flat, 190e6)
    found = fractional.bandwidth_margin(flat, 190e6, 16.0)
    assert found[0] == pytest.approx(integer[0], rel=1e-4)
    assert found[1] - integer[1] == pytest.approx(360 * found[0] * 2.5e-9, abs=0.01)


def test_third_pole_costs_margin(nominal):
    low = dataclasses.replace(nominal, r3=1 / (2 * math.pi * 10e6 * nominal.c3))
    high = dataclasses.replace(nominal, r3=1 / (2 * math.pi * 80e6 * nominal.c3))
    assert fractional.bandwidth_margin(low, 190e6, 16.0)[1] < fractional.bandwidth_margin(high, 190e6, 16.0)[1] - 2


def test_divider_delay_costs_its_phase(nominal):
    base = dataclasses.replace(nominal, prescaler_delay=0.0, divider_delay=0.0)
    late = dataclasses.replace(nominal, prescaler_delay=0.0, divider_delay=1e-9)
    unity, margin = fractional.bandwidth_margin(base, 190e6, 16.0)
    assert fractional.bandwidth_margin(late, 190e6, 16.0)[1] == pytest.approx(margin - 360 * unity * 1e-9, abs=1e-6)


# ---------------------------------------------------------------- quantization noise

def test_quantization_density_known_answer():
    # At a sixth of the PFD rate 2 sin(pi/6) = 1, so with H = 1 the one-sided density is
    # 2 (2 pi)^2 / (12 x 200 MHz) = 3.2899e-8 rad^2/Hz; the two-sided one would be half
    found = fractional.quantization_density(200e6 / 6, 1.0)
    assert found == pytest.approx(2 * (2 * math.pi) ** 2 / (12 * 200e6), rel=1e-12)
    assert found == pytest.approx(3.2899e-8, rel=1e-4)


def test_quantization_density_scales_with_the_step():
    assert fractional.quantization_density(1e6, 0.5, step=2.0) == pytest.approx(
        4 * fractional.quantization_density(1e6, 0.5), rel=1e-12)


def test_mash_sequence_has_the_formula_density():
    # The classic MASH's own phase, integrated one-sided over 1 to 20 MHz, against the
    # formula with H = 1; a two-sided density would read 0.707 of it
    value = fractional.word(3.2e9 + 37.3e6)
    part, correction = modulator.classic(value, fractional.RUNNING, 1 << 17)
    frequency, density = fractional.sequence_density(part + correction, fractional.ratio(value))
    band = (frequency > 1e6) & (frequency < 20e6)
    found = np.sqrt(np.trapezoid(density[band], frequency[band]))
    expected = np.sqrt(np.trapezoid(fractional.quantization_density(frequency[band], 1.0), frequency[band]))
    assert found == pytest.approx(expected, rel=0.05)


def test_sequence_density_needs_two_segments():
    with pytest.raises(ValueError):
        fractional.sequence_density(np.full(100, 16), 16.0)


# ---------------------------------------------------------------- device noise

def test_device_noise_of_a_pump_current_in_band(nominal):
    # Far inside the loop a current at the pump's node reads as 2 pi i N / Icp at the
    # oscillator, with Icp at the fractional scale
    sources = {"pump": ("current", None, 1e-22)}
    found = fractional.device_noise(nominal, 190e6, np.array([1e3]), 16.0, sources)["pump"][0]
    icp = model.detector_current(nominal, None, nominal.fractional_scale)
    assert found == pytest.approx(1e-22 * (2 * math.pi * 16.0 / icp) ** 2, rel=0.01)


def test_unknown_device_noise_kind_fails(nominal):
    with pytest.raises(ValueError):
        fractional.device_noise(nominal, 190e6, np.array([1e6]), 16.0, {"x": ("flicker", None, 1.0)})


# ---------------------------------------------------------------- edge runs

def test_edge_run_of_a_periodic_sequence_holds_the_word(nominal):
    # 16, 16, 16, 17 repeated is N = 16.25 exactly
    value = fractional.word(3.25e9)
    band, _ = fractional.lock_point(nominal, value)
    moduli = np.tile([16, 16, 16, 17], 2000)
    run = fractional.edge_run(nominal, band, moduli, 16.25, 4096, settle=2048)
    assert abs(fractional.frequency_error_ppm(run, value)) < 0.01
    # A word 2^10 higher asks 2^10 / (16.25 x 2^24) more, 3.756 ppm
    assert fractional.frequency_error_ppm(run, value + (1 << 10)) == pytest.approx(-3.756, rel=0.01)


def test_edge_run_keeps_the_reference_leading(nominal):
    # 9 uA against 50 uA leads by 0.9 ns, more than the modulator's excursion
    parameters = dataclasses.replace(nominal, offset_current=9e-6)
    value = fractional.word(3.15e9)
    band, _ = fractional.lock_point(parameters, value)
    moduli = modulator.stream(value, fractional.RUNNING, 2048 + 4096 + 16)
    run = fractional.edge_run(parameters, band, np.concatenate([[15], moduli]), 15.75, 4096)
    assert np.all(run.errors > 0)
    assert np.mean(run.errors) == pytest.approx(0.9e-9, rel=0.05)


def test_edge_run_fails_when_its_sequence_runs_out(nominal):
    with pytest.raises(ValueError):
        fractional.edge_run(nominal, 3, np.full(100, 16), 16.0, 200, settle=0)


def test_edge_run_traces_the_control_in_time_order(nominal):
    band, _ = fractional.lock_point(nominal, 16 << 24)
    run = fractional.edge_run(nominal, band, np.full(600, 16), 16.0, 64, settle=512, duty=0.45, traced=64)
    assert np.all(np.diff(run.trace[:, 0]) > 0)
    assert run.trace[0, 0] <= run.times[0] and run.trace[-1, 0] == pytest.approx(run.times[-1])
