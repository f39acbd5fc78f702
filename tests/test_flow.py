"""The flow's figure parser on report excerpts with known answers."""
import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("figures", ROOT / "flow" / "figures.py")
figures = importlib.util.module_from_spec(spec)
spec.loader.exec_module(figures)


def case(name):
    return (CASES / name).read_text()


def run(drc="flow_drc_clean.rpt", route_log="flow_route_clean.log", slow="flow_sta_hold_worse.log",
        fast="flow_sta_hold_worse.log"):
    command = [sys.executable, str(ROOT / "flow" / "figures.py"), "--drc", str(CASES / drc),
               "--route-log", str(CASES / route_log), "--slow", str(CASES / slow), "--fast", str(CASES / fast)]
    return subprocess.run(command, capture_output=True, text=True)


def printed(done):
    values = {}
    for line in done.stdout.splitlines():
        name, value = line.split(" = ")
        values[name] = float(value)
    return values


# route violations

def test_clean_report_counts_zero():
    assert figures.route_violations(case("flow_drc_clean.rpt")) == 0


def test_report_counts_each_violation_once():
    assert figures.route_violations(case("flow_drc_three.rpt")) == 3


def test_garbled_drc_report_fails():
    with pytest.raises(figures.ReportError):
        figures.route_violations(case("flow_drc_garbled.rpt"))


def test_route_log_gives_last_iteration():
    assert figures.last_route_count(case("flow_route_clean.log")) == 0
    assert figures.last_route_count(case("flow_route_three.log")) == 3


# worst slack

def test_negative_hold_slack_keeps_sign_and_value():
    assert figures.worst_slack(case("flow_sta_hold_negative.log")) == pytest.approx(-0.123, abs=1e-9)


def test_setup_worse_than_hold():
    assert figures.worst_slack(case("flow_sta_setup_worse.log")) == pytest.approx(-1.5, abs=1e-9)


def test_hold_worse_than_setup():
    assert figures.worst_slack(case("flow_sta_hold_worse.log")) == pytest.approx(0.0615, abs=1e-9)


@pytest.mark.parametrize("name", ["flow_sta_garbled.log", "flow_sta_no_hold.log", "flow_sta_unconstrained.log",
                                  "flow_sta_warning.log"])
def test_bad_sta_log_fails(name):
    with pytest.raises(figures.ReportError):
        figures.worst_slack(case(name))


# command line

def test_prints_three_figures():
    done = run(drc="flow_drc_three.rpt", route_log="flow_route_three.log", slow="flow_sta_hold_negative.log",
               fast="flow_sta_setup_worse.log")
    assert done.returncode == 0, done.stderr
    assert printed(done) == {"route_violations": 3, "slack_slow_ns": pytest.approx(-0.123, abs=1e-9),
                             "slack_fast_ns": pytest.approx(-1.5, abs=1e-9)}


def test_missing_report_fails():
    done = run(fast="flow_sta_missing.log")
    assert done.returncode != 0
    assert "flow_sta_missing.log" in done.stderr
    assert done.stdout == ""


def test_garbled_report_fails():
    done = run(slow="flow_sta_garbled.log")
    assert done.returncode != 0
    assert done.stdout == ""


def test_report_and_route_log_must_agree():
    done = run(drc="flow_drc_clean.rpt", route_log="flow_route_three.log")
    assert done.returncode != 0
    assert "route log" in done.stderr
