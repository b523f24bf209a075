"""Plot the pulse-echo burst of both ranges from an echo bench run folder.

usage: plot_echo.py RUN_FOLDER OUTPUT.png
"""

import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import MeasureError, read_wrdata  # noqa: E402


def main(argv):
    if len(argv) != 3:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    figure, axes = plt.subplots(2, 1, figsize=(6, 4), sharex=True, dpi=80)
    try:
        for axis, scope, ohm in zip(axes, "ab", (200, 400)):
            data = read_wrdata(os.path.join(argv[1], f"echo_{scope}.txt"), ["vod", "im"])
            time = data["time"] * 1e6
            # i(vim) flows out of the summing node, so its negative is the current into inp
            axis.plot(time, -data["im"] * ohm * 1e3, color="0.6", label=f"motional current into inp x {ohm} ohm")
            axis.plot(time, data["vod"] * 1e3, color="C0", label="v(outp, outn)")
            axis.set_ylabel("mV")
            axis.set_title(f"range {scope.upper()} ({ohm} ohm), rx_fc and rx_out extracted, tt", fontsize=9)
            axis.legend(fontsize=7, loc="upper right")
    except MeasureError as error:
        print(f"plot_echo.py: {error}", file=sys.stderr)
        return 1
    axes[-1].set_xlabel("time (us)")
    figure.tight_layout()
    figure.savefig(argv[2])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
