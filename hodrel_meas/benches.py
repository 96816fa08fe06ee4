import math
import os

import numpy as np

from .errors import MeasurementError
from .loops import dc_gain_db, largest_gain, phase_margin, whole_loop_margin
from .noise import device_contributions, folding_factor, loglog_interp
from .plateaus import fit_line, measuring_window, plateau_means
from .waveform import FCH, chopped_mean, clock_errors, peak_to_peak, tail_mean, tone
from .wrdata import read_table, read_values

# chopper periods in a measuring window
PERIODS = 8

# left out of a plateau before its settling is fitted: the start-up on the first, and on every later one
# the filter's own step response, which is down to 0.01 % of the step after about 0.15 ms
SKIPS = (0.3e-3, 0.2e-3)

# idle and linearity start from a plateau of 0.9 ms or more, on which a mismatched core's start-up transient leaves a
# residual that one exponential fits only from 0.4 ms on
LONG_START_SKIPS = (0.4e-3, 0.2e-3)
PSRR_TONE = 2e3
LINEARITY_LEVELS = 5
RAIL_SHARE = 0.05

# lines for the log that are not figures
LOG = "log"


def environment_float(environ, name):
    text = environ.get(name)
    if text is None:
        raise MeasurementError(f"{name} is not set")
    try:
        value = float(text)
    except ValueError:
        raise MeasurementError(f"{name}={text!r} is not a number") from None
    if not math.isfinite(value) or value <= 0:
        raise MeasurementError(f"{name}={text!r} is not a positive number")
    return value


def check_gates(path, vdd, share=RAIL_SHARE):
    for name, value in read_values(path):
        if min(abs(value), abs(value - vdd)) > share * vdd:
            raise MeasurementError(
                f"a chopper gate is not at a rail: {name} = {value:.4g} V with VDD = {vdd:.4g} V ({path})")


def chain_clock(folder, environ):
    """PH intervals that are not half a chopper period in the chain run that wrote clock.dat."""
    table = read_table(folder / "clock.dat", "time", ["ph"])
    return clock_errors(table.scale, table["ph"], environment_float(environ, "SIGNOFF_VDD"))


def step_gain(path, periods=PERIODS, skips=SKIPS):
    table = read_table(path, "time", ["vin", "vout"])
    _, levels, (outputs,) = plateau_means(table.scale, table["vin"], [table["vout"]], periods, skips)
    return fit_line(levels, outputs)[0]


# benches

def step(folder, environ):
    gain = step_gain(folder / "step_rs75k.dat")
    gain0 = step_gain(folder / "step_rs0.dat")

    # the first-stage output of the 75 kohm run splits the gain between the stages
    stage1 = step_gain(folder / "step_o1.dat")
    return {"gain": gain, "gain0": gain0, "gain_loss_pct": 100 * (gain0 - gain) / gain0,
            "stage1_gain": stage1, "filter_gain": gain / stage1, "clock_errors": chain_clock(folder, environ)}


def idle(folder, environ, periods=PERIODS, skips=LONG_START_SKIPS):
    table = read_table(folder / "idle.dat", "time", ["vin", "vout", "vo1", "idd"])
    time = table.scale
    plateaus, levels, (outputs, stage1) = plateau_means(time, table["vin"], [table["vout"], table["vo1"]],
                                                        periods, skips)

    # the first plateau must be the zero input, the second gives the chopped gain that refers the offset
    if abs(levels[0]) > 0.01 * abs(levels[1] - levels[0]):
        raise MeasurementError(f"the first plateau is at {levels[0]:.4g} V, not at zero input")
    gain = (outputs[1] - outputs[0]) / (levels[1] - levels[0])
    gain1 = (stage1[1] - stage1[0]) / (levels[1] - levels[0])

    start, stop = measuring_window(plateaus[0], periods, skips[0])
    idd = chopped_mean(time, table["idd"], stop, periods)
    if idd <= 0:
        raise MeasurementError(f"mean supply current is {idd:.4g} A, not positive")
    return {
        "offset_uv": outputs[0] / gain * 1e6,
        "stage1_offset_uv": stage1[0] / gain1 * 1e6,
        "idd_ua": idd * 1e6,
        "ripple_mv": peak_to_peak(time, table["vo1"], start, stop) * 1e3,
        "clock_errors": chain_clock(folder, environ),
    }


