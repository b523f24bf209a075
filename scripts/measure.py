"""Waveform readings for the sahel-echo benches."""

import math

import numpy as np


class MeasureError(Exception):
    pass


def read_wrdata(path, columns):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    Returns a dict of the named columns. Complex vectors take two columns and
    come back as complex arrays; a real vector takes one.
    """
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two data rows")

    header = lines[0].split()
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: {error}") from error
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: values that are not finite")

    result = {header[0]: data[:, 0]}
    index = 1
    while index < len(header):
        name = header[index]
        if index + 1 < len(header) and header[index + 1] == name:
            result[name] = data[:, index] + 1j * data[:, index + 1]
            index += 2
        else:
            result[name] = data[:, index]
            index += 1
    for name in columns:
        if name not in result:
            raise MeasureError(f"{path}: no column {name}")
    return result


def middlebrook(voltage_ratio, current_ratio):
    """Loop gain from the two injections, T = (Tv*Ti - 1)/(Tv + Ti + 2)."""
    tv = np.asarray(voltage_ratio)
    ti = np.asarray(current_ratio)
    return (tv * ti - 1) / (tv + ti + 2)


def injected_loop(voltage_path, current_path):
    """Frequencies and loop gain of one break from its two injection files.

    The voltage file holds vx, the load side of the series source, and vy, its driving side; the
    current file holds ix, the current into the load, and iy, minus the current into the driving
    side. Tv = -vy/vx and Ti = -iy/ix, and both files must hold the same frequencies.
    """
    voltage = read_wrdata(voltage_path, ["vx", "vy"])
    current = read_wrdata(current_path, ["ix", "iy"])
    if not np.array_equal(voltage["frequency"], current["frequency"]):
        raise MeasureError(f"{voltage_path} and {current_path}: the two injections have different frequencies")
    return voltage["frequency"], middlebrook(-voltage["vy"] / voltage["vx"], -current["iy"] / current["ix"])


def loop_margin(frequency, loop_gain, positive_at_low=True):
    """Crossover frequency and phase margin of a negative-feedback loop gain T.

    The last downward crossing of |T| = 1 is taken, and the margin is 180 degrees
    plus the phase there, wrapped into (-360, 0]. With positive_at_low, T must be
    positive at the lowest frequency, which catches a probe of the wrong sign.
    Without it, T may start negative, as a return ratio does when the loop broken
    there encloses an inner loop that is unstable alone.
    """
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(loop_gain, dtype=complex)
    if frequency.size < 3 or frequency.size != gain.size:
        raise MeasureError("loop gain needs at least three points, one per frequency")
    if not np.all(np.diff(frequency) > 0):
        raise MeasureError("frequencies are not increasing")
    if not np.all(np.isfinite(gain)):
        raise MeasureError("loop gain has values that are not finite")
    magnitude = np.abs(gain)
    if magnitude[0] <= 1:
        raise MeasureError("loop gain is below 1 at the lowest frequency")
    if positive_at_low and abs(np.angle(gain[0], deg=True)) > 90:
        raise MeasureError("loop gain is not positive at low frequency (sign of the probe)")

    falling = np.nonzero((magnitude[:-1] > 1) & (magnitude[1:] <= 1))[0]
    if falling.size == 0:
        raise MeasureError("loop gain never falls to 1")
    lower = falling[-1]
    upper = lower + 1
    share = math.log(magnitude[lower]) / (math.log(magnitude[lower]) - math.log(magnitude[upper]))
    log_f = math.log(frequency[lower]) + share * (math.log(frequency[upper]) - math.log(frequency[lower]))
    step = np.angle(gain[upper] / gain[lower])
    crossing_phase = math.degrees(np.angle(gain[lower]) + share * step)
    wrapped = (crossing_phase % 360.0) - 360.0
    return math.exp(log_f), 180.0 + wrapped


def crossing_gains(frequency, loop_gain, ceiling=100.0):
    """Least |T| in dB at any crossing of +-180 degrees below the crossover.

    The crossover is the last downward crossing of |T| = 1. Each crossing of an
    odd multiple of 180 degrees by the unwrapped phase is interpolated against
    log frequency, and a loop whose phase at the lowest frequency lies within
    10 degrees of +-180 counts as crossing there. With no crossing the margin is
    unbounded and the ceiling is returned. Returns (least gain in dB, crossings
    as (frequency, gain in dB)).
    """
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(loop_gain, dtype=complex)
    if frequency.size < 3 or frequency.size != gain.size:
        raise MeasureError("loop gain needs at least three points, one per frequency")
    if frequency[0] <= 0 or not np.all(np.diff(frequency) > 0):
        raise MeasureError("frequencies are not positive and increasing")
    if not np.all(np.isfinite(gain)) or np.any(gain == 0):
        raise MeasureError("loop gain has values that are zero or not finite")
    magnitude = 20 * np.log10(np.abs(gain))
    phase = np.degrees(np.unwrap(np.angle(gain)))
    falling = np.nonzero((magnitude[:-1] >= 0) & (magnitude[1:] < 0))[0]
    if falling.size == 0:
        raise MeasureError("the loop gain never falls through 0 dB")
    end = falling[-1]

    crossings = []
    if abs(abs((phase[0] + 180) % 360 - 180) - 180) < 10:
        crossings.append((float(frequency[0]), float(magnitude[0])))
    for index in range(end + 1):
        low, high = sorted((phase[index], phase[index + 1]))
        for turn in range(math.ceil((low - 180) / 360), math.floor((high - 180) / 360) + 1):
            level = 180 + 360 * turn
            if phase[index] == phase[index + 1] or not low <= level <= high:
                continue
            share = (level - phase[index]) / (phase[index + 1] - phase[index])
            log_f = math.log(frequency[index]) + share * math.log(frequency[index + 1] / frequency[index])
            crossings.append((math.exp(log_f), float(magnitude[index] + share * (magnitude[index + 1] - magnitude[index]))))
    least = min([ceiling] + [gain_db for _, gain_db in crossings])
    return least, crossings


def log_log_at(abscissa, values, at):
    """Value at one abscissa, interpolated on log-log axes."""
    abscissa = np.asarray(abscissa, dtype=float)
    values = np.asarray(values, dtype=float)
    if abscissa.size < 2 or abscissa.shape != values.shape:
        raise MeasureError("interpolation needs at least two points, one value per abscissa")
    if not np.all(np.isfinite(abscissa)) or not np.all(np.isfinite(values)):
        raise MeasureError("values that are not finite")
    if abscissa[0] <= 0 or not np.all(np.diff(abscissa) > 0):
        raise MeasureError("the abscissa is not positive and increasing")
    if not np.all(values > 0):
        raise MeasureError("values that are not positive have no logarithm")
    if not abscissa[0] <= at <= abscissa[-1]:
        raise MeasureError(f"{at:g} is outside {abscissa[0]:g} to {abscissa[-1]:g}")
    return float(np.exp(np.interp(math.log(at), np.log(abscissa), np.log(values))))


def bandwidth(frequency, transimpedance, reference):
    """Magnitude at the reference frequency and the first fall 3 dB below it.

    The crossing is interpolated in magnitude against log frequency between the
    two points around it.
    """
    frequency = np.asarray(frequency, dtype=float)
    magnitude = np.abs(np.asarray(transimpedance))
    low = log_log_at(frequency, magnitude, reference)
    limit = low / math.sqrt(2)

    falling = np.nonzero((magnitude[:-1] > limit) & (magnitude[1:] <= limit) & (frequency[1:] > reference))[0]
    if falling.size == 0:
        raise MeasureError(f"the magnitude never falls 3 dB below {low:.6g} after {reference:g} Hz")
    lower = falling[0]
    upper = lower + 1
    share = (magnitude[lower] - limit) / (magnitude[lower] - magnitude[upper])
    log_f = math.log(frequency[lower]) + share * math.log(frequency[upper] / frequency[lower])
    return low, math.exp(log_f)


def tone(time, signal, frequency, start, stop):
    """Complex amplitude of one tone, by least squares over [start, stop]."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    window = (time >= start) & (time <= stop)
    if np.count_nonzero(window) < 20:
        raise MeasureError("fewer than 20 samples in the window")
    t = time[window]
    omega = 2 * math.pi * frequency
    basis = np.column_stack([np.cos(omega * t), np.sin(omega * t), np.ones_like(t)])
    coefficients, *_ = np.linalg.lstsq(basis, signal[window], rcond=None)
    return coefficients[0] - 1j * coefficients[1]


