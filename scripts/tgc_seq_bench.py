"""The sequencer's logic benches in Icarus: the self-checking bench and the reset test.

Compiles both from rtl/ into the folder, runs them, and prints failures and reset_unknown.
usage: tgc_seq_bench.py [folder]
"""

import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DESIGN = os.path.join(ROOT, "rtl", "tgc_seq.sv")
BENCHES = {
    "failures": (os.path.join(ROOT, "rtl", "tb_tgc_seq.sv"), "FAIL "),
    "reset_unknown": (os.path.join(ROOT, "rtl", "tb_tgc_seq_reset.sv"), "UNKNOWN "),
}
TOOLS = ("iverilog", "vvp")
TIMEOUT = 300


class BenchError(Exception):
    pass


def count(text, name, marker):
    """The count a bench prints as 'name = N', which must equal its lines starting with marker."""
    values = [line.partition("=")[2].strip() for line in text.splitlines()
              if line.partition("=")[0].strip() == name]
    if len(values) != 1:
        raise BenchError(f"{len(values)} lines for {name}, expected one")
    if not re.fullmatch(r"[0-9]+", values[0]):
        raise BenchError(f"{name} is not a count: {values[0]!r}")
    value = int(values[0])
    listed = sum(1 for line in text.splitlines() if line.startswith(marker))
    if listed != value:
        raise BenchError(f"{name} = {value}, but {listed} lines start with {marker.strip()}")
    return value


def run(command, log):
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=TIMEOUT)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise BenchError(f"{command[0]}: {error}") from error
    with open(log, "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0:
        tail = "\n".join((result.stdout + result.stderr).strip().splitlines()[-5:])
        raise BenchError(f"{' '.join(command)} exited with {result.returncode}\n{tail}")
    return result.stdout


def measure(folder):
    missing = [tool for tool in TOOLS if shutil.which(tool) is None]
    if missing:
        raise BenchError(f"not found: {', '.join(missing)}")
    figures = {}
    for name, (bench, marker) in BENCHES.items():
        stem = os.path.splitext(os.path.basename(bench))[0]
        binary = os.path.join(folder, stem)
        run(["iverilog", "-g2012", "-o", binary, DESIGN, bench], binary + ".compile.log")
        output = run(["vvp", "-n", binary], binary + ".log")
        figures[name] = count(output, name, marker)
    return figures


def main(argv):
    if len(argv) > 2:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    folder = argv[1] if len(argv) == 2 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("tgc_seq_bench.py: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        os.makedirs(folder, exist_ok=True)
        figures = measure(folder)
    except (BenchError, OSError) as error:
        print(f"tgc_seq_bench.py: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
