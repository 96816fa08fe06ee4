import math

import numpy as np

from .errors import MeasurementError

# a negative-feedback L starts near 0 degrees (one or two poles below the sweep give
# down to about -90); an L of the wrong sign starts near 180 and would read as 360 minus the lag
START_PHASE_LIMITS = (-135.0, 45.0)


def unwrapped_phase(loop):
    phase = np.degrees(np.unwrap(np.angle(loop)))
    low, high = START_PHASE_LIMITS
    if not low < phase[0] < high:
        raise MeasurementError(
            f"loop gain at the lowest frequency has phase {phase[0]:.1f} deg, so it is not a negative-feedback "
            f"L = -v_return/v_inject (check its sign)")
    return phase


def crossings(frequency, loop):
    """(frequency, phase margin) at every unity-gain crossing, interpolated in log frequency."""
    if np.any(loop == 0):
        raise MeasurementError("loop gain is exactly zero at some frequency")
    level = np.log(np.abs(loop))
    phase = unwrapped_phase(loop)
    above = level > 0
    found = []
    for i in np.flatnonzero(above[:-1] != above[1:]):
        share = level[i] / (level[i] - level[i + 1])
        log_f = math.log(frequency[i]) + share * math.log(frequency[i + 1] / frequency[i])
        found.append((math.exp(log_f), 180.0 + phase[i] + share * (phase[i + 1] - phase[i])))
    return found


def phase_margin(frequency, loop):
    found = crossings(frequency, loop)
    if not found:
        raise MeasurementError(
            f"|L| does not cross 1 between {frequency[0]:.6g} Hz and {frequency[-1]:.6g} Hz "
            f"(from {abs(loop[0]):.4g} to {abs(loop[-1]):.4g}), so the phase margin is undefined")
    return min(margin for _, margin in found)


def dc_gain_db(loop):
    if loop[0] == 0:
        raise MeasurementError("loop gain is zero at the lowest frequency")
    return 20 * math.log10(abs(loop[0]))


def largest_gain(frequency, loop):
    """Largest |L| over the sweep, for a loop that must stay below 1 at every frequency."""
    if len(loop) == 0:
        raise MeasurementError("the loop gain has no points")
    magnitude = np.abs(loop)
    if not np.all(np.isfinite(magnitude)):
        raise MeasurementError("the loop gain is not finite at some frequency")
    return float(magnitude.max())


def whole_loop_margin(frequency, loop, inner_gain):
    """Phase margin at one break of a loop that holds a second, inner loop.

    The margin counts only while the inner loop's gain stays below 1 at every frequency, since otherwise
    the inner loop can be unstable on its own and the return ratio at the break has right-half-plane poles.
    """
    if not inner_gain < 1:
        raise MeasurementError(
            f"the inner loop has a gain of {inner_gain:.4g}, so it can be unstable on its own and the phase "
            f"margin at this break is not the whole loop's")
    return phase_margin(frequency, loop)
