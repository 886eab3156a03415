# ============================================================================
# test_modelbench.py  Known answers for the model bench's measurements
# ============================================================================

import dataclasses
import math
import pathlib
import re

import numpy as np
import pytest

from artoq import measure, model, modelbench, plots

ROOT = pathlib.Path(__file__).resolve().parent.parent

VDD = 1.8
PERIOD = 1 / 3.2e9


# ---------------------------------------------------------------- filter and tuning fits

def filter_admittance(resistor, c1, c2, frequency):
    s = 2j * np.pi * frequency
    return s * c2 + s * c1 / (1 + s * resistor * c1)


def test_filter_fit_recovers_its_values():
    frequency = np.geomspace(1e3, 1e9, 121)
    found = modelbench.fit_filter(frequency, filter_admittance(22.3e3, 16e-12, 0.25e-12, frequency))
    assert found == pytest.approx((22.3e3, 16e-12, 0.25e-12), rel=1e-4)


def test_filter_fit_sees_a_doubled_resistor():
    frequency = np.geomspace(1e3, 1e9, 121)
    found = modelbench.fit_filter(frequency, filter_admittance(44.6e3, 16e-12, 0.25e-12, frequency))
    assert found[0] == pytest.approx(44.6e3, rel=1e-4)


def test_filter_fit_fails_on_a_garbled_admittance():
    frequency = np.geomspace(1e3, 1e9, 121)
    admittance = filter_admittance(22.3e3, 16e-12, 0.25e-12, frequency)
    admittance[::7] *= -1
    with pytest.raises(modelbench.BenchError):
        modelbench.fit_filter(frequency, admittance)


def test_pair_fit_keeps_zero_below_pole_apart():
    frequency = np.geomspace(1e5, 1e9, 81)
    s = 2j * np.pi * frequency
    zero, pole, miss = modelbench.fit_pair(frequency, (1 + s * 4e-9) / (1 + s * 9e-9))
    assert (zero, pole) == pytest.approx((4e-9, 9e-9), rel=1e-4)
    assert miss < 1e-6


# ---------------------------------------------------------------- gain shares

def test_shares_follow_each_slice_fall():
    # Base 3.2 GHz; raising slices 0, 1 and 2 by 20 mV drops 1, 2 and 1 MHz
    base = 3.2e9
    frequency = np.array([base, base - 1e6, base - 2e6, base - 1e6] * 3)
    found, gains = modelbench.shares({"frequency": frequency}, 0)
    assert found[0] == pytest.approx([0.25, 0.5, 0.25])
    assert gains[0] == pytest.approx(4e6 / modelbench.SHIFT)


def test_shares_fail_when_the_gain_has_the_wrong_sign():
    base = 3.2e9
    frequency = np.array([base, base + 1e6, base + 2e6, base + 1e6] * 3)
    with pytest.raises(modelbench.BenchError):
        modelbench.shares({"frequency": frequency}, 0)


# ---------------------------------------------------------------- PFD pulses

def lock_record(overlap, current, cycles=4):
    time = np.arange(0, modelbench.FIRST_EDGE + cycles * modelbench.CYCLE, 1e-12)
    up = np.zeros_like(time)
    down = np.zeros_like(time)
    pump = np.zeros_like(time)
    for k in range(cycles):
        edge = modelbench.FIRST_EDGE + k * modelbench.CYCLE
        up[(time >= edge) & (time < edge + overlap)] = VDD
        down[(time >= edge + 10e-12) & (time < edge + overlap + 30e-12)] = VDD
        pump[(time >= edge) & (time < edge + 100e-12)] = current
    return {"time": time, "up": up, "down": down, "vctrl": np.full_like(time, 0.9), "current": pump}


@pytest.mark.parametrize("current", [10e-6, -10e-6])
def test_lock_cycles_overlap_and_charge_sign(current):
    overlaps, charges = modelbench.lock_cycles(lock_record(200e-12, current), VDD)
    assert overlaps == pytest.approx(np.full(overlaps.size, 190e-12), abs=2e-12)
    assert charges == pytest.approx(np.full(charges.size, current * 100e-12), rel=0.02)


def test_lock_cycles_fail_on_a_missing_pulse():
    record = lock_record(200e-12, 10e-6)
    record["down"][:] = 0
    with pytest.raises(measure.WaveformError):
        modelbench.lock_cycles(record, VDD)


