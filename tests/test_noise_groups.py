import os
import subprocess
import sys

import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
SCRIPT = os.path.join(ROOT, "scripts", "noise_groups.py")

PAIR = "onoise.m.xdut.xcore.xfc.xm1.msky130_fd_pr__pfet_01v8"
SINK = "onoise.m.xdut.xcore.xout.xnsink_p.msky130_fd_pr__nfet_01v8"
RF = "onoise_r.xdut.xcore.xrange.xrbp1.rbody"
ELEMENT = "onoise_r.xio.xelement.r0"


def write_raw(folder, devices, total=None, referred=None, points=1):
    """An ascii rawfile as ngspice writes the noise1 plot, each device with two parts."""
    if total is None:
        total = sum(value ** 2 for value in devices.values()) ** 0.5
    if referred is None:
        referred = total / 400.0
    variables = [("frequency", 3e6), ("inoise_spectrum", referred), ("onoise_spectrum", total)]
    for name, value in devices.items():
        separator = "." if name.startswith("onoise.") else "_"
        thermal = "id" if separator == "." else "thermal"
        variables += [(name, value), (f"{name}{separator}{thermal}", 0.8 * value),
                      (f"{name}{separator}1overf", 0.6 * value)]
    lines = ["Title: noise", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(variables)}", f"No. Points: {points}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage-density" for index, (name, _) in enumerate(variables)]
    lines.append("Values:")
    lines.append(f" 0\t{variables[0][1]:.15e}")
    lines += [f"\t{value:.15e}" for _, value in variables[1:]]
    with open(os.path.join(folder, "noise_groups.raw"), "w") as handle:
        handle.write("\n".join(lines) + "\n")


def run(folder):
    return subprocess.run([sys.executable, SCRIPT, str(folder)], capture_output=True, text=True)


def figures(text):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in text.splitlines() if " = " in line)}


def test_known_shares_and_referred_currents(tmp_path):
    # 3, 4 and 12 nV make 13 nV, so the shares are 9, 16 and 144 parts of 169
    write_raw(tmp_path, {PAIR: 3e-9, SINK: 4e-9, RF: 12e-9}, referred=65e-12)
    result = run(tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["out_total_nv"] == pytest.approx(13.0, rel=1e-4)
    assert values["share_pair_pct"] == pytest.approx(100 * 9 / 169, rel=1e-3)
    assert values["share_rx_out_control_pct"] == pytest.approx(100 * 16 / 169, rel=1e-3)
    assert values["share_Rf_pct"] == pytest.approx(100 * 144 / 169, rel=1e-3)
    assert values["in_Rf_pa"] == pytest.approx(60.0, rel=1e-3)
    assert "largest_group: Rf" in result.stdout


def test_largest_group_in_both_orders(tmp_path):
    for pair, element, largest in ((5e-9, 2e-9, "pair"), (2e-9, 5e-9, "elements")):
        write_raw(tmp_path, {PAIR: pair, ELEMENT: element})
        result = run(tmp_path)
        assert result.returncode == 0, result.stderr
        assert f"largest_group: {largest}" in result.stdout


def test_devices_that_do_not_add_up_fail(tmp_path):
    write_raw(tmp_path, {PAIR: 3e-9, SINK: 4e-9}, total=10e-9)
    assert run(tmp_path).returncode == 1


def test_device_without_a_group_fails(tmp_path):
    write_raw(tmp_path, {PAIR: 3e-9, "onoise.m.xdut.xcore.xfc.xmextra.msky130_fd_pr__nfet_01v8": 1e-9})
    result = run(tmp_path)
    assert result.returncode == 1
    assert "xmextra" in result.stderr


def test_missing_or_garbled_input_fails(tmp_path):
    assert run(tmp_path).returncode == 1
    write_raw(tmp_path, {PAIR: 3e-9, SINK: 4e-9})
    path = tmp_path / "noise_groups.raw"
    text = path.read_text()
    path.write_text(text.replace("\t4.0", "\tfour", 1) if "\t4.0" in text else text[:-40])
    assert run(tmp_path).returncode == 1
    write_raw(tmp_path, {PAIR: 3e-9}, points=2)
    assert run(tmp_path).returncode == 1
