"""The model bench: block simulations give the model's parameters, and the model meets the transistors.

Run by signoff as a command at each corner, in $SIGNOFF_DIR, with $SIGNOFF_HEADER and $SIGNOFF_NETLIST.
usage: model_bench.py
"""

import json
import math
import os
import re
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import model  # noqa: E402
from measure import MeasureError, bandwidth, read_wrdata, tone  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
VCM = 0.7
COMPARE_FREQUENCY = 3e6
RATIO_FREQUENCY = 100e3
COMPARE_AMPLITUDE = 100e-6
FIT_BAND = (1e3, 30e6)
ZT_REFERENCE = 10e3
ERROR_LOW = 100e3
ERROR_SPAN = 1.5
ERROR_TONES = 16
NOISE_FIT = (300e3, 10e6)
NOISE_ANCHORS = (100e3, 3e6, 20e6)
SIDE_WINDOW = 0.3
STAGE_FREQUENCY = 3e6
STAGE_PERIODS = 6
SWITCH_BAND = 0.01
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def figure(name, value):
    print(f"{name} = {value:.6g}")


def spice_number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])?[a-z]*", text.lower())
    if not match:
        raise MeasureError(f"not a number: {text}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def subcircuit_values(path, subcircuit, names):
    """Values of two-terminal devices in one subcircuit of a netlist."""
    values = {}
    inside = False
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if not fields:
                continue
            if fields[0].lower() == ".subckt":
                inside = len(fields) > 1 and fields[1] == subcircuit
            elif fields[0].lower() == ".ends":
                inside = False
            elif inside and fields[0] in names and len(fields) >= 4:
                values[fields[0]] = spice_number(fields[3])
    missing = [name for name in names if name not in values]
    if missing:
        raise MeasureError(f"{path}: {subcircuit} has no {', '.join(missing)}")
    return values


def netlist_source(path):
    """Which cells of the bench's netlist are extracted, from the comment line that signoff gives each."""
    try:
        with open(path) as handle:
            extracted = [line[2:].split(",")[0].strip() for line in handle
                         if line.startswith("* ") and ", extracted" in line]
    except OSError as error:
        raise MeasureError(f"{path}: {error}") from error
    if not extracted:
        return "every block schematic"
    return " and ".join(extracted) + " extracted and the other blocks schematic"


def element():
    values = subcircuit_values(os.path.join(ROOT, "benches/cmut.spice"), "cmut", ["c0", "cwire", "r0", "l0", "c1"])
    return {"c0_f": values["c0"], "cwire_f": values["cwire"], "r0_ohm": values["r0"],
            "l0_h": values["l0"], "c1_f": values["c1"]}


def run_deck(name, folder, substitutions):
    with open(os.path.join(ROOT, "benches", f"{name}.sp")) as handle:
        text = handle.read()
    for token, value in substitutions.items():
        text = text.replace(token, value)
    deck = os.path.join(folder, f"{name}.sp")
    with open(deck, "w") as handle:
        handle.write(text)
    log = os.path.join(folder, f"{name}.log")
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=handle, stderr=subprocess.STDOUT,
                                env=dict(os.environ, OMP_NUM_THREADS="1"))
    with open(log) as handle:
        output = handle.read()
    if result.returncode != 0 or re.search(r"^\s*error", output, re.IGNORECASE | re.MULTILINE):
        raise MeasureError(f"{name}: ngspice failed, see {log}")
    return output


def amplifier(frequency, a0, f1, f2, fz=math.inf):
    """A0 (1 + s/z) / ((1 + s/p1)(1 + s/p2)), with s in hertz."""
    s = 1j * np.asarray(frequency, dtype=float)
    return a0 * (1 + s / fz) / ((1 + s / f1) * (1 + s / f2))


