from dataclasses import dataclass

import numpy as np

from .errors import MeasurementError
from .settling import settled_level
from .waveform import CHOP_PERIOD, chopped_mean


@dataclass(frozen=True)
class Plateau:
    start: float
    end: float
    level: float

    @property
    def duration(self):
        return self.end - self.start


def find_plateaus(time, vin, tolerance=None, min_duration=50e-6):
    """Runs where vin stays within tolerance of its value at the start of the run."""
    if tolerance is None:
        tolerance = max(0.01 * np.ptp(vin), 1e-12)
    plateaus = []
    for first, last in _runs(vin, tolerance):
        if time[last] - time[first] >= min_duration:
            plateaus.append(Plateau(time[first], time[last], float(np.median(vin[first:last + 1]))))
    return plateaus


def _runs(values, tolerance):
    # scan in growing chunks, so a long plateau costs one pass and a ramp sample costs little
    first, count = 0, len(values)
    while first < count:
        reference, end, chunk = values[first], first + 1, 256
        while end < count:
            away = np.flatnonzero(np.abs(values[end:end + chunk] - reference) > tolerance)
            if away.size:
                end += away[0]
                break
            end += chunk
            chunk *= 2
        end = min(end, count)
        yield first, end - 1
        first = end


def measuring_window(plateau, periods, skip):
    """The last periods chopper periods of a plateau, which must begin skip after it and leave two windows."""
    start = plateau.start + skip
    if plateau.end - start < 2 * periods * CHOP_PERIOD - 1e-9:
        raise MeasurementError(
            f"the plateau at {plateau.level:.6g} V lasts {plateau.duration * 1e3:.4g} ms, shorter than "
            f"{skip * 1e3:.4g} ms of settling and two windows of {periods} chopper periods")
    return plateau.end - periods * CHOP_PERIOD, plateau.end


def plateau_means(time, vin, outputs, periods, skips, min_plateaus=2):
    """Mean vin over each plateau's last window, and the settled level of each output on each plateau.

    skips gives the time left out at the start of the first plateau and of every later one. Each output's
    settling is judged against its median step between neighbouring plateaus.
    """
    plateaus = find_plateaus(time, vin)
    if len(plateaus) < min_plateaus:
        raise MeasurementError(f"{len(plateaus)} input plateaus found, at least {min_plateaus} are needed")
    starts = [plateau.start + (skips[0] if index == 0 else skips[1]) for index, plateau in enumerate(plateaus)]
    for index, plateau in enumerate(plateaus):
        measuring_window(plateau, periods, starts[index] - plateau.start)
    levels = np.array([chopped_mean(time, vin, plateau.end, periods) for plateau in plateaus])

    means = []
    for output in outputs:
        rough = np.array([chopped_mean(time, output, plateau.end, periods) for plateau in plateaus])
        scale = float(np.median(np.abs(np.diff(rough))))
        means.append(np.array([settled_level(time, output, start, plateau.end, scale, periods)
                               for start, plateau in zip(starts, plateaus)]))
    return plateaus, levels, means


def fit_line(levels, outputs, min_levels=2):
    distinct = len(np.unique(np.round(levels / (np.ptp(levels) or 1.0), 6)))
    if distinct < min_levels:
        raise MeasurementError(f"{distinct} distinct input levels, at least {min_levels} are needed")
    slope, intercept = np.polyfit(levels, outputs, 1)
    return slope, intercept
