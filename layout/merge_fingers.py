"""Merge the parallel fingers of an extracted netlist into multiplied devices.

Magic writes every finger of a multi-finger transistor as a device of its
own, so the drawn integrator core simulates 124 transistors where the
schematic has 36, and the core's share of every transient grows by that
factor. Fingers that share gate, bulk, model, width and length and whose
drain and source join the same two nets are one device in parallel: they
are written as one instance with m equal to their number. A finger whose
drain and source are written the other way round is turned, its ad and as
and its pd and ps swapped with them. The junction areas and perimeters of
the merged instance are the fingers' means, so that m times them gives
their sums, and the kit's mismatch, which scales with m*w*l, draws for the
merged device the spread of the fingers' mean. Every other line (the
capacitors, resistors and wiring capacitances) is copied unchanged.

    python3 layout/merge_fingers.py IN.spice OUT.spice
"""

import sys

MOS_MODELS = ("sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos")
GEOMETRY = ("ad", "as", "pd", "ps")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


class NetlistError(ValueError):
    """A line that the merge can't read."""


def number(text):
    """A SPICE number with an optional scale letter."""
    body = text.rstrip("fpnum")
    letter = text[len(body):]
    if len(letter) > 1:
        raise NetlistError(f"unreadable number {text!r}")
    try:
        return float(body) * SCALE[letter]
    except ValueError as error:
        raise NetlistError(f"unreadable number {text!r}") from error


def joined_lines(text):
    """Lines with their '+' continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+"):
            if not lines:
                raise NetlistError("a continuation line with nothing before it")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def parse_mos(line):
    """(name, d, g, s, b, model, params) of a kit transistor, or None."""
    fields = line.split()
    if len(fields) < 6 or not fields[0].upper().startswith("X"):
        return None
    if fields[5].lower() not in MOS_MODELS:
        return None
    params = {}
    for field in fields[6:]:
        key, sep, value = field.partition("=")
        if not sep or not value:
            raise NetlistError(f"unreadable parameter {field!r} in: {line}")
        params[key.lower()] = value
    for key in ("w", "l") + GEOMETRY:
        if key not in params:
            raise NetlistError(f"transistor without {key}: {line}")
    if params.get("m", "1") != "1" or params.get("ng", "1") != "1":
        raise NetlistError(f"transistor already multiplied: {line}")
    return fields[0], *fields[1:5], fields[5].lower(), params


def merge(text):
    """The netlist with its parallel fingers merged."""
    out = []
    groups = {}
    inside = False
    for line in joined_lines(text):
        word = line.split()[0].lower() if line.split() else ""
        if word == ".subckt":
            if inside:
                raise NetlistError("nested .subckt")
            inside = True
            out.append(line)
            continue
        if word == ".ends":
            if not inside:
                raise NetlistError(".ends without .subckt")
            out.extend(write_groups(groups))
            groups = {}
            inside = False
            out.append(line)
            continue
        mos = parse_mos(line)
        if mos is None:
            out.append(line)
            continue
        if not inside:
            raise NetlistError(f"transistor outside a subcircuit: {line}")
        name, d, g, s, b, model, params = mos
        # m and ng are 1 here (parse_mos refuses others); the merged line
        # writes its own m
        rest = tuple(sorted((k, v) for k, v in params.items()
                            if k not in GEOMETRY + ("m", "ng")))
        key = (tuple(sorted((d, s))), g, b, model, rest)
        geometry = {k: number(params[k]) for k in GEOMETRY}
        if key in groups and (d, s) != groups[key]["ds"]:
            geometry = {"ad": geometry["as"], "as": geometry["ad"],
                        "pd": geometry["ps"], "ps": geometry["pd"]}
        group = groups.setdefault(key, {"name": name, "ds": (d, s), "g": g, "b": b,
                                        "model": model, "rest": rest, "fingers": []})
        group["fingers"].append(geometry)
    if inside:
        raise NetlistError("a .subckt without .ends")
    return "\n".join(out) + "\n"


def write_groups(groups):
    """One instance line for each group of fingers."""
    lines = []
    for group in groups.values():
        fingers = group["fingers"]
        count = len(fingers)
        mean = {k: sum(f[k] for f in fingers) / count for k in GEOMETRY}
        d, s = group["ds"]
        params = " ".join(f"{k}={v}" for k, v in group["rest"])
        geometry = " ".join(f"{k}={mean[k]:.6g}" for k in GEOMETRY)
        lines.append(f"{group['name']} {d} {group['g']} {s} {group['b']} {group['model']} "
                     f"{geometry} {params} m={count}")
    return lines


def main(argv):
    if len(argv) != 3:
        sys.stderr.write(__doc__)
        return 2
    with open(argv[1], encoding="utf-8") as handle:
        text = handle.read()
    merged = merge(text)
    header = ("* Generated by layout/merge_fingers.py from the Magic extraction of the\n"
              "* drawn core: parallel fingers merged into multiplied devices.\n")
    with open(argv[2], "w", encoding="utf-8") as handle:
        handle.write(header + merged)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
