import re
from pathlib import Path

import pytest

from clasp import sar_flow
from clasp.measure import MeasureError
from clasp.sar_flow import constraint_warnings, flow_variables, paths, route_violations, worst_slack

CASES = Path(__file__).resolve().parent / "cases"
ROOT = Path(__file__).resolve().parent.parent


def case(name):
    return (CASES / name).read_text()


# route log

def test_route_count_is_the_last_pass():
    assert route_violations(case("sar_route.log")) == 0


def test_route_count_left_after_the_last_pass():
    log = case("sar_route.log").replace("Number of violations = 0.", "Number of violations = 3.")
    assert route_violations(log) == 3


def test_route_log_without_a_count_fails():
    log = case("sar_route.log").replace("Number of violations", "Number of shapes")
    with pytest.raises(MeasureError):
        route_violations(log)


def test_route_log_cut_before_the_router_finished_fails():
    log = case("sar_route.log")
    with pytest.raises(MeasureError):
        route_violations(log[:log.index("[INFO DRT-0198]")])


def test_garbled_route_count_fails():
    log = case("sar_route.log").replace("Number of violations = 0.", "Number of violations = none.")
    with pytest.raises(MeasureError):
        route_violations(log)


# timing reports

def test_setup_paths_of_both_groups():
    assert paths(case("sar_setup_slow.rpt")) == [("asynchronous", "max", pytest.approx(2999.0144, abs=1e-6)),
                                                   ("clk", "max", pytest.approx(2998.7847, abs=1e-6))]


def test_worst_setup_is_the_second_path():
    assert worst_slack(case("sar_setup_slow.rpt"), "max") == pytest.approx(2998.7847, abs=1e-6)


def test_worst_hold_is_the_second_path():
    assert worst_slack(case("sar_hold_fast.rpt"), "min") == pytest.approx(0.1154, abs=1e-6)


def test_violated_hold_is_negative_and_first():
    assert worst_slack(case("sar_hold_violated.rpt"), "min") == pytest.approx(-0.0041, abs=1e-6)


def test_hold_report_taken_for_setup_fails():
    with pytest.raises(MeasureError):
        worst_slack(case("sar_hold_fast.rpt"), "max")


def test_missing_path_group_fails():
    report = case("sar_hold_fast.rpt")
    clock_only = report[report.index("Startpoint: fuse_code[4]"):]
    assert worst_slack(clock_only, "min", groups=("clk",)) == pytest.approx(0.1154, abs=1e-6)
    with pytest.raises(MeasureError):
        worst_slack(clock_only, "min")


def test_unconstrained_design_fails():
    with pytest.raises(MeasureError):
        worst_slack("No paths found.\n", "max")
    with pytest.raises(MeasureError):
        worst_slack("", "min")


def test_report_cut_inside_a_path_fails():
    with pytest.raises(MeasureError):
        worst_slack(case("sar_setup_garbled.rpt"), "max")


def test_slack_with_the_wrong_verdict_fails():
    report = case("sar_hold_fast.rpt").replace("0.1154   slack (MET)", "-0.1154   slack (MET)")
    with pytest.raises(MeasureError):
        worst_slack(report, "min")


def test_unparsed_slack_fails():
    report = case("sar_hold_fast.rpt").replace("0.1154   slack (MET)", "0.1l54   slack (MET)")
    with pytest.raises(MeasureError):
        worst_slack(report, "min")


def test_clean_check_setup_passes():
    constraint_warnings("\n")


def test_ports_without_delays_fail():
    with pytest.raises(MeasureError, match="input ports missing set_input_delay"):
        constraint_warnings(case("sar_check_setup_unconstrained.rpt"))


# constraints

def test_every_input_but_the_clock_has_a_delay():
    rtl = (ROOT / "rtl" / "clasp_sar.sv").read_text()
    inputs = set(re.findall(r"^\s*input\s+logic\s+(?:\[\d+:\d+\]\s+)?(\w+)", rtl, re.M))
    sdc = (ROOT / "flow" / "constraint.sdc").read_text()
    lists = re.findall(r"get_ports (?:\{([^}]*)\}|(\w+))", sdc)
    named = {port.removesuffix("[*]") for braced, single in lists for port in (braced or single).split()}
    assert len(inputs) == 8
    assert inputs - {"clk"} <= named


# flow

def test_flow_variables():
    text = "SLOW_LIB_FILES: /lib/slow.lib /lib/io_slow.lib \nRESULTS_DIR: /run/results \n"
    values = flow_variables(text, ["SLOW_LIB_FILES", "RESULTS_DIR"])
    assert values == {"SLOW_LIB_FILES": ["/lib/slow.lib", "/lib/io_slow.lib"], "RESULTS_DIR": ["/run/results"]}


def test_empty_flow_variable_fails():
    with pytest.raises(MeasureError):
        flow_variables("SLOW_LIB_FILES: \nRESULTS_DIR: /run/results\n", ["SLOW_LIB_FILES", "RESULTS_DIR"])


def test_failed_flow_prints_no_figure(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "nokit"))
    assert sar_flow.main([str(tmp_path / "run")]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "flow stopped" in captured.err


def test_missing_run_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert sar_flow.main([]) == 1
    assert capsys.readouterr().out == ""


def fake_openroad(folder, monkeypatch, body):
    tool = folder / "bin" / "openroad"
    tool.parent.mkdir()
    tool.write_text("#!/bin/sh\n" + body)
    tool.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tool.parent}:{Path('/usr/bin')}:{Path('/bin')}")


def test_missing_hold_report_fails(tmp_path, monkeypatch):
    fake_openroad(tmp_path, monkeypatch, f': > "$CLASP_REPORTS/check_setup.rpt"\n'
                                         f'cp {CASES / "sar_setup_slow.rpt"} "$CLASP_REPORTS/setup.rpt"\n')
    with pytest.raises(OSError):
        sar_flow.time_corner(tmp_path, "slow", ["slow.lib"], tmp_path)


def test_timer_that_stops_fails(tmp_path, monkeypatch):
    fake_openroad(tmp_path, monkeypatch, "exit 1\n")
    with pytest.raises(MeasureError):
        sar_flow.time_corner(tmp_path, "fast", ["fast.lib"], tmp_path)


def test_corner_figures_from_the_reports(tmp_path, monkeypatch):
    fake_openroad(tmp_path, monkeypatch, f': > "$CLASP_REPORTS/check_setup.rpt"\n'
                                         f'cp {CASES / "sar_setup_slow.rpt"} "$CLASP_REPORTS/setup.rpt"\n'
                                         f'cp {CASES / "sar_hold_violated.rpt"} "$CLASP_REPORTS/hold.rpt"\n')
    figures = sar_flow.time_corner(tmp_path, "slow", ["slow.lib"], tmp_path)
    assert figures == {"setup_slack_slow_ns": pytest.approx(2998.7847, abs=1e-6),
                       "hold_slack_slow_ns": pytest.approx(-0.0041, abs=1e-6)}
