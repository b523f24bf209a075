import math
import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
CASES = os.path.join(HERE, "cases")
SCRIPT = os.path.join(HERE, "..", "scripts", "overload.py")

START = 2e-6
END = 12e-6
STOP = 40e-6
FREQUENCY = 200e3
KICK = 0.2
BAND = 0.01


def write_record(folder, outp_after, outn_after):
    # a burst like the bench's, then each output's own return to its level
    time = np.linspace(0, STOP, 4001)
    burst = (time >= START) & (time < END)
    phase = np.sin(2 * math.pi * FREQUENCY * (time - START)) * burst
    after = np.clip(time - END, 0, None)
    columns = {
        "time": time,
        "outp": np.where(time < END, 0.7 + 0.6 * phase, outp_after(after)),
        "outn": np.where(time < END, 0.7 - 0.6 * phase, outn_after(after)),
        "inp": 0.7 + 0.3 * phase,
        "inn": 0.7 + 0.1 * phase,
        "drive": 3.75e-3 * phase,
    }
    with open(os.path.join(folder, "overload.txt"), "w") as handle:
        handle.write(" " + "  ".join(columns) + "\n")
        for row in range(time.size):
            handle.write(" " + "  ".join(f"{columns[name][row]:.10e}" for name in columns) + "\n")


def decay(level, tau):
    return lambda after: level + KICK * np.exp(-after / tau)


def run(folder):
    return subprocess.run([sys.executable, SCRIPT, str(folder)], capture_output=True, text=True)


def figures(folder):
    result = run(folder)
    assert result.returncode == 0, result.stderr
    values = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        values[name] = float(value)
    return values


def test_recovery_known_answer(tmp_path):
    write_record(tmp_path, decay(0.7, 1e-6), decay(0.7, 1e-6))
    values = figures(tmp_path)
    assert values["recovered"] == 1
    assert values["recovery_us"] == pytest.approx(1e6 * 1e-6 * math.log(KICK / BAND), abs=0.02)
    assert values["final_cm_v"] == pytest.approx(0.7, abs=1e-6)
    assert values["final_shift_mv"] == pytest.approx(0, abs=1e-3)
    assert values["burst_vod_peak_v"] == pytest.approx(1.2, abs=1e-3)
    assert values["burst_out_max_v"] == pytest.approx(1.3, abs=1e-3)
    assert values["input_cm_peak_v"] == pytest.approx(0.9, abs=1e-3)


@pytest.mark.parametrize("slow", ["outp", "outn"])
def test_recovery_takes_the_slower_output(tmp_path, slow):
    slower, faster = decay(0.7, 1.5e-6), decay(0.7, 0.3e-6)
    if slow == "outp":
        write_record(tmp_path, slower, faster)
    else:
        write_record(tmp_path, faster, slower)
    assert figures(tmp_path)["recovery_us"] == pytest.approx(1.5 * math.log(KICK / BAND), abs=0.02)


def test_limit_cycle_gives_the_whole_span(tmp_path):
    cycle = lambda after: 0.7 + 0.3 * np.sin(2 * math.pi * 330e3 * after)
    write_record(tmp_path, cycle, decay(0.7, 0.3e-6))
    values = figures(tmp_path)
    assert values["recovered"] == 0
    assert values["recovery_us"] == pytest.approx(1e6 * (STOP - END), abs=1e-6)


def test_latched_outputs_are_not_recovered(tmp_path):
    write_record(tmp_path, decay(1.75, 0.3e-6), decay(1.75, 0.3e-6))
    values = figures(tmp_path)
    assert values["recovered"] == 0
    assert values["recovery_us"] == pytest.approx(1e6 * (STOP - END), abs=1e-6)
    assert values["final_cm_v"] == pytest.approx(1.75, abs=1e-6)
    assert values["final_shift_mv"] == pytest.approx(1050, abs=0.1)


def test_missing_record_fails(tmp_path):
    result = run(tmp_path)
    assert result.returncode != 0
    assert "cannot read" in result.stderr


def test_garbled_record_fails(tmp_path):
    shutil.copy(os.path.join(CASES, "overload_garbled.txt"), tmp_path / "overload.txt")
    result = run(tmp_path)
    assert result.returncode != 0
    assert "overload.txt:4" in result.stderr
