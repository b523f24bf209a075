"""Figures from the waveforms that the benches write into $SIGNOFF_DIR.

usage: post.py ac|noise|loop|thd|echo|startup|tone [folder]
"""

import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from measure import (MeasureError, bandwidth, crossing_gains, log_log_at, injected_loop, loop_margin,  # noqa: E402
                     peak_to_peak, read_wrdata, settle_offset, settle_time, spectrum_at, thd_dbc, window_span)

VCM = 0.7
ZT_REFERENCE = 10e3
NOISE_FREQUENCY = 3e6
VOCM_WINDOW = 0.05
SETTLE_BAND = 0.01
SETTLE_TAIL = 1e-6
THD_FREQUENCY = 3e6
THD_TARGET_VPP = 1.0
THD_PERIODS = 6
ECHO_FREQUENCY = 3.5e6
RANGE_OHM = {"a": 200.0, "b": 400.0}
OP_NODES = ("outp", "outn", "op", "on")
OP_WINDOW = 1e-6
TONE_WINDOW = 4e-6
TONE_VPP = 1.0
TONES = {"1meg": 1e6, "2meg": 2e6, "3.5meg": 3.5e6}


def figure(name, value):
    print(f"{name} = {value:.6g}")


def op_settle(folder, scopes):
    for scope in scopes:
        columns = [f"{kind}_{node}" for kind in ("node", "dc") for node in OP_NODES]
        data = read_wrdata(os.path.join(folder, f"settle_{scope}.txt"), columns)
        offset = settle_offset(data["time"], [data[f"node_{node}"] for node in OP_NODES],
                               [data[f"dc_{node}"] for node in OP_NODES], OP_WINDOW)
        figure("op_settle_mv", offset * 1e3)


def ac(folder):
    for scope in "ab":
        data = read_wrdata(os.path.join(folder, f"ac_{scope}.txt"), ["frequency", "zt"])
        low, corner = bandwidth(data["frequency"], data["zt"], ZT_REFERENCE)
        figure(f"zt_{scope}_lf_ohm", low)
        figure(f"bw_{scope}_mhz", corner / 1e6)
    op_settle(folder, "ab")


def noise(folder):
    data = read_wrdata(os.path.join(folder, "noise_b.txt"), ["frequency", "inoise_spectrum", "onoise_spectrum"])
    figure("in_b_pa", log_log_at(data["frequency"], data["inoise_spectrum"], NOISE_FREQUENCY) * 1e12)
    figure("out_b_nv", log_log_at(data["frequency"], data["onoise_spectrum"], NOISE_FREQUENCY) * 1e9)
    op_settle(folder, "b")


def loop(folder):
    for scope in "ab":
        dm = read_wrdata(os.path.join(folder, f"loop_dm_{scope}.txt"), ["xp", "xn", "yp", "yn"])
        gain = -(dm["yp"] - dm["yn"]) / (dm["xp"] - dm["xn"])
        crossing, margin = loop_margin(dm["frequency"], gain)
        figure(f"pm_dm_{scope}_deg", margin)
        figure(f"fc_dm_{scope}_mhz", crossing / 1e6)

        # the pair's own common-mode path through Rf can make the return ratio negative below 1 MHz
        frequency, gain = loop_files(folder, "cm", scope)
        crossing, margin = loop_margin(frequency, gain, positive_at_low=False)
        figure(f"cm_{scope}_low_phase_deg", float(np.angle(gain[0], deg=True)))
        figure(f"pm_cm_{scope}_deg", margin)
        figure(f"fc_cm_{scope}_mhz", crossing / 1e6)
        figure(f"cm_gm_{scope}_db", crossings(frequency, gain, f"cm_{scope}"))

        # the input common-mode hold, read at its sense with the other loops closed
        frequency, gain = loop_files(folder, "hm", scope)
        crossing, margin = loop_margin(frequency, gain)
        figure(f"hold_{scope}_low_db", float(20 * np.log10(np.abs(gain[0]))))
        figure(f"pm_hold_{scope}_deg", margin)
        figure(f"fc_hold_{scope}_mhz", crossing / 1e6)
        figure(f"hold_gm_{scope}_db", crossings(frequency, gain, f"hold_{scope}"))
    op_settle(folder, "ab")


def loop_files(folder, probe, scope):
    """Return ratio from the voltage and current injections written as loop_{probe}v and loop_{probe}i."""
    return injected_loop(os.path.join(folder, f"loop_{probe}v_{scope}.txt"),
                         os.path.join(folder, f"loop_{probe}i_{scope}.txt"))


