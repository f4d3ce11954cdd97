"""Tests of the script that turns self-heating off in an extracted netlist."""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
SCRIPT = ROOT / "layout" / "no_selfheat.py"


def run(source, target):
    return subprocess.run([sys.executable, str(SCRIPT), str(source), str(target)], capture_output=True, text=True)


def test_every_npn_gets_selft_0_and_nothing_else_changes(tmp_path):
    target = tmp_path / "core.spice"
    result = run(CASES / "extracted_npn.spice", target)
    assert result.returncode == 0, result.stderr
    assert "2 npn13G2" in result.stdout
    source = (CASES / "extracted_npn.spice").read_text().splitlines()
    written = [line for line in target.read_text().splitlines() if not line.startswith("* ") or line in source]
    assert len(written) == len(source)
    for before, after in zip(source, written):
        if "npn13g2" in before:
            assert after == before + " selft=0"
        else:
            assert after == before


def test_a_netlist_without_npn_fails(tmp_path):
    source = tmp_path / "empty.spice"
    source.write_text(".subckt x a b\nR1 a b 1k\n.ends\n")
    assert run(source, tmp_path / "out.spice").returncode != 0


def test_a_netlist_that_already_sets_selft_fails(tmp_path):
    source = tmp_path / "set.spice"
    source.write_text("X1 c b e AVSS npn13g2 nx=1 selft=1\n")
    assert run(source, tmp_path / "out.spice").returncode != 0


def test_a_missing_netlist_fails(tmp_path):
    result = run(tmp_path / "absent.spice", tmp_path / "out.spice")
    assert result.returncode != 0
    assert not (tmp_path / "out.spice").exists()
