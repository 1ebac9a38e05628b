# ----------------------------------------------------------------------------
# plot_timing.py
# Frame timing diagram from a run of the sequencer
# ----------------------------------------------------------------------------

import subprocess
import sys
import tempfile
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

SOURCES = ("rtl/rssi_sequencer.sv", "scripts/timing_dump.sv")
HALF_US = 0.125
HALVES = 32


def run_dump():
    """Levels of every phase in each half cycle of one frame, from Icarus."""
    with tempfile.TemporaryDirectory() as folder:
        image = Path(folder) / "timing_dump.vvp"
        subprocess.run(["iverilog", "-g2012", "-o", str(image), *SOURCES], check=True)
        result = subprocess.run(["vvp", "-n", str(image)], check=True,
                                capture_output=True, text=True)
    return parse_dump(result.stdout)


def parse_dump(text):
    lines = [line.split() for line in text.splitlines() if line and not line.startswith(("$", "VCD"))]
    lines = [fields for fields in lines if fields[0] == "half" or fields[0].isdigit()]
    if not lines or lines[0][0] != "half":
        raise ValueError("the dump has no header line")
    names = lines[0][1:]
    rows = lines[1:]
    if [int(fields[0]) for fields in rows] != list(range(HALVES)):
        raise ValueError(f"the dump does not hold half cycles 0 to {HALVES - 1} in order")
    levels = {name: [] for name in names}
    for fields in rows:
        if len(fields) != len(names) + 1 or set(fields[1:]) - {"0", "1"}:
            raise ValueError(f"unreadable dump line: {' '.join(fields)}")
        for name, level in zip(names, fields[1:]):
            levels[name].append(int(level))
    return levels


def main(target):
    levels = run_dump()
    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    edges = [HALF_US * half for half in range(HALVES + 1)]
    for row, (name, trace) in enumerate(reversed(list(levels.items()))):
        axes.stairs([row + 0.7 * level for level in trace], edges, baseline=None, linewidth=1.2)
        axes.text(-0.08, row + 0.3, name, ha="right", va="center", fontsize="small")
    axes.set_xlim(0, HALVES * HALF_US)
    axes.set_ylim(-0.3, len(levels))
    axes.set_yticks([])
    axes.set_xticks([0.5 * step for step in range(9)])
    axes.set_xlabel("time from the start of the frame (us), test frame")
    axes.grid(axis="x", alpha=0.3)
    axes.set_title("sequencer phases, rtl/rssi_sequencer.sv in Icarus")
    figure.tight_layout()
    figure.savefig(target)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: plot_timing.py PNG")
    try:
        main(Path(sys.argv[1]))
    except (ValueError, subprocess.CalledProcessError) as error:
        sys.exit(f"Error: {error}")
