import math
import os
import subprocess
import sys

import numpy as np
import pytest

from measure import MeasureError, crossing_gains, window_span

HERE = os.path.dirname(os.path.abspath(__file__))
POST = os.path.join(HERE, "..", "scripts", "post.py")
TONES = {"1meg": 1e6, "2meg": 2e6, "3.5meg": 3.5e6}


def return_ratio(frequency, gain=2000, lag_pole=1e5, inner_gain=80):
    # the cmfb path over (1 - A), where A is the positive path through the pair and Rf
    s = 1j * frequency
    cmfb = gain * (1 + s / 7e5) / ((1 + s / 3e3) * (1 + s / lag_pole) * (1 + s / 3e7))
    inner = inner_gain / ((1 + s / 3e3) * (1 + s / 7e5))
    return cmfb / (1 - inner)


def dense_crossing(**parameters):
    # an independent reading: the first return through 180 degrees on a fine grid
    frequency = np.logspace(3, 9, 200001)
    gain = return_ratio(frequency, **parameters)
    phase = np.degrees(np.unwrap(np.angle(gain)))
    index = np.nonzero((phase[:-1] - 180) * (phase[1:] - 180) < 0)[0][0]
    return frequency[index], 20 * math.log10(abs(gain[index]))


def synthetic(first_db, second_db):
    # a phase that passes 180 degrees twice below crossover, with chosen gains there
    frequency = np.logspace(3, 8, 501)
    position = np.log10(frequency)
    phase = 170 + 20 * np.sin(math.pi * (position - 4)) * ((position > 4) & (position < 6))
    phase = np.where(position >= 6, 170 - 30 * (position - 6), phase)
    magnitude = np.interp(position, [3, 4 + 1 / 6, 5 - 1 / 6, 6, 8], [40, first_db, second_db, 10, -30])
    return frequency, 10 ** (magnitude / 20) * np.exp(1j * np.radians(phase))


def write_wrdata(path, columns):
    names = list(columns)
    with open(path, "w") as handle:
        handle.write(" " + "  ".join(names) + "\n")
        for row in range(len(columns[names[0]])):
            handle.write(" " + "  ".join(f"{columns[name][row]:.10e}" for name in names) + "\n")


def test_crossing_gain_known_answer():
    frequency = np.logspace(3, 9, 1201)
    least, crossings = crossing_gains(frequency, return_ratio(frequency))
    where, expected = dense_crossing()
    assert least == pytest.approx(expected, abs=0.05)
    assert 15 < least < 25
    assert [f for f, _ in crossings if f > 2e3] == [pytest.approx(where, rel=0.01)]
    # a loop that starts at 180 degrees counts as crossing there
    assert crossings[0] == (1e3, pytest.approx(20 * math.log10(abs(return_ratio(1e3))), abs=1e-9))


def test_crossing_gain_is_the_least_in_both_orders():
    for first, second in ((25, 15), (15, 25)):
        frequency, gain = synthetic(first, second)
        least, crossings = crossing_gains(frequency, gain)
        assert [gain_db for _, gain_db in crossings] == pytest.approx([first, second], abs=0.2)
        assert least == pytest.approx(min(first, second), abs=0.2)
    stronger, _ = crossing_gains(np.logspace(3, 9, 1201), return_ratio(np.logspace(3, 9, 1201), gain=4000))
    assert stronger == pytest.approx(dense_crossing(gain=4000)[1], abs=0.05)
    assert stronger > dense_crossing()[1] + 3


def test_loop_positive_at_dc_has_no_crossing():
    frequency = np.logspace(3, 9, 1201)
    gain = 1e3 / ((1 + 1j * frequency / 1e4) * (1 + 1j * frequency / 5e7))
    least, crossings = crossing_gains(frequency, gain)
    assert crossings == []
    assert least == 100.0
    # the same loop with its sign swapped starts at 180 degrees
    least, crossings = crossing_gains(frequency, -gain)
    assert least == pytest.approx(20 * math.log10(abs(gain[0])), abs=1e-9)


def test_crossing_gain_bad_sweeps_fail():
    frequency = np.logspace(3, 9, 1201)
    gain = return_ratio(frequency)
    with pytest.raises(MeasureError):
        crossing_gains(frequency[::-1], gain)
    with pytest.raises(MeasureError):
        crossing_gains(frequency[:600], gain[:600] * 1e3)
    broken = gain.copy()
    broken[50] = np.nan
    with pytest.raises(MeasureError):
        crossing_gains(frequency, broken)


