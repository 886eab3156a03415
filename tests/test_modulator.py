# ============================================================================
# test_modulator.py  Modulator mirror's known answers, and the RTL against it
# ============================================================================

import pathlib
import re
import subprocess

import numpy as np
import pytest

from artoq import modulator
from artoq import sequence
from artoq.modulator import DITHER, DOUBLER, FRACTIONAL, SPREAD

TOP = 1 << 24


def plain(x):
    """MASH 1-1-1 by its recurrences, one cycle at a time."""
    a1 = a2 = a3 = 0
    c2_last = c3_last = c3_before = 0
    y = []
    for value in x:
        a1 += int(value)
        c1, a1 = a1 >> 24, a1 % TOP
        a2 += a1
        c2, a2 = a2 >> 24, a2 % TOP
        a3 += a2
        c3, a3 = a3 >> 24, a3 % TOP
        y.append(c1 + c2 - c2_last + c3 - 2 * c3_last + c3_before)
        c2_last, c3_before, c3_last = c2, c3_last, c3
    return np.array(y)


def register_bits(count):
    """Bit 0 of the 23-bit register shifted up with s[22] ^ s[17] into bit 0."""
    state, bits = modulator.SEED, []
    for _ in range(count):
        bits.append(state & 1)
        state = ((state << 1) | (((state >> 22) ^ (state >> 17)) & 1)) & ((1 << 23) - 1)
    return np.array(bits)


# ---------------------------------------------------------------- known answers

def test_word_zero_gives_zero():
    part, correction = modulator.classic(0, DOUBLER, 5000)
    assert not part.any() and not correction.any()


def test_word_one_carries_at_464_and_585():
    # a3[n] = (n+1)(n+2)(n+3)/6 reaches 2^24 at n = 464 and 2^25 at 585
    _, y = modulator.classic(1, DOUBLER, 600)
    expected = np.zeros(600, dtype=np.int64)
    expected[464:467] = (1, -2, 1)
    expected[585:588] = (1, -2, 1)
    assert np.array_equal(y, expected)


def test_half_word_period_four():
    _, y = modulator.classic(1 << 23, DOUBLER, 400)
    assert np.array_equal(y, np.tile([0, 2, -1, 1], 100))


def test_top_word():
    part, y = modulator.classic(modulator.word(15, TOP - 1), DOUBLER, 1000)
    assert (part == 15).all()
    # every stage carries from the second cycle on
    assert np.array_equal(y[:5], (0, 3, 0, 1, 1))
    assert y.sum() == 1000


@pytest.mark.parametrize("fraction", [0, 1, 2, 3, 1 << 23, TOP - 3, TOP - 2, TOP - 1, 0x123456, 0xABCDEF])
@pytest.mark.parametrize("mode", [DOUBLER, DOUBLER | DITHER])
def test_plain_recurrences_agree(fraction, mode):
    w0 = modulator.word(16, fraction)
    part, y = modulator.classic(w0, mode, 3000)
    x = fraction + modulator.dither(mode, 3000)
    assert (part == 16).all()
    assert np.array_equal(y, plain(x))


def test_lfsr_is_the_register():
    assert np.array_equal(modulator.lfsr_bits(5000), register_bits(5000))


def test_dither_off_is_zero():
    assert not modulator.dither(DOUBLER | SPREAD, 100).any()


# ---------------------------------------------------------------- range and mean

@pytest.mark.parametrize("seed", range(6))
def test_correction_range(seed):
    generator = np.random.default_rng(seed)
    for _ in range(4):
        w0 = modulator.word(int(generator.integers(15, 17)), int(generator.integers(0, TOP)))
        mode = int(generator.integers(0, 16))
        _, y = modulator.classic(w0, mode, 20000)
        assert y.min() >= -3 and y.max() <= 4


@pytest.mark.parametrize("fraction", [1, 1000, 1 << 23, TOP - 1, 0x5A5A5A])
@pytest.mark.parametrize("mode", [DOUBLER, DOUBLER | DITHER])
def test_mean_follows_word(fraction, mode):
    # Sum of y telescopes to the first stage's carries, floor(sum x / 2^24),
    # plus at most c2 and c3 - c3' of the last cycle
    count = 1 << 20
    w0 = modulator.word(16, fraction)
    _, y = modulator.classic(w0, mode, count)
    total = count * fraction + int(modulator.dither(mode, count).sum())
    assert abs(int(y.sum()) - total / TOP) <= 3


def test_dither_adds_half_a_step():
    bits = modulator.lfsr_bits(1 << 20)
    assert abs(bits.mean() - 0.5) < 0.002


# ---------------------------------------------------------------- spread

@pytest.mark.parametrize("integer, fraction", [(15, 0xC00000), (16, 0), (16, 0x400000)])
@pytest.mark.parametrize("doubler", [True, False])
def test_spread_depth_and_period(integer, fraction, doubler):
    w0 = modulator.word(integer, fraction)
    mode = FRACTIONAL | SPREAD | (DOUBLER if doubler else 0)
    half = modulator.half_period(doubler)
    offset = modulator.offsets(w0, mode, 4 * half + 1)
    # back to zero exactly after each period, peak after each half
    assert offset[0] == 0 and offset[2 * half] == 0 and offset[4 * half] == 0
    assert np.argmax(offset) == half
    depth_ppm = (offset.max() >> 8) / w0 * 1e6
    assert 4990 < depth_ppm < 5010
    comparison = 200e6 if doubler else 100e6
    rate = comparison / (2 * half)
    assert 31.4e3 < rate < 31.6e3
    # the step is floor(D x 256 / H) within 0.05%
    exact = modulator.depth(w0) * 256 // half
    assert abs(modulator.increment(w0, doubler) / exact - 1) < 0.0005