def fit_amplifier(frequency, gain, band=FIT_BAND):
    """A0, GBP, second pole and zero of a loaded gain, least squares on its log over the band.

    Returns (a0, gbp_hz, p2_hz, z_hz, worst_db, worst_deg).
    """
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    inside = (frequency >= band[0]) & (frequency <= band[1])
    if np.count_nonzero(inside) < 8:
        raise MeasureError("fewer than eight points in the fit band")
    f, g = frequency[inside], gain[inside]
    if g[0].real <= 0 or abs(g[0].imag) > 0.2 * g[0].real:
        raise MeasureError("the gain is not positive at the low end of the band")
    target = np.concatenate([np.log(np.abs(g)), np.unwrap(np.angle(g))])

    def residual(x):
        a0, f1, f2, fz = np.exp(x)
        trial = amplifier(f, a0, f1, f2, fz)
        phase = -np.arctan(f / f1) - np.arctan(f / f2) + np.arctan(f / fz)
        return np.concatenate([np.log(np.abs(trial)), phase]) - target

    def solve(x):
        for _ in range(200):
            r = residual(x)
            jacobian = np.empty((r.size, 4))
            for k in range(4):
                step = np.zeros(4)
                step[k] = 1e-6
                jacobian[:, k] = (residual(x + step) - r) / 1e-6
            delta = np.linalg.lstsq(jacobian, -r, rcond=None)[0]
            x = np.minimum(x + np.clip(delta, -0.5, 0.5), math.log(1e13))
            if np.max(np.abs(delta)) < 1e-9:
                break
        return x

    # the pair starts above the band, once with the zero below the pole (a lead) and once above it,
    # because a start on the wrong side can end with both at the ceiling, cancelled
    megahertz = np.argmin(np.abs(f - 1e6))
    gbp = float(np.abs(g[megahertz]) * f[megahertz])
    starts = [np.log([abs(g[0]), gbp / abs(g[0]), 3 * f[-1], 1.5 * f[-1]]),
              np.log([abs(g[0]), gbp / abs(g[0]), 1.5 * f[-1], 3 * f[-1]])]
    x = min((solve(start) for start in starts), key=lambda found: float(np.sum(residual(found) ** 2)))
    a0, f1, f2, fz = np.exp(x)
    if not (np.all(np.isfinite([a0, f1, f2, fz])) and f1 < f2 and f1 < fz):
        raise MeasureError("the amplifier fit did not converge")
    r = residual(x)
    worst_db = float(np.max(np.abs(r[:f.size])) * 20 / math.log(10))
    worst_deg = float(np.max(np.abs(r[f.size:])) * 180 / math.pi)
    return float(a0), float(a0 * f1), float(f2), float(fz), worst_db, worst_deg


def at_frequency(frequency, value, target):
    """A complex response at one frequency, cubic in log frequency through the four nearest points."""
    frequency = np.asarray(frequency, dtype=float)
    if not frequency[0] <= target <= frequency[-1]:
        raise MeasureError(f"{target:g} Hz is outside the sweep")
    nearest = np.sort(np.argsort(np.abs(np.log(frequency / target)))[:4])
    x = np.log(frequency[nearest] / target)
    magnitude = np.polyval(np.polyfit(x, np.log(np.abs(value[nearest])), 3), 0.0)
    phase = np.polyval(np.polyfit(x, np.unwrap(np.angle(value[nearest])), 3), 0.0)
    return complex(np.exp(magnitude) * np.exp(1j * phase))


def error_tones(bandwidth_hz, low=ERROR_LOW, span=ERROR_SPAN, count=ERROR_TONES):
    """Tones spaced logarithmically from low to span times the closed-loop bandwidth."""
    top = span * bandwidth_hz
    if not (math.isfinite(top) and top > 2 * low):
        raise MeasureError(f"a bandwidth of {bandwidth_hz:g} Hz leaves no band above {low:g} Hz")
    return np.logspace(math.log10(low), math.log10(top), count)


def response_error(model_response, transistor_response):
    """Model minus transistors at each tone: magnitude in dB and phase in degrees within +-180."""
    model_response = np.asarray(model_response, dtype=complex)
    transistor_response = np.asarray(transistor_response, dtype=complex)
    if model_response.shape != transistor_response.shape or model_response.size == 0:
        raise MeasureError("the model and the transistors have different numbers of tones")
    if not (np.all(np.isfinite(model_response)) and np.all(np.isfinite(transistor_response))):
        raise MeasureError("a response that is not finite")
    if np.any(model_response == 0) or np.any(transistor_response == 0):
        raise MeasureError("a response of zero")
    ratio = model_response / transistor_response
    return 20 * np.log10(np.abs(ratio)), np.degrees(np.angle(ratio))


