"""Parameter fits from block simulations, for the channel model."""

import math

import numpy as np

from incus_model import PHASE


class FitError(Exception):
    pass


def _finite(*arrays):
    for array in arrays:
        if len(array) == 0 or not np.all(np.isfinite(array)):
            raise FitError("empty or non-finite data")


def slope_factor(v_gs, current, at, u_t):
    """n = 1 / (U_T dln(I)/dV_gs) at the drain current `at`, from a gate sweep."""
    v_gs = np.asarray(v_gs, float)
    current = np.asarray(current, float)
    _finite(v_gs, current)
    if np.any(current <= 0) or np.any(np.diff(v_gs) <= 0):
        raise FitError("sweep must rise in v_gs with positive current")
    log_i = np.log(current)
    if not log_i.min() < math.log(at) < log_i.max():
        raise FitError(f"{at:.3g} A is outside the sweep")
    near = np.abs(log_i - math.log(at)) < 0.5
    if near.sum() < 3:
        raise FitError("too few points near the operating current")
    slope = np.polyfit(v_gs[near], log_i[near], 1)[0]
    if slope <= 0:
        raise FitError("current does not rise with v_gs")
    return 1 / (u_t * slope)


def tanh_range(v_d, current, i_tail=None):
    """Fit i = I_t tanh(v_d / V_l) + i_off, I_t given or fitted; returns (I_t, V_l, i_off)."""
    v_d = np.asarray(v_d, float)
    current = np.asarray(current, float)
    _finite(v_d, current)
    span = np.max(np.abs(v_d))
    best = None
    for v_lin in np.geomspace(span / 200, span * 2, 400):
        if i_tail is None:
            basis = np.column_stack([np.tanh(v_d / v_lin), np.ones_like(v_d)])
            coef, _, _, _ = np.linalg.lstsq(basis, current, rcond=None)
        else:
            coef = (i_tail, float(np.mean(current - i_tail * np.tanh(v_d / v_lin))))
        error = np.sum((coef[0] * np.tanh(v_d / v_lin) + coef[1] - current) ** 2)
        if best is None or error < best[0]:
            best = (error, coef[0], v_lin, coef[1])
    _, i_tail, v_lin, offset = best
    if i_tail <= 0:
        raise FitError("output current falls with v_d: sign of the pair swapped")
    return i_tail, v_lin, offset


def tail_unit(codes, tails):
    """I_tail = (code + 1) unit, least squares; the worst relative misfit comes back too."""
    steps = np.asarray(codes, float) + 1
    tails = np.asarray(tails, float)
    _finite(steps, tails)
    unit = float(np.sum(tails * steps) / np.sum(steps * steps))
    misfit = float(np.max(np.abs(tails / (unit * steps) - 1)))
    return unit, misfit


def compression_current(small, large):
    """Amplitude a_c of g(a) = g0 / sqrt(1 + (a / a_c)^2) from two (amplitude, gain) points."""
    (a_small, g_small), (a_large, g_large) = small, large
    if not 0 < a_small < a_large or g_small <= 0 or g_large <= 0:
        raise FitError("need two rising amplitudes with positive gains")
    slope = (1 / g_large ** 2 - 1 / g_small ** 2) / (a_large ** 2 - a_small ** 2)
    if slope <= 0:
        return math.inf
    intercept = 1 / g_small ** 2 - slope * a_small ** 2
    if intercept <= 0:
        raise FitError("gain falls faster than the compression law allows")
    return math.sqrt(intercept / slope)


def split_means(t, current, frequency):
    """Means over whole periods of a rectified current in the half periods of each sign.

    The halves follow the output's own lag behind sin(2 pi f t), found as the shift of
    |sin| that best matches the output, so that a slow copy does not move charge from one
    half into the other.
    """
    t = np.asarray(t, float)
    current = np.asarray(current, float)
    _finite(t, current)
    periods = math.floor((t[-1] - t[0]) * frequency + 1e-6)
    if periods < 1:
        raise FitError("less than one whole period")
    grid = t[0] + np.arange(720 * periods) / (720 * frequency)
    sampled = np.interp(grid, t, current)
    phase = 2 * np.pi * frequency * grid
    lags = np.radians(np.arange(0, 90, 0.5))
    match = [np.corrcoef(np.abs(np.sin(phase - lag)), sampled)[0, 1] for lag in lags]
    lag = lags[int(np.argmax(match))]
    positive = np.sin(phase - lag) > 0
    return (float(np.sum(sampled * positive) / len(grid)), float(np.sum(sampled * ~positive) / len(grid)),
            float(np.degrees(lag)))