# ---------------------------------------------------------------- impulse sensitivity

def kicked_tank(strength):
    """Tank whose phase steps by strength x cos(phase) x charge at each kick."""
    starts = modelbench.kicks(PERIOD)
    time = np.arange(0, starts[-1] + 10 * PERIOD, 0.5e-12)
    omega = 2 * np.pi / PERIOD
    phase = omega * time
    expected = []
    for start in starts:
        centre = start + modelbench.KICK_WIDTH / 2
        at = np.mod(np.interp(centre, time, phase), 2 * np.pi)
        step = strength * np.cos(at) * modelbench.KICK_CHARGE
        expected.append((at, step / modelbench.KICK_CHARGE))
        phase = phase + step * (time >= centre)
    high = 0.45 * np.sin(phase)
    return time, high, -high, starts, np.asarray(expected)


@pytest.mark.parametrize("strength", [2e12, -2e12])
def test_sensitivity_recovers_the_kicks_with_their_sign(strength):
    time, high, low, starts, expected = kicked_tank(strength)
    found = modelbench.sensitivity(time, high, low, starts)
    assert found["period"] == pytest.approx(PERIOD, rel=1e-4)
    assert np.allclose(np.cos(found["phase"]), np.cos(expected[:, 0]), atol=0.01)
    assert np.allclose(found["sensitivity"], expected[:, 1], rtol=0.02, atol=0.02 * abs(strength))
    assert found["high"][0] == pytest.approx(0.0, abs=0.01)
    assert found["high"][3] == pytest.approx(0.45, rel=0.01)


def test_sensitivity_fails_without_oscillation():
    time = np.arange(0, 80e-9, 1e-12)
    flat = np.zeros_like(time)
    with pytest.raises(measure.WaveformError):
        modelbench.sensitivity(time, flat, flat, modelbench.kicks(PERIOD))


def test_white_phase_noise_known_answer():
    phase = np.linspace(0, 2 * np.pi, 20, endpoint=False)
    sensitivity = np.full(20, 1e12)
    noise_phase = np.linspace(0, 2 * np.pi, 12, endpoint=False)
    density = np.full(12, 4e-23)
    found = modelbench.white_phase_noise(phase, sensitivity, noise_phase, density)
    assert found == pytest.approx(1e24 * 4e-23 / (2 * np.pi) ** 2)


def test_white_phase_noise_weights_the_noisy_phase():
    # Sensitive only where the noise is: the product, not the two means
    phase = np.linspace(0, 2 * np.pi, 20, endpoint=False)
    sensitivity = np.where(phase < np.pi, 2e12, 0.0)
    noise_phase = np.linspace(0, 2 * np.pi, 12, endpoint=False)
    density = np.where(noise_phase < np.pi, 4e-23, 1e-30)
    found = modelbench.white_phase_noise(phase, sensitivity, noise_phase, density)
    assert found == pytest.approx(0.5 * 4e24 * 4e-23 / (2 * np.pi) ** 2, rel=0.15)


# ---------------------------------------------------------------- control window

def table_parameters(rows):
    parameters = model.nominal("tt")
    controls = np.asarray(modelbench.CONTROLS)
    return parameters.__class__(**{**parameters.__dict__, "controls": controls,
                                   "bands": np.asarray(rows, dtype=float)})


def test_held_voltage_interpolates_inside_the_window():
    controls = np.asarray(modelbench.CONTROLS)
    rows = [3.2e9 + 150e6 * (controls - 0.9) + 75e6 * (3 - k) for k in range(8)]
    assert modelbench.held_voltage(table_parameters(rows), 3) == pytest.approx(0.9, abs=1e-9)
    assert modelbench.held_voltage(table_parameters(rows), 4) == pytest.approx(1.4, abs=1e-9)


@pytest.mark.parametrize("offset, pinned", [(+300e6, 0.4), (-300e6, 1.4)])
def test_held_voltage_pins_a_band_that_misses(offset, pinned):
    controls = np.asarray(modelbench.CONTROLS)
    rows = [3.2e9 + offset + 150e6 * (controls - 0.9) for _ in range(8)]
    assert modelbench.held_voltage(table_parameters(rows), 2) == pinned


# ---------------------------------------------------------------- reading runs

