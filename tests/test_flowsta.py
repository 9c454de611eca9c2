import os
import subprocess
import sys
from pathlib import Path

import pytest

import flowsta

TOOL = Path(__file__).resolve().parents[1] / "tools" / "flowsta.py"


def table(*rows):
    return ["Group                                  Slack",
            "--------------------------------------------"] + ["%-38s %6.3f" % row for row in rows] + [""]


# SLACK

@pytest.mark.parametrize("rows", [(("asynchronous", 1.7), ("CLK", -0.12), ("path delay", 4.5)),
                                  (("path delay", 4.5), ("CLK", -0.12), ("asynchronous", 1.7))])
def test_worst_slack_is_the_least_group_in_either_order(rows):
    assert flowsta.worst_slack(table(*rows)) == pytest.approx(-0.12)


def test_group_names_may_hold_spaces():
    assert flowsta.worst_slack(table(("path delay", 0.25))) == pytest.approx(0.25)


def test_report_without_paths_fails():
    with pytest.raises(flowsta.FlowError):
        flowsta.worst_slack(["No paths found.", ""])


def test_garbled_slack_row_fails():
    lines = table(("CLK", 1.0))
    lines.insert(3, "asynchronous   n/a")
    with pytest.raises(flowsta.FlowError):
        flowsta.worst_slack(lines)


def test_sections_are_split_by_their_markers():
    report = "\n".join(["banner", "== setup"] + table(("CLK", 1.5)) + ["== hold"] + table(("CLK", 0.1)) + ["== end", ""])
    assert flowsta.worst_slack(flowsta.section(report, "setup")) == pytest.approx(1.5)
    assert flowsta.worst_slack(flowsta.section(report, "hold")) == pytest.approx(0.1)


def test_missing_or_open_section_fails():
    with pytest.raises(flowsta.FlowError):
        flowsta.section("== setup\n", "hold")
    with pytest.raises(flowsta.FlowError):
        flowsta.section("== setup\nGroup Slack\n", "setup")


# DERATE

def test_derate_of_five_percent():
    sdc = "set_timing_derate -early 0.9500\nset_timing_derate -late 1.0500\n"
    assert flowsta.derate_pct(sdc) == pytest.approx(5.0)


@pytest.mark.parametrize("sdc", ["set_timing_derate -early 0.9000\nset_timing_derate -late 1.0250\n",
                                 "set_timing_derate -late 1.0250\nset_timing_derate -early 0.9000\n"])
def test_derate_is_the_least_side_in_either_order(sdc):
    assert flowsta.derate_pct(sdc) == pytest.approx(2.5)


def test_derate_per_delay_kind():
    sdc = ("set_timing_derate -early -cell_delay 0.9500\nset_timing_derate -late -cell_delay 1.0500\n"
           "set_timing_derate -early -net_delay 0.9700\nset_timing_derate -late -net_delay 1.0500\n")
    assert flowsta.derate_pct(sdc) == pytest.approx(3.0)


@pytest.mark.parametrize("sdc", ["", "set_timing_derate -late 1.0500\n",
                                 "set_timing_derate -early 0.9500\nset_timing_derate -late high\n",
                                 "set_timing_derate -early 0.9500\nset_timing_derate 1.0500\n"])
def test_missing_or_garbled_derate_fails(sdc):
    with pytest.raises(flowsta.FlowError):
        flowsta.derate_pct(sdc)


# ROUTING

def test_route_takes_the_last_iteration():
    log = "[INFO DRT-0199]   Number of violations = 12.\n[INFO DRT-0199]   Number of violations = 0.\n"
    assert flowsta.route_violations(log, "") == 0


def test_route_count_must_match_the_report():
    log = "[INFO DRT-0199]   Number of violations = 2.\n"
    report = "violation type: Short\n  bbox = ...\nviolation type: Metal Spacing\n  bbox = ...\n"
    assert flowsta.route_violations(log, report) == 2
    with pytest.raises(flowsta.FlowError):
        flowsta.route_violations(log, report.split("violation type: Metal")[0])


def test_route_log_without_count_fails():
    with pytest.raises(flowsta.FlowError):
        flowsta.route_violations("[INFO DRT-0198] Complete detail routing.\n", "")


# PARASITICS

NETLIST = """ sg13g2_inv_1 clkload0 (.A(clknet_leaf));
 sg13g2_buf_1 fanout3 (.A(net2),
    .X(net3));
"""


def test_dummy_load_needs_no_parasitics():
    lines = ["Found 1 unannotated drivers.", " clkload0/Y", "Found 0 partially unannotated drivers."]
    assert flowsta.unannotated(lines, NETLIST) == []


def test_driver_of_a_net_without_parasitics_is_named():
    lines = ["Found 2 unannotated drivers.", " clkload0/Y", " fanout3/X"]
    assert flowsta.unannotated(lines, NETLIST) == ["fanout3/X"]


@pytest.mark.parametrize("lines", [[], ["Found 2 unannotated drivers.", " clkload0/Y"],
                                   ["Found 1 unannotated drivers.", " nothere/Y"]])
def test_missing_annotation_report_fails(lines):
    with pytest.raises(flowsta.FlowError):
        flowsta.unannotated(lines, NETLIST)


# RUN FOLDER

def test_empty_run_folder_fails(tmp_path):
    result = subprocess.run([sys.executable, str(TOOL), "--run", str(tmp_path), "--work", str(tmp_path)],
                            capture_output=True, text=True, env=dict(os.environ, PDK_ROOT=os.environ.get("PDK_ROOT", "/opt/pdk")))
    assert result.returncode != 0
    assert "cannot read" in result.stderr
    assert "= " not in result.stdout
