"""Statistical eye of one sampler: cursor distributions, edge jitter and the bathtub."""

import itertools

import numpy as np
from scipy.special import ndtr
from scipy.stats import norm

Q_1E12 = float(norm.isf(1e-12))
Q_1E15 = float(norm.isf(1e-15))

# bins of the amplitude distribution; the span always covers every cursor's sum
BINS = 4096


class BudgetError(ValueError):
    pass


def spread(pmf, shift):
    """Convolve PMF with equal masses at plus and minus SHIFT bins, a fractional shift split over two bins."""
    size = pmf.size
    whole = int(shift)
    part = shift - whole
    out = np.zeros_like(pmf)
    out[whole:] += (1.0 - part) * pmf[:size - whole]
    out[whole + 1:] += part * pmf[:size - whole - 1]
    out[:size - whole] += (1.0 - part) * pmf[whole:]
    out[:size - whole - 1] += part * pmf[whole + 1:]
    return 0.5 * out


def cursor_distribution(cursors, bin_v):
    """Distribution of the sum of +-c/2 over the cursors of every row, each sign equally likely.

    CURSORS has one row a phase. Each cursor's two-point distribution is convolved in turn, and
    a shift that falls between bins is split over both neighbours so the mean stays exact.
    Returns (voltages of the bins, probabilities with one row a phase).
    """
    cursors = np.atleast_2d(np.asarray(cursors, dtype=float))
    if not np.all(np.isfinite(cursors)):
        raise BudgetError("a cursor is not finite")
    half = BINS // 2
    if 0.5 * np.abs(cursors).sum(axis=1).max() >= (half - 2) * bin_v:
        raise BudgetError("the cursors span more than the distribution's bins")
    pmf = np.zeros((cursors.shape[0], BINS))
    for row, values in enumerate(np.abs(cursors)):
        current = np.zeros(BINS)
        current[half] = 1.0
        for value in values:
            if value > 0:
                current = spread(current, 0.5 * value / bin_v)
        pmf[row] = current
    return (np.arange(BINS) - half) * bin_v, pmf


