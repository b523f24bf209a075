import math

import numpy as np
import pytest

import model_bench as bench
from measure import MeasureError


def sweep(low=1e3, high=1e9, per_decade=20):
    return np.logspace(math.log10(low), math.log10(high), int(per_decade * math.log10(high / low)) + 1)


def test_amplifier_fit_known_answer():
    frequency = sweep()
    gain = bench.amplifier(frequency, 800.0, 80e6 / 800.0, 12e6, 7e6)
    a0, gbp, p2, zero, worst_db, worst_deg = bench.fit_amplifier(frequency, gain)
    assert a0 == pytest.approx(800.0, rel=1e-3)
    assert gbp == pytest.approx(80e6, rel=1e-3)
    assert p2 == pytest.approx(12e6, rel=1e-3)
    assert zero == pytest.approx(7e6, rel=1e-3)
    assert worst_db < 0.01 and worst_deg < 0.1


def test_amplifier_fit_tells_the_pole_from_the_zero_in_both_orders():
    frequency = sweep()
    for pole, zero in ((12e6, 7e6), (7e6, 12e6)):
        found = bench.fit_amplifier(frequency, bench.amplifier(frequency, 800.0, 1e5, pole, zero))
        assert found[2] == pytest.approx(pole, rel=1e-2)
        assert found[3] == pytest.approx(zero, rel=1e-2)


def test_amplifier_fit_of_two_poles_puts_the_zero_far_out():
    frequency = sweep()
    found = bench.fit_amplifier(frequency, bench.amplifier(frequency, 800.0, 1e5, 20e6))
    assert found[2] == pytest.approx(20e6, rel=1e-2)
    assert found[3] > 1e10


def test_amplifier_fit_of_an_inverted_gain_fails():
    frequency = sweep()
    with pytest.raises(MeasureError):
        bench.fit_amplifier(frequency, -bench.amplifier(frequency, 800.0, 1e5, 12e6, 7e6))


def test_amplifier_fit_needs_points_in_band():
    frequency = sweep(1e8, 1e9)
    with pytest.raises(MeasureError):
        bench.fit_amplifier(frequency, bench.amplifier(frequency, 800.0, 1e5, 12e6, 7e6))


def test_response_between_points():
    frequency = sweep(1e3, 1e8)
    response = 400.0 / (1 + 1j * frequency / 5e6)
    value = bench.at_frequency(frequency, response, 3e6)
    assert value == pytest.approx(400.0 / (1 + 0.6j), rel=1e-4)
    with pytest.raises(MeasureError):
        bench.at_frequency(frequency, response, 2e8)


def test_feedback_network_known_answer():
    frequency = sweep(1e3, 1e8, 10)
    omega = 2j * math.pi * frequency
    through = 1 / 400.0 + omega * 70e-12
    total = through + omega * 12e-12
    rf, cr, shunt = bench.feedback_network(frequency, through, total)
    assert rf == pytest.approx(400.0, rel=1e-4)
    assert cr == pytest.approx(70e-12, rel=1e-3)
    assert shunt == pytest.approx(12e-12, rel=1e-3)


def test_feedback_network_with_the_drives_swapped_fails():
    frequency = sweep(1e3, 1e8, 10)
    through = -(1 / 400.0 + 2j * math.pi * frequency * 70e-12)
    with pytest.raises(MeasureError):
        bench.feedback_network(frequency, through, through)


def side(drive, gain, k2, k3):
    u = gain * drive
    return 0.7 + u + k2 * u ** 2 + k3 * u ** 3


def test_output_stage_known_answer():
    drive = np.linspace(-0.2, 0.2, 401)
    outp = side(drive, 2.5, -0.6, 2.0)
    outn = side(drive, -2.5, -0.6, 2.0)
    k2, k3, low, high = bench.output_stage(drive, outp, outn)
    assert k2 == pytest.approx(-0.6, rel=1e-3)
    assert k3 == pytest.approx(2.0, rel=1e-3)


def test_output_limits_are_the_extremes_of_either_side_in_both_orders():
    drive = np.linspace(-0.5, 0.5, 1001)
    outp = np.clip(side(drive, 2.5, 0.0, 0.0), 0.05, 1.5)
    outn = np.clip(side(drive, -2.5, 0.0, 0.0), 0.10, 1.6)
    for first, second in ((outp, outn), (outn, outp)):
        _, _, low, high = bench.output_stage(drive, first, second)
        assert low == pytest.approx(0.05)
        assert high == pytest.approx(1.6)