# the mean of both halves is what the envelope carries: it counts more than their split
TOTAL_WEIGHT = 3.0


def _rectifier_basis(amplitude, offset, dead_zone):
    x = amplitude * np.sin(PHASE)
    positive = np.sin(PHASE) > 0
    branches = [np.maximum(x - offset - dead_zone, 0.0), np.maximum(offset - x - dead_zone, 0.0),
                np.ones_like(x)]
    rows = [[np.sum(branch * half) / len(x) for branch in branches] for half in (positive, ~positive)]
    rows.append([TOTAL_WEIGHT * (a + b) for a, b in zip(*rows)])
    return rows


def rectifier(amplitudes, positive_means, negative_means):
    """Fit (g+, g-, offset, dead zone, idle) to per-half means at several amplitudes.

    Each mean is weighted by the amplitude's total, so that the small tones, where a dead
    zone or an offset shows, count as much as the large ones.
    """
    amplitudes = np.asarray(amplitudes, float)
    positive_means = np.asarray(positive_means, float)
    negative_means = np.asarray(negative_means, float)
    _finite(amplitudes, positive_means, negative_means)
    if len(amplitudes) < 4 or not len(amplitudes) == len(positive_means) == len(negative_means):
        raise FitError("need at least four amplitudes with both half means")
    target = np.column_stack([positive_means, negative_means,
                              TOTAL_WEIGHT * (positive_means + negative_means)]).ravel()
    weight = 1 / np.repeat(np.maximum(np.abs(positive_means + negative_means),
                                      1e-3 * np.max(np.abs(target))), 3)
    # a crossover wider than the smallest tone is no rectifier: it would trade offset for
    # overlap and give the same means from nonsense parameters
    overlap = np.min(amplitudes[amplitudes > 0])
    best = None
    span = np.max(amplitudes) / 2
    for _ in range(5):
        centre = (0.0, 0.0) if best is None else (best[1], best[2])
        for offset in centre[0] + np.linspace(-span, span, 41):
            for dead_zone in centre[1] + np.linspace(-span, span, 41):
                if dead_zone < -overlap:
                    continue
                basis = np.array([row for a in amplitudes for row in _rectifier_basis(a, offset, dead_zone)])
                coef, _, _, _ = np.linalg.lstsq(basis * weight[:, None], target * weight, rcond=None)
                error = np.sum(((basis @ coef - target) * weight) ** 2)
                if best is None or error < best[0]:
                    best = (error, offset, dead_zone, coef)
        span /= 8
    _, offset, dead_zone, (g_positive, g_negative, idle) = best
    if min(g_positive, g_negative) < -0.05:
        raise FitError(f"a half has a negative gain: g+ {g_positive:.3g}, g- {g_negative:.3g}")
    return dict(gain_positive=float(g_positive), gain_negative=float(g_negative),
                offset=float(offset), dead_zone=float(dead_zone), idle=float(idle))


def power_law(x, y, i_ref=1e-9):
    """y = gain i_ref (x / i_ref)^exponent + offset, fitted in relative error."""
    x = np.asarray(x, float)
    y = np.asarray(y, float)
    _finite(x, y)
    if len(x) < 4 or np.any(x <= 0) or np.any(y <= 0):
        raise FitError("need four or more points with positive input and output")
    best = None
    for exponent in np.linspace(0.8, 1.2, 801):
        basis = np.column_stack([i_ref * (x / i_ref) ** exponent, np.ones_like(x)]) / y[:, None]
        coef, _, _, _ = np.linalg.lstsq(basis, np.ones_like(x), rcond=None)
        error = np.sum((basis @ coef - 1) ** 2)
        if best is None or error < best[0]:
            best = (error, exponent, coef)
    _, exponent, (gain, offset) = best
    if not 0.81 < exponent < 1.19:
        raise FitError(f"exponent {exponent:.3f} at the end of its range")
    return float(gain), float(exponent), float(offset)


def corner_frequency(f, magnitude):
    """First frequency where a low-pass magnitude falls 3 dB under its first point."""
    f = np.asarray(f, float)
    magnitude = np.asarray(magnitude, float)
    _finite(f, magnitude)
    level = magnitude[0] / math.sqrt(2)
    below = np.nonzero(magnitude < level)[0]
    if len(below) == 0 or below[0] == 0:
        raise FitError("no -3 dB point in the sweep")
    k = below[0]
    return float(np.exp(np.interp(level, [magnitude[k], magnitude[k - 1]],
                                  [math.log(f[k]), math.log(f[k - 1])])))
