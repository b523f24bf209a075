import math
import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

from measure import (MeasureError, bandwidth, injected_loop, log_log_at, loop_margin, middlebrook, peak_to_peak,
                     read_wrdata, settle_offset, settle_time, spectrum_at, thd_dbc)

HERE = os.path.dirname(os.path.abspath(__file__))
CASES = os.path.join(HERE, "cases")
BENCHES = os.path.join(HERE, "..", "benches")
POST = os.path.join(HERE, "..", "scripts", "post.py")
BOLTZMANN = 1.380649e-23


def two_pole(frequency, gain, first, second):
    s = 1j * frequency
    return gain / ((1 + s / first) * (1 + s / second))


def two_pole_margin(gain, first, second):
    low, high = first, 1e12
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(two_pole(middle, gain, first, second)) > 1:
            low = middle
        else:
            high = middle
    return low, 180 - math.degrees(math.atan(low / first) + math.atan(low / second))


def write_wrdata(path, columns):
    names = list(columns)
    with open(path, "w") as handle:
        header = []
        for name in names:
            header += [name, name] if np.iscomplexobj(columns[name]) else [name]
        handle.write(" " + "  ".join(header) + "\n")
        for row in range(len(columns[names[0]])):
            fields = []
            for name in names:
                value = columns[name][row]
                fields += [value.real, value.imag] if np.iscomplexobj(columns[name]) else [value]
            handle.write(" " + "  ".join(f"{field:.10e}" for field in fields) + "\n")


def write_settle(path, offsets, levels=(0.7, 0.7, 0.86, 0.86)):
    # a transient that settles from 5 mV away onto each level plus its offset
    time = np.linspace(0, 10e-6, 2001)
    columns = {"time": time}
    for node, offset, level in zip(("outp", "outn", "op", "on"), offsets, levels):
        columns[f"node_{node}"] = level + offset + 5e-3 * np.exp(-time / 0.5e-6)
    for node, level in zip(("outp", "outn", "op", "on"), levels):
        columns[f"dc_{node}"] = np.full_like(time, level)
    write_wrdata(path, columns)


def run_post(kind, folder):
    return subprocess.run([sys.executable, POST, kind, str(folder)], capture_output=True, text=True)


def figures(output):
    values = {}
    for line in output.splitlines():
        name, _, value = line.partition(" = ")
        values.setdefault(name, []).append(float(value))
    return values


def run_case(deck, folder):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    subprocess.run([ngspice, "-b", os.path.join(CASES, deck)], cwd=folder, check=True, capture_output=True,
                   text=True)


def one_pole(frequency, resistance, corner):
    return resistance / (1 + 1j * np.asarray(frequency) / corner)


def ac_grid():
    # the ac bench's sweep, dec 40 from 1 kHz to 200 MHz
    return 10 ** (3 + np.arange(213) / 40)


def bisect(function, low, high):
    # root of a function that changes sign once between low and high, on a log scale
    sign = function(low) > 0
    for _ in range(200):
        middle = math.sqrt(low * high)
        if (function(middle) > 0) == sign:
            low = middle
        else:
            high = middle
    return low


# loop gain

def test_two_pole_margin_known_answer():
    frequency = np.logspace(1, 10, 721)
    crossing, margin = loop_margin(frequency, two_pole(frequency, 1e4, 1e3, 2e7))
    expected_crossing, expected_margin = two_pole_margin(1e4, 1e3, 2e7)
    assert margin == pytest.approx(expected_margin, abs=0.2)
    assert crossing == pytest.approx(expected_crossing, rel=0.01)
    assert 40 < margin < 70


def test_swapped_probe_sign_fails():
    frequency = np.logspace(1, 10, 721)
    with pytest.raises(MeasureError):
        loop_margin(frequency, -two_pole(frequency, 1e4, 1e3, 2e7))


