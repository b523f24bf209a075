"""Figures of the time-gain benches from the files they write into $SIGNOFF_DIR.

usage: tgc_post.py gain|loop|thd|ramp|glitch [folder]
"""

import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from measure import (MeasureError, bandwidth, crossing_gains, injected_loop, loop_margin,  # noqa: E402
                     peak_to_peak, read_wrdata, thd_dbc)

CODES = range(36)
COARSE_DB = 20 * math.log10(2)
GAIN_REFERENCE = 10e3
DM_CODES = (0, 6, 12, 18, 24, 30, 35)
CM_CODES = (24, 35)
THD_CODES = (17, 30, 35)
THD_FREQUENCY = 3e6
THD_PERIODS = 6
THD_VPP = 1.0
RAMP_FREQUENCY = 3e6
RAMP_CODES = range(26, 36)
JUMP_SKIP = 50e-9
JUMP_WINDOW = 200e-9
FIT_DELAY = 1 / 3 * 1e-6
RAMP_STEP = 1e-6
GLITCH_STEP = 0.5e-6
SETTLE_DB = 0.1
LEVEL_WINDOW = 0.2e-6
GLITCH_CODES = range(28, 32)
ENABLES = [f"coarse{leg}" for leg in range(6)] + [f"fine{tap}" for tap in range(6)]


def figure(name, value):
    print(f"{name} = {value:.6g}")