def test_output_stage_with_sides_moving_together_fails():
    drive = np.linspace(-0.2, 0.2, 401)
    outp = side(drive, 2.5, 0.0, 0.0)
    with pytest.raises(MeasureError):
        bench.output_stage(drive, outp, outp)


def switch_record(tau_up, tau_down, step=1e-10, span=2e-6):
    time = np.arange(0, 3 * span, step)
    pin = np.where((time >= span) & (time < 2 * span), 1.8, 0.0)
    current = np.full_like(time, 0.5e-3)
    up = time >= span
    current[up] = 0.25e-3 + 0.25e-3 * np.exp(-(time[up] - span) / tau_up)
    down = time >= 2 * span
    current[down] = 0.5e-3 - 0.25e-3 * np.exp(-(time[down] - 2 * span) / tau_down)
    return time, current, pin


def test_switch_settling_known_answer_and_worst_in_both_orders():
    for up, down in ((4e-9, 10e-9), (10e-9, 4e-9)):
        worst, edges = bench.switch_settling(*switch_record(up, down), 0.9)
        assert worst == pytest.approx(10e-9, rel=0.03)
        assert edges[0] == pytest.approx(up, rel=0.03)
        assert edges[1] == pytest.approx(down, rel=0.03)


def test_switch_that_never_settles_fails():
    time, current, pin = switch_record(4e-9, 10e-9)
    current = current + np.where(time > 3e-6, 1e-5 * np.sin(2 * math.pi * 1e7 * time), 0.0)
    with pytest.raises(MeasureError):
        bench.switch_settling(time, current, pin, 0.9)


def test_switch_pin_that_never_moves_fails():
    time, current, pin = switch_record(4e-9, 10e-9)
    with pytest.raises(MeasureError):
        bench.switch_settling(time, current, np.zeros_like(pin), 0.9)


def test_element_values_from_the_bench():
    element = bench.element()
    assert element["c0_f"] == pytest.approx(831.88e-12)
    assert element["l0_h"] == pytest.approx(28.2e-6)
    assert element["r0_ohm"] == pytest.approx(207.0)


def test_spice_numbers_and_a_garbled_one():
    assert bench.spice_number("28.2u") == pytest.approx(28.2e-6)
    assert bench.spice_number("20meg") == pytest.approx(20e6)
    assert bench.spice_number("1k") == pytest.approx(1e3)
    with pytest.raises(MeasureError):
        bench.spice_number("x12p")


def test_missing_device_fails(tmp_path):
    path = tmp_path / "net.spice"
    path.write_text(".subckt cmut node vss drive\nc0 node vss 831.88p\n.ends cmut\n")
    with pytest.raises(MeasureError):
        bench.subcircuit_values(str(path), "cmut", ["c0", "l0"])


def test_fitted_noise_of_white_current_alone():
    params = {"temp_c": 27.0, "element": {"c0_f": 1e-15, "cwire_f": 0.0, "r0_ohm": 1e-9, "l0_h": 1e-3,
                                          "c1_f": 1e-18},
              "ranges": {"b": {"cin_f": 0.0, "cr_f": 0.0, "rf_ohm": 400.0}}}
    density = bench.fitted_noise(params, "b", 1e6, 0.0, 8e-12)
    assert density == pytest.approx(8e-12, rel=1e-3)
    with_voltage = bench.fitted_noise(params, "b", 1e6, 4e-9, 0.0)
    assert with_voltage == pytest.approx(4e-9 / 400.0, rel=1e-3)


def stage_record(k2, k3, amplitude=0.25, frequency=3e6, phase=0.7):
    time = np.arange(0, 2e-6, 1e-10)
    u = amplitude * np.sin(2 * math.pi * frequency * time + phase)
    return time, side(u, 1.0, k2, k3), side(-u, 1.0, k2, k3)


def test_stage_distortion_known_answer_and_signs():
    for k2, k3 in ((0.05, 0.2), (-0.05, -0.2), (0.1, -0.4)):
        time, outp, outn = stage_record(k2, k3)
        found_k2, found_k3, swing = bench.stage_distortion(time, outp, outn, 3e6, 0.0, 2e-6)
        assert found_k2 == pytest.approx(k2, rel=0.05)
        assert found_k3 == pytest.approx(k3, rel=0.05)
        assert swing == pytest.approx(1.0, rel=0.05)


