import math
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
SCRIPT = os.path.join(ROOT, "scripts", "tgc_post.py")
sys.path.insert(0, os.path.join(ROOT, "scripts"))

from measure import MeasureError, loop_margin, read_wrdata  # noqa: E402
from tgc_post import CM_CODES, DM_CODES, design_gain_db, steps  # noqa: E402


def write_wrdata(path, columns, scale=None):
    """wrdata's layout: real columns once, complex ones as two columns of one name."""
    names, data = [], []
    for name, values in columns.items():
        values = np.asarray(values)
        if np.iscomplexobj(values):
            names += [name, name]
            data += [values.real, values.imag]
        else:
            names.append(name)
            data.append(values)
    with open(path, "w") as handle:
        handle.write(" " + "  ".join(names) + "\n")
        for row in zip(*data):
            handle.write(" " + "  ".join(f"{value:.12e}" for value in row) + "\n")


def run(kind, folder):
    return subprocess.run([sys.executable, SCRIPT, kind, str(folder)], capture_output=True, text=True)


def figures(text):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in text.splitlines() if " = " in line)}


def test_design_gains_follow_the_code_map():
    assert design_gain_db(0) == pytest.approx(-17.103, abs=1e-3)
    assert design_gain_db(17) == pytest.approx(-0.062, abs=1e-3)
    assert design_gain_db(35) == pytest.approx(18.0)
    assert design_gain_db(6) - design_gain_db(5) == pytest.approx(1.0206, abs=1e-4)
    with pytest.raises(MeasureError):
        design_gain_db(36)


def test_steps_known_answer_and_worst_in_both_orders():
    exact = [design_gain_db(code) for code in range(36)]
    error, at, least, span = steps(exact)
    assert error == pytest.approx(0.0, abs=1e-9)
    assert least == pytest.approx(1.0)
    assert span == pytest.approx(35.103, abs=1e-3)

    # a step 0.2 dB too large at one code and 0.35 dB too small at another, then the other way round
    for large, small in ((8, 20), (20, 8)):
        gains = list(exact)
        for code in range(large, 36):
            gains[code] += 0.2
        for code in range(small, 36):
            gains[code] -= 0.35
        error, at, least, span = steps(gains)
        assert error == pytest.approx(-0.35)
        assert at == small - 1
        assert least == pytest.approx(0.65)
        assert span == pytest.approx(35.103 - 0.15, abs=1e-3)


def test_steps_needs_every_code():
    with pytest.raises(MeasureError):
        steps([0.0] * 35)
    with pytest.raises(MeasureError):
        steps([0.0] * 35 + [float("nan")])


def write_gain_run(folder, offsets=None, corner_hz=(8e6, 6e6)):
    offsets = offsets or {}
    frequency = np.array([3e6, 3.01e6])
    for scope, corner in zip("ab", corner_hz):
        stage = np.array([150.0 - 60.0j, 149.0 - 61.0j]) * (1 if scope == "a" else 2)
        for code in range(36):
            gain = design_gain_db(code) + offsets.get((scope, code), 0.0)
            write_wrdata(os.path.join(folder, f"tgc_gain_{scope}_{code}.txt"),
                         {"frequency": frequency, "chain": stage * 10 ** (gain / 20), "stage": stage})
        sweep = np.logspace(4, 8, 81)
        for code in (0, 35):
            zt = 50.0 * 10 ** (design_gain_db(code) / 20) / (1 + 1j * sweep / (corner * (1.2 if code else 1.0)))
            write_wrdata(os.path.join(folder, f"tgc_bw_{scope}_{code}.txt"), {"frequency": sweep, "zt": zt})


