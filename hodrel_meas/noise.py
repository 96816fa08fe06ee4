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


TOTAL = "inoise_total"
OUTPUT = "onoise_total"
PARTS = (".1overf", ".id", ".rs", ".rd", ".rg", ".igs", ".igd", ".igb", ".corl", ".thermal", "_1overf", "_thermal")


def device_contributions(path, bandwidth):
    """Input-referred density of each device, from ngspice's integrated noise over a narrow band."""
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasurementError(f"{path}: cannot be read ({error})") from None

    densities = {}
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip():
            continue
        name, sep, value = line.partition("=")
        name = name.strip()
        if sep and name.startswith(OUTPUT):
            continue
        if not sep or not name.startswith(TOTAL):
            raise MeasurementError(f"{path}:{number}: '{line.strip()}' is not an integrated noise value")
        try:
            rms = float(value.split(",")[0])
        except ValueError:
            raise MeasurementError(f"{path}:{number}: '{value.strip()}' is not a number") from None

        # a device's total, not its parts or the circuit's total
        if name == TOTAL or name.endswith(PARTS):
            continue
        densities[name[len(TOTAL) + 1:]] = math.sqrt(rms ** 2 / bandwidth)
    if not densities:
        raise MeasurementError(f"{path}: no device contribution")
    return sorted(densities.items(), key=lambda item: -item[1])
