"""Flow bench report readers (benches/flow.py) on excerpts in tests/cases/flow."""

import shutil

import pytest

from benches.flow import (
    DESIGN, FlowReportError, antenna_violations, cell_count, clock_periods, corner_slacks,
    figures, route_violations, utilisation, wall_seconds, worst_of_corners,
)


def text(cases, name):
    return (cases / "flow" / name).read_text()


def test_route_clean(cases):
    log = text(cases, "route_clean.log")
    assert route_violations(log) == 0
    assert antenna_violations(log) == {"net": 0, "pin": 0}


def test_route_left_takes_last_counts(cases):
    # 12 then 3 DRC violations; antenna counts before the end of routing and the first check
    # after it are superseded by the last check
    log = text(cases, "route_left.log")
    assert route_violations(log) == 3
    assert antenna_violations(log) == {"net": 2, "pin": 5}


def test_route_garbled_fails(cases):
    with pytest.raises(FlowReportError, match="'many' is not a whole number"):
        route_violations(text(cases, "route_garbled.log"))


def test_route_unfinished_fails(cases):
    log = text(cases, "route_unfinished.log")
    with pytest.raises(FlowReportError, match="Complete detail routing"):
        route_violations(log)
    with pytest.raises(FlowReportError, match="Complete detail routing"):
        antenna_violations(log)


def test_antenna_line_missing_fails():
    log = "[INFO DRT-0199]   Number of violations = 0.\n[INFO DRT-0198] Complete detail routing.\n" \
          "[INFO ANT-0002] Found 0 net violations.\n"
    with pytest.raises(FlowReportError, match="pin violations"):
        antenna_violations(log)


def test_corner_slacks_known_answer(cases):
    # slow: the worse max path comes second (0.317 after 3.187), the worse min path first
    # (0.236 before 0.712)
    assert corner_slacks(text(cases, "corner_slow.rpt"), "slow") == {"max": 0.317, "min": 0.236}
    assert corner_slacks(text(cases, "corner_fast.rpt"), "fast") == {"max": 6.561, "min": -0.027}


def test_worst_of_corners_both_orders():
    slow_worse_setup = {"slow": {"max": 0.317, "min": 0.236}, "fast": {"max": 6.561, "min": -0.027}}
    assert worst_of_corners(slow_worse_setup) == (0.317, -0.027)
    swapped = {"slow": {"max": 6.561, "min": -0.027}, "fast": {"max": 0.317, "min": 0.236}}
    assert worst_of_corners(swapped) == (0.317, -0.027)
    with pytest.raises(FlowReportError, match="no slack for corner fast"):
        worst_of_corners({"slow": {"max": 1.0, "min": 1.0}})


def test_corner_report_of_other_corner_fails(cases):
    with pytest.raises(FlowReportError, match="section of corner slow"):
        corner_slacks(text(cases, "corner_slow.rpt"), "fast")


def test_corner_report_path_of_other_corner_fails(cases):
    report = text(cases, "corner_fast.rpt").replace("Path Type: min\n", "Path Type: min\nCorner: slow\n")
    with pytest.raises(FlowReportError, match="a path of corner slow"):
        corner_slacks(report, "fast")


def test_corner_report_missing_section_fails(cases):
    report = text(cases, "corner_fast.rpt").split("==== corner fast, path delay min ====")[0]
    with pytest.raises(FlowReportError, match="no section for corner fast, path delay min"):
        corner_slacks(report, "fast")


def test_corner_report_no_paths_fails(cases):
    report = text(cases, "corner_slow.rpt") + "\n==== corner slow, path delay max ====\nNo paths found.\n"
    with pytest.raises(FlowReportError, match="no paths found|given twice"):
        corner_slacks(report, "slow")
    head = text(cases, "corner_slow.rpt").split("==== corner slow, path delay min ====")[0]
    with pytest.raises(FlowReportError, match="no paths found"):
        corner_slacks(head + "==== corner slow, path delay min ====\nNo paths found.\n", "slow")


