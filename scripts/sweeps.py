# ----------------------------------------------------------------------------
# sweeps.py
# Linearity and dynamic-range sweeps of the channel model
# ----------------------------------------------------------------------------

# Usage: sweeps.py RUNS OUT_FOLDER INL_PNG TRANSFER_PNG
# RUNS is the model bench's folder, with one folder a corner, each holding
# the model_parameters.txt that the bench fitted at that corner.

import subprocess
import sys
from pathlib import Path

import numpy as np

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from rssi.linearity import inl_pct  # noqa: E402
from rssi.model_bench import ROOT, read_figures  # noqa: E402
from rssi.spicedata import BenchDataError, report  # noqa: E402

CORNERS     = ("typical", "slow", "fast")
RANGES      = (0, 1, 2, 3)
LEVELS      = 64
LOWEST      = 20e-9
OVERRANGE   = 2.0          # the dynamic-range sweep ends at twice full scale
DR_POINTS   = 41
SWEEP_FILES = [ROOT / "rtl" / "rssi_sequencer.sv",
               ROOT / "model" / "rssi_channel_model.sv",
               ROOT / "model" / "rssi_model_sweep.sv"]
GENERATOR   = {"Software": "scripts/sweeps.py, make sweeps"}
PARAMETERS  = ["amp_gain", "units_a", "units_b", "units_c", "units_d", "units_test", "unit_cap",
               "input_cap", "vref", "dark_level", "path_gain", "out_low", "out_high",
               "noise_electrons"]


def full_scale(range_index):
    return 0.75e-6 * 2 ** range_index


def linearity_currents(range_index):
    """A dark frame, then 64 levels up to full scale."""
    return full_scale(range_index) * np.arange(LEVELS + 1) / LEVELS


def transfer_currents(range_index):
    """A dark frame, then 20 nA to beyond full scale in equal ratios."""
    return np.concatenate(([0.0], np.geomspace(LOWEST, OVERRANGE * full_scale(range_index), DR_POINTS)))


def parse_held(text, count):
    readings = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) == 4 and words[0] == "held":
            try:
                readings[int(words[1])] = float(words[3])
            except ValueError:
                raise BenchDataError(f"garbled reading: {line}") from None
    if sorted(readings) != list(range(count)):
        raise BenchDataError(f"the sweep read {len(readings)} of {count} frames")
    return np.array([readings[index] for index in range(count)])


def run_sweep(parameters, range_index, currents, folder):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "currents.txt").write_text("".join(f"{current:.9e}\n" for current in currents))
    program = folder / "sweep.vvp"
    overrides = [f"-Prssi_model_sweep.{name}={value!r}" for name, value in parameters.items()]
    overrides.append(f"-Prssi_model_sweep.range_index={range_index}")
    subprocess.run(["iverilog", "-g2012", "-Wall", "-s", "rssi_model_sweep", "-o", str(program)]
                   + overrides + [str(path) for path in SWEEP_FILES], check=True)
    result = subprocess.run(["vvp", "-n", str(program), f"+currents={folder / 'currents.txt'}"],
                            check=True, capture_output=True, text=True)
    (folder / "sweep.log").write_text(result.stdout)
    return parse_held(result.stdout, len(currents))


def main():
    runs, out_folder, inl_png, transfer_png = (Path(argument) for argument in sys.argv[1:5])
    fitted = {corner: read_figures(runs / corner / "model_parameters.txt", PARAMETERS)
              for corner in CORNERS}

    inl_figure, inl_axes = plt.subplots(figsize=(6.0, 3.6), dpi=80)
    transfer_figure, transfer_axes = plt.subplots(figsize=(6.0, 3.6), dpi=80)
    styles = {"typical": "-", "slow": "--", "fast": ":"}
    rows = ["corner,range,inl_pct,full_scale_change_v"]

    for corner in CORNERS:
        for range_index in RANGES:
            color = f"C{range_index}"
            label = f"range {range_index}" if corner == "typical" else None

            # 64-level linearity
            # The model is linear below its clip, so what remains is its
            # seeded noise.
            currents = linearity_currents(range_index)
            held = run_sweep(fitted[corner], range_index, currents,
                             out_folder / corner / f"linearity_{range_index}")
            change = held[1:] - held[0]
            inl = inl_pct(currents[1:], change)
            slope, offset = np.polyfit(currents, held - held[0], 1)
            residual = 100 * (held - held[0] - slope * currents - offset) / (slope * currents[-1])
            inl_axes.plot(np.arange(LEVELS + 1), residual, styles[corner], color=color, label=label)
            rows.append(f"{corner},{range_index},{inl:.5f},{change[-1]:.5f}")

            # dynamic range
            currents = transfer_currents(range_index)
            held = run_sweep(fitted[corner], range_index, currents,
                             out_folder / corner / f"transfer_{range_index}")
            transfer_axes.loglog(currents[1:], np.clip(held[1:] - held[0], 1e-5, None),
                                 styles[corner], color=color, label=label)

    inl_axes.set_xlabel("level (of 64)")
    inl_axes.set_ylabel("INL (% of full scale)")
    inl_axes.set_title("Model INL, 64 levels (solid typical, dashed slow, dotted fast)", fontsize=9)
    inl_axes.legend(fontsize=7)
    inl_axes.grid(alpha=0.3)
    inl_figure.tight_layout()
    inl_figure.savefig(inl_png, metadata=GENERATOR)

    transfer_axes.set_xlabel("photocurrent (A)")
    transfer_axes.set_ylabel("out less dark (V)")
    transfer_axes.set_title("Model transfer, 20 nA to twice full scale", fontsize=9)
    transfer_axes.legend(fontsize=7)
    transfer_axes.grid(alpha=0.3, which="both")
    transfer_figure.tight_layout()
    transfer_figure.savefig(transfer_png, metadata=GENERATOR)

    (out_folder / "sweeps.csv").write_text("\n".join(rows) + "\n")
    print("\n".join(rows))
    print(f"wrote {inl_png} and {transfer_png}")


if __name__ == "__main__":
    report(main)