def test_window_span_known_answer():
    time = np.linspace(0, 10e-6, 5001)
    signal = 0.2 * np.sin(2 * math.pi * 1e6 * time) + np.where(time > 6e-6, 0.3, 0.0)
    assert window_span(time, signal, 4e-6) == pytest.approx(0.4, abs=1e-3)
    with pytest.raises(MeasureError):
        window_span(time, signal, 20e-6)
    with pytest.raises(MeasureError):
        window_span(time, signal[:-1], 4e-6)


def write_tones(folder, cm_peaks, amplitude=0.5, cycle=None):
    """The chain's output carries a third of the stage's common-mode peak and 0.9 of its swing."""
    time = np.linspace(0, 10e-6, 20001)
    for (scope, label), peak in cm_peaks.items():
        frequency = TONES[label]
        differential = amplitude * np.sin(2 * math.pi * frequency * time)
        common = 0.7 + peak * np.sin(2 * math.pi * frequency * time + 0.3)
        chain = 0.7 + peak / 3 * np.sin(2 * math.pi * frequency * time + 0.5)
        if cycle == (scope, label):
            common = 0.7 + 0.65 * np.sign(np.sin(2 * math.pi * 0.33e6 * time))
        write_wrdata(os.path.join(folder, f"tone_{scope}_{label}.txt"),
                     {"time": time, "outp": common + differential / 2, "outn": common - differential / 2,
                      "tgc_outp": chain + 0.45 * differential, "tgc_outn": chain - 0.45 * differential})


def run_post(folder):
    return subprocess.run([sys.executable, POST, "tone", str(folder)], capture_output=True, text=True)


def figures(text):
    values = {}
    for line in text.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            values.setdefault(name, []).append(float(value))
    return values


def peaks(values):
    return {(scope, label): value for (scope, label), value in zip(
        [(scope, label) for scope in "ab" for label in TONES], values)}


def test_post_tone_known_answer_and_worst_in_both_orders(tmp_path):
    for order in ([0.01, 0.02, 0.06, 0.03, 0.05, 0.04], [0.03, 0.06, 0.02, 0.01, 0.04, 0.05]):
        write_tones(tmp_path, peaks(order))
        result = run_post(tmp_path)
        assert result.returncode == 0, result.stderr
        values = figures(result.stdout)
        ones = [order[0], order[3]]
        others = [order[1], order[2], order[4], order[5]]
        assert values["cm_dev_1mhz_mv"][0] == pytest.approx(1e3 * max(ones), rel=1e-3)
        assert values["cm_dev_mv"][0] == pytest.approx(1e3 * max(others), rel=1e-3)
        assert values["vpp_a_2mhz_v"][0] == pytest.approx(1.0, rel=1e-3)
        assert values["tgc_cm_dev_1mhz_mv"][0] == pytest.approx(1e3 * max(ones) / 3, rel=1e-3)
        assert values["tgc_cm_dev_mv"][0] == pytest.approx(1e3 * max(others) / 3, rel=1e-3)
        assert values["tgc_vpp_b_1mhz_v"][0] == pytest.approx(0.9, rel=1e-3)


def test_post_tone_shows_a_limit_cycle(tmp_path):
    write_tones(tmp_path, peaks([0.01] * 6), cycle=("a", "1meg"))
    values = figures(run_post(tmp_path).stdout)
    assert values["cm_dev_1mhz_mv"][0] == pytest.approx(650, rel=1e-3)
    assert values["span_a_1mhz_v"][0] == pytest.approx(1.0, rel=1e-2)


def test_post_tone_missing_or_garbled_fails(tmp_path):
    write_tones(tmp_path, peaks([0.01] * 6))
    os.remove(tmp_path / "tone_b_3.5meg.txt")
    assert run_post(tmp_path).returncode == 1
    with open(tmp_path / "tone_b_3.5meg.txt", "w") as handle:
        handle.write(" time outp outn\n 0 0.7 x\n 1e-9 0.7 0.7\n")
    assert run_post(tmp_path).returncode == 1
