"""Estimates of the bit error rate and the horizontal opening from the cursors, the noise and the jitter.

Every pattern of the cursors from the first to h_EXACT (h0 aside) is counted, each with the same
weight; the cursors after h_EXACT, each small, are taken as Gaussian with their summed power. A decision
errs when the signal less the threshold, plus Gaussian noise, falls short of the latch's sensitivity.
The noise of a pattern adds the front end's noise sigma, the later cursors and the random jitter times
the pattern's slope:
    sigma^2 = noise^2 + sum over k > EXACT of h_k^2 + (rj * dx/dtau)^2
The data latch's tap takes its share of h1, after a toggle or after a repeat of the previous decision
as each pattern has it; the previous decisions are taken as right.
"""
import itertools

import numpy as np
from scipy.special import log_ndtr, logsumexp

from model.cursors import CursorError, FWHM_PER_SIGMA

LOG10 = np.log(10.0)
EXACT = 10


def noise_rms(frequency, density, width):
    """The noise sigma that a latch with a Gaussian aperture of FWHM `width` sees, from the noise density
    (V/sqrt(Hz)) on a uniform grid that starts one step above DC; the first step stands for DC to it.

        sigma^2 = integral of S(f)^2 |A(f)|^2 df,  A(f) = exp(-2 pi^2 sigma_a^2 f^2)"""
    frequency, density = np.asarray(frequency, dtype=float), np.asarray(density, dtype=float)
    if frequency.ndim != 1 or frequency.shape != density.shape or len(frequency) < 8:
        raise CursorError("a noise spectrum needs matching frequency and density arrays")
    step = frequency[0]
    if step <= 0 or not np.allclose(np.diff(frequency), step, rtol=1e-6) or not np.all(np.isfinite(density)) \
            or np.any(density < 0):
        raise CursorError("a noise spectrum must lie on a uniform grid from one step above DC, with finite densities")
    if not (np.isfinite(width) and width > 0):
        raise CursorError(f"an aperture needs a positive width, not {width}")
    sigma_a = width / FWHM_PER_SIGMA
    filtered = density ** 2 * np.exp(-4 * np.pi ** 2 * sigma_a ** 2 * frequency ** 2)
    return float(np.sqrt(np.sum(filtered) * step))


def patterns(count):
    """Every sequence of count symbols of +-1, as rows."""
    return np.array(list(itertools.product((-1.0, 1.0), repeat=count)))


def log10_ber(time, y, taus, ui, first, last, tap_shifts, threshold, sensitivity, noise, jitter):
    """log10 of the estimated bit error rate at each aperture-centre time in taus.

    time, y: the pulse through the aperture (mV); tap_shifts: the tap's share in mV (its fraction times
    tap_mv) after a toggle and after a repeat of the previous decision; threshold: the data latch's net threshold in mV (trimmed offset plus TIA offset); noise in mV
    rms, jitter in seconds rms."""
    shifts = np.asarray(tap_shifts, dtype=float)
    if not (noise > 0 and jitter >= 0 and np.isfinite(threshold) and shifts.shape == (2,)
            and np.all(np.isfinite(shifts))):
        raise CursorError("the estimate needs a positive noise, a finite threshold and two tap shares")
    k = np.array([index for index in range(first, min(last, EXACT) + 1) if index != 0])
    later = np.arange(EXACT + 1, last + 1)
    if 1 not in k or 2 not in k:
        raise CursorError("the estimate needs h1 and h2")
    slope = np.gradient(y, time)
    every = patterns(len(k))
    s1, s2 = every[:, k == 1][:, 0], every[:, k == 2][:, 0]
    # tap feedback per pattern
    feedback = np.where(s1 != s2, shifts[0], shifts[1])
    result = []
    for tau in np.atleast_1d(taus):
        instants = tau + np.concatenate([[0], k, later]) * ui
        if instants.min() < time[0] or instants.max() > time[-1]:
            raise CursorError("a cursor falls outside the pulse's record")
        h, dh = np.interp(instants, time, y), np.interp(instants, time, slope)
        level = h[0] + every @ h[1:len(k) + 1] - feedback * s1
        sigma = np.sqrt(noise ** 2 + np.sum(h[len(k) + 1:] ** 2) + (jitter * (dh[0] + every @ dh[1:len(k) + 1])) ** 2)
        # A one errs below the threshold plus the sensitivity, and a zero (the pattern negated) above the
        # threshold less the sensitivity.
        terms = np.concatenate([log_ndtr((sensitivity - level + threshold) / sigma),
                                log_ndtr((sensitivity - level - threshold) / sigma)])
        result.append((logsumexp(terms) - np.log(len(terms))) / LOG10)
    return np.array(result)


def eye_width(taus, log10_ber_values, centre, level=-12.0):
    """Width of the run of taus around `centre` whose estimated rate is at or below 10^level, in seconds.

    The ends are interpolated between grid points; no opening at the centre is a width of zero."""
    taus, values = np.asarray(taus, dtype=float), np.asarray(log10_ber_values, dtype=float)
    if taus.shape != values.shape or len(taus) < 3 or np.any(np.diff(taus) <= 0):
        raise CursorError("the rate needs a rising grid of instants")
    middle = int(np.argmin(np.abs(taus - centre)))
    if values[middle] > level:
        return 0.0
    low, high = middle, middle
    while low > 0 and values[low - 1] <= level:
        low -= 1
    while high < len(taus) - 1 and values[high + 1] <= level:
        high += 1
    if low == 0 or high == len(taus) - 1:
        raise CursorError("the opening reaches the end of the grid of instants")
    left = np.interp(level, [values[low], values[low - 1]], [taus[low], taus[low - 1]])
    right = np.interp(level, [values[high], values[high + 1]], [taus[high], taus[high + 1]])
    return float(right - left)