def test_spread_falls_below_word():
    w0 = modulator.word(16, 0)
    w = modulator.words(w0, FRACTIONAL | DOUBLER | SPREAD, 6350)
    assert w.max() == w0 and w.min() < w0 - 80000


def test_stream_latency():
    w0 = modulator.word(16, 0x345678)
    part, y = modulator.classic(w0, DOUBLER | DITHER, 100)
    stream = modulator.stream(w0, DOUBLER | DITHER, 100 + modulator.LATENCY)
    assert (stream[:modulator.LATENCY] == 16).all()
    assert np.array_equal(stream[modulator.LATENCY:], part + y)


def test_band_targets():
    assert modulator.band_targets(modulator.word(16, 0), 0) == (512, 1024)
    assert modulator.band_targets(modulator.word(15, 0xC00000), DOUBLER) == (512, 1024)
    assert modulator.band_targets(modulator.word(16, 0), FRACTIONAL | DOUBLER) == (512, 1024)
    assert modulator.band_targets(modulator.word(15, 0xC00000), FRACTIONAL | DOUBLER) == (504, 1008)
    assert modulator.band_targets(modulator.word(16, 0x400000), FRACTIONAL | DOUBLER) == (520, 1040)
    # centre 2501 ppm below 16: 32 x 15.960 = 510.7, 64 x 15.960 = 1021.4
    assert modulator.band_targets(modulator.word(16, 0), FRACTIONAL | DOUBLER | SPREAD) == (511, 1021)
    assert modulator.band_targets(modulator.word(32, 0), FRACTIONAL) == (512, 1024)


# ---------------------------------------------------------------- RTL

RTL_CASES = [
    (modulator.word(16, 0), DOUBLER, 2000),
    (modulator.word(16, 1), DOUBLER, 2000),
    (modulator.word(16, 1 << 23), DOUBLER | DITHER, 3000),
    (modulator.word(15, TOP - 1), FRACTIONAL | DOUBLER | DITHER, 3000),
    (modulator.word(16, 0x0001F4), FRACTIONAL | DOUBLER, 3000),
    (modulator.word(16, 0x123456), FRACTIONAL | DOUBLER | SPREAD, 13000),
    (modulator.word(16, 0x400000), FRACTIONAL | SPREAD | DITHER, 7000),
    (modulator.word(15, 0xC00000), FRACTIONAL | DOUBLER | SPREAD | DITHER, 13000),
]


@pytest.mark.parametrize("w0, mode, cycles", RTL_CASES)
def test_rtl_stream_equals_mirror(tmp_path, w0, mode, cycles):
    found = sequence.modulus_stream(tmp_path, w0, mode, cycles)
    expected = modulator.stream(w0, mode, cycles)
    mismatches = np.nonzero(found != expected)[0]
    assert mismatches.size == 0, f"first mismatch at {mismatches[:5]}: {found[mismatches[:5]]} against {expected[mismatches[:5]]}"


def test_sequence_raises_on_bad_input(tmp_path):
    with pytest.raises(sequence.SequenceError):
        sequence.modulus_stream(tmp_path, 1 << 30, 0, 10)


TARGET_BENCH = pathlib.Path(__file__).resolve().parent / "cases" / "target_bench.sv"


@pytest.mark.parametrize("w0, mode", [
    (modulator.word(16, 0), DOUBLER | SPREAD),
    (modulator.word(16, 0), FRACTIONAL | DOUBLER | SPREAD),
    (modulator.word(15, 0xC00000), FRACTIONAL | DOUBLER),
    (modulator.word(16, 0x400000), FRACTIONAL | DOUBLER | SPREAD),
    (modulator.word(16, 0x123456), FRACTIONAL | SPREAD),
    (modulator.word(32, 0x7FFFFF), FRACTIONAL),
    (modulator.word(63, 0xFFFFFF), FRACTIONAL | DOUBLER),
])
def test_rtl_targets_and_step_equal_mirror(tmp_path, w0, mode):
    bench = TARGET_BENCH
    image = tmp_path / "target.vvp"
    build = subprocess.run([sequence.tool("iverilog"), "-g2012", "-o", str(image), str(bench),
                            str(sequence.ROOT / "rtl" / "channel_setup.sv")], capture_output=True, text=True)
    assert build.returncode == 0, build.stdout + build.stderr
    run = subprocess.run([sequence.tool("vvp"), "-n", str(image), f"+word={w0}", f"+mode={mode}"],
                         capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    found = re.findall(r"^targets (\d+) (\d+) step (\d+)$", run.stdout, re.MULTILINE)
    assert len(found) == 1, run.stdout
    trial, check, step = map(int, found[0])
    assert (trial, check) == modulator.band_targets(w0, mode)
    assert step == modulator.increment(w0, bool(mode & DOUBLER))
