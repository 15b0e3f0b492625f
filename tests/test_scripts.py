"""Tests of the comparison scripts"""

import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import netlist_compare  # noqa: E402

CASES = os.path.join("tests", "cases", "compare")


@pytest.fixture(autouse=True)
def at_root(monkeypatch):
    monkeypatch.chdir(ROOT)


def run(capsys, drawn, schematic):
    code = netlist_compare.main([os.path.join(CASES, drawn), os.path.join(CASES, schematic),
                                 "--config", os.path.join(CASES, "rows.toml")])
    return code, capsys.readouterr()


def test_rows_come_from_the_configuration_and_its_include():
    rows = netlist_compare.expected_rows(os.path.join(CASES, "rows.toml"))
    assert rows == {"gain": False, "current": False, "spread": True}


def test_known_table(capsys):
    code, output = run(capsys, "drawn.csv", "schematic.csv")
    assert code == 0, output.err
    print(output.out)
    assert "| current | tt | uA | 1 to 1.02 | 1 | +0.02 (+2%) |" in output.out
    assert "| gain | ss_cold | dB | -8.5 | -8 | -0.5 (-6.25%) |" in output.out
    assert "| spread | tt |  | 0.009 | 0.008 | +0.001 (+12.5%) |" in output.out


def test_a_missing_corner_fails(capsys):
    code, output = run(capsys, "drawn.csv", "short.csv")
    assert code == 1
    assert "holds no figure for gain at ff_hot" in output.err


def test_a_garbled_value_fails(capsys):
    code, output = run(capsys, "drawn.csv", "garbled.csv")
    assert code == 1
    assert "'1.5x' is not a number" in output.err


def test_a_missing_file_fails(capsys):
    code, output = run(capsys, "drawn.csv", "absent.csv")
    assert code == 1
    assert "cannot read" in output.err
