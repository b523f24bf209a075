"""Runs and readings of the real-number channel model in Icarus."""

import argparse
import concurrent.futures
import csv
import json
import math
import os
import shlex
import subprocess
import sys
import tempfile

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from measure import MeasureError, peak_to_peak, thd_dbc, tone  # noqa: E402

ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
MODEL = os.path.join(ROOT, "model", "rx_channel.sv")
TESTBENCH = os.path.join(ROOT, "model", "tb_channel.sv")
WORK = os.path.join(ROOT, "build", "model")

BOLTZMANN = 1.380649e-23
RANGES = ("a", "b")

# fourth-order runge-kutta, accurate while the fastest mode times the step stays under 0.5
STEP_S = 250e-12
MAX_STEP_RATE = 0.5
SETTLE_TIME_CONSTANTS = 12
ZT_AMPLITUDE_A = 10e-6
ZT_WINDOW_S = 1e-6
ZT_SAMPLES_PER_PERIOD = 200
ZT_WORKERS = 2

THD_FREQUENCY = 3e6
THD_PERIODS = 6
THD_TOLERANCE = 0.02
THD_SWEEP_VPP = [round(0.25 + 0.15 * step, 2) for step in range(10)]
THD_ANCHOR_VPP = 1.0

# two records of 1 ms at fixed seeds, Welch segments of 200 us (Hann, half overlap), each point
# averaged over a third-octave band at least 40 kHz wide; at 100 kHz that is about 80 independent
# estimates, so one standard deviation is about 0.5 dB, and far less above 1 MHz
NOISE_STEP_S = 500e-12
NOISE_SAMPLE_S = 2e-9
NOISE_SETTLE_S = 5e-6
NOISE_RECORDS = 2
NOISE_RECORD_S = 1e-3
NOISE_SEGMENT_S = 200e-6
NOISE_BAND_RATIO = 2 ** (1 / 6)
NOISE_MIN_BAND_HZ = 40e3
NOISE_MIN_BINS = 3
NOISE_WORKERS = 2
NOISE_FREQUENCIES = [mantissa * 10.0 ** exponent for exponent in range(5, 8)
                     for mantissa in (1, 1.25, 1.6, 2, 2.5, 3.15, 4, 5, 6.3, 8)
                     if mantissa * 10.0 ** exponent <= 20e6]

POSITIVE = ["vcm_v", "element.c0_f", "element.cwire_f", "element.r0_ohm", "element.l0_h", "element.c1_f",
            "out_min_v", "out_max_v", "tau_range_s", "en_v_rthz", "in_a_rthz"]
POSITIVE += [f"ranges.{name}.{key}" for name in RANGES
             for key in ("a0", "gbp_hz", "p2_hz", "z_hz", "rf_ohm", "cr_f")]
NUMBERS = ["temp_c", "k2_per_v", "k3_per_v2"]


class ModelError(Exception):
    pass


# parameters

def _lookup(data, dotted, path):
    value = data
    for key in dotted.split("."):
        if not isinstance(value, dict) or key not in value:
            raise ModelError(f"{path}: missing key {dotted}")
        value = value[key]
    return value


