# ============================================================================
# test_logic_flow.py      Report reading of the controller flow script
# ============================================================================

import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "flow"))

import run_flow
from run_flow import FlowError


# ----------------------------------------------------------------------------
# Slack
# ----------------------------------------------------------------------------

def slack_text(slow, fast, complete=1):
    return (f"constraints complete {complete}\n"
            f"corner slow setup {slow[0]} hold {slow[1]}\n"
            f"corner fast setup {fast[0]} hold {fast[1]}\n")


def test_slack_per_corner():
    found = run_flow.corner_slacks(slack_text((8.62, 0.34), (9.47, 0.11)))
    assert found == {"slow": (8.62, 0.34), "fast": (9.47, 0.11)}


@pytest.mark.parametrize("slow, fast", [((1.5, 0.3), (2.5, 0.2)), ((2.5, 0.2), (1.5, 0.3))])
def test_worst_slack_in_both_orders(slow, fast):
    setup, hold = run_flow.worst_slacks(run_flow.corner_slacks(slack_text(slow, fast)))
    assert (setup, hold) == (1.5, 0.2)


def test_negative_slack_is_kept():
    setup, hold = run_flow.worst_slacks(run_flow.corner_slacks(slack_text((-0.4, 0.2), (3.0, -0.05))))
    assert (setup, hold) == (-0.4, -0.05)


def test_missing_corner_fails():
    with pytest.raises(FlowError, match="fast"):
        run_flow.corner_slacks("constraints complete 1\ncorner slow setup 8.6 hold 0.3\n")


def test_garbled_slack_fails():
    with pytest.raises(FlowError):
        run_flow.corner_slacks(slack_text((8.6, "0.3x"), (9.4, 0.1)))


def test_untimed_corner_fails():
    with pytest.raises(FlowError, match="no timed path"):
        run_flow.corner_slacks(slack_text((1e30, 0.3), (9.4, 0.1)))


def test_incomplete_constraints_fail():
    with pytest.raises(FlowError, match="check_setup"):
        run_flow.corner_slacks(slack_text((8.6, 0.3), (9.4, 0.1), complete=0))


# ----------------------------------------------------------------------------
# Derate
# ----------------------------------------------------------------------------

def test_derate_as_written_by_the_flow():
    sdc = "set_timing_derate -early 0.9500\nset_timing_derate -late 1.0500\n"
    assert run_flow.derate_percent(sdc) == pytest.approx(5.0)


def test_derate_takes_the_smallest_margin():
    sdc = ("set_timing_derate -early -cell_delay 0.97\nset_timing_derate -late -cell_delay 1.05\n"
           "set_timing_derate -early -net_delay 0.95\nset_timing_derate -late -net_delay 1.08\n")
    assert run_flow.derate_percent(sdc) == pytest.approx(3.0)


def test_derate_on_cells_only_fails():
    sdc = "set_timing_derate -early -cell_delay 0.95\nset_timing_derate -late -cell_delay 1.05\n"
    with pytest.raises(FlowError, match="net"):
        run_flow.derate_percent(sdc)


def test_missing_derate_fails():
    with pytest.raises(FlowError):
        run_flow.derate_percent("create_clock -name clk1 -period 100 [get_ports clk1]\n")


# ----------------------------------------------------------------------------
# Violations
# ----------------------------------------------------------------------------

def route_files(tmp_path, errors, nets, listed):
    metrics = tmp_path / "5_2_route.json"
    metrics.write_text(json.dumps({"detailedroute__route__drc_errors": errors,
                                   "detailedroute__antenna__violating__nets": nets}))
    report = tmp_path / "5_route_drc.rpt"
    report.write_text("".join(f"violation type: Short\n  srcs: net{i}\n" for i in range(listed)))
    return metrics, report


def test_route_violations(tmp_path):
    assert run_flow.route_violations(*route_files(tmp_path, 2, 1, 2)) == (2, 1)


def test_route_report_against_metric_fails(tmp_path):
    with pytest.raises(FlowError, match="lists 1"):
        run_flow.route_violations(*route_files(tmp_path, 0, 0, 1))


def test_missing_route_report_fails(tmp_path):
    metrics, report = route_files(tmp_path, 0, 0, 0)
    report.unlink()
    with pytest.raises(FlowError, match="no such report"):
        run_flow.route_violations(metrics, report)


def test_missing_antenna_metric_fails(tmp_path):
    metrics, report = route_files(tmp_path, 0, 0, 0)
    metrics.write_text(json.dumps({"detailedroute__route__drc_errors": 0}))
    with pytest.raises(FlowError, match="antenna"):
        run_flow.route_violations(metrics, report)


LYRDB = """<?xml version="1.0" encoding="utf-8"?>
<report-database>
 <categories>
  <category><name>M2.b</name><description>Min. Metal2 space or notch = 0.21</description></category>
  <category><name>M1.j/k</name><description>Global Metal1 density [%] = 35.0 .. 60.0</description></category>
 </categories>
 <items>
{items}
 </items>
</report-database>
"""


def layout_files(tmp_path, rules, count):
    items = "\n".join(f"  <item><category>'{rule}'</category><values><value>box</value></values></item>"
                      for rule in rules)
    lyrdb = tmp_path / "6_drc.lyrdb"
    lyrdb.write_text(LYRDB.format(items=items))
    counted = tmp_path / "6_drc_count.rpt"
    counted.write_text(f"{count}\n")
    return lyrdb, counted


def test_layout_rules_split(tmp_path):
    assert run_flow.layout_violations(*layout_files(tmp_path, ["M2.b", "M1.j/k", "M2.b"], 3)) == (2, 1)


def test_layout_clean(tmp_path):
    assert run_flow.layout_violations(*layout_files(tmp_path, [], 0)) == (0, 0)


def test_layout_count_against_items_fails(tmp_path):
    with pytest.raises(FlowError, match="reads"):
        run_flow.layout_violations(*layout_files(tmp_path, ["M2.b"], 0))


def test_layout_unknown_rule_fails(tmp_path):
    with pytest.raises(FlowError, match="unknown rule"):
        run_flow.layout_violations(*layout_files(tmp_path, ["Via9.z"], 1))


def test_garbled_layout_report_fails(tmp_path):
    lyrdb, counted = layout_files(tmp_path, [], 0)
    lyrdb.write_text("<report-database><items>")
    with pytest.raises(FlowError, match="not a report database"):
        run_flow.layout_violations(lyrdb, counted)


def test_electrical_violations(tmp_path):
    report = tmp_path / "6_report.json"
    report.write_text(json.dumps({"finish__timing__drv__max_slew": 2, "finish__timing__drv__max_cap": 1,
                                  "finish__timing__drv__max_fanout": 0}))
    assert run_flow.electrical_violations(report) == 3
    report.write_text(json.dumps({"finish__timing__drv__max_slew": 0}))
    with pytest.raises(FlowError, match="max_cap"):
        run_flow.electrical_violations(report)