@pytest.mark.parametrize("old, new, message", [
    ("0.317   slack (MET)", "0.3.17   slack (MET)", "not a number"),
    ("0.317   slack (MET)", "-0.317   slack (MET)", "marked MET"),
    ("0.317   slack (MET)", "0.317   data", "0 slack lines"),
    ("Path Type: max\n\n   Delay     Time   Description\n-----------------------------------------------------------\n"
     "            0.413", "Path Type: min\n\n            0.413", "without 'Path Type: max'"),
])
def test_corner_report_garbled_fails(cases, old, new, message):
    report = text(cases, "corner_slow.rpt")
    assert old in report
    with pytest.raises(FlowReportError, match=message):
        corner_slacks(report.replace(old, new, 1), "slow")


def test_clock_periods(cases):
    periods = clock_periods(text(cases, "corner_slow.rpt"))
    assert periods == {"fb_clk": 10.0, "ref_clk": 16.0, "ref_late": 16.0, "fb_late": 10.0}


@pytest.mark.parametrize("old, new, message", [
    ("fb_clk                   10.00", "fb_clk                   ten", "not a number|does not parse"),
    ("ref_clk                  16.00        0.00      8.00\n", "", "ref_clk is not in"),
    ("Clock                   Period          Waveform", "Clocks", "0 clock tables"),
])
def test_clock_periods_garbled_fails(cases, old, new, message):
    report = text(cases, "corner_slow.rpt")
    assert old in report
    with pytest.raises(FlowReportError, match=message):
        clock_periods(report.replace(old, new, 1))


def test_cell_count_and_utilisation(cases):
    log = text(cases, "final_report.log")
    assert cell_count(log) == 29865 - 25354
    assert utilisation(log) == 44.0
    with pytest.raises(FlowReportError, match="Cell type report"):
        cell_count("Design area 1 um^2 4% utilization.\n")
    with pytest.raises(FlowReportError, match="not a whole number"):
        cell_count(log.replace("29865", "29,865"))
    with pytest.raises(FlowReportError, match="Design area"):
        utilisation("report_design_area\n")


def test_wall_seconds():
    assert wall_seconds("wall_seconds = 612\n") == 612
    with pytest.raises(FlowReportError, match="wall_seconds"):
        wall_seconds("wall_seconds = \n")


def flow_folder(root, cases, route="route_clean.log", fast="corner_fast.rpt"):
    logs = root / "logs" / DESIGN
    reports = root / "reports" / DESIGN
    logs.mkdir(parents=True)
    reports.mkdir(parents=True)
    shutil.copy(cases / "flow" / route, logs / "5_2_route.log")
    shutil.copy(cases / "flow" / "final_report.log", logs / "6_report.log")
    shutil.copy(cases / "flow" / "corner_slow.rpt", reports / "6_corner_slow.rpt")
    shutil.copy(cases / "flow" / fast, reports / "6_corner_fast.rpt")
    (root / "wall_time.txt").write_text("wall_seconds = 612\n")
    return root


def test_figures_known_answer(tmp_path, cases):
    result = figures(flow_folder(tmp_path, cases, route="route_left.log"))
    assert result["violations"] == 3 + 2 + 5
    assert result["setup_slack_ns"] == 0.317
    assert result["hold_slack_ns"] == -0.027
    assert result["setup_slack_slow_ns"] == 0.317 and result["setup_slack_fast_ns"] == 6.561
    assert result["hold_slack_slow_ns"] == 0.236 and result["hold_slack_fast_ns"] == -0.027
    assert result["period_fb_clk_ns"] == 10.0 and result["period_ref_clk_ns"] == 16.0
    assert result["cells"] == 4511
    assert result["utilisation_pct"] == 44.0
    assert result["wall_s"] == 612


def test_figures_missing_report_fails(tmp_path, cases):
    folder = flow_folder(tmp_path, cases)
    (folder / "reports" / DESIGN / "6_corner_fast.rpt").unlink()
    with pytest.raises(FlowReportError, match="missing report .*6_corner_fast.rpt"):
        figures(folder)


def test_figures_empty_report_fails(tmp_path, cases):
    folder = flow_folder(tmp_path, cases)
    (folder / "logs" / DESIGN / "5_2_route.log").write_text("\n")
    with pytest.raises(FlowReportError, match="empty report"):
        figures(folder)


def test_figures_clocks_differ_fails(tmp_path, cases):
    folder = flow_folder(tmp_path, cases)
    fast = folder / "reports" / DESIGN / "6_corner_fast.rpt"
    fast.write_text(fast.read_text().replace("fb_clk                   10.00", "fb_clk                   10.40"))
    with pytest.raises(FlowReportError, match="differ"):
        figures(folder)