def test_margin_of_a_return_ratio_that_starts_negative():
    # an inner loop, unstable alone, gives T = -60 at low frequency; the margin is read at crossover
    frequency = np.logspace(1, 10, 721)
    gain = -60 * (1 + 1j * frequency / 2e5) / ((1 + 1j * frequency / 1e5) * (1 - 1j * frequency / 5e7))
    gain = gain * (1 / (1 + 1j * frequency / 3e6)) * 10
    crossing, margin = loop_margin(frequency, gain, positive_at_low=False)
    at = -60 * (1 + 1j * crossing / 2e5) / ((1 + 1j * crossing / 1e5) * (1 - 1j * crossing / 5e7))
    at = at * 10 / (1 + 1j * crossing / 3e6)
    assert abs(at) == pytest.approx(1, rel=0.02)
    expected = 180 + ((math.degrees(np.angle(at)) % 360) - 360)
    assert margin == pytest.approx(expected, abs=0.3)
    with pytest.raises(MeasureError):
        loop_margin(frequency, gain)


def test_loop_without_crossing_fails():
    frequency = np.logspace(1, 5, 100)
    with pytest.raises(MeasureError):
        loop_margin(frequency, two_pole(frequency, 1e4, 1e3, 2e7))


def test_loop_with_nan_fails():
    frequency = np.logspace(1, 10, 721)
    gain = two_pole(frequency, 1e4, 1e3, 2e7)
    gain[300] = np.nan
    with pytest.raises(MeasureError):
        loop_margin(frequency, gain)


def test_middlebrook_recovers_a_loaded_loop():
    # driver of gain 10 behind 1 ohm into a 3 ohm load: T = 10 * 3 / 4
    driver_gain, source, load = 10.0, 1.0, 3.0
    voltage_ratio = driver_gain + source / load
    current_ratio = (1 + driver_gain) * load / source
    assert middlebrook(voltage_ratio, current_ratio) == pytest.approx(7.5, rel=1e-12)


def test_injected_loop_reads_both_files_and_needs_one_frequency_grid(tmp_path):
    # the loop of the test above, T = 7.5, written as the two ratios a probe would read
    frequency = np.array([1e3, 1e4, 1e5])
    ones = np.ones(3, dtype=complex)
    write_wrdata(tmp_path / "v.txt", {"frequency": frequency, "vx": ones, "vy": -(10 + 1 / 3) * ones})
    write_wrdata(tmp_path / "i.txt", {"frequency": frequency, "ix": ones, "iy": -33 * ones})
    found, gain = injected_loop(tmp_path / "v.txt", tmp_path / "i.txt")
    assert found == pytest.approx(frequency)
    assert gain == pytest.approx(7.5 * ones, rel=1e-9)
    write_wrdata(tmp_path / "i.txt", {"frequency": 2 * frequency, "ix": ones, "iy": -33 * ones})
    with pytest.raises(MeasureError):
        injected_loop(tmp_path / "v.txt", tmp_path / "i.txt")
    os.remove(tmp_path / "i.txt")
    with pytest.raises(MeasureError):
        injected_loop(tmp_path / "v.txt", tmp_path / "i.txt")


def test_loop_method_on_macromodel(tmp_path):
    # finding 2: series probes at the gates and double injection at cmfb against an ideal break
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    subprocess.run([ngspice, "-b", os.path.join(CASES, "loop_macromodel.sp")], cwd=tmp_path,
                   check=True, capture_output=True, text=True)
    write_settle(tmp_path / "settle_a.txt", (0, 0, 0, 0))
    write_settle(tmp_path / "settle_b.txt", (0, 0, 0, 0))
    result = run_post("loop", tmp_path)
    assert result.returncode == 0, result.stderr
    probed = figures(result.stdout)
    assert probed["op_settle_mv"] == pytest.approx([0, 0], abs=1e-6)
    for scope in "ab":
        ideal = read_wrdata(tmp_path / f"ideal_dm_{scope}.txt", ["xp", "xn", "yp", "yn"])
        gain = -(ideal["yp"] - ideal["yn"]) / (ideal["xp"] - ideal["xn"])
        _, margin = loop_margin(ideal["frequency"], gain)
        assert probed[f"pm_dm_{scope}_deg"][0] == pytest.approx(margin, abs=1.0)
        ideal = read_wrdata(tmp_path / f"ideal_cm_{scope}.txt", ["vx", "vy"])
        _, margin = loop_margin(ideal["frequency"], -ideal["vy"] / ideal["vx"])
        assert probed[f"pm_cm_{scope}_deg"][0] == pytest.approx(margin, abs=1.0)
        ideal = read_wrdata(tmp_path / f"ideal_hold_{scope}.txt", ["vx", "vy"])
        crossing, margin = loop_margin(ideal["frequency"], -ideal["vy"] / ideal["vx"])
        assert probed[f"pm_hold_{scope}_deg"][0] == pytest.approx(margin, abs=1.0)
        assert probed[f"fc_hold_{scope}_mhz"][0] == pytest.approx(crossing / 1e6, rel=0.02)
    assert probed["pm_dm_a_deg"][0] != pytest.approx(probed["pm_dm_b_deg"][0], abs=1.0)
    assert probed["pm_hold_a_deg"][0] != pytest.approx(probed["pm_hold_b_deg"][0], abs=1.0)


