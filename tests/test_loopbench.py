# ============================================================================
# test_loopbench.py  Known answers for the loop bench's figures
# ============================================================================

import numpy as np
import pytest

from artoq import loopbench, measure, model

VDD = 1.8
PERIOD = 10e-9
OSCILLATOR = 3.2e9


def clock(delay, cycles=60):
    """100 MHz clock with 50 ps edges, delayed by `delay` seconds."""
    time = np.linspace(0, cycles * PERIOD, cycles * 2000 + 1)
    phase = np.mod((time - delay) / PERIOD, 1.0)
    edge = 50e-12 / PERIOD
    rise = np.clip(phase / edge, 0, 1)
    fall = np.clip((phase - 0.5) / edge, 0, 1)
    return time, VDD * (rise - fall)


def waves(late, current=-10e-3, vctrl=0.97):
    reference = clock(1e-9)
    feedback = clock(1e-9 + late)
    time = reference[0]
    return [reference, feedback, (time, np.full_like(time, vctrl)), (time, np.full_like(time, current))]


# ---------------------------------------------------------------- lock figures

@pytest.mark.parametrize("late", [12e-12, -12e-12])
def test_lock_figures_keep_sign_and_size(late):
    figures = loopbench.lock_figures(waves(late), VDD)
    assert figures["lock_error_ps"] == pytest.approx(12, abs=0.05)
    assert figures["tail_mean_ps"] == pytest.approx(late * 1e12, abs=0.05)


def test_power_and_lock_voltage():
    figures = loopbench.lock_figures(waves(0, current=-10e-3, vctrl=0.97), VDD)
    assert figures["power_mw"] == pytest.approx(18.0, rel=1e-3)
    assert figures["vctrl_lock_v"] == pytest.approx(0.97, rel=1e-6)


def test_worst_cycle_is_taken_not_the_mean():
    data = waves(0)
    time, value = data[1]
    late = clock(1e-9 + 30e-12)[1]
    window = (time > 55 * PERIOD) & (time < 56 * PERIOD)
    data[1] = (time, np.where(window, late, value))
    figures = loopbench.lock_figures(data, VDD)
    assert figures["lock_error_ps"] == pytest.approx(30, abs=0.1)
    assert figures["tail_mean_ps"] == pytest.approx(1.5, abs=0.1)


def test_missing_feedback_fails():
    data = waves(0)
    time = data[1][0]
    data[1] = (time, np.zeros_like(time))
    with pytest.raises(measure.WaveformError):
        loopbench.lock_figures(data, VDD)


# ---------------------------------------------------------------- tail fit

@pytest.mark.parametrize("constant, amplitude", [(-0.6e-12, -4.0e-12), (0.6e-12, 4.0e-12), (-1.2e-12, 3.0e-12)])
def test_tail_fit_finds_the_constant_not_the_mean(constant, amplitude):
    times = 600e-9 + PERIOD * np.arange(40)
    errors = constant + amplitude * np.exp(-(times - times[0]) / 150e-9)
    found, scale, tau, residual = loopbench.tail_fit(times, errors)
    assert found == pytest.approx(constant, abs=0.02e-12)
    assert tau == pytest.approx(150e-9, rel=0.02)
    assert abs(np.mean(errors) - constant) > 0.5e-12
    assert residual < 1e-15


def test_static_offset_fits_a_settling_tail():
    data = waves(0)
    time, value = data[1]
    shifted = np.zeros_like(value)
    for k in range(60):
        delay = 1e-9 + (-0.8e-12 - 4e-12 * np.exp(-k * PERIOD / 150e-9))
        cycle = (time >= k * PERIOD) & (time < (k + 1) * PERIOD)
        shifted[cycle] = clock(delay)[1][cycle]
    data[1] = (time, shifted)
    found = loopbench.static_offset(data, VDD)
    assert found["static_offset_ps"] == pytest.approx(-0.8, abs=0.1)


def test_tail_fit_fails_on_a_tail_still_falling():
    times = 600e-9 + PERIOD * np.arange(40)
    with pytest.raises(measure.WaveformError):
        loopbench.tail_fit(times, -20e-12 + 1e-3 * (times - times[0]))


def test_tail_fit_takes_a_settled_tail_as_its_mean():
    times = 600e-9 + PERIOD * np.arange(40)
    noise = 0.15e-12 * np.sin(np.arange(40) * 2.1)
    found, scale, tau, residual = loopbench.tail_fit(times, 3.9e-12 + noise)
    assert found == pytest.approx(3.9e-12 + np.mean(noise), abs=1e-18)
    assert scale == 0.0 and tau == 0.0


def test_tail_fit_needs_points():
    with pytest.raises(measure.WaveformError):
        loopbench.tail_fit([0.0, 1e-8], [1e-12, 0.0])


# ---------------------------------------------------------------- ten cycles

def tank(frequencies, start=0.0, step=2e-12, stop=None):
    """Tank difference whose frequency is frequencies(t), integrated as phase."""
    stop = start + 12 * PERIOD if stop is None else stop
    time = np.arange(start, stop, step)
    phase = 2 * np.pi * np.cumsum(frequencies(time)) * step
    return time, 0.4 * np.sin(phase - phase[0] + 0.3)


