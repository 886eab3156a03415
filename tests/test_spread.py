# ============================================================================
# test_spread.py  Spread depth and rate from a modulus stream
# ============================================================================

import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches" / "logic"))
import spread  # noqa: E402

HALF = 3175


def quantised(levels):
    """First-order error-feedback quantiser: whole cycles with the levels' running sum."""
    total, out = 0.0, []
    for level in levels:
        total += level
        whole = np.floor(total)
        out.append(whole)
        total -= whole
    return np.array(out)


def down_spread(depth_ppm, half=HALF, top=16.0, periods=3, start=0):
    index = np.arange(2 * half * periods)
    return quantised(top * (1 - depth_ppm * 1e-6 * spread.triangle(index, 2 * half, start)))


# ---------------------------------------------------------------- known answers

def test_depth_and_rate():
    depth, rate = spread.spread_figures(down_spread(5000), 200e6)
    assert depth == pytest.approx(5000, abs=10)
    assert rate == pytest.approx(200e6 / (2 * HALF), rel=2e-3)


def test_half_depth_and_double_rate():
    depth, rate = spread.spread_figures(down_spread(2500, half=HALF // 2, periods=6, start=700), 200e6)
    assert depth == pytest.approx(2500, abs=10)
    assert rate == pytest.approx(200e6 / (2 * (HALF // 2)), rel=2e-3)


def test_rate_follows_the_feedback():
    _, fast = spread.spread_figures(down_spread(5000), 200e6)
    _, slow = spread.spread_figures(down_spread(5000), 100e6)
    assert fast == pytest.approx(2 * slow, rel=1e-6)


# ---------------------------------------------------------------- bad input

def test_no_spread_fails():
    with pytest.raises(ValueError):
        spread.spread_figures(quantised(np.full(20000, 15.85)), 200e6)


@pytest.mark.parametrize("stream", [np.array([]), np.full(900, 16.0), np.full((2, 9000), 16.0)])
def test_short_or_misshapen_fails(stream):
    with pytest.raises(ValueError):
        spread.spread_figures(stream, 200e6)


def test_garbled_fails():
    stream = down_spread(5000)
    stream[100] = np.nan
    with pytest.raises(ValueError):
        spread.spread_figures(stream, 200e6)
