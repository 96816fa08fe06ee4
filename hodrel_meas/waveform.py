import math

import numpy as np
from scipy.integrate import trapezoid

from .errors import MeasurementError

FCH = 80e3
CHOP_PERIOD = 1 / FCH

# fewer raw samples than this per chopper period cannot resolve the ripple
SAMPLES_PER_CHOP_PERIOD = 4


def window(time, values, start, stop, min_samples=2):
    if start < time[0] or stop > time[-1] or stop <= start:
        raise MeasurementError(
            f"window {start:.6g} s to {stop:.6g} s is not inside the data ({time[0]:.6g} s to {time[-1]:.6g} s)")
    inside = (time > start) & (time < stop)
    if np.count_nonzero(inside) < min_samples:
        raise MeasurementError(
            f"only {np.count_nonzero(inside)} samples from {start:.6g} s to {stop:.6g} s, "
            f"at least {min_samples} are needed")
    edges = np.interp([start, stop], time, values)
    return (np.concatenate(([start], time[inside], [stop])),
            np.concatenate((edges[:1], values[inside], edges[1:])))


def window_mean(time, values, start, stop, min_samples=2):
    t, v = window(time, values, start, stop, min_samples)
    return trapezoid(v, t) / (stop - start)


def chopped_window(stop, periods):
    if periods < 1 or int(periods) != periods:
        raise MeasurementError(f"{periods} is not a whole number of chopper periods")
    return stop - periods * CHOP_PERIOD, stop


def chopped_mean(time, values, stop, periods=16):
    start, stop = chopped_window(stop, periods)
    return window_mean(time, values, start, stop, SAMPLES_PER_CHOP_PERIOD * periods)


def peak_to_peak(time, values, start, stop, min_samples=2):
    _, v = window(time, values, start, stop, min_samples)
    return np.ptp(v)


def tail_mean(time, values, share=0.1, min_samples=3):
    start = time[-1] - share * (time[-1] - time[0])
    return window_mean(time, values, start, time[-1], min_samples)


def tone(time, values, frequency, settle=0.5e-3, stop=None, points_per_period=4000,
         decay_range=(10e-6, 2e-3), decay_steps=200):
    """Complex peak amplitude at frequency over the last whole periods after settle that end at stop.

    A single-bin DFT over whole periods rejects the chopper ripple and its products, but not the tail of a
    start-up transient. That tail is fitted as one decaying exponential on the chopper-period means, together
    with a constant and the tone, and its own share of the DFT bin is taken off.
    """
    stop = time[-1] if stop is None else stop
    period = 1 / frequency
    count = math.floor((stop - time[0] - settle) / period + 1e-9)
    if count < 1:
        raise MeasurementError(
            f"{stop - time[0]:.6g} s of data hold no whole {frequency:.6g} Hz period after {settle:.6g} s")
    start = stop - count * period
    window(time, values, start, stop, SAMPLES_PER_CHOP_PERIOD * count * period / CHOP_PERIOD)

    # ngspice steps are not uniform, so resample before the DFT
    offsets = np.arange(count * points_per_period) * (period / points_per_period)
    samples = np.interp(start + offsets, time, values)
    rotation = np.exp(-2j * np.pi * frequency * offsets)
    bin_value = 2 * np.mean(samples * rotation)

    # transient tail from the chopper-period means, in which the ripple averages out
    chops = int(round(count * period / CHOP_PERIOD))
    means = np.array([window_mean(time, values, start + index * CHOP_PERIOD, start + (index + 1) * CHOP_PERIOD)
                      for index in range(chops)])
    centres = (np.arange(chops) + 0.5) * CHOP_PERIOD
    omega = 2 * np.pi * frequency
    best = None
    for tau in np.geomspace(*decay_range, decay_steps):
        half = CHOP_PERIOD / (2 * tau)
        decay = np.exp(-centres / tau) * np.sinh(half) / half
        basis = np.column_stack((np.ones(chops), decay, np.cos(omega * centres), np.sin(omega * centres)))
        coefficients = np.linalg.lstsq(basis, means, rcond=None)[0]
        residual = float(np.sum((basis @ coefficients - means) ** 2))
        if best is None or residual < best[0]:
            best = (residual, tau, coefficients[1])
    _, tau, size = best
    return bin_value - size * 2 * np.mean(np.exp(-offsets / tau) * rotation)


def clock_errors(time, phase, vdd, half_period=CHOP_PERIOD / 2, tolerance=50e-9):
    """Intervals between successive PH edges that are not half a chopper period."""
    high = phase > vdd / 2
    edges = np.flatnonzero(high[1:] != high[:-1])
    if len(edges) < 3:
        raise MeasurementError(f"PH crosses half the supply {len(edges)} times, so the chopper clock did not run")
    # interpolate each crossing between the samples either side of it
    lower, upper = phase[edges], phase[edges + 1]
    crossing = time[edges] + (vdd / 2 - lower) / (upper - lower) * (time[edges + 1] - time[edges])
    intervals = np.diff(crossing)
    return int(np.count_nonzero(np.abs(intervals - half_period) > tolerance))