def worst_error(frequency, error):
    """The error of largest size, with its sign, and the frequency where it falls."""
    frequency = np.asarray(frequency, dtype=float)
    error = np.asarray(error, dtype=float)
    if frequency.shape != error.shape or error.size == 0:
        raise MeasureError("frequencies and errors differ in length")
    if not np.all(np.isfinite(error)):
        raise MeasureError("an error that is not finite")
    index = int(np.argmax(np.abs(error)))
    return float(error[index]), float(frequency[index])


def feedback_network(frequency, through, total):
    """Rf, Cr and the shunt capacitance on the summing node from the two drives of the network alone."""
    frequency = np.asarray(frequency, dtype=float)
    low = at_frequency(frequency, through, frequency[0] * 1.0001)
    megahertz = 1e6
    through_1m = at_frequency(frequency, through, megahertz)
    shunt_1m = at_frequency(frequency, total, megahertz) - through_1m
    if low.real <= 0:
        raise MeasureError("the feedback network has no positive conductance")
    omega = 2 * math.pi * megahertz
    return 1.0 / low.real, through_1m.imag / omega, shunt_1m.imag / omega


def output_stage(drive, outp, outn, vcm=VCM, window=SIDE_WINDOW):
    """Dc terms per side, g(u) = u + k2 u^2 + k3 u^3, and the output limits, from a swept drive.

    Each side is fitted by a cubic in the drive where both sides stay within the window of vcm.
    """
    drive = np.asarray(drive, dtype=float)
    outp = np.asarray(outp, dtype=float)
    outn = np.asarray(outn, dtype=float)
    if not (drive.shape == outp.shape == outn.shape) or drive.size < 20:
        raise MeasureError("the output sweep needs at least 20 points of drive, outp and outn")
    inside = (np.abs(outp - vcm) <= window) & (np.abs(outn - vcm) <= window)
    if np.count_nonzero(inside) < 10:
        raise MeasureError("fewer than ten sweep points within the window")
    terms = []
    for side in (outp, outn):
        c3, c2, c1, _ = np.polyfit(drive[inside], side[inside] - vcm, 3)
        if abs(c1) == 0:
            raise MeasureError("an output does not follow the drive")
        terms.append((c2 / c1 ** 2, c3 / c1 ** 3, c1))
    if terms[0][2] * terms[1][2] >= 0:
        raise MeasureError("the two outputs do not move apart")
    k2 = 0.5 * (terms[0][0] + terms[1][0])
    k3 = 0.5 * (terms[0][1] + terms[1][1])
    return k2, k3, float(min(outp.min(), outn.min())), float(max(outp.max(), outn.max()))


def quiet_level(current, start, stop):
    """Mean over the tail of a span, short of its end, where the next edge may already show."""
    length = stop - start
    first, last = stop - length // 10, stop - length // 50
    if length < 50 or last <= first:
        raise MeasureError("a span between edges of the range pin is too short")
    return float(np.mean(current[first:last])), first


