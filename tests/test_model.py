# ============================================================================
# test_model.py  Known answers for the loop model
# ============================================================================

import dataclasses
import json
import math
import pathlib

import numpy as np
import pytest

from artoq import measure, model

CASES = pathlib.Path(__file__).resolve().parent / "cases"

PERIOD = 10e-9


@pytest.fixture(scope="module")
def nominal():
    return model.nominal("tt")


def shifted(parameters, offset):
    """The same loop with every band moved by offset (Hz)."""
    copy = model.nominal(parameters.corner)
    copy.bands = parameters.bands + offset
    return copy


def run(plant, cycles, start=PERIOD):
    """Reference edges from `start`; the first cycle also covers the plant's lead-in from 0."""
    return [plant.cycle(start + k * PERIOD) for k in range(cycles)]


def rising(cycle):
    return [time for time, level in cycle.feedback_edges if level]


# ---------------------------------------------------------------- linear loop

def closed_form(gain, icp=100e-6, resistor=22.3e3, c1=16.0e-12, c2=0.84e-12,
                rb=20e3, cs=170e-15, cv=100e-15, divide=32, period=PERIOD):
    """Unity-gain frequency and margin of the third-order loop, by bisection on |G| = 1."""
    series = c1 * c2 / (c1 + c2)

    def magnitude(w):
        filter_ = math.hypot(1, w * resistor * c1) / (w * (c1 + c2) * math.hypot(1, w * resistor * series))
        tuning = math.hypot(1, w * rb * cs) / math.hypot(1, w * rb * (cs + cv))
        return icp * gain * filter_ * tuning / (divide * w)

    low, high = 2 * math.pi * 1e4, 2 * math.pi * 1e9
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if magnitude(middle) > 1 else (low, middle)
    w = math.sqrt(low * high)
    margin = (math.atan(w * resistor * c1) - math.atan(w * resistor * series)
              + math.atan(w * rb * cs) - math.atan(w * rb * (cs + cv)) - w * period / 2)
    return w / (2 * math.pi), math.degrees(margin)


def test_nominal_bandwidth_and_margin(nominal):
    bandwidth, margin = model.bandwidth_margin(nominal, 190e6)
    expected_bandwidth, expected_margin = closed_form(190e6)
    assert bandwidth == pytest.approx(expected_bandwidth, rel=1e-4)
    assert margin == pytest.approx(expected_margin, abs=0.01)
    assert 1.95e6 < bandwidth < 2.05e6
    assert 58.0 <= margin <= 60.0


@pytest.mark.parametrize("gain", [161.5e6, 218.5e6])
def test_margin_over_the_gain_window(nominal, gain):
    bandwidth, margin = model.bandwidth_margin(nominal, gain)
    expected_bandwidth, expected_margin = closed_form(gain)
    assert bandwidth == pytest.approx(expected_bandwidth, rel=1e-4)
    assert margin == pytest.approx(expected_margin, abs=0.01)
    assert 1.6e6 < bandwidth < 2.5e6
    assert margin > 57.0


def test_margin_without_delays_peaks_at_the_crossover():
    parameters = model.nominal()
    parameters.tuning_resistance = 0.0
    parameters.reference_hz = 1e15
    b = 1 + parameters.c1 / parameters.c2
    _, margin = model.bandwidth_margin(parameters, 190e6)
    assert margin == pytest.approx(math.degrees(math.atan((b - 1) / (2 * math.sqrt(b)))), abs=0.1)


def test_pump_code_scales_the_bandwidth(nominal):
    slow, _ = model.bandwidth_margin(nominal, 190e6, scale=0.75)
    fast, _ = model.bandwidth_margin(nominal, 190e6, scale=1.5)
    assert slow < 2e6 < fast


@pytest.mark.parametrize("at", [(0.54, 1.26), (1.26, 0.54)])
def test_worst_bandwidth_and_margin_in_either_order(nominal, at):
    gains = model.local_gains(nominal, 3, at)
    figures = [model.bandwidth_margin(nominal, gain) for gain in gains]
    bandwidth, margin = model.worst_bandwidth_margin(nominal, 3, at)
    assert bandwidth == max((figure[0] for figure in figures), key=lambda value: abs(value - 2e6))
    assert margin == min(figure[1] for figure in figures)


def test_local_gain_near_plan(nominal):
    gains = model.local_gains(nominal, 3)
    assert gains[0] < gains[1] < gains[2]
    assert gains[1] == pytest.approx(190e6 * (3.1867 / 3.2) ** 3, rel=0.01)


# ---------------------------------------------------------------- table and search