def load_parameters(path):
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise ModelError(f"cannot read {path}: {error}") from error
    try:
        data = json.loads(text)
    except json.JSONDecodeError as error:
        raise ModelError(f"{path}: not a JSON file ({error})") from error
    if not isinstance(data, dict):
        raise ModelError(f"{path}: not a JSON object")

    if not isinstance(_lookup(data, "corner", path), str):
        raise ModelError(f"{path}: corner is not a string")

    # cin_f once for both ranges, or in each range, because the range network loads the node too
    ranges = _lookup(data, "ranges", path)
    if not isinstance(ranges, dict):
        raise ModelError(f"{path}: ranges is not an object")
    own = [name for name in RANGES if isinstance(ranges.get(name), dict) and "cin_f" in ranges[name]]
    if "cin_f" in data and own:
        raise ModelError(f"{path}: cin_f is given both at the top and in range {own[0]}")
    if "cin_f" in data:
        shunts = ["cin_f"]
    elif own:
        shunts = [f"ranges.{name}.cin_f" for name in RANGES]
    else:
        raise ModelError(f"{path}: missing key cin_f (or ranges.a.cin_f and ranges.b.cin_f)")

    for dotted in NUMBERS + POSITIVE + shunts:
        value = _lookup(data, dotted, path)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ModelError(f"{path}: {dotted} is not a number ({value!r})")
        if dotted in POSITIVE + shunts and value <= 0:
            raise ModelError(f"{path}: {dotted} must be positive ({value!r})")
    if data["temp_c"] <= -273.15:
        raise ModelError(f"{path}: temp_c is below absolute zero")
    if not data["out_min_v"] < data["vcm_v"] < data["out_max_v"]:
        raise ModelError(f"{path}: vcm_v is not between out_min_v and out_max_v")

    # the output stage must rise until both sides can reach their limits, or the loop would latch on the fold
    swing = max(data["out_max_v"] - data["vcm_v"], data["vcm_v"] - data["out_min_v"])
    if fold_point(data) <= swing:
        raise ModelError(f"{path}: k2_per_v and k3_per_v2 make the output stage fold back within "
                         f"+-{swing:g} V")
    return data


def fold_point(params):
    """Smallest |u| at which either side's slope 1 +- 2 k2 u + 3 k3 u^2 reaches zero (inf if never)."""
    k2, k3 = params["k2_per_v"], params["k3_per_v2"]
    roots = []
    for sign in (1.0, -1.0):
        roots += [root.real for root in np.roots([3 * k3, 2 * sign * k2, 1.0])
                  if abs(root.imag) < 1e-12 and root.real > 0] if (k3 or k2) else []
    return min(roots) if roots else math.inf


def windup_limit(params):
    """Differential limit of the linear states: twice the whole output range, or the fold if nearer."""
    return 2 * min(params["out_max_v"] - params["out_min_v"], 0.99 * fold_point(params))


def _range(params, name):
    if name not in RANGES:
        raise ModelError(f"range {name!r} is neither a nor b")
    return params["ranges"][name]


def _cin(params, name):
    return _range(params, name).get("cin_f", params.get("cin_f"))


def _kelvin(params):
    return params["temp_c"] + 273.15


# frequency domain

def _motional(params, s):
    element = params["element"]
    return element["r0_ohm"] + s * element["l0_h"] + 1 / (s * element["c1_f"])


def _admittance(params, name, s):
    element = params["element"]
    shunt = element["c0_f"] + element["cwire_f"] + _cin(params, name)
    return s * shunt + 1 / _motional(params, s)


def _feedback(params, name, s):
    network = _range(params, name)
    return 1 / (1 / network["rf_ohm"] + s * network["cr_f"])


def _gain(params, name, s):
    amplifier = _range(params, name)
    first = 2 * math.pi * amplifier["gbp_hz"] / amplifier["a0"]
    second = 2 * math.pi * amplifier["p2_hz"]
    zero = 2 * math.pi * amplifier["z_hz"]
    return amplifier["a0"] * (1 + s / zero) / ((1 + s / first) * (1 + s / second))


def zt_analytic(params, name, frequency):
    s = 2j * math.pi * np.asarray(frequency, dtype=float)
    gain = _gain(params, name, s)
    feedback = _feedback(params, name, s)
    return gain * feedback / (1 + gain + _admittance(params, name, s) * feedback)


def noise_formula(params, name, frequency, en=None, current=None):
    """Input-referred density, A/rtHz, of en, in and the element's own thermal noise."""
    en = params["en_v_rthz"] if en is None else en
    current = params["in_a_rthz"] if current is None else current
    s = 2j * math.pi * np.asarray(frequency, dtype=float)
    thermal = 2 * 4 * BOLTZMANN * _kelvin(params) * params["element"]["r0_ohm"]
    density = (current ** 2 + en ** 2 * np.abs(_admittance(params, name, s) + 1 / _feedback(params, name, s)) ** 2
               + thermal * np.abs(1 / _motional(params, s)) ** 2)
    return np.sqrt(density)