def stage_distortion(time, outp, outn, frequency, start, stop, vcm=VCM):
    """k2 and k3 per side, g(u) = u + k2 u^2 + k3 u^3, from the harmonics of a sine through the stage.

    With c_n the complex amplitudes (measure.tone), k3 = 16 Re(c3/c1^3) from vod and
    k2 = 8 Re(c2/c1^2) from the second harmonic of the output common mode against vod's c1,
    each with c1 taken back to the amplitude before the cubic's own share of the fundamental.
    Returns k2, k3 and the differential swing peak to peak.
    """
    time = np.asarray(time, dtype=float)
    outp = np.asarray(outp, dtype=float)
    outn = np.asarray(outn, dtype=float)
    if not (time.shape == outp.shape == outn.shape):
        raise MeasureError("time, outp and outn differ in length")
    vod = outp - outn
    common = 0.5 * (outp + outn) - vcm
    first = tone(time, vod, frequency, start, stop)
    if abs(first) == 0:
        raise MeasureError("the stage gives no output at the drive frequency")
    third = tone(time, vod, 3 * frequency, start, stop)
    second = tone(time, common, 2 * frequency, start, stop)
    measured = 0.5 * abs(first)
    amplitude = measured
    for _ in range(20):
        # the cubic also moves the fundamental, by 3/4 k3 u^3 per side
        k3 = 16 * (third / first ** 3).real * (measured / amplitude) ** 3
        amplitude = measured / (1 + 0.75 * k3 * amplitude ** 2)
    k2 = 8 * (second / first ** 2).real * (measured / amplitude) ** 2
    return float(k2), float(k3), 2 * abs(first)


def switch_settling(time, current, pin, threshold, band=SWITCH_BAND):
    """Time constant of each range change, from the settling of the network current into its band.

    The time from the pin crossing the threshold until the current stays within band of its step
    is divided by ln(1/band). Returns the larger over the edges, and the list.
    """
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    pin = np.asarray(pin, dtype=float)
    if not (time.shape == current.shape == pin.shape):
        raise MeasureError("time, current and pin differ in length")
    high = pin > threshold
    edges = list(np.nonzero(high[1:] != high[:-1])[0] + 1)
    if not edges:
        raise MeasureError("the range pin never changes")
    bounds = [0] + edges + [time.size]
    taus = []
    before, _ = quiet_level(current, bounds[0], bounds[1])
    for start, stop in zip(bounds[1:-1], bounds[2:]):
        after, tail = quiet_level(current, start, stop)
        step = after - before
        if abs(step) == 0:
            raise MeasureError("the network current does not change with the range")
        end = stop - (stop - start) // 50
        if np.any(np.abs(current[tail:end] - after) > band * abs(step)):
            raise MeasureError("the network current has not settled before the next edge")
        outside = np.nonzero(np.abs(current[start:tail] - after) > band * abs(step))[0]
        settled = time[start + outside[-1] + 1] if outside.size else time[start]
        taus.append((settled - time[start]) / math.log(1 / band))
        before = after
    return max(taus), taus


def element_noise(params, frequency):
    """Thermal noise of both elements' motional resistors, as input current density squared."""
    e = params["element"]
    omega = 2 * math.pi * frequency
    motional = e["r0_ohm"] + 1j * omega * e["l0_h"] + 1 / (1j * omega * e["c1_f"])
    return 2 * 4 * 1.380649e-23 * (params["temp_c"] + 273.15) * e["r0_ohm"] / abs(motional) ** 2