def test_printed_rows_and_a_garbled_line():
    log = "point 3 7 0.5 -1 3.13 0.44\nother\npoint 3 7 0.9 -1 3.19 0.45\n"
    rows = modelbench.printed(log, "point", 6)
    assert rows.shape == (2, 6) and rows[1, 4] == 3.19
    with pytest.raises(modelbench.BenchError):
        modelbench.printed("point 3 7 0.5 x 3.13 0.44\n", "point", 6)
    with pytest.raises(modelbench.BenchError):
        modelbench.printed("point 3 7 0.5\n", "point", 6)


def test_compose_keeps_negative_values_apart():
    assert modelbench.compose("trims", [-1, -1, 7]) == "compose trims values (-1) (-1) (7)"


# ---------------------------------------------------------------- trim

def test_calibrated_trim_takes_the_last_code_under_the_set_point():
    amplitude = 0.20 + 0.04 * np.arange(16)
    assert modelbench.calibrated_trim(amplitude) == 6
    assert modelbench.calibrated_trim(amplitude[::-1]) == 0


def test_calibrated_trim_fails_on_a_short_table():
    with pytest.raises(modelbench.BenchError):
        modelbench.calibrated_trim(np.linspace(0.2, 0.8, 15))


def test_match_pair_recovers_a_lag_and_a_lead():
    for zero, pole in ((4e-9, 9e-9), (30e-9, 25e-9)):
        s = 2j * np.pi * 2e6
        found = modelbench.match_pair(2e6, (1 + s * zero) / (1 + s * pole))
        assert found == pytest.approx((zero, pole), rel=1e-6)


def test_match_pair_refuses_a_response_no_pair_gives():
    # Gain above one with a lag: a pair with positive time constants can't
    assert modelbench.match_pair(2e6, 1.1 * np.exp(-0.1j)) is None


# ---------------------------------------------------------------- lighter fit

def test_lighter_fit_needs_both_band_and_trim(tmp_path):
    for band, trim in ((3, None), (None, 7), (8, 7), (3, 16)):
        with pytest.raises(modelbench.BenchError):
            modelbench.fit("tt", 1.8, 27, tmp_path / "header", tmp_path / "cells", tmp_path, band=band, trim=trim)


def test_lighter_fit_measures_one_band_and_the_blocks(tmp_path):
    corner = modelbench.Corner("tt", 1.8, 27, "header", "cells", tmp_path)
    tasks = modelbench.row_tasks(corner, 3, 7)
    assert list(tasks) == ["row", "overlap", "overlap_late", "overlap_early", "node", "pump",
                           "charge0", "charge1", "charge2"]
    assert all(inputs == () for _, inputs in tasks.values())


def test_lighter_fit_shares_follow_the_row():
    # Eight band points, then base and each slice raised at 0.9 V
    base = 3.2e9
    frequency = np.r_[np.linspace(3.13e9, 3.28e9, 8), base, base - 1e6, base - 2e6, base - 1e6]
    found, gains = modelbench.shares({"frequency": frequency}, len(modelbench.CONTROLS), at=(0.9,))
    assert found[0] == pytest.approx([0.25, 0.5, 0.25])
    assert gains[0] == pytest.approx(4e6 / modelbench.SHIFT)


# ---------------------------------------------------------------- staged band table

def test_band_table_keeps_what_was_measured_and_scales_the_rest():
    controls = np.asarray(modelbench.CONTROLS)
    curve = 3.2e9 + 150e6 * (controls - 0.9) + 40e6 * (controls - 0.9) ** 2
    rows = np.array([curve + 70e6 * (3 - k) for k in range(8)])
    rows[6] = 3.0e9 + 2 * (curve - 3.2e9)                   # twice the slope
    inner = [modelbench.CONTROLS.index(control) for control in modelbench.CENTRE]
    outer = [modelbench.CONTROLS.index(control) for control in modelbench.OUTSIDE]
    table = modelbench.band_table(rows[:, inner], 3, rows[3, outer])
    assert table[3] == pytest.approx(rows[3], rel=1e-12)
    assert table[:, inner] == pytest.approx(rows[:, inner], rel=1e-12)
    assert table == pytest.approx(rows, rel=1e-12)


def test_band_table_fails_on_a_falling_pair():
    centre = np.array([[3.2e9, 3.21e9]] * 8)
    centre[5] = [3.21e9, 3.2e9]
    with pytest.raises(modelbench.BenchError):
        modelbench.band_table(centre, 3, np.zeros(len(modelbench.OUTSIDE)))


