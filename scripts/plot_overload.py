# ----------------------------------------------------------------------------
# plot_overload.py
# Overload transfer plot from the overload bench
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from rssi.overload import read_run, transfer
from rssi.spicedata import BenchDataError


def main(runs, corner, target):
    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.4), dpi=100)
    for range_index in (0, 3):
        # signoff sim names the folder after the value as it was given
        # (range_index_0.0), signoff run after the row's value (range_index_0)
        folders = [Path(runs) / f"{corner}_range_index_{range_index}{suffix}"
                   for suffix in (".0", "")]
        log = next((folder / "run.log" for folder in folders if folder.is_dir()),
                   folders[0] / "run.log")
        points = transfer(read_run(log))
        multiples = [multiple for multiple, _, _ in points]
        upper.plot(multiples, [held for _, held, _ in points], marker="o",
                   label=f"range {range_index}")
        lower.plot(multiples, [det for _, _, det in points], marker="o",
                   label=f"range {range_index}")
    upper.axhline(1.0, color="grey", linewidth=0.8)
    upper.set_ylabel("held change (full scales)")
    upper.legend(loc="lower right", fontsize="small")
    upper.grid(alpha=0.3)
    lower.set_xscale("log")
    lower.set_xticks([0.5, 1, 2, 4, 10], ["0.5", "1", "2", "4", "10"])
    lower.set_xlabel("photocurrent (full scales)")
    lower.set_ylabel("lowest det (V)")
    lower.grid(alpha=0.3)
    upper.set_title(f"overload bench, {corner} corner, core extracted")
    figure.tight_layout()
    figure.savefig(target)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: plot_overload.py RUNS CORNER PNG")
    try:
        main(sys.argv[1], sys.argv[2], Path(sys.argv[3]))
    except BenchDataError as error:
        sys.exit(f"Error: {error}")
