import os
import subprocess
import sys

import pytest

import tgc_seq_bench
from tgc_seq_bench import BenchError, count

HERE = os.path.dirname(os.path.abspath(__file__))
CASES = os.path.join(HERE, "cases")
SCRIPT = os.path.join(HERE, "..", "scripts", "tgc_seq_bench.py")


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def test_counts_known_answer():
    assert count(case("tgc_seq_bench.log"), "failures", "FAIL ") == 3
    assert count(case("tgc_seq_reset.log"), "reset_unknown", "UNKNOWN ") == 2


def test_each_count_from_its_own_bench():
    with pytest.raises(BenchError):
        count(case("tgc_seq_bench.log"), "reset_unknown", "UNKNOWN ")
    with pytest.raises(BenchError):
        count(case("tgc_seq_reset.log"), "failures", "FAIL ")


@pytest.mark.parametrize("printed", ["2", "4"])
def test_count_must_match_the_listed_failures(printed):
    text = case("tgc_seq_bench.log").replace("failures = 3", f"failures = {printed}")
    with pytest.raises(BenchError):
        count(text, "failures", "FAIL ")


def test_garbled_count_fails():
    with pytest.raises(BenchError):
        count(case("tgc_seq_garbled.log"), "failures", "FAIL ")


@pytest.mark.parametrize("edit", ["missing", "twice", "negative", "empty"])
def test_missing_or_repeated_count_fails(edit):
    text = case("tgc_seq_reset.log")
    line = "reset_unknown = 2\n"
    text = {
        "missing": text.replace(line, ""),
        "twice": text.replace(line, line + line),
        "negative": text.replace(line, "reset_unknown = -2\n"),
        "empty": "",
    }[edit]
    with pytest.raises(BenchError):
        count(text, "reset_unknown", "UNKNOWN ")


def test_missing_tools_fail(tmp_path):
    # a PATH without Icarus: the bench must fail and print no figure
    env = dict(os.environ, PATH=str(tmp_path))
    result = subprocess.run([sys.executable, SCRIPT, str(tmp_path / "run")], capture_output=True,
                            text=True, env=env)
    assert result.returncode != 0
    assert "failures" not in result.stdout
    assert "reset_unknown" not in result.stdout


def test_no_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert tgc_seq_bench.main(["tgc_seq_bench.py"]) != 0


def test_compile_error_fails(tmp_path, monkeypatch):
    design = tmp_path / "tgc_seq.sv"
    design.write_text("module tgc_seq (input logic clk;\nendmodule\n")
    monkeypatch.setattr(tgc_seq_bench, "DESIGN", str(design))
    with pytest.raises(BenchError):
        tgc_seq_bench.measure(str(tmp_path))