def linearity(folder, environ, periods=PERIODS, skips=LONG_START_SKIPS):
    table = read_table(folder / "linearity.dat", "time", ["vin", "vout"])
    _, levels, (outputs,) = plateau_means(table.scale, table["vin"], [table["vout"]], periods, skips,
                                          min_plateaus=LINEARITY_LEVELS)
    slope, intercept = fit_line(levels, outputs, min_levels=LINEARITY_LEVELS)
    residual = outputs - (slope * levels + intercept)
    full_scale = abs(slope * np.ptp(levels))
    return {"nl_pct": 100 * np.max(np.abs(residual)) / full_scale, "lin_gain": slope,
            "clock_errors": chain_clock(folder, environ)}


# a servo must hold the static first stage this close to zero output, well inside its linear range
SERVO_OUTPUT_V = 5e-3

# the tone window starts this long after the supply tone does
PSRR_SETTLE = 0.45e-3

# the tone must read the same over its window and over one a quarter period earlier, within this share
# or within TONE_FLOOR_UV at the input, whichever is larger
TONE_SETTLED_SHARE = 0.1
TONE_FLOOR_UV = 0.5


def ac_gain(path, at, max_ratio=1.01):
    table = read_table(path, "frequency", ["gr", "gi"], min_rows=1)
    nearest = int(np.argmin(np.abs(np.log(table.scale / at))))
    if max(table.scale[nearest] / at, at / table.scale[nearest]) > max_ratio:
        raise MeasurementError(f"{path}: the frequency nearest {at:.6g} Hz is {table.scale[nearest]:.6g} Hz")
    gain = abs(table["gr"][nearest] + 1j * table["gi"][nearest])
    if gain < 1:
        raise MeasurementError(f"{path}: the gain at {at:.6g} Hz is {gain:.4g}, so the input tone did not reach the output")
    return gain


def psrr(folder, environ):
    # the gain at 2 kHz comes from an .ac with static choppers, which a chopper off its rail voids
    check_gates(folder / "gates.dat", environment_float(environ, "SIGNOFF_VDD"))
    check_servo(folder / "psrr_op.dat")
    gain = ac_gain(folder / "psrr_gain.dat", PSRR_TONE)

    supply = read_table(folder / "psrr_tone.dat", "time", ["vout"])
    last = abs(tone(supply.scale, supply["vout"], PSRR_TONE, PSRR_SETTLE)) / gain * 1e6
    earlier = abs(tone(supply.scale, supply["vout"], PSRR_TONE, PSRR_SETTLE,
                       stop=supply.scale[-1] - 0.25 / PSRR_TONE)) / gain * 1e6
    if abs(last - earlier) > max(TONE_SETTLED_SHARE * last, TONE_FLOOR_UV):
        raise MeasurementError(
            f"the 2 kHz tone has not settled: {last:.4g} uV at the input over the last period against "
            f"{earlier:.4g} uV a quarter period earlier")
    return {"tone_uv": last, "gain_2k": gain, "clock_errors": chain_clock(folder, environ)}


NOISE_BAND = 4e3


def noise(folder, environ):
    check_gates(folder / "gates.dat", environment_float(environ, "SIGNOFF_VDD"))
    table = read_table(folder / "noise.dat", "frequency", ["inoise"])
    frequency, psd = table.scale, table["inoise"] ** 2
    en_fch = math.sqrt(loglog_interp(frequency, psd, FCH))
    fold = folding_factor(frequency, psd)

    # the ten largest contributions at fch, from the narrow-band run over NOISE_BAND
    largest = device_contributions(folder / "noise_devices.txt", NOISE_BAND)[:10]
    log = [f"contribution at fch: {name} {density * 1e9:.3g} nV/rtHz" for name, density in largest]
    return {"en_nv": fold * en_fch * 1e9, "en_fch_nv": en_fch * 1e9, "fold": fold, LOG: log}


def loop_gain(path):
    table = read_table(path, "frequency", ["lr", "li"])
    return table.scale, table["lr"] + 1j * table["li"]


def measured(compute):
    """A figure, or the MeasurementError that kept it from being measured."""
    try:
        return compute()
    except MeasurementError as error:
        return error


# fb_gm loops, each opened alone at the port pair of its output: R2 ends, then tail boosters
FB_END_LOOPS = ("loops_fb_oap.dat", "loops_fb_oan.dat")
FB_BOOST_LOOPS = ("loops_fb_pcp.dat", "loops_fb_pcn.dat")


def lowest_margin(folder, names):
    return min(phase_margin(*loop_gain(folder / name)) for name in names)


def buffer_margin(folder, suffix=""):
    """Lower phase margin of the two buffer loops, opened together in common mode and differentially."""
    return lowest_margin(folder, (f"loops_buf_cm{suffix}.dat", f"loops_buf_dm{suffix}.dat"))


