# ----------------------------------------------------------------------------
# level_shift.py
# Level-shifter flips and delays from channel waveforms
# ----------------------------------------------------------------------------

import math

import numpy as np

from .spicedata import BenchDataError, read_table, report, run_folder

# A crossing of half the supply counts once the signal has gone this share of
# the supply beyond it, so that ringing about the threshold counts once.
BAND = 0.2

# switch lines of channel_drivers
LINES = ("az", "rst", "tp_hi", "tp_lo", "clamp", "clamp_z", "sample",
         "dsw", "short", "pre", "en_b", "en_c", "en_d")


def edges(time, values, threshold, band):
    """(times, directions) of the crossings of threshold, +1 rising and -1 falling.

    The time of an edge is the last crossing, interpolated, before the signal
    leaves the band on the far side.
    """
    time = np.asarray(time, float)
    values = np.asarray(values, float)
    if time.shape != values.shape or time.size < 2 or np.any(np.diff(time) < 0):
        raise BenchDataError("a waveform needs a rising time scale of its own length")
    offset = values - threshold
    high = offset > band
    low = offset < -band
    decided = np.nonzero(high | low)[0]
    levels = high[decided]
    times, directions = [], []
    for index in np.nonzero(levels[1:] != levels[:-1])[0]:
        start, stop = decided[index], decided[index + 1]
        segment = offset[start:stop + 1]
        sides = segment > 0
        last = np.nonzero(sides[1:] != sides[:-1])[0][-1]
        before, after = segment[last], segment[last + 1]
        moment = time[start + last] + (time[start + last + 1] - time[start + last]) * before / (before - after)
        times.append(moment)
        directions.append(1 if levels[index + 1] else -1)
    return np.array(times), np.array(directions, int)


def flip_delays(time, driver, output, driver_threshold, output_threshold, inverted=False):
    """Delay from every driver edge to the output's flip, nan where it misses.

    The output must flip the same way as the driver (the other way when
    inverted) before the driver's next edge. Also returns the output edges
    that follow no driver edge.
    """
    in_times, in_directions = edges(time, driver, driver_threshold, BAND * 2 * driver_threshold)
    out_times, out_directions = edges(time, output, output_threshold, BAND * 2 * output_threshold)
    if inverted:
        out_directions = -out_directions
    used = np.zeros(out_times.size, bool)
    delays = []
    for index, (moment, direction) in enumerate(zip(in_times, in_directions)):
        limit = in_times[index + 1] if index + 1 < in_times.size else math.inf
        match = np.nonzero((out_times >= moment) & (out_times < limit) & (out_directions == direction))[0]
        if match.size:
            used[match[0]] = True
            delays.append(out_times[match[0]] - moment)
        else:
            delays.append(math.nan)
    return in_directions, np.array(delays), int(np.count_nonzero(~used))


def figures(names, data, lines=LINES):
    """Figures of the bench's table: delays per line and over all, missed and stray flips."""
    columns = {name: data[:, index] for index, name in enumerate(names)}
    for supply in ("vdda", "vddd"):
        if supply not in columns:
            raise BenchDataError(f"the table has no {supply} column")
    if not lines:
        raise BenchDataError("no switch line is named")
    found_lines = {name.removeprefix("driver_") for name in names if name.startswith("driver_")}
    if missing := [line for line in lines if line not in found_lines]:
        raise BenchDataError(f"the table has no driver column for {', '.join(missing)}")
    if extra := sorted(found_lines - set(lines)):
        raise BenchDataError(f"the table has driver columns of unknown lines {', '.join(extra)}")

    time = data[:, 0]
    driver_threshold = columns["vddd"] / 2
    output_threshold = columns["vdda"] / 2
    if np.any(driver_threshold <= 0) or np.any(output_threshold <= 0):
        raise BenchDataError("a supply is not up")
    driver_threshold = float(np.min(driver_threshold))
    output_threshold = float(np.min(output_threshold))

    result = {}
    rising, falling = [], []
    missed = stray = count = 0
    for line in lines:
        found = []
        for prefix, inverted in (("shifted_", False), ("complement_", True)):
            if prefix + line not in columns:
                raise BenchDataError(f"the table has no {prefix}{line} column")
            directions, delays, unpaired = flip_delays(
                time, columns["driver_" + line], columns[prefix + line],
                driver_threshold, output_threshold, inverted)
            if not directions.size:
                raise BenchDataError(f"the driver of {line} never switches")
            missed += int(np.count_nonzero(np.isnan(delays)))
            stray += unpaired
            if not inverted:
                count += directions.size
            rising += list(delays[(directions > 0) & ~np.isnan(delays)])
            falling += list(delays[(directions < 0) & ~np.isnan(delays)])
            found += list(delays[~np.isnan(delays)])
        if found:
            result[f"delay_{line}_ns"] = 1e9 * max(found)

    result["driver_edges"] = count
    result["missed_flips"] = missed
    result["stray_flips"] = stray
    if rising:
        result["delay_rise_max_ns"] = 1e9 * max(rising)
    if falling:
        result["delay_fall_max_ns"] = 1e9 * max(falling)
    return result


def main():
    names, data = read_table(run_folder() / "levels.txt")
    for name, value in figures(names, data).items():
        if isinstance(value, int):
            print(f"{name} = {value}")
        else:
            print(f"{name} = {value:.3f}")


if __name__ == "__main__":
    report(main)
