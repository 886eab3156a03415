# ============================================================================
# test_loopbench.py  Known answers for the loop bench's lock figures
# ============================================================================

import numpy as np
import pytest

from artoq import loopbench, measure

VDD = 1.8
PERIOD = 10e-9


def clock(delay, cycles=30):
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


@pytest.mark.parametrize("late", [12e-12, -12e-12])
def test_lock_figures_keep_sign_and_size(late):
    figures = loopbench.lock_figures(waves(late), VDD)
    assert figures["lock_error_ps"] == pytest.approx(12, abs=0.05)
    assert figures["static_offset_ps"] == pytest.approx(late * 1e12, abs=0.05)


def test_power_and_lock_voltage():
    figures = loopbench.lock_figures(waves(0, current=-10e-3, vctrl=0.97), VDD)
    assert figures["power_mw"] == pytest.approx(18.0, rel=1e-3)
    assert figures["vctrl_lock_v"] == pytest.approx(0.97, rel=1e-6)


def test_worst_cycle_is_taken_not_the_mean():
    data = waves(0)
    time, value = data[1]
    late = clock(1e-9 + 30e-12)[1]
    window = (time > 25 * PERIOD) & (time < 26 * PERIOD)
    data[1] = (time, np.where(window, late, value))
    figures = loopbench.lock_figures(data, VDD)
    assert figures["lock_error_ps"] == pytest.approx(30, abs=0.1)
    assert figures["static_offset_ps"] == pytest.approx(1.5, abs=0.1)


def test_missing_feedback_fails():
    data = waves(0)
    time = data[1][0]
    data[1] = (time, np.zeros_like(time))
    with pytest.raises(measure.WaveformError):
        loopbench.lock_figures(data, VDD)
