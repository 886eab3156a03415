# ============================================================================
# modulator.py  Bit-exact mirror of the fractional modulator
# ============================================================================

"""The fractional-N modulator of rtl/modulator.sv, bit for bit.

The word W0 = INT x 2^24 + FRAC. With the spread on, the word falls from W0
by offset >> 8 and back over 2H feedback cycles, the offset rising by the step
I each cycle of the first half period and falling by I in the second. A MASH
1-1-1 of 24-bit accumulators takes x[n] = (W[n] mod 2^24) + d[n], d the
dither bit, and gives

    y[n] = c1[n] + c2[n] - c2[n-1] + c3[n] - 2 c3[n-1] + c3[n-2],  -3 .. +4

and the modulus P[n] + y[n], P[n] = W[n] >> 24. The divider sees that stream
LATENCY edges late: element k of stream() is the modulus after the k-th
rising feedback edge from the first with the modulator running, which sets
the length of the cycle after the next.
"""

import numpy as np

FRACTION_BITS = 24
MODULUS = 1 << FRACTION_BITS
LATENCY = 42
INTEGER_MODULUS = 32

# MODE register bits
FRACTIONAL, DOUBLER, SPREAD, DITHER = 1, 2, 4, 8

# Spread: depth D = W0 x 1311 >> 18 (5001 ppm), half period H in feedback
# cycles; the step I = W0 x 423 >> 20 with the doubler, >> 19 without, is
# the RTL's constant multiply for floor(D x 256 / H)
DEPTH_MULTIPLIER = 1311
DEPTH_SHIFT = 18
OFFSET_FRACTION_BITS = 8
STEP_MULTIPLIER = 423


def half_period(doubler):
    return 3175 if doubler else 1587


def step_shift(doubler):
    return 20 if doubler else 19


# Dither: 23-bit Fibonacci LFSR, x^23 + x^18 + 1, shifted up, new bit in 0
LFSR_BITS = 23
LFSR_TAPS = (23, 18)
SEED = 0x5A3C17


def word(integer, fraction):
    """W0 from INT and FRAC."""
    return (int(integer) << FRACTION_BITS) + int(fraction)


def depth(w0):
    """Nominal spread depth D in FRAC units."""
    return (int(w0) * DEPTH_MULTIPLIER) >> DEPTH_SHIFT


def increment(w0, doubler):
    """Offset step per feedback cycle, with 8 fraction bits."""
    return (int(w0) * STEP_MULTIPLIER) >> step_shift(doubler)


# ---------------------------------------------------------------- spread

def triangle(count, doubler):
    """Steps taken by cycle n: n rising to H over the first half period, back to 0."""
    half = half_period(doubler)
    phase = np.arange(count, dtype=np.int64) % (2 * half)
    return np.where(phase <= half, phase, 2 * half - phase)


def offsets(w0, mode, count):
    """offset[n], 8 fraction bits; zero with the spread off."""
    if not mode & SPREAD:
        return np.zeros(count, dtype=np.int64)
    doubler = bool(mode & DOUBLER)
    return increment(w0, doubler) * triangle(count, doubler)


def words(w0, mode, count):
    """W[n] = W0 - (offset[n] >> 8)."""
    return int(w0) - (offsets(w0, mode, count) >> OFFSET_FRACTION_BITS)


# ---------------------------------------------------------------- dither

def lfsr_bits(count):
    """Bit 0 of the LFSR in cycle n, from the seed in cycle 0.

    The register shifts up with s[22] ^ s[17] into bit 0, so bit 0 obeys
    z[n] = z[n-23] ^ z[n-18], with z[-j] = bit j of the seed.
    """
    history = LFSR_BITS - 1
    z = np.zeros(count + history, dtype=np.int8)
    z[:history + 1] = [(SEED >> j) & 1 for j in range(history, -1, -1)]
    far, near = LFSR_TAPS
    # each bit depends on bits at least 18 back, so 18 are filled at a time
    for n in range(history + 1, count + history, near):
        end = min(n + near, count + history)
        z[n:end] = z[n - far:end - far] ^ z[n - near:end - near]
    return z[history:history + count].astype(np.int64)


def dither(mode, count):
    """d[n], zero with the dither off."""
    if not mode & DITHER:
        return np.zeros(count, dtype=np.int64)
    return lfsr_bits(count)


# ---------------------------------------------------------------- MASH

def accumulate(x):
    """One 24-bit accumulator from zero: its new content and carry each cycle."""
    total = np.cumsum(x, dtype=np.int64)
    wraps = total >> FRACTION_BITS
    carry = np.diff(wraps, prepend=0)
    return total & (MODULUS - 1), carry


def delayed(signal, cycles):
    """signal[n - cycles], zero before the clear."""
    return np.concatenate([np.zeros(cycles, dtype=np.int64), signal[:len(signal) - cycles]])


def mash(x):
    """Classic MASH 1-1-1 output y[n] for the input x[n]."""
    first, c1 = accumulate(x)
    second, c2 = accumulate(first)
    _, c3 = accumulate(second)
    return c1 + c2 - delayed(c2, 1) + c3 - 2 * delayed(c3, 1) + delayed(c3, 2)


def classic(w0, mode, count):
    """Integer part P[n] and correction y[n] of the first count cycles."""
    w = words(w0, mode, count)
    x = (w & (MODULUS - 1)) + dither(mode, count)
    return w >> FRACTION_BITS, mash(x)


def stream(w0, mode, count):
    """Modulus after each rising feedback edge from the first one running.

    The first LATENCY values are INT, then P[n] + y[n], in the six bits of
    the divider's port.
    """
    integer = int(w0) >> FRACTION_BITS
    part, correction = classic(w0, mode, max(count - LATENCY, 0))
    late = np.full(min(count, LATENCY), integer, dtype=np.int64)
    return np.concatenate([late, part + correction]) & 63


def band_targets(w0, mode):
    """Band search's trial and check targets, both-edge tap counts.

    32 N and 64 N rounded (16 N and 32 N without the doubler), N the word or,
    with the spread, its centre W0 - D/2; 512 and 1024 in integer mode.
    """
    if not mode & FRACTIONAL:
        return 512, 1024
    twice_centre = 2 * int(w0) - (depth(w0) if mode & SPREAD else 0)
    shift = 19 if mode & DOUBLER else 20
    check = (twice_centre + (1 << (shift - 1))) >> shift
    trial = (twice_centre + (1 << shift)) >> (shift + 1)
    return min(trial, 2047), min(check, 2047)


def mean_ratio(w0, mode, count):
    """Mean modulus over count cycles, classic (no latency)."""
    part, correction = classic(w0, mode, count)
    return float(np.mean(part + correction))