@pytest.mark.parametrize("offset, most", [(0.0, 2), (30e6, 4), (-30e6, 4), (50e6, 6), (-50e6, 6),
                                          (120e6, 16), (-120e6, 16)])
def test_hold_walk_matches_the_whole_row(monkeypatch, tmp_path, offset, most):
    # The band at the other temperature is the table's band 3 moved by offset
    controls = np.asarray(modelbench.CONTROLS)
    rows = [3.2e9 + 150e6 * (controls - 0.9) + 40e6 * (controls - 0.9) ** 2 + 75e6 * (3 - k) for k in range(8)]
    parameters = table_parameters(rows)
    other = np.asarray(rows[3]) + offset
    asked = []

    def oscillator(corner, folder, temperature, runs):
        asked.append(len(runs))
        return {"frequency": np.array([np.interp(control, controls, other) for _, _, control, _ in runs])}

    monkeypatch.setattr(modelbench, "oscillator", oscillator)
    corner = modelbench.Corner("tt", 1.8, 27, "header", "cells", tmp_path)
    found = modelbench.held_at(corner, 105, parameters, 3, {"trim": 7})
    assert found == pytest.approx(modelbench.held_voltage(parameters, 3, other), abs=1e-12)
    assert sum(asked) <= most
# ---------------------------------------------------------------- charge gains

def test_charge_gains_on_each_side():
    curves = {"up": np.full(modelbench.PUMP_CONTROLS.size, 100e-6),
              "down": np.full(modelbench.PUMP_CONTROLS.size, 80e-6)}
    zero = [0.2e-15, 0.2e-15]
    late = [0.2e-15 + 1.2 * 100e-6 * 30e-12]
    early = [0.2e-15 - 1.1 * 80e-6 * 30e-12]
    up, down = modelbench.charge_gains(zero, late, early, curves)
    assert up == pytest.approx(1.2, rel=1e-9)
    assert down == pytest.approx(1.1, rel=1e-9)


def test_mean_charge_gain_is_the_detector_current():
    curves = {"up": np.full(modelbench.PUMP_CONTROLS.size, 100e-6),
              "down": np.full(modelbench.PUMP_CONTROLS.size, 80e-6)}
    late = [0.2e-15 + 1.2 * 100e-6 * 30e-12]
    early = [0.2e-15 - 1.1 * 80e-6 * 30e-12]
    gain = modelbench.mean_charge_gain(late, early, curves)
    assert 0.5 * gain * (100e-6 + 80e-6) == pytest.approx(0.5 * (1.2 * 100e-6 + 1.1 * 80e-6), rel=1e-9)


def test_charge_gains_need_every_run():
    curves = {"up": np.full(modelbench.PUMP_CONTROLS.size, 100e-6),
              "down": np.full(modelbench.PUMP_CONTROLS.size, 100e-6)}
    with pytest.raises(modelbench.BenchError):
        modelbench.charge_gains([0.0], [], [-3e-15], curves)


# ---------------------------------------------------------------- node charge

def charge_record(capacitance, step=0.02, drift=0.0):
    """Current into a node of `capacitance` stepped at 10 ns through a 3 ns settling,
    with the tank's second harmonic riding on it, and the tank's own swing."""
    time = np.arange(0, 24e-9, 1e-12)
    ramp = np.clip((time - 10e-9) / 1e-9, 0, 1)
    voltage = step * ramp - step * np.exp(-np.clip(time - 11e-9, 0, None) / 3e-9) * (time > 11e-9) * 0.3
    current = capacitance * np.gradient(voltage, time) + 20e-6 * np.sin(4 * np.pi * 3.2e9 * time) + drift
    tank = 0.9 * np.sin(2 * np.pi * 3.2e9 * time)
    return time, current, tank


def test_step_capacitance_known_answer():
    time, current, tank = charge_record(0.5e-12)
    found = modelbench.step_capacitance(time, current, tank, (10e-9, 24e-9))
    assert found == pytest.approx(0.5e-12, rel=0.01)


def test_step_capacitance_fails_on_a_still_tank():
    time, current, tank = charge_record(0.5e-12)
    with pytest.raises(modelbench.BenchError):
        modelbench.step_capacitance(time, current, 0.01 * tank, (10e-9, 24e-9))