# bandwidth

def test_one_pole_bandwidth_known_answer():
    # 6.5 MHz falls halfway between two points of the grid, where a grid point would be 3% off
    frequency = ac_grid()
    for resistance, corner in ((200.0, 8.5e6), (400.0, 6.5e6)):
        low, found = bandwidth(frequency, one_pole(frequency, resistance, corner), 10e3)
        assert low == pytest.approx(resistance / math.sqrt(1 + (10e3 / corner) ** 2), rel=1e-6)
        assert found == pytest.approx(corner, rel=1e-3)


def test_bandwidth_reads_magnitude_of_either_sign():
    frequency = ac_grid()
    low, found = bandwidth(frequency, -one_pole(frequency, 400.0, 6.5e6), 10e3)
    assert low == pytest.approx(400.0, rel=1e-5)
    assert found == pytest.approx(6.5e6, rel=1e-3)


def notch(frequency):
    # 200 ohm, a notch at 2 MHz that dips to 60 ohm, and a pole at 20 MHz
    s = 1j * np.asarray(frequency) / 2e6
    return 200.0 * (1 + 0.3 * s + s ** 2) / (1 + s + s ** 2) / (1 + 1j * np.asarray(frequency) / 20e6)


def test_bandwidth_takes_the_first_fall():
    # the magnitude falls through the limit, rises back above it and falls again at the pole
    frequency = ac_grid()
    limit = abs(notch(10e3)) / math.sqrt(2)
    first_fall = bisect(lambda f: abs(notch(f)) - limit, 10e3, 2e6)
    rise = bisect(lambda f: abs(notch(f)) - limit, 2e6, 10e6)
    last_fall = bisect(lambda f: abs(notch(f)) - limit, 10e6, 200e6)
    assert first_fall < 2e6 < rise < last_fall
    _, found = bandwidth(frequency, notch(frequency), 10e3)
    assert found == pytest.approx(first_fall, rel=2e-3)


def test_bandwidth_of_a_peaked_response():
    # two poles at Q = 1.5 rise above the low-frequency value before they fall
    def peaked(f):
        s = 1j * np.asarray(f) / 5e6
        return 400.0 / (1 + s / 1.5 + s ** 2)
    frequency = ac_grid()
    expected = bisect(lambda f: abs(peaked(f)) - 400.0 / math.sqrt(2), 5e6, 100e6)
    assert max(abs(peaked(frequency))) > 1.4 * 400.0
    _, found = bandwidth(frequency, peaked(frequency), 10e3)
    assert found == pytest.approx(expected, rel=2e-3)


def test_bandwidth_without_a_fall_fails():
    frequency = ac_grid()
    with pytest.raises(MeasureError):
        bandwidth(frequency, one_pole(frequency, 200.0, 1e9), 10e3)


def test_bandwidth_bad_sweeps_fail():
    frequency = ac_grid()
    zt = one_pole(frequency, 200.0, 8.5e6)
    with pytest.raises(MeasureError):
        bandwidth(frequency[100:], zt[100:], 10e3)
    with pytest.raises(MeasureError):
        bandwidth(frequency[::-1], zt[::-1], 10e3)
    broken = zt.copy()
    broken[150] = np.nan
    with pytest.raises(MeasureError):
        bandwidth(frequency, broken, 10e3)
    with pytest.raises(MeasureError):
        bandwidth(frequency, zt[:-1], 10e3)