def fit_noise(params, name, f1, s1, f2, s2):
    """en (V/rtHz) and in (A/rtHz) from input-referred densities s1, s2 (A/rtHz) at f1, f2."""
    thermal = 2 * 4 * BOLTZMANN * _kelvin(params) * params["element"]["r0_ohm"]
    rows, rhs = [], []
    for frequency, density in ((f1, s1), (f2, s2)):
        s = 2j * math.pi * frequency
        rows.append([1.0, abs(_admittance(params, name, s) + 1 / _feedback(params, name, s)) ** 2])
        rhs.append(density ** 2 - thermal * abs(1 / _motional(params, s)) ** 2)
    try:
        current_sq, en_sq = np.linalg.solve(np.array(rows), np.array(rhs))
    except np.linalg.LinAlgError as error:
        raise ModelError(f"noise fit at {f1:g} and {f2:g} Hz has no solution ({error})") from error
    if not (math.isfinite(current_sq) and math.isfinite(en_sq)):
        raise ModelError(f"noise fit at {f1:g} and {f2:g} Hz is not finite")
    if current_sq < 0 or en_sq < 0:
        raise ModelError(f"noise fit at {f1:g} and {f2:g} Hz gives a negative power "
                         f"(in^2 = {current_sq:.3g}, en^2 = {en_sq:.3g})")
    return math.sqrt(en_sq), math.sqrt(current_sq)


# time domain

def _state_matrix(params, name):
    # states v, i_motional, v_c1, v_first, w of the model, linearized at rest; the amplifier's output is
    # w + lead (v_first - w), and cr carries the node's share of its slope
    element = params["element"]
    network = _range(params, name)
    first = 2 * math.pi * network["gbp_hz"] / network["a0"]
    second = 2 * math.pi * network["p2_hz"]
    lead = network["p2_hz"] / network["z_hz"]
    conductance = 1 / network["rf_ohm"]
    node = element["c0_f"] + element["cwire_f"] + _cin(params, name) + network["cr_f"]
    cr = network["cr_f"]
    dynamics = np.array([
        [first * network["a0"], 0, 0, -first, 0],
        [0, 0, 0, second, -second],
    ])
    output = np.array([0, 0, 0, lead, 1 - lead])
    slope = lead * dynamics[0] + (1 - lead) * dynamics[1]
    summing = (-conductance * (output + np.array([1, 0, 0, 0, 0])) - cr * slope - np.array([0, 1, 0, 0, 0])) / node
    return np.vstack([
        summing,
        [1 / element["l0_h"], -element["r0_ohm"] / element["l0_h"], -1 / element["l0_h"], 0, 0],
        [0, 1 / element["c1_f"], 0, 0, 0],
        dynamics,
    ])


def settle_time(params, name):
    rates = np.linalg.eigvals(_state_matrix(params, name))
    if np.any(rates.real >= 0):
        raise ModelError(f"range {name}: the linear loop is not stable")
    return SETTLE_TIME_CONSTANTS / float(np.min(-rates.real))


def _check_step(params, step_s):
    fastest = max(float(np.max(np.abs(np.linalg.eigvals(_state_matrix(params, name))))) for name in RANGES)
    if fastest * step_s > MAX_STEP_RATE:
        raise ModelError(f"a step of {step_s:g} s is too long for a mode at {fastest:.3g} rad/s")


