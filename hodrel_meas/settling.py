import math
import warnings

import numpy as np
from scipy.optimize import OptimizeWarning, curve_fit

from .errors import MeasurementError
from .waveform import CHOP_PERIOD, window_mean

# a window may move by this share of the step it measures and still count as settled
SETTLED_SHARE = 5e-4

# a fitted plateau must leave residuals below this share of its step, span three time constants,
# and need no larger correction than MAX_CORRECTION of its step
FIT_RESIDUAL_SHARE = 1e-4
FIT_SPAN_TAUS = 3.0
MAX_CORRECTION_SHARE = 0.02

# fewer period means than this cannot identify three fit parameters with a residual to spare
MIN_FIT_POINTS = 8


def period_means(time, values, start, stop):
    """Mean over each whole chopper period that ends at stop and begins at or after start."""
    count = int(math.floor((stop - start) / CHOP_PERIOD + 1e-9))
    if count < 1:
        raise MeasurementError(f"no whole chopper period fits between {start:.6g} s and {stop:.6g} s")
    ends = stop - CHOP_PERIOD * np.arange(count)[::-1]
    # rounding can put the first period a hair before start
    means = np.array([window_mean(time, values, max(end - CHOP_PERIOD, start), end, 4) for end in ends])
    return ends - CHOP_PERIOD / 2, means


def _exponential(t, final, size, tau):
    return final + size * np.exp(-t / tau)


def fit_exponential(centres, means):
    """Final value, size at the last centre, time constant and rms residual of a + b exp(-t/tau)."""
    if len(means) < MIN_FIT_POINTS:
        raise MeasurementError(f"{len(means)} chopper periods cannot be fitted, at least {MIN_FIT_POINTS} are needed")
    t = centres - centres[-1]
    span = -t[0]
    guess = (means[-1], means[0] - means[-1], span / 4)
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("error", OptimizeWarning)
            (final, size, tau), _ = curve_fit(_exponential, t, means, p0=guess,
                                              bounds=([-np.inf, -np.inf, span / 200], [np.inf, np.inf, 10 * span]),
                                              maxfev=2000)
    except (RuntimeError, ValueError, OptimizeWarning) as error:
        raise MeasurementError(f"the exponential fit did not converge: {error}") from None
    residual = float(np.sqrt(np.mean((means - _exponential(t, final, size, tau)) ** 2)))
    return final, size, tau, residual


def settled_level(time, values, start, stop, scale, periods=16):
    """Settled mean of values on a plateau from start to stop, against a step of size scale.

    The mean of the last periods chopper periods counts as settled when it differs from the mean of the
    periods before it by at most SETTLED_SHARE of scale. Otherwise the period means from start on are
    fitted by one exponential, whose final value is taken only if the fit passes its checks.
    """
    scale = abs(scale)
    if not scale > 0:
        raise MeasurementError("the step that sets the settling tolerance is zero")
    centres, means = period_means(time, values, start, stop)
    if len(means) < 2 * periods:
        raise MeasurementError(
            f"the plateau ending at {stop:.6g} s holds {len(means)} chopper periods after its settling start, "
            f"and two windows of {periods} are needed")
    last = float(np.mean(means[-periods:]))
    drift = last - float(np.mean(means[-2 * periods:-periods]))
    if abs(drift) <= SETTLED_SHARE * scale:
        return last

    final, size, tau, residual = fit_exponential(centres, means)
    span = centres[-1] - centres[0]
    problems = []
    if residual > FIT_RESIDUAL_SHARE * scale:
        problems.append(f"its rms residual is {100 * residual / scale:.3g} % of the step")
    if span < FIT_SPAN_TAUS * tau:
        problems.append(f"its time constant {tau * 1e6:.4g} us is over a third of the {span * 1e6:.4g} us fitted")
    if abs(final - last) > MAX_CORRECTION_SHARE * scale:
        problems.append(f"it moves the last window by {100 * abs(final - last) / scale:.3g} % of the step")
    if problems:
        raise MeasurementError(
            f"the plateau ending at {stop:.6g} s has not settled: its last window moved by "
            f"{100 * abs(drift) / scale:.3g} % of the step, and the exponential fit fails because "
            + " and ".join(problems))
    return final
