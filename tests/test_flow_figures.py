import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "flow" / "figures.py"
CASES = ROOT / "tests" / "cases"


def run(timing="flow_timing_slow_worst.rpt", route="flow_route_clean.log", metrics="flow_metrics.json"):
    arguments = [sys.executable, str(SCRIPT), str(CASES / timing), str(CASES / route), str(CASES / metrics)]
    done = subprocess.run(arguments, capture_output=True, text=True)
    figures = {}
    for line in done.stdout.splitlines():
        name, value = line.split("=")
        figures[name.strip()] = float(value)
    return done.returncode, figures


def test_known_report():
    code, figures = run()
    assert code == 0
    assert figures == {"setup_slack_ns": pytest.approx(0.9009, abs=1e-6),
                       "hold_slack_ns": pytest.approx(0.1234, abs=1e-6),
                       "route_violations": 0,
                       "cells": 1097,
                       "area_um2": pytest.approx(9346.5, abs=0.05)}


def test_worst_at_the_fast_corner_and_last_group():
    code, figures = run(timing="flow_timing_fast_worst.rpt")
    assert code == 0
    assert figures["setup_slack_ns"] == pytest.approx(-0.25, abs=1e-6)
    assert figures["hold_slack_ns"] == pytest.approx(0.042, abs=1e-6)


def test_violations_of_the_last_iteration():
    code, figures = run(route="flow_route_left.log")
    assert code == 0
    assert figures["route_violations"] == 3


@pytest.mark.parametrize("timing", ["flow_timing_missing_section.rpt", "flow_timing_garbled.rpt",
                                    "flow_timing_unconstrained.rpt", "flow_timing_partial_parasitics.rpt",
                                    "flow_timing_no_paths.rpt", "flow_timing_empty.rpt", "no_such_report.rpt"])
def test_bad_timing_report_fails(timing):
    code, figures = run(timing=timing)
    assert code != 0
    assert figures == {}


@pytest.mark.parametrize("route", ["flow_route_unfinished.log", "flow_route_no_count.log", "no_such_route.log"])
def test_bad_route_log_fails(route):
    code, figures = run(route=route)
    assert code != 0
    assert figures == {}


@pytest.mark.parametrize("metrics", ["flow_metrics_no_area.json", "flow_route_clean.log", "no_such_metrics.json"])
def test_bad_metrics_fail(metrics):
    code, figures = run(metrics=metrics)
    assert code != 0
    assert figures == {}
