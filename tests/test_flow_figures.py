import shutil
from pathlib import Path

import pytest

from flow import figures

CASES = Path(__file__).parent / "cases"


def case(name):
    return (CASES / name).read_text()


def work_home(tmp_path):
    """A flow run's folders with the reports of the cases."""
    logs = tmp_path / "logs" / figures.STAGE
    reports = tmp_path / "reports" / figures.STAGE
    logs.mkdir(parents=True)
    reports.mkdir(parents=True)
    shutil.copy(CASES / "flow_route_metrics.json", logs / "5_2_route.json")
    for corner in figures.CORNERS:
        (reports / f"timing_{corner}_check.rpt").write_text("")
        shutil.copy(CASES / "flow_setup.rpt", reports / f"timing_{corner}_setup.rpt")
        shutil.copy(CASES / "flow_hold_violated.rpt", reports / f"timing_{corner}_hold.rpt")
    return tmp_path


def test_worst_setup_slack_over_path_groups():
    assert figures.worst_slack(case("flow_setup.rpt")) == pytest.approx(3.4743)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_slack_in_either_order(order):
    lines = ["    0.2814   slack (MET)", "   -0.0609   slack (VIOLATED)", "    1.5000   slack (MET)"][::order]
    assert figures.worst_slack("\n".join(lines)) == pytest.approx(-0.0609)


def test_violated_hold_slack_is_negative():
    assert figures.worst_slack(case("flow_hold_violated.rpt")) == pytest.approx(-0.0609)


def test_route_violations_after_the_last_pass():
    assert figures.route_violations(case("flow_route_metrics.json")) == 2


def test_cut_timing_report_raises():
    with pytest.raises(figures.ReportError):
        figures.worst_slack(case("flow_setup_cut.rpt"))


def test_cut_route_metrics_raise():
    with pytest.raises(figures.ReportError):
        figures.route_violations(case("flow_route_metrics_cut.json"))


def test_slack_against_its_status_raises():
    text = case("flow_hold_violated.rpt").replace("-0.0609   slack (VIOLATED)", "-0.0609   slack (MET)")
    with pytest.raises(figures.ReportError):
        figures.worst_slack(text)


def test_unclean_check_setup_raises():
    with pytest.raises(figures.ReportError):
        figures.check_clean("Warning: There is 1 unconstrained endpoint.\n  tone_en\n")


def test_prints_five_figures(tmp_path, capsys):
    assert figures.main([str(work_home(tmp_path))]) == 0
    assert capsys.readouterr().out.splitlines() == [
        "route_violations = 2",
        "setup_slack_slow_ns = 3.4743",
        "hold_slack_slow_ns = -0.0609",
        "setup_slack_fast_ns = 3.4743",
        "hold_slack_fast_ns = -0.0609",
    ]


def test_missing_report_prints_nothing_and_fails(tmp_path, capsys):
    work = work_home(tmp_path)
    (work / "reports" / figures.STAGE / "timing_fast_hold.rpt").unlink()
    assert figures.main([str(work)]) == 1
    assert capsys.readouterr().out == ""
