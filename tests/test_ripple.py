# ============================================================================
# test_ripple.py  Known answers for the ripple bench's post script
# ============================================================================

import os
import subprocess
import sys

import numpy as np
import pytest

from artoq import measure
from artoq.ripple_post import RIPPLE_PEAK, RIPPLE_PERIOD, edge_shift_ps, figures

FREQUENCY = 3.2e9
VDD = 1.8
RECORD = 101e-9


def clock(shift=None, length=RECORD, points=64):
    """A rail-to-rail clock whose edges move by shift(t) seconds."""
    time = np.linspace(0, length, int(length * FREQUENCY * points) + 1)
    moved = time if shift is None else time - shift(time)
    phase = np.mod(moved * FREQUENCY, 1.0)
    edge = 0.1
    rise = np.clip(phase / edge, 0, 1)
    fall = np.clip((phase - 0.5) / edge, 0, 1)
    return time, VDD * (rise - fall)


def sine_shift(peak):
    return lambda time: peak * np.sin(2 * np.pi * time / RIPPLE_PERIOD)


def rail(peak=RIPPLE_PEAK, length=RECORD):
    time = np.linspace(0, length, 4001)
    return time, peak * np.sin(2 * np.pi * time / RIPPLE_PERIOD)


def copies(peaks):
    """Four clean outputs, then four rippled ones with the given peak shifts."""
    clean = [clock() for _ in peaks]
    rippled = [clock(sine_shift(peak)) for peak in peaks]
    return clean + rippled


# ---------------------------------------------------------------- figures

def test_sine_shift_reads_its_peak_to_peak():
    shift = edge_shift_ps(clock(), clock(sine_shift(1.2e-12)), VDD / 2)
    assert shift == pytest.approx(2.4, abs=0.01)


def test_worst_output_is_taken():
    shifts, ripple = figures(copies([0.5e-12, 1.5e-12, 0.2e-12, 1.0e-12]), rail(), VDD)
    assert max(shifts) == pytest.approx(3.0, abs=0.01)
    assert int(np.argmax(shifts)) == 1
    assert ripple == pytest.approx(RIPPLE_PEAK, rel=1e-3)


def test_constant_offset_is_no_shift():
    offset = sine_shift(0.5e-12)
    shift = edge_shift_ps(clock(), clock(lambda time: 3e-12 + offset(time)), VDD / 2)
    assert shift == pytest.approx(1.0, abs=0.01)


# ---------------------------------------------------------------- failures

def test_short_record_fails():
    short = 80e-9
    with pytest.raises(measure.WaveformError):
        edge_shift_ps(clock(length=short), clock(sine_shift(1e-12), length=short), VDD / 2)


def test_stuck_rippled_copy_fails():
    time, _ = clock()
    with pytest.raises(measure.WaveformError):
        edge_shift_ps(clock(), (time, np.zeros_like(time)), VDD / 2)


def test_rippled_copy_losing_edges_fails():
    time, value = clock(sine_shift(1e-12))
    value = np.where((time > 40e-9) & (time < 41e-9), 0.0, value)
    with pytest.raises(measure.WaveformError):
        edge_shift_ps(clock(), (time, value), VDD / 2)


def test_missing_rail_ripple_fails():
    with pytest.raises(measure.WaveformError):
        figures(copies([1e-12] * 4), rail(peak=0.0), VDD)


def test_identical_copies_fail_rather_than_read_zero():
    with pytest.raises(measure.WaveformError):
        figures(copies([0.0] * 4), rail(), VDD)


def test_missing_files_exit_with_an_error(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD=str(VDD))
    result = subprocess.run([sys.executable, "-m", "artoq.ripple_post"], env=environment,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "ripple_post" in result.stderr
    assert "edge_shift_ps" not in result.stdout
