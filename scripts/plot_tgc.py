"""Plot the time-gain chain's gain at every code and the sequencer-driven ramp from two bench run folders.

usage: plot_tgc.py TGC_GAIN_RUN TGC_RAMP_RUN OUTPUT.png
"""

import math
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import MeasureError, read_wrdata  # noqa: E402
from tgc_post import CODES, design_gain_db  # noqa: E402


def main(argv):
    if len(argv) != 4:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    figure, (gain_axis, ramp_axis) = plt.subplots(2, 1, figsize=(6, 5), dpi=80)
    try:
        for scope, marker in (("a", "o"), ("b", "x")):
            gains = []
            for code in CODES:
                data = read_wrdata(os.path.join(argv[1], f"tgc_gain_{scope}_{code}.txt"), ["chain", "stage"])
                gains.append(20 * math.log10(abs(data["chain"][0] / data["stage"][0])))
            gain_axis.plot(list(CODES), gains, marker, markersize=4, fillstyle="none", label=f"range {scope.upper()}")
        gain_axis.plot(list(CODES), [design_gain_db(code) for code in CODES], color="0.6", label="code map")
        gain_axis.set_xlabel("code")
        gain_axis.set_ylabel("dB after the stage")
        gain_axis.set_title("gain at 3 MHz, enables held (tgc_gain), tt", fontsize=9)
        gain_axis.legend(fontsize=7)

        data = read_wrdata(os.path.join(argv[2], "tgc_ramp.txt"), ["vod"])
        ramp_axis.plot(data["time"] * 1e6, data["vod"], linewidth=0.5)
        ramp_axis.set_xlabel("time (us)")
        ramp_axis.set_ylabel("v(tgc_outp, tgc_outn) (V)")
        ramp_axis.set_title("jump from code 35 to 0, ramp 26 to 35 with a 3 MHz tone, then silent (tgc_ramp), tt",
                            fontsize=9)
    except MeasureError as error:
        print(f"plot_tgc.py: {error}", file=sys.stderr)
        return 1
    figure.tight_layout()
    figure.savefig(argv[3])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
