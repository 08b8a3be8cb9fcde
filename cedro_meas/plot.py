"""Waveform plot of an osc run: python3 -m cedro_meas.plot RUN/osc.data OUT.png"""

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from cedro_meas.waveform import MeasurementError, read_wrdata

TRACES = [
    ("v(x1.xcore.capa)", "capa"),
    ("v(x1.xcore.capb)", "capb"),
    ("v(x1.vth)", "vth"),
    ("v(x1.vint)", "vint"),
    ("v(clk)", "clk"),
]


def main(argv):
    if len(argv) != 3:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        data = read_wrdata(argv[1], [name for name, _ in TRACES])
    except MeasurementError as error:
        print(error, file=sys.stderr)
        return 1

    time = 1e6 * data["time"]
    figure, (whole, detail) = plt.subplots(2, 1, figsize=(7, 5), dpi=90)
    for axis in (whole, detail):
        for name, label in TRACES:
            axis.plot(time, data[name], linewidth=0.8, label=label)
        axis.set_ylabel("V")
        axis.grid(alpha=0.3)
    whole.set_title("CEDRO at tt, extracted timing core, other blocks schematic:\n"
                    "start-up, running, then held from 5.2 us", fontsize=10)
    whole.legend(loc="upper right", ncol=5, fontsize=8)
    detail.set_xlim(4.4, 4.8)
    detail.set_xlabel("time (us)")
    figure.tight_layout()
    figure.savefig(argv[2])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
