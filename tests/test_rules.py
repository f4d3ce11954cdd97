"""Tests of the layout rule script."""

import re
import subprocess
import sys
from pathlib import Path

import pytest

from cases import rule_layouts as layouts

ROOT = Path(__file__).parent.parent
SCRIPT = ROOT / "layout" / "rules.py"
LINE = re.compile(r"^(\S+) (\S+) (worst_um|worst_space_um) = (\S+) violations = (\d+)(?: \((.*)\))?$")


def run(*paths):
    print(f"running rules.py on {' '.join(path.name for path in paths)}")
    result = subprocess.run([sys.executable, str(SCRIPT), *map(str, paths)], cwd=ROOT,
                            capture_output=True, text=True, timeout=300)
    print(result.stdout, result.stderr)
    return result


def figures(result):
    found = {}
    for line in result.stdout.splitlines():
        match = LINE.match(line)
        if match:
            cell, rule, _, worst, violations, note = match.groups()
            found[cell, rule] = (None if worst == "none" else float(worst), int(violations), note)
    return found


def figure(result, rule):
    [(cell, name)] = [key for key in figures(result) if key[1] == rule]
    return figures(result)[cell, name]


# Latch-up

@pytest.mark.parametrize("distance, violations, code", [(19.9, 0, 0), (20.1, 1, 1)])
def test_tie_reach_is_measured_to_the_farthest_nplus_point(tmp_path, distance, violations, code):
    result = run(layouts.tie_at(tmp_path / "tie.gds", distance))
    worst, count, _ = figure(result, "LU.b")
    assert worst == pytest.approx(distance, abs=0.002)
    assert count == violations
    assert result.returncode == code


def test_a_ring_tie_is_measured_to_the_middle_of_the_nplus(tmp_path):
    result = run(layouts.ring_tie(tmp_path / "ring.gds"))
    worst, count, _ = figure(result, "LU.b")
    assert worst == pytest.approx(29.0, abs=0.002)
    assert count == 1
    assert result.returncode == 1


def test_nplus_inside_nwell_is_not_judged(tmp_path):
    result = run(layouts.nplus_in_well(tmp_path / "well.gds"))
    assert figure(result, "LU.b") == (None, 0, "no N+ area outside a well")
    assert result.returncode == 0


def test_nplus_without_any_tie_fails(tmp_path):
    result = run(layouts.no_tie(tmp_path / "no_tie.gds"))
    assert figure(result, "LU.b") == (None, 2, "no substrate tie")
    assert result.returncode == 1


# Wide-metal spacing

SPACING_CASES = [
    # rule, layer, wide line, neighbour, run, space limit
    ("M1.e", "Metal1", 0.5, 0.16, 3.0, 0.22),
    ("M1.f", "Metal1", 10.5, 0.16, 12.0, 0.6),
    ("M3.e", "Metal3", 0.5, 0.2, 3.0, 0.24),
    ("M3.f", "Metal3", 10.5, 0.2, 12.0, 0.6),
    ("TM2.bR", "TopMetal2", 5.5, 2.0, 52.0, 5.0),
]


@pytest.mark.parametrize("rule, layer, wide, narrow, length, limit", SPACING_CASES)
@pytest.mark.parametrize("offset, violations", [(-0.01, 1), (0.01, 0)])
@pytest.mark.parametrize("wide_first", [True, False])
def test_space_beside_a_wide_line(tmp_path, rule, layer, wide, narrow, length, limit, offset, violations,
                                  wide_first):
    space = round(limit + offset, 3)
    result = run(layouts.pair(tmp_path / "pair.gds", layer, wide, narrow, length, space, wide_first))
    worst, count, _ = figure(result, rule)
    assert worst == pytest.approx(space, abs=0.0005)
    assert count == violations
    assert result.returncode == violations