def test_gain_reader_known_answer(tmp_path):
    write_gain_run(tmp_path, offsets={("b", code): 0.3 for code in range(18, 36)})
    result = run("gain", tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["step_err_db"] == pytest.approx(0.3, abs=1e-4)
    assert values["step_err_signed_db"] == pytest.approx(0.3, abs=1e-4)
    assert values["step_b_17_18_db"] == pytest.approx(1.3206, abs=1e-4)
    assert values["min_step_db"] == pytest.approx(1.0, abs=1e-4)
    assert values["range_db"] == pytest.approx(35.103, abs=1e-3)
    assert values["gain_a_17_db"] == pytest.approx(-0.062, abs=1e-3)
    assert values["tgc_bw_a_mhz"] == pytest.approx(8.0, rel=0.01)
    assert values["tgc_bw_b_mhz"] == pytest.approx(6.0, rel=0.01)


def test_gain_reader_missing_or_garbled_fails(tmp_path):
    write_gain_run(tmp_path)
    os.remove(tmp_path / "tgc_gain_b_35.txt")
    assert run("gain", tmp_path).returncode == 1
    write_gain_run(tmp_path)
    with open(tmp_path / "tgc_bw_a_0.txt", "w") as handle:
        handle.write(" frequency zt zt\n 1e4 1 x\n 1e5 1 0\n")
    assert run("gain", tmp_path).returncode == 1


def two_pole(frequency, gain=1000.0, first=1e4, second=1e7):
    return gain / ((1 + 1j * frequency / first) * (1 + 1j * frequency / second))


def write_injections(folder, mode, code, loop, ratio):
    """The two injections of a loop T at a break with source over load impedance ratio, as Middlebrook relates them."""
    frequency = np.logspace(3, 9, 241)
    voltage = (loop + 1) * (1 + ratio) - 1
    current = (loop + 1) * (1 + 1 / ratio) - 1
    ones = 1 + 0j * frequency
    write_wrdata(os.path.join(folder, f"tgc_loop_{mode}v_{code}.txt"), {"frequency": frequency, "vx": ones, "vy": -voltage})
    write_wrdata(os.path.join(folder, f"tgc_loop_{mode}i_{code}.txt"), {"frequency": frequency, "ix": ones, "iy": -current})


def write_loop_run(folder, dm_second=None, cm_gain=1000.0, ratio=0.5):
    frequency = np.logspace(3, 9, 241)
    dm_second = dm_second or {}
    for code in DM_CODES:
        write_injections(folder, "dm", code, two_pole(frequency, second=dm_second.get(code, 3e7)), ratio)
    for code in CM_CODES:
        write_injections(folder, "cm", code, two_pole(frequency, gain=cm_gain), ratio)


def test_loop_reader_known_margins_and_worst_in_both_orders(tmp_path):
    # behind an integrator that crosses at 10 MHz, a second pole at 10 MHz leaves 51.9 degrees, one at
    # 15 MHz 60.1 degrees and one at 30 MHz, where the other codes have it, 72.4 degrees
    for low, other in ((0, 35), (35, 0)):
        write_loop_run(tmp_path, dm_second={low: 1e7, other: 1.5e7})
        result = run("loop", tmp_path)
        assert result.returncode == 0, result.stderr
        values = figures(result.stdout)
        assert values["pga_pm_dm_deg"] == pytest.approx(51.9, abs=0.3)
        assert values[f"pga_pm_dm_{low}_deg"] == pytest.approx(51.9, abs=0.3)
        assert values[f"pga_pm_dm_{other}_deg"] == pytest.approx(60.1, abs=0.3)
        assert values["pga_pm_dm_24_deg"] == pytest.approx(72.4, abs=0.3)
    assert values["pga_pm_cm_deg"] == pytest.approx(51.9, abs=0.3)
    assert values["pga_cm_gm_db"] == pytest.approx(100.0)

    # the voltage injection alone reads this loaded break several degrees off, so the figure needs both
    voltage = read_wrdata(tmp_path / "tgc_loop_dmv_35.txt", ["vx", "vy"])
    _, alone = loop_margin(voltage["frequency"], -voltage["vy"] / voltage["vx"])
    assert abs(alone - 51.9) > 3


def test_loop_reader_catches_a_wrong_sign_and_a_negative_return_ratio(tmp_path):
    write_loop_run(tmp_path)
    frequency = np.logspace(3, 9, 241)
    write_injections(tmp_path, "dm", 30, -two_pole(frequency), 0.5)
    assert run("loop", tmp_path).returncode == 1

    write_loop_run(tmp_path, cm_gain=-100.0)
    values = figures(run("loop", tmp_path).stdout)
    assert values["pga_cm_gm_db"] == pytest.approx(40.0, abs=0.1)


def test_loop_reader_missing_garbled_or_unpaired_fails(tmp_path):
    frequency = np.logspace(3, 9, 241)
    ones = 1 + 0j * frequency
    damages = {
        "missing common-mode current file": lambda: os.remove(tmp_path / "tgc_loop_cmi_35.txt"),
        "missing differential current file": lambda: os.remove(tmp_path / "tgc_loop_dmi_0.txt"),
        "garbled differential voltage file": lambda: (tmp_path / "tgc_loop_dmv_18.txt").write_text(
            " frequency vx vx vy vy\n 1e4 1 0 x 0\n 1e5 1 0 -1 0\n"),
        "injections at different frequencies": lambda: write_wrdata(
            tmp_path / "tgc_loop_dmi_6.txt", {"frequency": 1.01 * frequency, "ix": ones, "iy": -ones}),
    }
    for name, damage in damages.items():
        write_loop_run(tmp_path)
        damage()
        assert run("loop", tmp_path).returncode == 1, name


def write_thd_run(folder, third=None, vpp=1.0):
    third = third or {}
    time = np.linspace(0, 4e-6, 16001)
    phase = 2 * math.pi * 3e6 * time
    for code in (17, 30, 35):
        vod = vpp / 2 * np.sin(phase) + vpp / 2 * third.get(code, 1e-3) * np.sin(3 * phase)
        write_wrdata(os.path.join(folder, f"tgc_thd_{code}.txt"), {"time": time, "vod": vod})


def test_thd_reader_known_answer_and_worst_in_both_orders(tmp_path):
    for worst, other in ((17, 35), (35, 17)):
        write_thd_run(tmp_path, third={worst: 10 ** (-46 / 20), other: 10 ** (-60 / 20)})
        result = run("thd", tmp_path)
        assert result.returncode == 0, result.stderr
        values = figures(result.stdout)
        assert values["thd_dbc"] == pytest.approx(-46.0, abs=0.05)
        assert values[f"thd_{other}_dbc"] == pytest.approx(-60.0, abs=0.05)


def test_thd_reader_refuses_a_wrong_amplitude_or_a_missing_file(tmp_path):
    write_thd_run(tmp_path, vpp=0.5)
    assert run("thd", tmp_path).returncode == 1
    write_thd_run(tmp_path)
    os.remove(tmp_path / "tgc_thd_30.txt")
    assert run("thd", tmp_path).returncode == 1


def enables_for(time, schedule, high=1.8):
    """Enable levels for a schedule of (time, code), with the make-before-break overlap of 50 ns at each
    single step and none at a jump."""
    columns = {name: np.zeros_like(time) for name in [f"coarse{leg}" for leg in range(6)] + [f"fine{tap}" for tap in range(6)]}
    previous = None
    for index, (start, code) in enumerate(schedule):
        stop = schedule[index + 1][0] if index + 1 < len(schedule) else time[-1] + 1
        span = (time >= start) & (time < stop)
        columns[f"coarse{5 - code // 6}"][span] = high
        columns[f"fine{code % 6}"][span] = high
        if previous is not None and code == previous + 1:
            overlap = (time >= start) & (time < start + 50e-9)
            columns[f"coarse{5 - previous // 6}"][overlap] = high
            columns[f"fine{previous % 6}"][overlap] = high
        previous = code
    return columns


RAMP_SCHEDULE = [(0.0, 0), (0.5125e-6, 35), (3.0125e-6, 0), (3.6125e-6, 26)] + [
    (3.6125e-6 + step * 1e-6, 26 + step) for step in range(1, 10)] + [
    (15.0125e-6 + step * 1e-6, 26 + step) for step in range(10)]


def write_ramp_run(folder, extra_db=0.2, at=30, settle_tau=50e-9, spike=0.04):
    """A tone ramp with one step extra_db too large, one settling tail and a spike after the jump, then
    a silent ramp whose level rises 0.5 mV a code with a 6 mV glitch as code 30 begins."""
    time = np.arange(0, 25.1e-6, 1e-9)
    columns = enables_for(time, RAMP_SCHEDULE)
    code = np.zeros_like(time, dtype=int)
    for start, value in RAMP_SCHEDULE:
        code[time >= start] = value
    gain = np.array([design_gain_db(value) for value in code]) + np.where(code >= at, extra_db, 0.0)
    gain[(time >= 3.0125e-6) & (time < 3.6125e-6)] = -200
    vod = 0.5 * 10 ** ((gain - 18) / 20) * np.sin(2 * math.pi * 3e6 * time)
    settle_start = 3.6125e-6 + 5e-6
    after = time >= settle_start
    vod[after] += 0.1 * 0.5 * 10 ** ((design_gain_db(31) - 18) / 20) * np.exp(-(time[after] - settle_start) / settle_tau)
    vod[(time >= 3.0125e-6) & (time < 3.0125e-6 + 40e-9)] = 0.3
    vod[(time >= 3.0125e-6 + 80e-9) & (time < 3.0125e-6 + 90e-9)] = spike
    silent = time >= 41 / 3e6
    vod[silent] = 1e-3 * 0.5 * (code[silent] - 26)
    vod[(time >= 19.0125e-6) & (time < 19.0225e-6)] = 6e-3
    write_wrdata(os.path.join(folder, "tgc_ramp.txt"), {"time": time, "vod": vod, **columns})


def test_ramp_reader_known_answer(tmp_path):
    write_ramp_run(tmp_path)
    result = run("ramp", tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert "codes: 0 35 0 26 27 28 29 30 31 32 33 34 35 26 27" in result.stdout
    assert values["step_err_db"] == pytest.approx(0.2, abs=0.01)
    assert values["step_err_signed_db"] == pytest.approx(0.2, abs=0.01)
    assert values["step_29_30_db"] == pytest.approx(1.2206, abs=0.01)
    # an error of a tenth of the amplitude decaying with 50 ns falls into 0.1 dB after 50 ns times ln(8.6)
    assert values["settle_us"] == pytest.approx(0.05 * math.log(0.1 / (10 ** (0.1 / 20) - 1)), abs=0.004)
    assert values["jump_mv"] == pytest.approx(40.0, abs=0.01)
    assert values["jump_overlap_ns"] == pytest.approx(0.0)
    assert values["ramp_pedestal_mv"] == pytest.approx(0.5, abs=1e-3)
    assert values["ramp_glitch_mv"] == pytest.approx(6.0 - 1.5, abs=1e-3)


def test_ramp_reader_worst_step_in_both_orders(tmp_path):
    for extra, at in ((-0.3, 27), (0.3, 34)):
        write_ramp_run(tmp_path, extra_db=extra, at=at)
        values = figures(run("ramp", tmp_path).stdout)
        assert values["step_err_signed_db"] == pytest.approx(extra, abs=0.01)


def test_ramp_reader_missing_or_garbled_fails(tmp_path):
    assert run("ramp", tmp_path).returncode == 1
    write_ramp_run(tmp_path)
    path = tmp_path / "tgc_ramp.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:5000]) + "\n")
    assert run("ramp", tmp_path).returncode == 1
    path.write_text("\n".join(lines[:24000]) + "\n")
    assert run("ramp", tmp_path).returncode == 1
    lines[100] = lines[100].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    assert run("ramp", tmp_path).returncode == 1


GLITCH_SCHEDULE = [(0.0, 0), (0.5125e-6, 28), (3.0125e-6, 29), (3.5125e-6, 30), (4.0125e-6, 31)]


def write_glitch_run(folder, levels_mv, spike_mv=14.5):
    time = np.arange(0, 4.6e-6, 1e-9)
    columns = enables_for(time, GLITCH_SCHEDULE)
    vod = np.zeros_like(time)
    for (start, _), level in zip(GLITCH_SCHEDULE, [0.0] + list(levels_mv)):
        vod[time >= start] = level * 1e-3
    vod[(time >= 3.5125e-6) & (time < 3.5225e-6)] = spike_mv * 1e-3
    write_wrdata(os.path.join(folder, "tgc_glitch.txt"), {"time": time, "vod": vod, **columns})


def test_glitch_reader_known_answer_in_both_orders(tmp_path):
    for levels, pedestal in (([2.0, 2.5, 7.0, 7.5], 4.5), ([2.0, 8.0, 9.0, 9.5], 6.0)):
        write_glitch_run(tmp_path, levels)
        result = run("glitch", tmp_path)
        assert result.returncode == 0, result.stderr
        values = figures(result.stdout)
        assert values["pedestal_mv"] == pytest.approx(pedestal, abs=1e-3)
        assert values["glitch_mv"] == pytest.approx(14.5 - levels[1], abs=1e-3)
    assert values["pedestal_29_30_mv"] == pytest.approx(1.0, abs=1e-3)


def test_glitch_reader_missing_or_garbled_fails(tmp_path):
    assert run("glitch", tmp_path).returncode == 1
    write_glitch_run(tmp_path, [2.0, 2.5, 7.0, 7.5])
    path = tmp_path / "tgc_glitch.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:3300]) + "\n")
    assert run("glitch", tmp_path).returncode == 1
