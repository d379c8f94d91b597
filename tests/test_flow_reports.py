# =============================================================================
# test_flow_reports.py                tests of the routed flow's report readers
# =============================================================================

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "flow"
SCRIPT = ROOT / "flow" / "read_reports.py"

specification = importlib.util.spec_from_file_location("read_reports", SCRIPT)
reports = importlib.util.module_from_spec(specification)
specification.loader.exec_module(reports)


def run(slow, fast, drc="drc_clean.rpt", antennas="antennas_clean.log",
        log="route_clean.log"):
    return reports.main(["--slack", f"slow={CASES / slow}", "--slack", f"fast={CASES / fast}",
                         "--drc", str(CASES / drc), "--antennas", str(CASES / antennas),
                         "--route-log", str(CASES / log)])


# known answer
def test_slack_of_one_corner():
    slack = reports.read_slack(CASES / "slack_slow_hold.rpt", "slow")
    assert slack.setup == pytest.approx(2.6078, abs=1e-6)
    assert slack.hold == pytest.approx(0.3536, abs=1e-6)
    assert slack.worst == pytest.approx(0.3536, abs=1e-6)


def test_figures_of_a_routed_run(capsys):
    assert run("slack_slow_hold.rpt", "slack_fast_hold.rpt", "drc_two.rpt",
               "antennas_one.log", "route_dirty.log") == 0
    assert capsys.readouterr().out.splitlines() == ["slack_ns = 0.1177", "violations = 3"]


def test_clean_route_counts_zero():
    log = CASES / "route_clean.log"
    assert reports.read_drc(CASES / "drc_clean.rpt", log) == 0
    assert reports.read_antennas(CASES / "antennas_clean.log", log) == 0


# worst of corners and checks
@pytest.mark.parametrize("slow, fast, worst", [
    ("slack_slow_setup.rpt", "slack_fast_hold.rpt", 0.0830),
    ("slack_slow_hold.rpt", "slack_fast_hold.rpt", 0.1177),
    ("slack_slow_hold.rpt", "slack_fast_setup.rpt", 0.2870),
    ("slack_slow_negative.rpt", "slack_fast_negative.rpt", -0.3500),
    ("slack_slow_hold.rpt", "slack_fast_negative.rpt", -0.0510),
])
def test_worst_slack_in_both_orders(slow, fast, worst):
    slacks = [reports.read_slack(CASES / slow, "slow"), reports.read_slack(CASES / fast, "fast")]
    assert reports.worst_slack(slacks) == pytest.approx(worst, abs=1e-6)
    assert reports.worst_slack(slacks[::-1]) == pytest.approx(worst, abs=1e-6)


@pytest.mark.parametrize("case, corner, setup, hold", [
    ("slack_slow_setup.rpt", "slow", 0.0830, 1.2950),
    ("slack_slow_negative.rpt", "slow", 0.4020, -0.3500),
    ("slack_fast_negative.rpt", "fast", -0.0510, 1.2040),
])
def test_setup_and_hold_kept_apart(case, corner, setup, hold):
    slack = reports.read_slack(CASES / case, corner)
    assert (slack.setup, slack.hold) == pytest.approx((setup, hold), abs=1e-6)


# failures
@pytest.mark.parametrize("case, corner, message", [
    ("missing.rpt", "slow", "cannot read timing report"),
    ("slack_garbled.rpt", "slow", "is not a number"),
    ("slack_truncated.rpt", "slow", "no worst setup slack"),
    ("slack_unconstrained.rpt", "slow", "no constrained path"),
    ("slack_unannotated.rpt", "slow", "parasitics incomplete"),
    ("slack_picoseconds.rpt", "slow", "expected 1ns"),
    ("slack_repeated.rpt", "slow", "expected one"),
    ("slack_fast_hold.rpt", "slow", "expected 'slow'"),
])
def test_bad_timing_report_fails(case, corner, message):
    with pytest.raises(reports.ReportError, match=message):
        reports.read_slack(CASES / case, corner)


@pytest.mark.parametrize("report, log, message", [
    ("missing.rpt", "route_clean.log", "cannot read DRC report"),
    ("drc_garbled.rpt", "route_clean.log", "unexpected line"),
    ("drc_clean.rpt", "route_dirty.log", "the route log counts 2"),
    ("drc_two.rpt", "route_unfinished.log", "no violation count"),
    ("drc_clean.rpt", "missing.log", "cannot read route log"),
])
def test_bad_drc_report_fails(report, log, message):
    with pytest.raises(reports.ReportError, match=message):
        reports.read_drc(CASES / report, CASES / log)


@pytest.mark.parametrize("report, log, message", [
    ("missing.log", "route_clean.log", "cannot read antenna report"),
    ("antennas_clean.log", "route_dirty.log", "the route log counts 1"),
    ("antennas_one.log", "route_unfinished.log", "no antenna check"),
])
def test_bad_antenna_report_fails(report, log, message):
    with pytest.raises(reports.ReportError, match=message):
        reports.read_antennas(CASES / report, CASES / log)


def test_failure_prints_no_figure(capsys):
    assert run("slack_garbled.rpt", "slack_fast_hold.rpt") == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "read_reports:" in captured.err


def test_missing_report_prints_no_figure(capsys):
    assert run("slack_slow_hold.rpt", "slack_fast_hold.rpt", drc="missing.rpt") == 1
    assert capsys.readouterr().out == ""