def test_stage_distortion_with_sides_swapped_flips_k3_only():
    time, outp, outn = stage_record(0.05, 0.2)
    k2, k3, _ = bench.stage_distortion(time, outn, outp, 3e6, 0.0, 2e-6)
    assert k2 == pytest.approx(0.05, rel=0.02)
    assert k3 == pytest.approx(0.2, rel=0.05)


def test_stage_distortion_of_a_silent_stage_fails():
    time = np.arange(0, 2e-6, 1e-10)
    flat = np.full_like(time, 0.7)
    with pytest.raises(MeasureError):
        bench.stage_distortion(time, flat, flat, 3e6, 0.0, 2e-6)
    with pytest.raises(MeasureError):
        bench.stage_distortion(time, flat, flat[:-1], 3e6, 0.0, 2e-6)


def test_error_tones_span_the_band():
    tones = bench.error_tones(8e6)
    assert tones.size == bench.ERROR_TONES
    assert tones[0] == pytest.approx(100e3)
    assert tones[-1] == pytest.approx(12e6)
    assert np.allclose(np.diff(np.log(tones)), math.log(120) / (tones.size - 1))


def test_error_tones_without_a_band_fail():
    for corner in (120e3, float("nan"), -8e6):
        with pytest.raises(MeasureError):
            bench.error_tones(corner)


def test_response_error_known_answer_and_sign():
    frequency = np.array([1e5, 1e6, 1e7])
    transistors = 400.0 / (1 + 1j * frequency / 6e6)
    model = transistors * 10 ** (1.0 / 20) * np.exp(1j * math.radians(5.0))
    magnitude, phase = bench.response_error(model, transistors)
    assert np.allclose(magnitude, 1.0) and np.allclose(phase, 5.0)
    magnitude, phase = bench.response_error(transistors, model)
    assert np.allclose(magnitude, -1.0) and np.allclose(phase, -5.0)


def test_response_error_phase_stays_within_half_a_turn():
    _, phase = bench.response_error([np.exp(1j * math.radians(175.0))], [np.exp(1j * math.radians(-20.0))])
    assert phase[0] == pytest.approx(-165.0)


def test_response_error_of_garbled_responses_fails():
    good = np.array([400.0, 390.0 - 20j])
    for model, transistors in ((good, good[:1]), (good, np.array([400.0, np.nan])), (good, np.array([400.0, 0.0])),
                               (np.array([]), np.array([]))):
        with pytest.raises(MeasureError):
            bench.response_error(model, transistors)


def test_worst_error_keeps_its_sign_and_frequency_in_both_orders():
    frequency = np.array([1e5, 1e6, 1e7])
    for error, expected in (([0.2, -1.5, 0.9], (-1.5, 1e6)), ([0.2, 1.5, -0.9], (1.5, 1e6)),
                            ([0.9, -0.2, -1.5], (-1.5, 1e7)), ([-1.5, -0.2, 0.9], (-1.5, 1e5))):
        assert bench.worst_error(frequency, error) == pytest.approx(expected)


def test_worst_error_of_a_garbled_record_fails():
    with pytest.raises(MeasureError):
        bench.worst_error([1e5, 1e6], [0.1])
    with pytest.raises(MeasureError):
        bench.worst_error([1e5, 1e6], [0.1, float("nan")])
    with pytest.raises(MeasureError):
        bench.worst_error([], [])


def test_netlist_source_names_the_extracted_cells(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text("* The cells of bench model\n* rx_fc, extracted by the project\n* rx_fc\n.subckt rx_fc a b\n.ends\n"
                    "* rx_out, extracted by the project\n* rx_bias\n.subckt rx_bias a b\n.ends\n")
    assert bench.netlist_source(str(path)) == "rx_fc and rx_out extracted and the other blocks schematic"
    path.write_text("* The cells of bench model\n* rx_fc\n.subckt rx_fc a b\n.ends\n")
    assert bench.netlist_source(str(path)) == "every block schematic"
    with pytest.raises(MeasureError):
        bench.netlist_source(str(tmp_path / "none.spice"))
