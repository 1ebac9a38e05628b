# ----------------------------------------------------------------------------
# plot_frame.py
# Frame plot of o, det, out and valid
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from rssi.spicedata import BenchDataError, read_table


def main(source, target):
    names, data = read_table(source)
    columns = {name: data[:, index] for index, name in enumerate(names)}
    if not {"v(xdut.o)", "v(det)", "v(out)", "v(valid)"} <= columns.keys():
        raise BenchDataError(f"{source} lacks one of o, det, out and valid")
    time = data[:, 0] * 1e6
    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.2), dpi=100,
                                          gridspec_kw={"height_ratios": [3, 1]})
    upper.plot(time, columns["v(xdut.o)"], label="o")
    upper.plot(time, columns["v(out)"], label="out")
    upper.plot(time, columns["v(det)"], label="det")
    upper.plot(time, columns["v(valid)"], label="valid", linewidth=0.8)
    upper.set_ylabel("V")
    upper.legend(loc="upper left", ncol=4, fontsize="small")
    upper.grid(alpha=0.3)
    lower.plot(time, 1e3 * (columns["v(det)"] - 1.0), color="tab:green")
    lower.set_ylabel("det - 1 V (mV)")
    lower.set_ylim(-5, 5)
    lower.set_xlabel("time (us)")
    lower.grid(alpha=0.3)
    upper.set_title("channel bench, typical corner, core extracted")
    figure.tight_layout()
    figure.savefig(target)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_frame.py FRAME_TXT PNG")
    try:
        main(Path(sys.argv[1]), Path(sys.argv[2]))
    except BenchDataError as error:
        sys.exit(f"Error: {error}")