def test_lock_voltage_and_outside_table(nominal):
    voltage = model.lock_voltage(nominal, 3)
    assert voltage == pytest.approx(0.97, abs=0.002)
    assert model.frequency(nominal, 3, voltage) == pytest.approx(3.2e9, rel=1e-9)
    assert model.lock_voltage(nominal, 0, 2.0e9) is None


def test_band_search_finds_the_nearest_band(nominal):
    band, error = model.search_band(nominal)
    assert (band, error) == (3, -5)


@pytest.mark.parametrize("offset, band", [(1e9, 7), (-1e9, 0)])
def test_band_search_reports_a_missed_set(nominal, offset, band):
    found, error = model.search_band(shifted(nominal, offset))
    assert found == band
    assert abs(error) >= model.CHECK_LIMIT


def near(parameters, offset):
    """Bands moved so that the outermost band at vmid is offset (Hz) from the target."""
    edge = 7 if offset > 0 else 0
    return shifted(parameters, model.TARGET + offset - model.frequency(parameters, edge, parameters.vmid))


@pytest.mark.parametrize("offset, error, fails", [
    (45e6, 14, False), (-45e6, -15, False), (56e6, 17, True), (-56e6, -18, True),
    (46.8e6, 14, False), (-46.8e6, -15, False), (53.2e6, 17, True), (-53.2e6, -18, True)])
def test_band_search_check_separates_near_misses(nominal, offset, error, fails):
    found, count = model.search_band(near(nominal, offset))
    assert found == (7 if offset > 0 else 0)
    assert count == error
    assert (abs(count) >= model.CHECK_LIMIT) == fails


def test_band_search_tie_keeps_the_lower_code(nominal):
    parameters = shifted(nominal, 0.0)
    parameters.bands[2] = 3.2e9 + 10 * 6.25e6 + 1e3
    parameters.bands[3] = 3.2e9 - 10 * 6.25e6 + 1e3
    assert model.band_count(parameters, 2) - 512 == 10
    assert model.band_count(parameters, 3) - 512 == -10
    assert model.search_band(parameters) == (2, 20)


def test_parameters_round_trip(nominal, tmp_path):
    path = tmp_path / "tt.json"
    nominal.save(path)
    loaded = model.Parameters.load(path)
    assert np.array_equal(loaded.bands, nominal.bands)
    assert loaded.resistor == nominal.resistor
    assert model.bandwidth_margin(loaded, 190e6) == model.bandwidth_margin(nominal, 190e6)


# ---------------------------------------------------------------- plant

def between(cycles, kind, start, stop):
    """Edges of one kind from start up to stop; in exact lock an edge on an interval's end
    may come back in either cycle, so counts are taken between mid-cycle times."""
    edges = [edge for cycle in cycles for edge in getattr(cycle, kind)]
    return [(time, level) for time, level in edges if start <= time < stop]


def test_locked_plant_counts_and_stays(nominal):
    plant = model.Plant(nominal, vctrl=model.lock_voltage(nominal, 3))
    plant.band = 3
    cycles = run(plant, 130)
    for k in range(1, 129):
        feedback = between(cycles, "feedback_edges", (k + 0.1) * PERIOD, (k + 1.1) * PERIOD)
        assert [level for _, level in feedback] == [0, 1]
    assert len(between(cycles, "tap_edges", 1.1 * PERIOD, 129.1 * PERIOD)) == 512
    assert max(abs(cycle.error) for cycle in cycles) < 1e-15
    assert not any(cycle.outside for cycle in cycles)


def test_tap_hooks(nominal):
    counts = {}
    for rate in (1.0, 0.5, 0.0):
        plant = model.Plant(nominal, vctrl=model.lock_voltage(nominal, 3))
        plant.band = 3
        plant.tap_rate = rate
        counts[rate] = len(between(run(plant, 18), "tap_edges", 1.1 * PERIOD, 17.1 * PERIOD))
    assert counts == {1.0: 64, 0.5: 32, 0.0: 0}


def test_tap_phase_moves_the_tap_edges(nominal):
    plant = model.Plant(nominal, vctrl=model.lock_voltage(nominal, 3))
    plant.band = 3
    plant.tap_phase = 0.25
    edges = [time for cycle in run(plant, 4) for time, _ in cycle.tap_edges]
    assert np.mod(np.asarray(edges) / (PERIOD / 4), 1.0) == pytest.approx(0.5, abs=1e-6)


def test_disabled_plant_has_no_edges(nominal):
    plant = model.Plant(nominal)
    plant.enabled = False
    plant.hold = True
    cycles = run(plant, 4)
    assert not any(cycle.feedback_edges or cycle.tap_edges or cycle.high for cycle in cycles)
    assert cycles[-1].vctrl == pytest.approx(nominal.vmid)


