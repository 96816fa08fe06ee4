from pathlib import Path

import numpy as np

from hodrel_meas import CHOP_PERIOD

CASES = Path(__file__).parent / "cases"
EDGE = 10e-9
RAMP = 2e-6


def write_wrdata(path, names, columns):
    """Write columns in the layout of ngspice's wrdata with wr_singlescale and wr_vecnames."""
    lines = [" " + " ".join(f"{name:<15}" for name in names)]
    lines += ["".join(f"{value: .8e} " for value in row) for row in np.column_stack(columns)]
    Path(path).write_text("\n".join(lines) + "\n")


def time_grid(stop, breakpoints=(), phase=3.3e-6, step=(0.1e-6, 0.9e-6), seed=1):
    """Random coarse steps, plus both ends of every chopper edge and the given breakpoints."""
    rng = np.random.default_rng(seed)
    coarse = np.cumsum(rng.uniform(*step, size=int(2 * stop / step[0]) + 10))
    edges = np.arange(phase % (CHOP_PERIOD / 2) - CHOP_PERIOD / 2, stop, CHOP_PERIOD / 2)
    points = np.concatenate(([0.0, stop], coarse, edges, edges + EDGE, breakpoints))
    return np.unique(points[(points >= 0) & (points <= stop)])


def square(time, amplitude, phase=3.3e-6):
    """80 kHz square wave of +-amplitude with 10 ns linear edges, high after each rising edge at phase."""
    position = np.mod(time - phase, CHOP_PERIOD)
    half = CHOP_PERIOD / 2
    rising = -1 + 2 * position / EDGE
    falling = 1 - 2 * (position - half) / EDGE
    shape = np.where(position < EDGE, rising,
                     np.where(position < half, 1.0, np.where(position < half + EDGE, falling, -1.0)))
    return amplitude * shape


def plateaus(levels, durations, tau=50e-6, step=(0.1e-6, 0.9e-6), seed=1):
    """Time, the piecewise-constant input and its first-order settled copy.

    Level k runs for durations[k] and then ramps to level k+1 in 2 us.
    """
    corners_t, corners_v = [0.0], [levels[0]]
    moment = 0.0
    for level, following, duration in zip(levels, levels[1:], durations):
        moment += duration
        corners_t += [moment, moment + RAMP]
        corners_v += [level, following]
    stop = moment + durations[-1]
    corners_t.append(stop)
    corners_v.append(levels[-1])

    time = time_grid(stop, corners_t, step=step, seed=seed)
    vin = np.interp(time, corners_t, corners_v)
    settled = vin.copy()
    for start, size in zip(corners_t[1:-1:2], np.diff(levels)):
        late = time > start
        settled[late] -= size * np.exp(-(time[late] - start) / tau)
    return time, vin, settled


def step_file(path, gain, levels=(-100e-6, 100e-6), durations=(1e-3, 1e-3), offset=4e-3, ripple=5e-3):
    time, vin, settled = plateaus(levels, durations)
    vout = gain * settled + offset + square(time, ripple)
    write_wrdata(path, ["time", "vin", "vout"], [time, vin, vout])


def frequency_file(path, names, frequency, *columns):
    write_wrdata(path, ["frequency", *names], [frequency, *columns])


def loop_file(path, frequency, loop):
    frequency_file(path, ["lr", "li"], frequency, loop.real, loop.imag)


def op_file(path, values, scale=("n1", 0.9)):
    names = [scale[0], *values]
    write_wrdata(path, names, [np.array([scale[1]])] + [np.array([value]) for value in values.values()])


def two_pole(frequency, dc_gain, first_pole, second_pole):
    s = 1j * frequency
    return dc_gain / ((1 + s / first_pole) * (1 + s / second_pole))


VDD18 = {"SIGNOFF_VDD": "1.8"}


def clock_wave(stop=1e-3, half_period=CHOP_PERIOD / 2, start=20e-6, edge=2e-9, vdd=1.8, skip=(), extra=()):
    """PH as ngspice writes it: edges every half period from start, some left out, some glitches added."""
    edges = [t for k, t in enumerate(np.arange(start, stop, half_period)) if k not in skip]
    edges = np.sort(np.concatenate((edges, extra)))
    time = np.unique(np.concatenate((np.linspace(0, stop, 4001), edges, edges + edge)))
    level = np.zeros_like(time)
    for t in edges:
        level = np.where(time >= t + edge, 1 - level, np.where(time > t, np.nan, level))
    # ramp each edge linearly between its two samples
    ramp = np.isnan(level)
    level[ramp] = np.interp(time[ramp], time[~ramp], level[~ramp])
    return time, vdd * level


def clocked(folder, **wave):
    time, phase = clock_wave(**wave)
    write_wrdata(Path(folder) / "clock.dat", ["time", "ph"], [time, phase])
    return folder
