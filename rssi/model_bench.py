# ----------------------------------------------------------------------------
# model_bench.py
# Fit of the channel model and its agreement
# ----------------------------------------------------------------------------

import math
import os
import re
import subprocess
from pathlib import Path

from .spicedata import BenchDataError, logged_values, report, run_folder

ROOT = Path(__file__).resolve().parent.parent

GAIN_DECK    = ROOT / "benches" / "amp_gain.sp"
CAPS_DECK    = ROOT / "benches" / "model_caps.sp"
CHANNEL_DECK = ROOT / "benches" / "model_channel.sp"
MODEL_FILES  = [ROOT / "rtl" / "rssi_sequencer.sv",
                ROOT / "model" / "rssi_channel_model.sv",
                ROOT / "model" / "rssi_model_top.sv"]

# ----------------------------------------------------------------------------
# Fixed parameters
# ----------------------------------------------------------------------------

# the frame's window, from the x clamp release to the end of the sample phase
WINDOW      = 2.0e-6
FULL_SCALE  = 0.75e-6
VREF        = 1.0
INPUT_CAP   = 1.5e-12      # photodiode and test unit on det
OUT_LOW     = 0.58
OUT_HIGH    = 2.48

# Fixed from the noise bench's estimates at each corner rather than run
# here, because .noise and its three transients take longer than the rest.
NOISE_ELECTRONS = {"typical": 723.0, "slow": 661.0, "fast": 772.0}

# windows that differ from 2 us by more than this are a misread edge
WINDOW_TOLERANCE = 20e-9

# ngspice start-up file of every run, one thread
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
osdi {osdi}/mosvar.osdi
osdi {osdi}/psp103.osdi
osdi {osdi}/psp103_nqs.osdi
osdi {osdi}/r3_cmc.osdi
"""

# ----------------------------------------------------------------------------
# Transfer, as the model computes it
# ----------------------------------------------------------------------------


def change_at_o(charge, feedback_cap, amp_gain, input_cap=INPUT_CAP):
    """Change of o for a window's charge, with the finite-gain error."""
    if feedback_cap <= 0 or amp_gain <= 0:
        raise BenchDataError("the feedback capacitance and the gain must be positive")
    return charge / feedback_cap / (1.0 + (1.0 + input_cap / feedback_cap) / amp_gain)


# ----------------------------------------------------------------------------
# Fit
# ----------------------------------------------------------------------------


def fit_parameters(gain_db, caps, channel, noise_electrons):
    """Model parameters from the amplifier's gain, the small-signal
    capacitances and the dark and half-scale readings of range 0."""
    unit = caps["unit_cap_f"]
    ranges = [caps[f"cap_range{index}_f"] for index in range(4)]
    test = caps["vref_tp_held_f"] - caps["vref_tp_floating_f"]
    if unit <= 0:
        raise BenchDataError("the MIM unit is not positive")
    groups = [ranges[0]] + [high - low for low, high in zip(ranges, ranges[1:])]
    if any(group <= 0 for group in groups) or test <= 0:
        raise BenchDataError(f"a feedback group or the test unit is not positive: {groups + [test]}")

    for frame in ("dark", "full"):
        window = channel[f"window_{frame}_ns"] * 1e-9
        if abs(window - WINDOW) > WINDOW_TOLERANCE:
            raise BenchDataError(f"the {frame} frame's window is {window * 1e9:.1f} ns, not 2 us")

    amp_gain = 10 ** (gain_db / 20)
    half_change = change_at_o(FULL_SCALE / 2 * WINDOW, ranges[0], amp_gain)
    path_gain = (channel["out_half"] - channel["out_dark"]) / half_change
    if not 0.5 < path_gain < 1.5:
        raise BenchDataError(f"the output-path gain {path_gain:.4f} is not near 1")

    return {
        "amp_gain":        amp_gain,
        "units_a":         groups[0] / unit,
        "units_b":         groups[1] / unit,
        "units_c":         groups[2] / unit,
        "units_d":         groups[3] / unit,
        "units_test":      test / unit,
        "unit_cap":        unit,
        "input_cap":       INPUT_CAP,
        "vref":            VREF,
        "dark_level":      channel["out_dark"],
        "path_gain":       path_gain,
        "out_low":         OUT_LOW,
        "out_high":        OUT_HIGH,
        "noise_electrons": noise_electrons,
    }


def error_mv(model_out, transistor_out):
    """Distance of the model's held output from the transistors', in mV."""
    if not (math.isfinite(model_out) and math.isfinite(transistor_out)):
        raise BenchDataError("a held output is not a number")
    return 1000 * abs(model_out - transistor_out)


# ----------------------------------------------------------------------------
# Logs
# ----------------------------------------------------------------------------