def design_gain_db(code):
    """Gain after the transimpedance stage: tap j of the string over leg k of the ladder."""
    if code not in CODES:
        raise MeasureError(f"code {code} is outside 0 to 35")
    return 13 + code % 6 - COARSE_DB * (5 - code // 6)


def steps(gains):
    """Each step's departure from its design step, the smallest step and the range.

    gains holds the measured gain in dB of every code from 0 to 35, in order.
    """
    gains = np.asarray(gains, dtype=float)
    if gains.shape != (len(CODES),) or not np.all(np.isfinite(gains)):
        raise MeasureError("a gain for each of the 36 codes is needed")
    measured = np.diff(gains)
    design = np.diff([design_gain_db(code) for code in CODES])
    errors = measured - design
    worst = int(np.argmax(np.abs(errors)))
    return errors[worst], worst, float(measured.min()), float(gains[-1] - gains[0])


def gain(folder):
    step_errors, smallest, ranges = [], [], []
    for scope in "ab":
        gains = []
        for code in CODES:
            data = read_wrdata(os.path.join(folder, f"tgc_gain_{scope}_{code}.txt"), ["chain", "stage"])
            if data["frequency"][0] != 3e6:
                raise MeasureError(f"range {scope}, code {code}: the first point is not at 3 MHz")
            if abs(data["stage"][0]) == 0:
                raise MeasureError(f"range {scope}, code {code}: no signal at the stage's output")
            gains.append(20 * math.log10(abs(data["chain"][0] / data["stage"][0])))
        error, at, least, span = steps(gains)
        for code in (5, 11, 17, 23, 29):
            figure(f"step_{scope}_{code}_{code + 1}_db", gains[code + 1] - gains[code])
        figure(f"gain_{scope}_0_db", gains[0])
        figure(f"gain_{scope}_17_db", gains[17])
        figure(f"gain_{scope}_35_db", gains[35])
        print(f"worst_step_{scope}: code {at} to {at + 1}, {error:+.4f} dB from its design step")
        step_errors.append(error)
        smallest.append(least)
        ranges.append(span)

        corners = []
        for code in (0, 35):
            data = read_wrdata(os.path.join(folder, f"tgc_bw_{scope}_{code}.txt"), ["zt"])
            low, corner = bandwidth(data["frequency"], data["zt"], GAIN_REFERENCE)
            figure(f"zt_{scope}_{code}_lf_ohm", low)
            figure(f"bw_{scope}_{code}_mhz", corner / 1e6)
            corners.append(corner)
        figure(f"tgc_bw_{scope}_mhz", min(corners) / 1e6)
    figure("step_err_signed_db", max(step_errors, key=abs))
    figure("step_err_db", max(abs(value) for value in step_errors))
    figure("min_step_db", min(smallest))
    figure("range_db", min(ranges))


def double_injection(folder, mode, code):
    """Frequencies and return ratio of one loop from its voltage and current injection files."""
    return injected_loop(os.path.join(folder, f"tgc_loop_{mode}v_{code}.txt"),
                         os.path.join(folder, f"tgc_loop_{mode}i_{code}.txt"))


def loop(folder):
    margins = []
    for code in DM_CODES:
        frequency, loop_gain = double_injection(folder, "dm", code)
        crossing, margin = loop_margin(frequency, loop_gain)
        figure(f"pga_pm_dm_{code}_deg", margin)
        figure(f"pga_fc_dm_{code}_mhz", crossing / 1e6)
        margins.append(margin)
    figure("pga_pm_dm_deg", min(margins))

    margins, gains = [], []
    for code in CM_CODES:
        frequency, loop_gain = double_injection(folder, "cm", code)

        # the pga's own common-mode path through its strings may make the return ratio negative at low frequency
        crossing, margin = loop_margin(frequency, loop_gain, positive_at_low=False)
        least, found = crossing_gains(frequency, loop_gain)
        for at, crossing_db in found:
            print(f"pga_cm_{code}_crossing: {crossing_db:.2f} dB at {at / 1e6:.4g} MHz")
        figure(f"pga_cm_{code}_low_phase_deg", float(np.angle(loop_gain[0], deg=True)))
        figure(f"pga_pm_cm_{code}_deg", margin)
        figure(f"pga_fc_cm_{code}_mhz", crossing / 1e6)
        margins.append(margin)
        gains.append(least)
    figure("pga_pm_cm_deg", min(margins))
    figure("pga_cm_gm_db", min(gains))


def thd(folder):
    worst = None
    for code in THD_CODES:
        data = read_wrdata(os.path.join(folder, f"tgc_thd_{code}.txt"), ["vod"])
        time = data["time"]
        start = time[-1] - THD_PERIODS / THD_FREQUENCY
        swing = peak_to_peak(time, data["vod"], THD_FREQUENCY, start, THD_PERIODS)
        figure(f"vpp_{code}_v", swing)
        if abs(swing / THD_VPP - 1) > 0.02:
            raise MeasureError(f"code {code}: tgc_out is {swing:.4f} Vpp, not {THD_VPP} Vpp within 2%")
        value = thd_dbc(time, data["vod"], THD_FREQUENCY, start, THD_PERIODS)
        figure(f"thd_{code}_dbc", value)
        worst = value if worst is None else max(worst, value)
    figure("thd_dbc", worst)


def segments(time, enables):
    """Codes that the enables hold, each with the time its change began and the time it settled.

    A code is settled while exactly one leg and one tap are on; a change begins at the first
    sample that differs from the last settled pattern, so an overlap belongs to the change.
    """
    time = np.asarray(time, dtype=float)
    levels = np.array([np.asarray(enables[name], dtype=float) for name in ENABLES])
    if levels.shape[1] != time.size or time.size < 2:
        raise MeasureError("enables and time differ in length")
    high = levels.max()
    if not high > 0:
        raise MeasureError("no enable is ever on")
    on = levels > high / 2
    legs, taps = on[:6], on[6:]
    found = []
    previous = None
    change = None
    for index in range(time.size):
        pattern = tuple(on[:, index])
        if previous is not None and pattern != previous and change is None:
            change = time[index]
        if legs[:, index].sum() == 1 and taps[:, index].sum() == 1 and pattern != previous:
            code = 6 * (5 - int(np.argmax(legs[:, index]))) + int(np.argmax(taps[:, index]))
            found.append((time[index] if change is None else change, time[index], code))
            previous = pattern
            change = None
    if not found:
        raise MeasureError("the enables never hold a code")
    return found


def fit_tone(time, signal, frequency, start, stop):
    """Amplitude and the fitted sine with its offset, by least squares over [start, stop]."""
    window = (time >= start) & (time <= stop)
    if np.count_nonzero(window) < 20 or (stop - start) * frequency < 1.99:
        raise MeasureError(f"the window from {start * 1e6:.3f} us holds less than two periods")
    phase = 2 * math.pi * frequency * time
    basis = np.column_stack([np.sin(phase), np.cos(phase), np.ones_like(time)])
    weights, *_ = np.linalg.lstsq(basis[window], signal[window], rcond=None)
    return math.hypot(weights[0], weights[1]), basis @ weights


def ramps(found, codes):
    """Every run of the enables through codes in turn, as (change, settled, code, next change) entries.

    The next change of the run's last code is that of the entry after it, or infinity.
    """
    listed = [entry[2] for entry in found]
    nexts = [entry[0] for entry in found[1:]] + [math.inf]
    runs = [[entry + (after,) for entry, after in zip(found[first:first + len(codes)], nexts[first:])]
            for first in range(len(found) - len(codes) + 1) if listed[first:first + len(codes)] == list(codes)]
    if not runs:
        raise MeasureError(f"no ramp through codes {codes[0]} to {codes[-1]} among {listed}")
    return runs


def ramp(folder):
    data = read_wrdata(os.path.join(folder, "tgc_ramp.txt"), ["vod"] + ENABLES)
    time, vod = data["time"], data["vod"]
    found = segments(time, data)
    print("codes: " + " ".join(str(entry[2]) for entry in found))

    jumps = [entry for previous, entry in zip(found, found[1:]) if previous[2] == 35 and entry[2] == 0]
    if len(jumps) != 1:
        raise MeasureError(f"{len(jumps)} jumps from code 35 to code 0, not one")
    start = jumps[0][0]
    window = (time >= start + JUMP_SKIP) & (time <= start + JUMP_WINDOW)
    if not np.any(window):
        raise MeasureError("the run ends before the jump's window")
    figure("jump_mv", 1e3 * float(np.max(np.abs(vod[window]))))
    figure("jump_overlap_ns", 1e9 * (jumps[0][1] - jumps[0][0]))

    # the first ramp carries the tone, the second is silent
    both = ramps(found, RAMP_CODES)
    if len(both) != 2:
        raise MeasureError(f"{len(both)} ramps through codes 26 to 35, not two")
    tone, silent = both
    if time[-1] < silent[-1][0] + RAMP_STEP:
        raise MeasureError("the run ends before the silent ramp's code 35 can be read")
    amplitudes, settles = [], []
    for index, (change, _, code, after) in enumerate(tone):
        end = min(change + RAMP_STEP, after)
        amplitude, fitted = fit_tone(time, vod, RAMP_FREQUENCY, change + FIT_DELAY, end - 1e-12)
        amplitudes.append(amplitude)
        band = amplitude * (10 ** (SETTLE_DB / 20) - 1)
        span = (time >= change) & (time < end)
        outside = np.nonzero(np.abs(vod[span] - fitted[span]) > band)[0]
        if index > 0:
            settle = time[span][outside[-1]] - change if outside.size else 0.0
            settles.append(settle)
            figure(f"settle_{code}_us", settle * 1e6)
    errors = []
    for index in range(1, len(tone)):
        code = tone[index][2]
        measured = 20 * math.log10(amplitudes[index] / amplitudes[index - 1])
        errors.append(measured - (design_gain_db(code) - design_gain_db(code - 1)))
        figure(f"step_{code - 1}_{code}_db", measured)
    worst = max(errors, key=abs)
    figure("step_err_signed_db", worst)
    figure("step_err_db", abs(worst))
    figure("settle_us", max(settles) * 1e6)
    pedestals(time, vod, silent, RAMP_STEP, "ramp_")


def pedestals(time, vod, steps, step, label):
    """Largest pedestal and glitch of a silent run's steps, each step lasting step seconds."""
    if time[-1] < steps[-1][0] + step - 1e-9:
        raise MeasureError("the run ends before the last code settles")
    found, glitches = [], []
    for index in range(1, len(steps)):
        change, code, after = steps[index][0], steps[index][2], steps[index][3]
        end = min(change + step, after)
        before = (time >= change - LEVEL_WINDOW) & (time < change)
        after = (time >= end - LEVEL_WINDOW) & (time < end)
        span = (time >= change) & (time < end)
        if np.count_nonzero(before) < 5 or np.count_nonzero(after) < 5:
            raise MeasureError(f"code {code}: too few samples around the step")
        level = float(np.mean(vod[before]))
        pedestal = float(np.mean(vod[after])) - level
        figure(f"{label}pedestal_{code - 1}_{code}_mv", 1e3 * pedestal)
        found.append(pedestal)
        glitches.append(float(np.max(np.abs(vod[span] - level))))
    figure(f"{label}pedestal_mv", 1e3 * max(abs(value) for value in found))
    figure(f"{label}glitch_mv", 1e3 * max(glitches))


def glitch(folder):
    data = read_wrdata(os.path.join(folder, "tgc_glitch.txt"), ["vod"] + ENABLES)
    time, vod = data["time"], data["vod"]
    found = segments(time, data)
    print("codes: " + " ".join(str(entry[2]) for entry in found))
    pedestals(time, vod, ramps(found, GLITCH_CODES)[-1], GLITCH_STEP, "")


def main(argv):
    readers = {"gain": gain, "loop": loop, "thd": thd, "ramp": ramp, "glitch": glitch}
    if len(argv) not in (2, 3) or argv[1] not in readers:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    folder = argv[2] if len(argv) == 3 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("tgc_post.py: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        readers[argv[1]](folder)
    except MeasureError as error:
        print(f"tgc_post.py {argv[1]}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
