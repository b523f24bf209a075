import json
import math
import os
import subprocess
import sys

import numpy as np
import pytest

import model

from model import (ModelError, fit_noise, load_parameters, noise_formula, noise_spectrum, simulate, zt_analytic,
                   zt_model)

HERE = os.path.dirname(os.path.abspath(__file__))
CASES = os.path.join(HERE, "cases")
PARAMETERS = os.path.join(CASES, "model_parameters.json")
SCRIPT = os.path.join(HERE, "..", "scripts", "model.py")


@pytest.fixture(scope="module")
def params():
    return load_parameters(PARAMETERS)


def write_changed(tmp_path, change):
    with open(PARAMETERS) as handle:
        data = json.load(handle)
    change(data)
    path = tmp_path / "changed.json"
    path.write_text(json.dumps(data))
    return str(path)


# transimpedance

@pytest.mark.parametrize("name", ["a", "b"])
@pytest.mark.parametrize("frequency", [100e3, 3e6, 10e6])
def test_time_domain_zt_matches_analytic(params, tmp_path, name, frequency):
    model = zt_model(params, name, frequency, folder=str(tmp_path))
    analytic = abs(zt_analytic(params, name, frequency))
    assert 20 * math.log10(model / analytic) == pytest.approx(0, abs=0.1)


def test_time_domain_response_keeps_the_phase(params, tmp_path):
    frequencies = [300e3, 10e6]
    for name in "ab":
        response = model.zt_sweep(params, name, frequencies, folder=str(tmp_path / name))
        ratio = response / zt_analytic(params, name, np.array(frequencies))
        assert np.all(np.abs(20 * np.log10(np.abs(ratio))) < 0.01)
        assert np.all(np.abs(np.degrees(np.angle(ratio))) < 0.02)
    # the phase reaches -90 degrees past the loop's bandwidth, not +90
    assert np.degrees(np.angle(response[-1])) < -20


def test_state_matrix_gives_the_analytic_transimpedance(params):
    # i_in enters the summing node, and the amplifier's output is lead v_first + (1 - lead) w
    for name in "ab":
        network = params["ranges"][name]
        element = params["element"]
        node = element["c0_f"] + element["cwire_f"] + model._cin(params, name) + network["cr_f"]
        lead = network["p2_hz"] / network["z_hz"]
        states = model._state_matrix(params, name)
        drive = np.array([1 / node, 0, 0, 0, 0])
        output = np.array([0, 0, 0, lead, 1 - lead])
        for frequency in (100e3, 3e6, 20e6):
            s = 2j * math.pi * frequency
            response = output @ np.linalg.solve(s * np.eye(5) - states, drive)
            assert response == pytest.approx(zt_analytic(params, name, frequency), rel=1e-9)


def test_sweep_without_tones_fails(params):
    with pytest.raises(ModelError):
        model.zt_sweep(params, "a", [])


def test_analytic_zt_is_rf_at_low_frequency(params):
    for name in "ab":
        low = zt_analytic(params, name, 1.0)
        assert low.real == pytest.approx(params["ranges"][name]["rf_ohm"], rel=2e-3)
        assert abs(low.imag) < 1e-3 * low.real


def test_shunt_capacitance_per_range(params, tmp_path):
    def per_range(data):
        data.pop("cin_f")
        data["ranges"]["a"]["cin_f"] = 2e-12
        data["ranges"]["b"]["cin_f"] = 40e-12

    own = load_parameters(write_changed(tmp_path, per_range))
    assert abs(zt_analytic(own, "a", 3e6)) == pytest.approx(abs(zt_analytic(params, "a", 3e6)), rel=1e-3)
    assert abs(zt_analytic(own, "b", 3e6)) != pytest.approx(abs(zt_analytic(params, "b", 3e6)), rel=3e-3)
    model = zt_model(own, "b", 3e6, folder=str(tmp_path / "run"))
    assert 20 * math.log10(model / abs(zt_analytic(own, "b", 3e6))) == pytest.approx(0, abs=0.1)


# noise

def test_fit_noise_known_answer(params):
    en, current = 4e-9, 10e-12
    f1, f2 = 200e3, 5e6
    s1, s2 = noise_formula(params, "b", [f1, f2], en, current)
    assert fit_noise(params, "b", f1, s1, f2, s2) == pytest.approx((en, current), rel=1e-6)

    def fitted(*arguments):
        try:
            return fit_noise(params, "b", *arguments)
        except ModelError:
            return None

    for wrong in (fitted(f1, 2 * s1, f2, s2), fitted(f1, s1, f2, 2 * s2), fitted(f2, s1, f1, s2)):
        assert wrong is None or wrong != pytest.approx((en, current), rel=0.1)


