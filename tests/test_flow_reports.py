# ----------------------------------------------------------------------------
# test_flow_reports.py
# Known answers of the flow report readers
# ----------------------------------------------------------------------------

import json

import pytest

from rssi.flow_reports import (constraint_warnings, corner_slack, figures, layout_drc,
                               route_drc)
from rssi.spicedata import BenchDataError

ROUTE_REPORT = """\
violation type: Short
	srcs: net12 net40
	bbox = ( 10.5, 20.1 ) - ( 10.7, 20.3 ) on Layer Metal2
violation type: Metal2 spacing
	srcs: net7 net8
	bbox = ( 31.0, 4.2 ) - ( 31.2, 4.4 ) on Layer Metal2
"""

LAYOUT_REPORT = """\
<?xml version="1.0" encoding="utf-8"?>
<report-database>
 <categories>
  <category>
   <name>M1.b</name>
   <description>Min. Metal1 space or notch = 0.18</description>
   <categories>
   </categories>
  </category>
  <category>
   <name>M1.j/k</name>
   <description>Global Metal1 density [%] = 35.0 .. 60.0</description>
   <categories>
   </categories>
  </category>
 </categories>
 <cells>
  <cell>
   <name>rssi_sequencer</name>
  </cell>
 </cells>
 <items>
{items}
 </items>
</report-database>
"""

ITEM = """\
  <item>
   <category>'{rule}'</category>
   <cell>rssi_sequencer</cell>
   <values>
    <value>polygon: (0,0;0,1;1,1;1,0)</value>
   </values>
  </item>"""

ROUTE_METRICS = {
    "detailedroute__route__drc_errors": 2,
    "detailedroute__antenna__violating__nets": 1,
    "detailedroute__antenna__violating__pins": 0,
}

FINISH_METRICS = {
    "finish__timing__drv__max_slew": 3,
    "finish__timing__drv__max_cap": 0,
    "finish__timing__drv__max_fanout": 1,
}

CHECK_SETUP = """\
Warning: There are 2 output ports missing set_output_delay.
  clamp
  valid
Warning: There is 1 unconstrained endpoint.
  valid
"""

SLACK = """\
slow   setup 24.0332
slow   hold  0.3198
fast   setup -0.2500
fast   hold  0.1010
"""


def layout_text(rules):
    return LAYOUT_REPORT.format(items="\n".join(ITEM.format(rule=rule) for rule in rules))


def write_run(folder, route=ROUTE_REPORT, routed=ROUTE_METRICS, finished=FINISH_METRICS,
              layout=("M1.b", "M1.j/k", "M1.b"), check_setup=CHECK_SETUP, slack=SLACK):
    reports, logs = folder / "reports", folder / "logs"
    reports.mkdir()
    logs.mkdir()
    (reports / "5_route_drc.rpt").write_text(route)
    (logs / "5_2_route.json").write_text(json.dumps(routed))
    (logs / "6_report.json").write_text(json.dumps(finished))
    (reports / "6_drc.lyrdb").write_text(layout_text(layout))
    (reports / "6_check_setup.rpt").write_text(check_setup)
    (reports / "6_corner_slack.rpt").write_text(slack)
    return reports, logs


# ----------------------------------------------------------------------------
# Violations
# ----------------------------------------------------------------------------

def test_route_report_counts_each_violation(tmp_path):
    path = tmp_path / "route.rpt"
    path.write_text(ROUTE_REPORT)
    assert route_drc(path) == 2
    path.write_text("")
    assert route_drc(path) == 0


def test_route_report_garbled_fails(tmp_path):
    path = tmp_path / "route.rpt"
    path.write_text("Short at Metal2\n")
    with pytest.raises(BenchDataError):
        route_drc(path)
    with pytest.raises(BenchDataError):
        route_drc(tmp_path / "absent.rpt")


def test_layout_drc_leaves_out_density_rules(tmp_path):
    path = tmp_path / "drc.lyrdb"
    path.write_text(layout_text(["M1.b", "M1.j/k", "M1.b"]))
    counted, chip_rules = layout_drc(path)
    assert counted == 2
    assert chip_rules == ["M1.j/k"]


