import os
import re
import shutil
import statistics
import subprocess

import pytest

import merged_extraction as merged

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")
MERGED = os.path.join(CASES, "merged_magic.spice")
UNMERGED = os.path.join(CASES, "merged_magic_unmerged.spice")
SCHEMATIC = os.path.join(CASES, "merged_schematic.spice")

# sigma/mean of the merged form may stray this far from the nf form's over 60 samples
SPREAD_TOLERANCE = 0.25
SAMPLES = 60


def build(tmp_path):
    out, fingers = tmp_path / "sink.spice", tmp_path / "sink.unmerged.spice"
    merged.build("sink", SCHEMATIC, MERGED, UNMERGED, str(out), str(fingers))
    return merged.read(str(out)), out, fingers


def sizes(device):
    return {key: merged.number(value) for key, value in device.values.items()}


def test_known_answer(tmp_path):
    netlist, _, _ = build(tmp_path)
    assert netlist.name == "sink"
    assert netlist.ports == ["vdd", "vss", "inp", "out", "bias"]
    pair, cascode, dummy, load, cap = netlist.devices

    # the pair's fingers lie both ways round, so vss holds 2 + 3 and mid 1 + 1
    assert pair.nodes == ["mid", "inp", "vss", "vss"]
    assert sizes(pair) == pytest.approx({"ad": 1, "pd": 6, "as": 2.5, "ps": 12, "w": 4, "l": 0.15, "m": 2, "mult": 2})
    assert cascode.nodes == ["out", "bias", "mid", "vss"]
    assert "m" not in cascode.values and "mult" not in cascode.values
    assert sizes(dummy) == pytest.approx({"ad": 2, "pd": 4, "as": 2, "ps": 4, "w": 4, "l": 0.15})

    assert load.model == "sky130_fd_pr__res_high_po_5p73"
    assert sizes(load) == pytest.approx({"l": 10, "m": 2, "mult": 2})
    assert cap.nodes == ["out", "vss"] and "mult" not in cap.values

    # self-capacitance dropped, coupling kept
    assert [(a, b) for _, a, b, _ in netlist.capacitors] == [("out", "vss"), ("mid", "inp")]
    assert [farads for *_, farads in netlist.capacitors] == pytest.approx([1.5e-15, 0.25e-15])


def test_junctions_agree_with_the_fingers(tmp_path):
    _, out, fingers = build(tmp_path)
    assert merged.check(str(out), str(fingers)) == []
    sums = merged.junction_sums(merged.read(str(out)))
    assert sums["vss", "area"] == pytest.approx(2 + 3 + 4)
    assert sums["mid", "perimeter"] == pytest.approx(6 + 6 + 3)


def test_magic_merge_alone_fails_the_check():
    lines = merged.check(MERGED, UNMERGED)
    assert any(line.startswith("vss: junction area 8 ") for line in lines)


def test_check_fails_in_both_orders(tmp_path):
    _, out, fingers = build(tmp_path)
    doubled = tmp_path / "doubled.spice"
    doubled.write_text(out.read_text().replace("ad=1 ", "ad=2 ", 1))
    assert merged.check(str(doubled), str(fingers))
    assert merged.check(str(fingers), str(doubled))


def test_garbled_and_missing_inputs_fail(tmp_path):
    with pytest.raises(merged.ExtractionError, match="cannot read 'R0"):
        merged.read(os.path.join(CASES, "merged_garbled.spice"))
    with pytest.raises(merged.ExtractionError, match="cannot read"):
        merged.read(str(tmp_path / "none.spice"))
    bad = tmp_path / "bad.spice"
    bad.write_text(open(MERGED).read().replace("w=4 l=0.5", "w=4O l=0.5"))
    with pytest.raises(merged.ExtractionError, match="not a number"):
        merged.read(str(bad))
    bad.write_text(open(MERGED).read().replace(".ends\n", ""))
    with pytest.raises(merged.ExtractionError, match="no complete"):
        merged.read(str(bad))
    bad.write_text(open(MERGED).read().replace("ad=0.5 ", ""))
    with pytest.raises(merged.ExtractionError, match="no ad"):
        merged.junction_sums(merged.read(str(bad)))
    assert merged.main(["check", str(bad), UNMERGED]) == 1