def filter_margin(folder):
    paths = sorted(folder.glob("loops_fcm*.dat"))
    if not paths:
        raise MeasurementError(f"{folder}: no loops_fcm*.dat file")
    return min(phase_margin(*loop_gain(path)) for path in paths)


def common_mode_margin(folder):
    # the feedback-pair path sits inside the loop broken at CMO, so its own gain decides whether that margin counts
    inner = largest_gain(*loop_gain(folder / "loops_cmpar.dat"))
    return whole_loop_margin(*loop_gain(folder / "loops_cmfb.dat"), inner)


def loops(folder, environ):
    # a static chopper off its rail voids every loop, so that check stops the bench
    check_gates(folder / "gates.dat", environment_float(environ, "SIGNOFF_VDD"))

    # each loop is measured on its own, so one that cannot be read leaves the others standing
    return {
        "buf_pm_deg": measured(lambda: buffer_margin(folder)),
        "main_pm_deg": measured(lambda: phase_margin(*loop_gain(folder / "loops_main.dat"))),
        "main_dc_db": measured(lambda: dc_gain_db(loop_gain(folder / "loops_main.dat")[1])),
        "cmfb_pm_deg": measured(lambda: common_mode_margin(folder)),
        "cmpar_gain": measured(lambda: largest_gain(*loop_gain(folder / "loops_cmpar.dat"))),
        "fcm_pm_deg": measured(lambda: filter_margin(folder)),
        "fb_end_pm_deg": measured(lambda: lowest_margin(folder, FB_END_LOOPS)),
        "fb_boost_pm_deg": measured(lambda: lowest_margin(folder, FB_BOOST_LOOPS)),
    }


def core_loops(folder, environ):
    check_gates(folder / "gates.dat", environment_float(environ, "SIGNOFF_VDD"))

    # from the thermopile models, then from 0 ohm sources
    return {
        "buf_pm_deg": measured(lambda: buffer_margin(folder, "_rs75k")),
        "buf0_pm_deg": measured(lambda: buffer_margin(folder, "_rs0")),
    }


def input_capacitance(path, at=FCH, max_ratio=1.3):
    table = read_table(path, "frequency", ["yr", "yi"], min_rows=1)
    nearest = int(np.argmin(np.abs(np.log(table.scale / at))))
    frequency = table.scale[nearest]
    if max(frequency / at, at / frequency) > max_ratio:
        raise MeasurementError(f"{path}: the frequency nearest {at:.6g} Hz is {frequency:.6g} Hz")
    capacitance = table["yi"][nearest] / (2 * math.pi * frequency)
    if capacitance <= 0:
        raise MeasurementError(
            f"{path}: input capacitance {capacitance:.4g} F is not positive (check the admittance sign)")
    return capacitance


def boost(folder, environ):
    gain_on = step_gain(folder / "boost_on.dat")
    gain_off = step_gain(folder / "boost_off.dat")
    return {
        "loop_gain": 1 - gain_off / gain_on,
        "cp_pf": input_capacitance(folder / "cp.dat") * 1e12,
        "gain_on": gain_on,
        "gain_off": gain_off,
        "clock_errors": chain_clock(folder, environ),
    }


def startup(folder, environ):
    currents = []
    for name in ("startup_fast.dat", "startup_slow.dat"):
        table = read_table(folder / name, "time", ["current"])
        currents.append(tail_mean(table.scale, table["current"]))
    return {"iref_ua": min(currents) * 1e6}


def check_servo(path):
    values = dict(read_values(path))
    if "vo1" not in values:
        raise MeasurementError(f"{path} holds no vo1")
    if abs(values["vo1"]) > SERVO_OUTPUT_V:
        raise MeasurementError(
            f"the servo left the first-stage output at {values['vo1'] * 1e3:.4g} mV, so the stage is not "
            f"in its linear range ({path})")
    return values


def stage1_static(folder, environ):
    """First-stage core offset with every chopper held in phase A, as the input that a servo finds."""
    check_gates(folder / "gates.dat", environment_float(environ, "SIGNOFF_VDD"))
    values = check_servo(folder / "static_op.dat")
    if "vin" not in values:
        raise MeasurementError(f"{folder / 'static_op.dat'} holds no vin")
    # the input that nulls the output is minus the offset
    return {"core_offset_mv": -values["vin"] * 1e3}


BENCHES = {
    "step": step,
    "idle": idle,
    "linearity": linearity,
    "psrr": psrr,
    "noise": noise,
    "loops": loops,
    "core_loops": core_loops,
    "boost": boost,
    "startup": startup,
    "stage1_static": stage1_static,
}