# ---------------------------------------------------------------- short bench

def unity_gain(gain, icp=100e-6, resistor=22.3e3, c1=16.0e-12, c2=0.84e-12, zero=4e-9, pole=5e-9, divide=32):
    """Unity-gain frequency of the loop with its tuning pair, by bisection on |G| = 1."""
    series = c1 * c2 / (c1 + c2)

    def magnitude(w):
        impedance = math.hypot(1, w * resistor * c1) / (w * (c1 + c2) * math.hypot(1, w * resistor * series))
        tuning = math.hypot(1, w * zero) / math.hypot(1, w * pole)
        return icp * gain * impedance * tuning / (divide * w)

    low, high = 2 * math.pi * 1e4, 2 * math.pi * 1e9
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if magnitude(middle) > 1 else (low, middle)
    return math.sqrt(low * high) / (2 * math.pi)


def short_bench_results(current):
    """What the short bench measures: a flat pump of `current` each side with charge gains
    of 1, the designed filter and node, a 4 and 5 ns tuning pair, and 190 MHz/V."""
    curves = {name: np.full(modelbench.PUMP_CONTROLS.size, value)
              for name, value in (("up", current), ("down", current), ("idle", 0.0))}
    frequency = np.geomspace(1e5, 5e6, 40)
    s = 2j * np.pi * frequency
    slice_ = {"frequency": frequency, "response": (1 + s * 4e-9) / (1 + s * 5e-9), "capacitance": 100e-15}
    node = {"resistor": 22.3e3, "c1": 16.0e-12, "c2": 0.15e-12, "node": [0.69e-12] * 3,
            "slices": [[slice_] * 3] * 3}
    base = 3.2e9
    return {"pump": curves, "node": node,
            "overlap_late": lock_record(200e-12, current * 0.3, 2),
            "overlap_early": lock_record(200e-12, -current * 0.3, 2),
            "search": {"trim": 7}, "band": 3,
            "shares": {"frequency": np.array([base, base - 1e6, base - 2e6, base - 1e6] * 3)},
            "slopes": {"frequency": base + 190e6 * (np.asarray(modelbench.SLOPE_CONTROLS) - 0.9)}}


def test_short_bench_bandwidth_known_answer():
    corner = modelbench.Corner("tt", VDD, 27, "header", "cells", ".")
    figures = modelbench.gain_figures(corner, short_bench_results(100e-6))
    assert dict(figures)["charge_gain"] == pytest.approx(1.0, rel=0.01)
    assert [value for name, value in figures if name == "loop_c2_pf"] == pytest.approx([0.84] * 3)
    assert [value for name, value in figures if name == "tuning_pole_ns"] == pytest.approx([5.0] * 3, rel=0.01)
    assert [value for name, value in figures if name == "gain_mhz_per_v"] == pytest.approx([190.0] * 3)
    bandwidths = [value for name, value in figures if name == "bandwidth_mhz"]
    assert bandwidths == pytest.approx([unity_gain(190e6) / 1e6] * 3, rel=0.01)


def test_short_bench_sees_a_quarter_pump():
    corner = modelbench.Corner("tt", VDD, 27, "header", "cells", ".")
    figures = modelbench.gain_figures(corner, short_bench_results(25e-6))
    bandwidths = [value for name, value in figures if name == "bandwidth_mhz"]
    assert bandwidths == pytest.approx([unity_gain(190e6, icp=25e-6) / 1e6] * 3, rel=0.01)
    assert max(bandwidths) < 1.4


# ---------------------------------------------------------------- phase-noise plot

def test_noise_data_integrates_to_its_stamp(tmp_path):
    # White sources of 1e-12 and 3e-12 rad^2/Hz give sqrt(4e-12 x 49.99 MHz) / (2 pi 3.2 GHz)
    frequency = modelbench.NOISE_GRID
    shaped = {"oscillator": np.full(frequency.size, 1e-12), "pump": np.full(frequency.size, 3e-12)}
    expected = math.sqrt(4e-12 * (50e6 - 10e3)) / (2 * math.pi * 3.2e9)
    corner = modelbench.Corner("tt", VDD, 27, "header", "cells", tmp_path)
    modelbench.noise_plot(frequency, shaped, expected, corner)
    noise = plots.read_noise(tmp_path / "phase_noise.txt")
    assert noise["names"] == ["oscillator", "pump"]
    assert noise["jitter_ps"] == pytest.approx(expected * 1e12, rel=1e-5)
    found = measure.integrated_jitter(noise["frequency"], noise["total"], 10e3, 50e6, 3.2e9)
    assert found == pytest.approx(expected, rel=1e-4)
    assert (tmp_path / "phase_noise.png").stat().st_size > 0