def model_values(params, noise=False, seed=1, overrides=None):
    element = params["element"]
    values = {
        "vcm_v": params["vcm_v"],
        "c0_f": element["c0_f"],
        "cwire_f": element["cwire_f"],
        "r0_ohm": element["r0_ohm"],
        "l0_h": element["l0_h"],
        "c1_f": element["c1_f"],
    }
    for name in RANGES:
        network = params["ranges"][name]
        values[f"a0_{name}"] = network["a0"]
        values[f"gbp_{name}_hz"] = network["gbp_hz"]
        values[f"p2_{name}_hz"] = network["p2_hz"]
        values[f"z_{name}_hz"] = network["z_hz"]
        values[f"rf_{name}_ohm"] = network["rf_ohm"]
        values[f"cr_{name}_f"] = network["cr_f"]
        values[f"cin_{name}_f"] = _cin(params, name)
    for key in ("out_min_v", "out_max_v", "k2_per_v", "k3_per_v2", "tau_range_s", "en_v_rthz", "in_a_rthz"):
        values[key] = params[key]
    values["w_limit_v"] = windup_limit(params)
    values["motional_v_rthz"] = math.sqrt(2 * 4 * BOLTZMANN * _kelvin(params) * element["r0_ohm"])
    values["noise"] = 1 if noise else 0
    values["seed"] = int(seed)
    for key, value in (overrides or {}).items():
        if key not in values:
            raise ModelError(f"the model has no parameter {key}")
        values[key] = value
    return values


def _literal(value):
    return str(value) if isinstance(value, int) else f"{float(value):.17g}"


def _run(command, folder, what):
    # vvp exits with 0 after some runtime errors, so its messages are read too
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    except OSError as error:
        raise ModelError(f"{what}: cannot start {command[0]} ({error})") from error
    output = result.stdout + result.stderr
    if result.returncode != 0 or "ERROR" in output or "FATAL" in output:
        lines = [line for line in output.splitlines() if line.strip()]
        raise ModelError(f"{what} failed in {folder} (exit {result.returncode}): " + " | ".join(lines[-6:]))


def simulate(params, name, folder, stimulus="none", frequency=1e6, amplitude=0.0, stop_s=1e-6,
             record_from_s=0.0, sample_s=None, step_s=STEP_S, noise=False, seed=1, switch_s=None,
             overrides=None):
    """Compile and run the model in folder; returns the record as a dict of arrays."""
    kinds = {"none": 0, "current": 1, "drive": 2, "dc": 3}
    if stimulus not in kinds:
        raise ModelError(f"stimulus {stimulus!r} is not one of {', '.join(kinds)}")
    _range(params, name)
    _check_step(params, step_s)
    sample_s = step_s if sample_s is None else sample_s
    os.makedirs(folder, exist_ok=True)

    values = model_values(params, noise, seed, overrides)
    lines = [f"    .{key}({_literal(value)})" for key, value in values.items()]
    with open(os.path.join(folder, "channel_parameters.svh"), "w") as handle:
        handle.write(",\n".join(lines) + "\n")

    bench = {"dt_s": step_s, "stimulus": kinds[stimulus], "frequency_hz": frequency, "amplitude": amplitude,
             "stop_s": stop_s, "record_from_s": record_from_s, "sample_s": sample_s,
             "range_start": RANGES.index(name)}
    if switch_s is not None:
        bench["range_switch_s"] = switch_s
    command = ["iverilog", "-g2012", "-I.", "-o", "channel.vvp"]
    command += [f"-Ptb_channel.{key}={_literal(value)}" for key, value in bench.items()]
    command += [MODEL, TESTBENCH]
    record_path = os.path.join(folder, "record.txt")
    if os.path.exists(record_path):
        os.remove(record_path)
    _run(command, folder, "iverilog")
    _run(["vvp", "-n", "channel.vvp"], folder, "vvp")
    record = read_record(record_path, params)
    if record["time"][-1] < stop_s - sample_s - step_s:
        raise ModelError(f"{record_path}: the record ends at {record['time'][-1]:g} s, before {stop_s:g} s")
    return record