def uniform(time, signal, start, periods, frequency, points_per_period=64):
    """Resample a whole number of periods from start onto an even grid."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if not np.all(np.diff(time) >= 0):
        raise MeasureError("time is not increasing")
    stop = start + periods / frequency
    if time[0] > start or time[-1] < stop * (1 - 1e-9):
        raise MeasureError("the run does not cover the analysis window")
    count = periods * points_per_period
    grid = start + np.arange(count) / (frequency * points_per_period)
    return np.interp(grid, time, signal)


def thd_dbc(time, signal, frequency, start, periods, harmonics=9):
    """Total harmonic distortion in dBc of a steady tone, harmonics 2 to harmonics."""
    samples = uniform(time, signal, start, periods, frequency)
    spectrum = np.fft.rfft(samples - samples.mean()) / len(samples)
    fundamental = abs(spectrum[periods])
    if fundamental == 0:
        raise MeasureError("no fundamental")
    power = sum(abs(spectrum[k * periods]) ** 2 for k in range(2, harmonics + 1))
    if power == 0:
        return -300.0
    return 10 * math.log10(power / fundamental ** 2)


def peak_to_peak(time, signal, frequency, start, periods):
    """Amplitude of the fundamental, as peak to peak."""
    samples = uniform(time, signal, start, periods, frequency)
    spectrum = np.fft.rfft(samples) / len(samples)
    return 4 * abs(spectrum[periods])


def settle_time(time, signals, targets, tolerances, start):
    """Time after start at which every signal last enters its band and stays.

    A signal outside its band at the end of the run has not settled, and the
    whole run after start is returned.
    """
    time = np.asarray(time, dtype=float)
    if not signals or not len(signals) == len(targets) == len(tolerances):
        raise MeasureError("one target and one tolerance are needed for each signal")
    if time.size < 2 or not np.all(np.diff(time) >= 0):
        raise MeasureError("time is not increasing")
    if time[-1] <= start:
        raise MeasureError("the run ends before the start")
    inside = np.ones_like(time, dtype=bool)
    for signal, target, tolerance in zip(signals, targets, tolerances):
        signal = np.asarray(signal, dtype=float)
        if signal.shape != time.shape:
            raise MeasureError("a signal is not as long as the run")
        inside &= np.abs(signal - target) <= tolerance
    if not inside[-1]:
        return time[-1] - start
    outside = np.nonzero(~inside)[0]
    if outside.size == 0:
        return 0.0
    settled_at = time[min(outside[-1] + 1, time.size - 1)]
    return max(settled_at - start, 0.0)


def settle_offset(time, signals, levels, window):
    """Largest distance of any signal from its level over the last window of a run.

    A level may be a number or a column as long as the run.
    """
    time = np.asarray(time, dtype=float)
    if not signals or len(signals) != len(levels):
        raise MeasureError("one level is needed for each signal")
    if time.size < 2 or not np.all(np.diff(time) >= 0):
        raise MeasureError("time is not increasing")
    if time[-1] - time[0] < window:
        raise MeasureError("the run is shorter than the window")
    tail = time >= time[-1] - window
    worst = 0.0
    for signal, level in zip(signals, levels):
        signal = np.asarray(signal, dtype=float)
        level = np.broadcast_to(np.asarray(level, dtype=float), time.shape)
        if signal.shape != time.shape:
            raise MeasureError("a signal is not as long as the run")
        worst = max(worst, float(np.max(np.abs(signal[tail] - level[tail]))))
    return worst


def window_span(time, signal, window):
    """Peak to peak of a signal over the last window of a run."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.size < 2 or signal.shape != time.shape:
        raise MeasureError("a signal is not as long as the run")
    if not np.all(np.diff(time) >= 0):
        raise MeasureError("time is not increasing")
    if time[-1] - time[0] < window:
        raise MeasureError("the run is shorter than the window")
    tail = signal[time >= time[-1] - window]
    return float(tail.max() - tail.min())


def spectrum_at(time, signal, frequency):
    """Fourier integral of a finite record at one frequency (trapezoids)."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.size < 20:
        raise MeasureError("fewer than 20 samples")
    if not np.all(np.diff(time) >= 0):
        raise MeasureError("time is not increasing")
    product = signal * np.exp(-2j * math.pi * frequency * time)
    return np.sum(0.5 * (product[1:] + product[:-1]) * np.diff(time))