def test_fractional_or_missing_fingers_fail(tmp_path):
    bad = tmp_path / "bad.spice"
    bad.write_text(open(MERGED).read().replace("M=2", "M=1.5", 1))
    with pytest.raises(merged.ExtractionError, match="merged fingers"):
        merged.build("sink", SCHEMATIC, str(bad), UNMERGED, str(tmp_path / "out.spice"))
    with pytest.raises(merged.ExtractionError, match="no whole number"):
        merged.with_multiplier(merged.Device("X0", ["d", "g", "s", "b"], "sky130_fd_pr__nfet_01v8", {"w": "4", "m": "1.5"}))


def test_port_without_a_net_fails(tmp_path):
    schematic = tmp_path / "schematic.spice"
    schematic.write_text(open(SCHEMATIC).read().replace("inp out bias", "inp out bias spare"))
    with pytest.raises(merged.ExtractionError, match="spare"):
        merged.build("sink", str(schematic), MERGED, UNMERGED, str(tmp_path / "out.spice"))


def spread(currents):
    return statistics.stdev(currents) / statistics.mean(currents)


def test_merged_mismatch_matches_fingers(tmp_path):
    """One nfet as w=16 nf=4, as w=4 M=4 and as the merged netlist writes it, 60 seeded samples at tt."""
    combined = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "combined")
    assert shutil.which("ngspice"), "ngspice is not installed"
    written = merged.with_multiplier(merged.Device("X0", ["d", "g", "s", "b"], "sky130_fd_pr__nfet_01v8",
                                                   {"w": "4", "l": "0.15", "m": "4"}))
    forms = {"fingers": "w=16 l=0.15 nf=4", "plain": "w=4 l=0.15 m=4",
             "merged": " ".join(f"{key}={value}" for key, value in written.values.items())}
    assert "mult=4" in forms["merged"]

    # the kit's mismatch switch and seed as the sign-off's mismatch bench sets them
    lines = ["* merged fingers against nf", ".param MC_MM_SWITCH=1", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    lines += [f".include {combined}/continuous/{name}.spice" for name in
              ("parameters_fet_tt", "parameters_res_nom", "parameters_cap_nom", "models_global", "models_fet")]
    lines += [f".include {combined}/corners/tt.spice", f".include {combined}/corners/tt/specialized_cells.spice"]
    lines += [".option seed=1", ".temp 27", "vgate gate 0 0.55", "vdrain drain 0 0.9"]
    probes = []
    for form, values in forms.items():
        for sample in range(SAMPLES):
            lines += [f"v{form}{sample} drain d{form}{sample} 0",
                      f"x{form}{sample} d{form}{sample} gate 0 0 sky130_fd_pr__nfet_01v8 {values}"]
            probes.append(f"i(v{form}{sample})")
    lines += [".control", "op", *(f"print {' '.join(probes[n:n + 20])}" for n in range(0, len(probes), 20)), ".endc", ".end"]
    (tmp_path / "mc.sp").write_text("\n".join(lines) + "\n")
    # ngspice bins a finger on w/nf only with the sign-off's start-up behaviour
    (tmp_path / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
    run = subprocess.run(["ngspice", "-b", "mc.sp"], cwd=tmp_path, capture_output=True, text=True,
                         env=os.environ | {"SPICE_USERINIT_DIR": str(tmp_path)}, timeout=300)
    found = {name: float(value) for name, value in re.findall(r"^i\((v\w+)\)\s*=\s*(\S+)", run.stdout, re.M)}
    currents = {form: [found.get(f"v{form}{sample}", float("nan")) for sample in range(SAMPLES)] for form in forms}
    assert run.returncode == 0 and len(found) == len(probes), run.stdout[-2000:] + run.stderr[-2000:]

    fingers, plain, merged_form = (spread(currents[form]) for form in forms)
    print(f"sigma/mean over {SAMPLES} samples: nf {fingers:.2%}, M {plain:.2%}, M with mult {merged_form:.2%}")
    assert 0.02 < fingers < 0.2
    assert abs(merged_form / fingers - 1) < SPREAD_TOLERANCE
    # without mult the four fingers share one draw, about twice the spread
    assert plain / fingers > 1 + 2 * SPREAD_TOLERANCE