def test_peak_detector_follows_trim(nominal):
    plant = model.Plant(nominal)
    plant.trim = 0
    assert not plant.cycle(PERIOD).high
    plant.trim = 15
    assert plant.cycle(2 * PERIOD).high


def test_held_plant_20_mhz_fast_slips_and_sets_outside(nominal):
    parameters = shifted(nominal, 3.22e9 - model.frequency(nominal, 3, nominal.vmid))
    plant = model.Plant(parameters)
    plant.band = 3
    plant.hold = True
    cycles = run(plant, 330)
    edges = sum(len(rising(cycle)) for cycle in cycles)
    assert edges == math.floor(331 * PERIOD * 3.22e9 / 32)
    assert sum(len(rising(cycle)) == 2 for cycle in cycles[1:]) == 2
    assert sum(cycle.outside for cycle in cycles) > 200
    assert cycles[-1].vctrl == pytest.approx(parameters.vmid)


def test_pinned_loop_20_mhz_slow_slips_and_sets_outside(nominal):
    top = nominal.bands[3].max()
    parameters = shifted(nominal, 3.18e9 - top)
    plant = model.Plant(parameters, vctrl=1.3)
    plant.band = 3
    cycles = run(plant, 400)
    late = cycles[-160:]
    assert 158 <= sum(len(rising(cycle)) for cycle in late) <= 159
    assert any(math.isnan(cycle.error) for cycle in late)
    assert sum(cycle.outside for cycle in late) > 80
    assert late[-1].vctrl > 1.6


def test_acquires_from_20_mv_off(nominal):
    voltage = model.lock_voltage(nominal, 3)
    plant = model.Plant(nominal, vctrl=voltage + 0.02)
    plant.band = 3
    cycles = run(plant, 300)
    assert max(abs(cycle.error) for cycle in cycles[-20:]) < 1e-12
    assert cycles[-1].vctrl == pytest.approx(voltage, abs=1e-3)
    assert cycles[-1].frequency == pytest.approx(3.2e9, rel=1e-5)


def test_reference_before_the_plant_fails(nominal):
    plant = model.Plant(nominal)
    plant.cycle(PERIOD)
    with pytest.raises(ValueError):
        plant.cycle(1.5 * PERIOD)


# ---------------------------------------------------------------- step response

@pytest.mark.parametrize("step", [50e-12, -50e-12])
def test_step_response_settles_with_its_sign(nominal, step):
    errors = model.step_response(nominal, 3, model.lock_voltage(nominal, 3), step=step, cycles=300)
    assert errors[0] == pytest.approx(-step, rel=1e-3)
    assert np.all(np.isfinite(errors))
    assert np.max(np.abs(errors[-20:])) < 0.01 * abs(step)

    # Overshoot of a 59 deg loop, on the far side of zero
    assert np.max(np.sign(step) * errors) > 0.05 * abs(step)



def charge_of_one_comparison(parameters, offset):
    """Charge put on vctrl by one comparison with fb `offset` late, the oscillator off."""
    plant = model.Plant(parameters, vctrl=0.9)
    plant.enabled = False
    cycle = model.Cycle()
    if offset > 0:
        plant._reference_edge(cycle, 0.0)
        plant._run(offset, cycle)
        plant._feedback_edge(cycle)
    else:
        plant._feedback_edge(cycle)
        plant._run(-offset, cycle)
        plant._reference_edge(cycle, -offset)
    plant._run(2e-6, cycle)
    assert not plant.up and not plant.down
    return (plant.vctrl - 0.9) * (parameters.c1 + parameters.c2)


@pytest.mark.parametrize("offset", [40e-12, -40e-12])
def test_pfd_gain_adds_to_the_charge_of_an_offset(nominal, offset):
    """A 1.25 pulse-width gain puts 1.25 times an offset's charge on vctrl, either sign."""
    quiet = dataclasses.replace(nominal, pump_leakage=np.zeros_like(nominal.pump_controls))
    plain = charge_of_one_comparison(quiet, offset)
    raised = charge_of_one_comparison(dataclasses.replace(quiet, gain_up=1.25, gain_down=1.25), offset)
    assert plain == pytest.approx(100e-6 * offset, rel=1e-3)
    assert raised == pytest.approx(1.25 * 100e-6 * offset, rel=1e-3)