def test_committed_noise_plot_integrates_to_its_figure():
    noise = plots.read_noise(ROOT / "plots" / "phase_noise.txt")
    assert noise["stamp"].startswith("model bench, tt, revision ")
    assert "with changes" not in noise["stamp"]
    assert noise["total"] == pytest.approx(noise["sources"].sum(axis=1), rel=1e-6)
    found = measure.integrated_jitter(noise["frequency"], noise["total"], 10e3, 50e6, 3.2e9)
    assert found * 1e12 == pytest.approx(noise["jitter_ps"], rel=1e-4)


# ---------------------------------------------------------------- printed loop parameters

def printed(path):
    """Each `name = value` line of a bench's output, values in print order."""
    figures = {}
    for line in path.read_text().splitlines():
        found = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if found:
            figures.setdefault(found.group(1), []).append(float(found.group(2)))
    return figures


def open_loop(frequency, current, gain, resistor, c1, c2, zero, pole, divide=32, reference=100e6):
    """Pump, filter, tuning pair, oscillator, 1/N and half a reference period's delay."""
    s = 2j * np.pi * frequency
    series = c1 * c2 / (c1 + c2)
    impedance = (1 + s * resistor * c1) / (s * (c1 + c2) * (1 + s * resistor * series))
    tuning = (1 + s * zero) / (1 + s * pole)
    return current * gain * impedance * tuning * np.exp(-s / (2 * reference)) / (divide * s)


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_printed_margin_and_bandwidth_follow_the_printed_parameters(corner):
    figures = printed(ROOT / "tests" / "cases" / f"model_{corner}.txt")
    resistor = figures["filter_r_kohm"][0] * 1e3
    c1 = figures["filter_c1_pf"][0] * 1e-12
    bandwidths, margins = [], []
    for k in range(3):
        values = (figures["detector_ua"][k] * 1e-6, figures["gain_mhz_per_v"][k] * 1e6, resistor, c1,
                  figures["loop_c2_pf"][k] * 1e-12, figures["tuning_zero_ns"][k] * 1e-9,
                  figures["tuning_pole_ns"][k] * 1e-9)
        low, high = 1e4, 1e9
        for _ in range(100):
            middle = math.sqrt(low * high)
            low, high = (middle, high) if abs(open_loop(middle, *values)) > 1 else (low, middle)
        unity = math.sqrt(low * high)
        # G s^2 holds all but the two integrators' -180 deg, so its angle is the margin
        bandwidths.append(unity / 1e6)
        margins.append(float(np.degrees(np.angle(open_loop(unity, *values) * (2j * np.pi * unity) ** 2))))
    worst = max(bandwidths, key=lambda value: abs(value - 2.0))
    assert figures["bandwidth_mhz"] == pytest.approx([worst], rel=1e-4)
    assert figures["phase_margin_deg"] == pytest.approx([min(margins)], abs=0.01)


# ---------------------------------------------------------------- fractional mode

def test_fractional_runs_cover_the_channels_and_enough_cycles():
    runs = modelbench.fractional_runs()
    words = {value for value, *_ in runs.values()}
    from artoq import fractional
    assert {fractional.word(channel) for channel in fractional.CHANNELS} <= words
    for name, (value, mode, cycles, duty, traced) in runs.items():
        if name.startswith(("channel", "near")):
            assert cycles >= 1 << 16 and duty == 0.5 and not mode & fractional.SPREAD
    assert sorted(duty for value, mode, cycles, duty, traced in runs.values() if traced) == [0.45, 0.55]
    assert runs["spread"][2] >= 2 * 2 * fractional.SPREAD_HALF


def test_near_integer_channels_lie_near_16():
    from artoq import fractional
    offsets = [abs(fractional.ratio(value) - 16) * fractional.PFD_HZ for value in modelbench.NEAR_INTEGER]
    assert all(0 < offset < 1e6 for offset in offsets)


