import shutil
from pathlib import Path

import pytest

import flow_report

CASES = Path(__file__).parent / "cases/flow"


def test_drc_counts_each_violation_entry():
    assert flow_report.drc_violations((CASES / "route_drc_two.rpt").read_text()) == 2
    assert flow_report.drc_violations("") == 0


def test_drc_report_without_entries_fails():
    with pytest.raises(flow_report.ReportError):
        flow_report.drc_violations((CASES / "route_drc_garbled.rpt").read_text())


def test_antenna_takes_the_last_check():
    assert flow_report.antenna_violations((CASES / "route_log.txt").read_text()) == 0
    assert flow_report.antenna_violations("[INFO ANT-0002] Found 0 net violations.\n"
                                          "[INFO ANT-0002] Found 5 net violations.\n") == 5


def test_antenna_missing_check_fails():
    with pytest.raises(flow_report.ReportError):
        flow_report.antenna_violations("[INFO DRT-0199]   Number of violations = 0.\n")


def test_slacks_read_both_lines():
    assert flow_report.slacks((CASES / "slack_slow.txt").read_text()) == {
        "setup_slack_ns": -2.5, "hold_slack_ns": 0.31}


@pytest.mark.parametrize("text", [(CASES / "slack_garbled.txt").read_text(), "setup_slack_ns -2.5\n",
                                  "setup_slack_ns x\nhold_slack_ns 0.1\n"])
def test_slacks_garbled_or_short_fail(text):
    with pytest.raises(flow_report.ReportError):
        flow_report.slacks(text)


def test_worst_picks_the_smallest_in_both_orders():
    slow = {"setup_slack_ns": -2.5, "hold_slack_ns": 0.31}
    fast = {"setup_slack_ns": 7.1, "hold_slack_ns": 0.12}
    for per_corner in ({"slow": slow, "fast": fast}, {"fast": fast, "slow": slow}):
        assert flow_report.worst(per_corner) == {"setup_slack_ns": (-2.5, "slow"), "hold_slack_ns": (0.12, "fast")}


def flow_tree(tmp_path):
    reports = tmp_path / "reports/sky130hd/pll_top/base"
    logs = tmp_path / "logs/sky130hd/pll_top/base"
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    shutil.copy(CASES / "route_drc_two.rpt", reports / "5_route_drc.rpt")
    shutil.copy(CASES / "route_log.txt", logs / "5_2_route.log")
    shutil.copy(CASES / "slack_slow.txt", tmp_path / "slack_slow.txt")
    shutil.copy(CASES / "slack_fast.txt", tmp_path / "slack_fast.txt")
    shutil.copy(CASES / "synth_stat.txt", reports / "synth_stat.txt")
    shutil.copy(CASES / "time.txt", tmp_path / "time.txt")
    return tmp_path


def test_figures_of_a_whole_flow(tmp_path):
    found = flow_report.figures(flow_tree(tmp_path))
    assert found == {"drc_violations": (2, None), "antenna_violations": (0, None),
                     "setup_slack_ns": (-2.5, "slow"), "hold_slack_ns": (0.12, "fast"),
                     "synth_cells": (65511, None), "flow_wall_s": (2786, None), "flow_cpu_min": (179.3, None)}


@pytest.mark.parametrize("missing", ["slack_fast.txt", "reports/sky130hd/pll_top/base/5_route_drc.rpt",
                                     "logs/sky130hd/pll_top/base/5_2_route.log", "time.txt",
                                     "reports/sky130hd/pll_top/base/synth_stat.txt"])
def test_figures_fail_on_a_missing_report(tmp_path, missing):
    work = flow_tree(tmp_path)
    (work / missing).unlink()
    with pytest.raises(flow_report.ReportError):
        flow_report.figures(work)


def test_synth_cells_reads_the_one_total():
    assert flow_report.synth_cells((CASES / "synth_stat.txt").read_text()) == 65511


def test_synth_cells_fail_on_no_or_two_totals():
    text = (CASES / "synth_stat.txt").read_text()
    with pytest.raises(flow_report.ReportError, match="0 cell totals"):
        flow_report.synth_cells(text.replace(" cells\n", " units\n"))
    with pytest.raises(flow_report.ReportError, match="2 cell totals"):
        flow_report.synth_cells(text + "    12 1.0E+02 cells\n")


def test_flow_time_known_answer_and_garbled():
    assert flow_report.flow_time("2785.71 10459.57 299.46\n") == (2785.71, pytest.approx(179.3171, abs=1e-4))
    # user and system both count, not the wall time twice
    assert flow_report.flow_time("60 120 60")[1] == pytest.approx(3.0)
    for text in ("", "2785.71 10459.57", "wall user system", "0 1 1", "10 -1 1"):
        with pytest.raises(flow_report.ReportError):
            flow_report.flow_time(text)


def test_sdc_least_arrival_of_the_samples_is_the_tdc_row():
    import re
    import tomllib
    root = Path(__file__).resolve().parent.parent
    sdc = (root / "flow/constraint.sdc").read_text()
    found = re.findall(r"^set_input_delay -min ([0-9.]+) -clock fs \[get_ports \{q\[\*\]\}\]$", sdc, re.M)
    rows = [row for row in tomllib.loads((root / "signoff/pegspread.toml").read_text())["spec"]
            if row["figure"] == "tdc.q_earliest_ps"]
    assert len(found) == 1 and len(rows) == 1
    assert float(found[0]) * 1000 == pytest.approx(rows[0]["min"])
