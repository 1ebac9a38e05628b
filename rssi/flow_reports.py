# ----------------------------------------------------------------------------
# flow_reports.py
# Violations and corner slack from OpenROAD flow reports
# ----------------------------------------------------------------------------

import json
import math
import re
import xml.etree.ElementTree as ElementTree
from pathlib import Path

from .spicedata import BenchDataError

CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")

# violation counts among the flow's metrics
ROUTE_METRICS = ("detailedroute__antenna__violating__nets",
                 "detailedroute__antenna__violating__pins")
FINISH_METRICS = ("finish__timing__drv__max_slew",
                  "finish__timing__drv__max_cap",
                  "finish__timing__drv__max_fanout")
ROUTE_DRC_METRIC = "detailedroute__route__drc_errors"

# Density and coverage rules of the kit's deck hold over a whole chip after
# fill, not over a bare block, so they are listed but not counted.
CHIP_RULE_WORDS = ("density", "coverage ratio")


# ----------------------------------------------------------------------------
# Readers
# ----------------------------------------------------------------------------

def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise BenchDataError(f"{path} is missing")
    return path.read_text()


def count(value, name):
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise BenchDataError(f"{name} is {value!r}, not a count")
    return value


def read_metrics(path, names):
    try:
        metrics = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise BenchDataError(f"{path} is no JSON: {error}") from None
    if not isinstance(metrics, dict):
        raise BenchDataError(f"{path} holds no metrics")
    missing = [name for name in names if name not in metrics]
    if missing:
        raise BenchDataError(f"{path} lacks {', '.join(missing)}")
    return {name: count(metrics[name], name) for name in names}


def route_drc(path):
    """Violations in the detailed router's report, which is empty when clean."""
    text = read_text(path)
    found = sum(1 for line in text.splitlines() if line.startswith("violation type:"))
    if text.strip() and not found:
        raise BenchDataError(f"{path} holds text but no violation")
    return found


def layout_drc(path):
    """(counted, chip_rules): KLayout DRC items, and the names of chip-level rules hit."""
    try:
        database = ElementTree.fromstring(read_text(path))
    except ElementTree.ParseError as error:
        raise BenchDataError(f"{path} is no report database: {error}") from None
    categories = database.find("categories")
    items = database.find("items")
    if categories is None or items is None:
        raise BenchDataError(f"{path} lacks its categories or items")

    described = {}
    for category in categories.iter("category"):
        name = category.findtext("name")
        if name is not None:
            described[name] = (category.findtext("description") or "").lower()

    counted, chip_rules = 0, []
    for item in items.findall("item"):
        rule = (item.findtext("category") or "").strip().strip("'")
        if rule not in described:
            raise BenchDataError(f"{path} has an item of unknown rule {rule!r}")
        if any(word in described[rule] for word in CHIP_RULE_WORDS):
            chip_rules.append(rule)
        else:
            counted += 1
    return counted, chip_rules


def constraint_warnings(path):
    """Items of OpenSTA's check_setup: unclocked pins, ports without delay, loops."""
    found = 0
    for number, line in enumerate(read_text(path).splitlines(), 1):
        if not line.strip() or line.startswith(" "):
            continue
        if not line.startswith("Warning:"):
            raise BenchDataError(f"{path}:{number} reads {line!r}")
        counted = re.match(r"Warning: There (?:is|are) (\d+) ", line)
        found += int(counted.group(1)) if counted else 1
    return found


def corner_slack(path):
    """{corner: worst of setup and hold slack in ns} from the flow's corner report."""
    slack = {}
    for number, line in enumerate(read_text(path).splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        try:
            corner, check, value = fields
            value = float(value)
        except ValueError:
            raise BenchDataError(f"{path}:{number} reads {line!r}") from None
        if corner not in CORNERS or check not in CHECKS or not math.isfinite(value) \
                or abs(value) > 1e6 or (corner, check) in slack:
            raise BenchDataError(f"{path}:{number} reads {line!r}")
        slack[corner, check] = value
    missing = [f"{corner} {check}" for corner in CORNERS for check in CHECKS
               if (corner, check) not in slack]
    if missing:
        raise BenchDataError(f"{path} lacks {', '.join(missing)}")
    return {corner: min(slack[corner, check] for check in CHECKS) for corner in CORNERS}


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def violations(reports, logs):
    """(total, parts, chip_rules) of a flow run's report and log folders."""
    reports, logs = Path(reports), Path(logs)
    parts = {"route_drc": route_drc(reports / "5_route_drc.rpt")}
    routed = read_metrics(logs / "5_2_route.json", (ROUTE_DRC_METRIC,) + ROUTE_METRICS)
    if routed.pop(ROUTE_DRC_METRIC) != parts["route_drc"]:
        raise BenchDataError("the router's report and its metrics disagree on violations")
    parts.update(routed)
    parts.update(read_metrics(logs / "6_report.json", FINISH_METRICS))
    parts["layout_drc"], chip_rules = layout_drc(reports / "6_drc.lyrdb")
    parts["constraint_warnings"] = constraint_warnings(reports / "6_check_setup.rpt")
    return sum(parts.values()), parts, chip_rules


def figures(reports, logs):
    total, parts, chip_rules = violations(reports, logs)
    slack = corner_slack(Path(reports) / "6_corner_slack.rpt")
    return {
        "violations":    total,
        "slack_slow_ns": slack["slow"],
        "slack_fast_ns": slack["fast"],
    }, parts, chip_rules