def feedback_edges(time, value, divide=32, first=20):
    """Every divide-th rising crossing of the tank, from the first-th on."""
    crossings = measure.crossings(time, value, 0.0, "rise")
    return crossings[first::divide] + 300e-12


def test_counts_are_exactly_the_division_ratio():
    time, value = tank(lambda t: np.full_like(t, OSCILLATOR))
    edges = feedback_edges(time, value)[:11]
    assert loopbench.cycle_counts(time, value, edges) == [32] * 10


def test_a_wrong_division_is_counted():
    time, value = tank(lambda t: np.full_like(t, OSCILLATOR))
    edges = feedback_edges(time, value, divide=31)[:11]
    assert loopbench.cycle_counts(time, value, edges) == [31] * 10


def test_counts_need_the_tank_over_every_cycle():
    time, value = tank(lambda t: np.full_like(t, OSCILLATOR))
    edges = feedback_edges(time, value)[:11]
    keep = time < edges[5]
    with pytest.raises(measure.WaveformError):
        loopbench.cycle_counts(time[keep], value[keep], edges)


@pytest.mark.parametrize("rise", [600e3, -600e3])
def test_correction_keeps_sign_and_size(rise):
    reference = 8e-9
    time, value = tank(lambda t: OSCILLATOR + rise * (t > reference + 2e-9))
    edges = feedback_edges(time, value, first=27)[:11]
    found, before, after = loopbench.correction(time, value, edges, reference)
    assert found == pytest.approx(rise, abs=20e3)
    assert before == pytest.approx(OSCILLATOR, rel=1e-5)


# ---------------------------------------------------------------- settling run

def test_reference_steps_after_its_cycle():
    text = loopbench.reference_source(VDD, 5e-9, 2, 50e-12, 4).split()
    pairs = np.asarray(text, dtype=float).reshape(-1, 2)
    rising = pairs[1::4][:, 0] + 25e-12
    assert rising == pytest.approx([5e-9, 15e-9, 25.05e-9, 35.05e-9], abs=1e-16)


def test_agreement_is_the_largest_difference_either_way():
    model = -50e-12 * np.exp(-np.arange(300) / 40.0)
    for sign in (1, -1):
        run = model.copy()
        run[7] += sign * 4e-12
        assert loopbench.agreement(run, model) == pytest.approx(8.0, rel=1e-9)
        assert loopbench.agreement(model, run) == pytest.approx(8.0, rel=1e-9)


def test_agreement_needs_three_microseconds():
    with pytest.raises(measure.WaveformError):
        loopbench.agreement(np.zeros(100), np.zeros(300))


def train(edges, spacing=10e-12, ramp=100e-12):
    """Clock with linear 100 ps edges rising at `edges`, each high for half a period."""
    time = np.arange(0.0, edges[-1] + PERIOD, spacing)
    value = np.zeros_like(time)
    for edge in edges:
        first, last = np.searchsorted(time, [edge - ramp, edge + PERIOD / 2 + ramp])
        window = time[first:last]
        rise = np.clip((window - edge) / ramp + 0.5, 0, 1)
        fall = np.clip((window - edge - PERIOD / 2) / ramp + 0.5, 0, 1)
        value[first:last] = VDD * (rise - fall)
    return time, value


def settling_waves(offsets, step):
    cycles = offsets.size
    reference = 5e-9 + PERIOD * np.arange(cycles) + step * (np.arange(cycles) >= loopbench.BEFORE)
    time, value = train(reference)
    feedback = train(reference + offsets)
    return [(time, value), feedback]


def test_settling_takes_the_still_run_off_the_stepped_one():
    parameters = model.nominal("tt")
    band = 3
    vlock = model.lock_voltage(parameters, band)
    cycles = loopbench.BEFORE + loopbench.COMPARED + 2
    predicted = (model.step_response(parameters, band, vlock, 50e-12, loopbench.COMPARED)
                 - model.step_response(parameters, band, vlock, 0.0, loopbench.COMPARED))
    # A static offset still building, as from a start in lock
    drift = 20e-12 * (1 - np.exp(-np.arange(cycles) / 40.0))
    response = np.concatenate([np.zeros(loopbench.BEFORE), predicted, np.zeros(2)])
    still = settling_waves(drift, 0.0)
    stepped = settling_waves(drift + response, 50e-12)
    figures = loopbench.settling_figures(stepped, still, VDD, parameters, band, vlock)
    assert figures["model_error_pct"] < 0.2
    assert figures["settle_offset_ps"] == pytest.approx(20, abs=0.1)
    # A 5 ps miss in one cycle is 10% of the step
    response[loopbench.BEFORE + 30] += 5e-12
    stepped = settling_waves(drift + response, 50e-12)
    figures = loopbench.settling_figures(stepped, still, VDD, parameters, band, vlock)
    assert figures["model_error_pct"] == pytest.approx(10, abs=0.2)


