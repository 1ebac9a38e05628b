# ----------------------------------------------------------------------------
# tie_reach.py
# Distance from every part of a MOS's diffusion to the nearest tie of its well
# ----------------------------------------------------------------------------

# The kit's latch-up rules bound the distance from any portion of a P+ Activ
# in an NWell to an NWell tie (LU.a), and of an N+ Activ in the substrate to
# a substrate tie (LU.b), at 20 um. The layout script measures that distance
# for every MOS of the row with the function below.

import math

import numpy as np


def _box(box, what):
    try:
        left, bottom, right, top = (float(value) for value in box)
    except (TypeError, ValueError):
        raise ValueError(f"{what}: not a box (left, bottom, right, top): {box!r}") from None
    if not (left < right and bottom < top) or not all(map(math.isfinite, (left, bottom, right, top))):
        raise ValueError(f"{what}: empty or inverted box {box!r}")
    return left, bottom, right, top


def farthest(parts, ties, step=0.1):
    """Upper bound, in um, of the distance from any point of the boxes in
    parts to the nearest box in ties, and the name of the part that holds it.

    parts is a list of (name, (left, bottom, right, top)) and ties a list of
    boxes, in um. Each part is sampled on a grid no coarser than step, and
    since the distance moves no more than the point does, the largest sampled
    distance is raised by half the diagonal of the grid's cell.
    """
    if not parts:
        raise ValueError("no parts to measure")
    if not ties:
        raise ValueError("no ties to measure the parts against")
    if not step > 0:
        raise ValueError(f"grid step must be positive, not {step!r}")
    tie_boxes = np.array([_box(tie, "tie") for tie in ties])
    t_left, t_bottom, t_right, t_top = (tie_boxes[:, index, None, None] for index in range(4))

    worst = None
    for name, box in parts:
        left, bottom, right, top = _box(box, f"part {name}")
        xs = np.linspace(left, right, math.ceil((right - left) / step) + 1)
        ys = np.linspace(bottom, top, math.ceil((top - bottom) / step) + 1)
        x, y = np.meshgrid(xs, ys)
        dx = np.maximum(np.maximum(t_left - x, x - t_right), 0.0)
        dy = np.maximum(np.maximum(t_bottom - y, y - t_top), 0.0)
        sampled = np.hypot(dx, dy).min(axis=0).max()
        bound = float(sampled) + math.hypot(xs[1] - xs[0], ys[1] - ys[0]) / 2
        if worst is None or bound > worst[0]:
            worst = (bound, name)
    return worst