def isolated_bit_errors(taps, cursor, crosstalk, offsets_v, noise_v, every=8):
    """Error probability, at every phase and for every offset, of a bit that differs from both neighbours.

    TAPS (one row a phase) are the data pulse's cursors with the main one at index CURSOR,
    CROSSTALK the aggressors' cursors side by side. Every other bit and every aggressor bit is
    random. The sampler adds one of OFFSETS_V to its input and Gaussian noise of NOISE_V rms.
    Ones and zeros are equally likely, so each result is the mean of both errors.

    The distribution of the other cursors moves slowly with phase, so it is built on every
    EVERY-th row and shared with the rows nearest to it. The main cursor and its neighbours are
    taken at every row, because they set where the errors start.
    """
    taps = np.atleast_2d(np.asarray(taps, dtype=float))
    crosstalk = np.atleast_2d(np.asarray(crosstalk, dtype=float))
    if not 1 <= cursor < taps.shape[1] - 1:
        raise BudgetError("the main cursor needs a neighbour on each side")
    if crosstalk.shape[0] != taps.shape[0]:
        raise BudgetError("one row of crosstalk cursors a phase is needed")
    if noise_v < 0:
        raise BudgetError("noise must not be negative")
    # a bit between two edges: the neighbours' cursors take off from the main one
    signal = 0.5 * (taps[:, cursor] - taps[:, cursor - 1] - taps[:, cursor + 1])
    others = np.concatenate([np.delete(taps, [cursor - 1, cursor, cursor + 1], axis=1), crosstalk], axis=1)
    span = 0.5 * np.abs(others).sum(axis=1).max() + 12 * noise_v
    bin_v = max(span, 1e-6) / (BINS // 2 - 4)
    built = np.arange(0, taps.shape[0], every)
    volts, pmf = cursor_distribution(others[built], bin_v)
    nearest = np.clip(np.rint(np.arange(taps.shape[0]) / every).astype(int), 0, built.size - 1)
    used = np.nonzero(pmf.max(axis=0) > 0)[0]
    volts, pmf = volts[used], pmf[:, used]

    # each bin is smeared by the noise, and by its own width where there is none
    sigma = np.hypot(noise_v, bin_v / np.sqrt(12.0))
    results = []
    for offset in offsets_v:
        errors = np.empty(taps.shape[0])
        for first in range(0, taps.shape[0], 256):
            rows = slice(first, first + 256)
            share = pmf[nearest[rows]]
            main = signal[rows, None]
            one = (share * ndtr((-main - offset - volts[None, :]) / sigma)).sum(axis=1)
            zero = (share * ndtr((-main + offset + volts[None, :]) / sigma)).sum(axis=1)
            errors[rows] = 0.5 * (one + zero)
        results.append(errors)
    return results


def edge_shift_distribution(coefficients, memory, terms):
    """Shifts (s) of a data edge over every history of random data, with their probabilities.

    TERMS(bits, n) gives the regressors of the edge into bit n, and COEFFICIENTS the fitted
    weights in the same order. Only histories with an edge into bit n count.
    """
    coefficients = np.asarray(coefficients, dtype=float)
    depth = max(memory)
    shifts = []
    for history in itertools.product((0, 1), repeat=depth):
        bits = list(history) + [1 - history[-1]]
        shifts.append(float(np.dot(terms(bits, depth), coefficients)))
    values, counts = np.unique(np.round(np.array(shifts), 18), return_counts=True)
    return values, counts / counts.sum()


def jitter_cdf(times, shifts, weights, sigma):
    """Probability that an edge is earlier than TIMES: Diracs at SHIFTS with WEIGHTS, each blurred by SIGMA."""
    times = np.asarray(times, dtype=float)[:, None]
    if sigma <= 0:
        raise BudgetError("random jitter must be positive")
    return (np.asarray(weights)[None, :] * norm.cdf((times - np.asarray(shifts)[None, :]) / sigma)).sum(axis=1)


def jitter_sf(times, shifts, weights, sigma):
    times = np.asarray(times, dtype=float)[:, None]
    if sigma <= 0:
        raise BudgetError("random jitter must be positive")
    return (np.asarray(weights)[None, :] * norm.sf((times - np.asarray(shifts)[None, :]) / sigma)).sum(axis=1)


def dual_dirac_fit(shifts, weights, sigma, low=1e-12, high=1e-6):
    """Dual-Dirac fit of a jitter distribution's tails between probabilities LOW and HIGH.

    Each tail is taken as half the edges behind a Gaussian, so on the Q scale of twice its
    probability it is a line. Returns (DJ between the two Diracs, fitted sigma, mean of the Diracs).
    """
    shifts = np.asarray(shifts, dtype=float)
    reach = np.abs(shifts).max() + 10 * sigma
    times = np.linspace(-reach, reach, 4001)
    fits = []
    for tail in (jitter_cdf(times, shifts, weights, sigma), jitter_sf(times, shifts, weights, sigma)):
        keep = (tail > low) & (tail < high)
        if np.count_nonzero(keep) < 4:
            raise BudgetError("too few points on a jitter tail for the fit")
        fits.append(np.polyfit(norm.isf(2 * tail[keep]), times[keep], 1))
    (slope_left, mean_left), (slope_right, mean_right) = fits
    return float(mean_right - mean_left), float(0.5 * (slope_right - slope_left)), float(0.5 * (mean_left + mean_right))


def gaussian_kernel(step, sigma):
    """Gaussian masses on a grid of STEP out to 12 sigma."""
    reach = int(np.ceil(12 * sigma / step))
    low = (np.arange(-reach, reach + 1) - 0.5) * step / sigma
    high = low + step / sigma
    # Take the right half from the upper tail, because a difference of two values near one
    # loses the 1e-15 masses.
    return np.where(low < 0, norm.cdf(high) - norm.cdf(low), norm.sf(low) - norm.sf(high))


def bathtub(phases, errors, shifts, weights, sigma):
    """Error probability against phase once the edges move: ERRORS convolved with the jitter.

    An edge late by d moves the data by d, so the sampler at phase t sees what it saw at t - d.
    PHASES must be evenly spaced, and ERRORS keeps its end values beyond them. SIGMA of zero
    leaves out the random part.
    """
    phases = np.asarray(phases, dtype=float)
    errors = np.asarray(errors, dtype=float)
    if phases.size != errors.size or phases.size < 3:
        raise BudgetError("the bathtub needs phases with one error figure each")
    step = np.diff(phases)
    if np.any(step <= 0) or np.ptp(step) > 1e-6 * step.mean():
        raise BudgetError("the bathtub needs evenly spaced, rising phases")
    if abs(float(np.sum(weights)) - 1.0) > 1e-9:
        raise BudgetError("the deterministic jitter's weights must add up to one")
    moved = np.zeros_like(errors)
    for shift, weight in zip(shifts, weights):
        moved += weight * np.interp(phases - shift, phases, errors)
    if sigma > 0:
        kernel = gaussian_kernel(step.mean(), sigma)
        reach = kernel.size // 2
        moved = np.convolve(np.pad(moved, reach, mode="edge"), kernel, mode="valid")
    elif sigma < 0:
        raise BudgetError("random jitter must not be negative")
    return phases, np.clip(moved, 0.0, 1.0)


def margin(phases, errors, target):
    """Distances (early, late) from phase zero to where the error probability first reaches TARGET.

    Both are interpolated on a log scale. A sampling phase that already sees TARGET gives (0, 0).
    """
    phases = np.asarray(phases, dtype=float)
    errors = np.asarray(errors, dtype=float)
    centre = int(np.argmin(np.abs(phases)))
    if errors[centre] >= target:
        return 0.0, 0.0
    closed = errors >= target
    right = centre
    while right < phases.size - 1 and not closed[right + 1]:
        right += 1
    left = centre
    while left > 0 and not closed[left - 1]:
        left -= 1
    if left == 0 or right == phases.size - 1:
        raise BudgetError("the bathtub is open at the end of the phase sweep")
    floor = 1e-300
    level = np.log(target)

    def crossing(inside, outside):
        a, b = np.log(max(errors[inside], floor)), np.log(max(errors[outside], floor))
        return phases[inside] + (phases[outside] - phases[inside]) * (level - a) / (b - a)

    return float(-crossing(left, left - 1)), float(crossing(right, right + 1))


def cursor_grid(pulse, step, instant, ui, pre, post, phases):
    """Samples of PULSE (on a grid of STEP) at INSTANT + phase + k UI, one row a phase, zero outside the record."""
    pulse = np.asarray(pulse, dtype=float)
    grid = np.arange(pulse.size) * step
    times = instant + np.asarray(phases)[:, None] + ui * np.arange(-pre, post + 1)[None, :]
    return np.interp(times, grid, pulse, left=0.0, right=0.0)


def sampler_bathtubs(pulse, crosstalk, step, instant, ui, pre, post, offsets, noise, shifts, weights, sigma,
                     resolution=1024):
    """Bathtubs of every sampler around INSTANT, all times in one unit.

    OFFSETS holds each sampler's residual offset, SHIFTS and WEIGHTS the data edge's
    deterministic jitter and SIGMA the random jitter between data and clock. Returns the phases
    and, for each sampler, the errors without jitter, with the deterministic part and with both.
    """
    if len(offsets) == 0:
        raise BudgetError("no sampler offsets given")
    phases = ui * np.arange(-resolution, resolution + 1) / resolution
    taps = cursor_grid(pulse, step, instant, ui, pre, post, phases)
    if crosstalk:
        aggressors = np.concatenate([cursor_grid(x, step, instant, ui, pre, post, phases) for x in crosstalk], axis=1)
    else:
        aggressors = np.zeros((phases.size, 0))
    curves = []
    for base in isolated_bit_errors(taps, pre, aggressors, offsets, noise):
        _, deterministic = bathtub(phases, base, shifts, weights, 0.0)
        _, total = bathtub(phases, base, shifts, weights, sigma)
        curves.append({"none": base, "dj": deterministic, "total": total})
    return phases, curves


def opening(phases, curves, which, target):
    """Worst sampler's (early, late) distances at TARGET, the smaller sum of both taken."""
    sides = [margin(phases, curve[which], target) for curve in curves]
    return min(sides, key=sum)