def test_pfd_gain_of_the_leading_side_only(nominal):
    """Feedback late: the up pulse leads, so only the up side's gain acts."""
    quiet = dataclasses.replace(nominal, pump_leakage=np.zeros_like(nominal.pump_controls))
    late = charge_of_one_comparison(dataclasses.replace(quiet, gain_up=1.2, gain_down=0.9), 40e-12)
    early = charge_of_one_comparison(dataclasses.replace(quiet, gain_up=1.2, gain_down=0.9), -40e-12)
    assert late == pytest.approx(1.2 * 100e-6 * 40e-12, rel=1e-3)
    assert early == pytest.approx(-0.9 * 100e-6 * 40e-12, rel=1e-3)


def test_pfd_gain_scales_the_bandwidth(nominal):
    plain, _ = model.bandwidth_margin(nominal, 190e6)
    raised, _ = model.bandwidth_margin(dataclasses.replace(nominal, gain_up=1.25, gain_down=1.25), 190e6)
    assert raised / plain == pytest.approx(1.2, abs=0.08)


# ---------------------------------------------------------------- noise

def test_oscillator_noise_is_high_passed(nominal):
    frequencies = np.array([1e4, 1e8])
    sources = {"oscillator": ("oscillator", None, 1e-12)}
    shaped = model.closed_loop_noise(nominal, 190e6, frequencies, sources)["oscillator"]
    assert shaped[0] < 1e-3 * 1e-12
    assert shaped[1] == pytest.approx(1e-12, rel=0.01)


def test_pump_noise_in_band(nominal):
    density = 1e-22
    sources = {"pump": ("pump", None, density)}
    shaped = model.closed_loop_noise(nominal, 190e6, np.array([1e3]), sources)["pump"]
    share = nominal.reset_overlap * nominal.reference_hz
    assert shaped[0] == pytest.approx(share * density * (2 * np.pi * 32 / 100e-6) ** 2, rel=1e-3)


def test_control_noise_beyond_the_loop(nominal):
    density = 1e-16
    sources = {"control": ("control", None, density), "bias": ("bias", None, density)}
    shaped = model.closed_loop_noise(nominal, 190e6, np.array([2e8]), sources)
    free = density * (190e6 / 2e8) ** 2
    pair = (1 + (2 * np.pi * 2e8 * 20e3 * 170e-15) ** 2) / (1 + (2 * np.pi * 2e8 * 20e3 * 270e-15) ** 2)
    assert shaped["control"][0] == pytest.approx(free * pair, rel=0.01)
    assert shaped["bias"][0] < shaped["control"][0]


def test_unknown_noise_kind_fails(nominal):
    with pytest.raises(ValueError):
        model.closed_loop_noise(nominal, 190e6, np.array([1e6]), {"x": ("thermal", None, 1.0)})


# ---------------------------------------------------------------- spur

def test_spur_of_a_known_ripple_at_the_model_gain(nominal):
    gain = model.local_gains(nominal, 3, at=(model.lock_voltage(nominal, 3),))[0]
    time = np.linspace(0, 20 * PERIOD, 20 * 400 + 1)
    vctrl = 0.97 + 0.5e-3 * np.sin(2 * np.pi * time / PERIOD)
    expected = 20 * np.log10(gain * 0.5e-3 / (2 * 100e6))
    assert measure.spur_dbc(time, vctrl, 100e6, gain) == pytest.approx(expected, abs=0.02)


# ---------------------------------------------------------------- integer results kept

def test_integer_step_response_unchanged(nominal):
    saved = np.loadtxt(CASES / "integer_step.txt")
    voltage = model.lock_voltage(nominal, 3)
    for column, step in enumerate((50e-12, -50e-12)):
        response = model.step_response(nominal, 3, voltage, step=step, cycles=300)
        assert np.array_equal(response, saved[:, column])


def test_integer_acquisition_unchanged(nominal):
    saved = np.loadtxt(CASES / "integer_acquire.txt")
    plant = model.Plant(nominal, vctrl=model.lock_voltage(nominal, 3) + 0.05)
    plant.band = 3
    for k, row in enumerate(saved):
        cycle = plant.cycle(10e-9 * (k + 1))
        rises = rising(cycle)
        assert (0.0 if math.isnan(cycle.error) else cycle.error) == row[0]
        assert cycle.vctrl == row[1]
        assert (len(cycle.feedback_edges), len(cycle.tap_edges)) == (row[2], row[3])
        assert (rises[0] if rises else 0.0) == row[4]


