# ============================================================================
# test_modelbench.py  Known answers for the model bench's measurements
# ============================================================================

import numpy as np
import pytest

from artoq import measure, model, modelbench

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
    assert list(tasks) == ["row", "overlap", "overlap_late", "overlap_early", "node", "pump"]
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


def test_charge_gains_need_every_run():
    curves = {"up": np.full(modelbench.PUMP_CONTROLS.size, 100e-6),
              "down": np.full(modelbench.PUMP_CONTROLS.size, 100e-6)}
    with pytest.raises(modelbench.BenchError):
        modelbench.charge_gains([0.0], [], [-3e-15], curves)