def read_record(path, params):
    try:
        with open(path) as handle:
            header = handle.readline().split()
            data = np.loadtxt(handle, ndmin=2)
    except (OSError, ValueError) as error:
        raise ModelError(f"cannot read {path}: {error}") from error
    if data.shape[0] < 2 or data.shape[1] != len(header):
        raise ModelError(f"{path}: {data.shape[0]} rows of {data.shape[1]} columns, header has {len(header)}")
    if not np.all(np.isfinite(data)):
        raise ModelError(f"{path}: values that are not finite")
    record = {key: data[:, index] for index, key in enumerate(header)}
    for side in ("outp", "outn"):
        low, high = float(np.min(record[side])), float(np.max(record[side]))
        if low < params["out_min_v"] - 1e-9 or high > params["out_max_v"] + 1e-9:
            raise ModelError(f"{path}: {side} spans {low:.4f} to {high:.4f} V, outside the limits "
                             f"{params['out_min_v']} to {params['out_max_v']} V")
    record["vod"] = record["outp"] - record["outn"]
    return record


class _Folder:
    """A given work folder, or a temporary one removed afterwards."""

    def __init__(self, folder):
        self.folder = folder
        self.temporary = None

    def __enter__(self):
        if self.folder is None:
            self.temporary = tempfile.TemporaryDirectory(prefix="rx_model_")
            return self.temporary.name
        os.makedirs(self.folder, exist_ok=True)
        return self.folder

    def __exit__(self, *details):
        if self.temporary is not None:
            self.temporary.cleanup()


# readings

def _sample_interval(step_s, frequency, per_period):
    return step_s * max(1, math.floor(1 / (frequency * per_period * step_s)))


def zt_response(params, name, frequency, amplitude=ZT_AMPLITUDE_A, folder=None, step_s=STEP_S):
    """Complex vod / i_in of the model for a sine into i_in, over whole periods after settling."""
    periods = max(1, math.ceil(ZT_WINDOW_S * frequency))
    start = math.ceil(settle_time(params, name) / step_s) * step_s
    stop = start + periods / frequency
    sample_s = _sample_interval(step_s, frequency, ZT_SAMPLES_PER_PERIOD)
    with _Folder(folder) as work:
        record = simulate(params, name, work, "current", frequency, amplitude, stop + 2 * sample_s,
                          start - 2 * sample_s, sample_s, step_s)

    # each line is written a quarter step after a model step, and i_in last changed half a step before
    # that step, so each signal is timed at its own update to keep the phase within a small fraction of a step
    try:
        output = tone(record["time"] - 0.25 * step_s, record["vod"], frequency, start, stop)
        current = tone(record["time"] - 0.75 * step_s, record["i_in"], frequency, start, stop)
    except MeasureError as error:
        raise ModelError(f"zt at {frequency:g} Hz: {error}") from error
    if abs(current) == 0:
        raise ModelError(f"zt at {frequency:g} Hz: no input current")
    return complex(output / current)


def zt_model(params, name, frequency, amplitude=ZT_AMPLITUDE_A, folder=None, step_s=STEP_S):
    """|vod / i_in| of the model for a sine into i_in."""
    return abs(zt_response(params, name, frequency, amplitude, folder, step_s))


def zt_sweep(params, name, frequencies, amplitude=ZT_AMPLITUDE_A, folder=None, workers=ZT_WORKERS):
    """Complex vod / i_in at each frequency, one Icarus run per tone in folders of their own."""
    frequencies = [float(frequency) for frequency in frequencies]
    if not frequencies:
        raise ModelError("no frequencies to sweep")
    with _Folder(folder) as work:
        def one(index):
            return zt_response(params, name, frequencies[index], amplitude,
                               os.path.join(work, f"{name}_tone_{index}"))

        with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, workers)) as pool:
            return np.array(list(pool.map(one, range(len(frequencies)))))