def test_fit_noise_negative_power_fails(params):
    # a density that falls with frequency has no positive en
    with pytest.raises(ModelError):
        fit_noise(params, "b", 200e3, 100e-12, 5e6, 20e-12)


def test_white_current_alone_gives_its_density(params, tmp_path):
    frequencies = [3e6, 5e6, 7e6, 10e6, 15e6]
    density = noise_spectrum(params, "b", frequencies, folder=str(tmp_path), records=1, record_s=40e-6,
                             segment_s=4e-6, overrides={"en_v_rthz": 0.0, "motional_v_rthz": 0.0})
    error_db = 20 * np.log10(density / params["in_a_rthz"])
    assert np.all(np.abs(error_db) < 1.0), error_db


# time domain

def test_output_limits_hold_for_a_large_input(params, tmp_path):
    # 20 mA at 3 MHz asks for about 4 V of vod, more than three times the swing
    record = simulate(params, "a", str(tmp_path), "current", 3e6, 20e-3, stop_s=3e-6, sample_s=1e-9)
    tail = record["time"] > 1e-6
    for side in ("outp", "outn"):
        assert np.max(record[side][tail]) == pytest.approx(params["out_max_v"], abs=1e-9)
        assert np.min(record[side][tail]) == pytest.approx(params["out_min_v"], abs=1e-9)
    swing = params["out_max_v"] - params["out_min_v"]
    assert np.max(np.abs(record["vod"])) <= swing + 1e-9


def test_range_change_settles_with_tau(params, tmp_path):
    # a slow tau, so the loop follows the network and 1/vod moves as the conductance does
    tau, switch, current = 1e-6, 1e-6, 1e-3
    record = simulate(params, "a", str(tmp_path), "dc", amplitude=current, stop_s=switch + 4 * tau,
                      sample_s=10e-9, switch_s=switch, overrides={"tau_range_s": tau})
    conductance_a = 1 / params["ranges"]["a"]["rf_ohm"]
    conductance_b = 1 / params["ranges"]["b"]["rf_ohm"]
    before = record["time"] < switch
    assert current / record["vod"][before][-1] == pytest.approx(conductance_a, rel=2e-3)
    assert current / record["vod"][-1] == pytest.approx(conductance_b, rel=0.05)

    window = (record["time"] > switch + 0.2 * tau) & (record["time"] < switch + 3 * tau)
    share = (current / record["vod"][window] - conductance_b) / (conductance_a - conductance_b)
    slope = np.polyfit(record["time"][window], np.log(share), 1)[0]
    assert -1 / slope == pytest.approx(tau, rel=0.1)


# failures

def test_missing_key_fails(tmp_path):
    path = write_changed(tmp_path, lambda data: data["ranges"]["b"].pop("cr_f"))
    with pytest.raises(ModelError, match="ranges.b.cr_f"):
        load_parameters(path)
    result = subprocess.run([sys.executable, SCRIPT, "zt", path, "--frequency", "3e6"], capture_output=True,
                            text=True)
    assert result.returncode != 0
    assert "missing key ranges.b.cr_f" in result.stderr


def test_wrong_values_fail(tmp_path):
    changes = {
        "not a number": lambda data: data["element"].update(r0_ohm="207"),
        "must be positive": lambda data: data.update(tau_range_s=0),
        "between": lambda data: data.update(vcm_v=1.5),
        "fold back": lambda data: data.update(k3_per_v2=-2.0),
        "both at the top and in range a": lambda data: data["ranges"]["a"].update(cin_f=3e-12),
    }
    for message, change in changes.items():
        with pytest.raises(ModelError, match=message):
            load_parameters(write_changed(tmp_path, change))


def test_garbled_file_fails():
    with pytest.raises(ModelError, match="not a JSON file"):
        load_parameters(os.path.join(CASES, "model_garbled.json"))


def test_model_refuses_a_bad_parameter(params, tmp_path):
    # the model's own check, reached past the file check by an override
    with pytest.raises(ModelError, match="rx_channel: a parameter is missing or out of range"):
        simulate(params, "a", str(tmp_path), stop_s=10e-9, overrides={"c1_f": 0.0})


def test_a_fold_beyond_the_output_range_stops_the_linear_states_short_of_it(tmp_path):
    # k2 and k3 of a compressive stage whose slope reaches zero near 1.80 V, past the 1.13 V swing
    data = write_changed(tmp_path, lambda data: data.update(k2_per_v=-0.127, k3_per_v2=-0.0556,
                                                             out_min_v=0.0008, out_max_v=1.8268))
    params = load_parameters(data)
    fold = model.fold_point(params)
    assert fold == pytest.approx(1.8028, rel=1e-3)
    assert model.windup_limit(params) == pytest.approx(2 * 0.99 * fold, rel=1e-6)
    assert model.fold_point({"k2_per_v": 0.0, "k3_per_v2": 0.1}) == math.inf
