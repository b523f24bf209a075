"""Plot the datasheet's transimpedance and noise curves from the runs at tt.

usage: plot_datasheet.py AC_RUN NOISE_RUN MODEL_RUN MODEL_NOISE_CSV OUTPUT_FOLDER

The three runs are the tt folders of the ac, noise and model benches of signoff/sahel_echo.toml;
MODEL_NOISE_CSV is the record of `make model-noise`.
"""

import csv
import os
import sys

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import model  # noqa: E402
from measure import MeasureError, read_wrdata  # noqa: E402

SOURCE = "rx_fc and rx_out extracted, tt"


def read_csv_columns(path, columns):
    try:
        with open(path, newline="") as handle:
            rows = list(csv.DictReader(handle))
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if not rows or any(name not in rows[0] for name in columns):
        raise MeasureError(f"{path}: needs the columns {', '.join(columns)}")
    try:
        return {name: np.array([float(row[name]) for row in rows]) for name in columns}
    except ValueError as error:
        raise MeasureError(f"{path}: {error}") from error


def transimpedance(run, params, path):
    figure, axis = plt.subplots(figsize=(6, 3.4), dpi=80)
    for scope, color in (("a", "C0"), ("b", "C1")):
        data = read_wrdata(os.path.join(run, f"ac_{scope}.txt"), ["zt"])
        frequency = data["frequency"]
        shown = frequency <= 50e6
        axis.semilogx(frequency[shown], 20 * np.log10(np.abs(data["zt"][shown])), color=color,
                      label=f"range {scope.upper()}, transistors")
        axis.semilogx(frequency[shown], 20 * np.log10(np.abs(model.zt_analytic(params, scope, frequency[shown]))),
                      color=color, linestyle="--", label=f"range {scope.upper()}, model")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("|Zt| (dB ohm)")
    axis.set_title(f"Transimpedance, element on inp ({SOURCE})", fontsize=9)
    axis.grid(True, which="both", color="0.9")
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path)


def noise(run, params, record, path):
    data = read_wrdata(os.path.join(run, "noise_b.txt"), ["inoise_spectrum"])
    points = read_csv_columns(record, ["frequency_hz", "model_pa_rthz"])
    figure, axis = plt.subplots(figsize=(6, 3.4), dpi=80)
    axis.loglog(data["frequency"], np.abs(data["inoise_spectrum"]) * 1e12, color="C0", label=".noise, transistors")
    axis.loglog(data["frequency"], model.noise_formula(params, "b", data["frequency"]) * 1e12, color="C1",
                linestyle="--", label="model, fitted density")
    axis.loglog(points["frequency_hz"], points["model_pa_rthz"], "o", color="C1", markersize=3,
                label="model, time-domain record")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("input noise (pA/rtHz)")
    axis.set_title(f"Range B input-referred current noise ({SOURCE})", fontsize=9)
    axis.grid(True, which="both", color="0.9")
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path)


def main(argv):
    if len(argv) != 6:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    ac_run, noise_run, model_run, record, out = argv[1:]
    try:
        params = model.load_parameters(os.path.join(model_run, "model_params.json"))
        transimpedance(ac_run, params, os.path.join(out, "zt_frequency.png"))
        noise(noise_run, params, record, os.path.join(out, "noise_spectrum.png"))
    except (MeasureError, model.ModelError) as error:
        print(f"plot_datasheet.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