def thd_model(params, frequency=THD_FREQUENCY, vpp=THD_ANCHOR_VPP, folder=None, step_s=STEP_S):
    """Range A THD of vod, in dBc over harmonics 2 to 9, for a sine into the motional branch.

    The drive is set in two passes: the first from the analytic transfer, the second scaled by
    the swing that the first gave. Returns thd_dbc, the swing in Vpp and the drive amplitude in V.
    """
    s = 2j * math.pi * frequency
    drive = 0.5 * vpp / abs(zt_analytic(params, "a", frequency) / _motional(params, s))
    start = settle_time(params, "a")
    stop = start + THD_PERIODS / frequency
    with _Folder(folder) as work:
        for attempt in range(2):
            record = simulate(params, "a", work, "drive", frequency, drive, stop + step_s, start - 2 * step_s,
                              step_s, step_s)
            try:
                swing = peak_to_peak(record["time"], record["vod"], frequency, start, THD_PERIODS)
            except MeasureError as error:
                raise ModelError(f"thd at {vpp:g} Vpp: {error}") from error
            if swing == 0:
                raise ModelError(f"thd at {vpp:g} Vpp: no output")
            if attempt == 0:
                drive = drive * vpp / swing
    if abs(swing / vpp - 1) > THD_TOLERANCE:
        raise ModelError(f"the output reaches {swing:.4f} Vpp, not {vpp:g} Vpp within {THD_TOLERANCE:.0%}, "
                         f"with {drive:.4f} V of drive")
    try:
        distortion = thd_dbc(record["time"], record["vod"], frequency, start, THD_PERIODS)
    except MeasureError as error:
        raise ModelError(f"thd at {vpp:g} Vpp: {error}") from error
    return {"thd_dbc": distortion, "vpp": float(swing), "drive_v": float(drive)}


def _welch(signal, sample_s, length):
    window = np.hanning(length)
    hop = length // 2
    count = (signal.size - length) // hop + 1
    if count < 1:
        raise ModelError(f"a record of {signal.size} samples is shorter than one segment of {length}")
    total = np.zeros(length // 2 + 1)
    for index in range(count):
        segment = signal[index * hop:index * hop + length]
        total += np.abs(np.fft.rfft((segment - segment.mean()) * window)) ** 2
    return total, count, 2 * sample_s / np.sum(window ** 2)


def noise_spectrum(params, name, frequencies, folder=None, records=NOISE_RECORDS, record_s=NOISE_RECORD_S,
                   segment_s=NOISE_SEGMENT_S, seed=1, overrides=None, step_s=NOISE_STEP_S,
                   sample_s=NOISE_SAMPLE_S, workers=NOISE_WORKERS):
    """Input-referred density (A/rtHz) of a noise-only record at each frequency.

    The Welch PSD of vod is divided by |zt_analytic|^2 bin by bin and averaged over a
    third-octave band (at least NOISE_MIN_BAND_HZ wide) about each frequency.
    """
    frequencies = np.asarray(frequencies, dtype=float)
    length = int(round(segment_s / sample_s))
    start = max(NOISE_SETTLE_S, settle_time(params, name))
    with _Folder(folder) as work:
        def one(index):
            return simulate(params, name, os.path.join(work, f"record_{index}"), "none",
                            stop_s=start + record_s, record_from_s=start, sample_s=sample_s, step_s=step_s,
                            noise=True, seed=seed + index, overrides=overrides)

        with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, min(workers, records))) as pool:
            runs = list(pool.map(one, range(records)))

    total, count = 0.0, 0
    for record in runs:
        power, segments, scale = _welch(record["vod"], sample_s, length)
        total = total + power
        count += segments
    bins = np.fft.rfftfreq(length, sample_s)
    referred = total * scale / count
    referred[1:] /= np.abs(zt_analytic(params, name, bins[1:])) ** 2

    densities = []
    for frequency in frequencies:
        low, high = frequency / NOISE_BAND_RATIO, frequency * NOISE_BAND_RATIO
        if high - low < NOISE_MIN_BAND_HZ:
            low, high = frequency - NOISE_MIN_BAND_HZ / 2, frequency + NOISE_MIN_BAND_HZ / 2
        band = (bins >= low) & (bins <= high) & (bins > 0)
        if np.count_nonzero(band) < NOISE_MIN_BINS:
            raise ModelError(f"noise at {frequency:g} Hz: fewer than {NOISE_MIN_BINS} bins of "
                             f"{bins[1]:g} Hz in the band")
        densities.append(math.sqrt(float(np.mean(referred[band]))))
    return np.array(densities)