def test_layout_drc_garbled_fails(tmp_path):
    path = tmp_path / "drc.lyrdb"
    path.write_text(layout_text(["M1.b"])[:-40])
    with pytest.raises(BenchDataError):
        layout_drc(path)
    path.write_text(layout_text(["Via9.z"]))
    with pytest.raises(BenchDataError):
        layout_drc(path)
    path.write_text("<report-database></report-database>")
    with pytest.raises(BenchDataError):
        layout_drc(path)


def test_violations_add_up(tmp_path):
    values, parts, chip_rules = figures(*write_run(tmp_path))
    assert values["violations"] == 2 + 1 + 0 + 3 + 0 + 1 + 2 + 3
    assert parts["route_drc"] == 2
    assert chip_rules == ["M1.j/k"]


def test_constraint_warnings_count_their_items(tmp_path):
    path = tmp_path / "check_setup.rpt"
    path.write_text(CHECK_SETUP)
    assert constraint_warnings(path) == 3
    path.write_text("")
    assert constraint_warnings(path) == 0
    path.write_text("Warning: generated clock gclk has no master.\n")
    assert constraint_warnings(path) == 1


def test_constraint_warnings_garbled_fails(tmp_path):
    path = tmp_path / "check_setup.rpt"
    path.write_text("Error: no design linked.\n")
    with pytest.raises(BenchDataError):
        constraint_warnings(path)
    with pytest.raises(BenchDataError):
        constraint_warnings(tmp_path / "absent.rpt")


def test_router_metrics_must_agree(tmp_path):
    routed = dict(ROUTE_METRICS, detailedroute__route__drc_errors=0)
    with pytest.raises(BenchDataError):
        figures(*write_run(tmp_path, routed=routed))


@pytest.mark.parametrize("finished", [
    {"finish__timing__drv__max_slew": 0, "finish__timing__drv__max_cap": 0},
    dict(FINISH_METRICS, finish__timing__drv__max_cap=-1),
    dict(FINISH_METRICS, finish__timing__drv__max_cap="N/A"),
])
def test_missing_or_garbled_metric_fails(tmp_path, finished):
    with pytest.raises(BenchDataError):
        figures(*write_run(tmp_path, finished=finished))


def test_metrics_that_are_no_json_fail(tmp_path):
    reports, logs = write_run(tmp_path)
    (logs / "6_report.json").write_text('{"finish__timing__drv__max_slew": ')
    with pytest.raises(BenchDataError):
        figures(reports, logs)


# ----------------------------------------------------------------------------
# Slack
# ----------------------------------------------------------------------------

def test_corner_slack_takes_worst_check_with_sign(tmp_path):
    path = tmp_path / "slack.rpt"
    path.write_text(SLACK)
    assert corner_slack(path) == {"slow": 0.3198, "fast": -0.25}


def test_corner_slack_in_either_order(tmp_path):
    path = tmp_path / "slack.rpt"
    path.write_text("fast hold 2.0\nfast setup 1.5\nslow hold -0.1\nslow setup 3.0\n")
    assert corner_slack(path) == {"slow": -0.1, "fast": 1.5}
    path.write_text("slow setup 3.0\nslow hold 0.2\nfast setup 1.5\nfast hold 2.0\n")
    assert corner_slack(path) == {"slow": 0.2, "fast": 1.5}


@pytest.mark.parametrize("text", [
    "",
    "slow setup 24.0\nslow hold 0.3\nfast setup 24.4\n",
    SLACK.replace("0.1010", "INF"),
    SLACK.replace("0.1010", "1e+30"),
    SLACK.replace("0.1010", "0.1 ns"),
    SLACK.replace("fast   hold", "typical hold"),
    SLACK + "fast hold 0.2\n",
])
def test_corner_slack_garbled_fails(tmp_path, text):
    path = tmp_path / "slack.rpt"
    path.write_text(text)
    with pytest.raises(BenchDataError):
        corner_slack(path)


def test_figures_read_a_whole_run(tmp_path):
    values, _, _ = figures(*write_run(tmp_path))
    assert values["slack_slow_ns"] == pytest.approx(0.3198)
    assert values["slack_fast_ns"] == pytest.approx(-0.25)
