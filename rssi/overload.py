# ----------------------------------------------------------------------------
# overload.py
# Overload transfer from the overload bench's readings
# ----------------------------------------------------------------------------

from pathlib import Path

from rssi.spicedata import BenchDataError, logged_values

# frames of the bench, as multiples of full scale, and their figures
FRAMES = [(0.5, "half_before"), (1.0, "full"), (2.0, "2x"), (4.0, "4x"), (10.0, "10x")]


def read_run(log):
    """Held out and lowest det of every frame of one overload run."""
    names = [f"out_{label}" for _, label in FRAMES] + [f"det_low_{label}" for _, label in FRAMES]
    found = logged_values(log, "|".join(names))
    if missing := [name for name in names if name not in found]:
        raise BenchDataError(f"{Path(log).name} has no {', '.join(missing)}")
    return found


def transfer(values):
    """(multiple, held change in full scales, lowest det) for each frame.

    The dark level is taken from the line through the half-scale and the
    full-scale frame, so the held change of full scale is 1."""
    half, full = values["out_half_before"], values["out_full"]
    span = 2.0 * (full - half)
    if span <= 0.0:
        raise BenchDataError(f"full scale reads {full} V, not above half scale at {half} V")
    dark = full - span
    return [(multiple, (values[f"out_{label}"] - dark) / span, values[f"det_low_{label}"])
            for multiple, label in FRAMES]
