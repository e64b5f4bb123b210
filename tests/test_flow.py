import pytest

from measure.flow import (DRC_COUNT, FINISH_LOG, FINISH_REPORT, ROUTE_LOG, ROUTE_REPORT, corner_slack, final_figures,
                          main, measure, route_violations)
from measure.waveform import MeasurementError


def route_log(counts):
    lines = ["[INFO DRT-0195] Start 0th optimization iteration."]
    for count in counts:
        lines += ["    Completing 100% with violations.", f"[INFO DRT-0199]   Number of violations = {count}."]
    return "\n".join(lines + ["Total wire length = 1129 um."]) + "\n"


def drc_report(count):
    entry = "violation type: Metal Spacing\n\tsrcs: net:dec net:VSS\n\tbbox = (42.63, 13.76) - (42.88, 13.94) on Layer met3\n"
    return entry * count


def timing_report(setup, hold):
    return (
        "[INFO RCX-0443] 98 nets finished\n"
        "Startpoint: code[0] (rising edge-triggered flip-flop clocked by clk)\n"
        "                                        3.5571   slack (MET)\n"
        f"worst slack max {setup}\n"
        f"worst slack min {hold}\n"
    )


def flow_folder(path, counts=(5, 0), listed=0, slow=(3.5, 0.4), fast=(5.2, 0.1)):
    for name, text in ((ROUTE_LOG, route_log(counts)), (ROUTE_REPORT, drc_report(listed))):
        (path / name).parent.mkdir(parents=True, exist_ok=True)
        (path / name).write_text(text)
    (path / "timing").mkdir(exist_ok=True)
    for corner, (setup, hold) in (("slow", slow), ("fast", fast)):
        (path / "timing" / f"{corner}.rpt").write_text(timing_report(setup, hold))
    return path


# ROUTING

def test_last_violation_count_is_taken(tmp_path):
    (tmp_path / "route.log").write_text(route_log([12, 4, 0]))
    (tmp_path / "drc.rpt").write_text("")
    assert route_violations(tmp_path / "route.log", tmp_path / "drc.rpt") == 0


def test_violations_left_are_counted(tmp_path):
    (tmp_path / "route.log").write_text(route_log([12, 3]))
    (tmp_path / "drc.rpt").write_text(drc_report(3))
    assert route_violations(tmp_path / "route.log", tmp_path / "drc.rpt") == 3


def test_log_and_report_that_disagree_fail(tmp_path):
    (tmp_path / "route.log").write_text(route_log([12, 0]))
    (tmp_path / "drc.rpt").write_text(drc_report(2))
    with pytest.raises(MeasurementError, match="lists 2"):
        route_violations(tmp_path / "route.log", tmp_path / "drc.rpt")


def test_missing_or_garbled_route_log_fails(tmp_path):
    (tmp_path / "drc.rpt").write_text("")
    with pytest.raises(MeasurementError, match="missing"):
        route_violations(tmp_path / "route.log", tmp_path / "drc.rpt")
    (tmp_path / "route.log").write_text("[INFO DRT-0195] Start 0th optimization iteration.\n")
    with pytest.raises(MeasurementError, match="no violation count"):
        route_violations(tmp_path / "route.log", tmp_path / "drc.rpt")
    (tmp_path / "route.log").write_text(route_log(["4x"]))
    with pytest.raises(MeasurementError, match="not a number"):
        route_violations(tmp_path / "route.log", tmp_path / "drc.rpt")


def test_missing_drc_report_fails(tmp_path):
    (tmp_path / "route.log").write_text(route_log([0]))
    with pytest.raises(MeasurementError, match="missing"):
        route_violations(tmp_path / "route.log", tmp_path / "drc.rpt")


# TIMING

def test_setup_and_hold_of_a_known_report(tmp_path):
    (tmp_path / "slow.rpt").write_text(timing_report("3.5571", "0.3954"))
    assert corner_slack(tmp_path / "slow.rpt") == (3.5571, 0.3954)


def test_garbled_timing_report_fails(tmp_path):
    path = tmp_path / "slow.rpt"
    path.write_text(timing_report("INF", "0.3954"))
    with pytest.raises(MeasurementError, match="nothing was timed"):
        corner_slack(path)
    path.write_text(timing_report("3.55.71", "0.3954"))
    with pytest.raises(MeasurementError, match="not a number"):
        corner_slack(path)
    path.write_text("worst slack max 3.5571\n")
    with pytest.raises(MeasurementError, match="no worst min"):
        corner_slack(path)
    path.write_text(timing_report("3.5571", "0.3954") + "worst slack max 2.0\n")
    with pytest.raises(MeasurementError, match="twice"):
        corner_slack(path)