def test_agreement_fails_on_a_slipped_response():
    model = -50e-12 * np.exp(-np.arange(300) / 40.0)
    run = model.copy()
    run[120:] = np.nan
    with pytest.raises(measure.WaveformError, match="not finite"):
        loopbench.agreement(run, model)
    with pytest.raises(measure.WaveformError, match="not finite"):
        loopbench.agreement(model, run)


# ---------------------------------------------------------------- whole loop

def whole_waves(late, shift, vctrl=0.926, cycles=30):
    """Reference and fb 100 MHz, fb `late` s behind; a tank 32 times the fb rate whose
    frequency is `shift` Hz off over the first ten fb cycles."""
    reference = clock(1e-9, cycles)
    feedback = clock(1e-9 + late, cycles)
    time = reference[0]
    first = 1e-9 + late
    frequency = OSCILLATOR + shift * ((time >= first) & (time < first + 10 * PERIOD))
    step = time[1] - time[0]
    phase = 2 * np.pi * np.cumsum(frequency) * step
    tank = 0.4 * np.sin(phase - phase[0] + 0.3)
    return [reference, feedback, (time, np.full_like(time, vctrl)), (time, np.full_like(time, -16e-3)),
            (time, tank)]


@pytest.mark.parametrize("late, shift, toward", [(100e-12, 2e6, 2e3), (-100e-12, -2e6, 2e3),
                                                 (100e-12, -2e6, -2e3)])
def test_correction_follows_the_initial_error(late, shift, toward):
    data = whole_waves(late, shift, cycles=30)
    figures = loopbench.whole_figures(data, VDD, tref=1e-9)
    assert figures["initial_error_ps"] == pytest.approx(late * 1e12, abs=0.1)
    assert figures["correction_khz"] == pytest.approx(toward, rel=0.05)


def test_whole_figures_count_and_average_the_last_100_ns():
    data = whole_waves(100e-12, 0.0, cycles=40)
    time, _ = data[2]
    data[2] = (time, np.where(time > 28 * PERIOD, 0.930, 0.900))
    figures = loopbench.whole_figures(data, VDD, tref=1e-9)
    assert set(figures["counts"]) <= {32}
    assert len(figures["counts"]) >= 20
    assert figures["vctrl_lock_v"] == pytest.approx(0.930, abs=1e-4)
    assert figures["power_mw"] == pytest.approx(28.8, rel=1e-3)


def test_zero_initial_error_has_no_direction():
    data = whole_waves(0.0, 0.0)
    with pytest.raises(loopbench.LoopError):
        loopbench.whole_figures(data, VDD, tref=1e-9)


@pytest.mark.parametrize("settled, fails", [(0.9261 + 0.0049, False), (0.9261 - 0.0049, False),
                                            (0.9261 + 0.0051, True), (0.9261 - 0.0051, True)])
def test_a_stale_preset_fails(settled, fails):
    preset = {"band": 3, "trim": 7, "vlock": 0.9261}
    if fails:
        with pytest.raises(loopbench.LoopError, match="stale"):
            loopbench.stale({"vctrl_lock_v": settled}, preset)
    else:
        loopbench.stale({"vctrl_lock_v": settled}, preset)


def test_whole_spur_reads_the_ripple_by_narrow_band_fm():
    data = whole_waves(100e-12, 0.0)
    time, _ = data[2]
    # 1 mV peak at 100 MHz with 200 MHz/V: 20 log10(0.2e6 / 2e8) = -60 dBc
    data[2] = (time, 0.926 + 1e-3 * np.sin(2 * np.pi * 1e8 * time))
    assert loopbench.whole_spur(data, loopbench.lock_window(data, VDD), 200e6) == pytest.approx(-60.0, abs=0.2)


def test_net_charge_follows_the_held_charge():
    parameters = model.nominal("tt")
    data = whole_waves(100e-12, 0.0, cycles=40)
    time, _ = data[2]
    # A steady ramp of 0.1 mV a cycle: C1 lags it by R C1 and then follows it, so the
    # held charge rises by (C1 + C2) x 0.1 mV a cycle once the lag has settled
    for sign in (1, -1):
        data[2] = (time, 0.9 + sign * 1e-4 * time / PERIOD)
        expected = sign * (parameters.c1 + parameters.c2) * 1e-4
        tau = parameters.resistor * parameters.c1
        settled = 1 - np.exp(-(time[-1] - 100e-9) / tau)
        assert loopbench.net_charge(data, loopbench.lock_window(data, VDD), parameters) == pytest.approx(expected * settled, rel=0.05)


def test_zero_node_lags_a_step_by_its_time_constant():
    time = np.linspace(0, 2e-6, 20001)
    vctrl = np.where(time > 0, 1.0, 0.0)
    vctrl[0] = 0.0
    zero = loopbench.zero_node(time, vctrl, 22.3e3, 16e-12)
    tau = 22.3e3 * 16e-12
    index = np.searchsorted(time, tau)
    assert zero[index] == pytest.approx(1 - np.exp(-1), abs=0.01)
