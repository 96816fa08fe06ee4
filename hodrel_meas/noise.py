import math

import numpy as np

from .errors import MeasurementError
from .waveform import FCH

FOLD_HARMONICS = (1, 3, 5, 7, 9)


def loglog_interp(frequency, values, at):
    if not frequency[0] <= at <= frequency[-1]:
        raise MeasurementError(
            f"{at:.6g} Hz is outside the analysed range {frequency[0]:.6g} Hz to {frequency[-1]:.6g} Hz")
    if np.any(values <= 0):
        raise MeasurementError("a spectral density is zero or negative, so it cannot be interpolated in log-log")
    return math.exp(np.interp(math.log(at), np.log(frequency), np.log(values)))


def folding_factor(frequency, psd, fch=FCH):
    """sqrt of the sum of 8/(pi^2 k^2) S(k fch)/S(fch) over the odd harmonics of a square chopper."""
    at_fch = loglog_interp(frequency, psd, fch)
    total = sum(8 / (math.pi * k) ** 2 * loglog_interp(frequency, psd, k * fch) / at_fch
                for k in FOLD_HARMONICS)
    return math.sqrt(total)
