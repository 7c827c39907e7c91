import os
import subprocess
import sys
from pathlib import Path

import pytest

from dsm.flow import FlowError, read_report, route_violations, worst_slack

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"


def case(name):
    return (CASES / name).read_text()


def swap_corners(text):
    return text.replace(" slow = ", " corner = ").replace(" fast = ", " slow = ").replace(
        " corner = ", " fast = ")


# REPORT SESSION

def test_report_case():
    slacks, counts = read_report(case("flow_report.log"))
    assert slacks["setup", "slow"] == 61.3578
    assert slacks["hold", "fast"] == 0.0972
    assert worst_slack(slacks, "setup") == 61.3578
    assert worst_slack(slacks, "hold") == 0.0972
    assert counts == {"cells": 1093, "cell_area_um2": 9178.8}


def test_worst_slack_in_either_order():
    slacks, _ = read_report(swap_corners(case("flow_report.log")))
    assert slacks["setup", "fast"] == 61.3578
    assert worst_slack(slacks, "setup") == 61.3578
    assert worst_slack(slacks, "hold") == 0.0972


def test_negative_slack_is_the_worst():
    text = case("flow_report.log").replace("hold_slack slow = 0.7641", "hold_slack slow = -0.0310")
    slacks, _ = read_report(text)
    assert worst_slack(slacks, "hold") == -0.031


@pytest.mark.parametrize("old, new", [
    ("hold_slack fast = 0.0972\n", ""),
    ("cells = 1093\n", ""),
    ("hold_slack fast = 0.0972", "hold_slack fast = INF"),
    ("hold_slack fast = 0.0972", "hold_slack fast = nan"),
    ("setup_slack slow = 61.3578", "setup_slack slow = 61.3.578"),
    ("setup_slack fast = 69.1586", "setup_slack typical = 69.1586"),
    ("cells = 1093\n", "cells = 1093\nhold_slack slow = 0.5\n"),
])
def test_report_missing_or_garbled(old, new):
    text = case("flow_report.log")
    assert old in text
    with pytest.raises(FlowError):
        read_report(text.replace(old, new))


def test_empty_report():
    with pytest.raises(FlowError):
        read_report("")


# DETAILED ROUTING

def test_route_clean():
    assert route_violations(case("flow_route_clean.log"), "") == 0


def test_route_with_violations_left():
    assert route_violations(case("flow_route_left.log"), case("flow_route_left.rpt")) == 3


@pytest.mark.parametrize("log_old, log_new, report", [
    ("[INFO DRT-0198] Complete detail routing.\n", "", ""),
    ("Number of violations = 0.", "Number of violations = O.", ""),
    ("Number of violations = 0.", "Number of violations = .", ""),
    ("Number of violations", "Violations", ""),
    ("", "", "violation type: Short\n\tsrcs: net:a net:b\n"),
])
def test_route_missing_or_garbled(log_old, log_new, report):
    log = case("flow_route_clean.log").replace(log_old, log_new) if log_old else case(
        "flow_route_clean.log")
    with pytest.raises(FlowError):
        route_violations(log, report)


def test_route_report_disagrees_with_log():
    report = "\n".join(case("flow_route_left.rpt").splitlines()[:6])
    with pytest.raises(FlowError):
        route_violations(case("flow_route_left.log"), report)


# FLOW

def test_flow_fails_without_the_flow(tmp_path):
    env = dict(os.environ, FLOW_HOME=str(tmp_path / "none"), SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, "-m", "dsm.flow"], cwd=ROOT, env=env,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "FLOW_HOME" in result.stderr