def read_figures(path, names):
    """The named figures of a log; a missing one, a failed measure or an
    ngspice error fails."""
    path = Path(path)
    if not path.is_file():
        raise BenchDataError(f"{path} is missing")
    text = path.read_text(errors="replace")
    for line in text.splitlines():
        lowered = line.lower()
        if "failed" in lowered or lowered.startswith("error") or "timestep too small" in lowered:
            raise BenchDataError(f"{path.name}: {line.strip()}")
    found = logged_values(path, "|".join(re.escape(name) for name in names))
    if missing := [name for name in names if name not in found]:
        raise BenchDataError(f"{path.name} has no {', '.join(missing)}")
    if bad := [name for name in names if not math.isfinite(found[name])]:
        raise BenchDataError(f"{path.name}: {', '.join(bad)} is not a number")
    return {name: found[name] for name in names}


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------


def compose_deck(deck, header, netlist):
    """The deck with the corner's header and netlist, its own includes made
    absolute, and the corner's parameters stated again after the deck's own."""
    deck = Path(deck)
    lines = deck.read_text().splitlines()
    header_params = [line for line in Path(header).read_text().splitlines()
                     if line.lower().startswith(".param")]
    body = []
    for line in lines[1:]:
        match = re.match(r"\s*\.include\s+(\S+)", line, re.IGNORECASE)
        if match and not os.path.isabs(match[1]):
            line = f".include {(deck.parent / match[1]).resolve()}"
        body.append(line)
    control = next((index for index, line in enumerate(body)
                    if line.strip().lower() == ".control"), len(body))
    return "\n".join([lines[0], f".include {header}", f".include {netlist}"]
                     + body[:control] + header_params + body[control:]) + "\n"


def launch(command, folder, output):
    try:
        return subprocess.run(command, cwd=folder, stdout=output, stderr=subprocess.STDOUT)
    except OSError as error:
        raise BenchDataError(f"{command[0]} can't be run: {error}") from None


def run_spice(name, deck, folder):
    header, netlist = (os.environ.get(key, "") for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"))
    if not (header and Path(header).is_file() and netlist and Path(netlist).is_file()):
        raise BenchDataError("SIGNOFF_HEADER or SIGNOFF_NETLIST is not a file")
    path = folder / f"{name}.sp"
    path.write_text(compose_deck(deck, header, netlist))
    log = folder / f"{name}.log"
    with open(log, "w") as output:
        result = launch(["ngspice", "-b", path.name], folder, output)
    if result.returncode != 0:
        raise BenchDataError(f"ngspice stopped on {name} with {result.returncode}, see {log}")
    return log


def run_model(parameters, seed, folder):
    overrides = [f"-Prssi_model_top.{name}={value!r}" for name, value in parameters.items()]
    overrides.append(f"-Prssi_model_top.seed={seed}")
    program = folder / "model.vvp"
    log = folder / "model.log"
    with open(log, "w") as output:
        for command in (["iverilog", "-g2012", "-Wall", "-s", "rssi_model_top", "-o", str(program)]
                        + overrides + [str(path) for path in MODEL_FILES],
                        ["vvp", "-n", str(program)]):
            result = launch(command, folder, output)
            if result.returncode != 0:
                raise BenchDataError(f"{command[0]} stopped with {result.returncode}, see {log}")
    figures = read_figures(log, ["window_ns", "out_full"])
    if abs(figures["window_ns"] * 1e-9 - WINDOW) > 1e-12:
        raise BenchDataError(f"the model's window is {figures['window_ns']} ns")
    return figures["out_full"]


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------


def main():
    folder = run_folder()
    corner = os.environ.get("SIGNOFF_CORNER", "")
    if corner not in NOISE_ELECTRONS:
        raise BenchDataError(f"no noise estimate for corner '{corner}'")
    seed = int(os.environ.get("SIGNOFF_SEED") or 1)
    osdi = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    (folder / ".spiceinit").write_text(SPICEINIT.format(osdi=osdi))

    # block runs
    gain = read_figures(run_spice("model_gain", GAIN_DECK, folder), ["gain_db"])
    caps = read_figures(run_spice("model_caps", CAPS_DECK, folder),
                        ["unit_cap_f", "cap_range0_f", "cap_range1_f", "cap_range2_f",
                         "cap_range3_f", "vref_tp_held_f", "vref_tp_floating_f"])
    channel = read_figures(run_spice("model_channel", CHANNEL_DECK, folder),
                           ["window_dark_ns", "window_full_ns", "out_dark", "out_half", "out_full"])

    # fit
    parameters = fit_parameters(gain["gain_db"], caps, channel, NOISE_ELECTRONS[corner])
    lines = [f"{name} = {value:.6g}" for name, value in parameters.items()]
    (folder / "model_parameters.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))

    # model against transistors on the full-scale frame
    model_out = run_model(parameters, seed, folder)
    print(f"model_out_full = {model_out:.6f}")
    print(f"transistor_out_full = {channel['out_full']:.6f}")
    print(f"error_mv = {error_mv(model_out, channel['out_full']):.4f}")


if __name__ == "__main__":
    report(main)
