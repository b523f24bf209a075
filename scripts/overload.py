"""Figures of the overload bench from overload.txt in $SIGNOFF_DIR.

usage: overload.py [folder]
"""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from measure import MeasureError, read_wrdata  # noqa: E402

VCM = 0.7
VOCM_WINDOW = 0.05
SETTLE_BAND = 0.01
SETTLE_TAIL = 1e-6
DRIVE_FLOOR = 1e-3


def figure(name, value):
    print(f"{name} = {value:.6g}")


def burst_window(time, drive):
    peak = float(np.max(np.abs(drive)))
    if peak == 0:
        raise MeasureError("the drive is zero throughout")
    active = np.nonzero(np.abs(drive) > DRIVE_FLOOR * peak)[0]
    last = active[-1]
    if last + 1 >= time.size:
        raise MeasureError("the burst does not end within the run")
    return time[active[0]], time[last + 1]


def recovery(time, signal, final, end):
    # an output that leaves the band within the final window has not recovered in the run
    after = time >= end
    outside = np.nonzero(np.abs(signal[after] - final) > SETTLE_BAND)[0]
    if outside.size == 0:
        return 0.0, True
    last = time[after][outside[-1]]
    if last >= time[-1] - SETTLE_TAIL:
        return time[-1] - end, False
    return time[after][outside[-1] + 1] - end, True


def measure(path):
    data = read_wrdata(path, ["outp", "outn", "inp", "inn", "drive"])
    time = data["time"]
    if not np.all(np.diff(time) > 0):
        raise MeasureError(f"{path}: time is not increasing")
    start, end = burst_window(time, data["drive"])
    if time[-1] - end < 2 * SETTLE_TAIL:
        raise MeasureError(f"{path}: less than {2 * SETTLE_TAIL * 1e6:g} us of record after the burst")

    # final values over the last microsecond, as the startup bench takes them
    tail = time >= time[-1] - SETTLE_TAIL
    finals = {name: float(np.mean(data[name][tail])) for name in ("outp", "outn")}

    burst = (time >= start) & (time <= end)
    vod = data["outp"] - data["outn"]
    highest = max(float(np.max(data[name][burst])) for name in ("outp", "outn"))

    before = (time >= start - SETTLE_TAIL / 2) & (time < start)
    if not np.any(before):
        raise MeasureError(f"{path}: no record before the burst")
    shift = max(abs(finals[name] - float(np.mean(data[name][before]))) for name in ("outp", "outn"))

    seconds = []
    recovered = True
    for name in ("outp", "outn"):
        value, inside = recovery(time, data[name], finals[name], end)
        seconds.append(value)
        recovered &= inside

    # outputs held away from vcm (a latched loop) are steady but not recovered
    common = 0.5 * (finals["outp"] + finals["outn"])
    if abs(common - VCM) > VOCM_WINDOW:
        recovered = False
        seconds.append(time[-1] - end)

    return {
        "burst_vod_peak_v": float(np.max(np.abs(vod[burst]))),
        "burst_out_max_v": highest,
        "input_cm_peak_v": float(np.max(0.5 * (data["inp"] + data["inn"]))),
        "recovered": 1.0 if recovered else 0.0,
        "recovery_us": max(seconds) * 1e6,
        "final_cm_v": common,
        "final_shift_mv": shift * 1e3,
    }


def main(argv):
    if len(argv) > 2:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    folder = argv[1] if len(argv) == 2 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("overload.py: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        figures = measure(os.path.join(folder, "overload.txt"))
    except MeasureError as error:
        print(f"overload.py: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        figure(name, value)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
