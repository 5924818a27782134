"""Cases of flow/figures.py: the slack and violation figures from small reports in tests/cases/flow_*."""
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "flow"))

import figures  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")


def case(name):
    return os.path.join(CASES, name)


def test_worst_of_two_libraries():
    fig = figures.figures([case("flow_sta_slow.txt"), case("flow_sta_fast.txt")], [case("flow_drc_clean.lyrdb")])
    assert fig["setup_slack_ns"] == pytest.approx(36.5028)
    assert fig["hold_slack_ns"] == pytest.approx(-0.0420)
    assert fig["drc_violations"] == 0


def test_worst_does_not_depend_on_order():
    a = figures.figures([case("flow_sta_fast.txt"), case("flow_sta_slow.txt")], [case("flow_drc_clean.lyrdb")])
    b = figures.figures([case("flow_sta_slow.txt"), case("flow_sta_fast.txt")], [case("flow_drc_clean.lyrdb")])
    assert a == b


def test_drc_items_counted_over_reports():
    fig = figures.figures([case("flow_sta_slow.txt")], [case("flow_drc_two.lyrdb"), case("flow_drc_clean.lyrdb")])
    assert fig["drc_violations"] == 2


@pytest.mark.parametrize("sta, drc", [
    ("flow_sta_no_hold.txt", "flow_drc_clean.lyrdb"),        # a report with a missing section
    ("flow_sta_unconstrained.txt", "flow_drc_clean.lyrdb"),  # an endpoint without a constraint
    ("flow_sta_inf.txt", "flow_drc_clean.lyrdb"),            # nothing timed: no finite slack
    ("flow_sta_slow.txt", "flow_drc_no_items.lyrdb"),        # a DRC report without its items
    ("flow_sta_slow.txt", "flow_missing.lyrdb"),             # no DRC report at all
])
def test_broken_report_fails(sta, drc):
    with pytest.raises(figures.FlowError):
        figures.figures([case(sta)], [case(drc)])


def test_no_report_fails():
    with pytest.raises(figures.FlowError):
        figures.figures([], [case("flow_drc_clean.lyrdb")])


def test_failure_prints_no_figure(capsys):
    rc = figures.main(["--sta", case("flow_sta_slow.txt"), case("flow_sta_no_hold.txt"),
                       "--drc", case("flow_drc_clean.lyrdb")])
    out = capsys.readouterr().out
    assert rc == 1
    assert "=" not in out and out.startswith("error:")


def test_good_reports_print_three_figures(capsys):
    rc = figures.main(["--sta", case("flow_sta_slow.txt"), case("flow_sta_fast.txt"),
                       "--drc", case("flow_drc_two.lyrdb")])
    lines = capsys.readouterr().out.splitlines()
    assert rc == 0
    assert lines == ["setup_slack_ns = 36.5028", "hold_slack_ns = -0.0420", "drc_violations = 2"]