def test_two_wide_lines_are_judged(tmp_path):
    result = run(layouts.pair(tmp_path / "pair.gds", "Metal2", 0.5, 0.5, 3.0, 0.23))
    assert figure(result, "M2.e") == (pytest.approx(0.23, abs=0.0005), 1, None)
    assert result.returncode == 1


def test_a_pair_past_ten_um_is_judged_by_both_rules(tmp_path):
    result = run(layouts.pair(tmp_path / "pair.gds", "Metal3", 10.5, 0.2, 12.0, 0.59))
    assert figure(result, "M3.e") == (pytest.approx(0.59, abs=0.0005), 0, None)
    assert figure(result, "M3.f") == (pytest.approx(0.59, abs=0.0005), 1, None)
    assert figure(result, "M2.e")[2] == "no Metal2 line wider than 0.39 um"


@pytest.mark.parametrize("wide", [0.29, 0.3])
def test_a_line_not_wider_than_the_threshold_is_not_judged(tmp_path, wide):
    result = run(layouts.pair(tmp_path / "narrow.gds", "Metal1", wide, 0.16, 3.0, 0.2))
    assert figure(result, "M1.e") == (None, 0, "no Metal1 line wider than 0.3 um")
    assert result.returncode == 0


@pytest.mark.parametrize("run_length", [0.99, 1.0])
def test_a_run_not_above_the_threshold_is_not_judged(tmp_path, run_length):
    result = run(layouts.short_neighbour(tmp_path / "short.gds", "Metal2", 0.5, 0.2, run_length, 0.2))
    worst, count, note = figure(result, "M2.e")
    assert (worst, count) == (None, 0)
    assert note == "no space below 0.96 um beside a wide Metal2 line over a run above 1 um"
    assert result.returncode == 0


def test_a_run_just_above_the_threshold_is_judged(tmp_path):
    result = run(layouts.short_neighbour(tmp_path / "short.gds", "Metal2", 0.5, 0.2, 1.01, 0.2))
    assert figure(result, "M2.e") == (pytest.approx(0.2, abs=0.0005), 1, None)
    assert result.returncode == 1


def test_tm2_wide_line_needs_a_run_above_fifty_um(tmp_path):
    result = run(layouts.pair(tmp_path / "pair.gds", "TopMetal2", 5.5, 2.0, 50.0, 4.0))
    assert figure(result, "TM2.bR")[:2] == (None, 0)
    assert result.returncode == 0


# Several layouts and broken inputs

def test_every_layout_is_reported_and_one_failure_fails_the_run(tmp_path):
    good = layouts.tie_at(tmp_path / "good.gds", 19.9)
    bad = layouts.pair(tmp_path / "bad.gds", "Metal1", 0.5, 0.16, 3.0, 0.2)
    result = run(good, bad)
    found = figures(result)
    assert len(found) == 2 * 12
    assert found["tie_at", "LU.b"][1] == 0
    assert found["pair", "M1.e"][:2] == (pytest.approx(0.2, abs=0.0005), 1)
    assert result.returncode == 1
    assert "rules: FAIL, layouts = 2 violations = 1" in result.stdout


def test_no_layout_given_fails():
    result = run()
    assert result.returncode != 0
    assert "usage" in result.stderr


def test_a_missing_layout_fails(tmp_path):
    result = run(layouts.tie_at(tmp_path / "good.gds", 19.9), tmp_path / "missing.gds")
    assert result.returncode != 0
    assert "missing.gds: no such file" in result.stderr


@pytest.mark.parametrize("make", ["garbled", "truncated", "empty"])
def test_a_broken_layout_fails(tmp_path, make):
    if make == "truncated":
        path = layouts.truncated(tmp_path / "broken.gds", layouts.tie_at(tmp_path / "good.gds", 19.9))
    else:
        path = getattr(layouts, make)(tmp_path / "broken.gds")
    result = run(path)
    assert result.returncode != 0
    assert "rules: error: " in result.stderr and "broken.gds" in result.stderr
    assert not figures(result)