def fitted_noise(params, scope, frequency, en, current):
    """Input current density of the fitted noise: in, en through the node admittance and Rf, and the elements."""
    e = params["element"]
    entry = params["ranges"][scope]
    omega = 2 * math.pi * frequency
    motional = e["r0_ohm"] + 1j * omega * e["l0_h"] + 1 / (1j * omega * e["c1_f"])
    node = 1j * omega * (e["c0_f"] + e["cwire_f"] + entry["cin_f"] + entry["cr_f"]) + 1 / motional + 1 / entry["rf_ohm"]
    return math.sqrt(current ** 2 + en ** 2 * abs(node) ** 2 + element_noise(params, frequency))


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not (folder and header and netlist):
        print("model_bench.py: SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST must be set", file=sys.stderr)
        return 2
    vdd = float(os.environ["SIGNOFF_VDD"])
    temp = float(os.environ["SIGNOFF_TEMP"])
    tokens = {"$SIGNOFF_HEADER": header, "$SIGNOFF_NETLIST": netlist, "$ROOT": ROOT}

    corner = os.environ.get("SIGNOFF_CORNER", "")
    params = {"note": f"block simulations of the model bench at {corner}, in {os.path.relpath(folder, ROOT)}, "
                      f"with {netlist_source(netlist)}",
              "corner": corner, "temp_c": temp, "vcm_v": VCM,
              "element": element(), "ranges": {}}
    wiring = subcircuit_values(os.path.join(ROOT, "cells/rx_channel.spice"), "rx_channel_open", ["cwinp"])["cwinp"]

    # feedback network alone
    run_deck("model_range", folder, tokens)
    for scope in "ab":
        through = read_wrdata(os.path.join(folder, f"feedback_{scope}.txt"), ["through"])
        total = read_wrdata(os.path.join(folder, f"input_{scope}.txt"), ["total"])
        if not np.array_equal(through["frequency"], total["frequency"]):
            raise MeasureError(f"range {scope}: the two network drives have different frequencies")
        rf, cr, shunt = feedback_network(through["frequency"], through["through"], total["total"])
        params["ranges"][scope] = {"rf_ohm": rf, "cr_f": cr, "cin_f": shunt + wiring}
    switch = read_wrdata(os.path.join(folder, "switch.txt"), ["through", "pin"])
    tau, edges = switch_settling(switch["time"], switch["through"], switch["pin"], vdd / 2)
    params["tau_range_s"] = tau

    # output stage into the range A network: limits from the dc sweep, k2 and k3 at 3 MHz, where the
    # miller branches close the stage's own loop as they do in the channel
    network_a = params["ranges"]["a"]
    run_deck("model_output", folder, dict(tokens, **{"$RLOAD": f"{network_a['rf_ohm']:.6g}",
                                                     "$CLOAD": f"{network_a['cr_f']:.6g}"}))
    output = read_wrdata(os.path.join(folder, "output.txt"), ["drive", "outp", "outn"])
    k2_dc, k3_dc, low, high = output_stage(output["drive"], output["outp"], output["outn"])
    sine = read_wrdata(os.path.join(folder, "distortion.txt"), ["outp", "outn"])
    stop = sine["time"][-1]
    k2, k3, swing = stage_distortion(sine["time"], sine["outp"], sine["outn"], STAGE_FREQUENCY,
                                     stop - STAGE_PERIODS / STAGE_FREQUENCY, stop)
    params.update({"k2_per_v": k2, "k3_per_v2": k3, "out_min_v": low, "out_max_v": high})

    # the amplifier in place, its gate current, the transistors' transimpedance and the noise
    run_deck("model_channel", folder, tokens)
    transistors = {}
    closed_loop = {}
    for scope in "ab":
        data = read_wrdata(os.path.join(folder, f"channel_{scope}.txt"), ["vod", "vid", "igate"])
        frequency = data["frequency"]
        a0, gbp, p2, zero, worst_db, worst_deg = fit_amplifier(frequency, data["vod"] / data["vid"])
        gate = at_frequency(frequency, data["igate"] / data["vid"], 1e6).imag / (2 * math.pi * 1e6)
        params["ranges"][scope].update({"a0": a0, "gbp_hz": gbp, "p2_hz": p2, "z_hz": zero})
        params["ranges"][scope]["cin_f"] += gate
        closed = read_wrdata(os.path.join(folder, f"closed_{scope}.txt"), ["vod"])
        transistors[scope] = abs(at_frequency(closed["frequency"], closed["vod"], COMPARE_FREQUENCY))
        closed_loop[scope] = closed
        figure(f"fit_{scope}_worst_db", worst_db)
        figure(f"fit_{scope}_worst_deg", worst_deg)

    spectrum = read_wrdata(os.path.join(folder, "noise_b.txt"), ["density"])
    spectrum_f = spectrum["frequency"]
    density = np.abs(spectrum["density"])

    def spice_noise(frequency):
        return float(np.exp(np.interp(np.log(frequency), np.log(spectrum_f), np.log(density))))

    en, current = model.fit_noise(params, "b", NOISE_FIT[0], spice_noise(NOISE_FIT[0]),
                                  NOISE_FIT[1], spice_noise(NOISE_FIT[1]))
    params.update({"en_v_rthz": en, "in_a_rthz": current})

    path = os.path.join(folder, "model_params.json")
    with open(path, "w") as handle:
        json.dump(params, handle, indent=1)
    params = model.load_parameters(path)

    # the model in Icarus
    work = os.path.join(folder, "icarus")
    compare = model.zt_model(params, "b", COMPARE_FREQUENCY, COMPARE_AMPLITUDE, work)
    ratio = {scope: model.zt_model(params, scope, RATIO_FREQUENCY, COMPARE_AMPLITUDE, work) for scope in "ab"}

    figure("zt_b_delta_db", 20 * math.log10(compare / transistors["b"]))
    figure("zt_b_3mhz_ohm", transistors["b"])
    figure("zt_a_3mhz_ohm", transistors["a"])
    figure("zt_b_3mhz_model_ohm", compare)
    figure("zt_a_100k_model_ohm", ratio["a"])
    figure("zt_b_100k_model_ohm", ratio["b"])
    figure("zt_ratio_db", 20 * math.log10(ratio["b"] / ratio["a"]))

    # model against transistors over the band, both ranges
    worst = {"db": 0.0, "deg": 0.0}
    for scope in "ab":
        closed = closed_loop[scope]
        _, corner_hz = bandwidth(closed["frequency"], closed["vod"], ZT_REFERENCE)
        tones = error_tones(corner_hz)
        measured = [at_frequency(closed["frequency"], closed["vod"], frequency) for frequency in tones]
        modelled = model.zt_sweep(params, scope, tones, COMPARE_AMPLITUDE, work)
        errors = dict(zip(("db", "deg"), response_error(modelled, measured)))
        figure(f"bw_{scope}_mhz", corner_hz / 1e6)
        for unit, error in errors.items():
            signed, where = worst_error(tones, error)
            figure(f"model_err_{scope}_{unit}", abs(signed))
            figure(f"model_err_{scope}_{unit}_signed", signed)
            figure(f"model_err_{scope}_{unit}_at_mhz", where / 1e6)
            worst[unit] = max(worst[unit], abs(signed))
    figure("model_err_db", worst["db"])
    figure("model_err_deg", worst["deg"])
    for scope in "ab":
        entry = params["ranges"][scope]
        figure(f"a0_{scope}", entry["a0"])
        figure(f"gbp_{scope}_mhz", entry["gbp_hz"] / 1e6)
        figure(f"p2_{scope}_mhz", entry["p2_hz"] / 1e6)
        figure(f"z_{scope}_mhz", entry["z_hz"] / 1e6)
        figure(f"rf_{scope}_ohm", entry["rf_ohm"])
        figure(f"cr_{scope}_pf", entry["cr_f"] * 1e12)
        figure(f"cin_{scope}_pf", entry["cin_f"] * 1e12)
    figure("k2_per_v", params["k2_per_v"])
    figure("k3_per_v2", params["k3_per_v2"])
    figure("stage_vpp_v", swing)
    figure("k2_dc_per_v", k2_dc)
    figure("k3_dc_per_v2", k3_dc)
    figure("out_min_v", params["out_min_v"])
    figure("out_max_v", params["out_max_v"])
    for number, value in enumerate(edges):
        figure(f"tau_range_edge{number + 1}_ns", value * 1e9)
    figure("en_nv", en * 1e9)
    figure("in_pa", current * 1e12)
    anchors = []
    for frequency in NOISE_ANCHORS:
        anchors.append(f"--anchor {frequency:g}:{spice_noise(frequency) * 1e12:.4g}")
        label = f"{frequency / 1e6:g}mhz".replace(".", "p")
        figure(f"noise_{label}_spice_pa", spice_noise(frequency) * 1e12)
        fitted = fitted_noise(params, "b", frequency, en, current)
        figure(f"noise_{label}_fit_pa", fitted * 1e12)
    with open(os.path.join(folder, "noise_anchors.txt"), "w") as handle:
        handle.write(" ".join(anchors) + "\n")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (MeasureError, model.ModelError) as error:
        print(f"model_bench.py: {error}", file=sys.stderr)
        sys.exit(1)
