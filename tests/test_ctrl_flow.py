# Controller flow bench tests
from pathlib import Path

import pytest

from taiga import ctrl_flow
from taiga.ctrl_flow import FlowError

CASES = Path(__file__).parent / "cases" / "ctrl_flow"


def corner(setup, hold, **counts):
    figures = {"setup_slack": setup, "hold_slack": hold}
    figures |= {name: counts.get(name, 0) for name in ctrl_flow.COUNTS}
    return figures


def sta_log(**changes):
    lines = {"setup_slack": "4.95", "hold_slack": "0.36"} | {name: "0" for name in ctrl_flow.COUNTS}
    lines |= changes
    return "Found 0 unannotated drivers.\nFound 0 partially unannotated drivers.\n" + "".join(f"sta: {name} = {value}\n" for name, value in lines.items() if value is not None)


def test_reads_the_slow_corner_of_a_routed_run():
    figures = ctrl_flow.sta_figures((CASES / "sta_slow.log").read_text())
    assert figures["setup_slack"] == pytest.approx(5.0107, abs=1e-4)
    assert figures["hold_slack"] == pytest.approx(0.3890, abs=1e-4)
    assert all(figures[name] == 0 for name in ctrl_flow.COUNTS)


def test_reads_the_fast_corner_of_a_routed_run():
    figures = ctrl_flow.sta_figures((CASES / "sta_fast.log").read_text())
    assert figures["setup_slack"] == pytest.approx(6.3877, abs=1e-4)
    assert figures["hold_slack"] == pytest.approx(0.1025, abs=1e-4)


def test_keeps_the_sign_of_a_negative_slack():
    assert ctrl_flow.sta_figures(sta_log(hold_slack="-0.042"))["hold_slack"] == pytest.approx(-0.042)


@pytest.mark.parametrize("first, second", [("slow", "fast"), ("fast", "slow")])
def test_takes_the_worst_slack_of_each_kind_and_sums_the_counts(first, second):
    corners = {"slow": corner(4.1, 0.30, setup_violations=1, max_slew_violations=2),
               "fast": corner(6.2, 0.07, hold_violations=3, max_slew_violations=1)}
    figures = ctrl_flow.worst({first: corners[first], second: corners[second]})
    assert figures["setup_slack"] == pytest.approx(4.1)
    assert figures["hold_slack"] == pytest.approx(0.07)
    assert figures["setup_violations"] == 1
    assert figures["hold_violations"] == 3
    assert figures["max_slew_violations"] == 3


@pytest.mark.parametrize("changes, message", [
    ({"hold_slack": None}, "printed no hold_slack"),
    ({"max_fanout_violations": None}, "printed no max_fanout_violations"),
    ({"setup_slack": "INF"}, "no path was timed"),
    ({"setup_slack": "1e+30"}, "no path was timed"),
    ({"hold_slack": "nan"}, "no path was timed"),
    ({"setup_slack": "slack"}, "can't read setup_slack"),
    ({"max_cap_violations": "-1"}, "can't read max_cap_violations"),
    ({"setup_violations": "2.5"}, "can't read setup_violations"),
])
def test_a_missing_or_garbled_figure_fails(changes, message):
    with pytest.raises(FlowError, match=message):
        ctrl_flow.sta_figures(sta_log(**changes))


def test_a_figure_printed_twice_fails():
    with pytest.raises(FlowError, match="twice"):
        ctrl_flow.sta_figures(sta_log() + "sta: hold_slack = 0.5\n")


def test_an_empty_log_fails():
    with pytest.raises(FlowError, match="no parasitic annotation"):
        ctrl_flow.sta_figures("")


def test_a_log_without_figures_fails():
    with pytest.raises(FlowError, match="printed no setup_slack, hold_slack"):
        ctrl_flow.sta_figures("Found 0 unannotated drivers.\nFound 0 partially unannotated drivers.\n")


def test_drivers_without_parasitics_fail():
    log = sta_log().replace("Found 0 partially", "Found 2 partially")
    with pytest.raises(FlowError, match="0 drivers have no parasitics and 2 only some"):
        ctrl_flow.sta_figures(log)


