# ============================================================================
# spread.py  Spread depth and rate from a modulus stream
# ============================================================================

import numpy as np
from scipy import optimize

BLOCK = 32               # cycles averaged for the coarse search
PERIODS = 400            # trial periods, log spaced
STARTS = 48              # trial phases a period
RESIDUAL_LIMIT = 4.0     # quantiser's bound on the running sum, cycles


def triangle(index, period, start):
    """Unit triangle, 0 at start, 1 half a period on."""
    phase = ((index - start) / period) % 1.0
    return 2 * np.minimum(phase, 1 - phase)


def ramp(index, period, start):
    """Running sum of the unit triangle from start."""
    turns = (index - start) / period
    whole = np.floor(turns)
    phase = turns - whole
    part = np.where(phase <= 0.5, phase ** 2, 0.5 - (1 - phase) ** 2)
    return period * (whole * 0.5 + part)


def spread_figures(stream, feedback_hz, shortest=1000):
    """(depth in ppm of the top modulus, rate in Hz) of a triangular spread.

    The stream is the modulus of consecutive feedback cycles. A coarse search fits a
    triangle to block means over trial periods from shortest cycles to two thirds of
    the stream; the fit is then refined on the running sum, whose quantisation error
    stays within a few cycles, so the MASH noise does not bias the depth. Raises
    ValueError on a garbled stream, one shorter than 1.5 shortest periods, or one in
    which no triangle stands above the quantisation error.
    """
    x = np.asarray(stream, dtype=float)
    if x.ndim != 1 or x.size < 1.5 * shortest or not np.all(np.isfinite(x)):
        raise ValueError("a spread needs a finite stream of at least 1.5 periods")
    if not feedback_hz > 0:
        raise ValueError("the feedback rate must be positive")

    # Coarse search on block means
    count = x.size // BLOCK
    blocks = x[:count * BLOCK].reshape(count, BLOCK).mean(axis=1)
    centres = np.arange(count) * BLOCK + (BLOCK - 1) / 2
    centred = blocks - blocks.mean()
    best = (np.inf, None)
    for period in np.geomspace(shortest, x.size / 1.5, PERIODS):
        starts = np.linspace(0, period, STARTS, endpoint=False)
        shapes = triangle(centres[None, :], period, starts[:, None])
        shapes -= shapes.mean(axis=1, keepdims=True)
        slopes = (shapes @ centred) / np.einsum("ij,ij->i", shapes, shapes)
        residuals = np.sum((centred[None, :] - slopes[:, None] * shapes) ** 2, axis=1)
        i = int(np.argmin(residuals))
        if residuals[i] < best[0]:
            best = (residuals[i], (period, starts[i], -slopes[i]))
    period, start, depth = best[1]
    if depth < 0:
        depth, start = -depth, start + period / 2
    top = blocks.mean() + depth / 2

    # Refined on the running sum
    index = np.arange(1, x.size + 1)
    phase = np.cumsum(x)

    def error(parameters):
        top, depth, period, start, constant = parameters
        return top * index - depth * ramp(index, period, start) + constant - phase

    fit = optimize.least_squares(error, [top, depth, period, start, 0.0],
                                 x_scale=[1e-3, 1e-3, period / 100, period / 100, 1.0])
    top, depth, period, start, _ = fit.x
    if depth < 0:
        depth, top = -depth, top - depth
    swing = depth * period / 8
    if not fit.success or swing < 2 * RESIDUAL_LIMIT or np.max(np.abs(fit.fun)) > RESIDUAL_LIMIT:
        raise ValueError(f"no triangle above the quantisation error (swing {swing:.2f} cycles, "
                         f"residual {np.max(np.abs(fit.fun)):.2f})")
    return depth / top * 1e6, feedback_hz / period