def crossings(frequency, gain, label):
    """Prints every 180-degree crossing below crossover and returns the least gain there."""
    least, found = crossing_gains(frequency, gain)
    for at, gain_db in found:
        print(f"{label}_crossing: {gain_db:.2f} dB at {at / 1e6:.4g} MHz")
    return least


def thd(folder):
    data = read_wrdata(os.path.join(folder, "thd.txt"), ["vod"])
    time = data["time"]
    start = time[-1] - THD_PERIODS / THD_FREQUENCY
    swing = peak_to_peak(time, data["vod"], THD_FREQUENCY, start, THD_PERIODS)
    figure("thd_vpp_v", swing)
    if abs(swing / THD_TARGET_VPP - 1) > 0.02:
        raise MeasureError(f"output is {swing:.4f} Vpp, not {THD_TARGET_VPP} Vpp within 2%")
    figure("thd_a_dbc", thd_dbc(time, data["vod"], THD_FREQUENCY, start, THD_PERIODS))


def echo(folder):
    for scope in "ab":
        data = read_wrdata(os.path.join(folder, f"echo_{scope}.txt"), ["vod", "im"])
        output = spectrum_at(data["time"], data["vod"], ECHO_FREQUENCY)
        current = spectrum_at(data["time"], data["im"], ECHO_FREQUENCY)
        if abs(current) == 0:
            raise MeasureError(f"range {scope}: no motional current")
        figure("zt_err_db", 20 * math.log10(abs(output / current) / RANGE_OHM[scope]))


def startup(folder):
    for case, start in (("ramp", 2e-6), ("preset", 0.0)):
        data = read_wrdata(os.path.join(folder, f"startup_{case}.txt"), ["time", "outp", "outn"])
        time = data["time"]
        if time[-1] - SETTLE_TAIL <= max(time[0], start):
            raise MeasureError(f"{case}: the run is too short to read")
        tail = time >= time[-1] - SETTLE_TAIL
        finals = [float(np.mean(data[name][tail])) for name in ("outp", "outn")]
        common = 0.5 * sum(finals)

        # a channel latched at a rail is steady there, and the band alone would call it settled
        if abs(common - VCM) > VOCM_WINDOW:
            seconds = time[-1] - start
        else:
            seconds = settle_time(time, [data["outp"], data["outn"]], finals, [SETTLE_BAND] * 2, start)
        figure("settle_us", seconds * 1e6)
        figure("final_cm_v", common)


def tone(folder):
    departures = {}
    for scope in "ab":
        for label, frequency in TONES.items():
            data = read_wrdata(os.path.join(folder, f"tone_{scope}_{label}.txt"),
                               ["outp", "outn", "tgc_outp", "tgc_outn"])
            time = data["time"]
            name = f"{scope}_{label.replace('.', 'p').replace('meg', 'mhz')}"
            periods = round(TONE_WINDOW * frequency)
            for stage, (plus, minus) in (("", ("outp", "outn")), ("tgc_", ("tgc_outp", "tgc_outn"))):
                common = 0.5 * (data[plus] + data[minus])
                differential = data[plus] - data[minus]
                departure = settle_offset(time, [common], [VCM], TONE_WINDOW)
                figure(f"{stage}vpp_{name}_v",
                       peak_to_peak(time, differential, frequency, time[-1] - periods / frequency, periods))
                figure(f"{stage}span_{name}_v", window_span(time, differential, TONE_WINDOW))
                figure(f"{stage}cm_dev_{name}_mv", departure * 1e3)
                departures[(stage, scope, label)] = departure
    print(f"tone_set_vpp = {TONE_VPP:g}")
    for stage in ("", "tgc_"):
        figure(f"{stage}cm_dev_mv", 1e3 * max(value for (where, _, label), value in departures.items()
                                               if where == stage and label != "1meg"))
        figure(f"{stage}cm_dev_1mhz_mv", 1e3 * max(value for (where, _, label), value in departures.items()
                                                    if where == stage and label == "1meg"))


def main(argv):
    readers = {"ac": ac, "noise": noise, "loop": loop, "thd": thd, "echo": echo, "startup": startup, "tone": tone}
    if len(argv) not in (2, 3) or argv[1] not in readers:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    folder = argv[2] if len(argv) == 3 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("post.py: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        readers[argv[1]](folder)
    except MeasureError as error:
        print(f"post.py {argv[1]}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