@pytest.mark.parametrize("line", ["Warning 366: constraint.sdc line 31, port 'enx' not found.",
                                  "Error: constraint.sdc, 12 invalid command name \"set_lod\""])
def test_a_rejected_constraint_fails(line):
    with pytest.raises(FlowError, match="rejected a command"):
        ctrl_flow.sta_figures(line + "\n" + sta_log())


def test_the_false_path_to_pre_may_stay_unconstrained():
    log = sta_log() + "Warning: There is 1 unconstrained endpoint.\n  pre\n"
    assert ctrl_flow.sta_figures(log)["setup_slack"] == pytest.approx(4.95)


def test_an_unconstrained_output_fails():
    log = "Warning: There are 2 unconstrained endpoints.\n  en\n  pre\nStartpoint: dec\n" + sta_log()
    with pytest.raises(FlowError, match="unconstrained endpoints: en$"):
        ctrl_flow.sta_figures(log)


def test_counts_the_routing_violations_that_the_router_reports():
    assert ctrl_flow.routing_violations(CASES / "route_drc_two.rpt", CASES / "route_two.log") == 2


def test_a_clean_route_has_an_empty_report(tmp_path):
    report = tmp_path / "5_route_drc.rpt"
    report.write_text("")
    log = tmp_path / "5_2_route.log"
    log.write_text("[INFO DRT-0199]   Number of violations = 3.\n[INFO DRT-0199]   Number of violations = 0.\n")
    assert ctrl_flow.routing_violations(report, log) == 0


def test_a_missing_routing_report_fails(tmp_path):
    with pytest.raises(FlowError, match="no routing report"):
        ctrl_flow.routing_violations(tmp_path / "5_route_drc.rpt", CASES / "route_two.log")


def test_a_routing_log_without_a_total_fails(tmp_path):
    log = tmp_path / "5_2_route.log"
    log.write_text("[INFO DRT-0194] Start detail routing.\n")
    with pytest.raises(FlowError, match="no violation count"):
        ctrl_flow.routing_violations(CASES / "route_drc_two.rpt", log)


def test_a_report_that_disagrees_with_the_log_fails(tmp_path):
    report = tmp_path / "5_route_drc.rpt"
    report.write_text("")
    with pytest.raises(FlowError, match="counted 2 violations"):
        ctrl_flow.routing_violations(report, CASES / "route_two.log")


def test_a_tool_that_stops_fails(tmp_path):
    with pytest.raises(FlowError, match="exit code 3"):
        ctrl_flow.run(["sh", "-c", "echo partial; exit 3"], tmp_path / "tool.log")
    assert (tmp_path / "tool.log").read_text() == "partial\n"


def test_a_missing_tool_fails(tmp_path):
    with pytest.raises(FlowError, match="can't run"):
        ctrl_flow.run([str(tmp_path / "no_such_tool")], tmp_path / "tool.log")


def test_prints_each_count_then_the_figures(monkeypatch, tmp_path, capsys):
    figures = corner(4.95, 0.09, setup_violations=1, max_cap_violations=2) | {"routing_violations": 4}
    monkeypatch.setattr(ctrl_flow, "measure", lambda work: figures)
    assert ctrl_flow.main(["--work", str(tmp_path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[:6] == ["routing_violations = 4", "setup_violations = 1", "hold_violations = 0",
                         "max_slew_violations = 0", "max_cap_violations = 2", "max_fanout_violations = 0"]
    assert lines[6:] == ["setup_slack_ns = 4.9500", "hold_slack_ns = 0.0900", "violations = 7"]


def test_a_failed_run_prints_no_figure(monkeypatch, tmp_path, capsys):
    def measure(work):
        raise FlowError("no routing report")

    monkeypatch.setattr(ctrl_flow, "measure", measure)
    assert ctrl_flow.main(["--work", str(tmp_path)]) == 1
    output = capsys.readouterr()
    assert "=" not in output.out
    assert "ctrl_flow failed: no routing report" in output.err


def test_needs_a_run_folder(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert ctrl_flow.main([]) == 1
    assert "no run folder" in capsys.readouterr().err