# commands

def _figure(name, value):
    print(f"{name} = {value:.6g}")


def _command_line(argv):
    return "python3 scripts/model.py " + shlex.join(argv)


def _source(params, path):
    text = f"corner {params['corner']} at {params['temp_c']:g} °C, parameters from {path}"
    note = params.get("note")
    return text + (f" (its note: {note})" if isinstance(note, str) and note else "")


def _write_csv(path, header, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(header)
        writer.writerows(rows)


def _csv_path(path):
    return os.path.splitext(path)[0] + ".csv"


def command_zt(args, argv):
    params = load_parameters(args.params)
    folder = args.work or os.path.join(WORK, "zt")
    _figure("zt_ohm", zt_model(params, args.range, args.frequency, args.amplitude, folder))
    _figure("zt_analytic_ohm", abs(zt_analytic(params, args.range, args.frequency)))


def command_thd_sweep(args, argv):
    params = load_parameters(args.params)
    folder = args.work or os.path.join(WORK, "thd")
    anchor = thd_model(params, THD_FREQUENCY, THD_ANCHOR_VPP, folder)
    _figure("thd_a_dbc", args.anchor_dbc)
    _figure("model_thd_a_dbc", anchor["thd_dbc"])
    _figure("model_minus_transistors_db", anchor["thd_dbc"] - args.anchor_dbc)
    sys.stdout.flush()

    rows = []
    for vpp in THD_SWEEP_VPP:
        point = anchor if vpp == THD_ANCHOR_VPP else thd_model(params, THD_FREQUENCY, vpp, folder)
        rows.append((vpp, point["thd_dbc"], point["drive_v"]))

    text = [
        "# Channel model distortion against output amplitude",
        "",
        f"This file is generated by `{_command_line(argv)}`.",
        "",
        f"Range A of the real-number model, {_source(params, args.params)}. A {THD_FREQUENCY / 1e6:g} MHz sine "
        "drives the motional branch, its amplitude set in two passes for each differential output swing, "
        f"and THD is taken over harmonics 2 to 9 of vod in the last {THD_PERIODS} periods.",
        "",
        f"At {THD_ANCHOR_VPP:g} Vpp the model gives {anchor['thd_dbc']:.1f} dBc, against thd_a "
        f"{args.anchor_dbc:.1f} dBc from the transistors.",
        "",
        "| Output (Vpp) | THD (dBc) | Drive (V) |",
        "|---|---|---|",
    ]
    text += [f"| {vpp:.2f} | {thd:.1f} | {drive:.4f} |" for vpp, thd, drive in rows]
    with open(args.out, "w") as handle:
        handle.write("\n".join(text) + "\n")
    _write_csv(_csv_path(args.out), ["vpp_v", "thd_dbc", "drive_v"],
               [(f"{vpp:.2f}", f"{thd:.3f}", f"{drive:.6f}") for vpp, thd, drive in rows])


def _anchor(text):
    frequency, separator, density = text.partition(":")
    try:
        if not separator:
            raise ValueError(text)
        values = float(frequency), float(density)
    except ValueError:
        raise argparse.ArgumentTypeError(f"anchor {text!r} is not FREQUENCY:DENSITY") from None
    if not all(math.isfinite(value) and value > 0 for value in values):
        raise argparse.ArgumentTypeError(f"anchor {text!r} is not positive")
    return values


def command_noise_spectrum(args, argv):
    params = load_parameters(args.params)
    folder = args.work or os.path.join(WORK, "noise")
    anchors = args.anchor
    frequencies = [frequency for frequency, _ in anchors] + NOISE_FREQUENCIES
    densities = noise_spectrum(params, args.range, frequencies, folder) * 1e12
    formula = noise_formula(params, args.range, frequencies) * 1e12

    for (frequency, density), model in zip(anchors, densities):
        print(f"at {frequency / 1e6:g} MHz: model {model:.2f} pA/rtHz, .noise {density:.2f} pA/rtHz, "
              f"{20 * math.log10(model / density):+.2f} dB")
    sys.stdout.flush()

    grid = list(zip(NOISE_FREQUENCIES, densities[len(anchors):], formula[len(anchors):]))
    text = [
        "# Channel model input-referred noise",
        "",
        f"This file is generated by `{_command_line(argv)}`.",
        "",
        f"Range {args.range.upper()} of the real-number model, {_source(params, args.params)}. The density "
        "is the Welch spectrum of vod from a noise-only record divided by the analytic transimpedance, "
        f"with {NOISE_RECORDS} records of {NOISE_RECORD_S * 1e3:g} ms at fixed seeds and each point "
        "averaged over a third-octave band. The formula column is the density that the parameters' "
        f"en ({params['en_v_rthz'] * 1e9:.3g} nV/√Hz) and in ({params['in_a_rthz'] * 1e12:.3g} pA/√Hz) "
        "give with the element's own thermal noise.",
        "",
        "| Anchor (MHz) | .noise (pA/√Hz) | Model (pA/√Hz) | Model − .noise (dB) |",
        "|---|---|---|---|",
    ]
    text += [f"| {frequency / 1e6:g} | {density:.2f} | {model:.2f} | {20 * math.log10(model / density):+.2f} |"
             for (frequency, density), model in zip(anchors, densities)]
    text += [
        "",
        "| Frequency (MHz) | Model (pA/√Hz) | Formula (pA/√Hz) |",
        "|---|---|---|",
    ]
    text += [f"| {frequency / 1e6:g} | {model:.2f} | {fit:.2f} |" for frequency, model, fit in grid]
    with open(args.out, "w") as handle:
        handle.write("\n".join(text) + "\n")
    _write_csv(_csv_path(args.out), ["frequency_hz", "model_pa_rthz", "formula_pa_rthz"],
               [(f"{frequency:g}", f"{model:.4f}", f"{fit:.4f}") for frequency, model, fit in grid])


def main(argv):
    parser = argparse.ArgumentParser(prog="model.py", description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)

    zt = commands.add_parser("zt", help="the model's |Zt| for a sine into i_in")
    zt.add_argument("params")
    zt.add_argument("--range", choices=RANGES, default="b")
    zt.add_argument("--frequency", type=float, required=True)
    zt.add_argument("--amplitude", type=float, default=ZT_AMPLITUDE_A)
    zt.add_argument("--work")
    zt.set_defaults(run=command_zt)

    thd = commands.add_parser("thd-sweep", help="range A THD against output amplitude at 3 MHz")
    thd.add_argument("params")
    thd.add_argument("--anchor-dbc", type=float, required=True)
    thd.add_argument("--out", required=True)
    thd.add_argument("--work")
    thd.set_defaults(run=command_thd_sweep)

    noise = commands.add_parser("noise-spectrum", help="input-referred noise from 100 kHz to 20 MHz")
    noise.add_argument("params")
    noise.add_argument("--anchor", type=_anchor, action="append", required=True,
                       help="a .noise point as FREQUENCY:DENSITY in Hz and pA/rtHz")
    noise.add_argument("--range", choices=RANGES, default="b")
    noise.add_argument("--out", required=True)
    noise.add_argument("--work")
    noise.set_defaults(run=command_noise_spectrum)

    args = parser.parse_args(argv)
    try:
        args.run(args, argv)
    except (ModelError, MeasureError, OSError) as error:
        print(f"model.py {args.command}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
