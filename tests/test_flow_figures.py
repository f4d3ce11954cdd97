"""Tests of the sequencer flow's figures."""

import json
import subprocess
import sys
from pathlib import Path

import pytest

from flow import figures
from flow.figures import FigureError

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
LIBERTY = CASES / "flow_cells.lib"
INSTANCES = CASES / "flow_instances.txt"


def timing_log(setup, hold, library="flow_cells", unannotated=0, setup_check=""):
    return (f"Found {unannotated} unannotated drivers.\n"
            "Found 0 partially unannotated drivers.\n"
            f"check_setup begin\n{setup_check}check_setup end\n"
            f"liberty: {library}\n"
            f"worst slack max {setup}\n"
            f"worst slack min {hold}\n")


# Known answers

def test_leakage_takes_the_mean_of_the_states_in_nanowatts():
    cells = figures.liberty_cells(LIBERTY)
    assert cells["two_state"] == pytest.approx(0.2)
    assert cells["stateless"] == pytest.approx(0.05)
    assert cells["filler"] == 0


def test_leakage_sums_every_placed_instance():
    cells = figures.liberty_cells(LIBERTY)
    masters = figures.placed_masters(INSTANCES)
    assert len(masters) == 6
    assert figures.leakage(masters, cells, "case") == pytest.approx(0.45)


def test_leakage_follows_the_library_unit(tmp_path):
    text = LIBERTY.read_text().replace('"1pW"', '"1nW"')
    path = tmp_path / "nanowatt.lib"
    path.write_text(text)
    assert figures.liberty_cells(path)["two_state"] == pytest.approx(200)


@pytest.mark.parametrize("setup, hold, worst", [(24.02, 0.43, 0.43), (0.2, 5.0, 0.2), (3.0, -0.1, -0.1)])
def test_slack_is_the_worse_of_setup_and_hold(setup, hold, worst):
    assert figures.worst_slack(timing_log(setup, hold), "case", "flow_cells") == pytest.approx(worst)


def test_route_violations_come_from_the_last_count(tmp_path):
    path = tmp_path / "route.json"
    path.write_text(json.dumps({"detailedroute__route__drc_errors__iter:0": 3,
                                "detailedroute__route__drc_errors": 2}))
    assert figures.route_violations(path) == 2


def test_the_script_prints_every_figure(tmp_path):
    metrics = tmp_path / "route.json"
    metrics.write_text(json.dumps({"detailedroute__route__drc_errors": 0}))
    slow = tmp_path / "slow.log"
    slow.write_text(timing_log(24.0, 0.43))
    fast = tmp_path / "fast.log"
    fast.write_text(timing_log(20.0, 0.15))
    run = subprocess.run(
        [sys.executable, "flow/figures.py", "--route-metrics", str(metrics),
         "--slow-timing", str(slow), "--fast-timing", str(fast), "--instances", str(INSTANCES),
         "--slow-liberty", str(LIBERTY), "--fast-liberty", str(LIBERTY), "--typical-liberty", str(LIBERTY)],
        cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    lines = run.stdout.splitlines()
    assert "route_violations = 0" in lines
    assert "slack_slow_ns = 0.4300" in lines
    assert "slack_fast_ns = 0.1500" in lines
    assert "sequencer_leakage_slow_nw = 0.450" in lines
    assert "figures: 3 cells of 14.5 um2 and 3 fill cells placed" in lines


# Missing or garbled input

def test_a_cell_missing_from_the_liberty_fails():
    cells = figures.liberty_cells(LIBERTY)
    with pytest.raises(FigureError, match="no Liberty data for sg13g2_inv_1"):
        figures.leakage([("sg13g2_inv_1", "CORE", 1.0)], cells, "case")


@pytest.mark.parametrize("old, new, message", [
    ("value : 300;", "value : 3O0;", "not a number"),
    ('leakage_power_unit : "1pW";', "", "no leakage_power_unit"),
    ("cell_leakage_power : 50;", "", "stateless has no leakage values"),
])
def test_a_garbled_liberty_fails(tmp_path, old, new, message):
    path = tmp_path / "garbled.lib"
    path.write_text(LIBERTY.read_text().replace(old, new))
    with pytest.raises(FigureError, match=message):
        figures.liberty_cells(path)


@pytest.mark.parametrize("text, message", [
    (timing_log(24.0, 0.43).replace("worst slack min 0.43\n", ""), "0 lines of worst slack min"),
    (timing_log(24.0, 0.43) + "worst slack min 0.50\n", "2 lines of worst slack min"),
    (timing_log("24.0", "0.4x3"), "not a number"),
    (timing_log(24.0, "INF"), "not a number"),
    (timing_log(1e30, 0.43), "no max path is timed"),
    (timing_log(24.0, 0.43, unannotated=4), "without parasitics"),
    (timing_log(24.0, 0.43, library="flow_cells other"), "expected flow_cells alone"),
    (timing_log(24.0, 0.43).split("\n", 2)[2], "no parasitic annotation report"),
    (timing_log(24.0, 0.43, setup_check="Warning: There are 2 unconstrained endpoints.\n"),
     "unconstrained endpoints"),
    (timing_log(24.0, 0.43).replace("check_setup end\n", ""), "no check_setup report"),
    ("[WARNING STA-0437] -from, -through or -to required.\n" + timing_log(24.0, 0.43), "STA-0437"),
    ("", "libraries loaded"),
])
def test_a_garbled_timing_log_fails(text, message):
    with pytest.raises(FigureError, match=message):
        figures.worst_slack(text, "case", "flow_cells")


@pytest.mark.parametrize("content, message", [
    ("{}", "no detailedroute__route__drc_errors"),
    ('{"detailedroute__route__drc_errors": "0"}', "not a count"),
    ('{"detailedroute__route__drc_errors": 0', "unreadable metrics"),
])
def test_garbled_route_metrics_fail(tmp_path, content, message):
    path = tmp_path / "route.json"
    path.write_text(content)
    with pytest.raises(FigureError, match=message):
        figures.route_violations(path)


def test_a_garbled_instance_line_fails(tmp_path):
    path = tmp_path / "instances.txt"
    path.write_text("_1_ two_state CORE\n")
    with pytest.raises(FigureError, match="expected 'instance master type area'"):
        figures.placed_masters(path)


def test_the_script_fails_without_a_timing_log(tmp_path):
    metrics = tmp_path / "route.json"
    metrics.write_text(json.dumps({"detailedroute__route__drc_errors": 0}))
    run = subprocess.run(
        [sys.executable, "flow/figures.py", "--route-metrics", str(metrics),
         "--slow-timing", str(tmp_path / "missing.log"), "--fast-timing", str(tmp_path / "missing.log"),
         "--instances", str(INSTANCES), "--slow-liberty", str(LIBERTY), "--fast-liberty", str(LIBERTY),
         "--typical-liberty", str(LIBERTY)],
        cwd=ROOT, capture_output=True, text=True)
    assert run.returncode != 0
    assert "unreadable timing log" in run.stderr
    assert "slack_slow_ns" not in run.stdout