def fractional_found(levels, frequency):
    shaped = {name: np.full(frequency.size, level) for name, level in levels.items()}
    edge = np.full(frequency.size, 2e-12)
    return {"jitter": None, "frequency": frequency, "shaped": shaped, "edge": edge,
            "quantization": np.full(frequency.size, 1.5e-12), "total": sum(shaped.values()) + edge}


def test_fractional_noise_data_integrates_to_its_stamp(tmp_path):
    # White device sources of 1e-12 and 3e-12 rad^2/Hz beside an edge model's 2e-12 give
    # sqrt(6e-12 x 49.99 MHz) / (2 pi 3.25 GHz)
    frequency = np.concatenate([[10e3], np.linspace(12.2e3, 100e6, 8192)])
    found = fractional_found({"oscillator": 1e-12, "pump": 3e-12}, frequency)
    expected = math.sqrt(6e-12 * (50e6 - 10e3)) / (2 * math.pi * 3.25e9)
    found["jitter"] = expected * 1e12
    corner = modelbench.Corner("tt", VDD, 27, "header", "cells", tmp_path)
    modelbench.fractional_plot(corner, 3.25e9, found)
    noise = plots.read_noise(tmp_path / "fractional_noise.txt", "frac_jitter_ps")
    assert noise["names"] == ["edge", "quantization", "oscillator", "pump"]
    assert noise["jitter_ps"] == pytest.approx(expected * 1e12, rel=1e-5)
    total = measure.integrated_jitter(noise["frequency"], noise["total"], 10e3, 50e6, 3.25e9)
    assert total == pytest.approx(expected, rel=2e-3)
    assert len(noise["frequency"]) <= modelbench.PLOT_BINS
    assert (tmp_path / "fractional_noise.png").stat().st_size > 0


def test_committed_fractional_plot_integrates_to_its_figure():
    noise = plots.read_noise(ROOT / "plots" / "fractional_noise.txt", "frac_jitter_ps")
    found = re.fullmatch(r"model bench, tt, revision \w+, fractional at (\S+) GHz", noise["stamp"])
    assert found, noise["stamp"]
    carrier = float(found.group(1)) * 1e9

    # Total is the device sources and the edge model; quantization is a part of the latter
    names = noise["names"]
    device = [k for k, name in enumerate(names) if name not in ("edge", "quantization")]
    summed = noise["sources"][:, device].sum(axis=1) + noise["sources"][:, names.index("edge")]
    assert noise["total"] == pytest.approx(summed, rel=1e-6)
    # The file holds bin means, whose integral is within 0.1% of the full grid's
    total = measure.integrated_jitter(noise["frequency"], noise["total"], 10e3, 50e6, carrier)
    assert total * 1e12 == pytest.approx(noise["jitter_ps"], rel=2e-3)


def test_fractional_margins_take_the_worst_gain(monkeypatch):
    parameters = model.nominal("tt")
    details = {"node": None}
    monkeypatch.setattr(modelbench, "at_voltage", lambda parameters, details, index: parameters)
    bandwidth, margin = modelbench.fractional_margins(parameters, details, 3, 16.0)
    from artoq import fractional
    found = [fractional.bandwidth_margin(parameters, gain, 16.0, voltage)
             for voltage, gain in zip(modelbench.GAIN_AT, model.local_gains(parameters, 3, modelbench.GAIN_AT))]
    assert margin == min(figure[1] for figure in found)
    assert bandwidth == measure.worst([figure[0] for figure in found], target=2e6)


def test_crossing_of_a_partly_measured_row():
    controls = (0.5, 0.6, 0.7, 0.8)
    assert modelbench.crossing(controls, np.array([np.nan, -2.0, 2.0, np.nan])) == pytest.approx(0.65)
    assert modelbench.crossing(controls, np.array([-3.0, np.nan, 1.0, 2.0])) is None
    assert modelbench.crossing(controls, np.array([1.0, 2.0, 3.0, 4.0])) is None


def test_tracked_offset_follows_the_pump():
    parameters = model.nominal("tt")
    scaled = dataclasses.replace(parameters, pump_up=0.8 * parameters.pump_up)
    assert modelbench.tracked_offset(scaled).offset_current == pytest.approx(
        0.8 * modelbench.tracked_offset(parameters).offset_current, rel=1e-9)
    assert modelbench.tracked_offset(parameters).offset_current == pytest.approx(parameters.offset_current, rel=1e-3)