def test_post_ac_one_pole_from_ngspice(tmp_path):
    run_case("ac_one_pole.sp", tmp_path)
    write_settle(tmp_path / "settle_a.txt", (0, 0, 0, 0))
    write_settle(tmp_path / "settle_b.txt", (0, 0.3e-3, 0, 0))
    result = run_post("ac", tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["zt_a_lf_ohm"] == pytest.approx([200.0], rel=1e-4)
    assert values["zt_b_lf_ohm"] == pytest.approx([400.0], rel=1e-4)
    assert values["bw_a_mhz"] == pytest.approx([8.5], rel=1e-3)
    assert values["bw_b_mhz"] == pytest.approx([6.5], rel=1e-3)
    assert values["op_settle_mv"] == pytest.approx([0.0, 0.3], abs=1e-6)


def test_post_ac_missing_or_garbled_fails(tmp_path):
    run_case("ac_one_pole.sp", tmp_path)
    write_settle(tmp_path / "settle_a.txt", (0, 0, 0, 0))
    write_settle(tmp_path / "settle_b.txt", (0, 0, 0, 0))
    os.remove(tmp_path / "ac_b.txt")
    assert run_post("ac", tmp_path).returncode == 1
    shutil.copy(os.path.join(CASES, "ac_garbled.txt"), tmp_path / "ac_b.txt")
    assert run_post("ac", tmp_path).returncode == 1
    frequency = ac_grid()
    write_wrdata(tmp_path / "ac_b.txt", {"frequency": frequency, "vod": one_pole(frequency, 400.0, 6.5e6)})
    assert run_post("ac", tmp_path).returncode == 1


# noise

def test_log_log_at_a_power_law():
    # a density rising as f^0.8, two points a decade with 3 MHz halfway, where linear interpolation is 2.6% low
    frequency = 3e6 * 10 ** ((np.arange(6) - 2.5) / 2)
    density = 15e-12 * (frequency / 1e5) ** 0.8
    assert log_log_at(frequency, density, 3e6) == pytest.approx(15e-12 * 30 ** 0.8, rel=1e-9)
    assert log_log_at(frequency, density, frequency[3]) == pytest.approx(density[3], rel=1e-12)


def test_log_log_at_outside_or_not_positive_fails():
    frequency = 10 ** (5 + np.arange(10) / 4)
    density = 15e-12 * (frequency / 1e5) ** 0.8
    with pytest.raises(MeasureError):
        log_log_at(frequency, density, 50e6)
    with pytest.raises(MeasureError):
        log_log_at(frequency, density, 50e3)
    with pytest.raises(MeasureError):
        log_log_at(frequency, -density, 3e6)
    with pytest.raises(MeasureError):
        log_log_at(frequency[::-1], density[::-1], 3e6)


def test_post_noise_of_a_resistor_from_ngspice(tmp_path):
    # 4kT/R of 400 ohm at 27 C; the output density at the 3 MHz pole is sqrt(4kTR/2)
    run_case("noise_resistor.sp", tmp_path)
    write_settle(tmp_path / "settle_b.txt", (0, 0, 0, 0))
    result = run_post("noise", tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    kelvin = 300.15
    assert values["in_b_pa"] == pytest.approx([math.sqrt(4 * BOLTZMANN * kelvin / 400) * 1e12], rel=5e-3)
    assert values["out_b_nv"] == pytest.approx([math.sqrt(2 * BOLTZMANN * kelvin * 400) * 1e9], rel=5e-3)


def test_post_noise_missing_or_garbled_fails(tmp_path):
    write_settle(tmp_path / "settle_b.txt", (0, 0, 0, 0))
    assert run_post("noise", tmp_path).returncode == 1
    shutil.copy(os.path.join(CASES, "noise_garbled.txt"), tmp_path / "noise_b.txt")
    assert run_post("noise", tmp_path).returncode == 1
    frequency = 10 ** (5 + np.arange(47) / 20)
    write_wrdata(tmp_path / "noise_b.txt", {"frequency": frequency, "inoise_spectrum": np.full(47, 1e-10)})
    assert run_post("noise", tmp_path).returncode == 1


# distortion and tones

def tone_with_harmonics(amplitudes, frequency=3e6, periods=12, points=4000):
    time = np.linspace(0, periods / frequency, points)
    signal = sum(a * np.sin(2 * math.pi * (k + 1) * frequency * time + 0.3 * k)
                 for k, a in enumerate(amplitudes))
    return time, signal


def test_thd_known_answer():
    time, signal = tone_with_harmonics([0.5, 0.005, 0.0025])
    expected = 10 * math.log10(0.01 ** 2 + 0.005 ** 2)
    assert thd_dbc(time, signal, 3e6, 2 / 3e6, 6) == pytest.approx(expected, abs=0.1)


def test_thd_sees_a_doubled_harmonic():
    time, signal = tone_with_harmonics([0.5, 0.01])
    assert thd_dbc(time, signal, 3e6, 2 / 3e6, 6) == pytest.approx(-33.98, abs=0.1)


def test_peak_to_peak_known_answer():
    time, signal = tone_with_harmonics([0.5, 0.02])
    assert peak_to_peak(time, signal, 3e6, 2 / 3e6, 6) == pytest.approx(1.0, rel=1e-3)


def test_thd_counts_the_ninth_harmonic_and_not_the_tenth():
    time, signal = tone_with_harmonics([0.5] + [0.0] * 7 + [0.005, 0.05], periods=12, points=12000)
    assert thd_dbc(time, signal, 3e6, 2 / 3e6, 6) == pytest.approx(-40.0, abs=0.1)


def test_thd_window_outside_run_fails():
    time, signal = tone_with_harmonics([0.5])
    with pytest.raises(MeasureError):
        thd_dbc(time, signal, 3e6, 8 / 3e6, 6)


def burst(time, frequency, cycles, delay=0.0):
    length = cycles / frequency
    local = time - delay
    envelope = np.where((local > 0) & (local < length), 0.5 * (1 - np.cos(2 * math.pi * local / length)), 0)
    return envelope * np.sin(2 * math.pi * frequency * local)


def test_spectrum_ratio_of_a_delayed_burst():
    time = np.linspace(0, 6e-6, 30001)
    current = 1e-3 * burst(time, 3.5e6, 8)
    voltage = -0.4 * burst(time, 3.5e6, 8, delay=30e-9)
    ratio = spectrum_at(time, voltage, 3.5e6) / spectrum_at(time, current, 3.5e6)
    assert abs(ratio) == pytest.approx(400, rel=1e-3)
    assert math.degrees(np.angle(ratio)) == pytest.approx(180 - 360 * 3.5e6 * 30e-9, abs=0.5)


# settling

def test_settle_known_answer_and_worst_in_both_orders():
    time = np.linspace(0, 20e-6, 20001)
    fast = 0.7 + 0.5 * np.exp(-time / 0.5e-6)
    slow = 0.7 + 0.5 * np.exp(-time / 1.0e-6)
    expected = 1.0e-6 * math.log(0.5 / 0.01)
    first = settle_time(time, [fast, slow], [0.7, 0.7], [0.01, 0.01], 0.0)
    second = settle_time(time, [slow, fast], [0.7, 0.7], [0.01, 0.01], 0.0)
    assert first == pytest.approx(expected, rel=0.01)
    assert second == pytest.approx(expected, rel=0.01)


def test_settle_counts_from_start():
    time = np.linspace(0, 20e-6, 20001)
    signal = np.where(time < 2e-6, 0.0, 0.7 + 0.5 * np.exp(-(time - 2e-6) / 1e-6))
    expected = 1e-6 * math.log(0.5 / 0.025)
    assert settle_time(time, [signal], [0.7], [0.025], 2e-6) == pytest.approx(expected, rel=0.01)


def test_latched_output_takes_the_whole_run():
    time = np.linspace(0, 20e-6, 2001)
    high = np.full_like(time, 1.8)
    assert settle_time(time, [high], [0.7], [0.025], 0.0) == pytest.approx(20e-6, rel=1e-9)
    assert settle_time(time, [high], [0.7], [0.025], 2e-6) == pytest.approx(18e-6, rel=1e-9)


def test_limit_cycle_takes_the_whole_run_in_both_orders():
    time = np.linspace(0, 20e-6, 20001)
    cycling = 0.7 + 0.6 * np.sign(np.sin(2 * math.pi * time / 1.3e-6))
    settled = 0.7 + 0.5 * np.exp(-time / 1e-6)
    assert settle_time(time, [cycling, settled], [0.7, 0.7], [0.01, 0.01], 2e-6) == pytest.approx(18e-6)
    assert settle_time(time, [settled, cycling], [0.7, 0.7], [0.01, 0.01], 2e-6) == pytest.approx(18e-6)


def test_settle_bad_records_fail():
    time = np.linspace(0, 20e-6, 2001)
    flat = np.full_like(time, 0.7)
    with pytest.raises(MeasureError):
        settle_time(time, [flat[:-1]], [0.7], [0.01], 0.0)
    with pytest.raises(MeasureError):
        settle_time(time[::-1], [flat], [0.7], [0.01], 0.0)
    with pytest.raises(MeasureError):
        settle_time(time, [flat], [0.7], [0.01], 30e-6)


# distance of the operating point from the settled state

def test_settle_offset_known_answer_and_worst_in_both_orders():
    time = np.linspace(0, 10e-6, 2001)
    low = 0.7 - 0.4e-3 + 5e-3 * np.exp(-time / 0.5e-6)
    high = 0.86 + 0.9e-3 - 5e-3 * np.exp(-time / 1e-6)
    first = settle_offset(time, [low, high], [0.7, 0.86], 1e-6)
    second = settle_offset(time, [high, low], [0.86, 0.7], 1e-6)
    assert first == pytest.approx(0.9e-3, rel=1e-3)
    assert second == pytest.approx(0.9e-3, rel=1e-3)
    assert settle_offset(time, [low], [0.7], 1e-6) == pytest.approx(0.4e-3, rel=1e-3)


def test_settle_offset_of_a_run_still_moving():
    # 1 mV/us of drift: the worst of the last microsecond is the end of the run
    time = np.linspace(0, 10e-6, 2001)
    drifting = 0.7 + 1e3 * time
    assert settle_offset(time, [drifting], [0.7], 1e-6) == pytest.approx(10e-3, rel=1e-3)


def test_settle_offset_window_and_lengths_fail():
    time = np.linspace(0, 10e-6, 2001)
    flat = np.full_like(time, 0.7)
    with pytest.raises(MeasureError):
        settle_offset(time, [flat], [0.7], 20e-6)
    with pytest.raises(MeasureError):
        settle_offset(time, [flat, flat], [0.7], 1e-6)
    with pytest.raises(MeasureError):
        settle_offset(time, [flat[:-1]], [0.7], 1e-6)


# inputs

def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        read_wrdata(tmp_path / "absent.txt", ["vod"])


def test_garbled_number_fails():
    with pytest.raises(MeasureError):
        read_wrdata(os.path.join(CASES, "wrdata_garbled.txt"), ["vod"])


def test_short_row_fails():
    with pytest.raises(MeasureError):
        read_wrdata(os.path.join(CASES, "wrdata_short_row.txt"), ["outp", "outn"])


def test_missing_column_fails(tmp_path):
    write_wrdata(tmp_path / "thd.txt", {"time": np.linspace(0, 1e-6, 50), "vout": np.zeros(50)})
    with pytest.raises(MeasureError):
        read_wrdata(tmp_path / "thd.txt", ["vod"])


# the bench readers end to end

def test_post_thd_reads_and_checks_the_swing(tmp_path):
    time, signal = tone_with_harmonics([0.5, 0.0, 0.001], periods=20)
    write_wrdata(tmp_path / "thd.txt", {"time": time, "vod": signal})
    result = run_post("thd", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["thd_a_dbc"][0] == pytest.approx(-53.98, abs=0.1)

    write_wrdata(tmp_path / "thd.txt", {"time": time, "vod": 1.05 * signal})
    assert run_post("thd", tmp_path).returncode == 1
    write_wrdata(tmp_path / "thd.txt", {"time": time, "vod": 0.95 * signal})
    assert run_post("thd", tmp_path).returncode == 1


def test_post_thd_tone_from_ngspice(tmp_path):
    run_case("thd_tone.sp", tmp_path)
    result = run_post("thd", tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["thd_vpp_v"] == pytest.approx([1.0], rel=2e-3)
    assert values["thd_a_dbc"] == pytest.approx([10 * math.log10(0.01 ** 2 + 0.005 ** 2)], abs=0.05)


def test_post_thd_missing_or_garbled_fails(tmp_path):
    assert run_post("thd", tmp_path).returncode == 1
    shutil.copy(os.path.join(CASES, "wrdata_garbled.txt"), tmp_path / "thd.txt")
    assert run_post("thd", tmp_path).returncode == 1


def test_post_echo_gives_one_figure_per_range(tmp_path):
    time = np.linspace(0, 6e-6, 30001)
    current = 1e-3 * burst(time, 3.5e6, 8)
    write_wrdata(tmp_path / "echo_a.txt", {"time": time, "vod": 0.2 * burst(time, 3.5e6, 8), "im": current})
    write_wrdata(tmp_path / "echo_b.txt", {"time": time, "vod": 0.2 * burst(time, 3.5e6, 8), "im": current})
    result = run_post("echo", tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)["zt_err_db"]
    assert values[0] == pytest.approx(0.0, abs=0.01)
    assert values[1] == pytest.approx(-6.02, abs=0.01)


def test_post_ac_gives_one_settle_figure_per_range(tmp_path):
    run_case("ac_one_pole.sp", tmp_path)
    write_settle(tmp_path / "settle_a.txt", (0.2e-3, -0.1e-3, 0, 0))
    write_settle(tmp_path / "settle_b.txt", (0, 0, 0.3e-3, -0.7e-3))
    result = run_post("ac", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["op_settle_mv"] == pytest.approx([0.2, 0.7], rel=1e-3)


def test_post_noise_reads_range_b_alone(tmp_path):
    run_case("noise_resistor.sp", tmp_path)
    write_settle(tmp_path / "settle_b.txt", (0, 1.5e-3, 0, 0))
    result = run_post("noise", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["op_settle_mv"] == pytest.approx([1.5], rel=1e-3)


def test_post_settle_missing_or_garbled_fails(tmp_path):
    run_case("ac_one_pole.sp", tmp_path)
    run_case("noise_resistor.sp", tmp_path)
    write_settle(tmp_path / "settle_a.txt", (0, 0, 0, 0))
    assert run_post("ac", tmp_path).returncode == 1
    shutil.copy(os.path.join(CASES, "settle_garbled.txt"), tmp_path / "settle_b.txt")
    assert run_post("ac", tmp_path).returncode == 1
    assert run_post("noise", tmp_path).returncode == 1


def test_post_startup_and_a_missing_case(tmp_path):
    time = np.linspace(0, 20e-6, 20001)
    settled = np.where(time < 2e-6, 0.0, 0.7 + 0.5 * np.exp(-(time - 2e-6) / 1e-6))
    write_wrdata(tmp_path / "startup_ramp.txt", {"time": time, "outp": settled, "outn": settled})
    assert run_post("startup", tmp_path).returncode == 1
    preset = 0.72 + 1.1 * np.exp(-time / 2e-6)
    write_wrdata(tmp_path / "startup_preset.txt", {"time": time, "outp": preset, "outn": preset - 0.004})
    result = run_post("startup", tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["settle_us"][0] == pytest.approx(math.log(0.5 / 0.01), rel=0.01)
    assert values["settle_us"][1] == pytest.approx(2 * math.log(1.1 / 0.01), rel=0.01)
    assert values["final_cm_v"] == pytest.approx([0.7, 0.718], abs=1e-4)


def test_post_startup_latched_at_vdd_is_unsettled(tmp_path):
    time = np.linspace(0, 20e-6, 2001)
    high = np.full_like(time, 1.8)
    for case in ("ramp", "preset"):
        write_wrdata(tmp_path / f"startup_{case}.txt", {"time": time, "outp": high, "outn": high})
    result = run_post("startup", tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["settle_us"] == pytest.approx([18.0, 20.0], rel=1e-6)
    assert values["final_cm_v"] == pytest.approx([1.8, 1.8], rel=1e-6)


def test_post_startup_latched_in_one_case_in_both_orders(tmp_path):
    # a rail-to-rail common-mode limit cycle near vss in one case, a settled start in the other
    time = np.linspace(0, 20e-6, 20001)
    cycling = np.where(np.sin(2 * math.pi * time / 1.3e-6) > 0.6, 1.75, 0.05)
    settled = 0.7 + 1.1 * np.exp(-time / 2e-6)
    tail = time >= time[-1] - 1e-6
    for latched, clean in (("ramp", "preset"), ("preset", "ramp")):
        write_wrdata(tmp_path / f"startup_{latched}.txt", {"time": time, "outp": cycling, "outn": cycling})
        write_wrdata(tmp_path / f"startup_{clean}.txt", {"time": time, "outp": settled, "outn": settled})
        result = run_post("startup", tmp_path)
        assert result.returncode == 0, result.stderr
        values = figures(result.stdout)
        order = ("ramp", "preset")
        spans = {"ramp": 18.0, "preset": 20.0}
        known = {"ramp": 2 * math.log(1.1 / 0.01) - 2, "preset": 2 * math.log(1.1 / 0.01)}
        expected = [spans[case] if case == latched else known[case] for case in order]
        assert values["settle_us"] == pytest.approx(expected, rel=0.01)
        assert values["settle_us"][order.index(latched)] > 10
        assert values["final_cm_v"][order.index(latched)] == pytest.approx(float(np.mean(cycling[tail])), rel=1e-6)
        assert values["final_cm_v"][order.index(clean)] == pytest.approx(0.7, abs=1e-4)


def test_post_startup_limit_cycle_about_vcm_is_unsettled(tmp_path):
    # a common mode that swings about vcm ends within the window and is caught by the band
    time = np.linspace(0, 20e-6, 20001)
    cycling = 0.7 + 0.3 * np.sin(2 * math.pi * time / 1.3e-6)
    for case in ("ramp", "preset"):
        write_wrdata(tmp_path / f"startup_{case}.txt", {"time": time, "outp": cycling, "outn": cycling})
    result = run_post("startup", tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["settle_us"] == pytest.approx([18.0, 20.0], rel=1e-6)
    assert values["final_cm_v"] == pytest.approx([0.7, 0.7], abs=1e-3)


def test_post_startup_rc_from_ngspice(tmp_path):
    # the slower output, 1.5 us, sets the time: ln(0.7/0.01) after the ramp, ln(1.1/0.01) after the preset
    run_case("startup_rc.sp", tmp_path)
    result = run_post("startup", tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["settle_us"] == pytest.approx([1.5 * math.log(70), 1.5 * math.log(110)], rel=2e-3)
    assert values["final_cm_v"] == pytest.approx([0.7, 0.7], abs=1e-4)


def test_post_startup_garbled_fails(tmp_path):
    run_case("startup_rc.sp", tmp_path)
    shutil.copy(os.path.join(CASES, "wrdata_short_row.txt"), tmp_path / "startup_preset.txt")
    assert run_post("startup", tmp_path).returncode == 1


# the case decks write their files as the benches do

def control_lines(path):
    with open(path) as handle:
        text = handle.read().lower()
    control = text.split(".control", 1)[1].split(".endc", 1)[0]
    return [line.strip() for line in control.splitlines() if line.strip() and not line.strip().startswith("*")]


@pytest.mark.parametrize("bench, case, kept", [
    ("ac.sp", "ac_one_pole.sp", ("ac ", "let zt ", "wrdata ac_")),
    ("noise.sp", "noise_resistor.sp", ("noise ", "setplot ", "wrdata noise_")),
    ("thd.sp", "thd_tone.sp", ("tran ", "let vod ", "wrdata thd")),
    ("startup.sp", "startup_rc.sp", ("tran ", "wrdata startup_")),
])
def test_case_deck_writes_as_its_bench(bench, case, kept):
    bench_lines = control_lines(os.path.join(BENCHES, bench))
    case_lines = control_lines(os.path.join(CASES, case))
    for lines in (bench_lines, case_lines):
        assert "set wr_singlescale" in lines and "set wr_vecnames" in lines
    picked = [[line for line in lines if line.startswith(kept)] for lines in (bench_lines, case_lines)]
    assert picked[1], f"{case} has none of {kept}"
    assert sorted(set(picked[0])) == sorted(set(picked[1]))