def test_old_parameters_load_with_the_planned_values(nominal, tmp_path):
    path = tmp_path / "old.json"
    nominal.save(path)
    record = json.loads(path.read_text())
    for name in ("reference_duty", "doubler_delay", "prescaler_delay", "divider_delay", "r3", "c3",
                 "offset_current", "fractional_scale"):
        del record[name]
    path.write_text(json.dumps(record))
    loaded = model.Parameters.load(path)
    assert loaded.reference_duty == 0.5
    assert loaded.fractional_scale == 0.5
    assert loaded.c3 == nominal.c3 and loaded.r3 == nominal.r3


def test_third_pole_must_fit_in_c2(nominal):
    with pytest.raises(ValueError):
        dataclasses.replace(nominal, c3=nominal.c2)


# ---------------------------------------------------------------- fractional controls

def fractional_plant(parameters, band=3, source=None):
    plant = model.Plant(parameters, vctrl=model.lock_voltage(parameters, band))
    plant.band = band
    plant.fractional = True
    plant.doubler = True
    plant.modulus = source if source is not None else (lambda: 16)
    start = 16 / model.frequency(parameters, band, plant.seen)
    return plant, start


def test_offset_current_sets_the_reference_lead(nominal):
    # Settled lead is Ioff T / (Icp scale), 9 uA x 5 ns / 50 uA = 0.9 ns
    plant, start = fractional_plant(dataclasses.replace(nominal, offset_current=9e-6))
    errors = [plant.cycle(start + k * PERIOD / 2).error for k in range(3000)]
    assert np.allclose(errors[-50:], 0.9e-9, rtol=0.01)


def test_offset_sign_keeps_the_reference_leading(nominal):
    plant, start = fractional_plant(dataclasses.replace(nominal, offset_current=-9e-6))
    errors = [plant.cycle(start + k * PERIOD / 2).error for k in range(3000)]
    assert np.allclose(errors[-50:], -0.9e-9, rtol=0.01)


def test_modulus_source_sets_the_next_cycle(nominal):
    lengths = [15, 17, 16, 14, 18] * 200
    given = iter(lengths)
    plant, start = fractional_plant(nominal, source=lambda: next(given))
    cycles = [plant.cycle(start + k * PERIOD / 2) for k in range(600)]
    rises = np.array([time for cycle in cycles for time in rising(cycle)])
    spacing = np.diff(rises) * model.frequency(nominal, 3, plant.seen)

    # The first rise ends the fixed cycle; the source's first value sets the one after it
    assert np.allclose(spacing[400:500], lengths[400:500], atol=0.05)


def test_feedback_falls_half_its_cycle_after_rising(nominal):
    given = iter([17] * 2000)
    plant, start = fractional_plant(nominal, source=lambda: next(given))
    cycles = [plant.cycle(start + k * PERIOD / 2) for k in range(400)]
    edges = [edge for cycle in cycles for edge in cycle.feedback_edges][-40:]
    levels = [level for _, level in edges]
    assert levels == [levels[0], 1 - levels[0]] * 20
    times = np.array([time for time, _ in edges])
    high = [later - earlier for (earlier, level), (later, _) in zip(edges, edges[1:]) if level]
    assert np.allclose(np.array(high) * model.frequency(nominal, 3, plant.seen), 8.5, atol=0.05)
    assert times.size == 40


def test_bad_modulus_fails(nominal):
    plant, start = fractional_plant(nominal, source=lambda: 16.5)
    with pytest.raises(ValueError):
        for k in range(40):
            plant.cycle(start + k * PERIOD / 2)


def test_third_pole_switch_keeps_charge(nominal):
    plant = model.Plant(nominal, vctrl=0.8)
    plant.fractional = True
    assert plant.vctrl == pytest.approx(0.8) and plant.seen == pytest.approx(0.8)
    plant.modes = plant._filter.modes_for([0.7, 0.8, 1.0, 0.9])
    plant.fractional = False
    shared = ((nominal.c2 - nominal.c3) * 0.7 + nominal.c3 * 1.0) / nominal.c2
    assert plant.vctrl == pytest.approx(shared, abs=1e-12)


def test_fractional_pump_runs_at_half_current(nominal):
    plant = model.Plant(nominal, vctrl=0.9)
    plant.up = True
    full = plant._current()
    plant.fractional = True
    assert plant._current() == pytest.approx(0.5 * full - nominal.offset_current)


def test_cycle_end_given_and_checked(nominal):
    plant, start = fractional_plant(nominal)
    plant.cycle(start, end=start + 4.5e-9)
    assert plant.time == pytest.approx(start + 4.5e-9)
    with pytest.raises(ValueError):
        plant.cycle(start + 5e-9, end=start + 5e-9)
    plant.doubler = False
    plant.cycle(start + 5e-9)
    assert plant.time == pytest.approx(start + 15e-9)