def test_unconstrained_endpoints_fail(tmp_path):
    path = tmp_path / "slow.rpt"
    path.write_text("Warning: There are 11 unconstrained endpoints.\n" + timing_report("3.5571", "0.3954"))
    with pytest.raises(MeasurementError, match="unconstrained"):
        corner_slack(path)


def test_missing_timing_report_fails(tmp_path):
    with pytest.raises(MeasurementError, match="missing"):
        corner_slack(tmp_path / "fast.rpt")


# FIGURES

def test_worst_corner_in_both_orders(tmp_path):
    figures, _ = measure(flow_folder(tmp_path, slow=(3.5, 0.4), fast=(5.2, 0.1)))
    assert (figures["setup_slack_ns"], figures["hold_slack_ns"]) == (3.5, 0.1)
    assert (figures["setup_slack_fast_ns"], figures["hold_slack_slow_ns"]) == (5.2, 0.4)
    figures, _ = measure(flow_folder(tmp_path, slow=(5.2, 0.1), fast=(3.5, 0.4)))
    assert (figures["setup_slack_ns"], figures["hold_slack_ns"]) == (3.5, 0.1)
    assert (figures["setup_slack_slow_ns"], figures["hold_slack_fast_ns"]) == (5.2, 0.4)


def test_negative_slack_is_kept(tmp_path):
    figures, _ = measure(flow_folder(tmp_path, slow=(-0.25, 0.4), fast=(5.2, -0.02)))
    assert (figures["setup_slack_ns"], figures["hold_slack_ns"]) == (-0.25, -0.02)


def test_flow_prints_its_figures(tmp_path, capsys):
    assert main(["--dir", str(flow_folder(tmp_path, counts=(7, 2), listed=2))]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert printed["route_violations"] == "2"
    assert float(printed["setup_slack_ns"]) == 3.5
    assert float(printed["hold_slack_ns"]) == 0.1


def test_flow_with_a_corner_missing_prints_no_figure(tmp_path, capsys):
    (flow_folder(tmp_path) / "timing" / "fast.rpt").unlink()
    assert main(["--dir", str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert " = " not in captured.out
    assert "fast.rpt is missing" in captured.err


# FINAL REPORTS

FINISH = """finish report_worst_slack
--------------------------------------------------------------------------
worst slack max 3.58

finish report_clock_min_period
--------------------------------------------------------------------------
clk period_min = 6.42 fmax = 155.74

Corner: fast
Fanout     Cap    Slew   Delay    Time   Description

finish report_power
--------------------------------------------------------------------------
Corner: slow
Group                  Internal  Switching    Leakage      Total
                          Power      Power      Power      Power (Watts)
----------------------------------------------------------------
Sequential             5.00e-05   1.00e-05   3.00e-07   6.03e-05  43.1%
Total                  1.00e-04   3.90e-05   7.13e-07   1.40e-04 100.0%
Corner: fast
Group                  Internal  Switching    Leakage      Total
Total                  1.45e-04   5.80e-05   4.94e-08   2.03e-04 100.0%
"""


def final_folder(path, drc="0\n"):
    flow_folder(path)
    for name, text in ((FINISH_REPORT, FINISH), (FINISH_LOG, "Design area 1032 um^2 59% utilization.\n"), (DRC_COUNT, drc)):
        (path / name).parent.mkdir(parents=True, exist_ok=True)
        (path / name).write_text(text)
    return path


def test_final_figures_of_known_reports(tmp_path):
    figures = final_figures(final_folder(tmp_path, drc="3\n"))
    assert figures["klayout_drc_violations"] == 3
    assert figures["final_worst_slack_ns"] == 3.58
    assert figures["final_period_min_ns"] == 6.42
    assert figures["final_power_slow_uw"] == pytest.approx(140.0)
    assert figures["final_power_fast_uw"] == pytest.approx(203.0)
    assert (figures["final_area_um2"], figures["final_utilization_pct"]) == (1032.0, 59.0)


def test_garbled_drc_count_fails(tmp_path):
    with pytest.raises(MeasurementError, match="KLayout DRC count"):
        final_figures(final_folder(tmp_path, drc="grep: 6_drc.lyrdb: No such file\n"))
    (tmp_path / DRC_COUNT).unlink()
    with pytest.raises(MeasurementError, match="missing"):
        final_figures(tmp_path)


def test_final_report_without_power_fails(tmp_path):
    final_folder(tmp_path)
    (tmp_path / FINISH_REPORT).write_text(FINISH.partition("finish report_power")[0])
    with pytest.raises(MeasurementError, match="no power at the slow corner"):
        final_figures(tmp_path)
