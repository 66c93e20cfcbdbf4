from pathlib import Path

import pytest

from scripts import flow

CASES = Path(__file__).parent / "cases"


def case(name):
    return (CASES / f"flow_report_{name}.log").read_text()


def test_routed_report_gives_its_figures():
    text = case("slow")
    assert flow.worst_slack(text) == pytest.approx(0.914)
    assert flow.route_violations(text) == 0


def test_negative_slack_and_violations_keep_their_values():
    text = case("violated")
    assert flow.worst_slack(text) == pytest.approx(-0.042)
    assert flow.route_violations(text) == 5


@pytest.mark.parametrize("name", ["setup_worse", "hold_worse"])
def test_worst_of_setup_and_hold(name):
    assert flow.worst_slack(case(name)) == pytest.approx(1.25)


@pytest.mark.parametrize("name", ["garbled_slack", "unconstrained"])
def test_garbled_or_infinite_slack_fails(name):
    with pytest.raises(ValueError):
        flow.worst_slack(case(name))


def test_garbled_count_fails():
    with pytest.raises(ValueError):
        flow.route_violations(case("garbled_count"))


@pytest.mark.parametrize("line", ["worst slack max", "worst slack min"])
def test_missing_slack_line_fails(line):
    text = "\n".join(row for row in case("slow").splitlines() if not row.startswith(line))
    with pytest.raises(ValueError):
        flow.worst_slack(text)


@pytest.mark.parametrize("line", ["detailed-route violations", "[INFO ANT-0001]"])
def test_missing_count_line_fails(line):
    text = "\n".join(row for row in case("slow").splitlines() if not row.startswith(line))
    with pytest.raises(ValueError):
        flow.route_violations(text)


def test_two_reports_in_one_fail():
    text = case("slow") + case("violated")
    with pytest.raises(ValueError):
        flow.worst_slack(text)
    with pytest.raises(ValueError):
        flow.route_violations(text)


def test_failed_command_raises(tmp_path):
    with pytest.raises(RuntimeError):
        flow.run_logged(["false"], tmp_path / "false.log")


def test_main_prints_the_three_figures(monkeypatch, capsys):
    reports = {"slow": case("slow"), "fast": case("violated")}
    monkeypatch.setattr(flow, "run_flow", lambda: None)
    monkeypatch.setattr(flow, "report", reports.get)
    assert flow.main() == 0
    assert capsys.readouterr().out.splitlines() == [
        "slack_slow_ns = 0.914",
        "slack_fast_ns = -0.042",
        "route_violations = 0",
    ]


def failed_flow():
    raise RuntimeError("make exited with 2")


@pytest.mark.parametrize("stub", [
    {"run_flow": failed_flow},
    {"run_flow": lambda: None, "report": lambda corner: case("garbled_slack")},
    {"run_flow": lambda: None, "report": lambda corner: ""},
])
def test_main_prints_no_figure_when_a_step_fails(monkeypatch, capsys, stub):
    for name, function in stub.items():
        monkeypatch.setattr(flow, name, function)
    assert flow.main() == 1
    assert capsys.readouterr().out == ""
