"""Known answers of the SAVIR trim search"""

import os
import re
import shutil
import subprocess
import sys
import tomllib

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, os.path.join(ROOT, "benches"))

import trim  # noqa: E402

with open(os.path.join(CASES, "trim_search.toml"), "rb") as handle:
    SEARCH_CASES = tomllib.load(handle)["case"]

FIGURE = re.compile(r"^\s*\w+\s*=\s*\S+\s*$")


def linear_ladder(case):
    def current(code):
        return case["volts"] / (case["r0"] * (1 + case["slope"] * case["step"] * code))
    return current


def counted(measure):
    calls = []

    def wrapped(code):
        calls.append(code)
        return measure(code)
    return wrapped, calls


# codes

def test_code_bits_are_twos_complement():
    print("checking the code names of c = -16, -1, 0 and +15")
    assert trim.code_name(-16) == "10000"
    assert trim.code_name(-1) == "11111"
    assert trim.code_name(0) == "00000"
    assert trim.code_name(15) == "01111"
    assert trim.code_bits(-16) == [0, 0, 0, 0, 1]
    assert trim.code_bits(6) == [0, 1, 1, 0, 0]


def test_code_value_inverts_code_bits():
    for code in range(trim.LOWEST, trim.HIGHEST + 1):
        assert trim.code_value(trim.code_bits(code)) == code


@pytest.mark.parametrize("code", [-17, 16])
def test_code_outside_the_range_is_refused(code):
    with pytest.raises(trim.BenchError):
        trim.code_bits(code)


# search

@pytest.mark.parametrize("case", SEARCH_CASES, ids=[case["name"] for case in SEARCH_CASES])
def test_search_known_answer(case):
    print(f"searching the linear ladder of case {case['name']}")
    measure, calls = counted(linear_ladder(case))
    result = trim.search(measure, 1e-6)
    assert result.code == case["code"]
    assert (result.end or "") == case["end"]
    assert result.monotonic
    assert result.current == pytest.approx(measure(case["code"]), rel=1e-12)

    # a bisection with a look at the neighbours, never a scan of the 32 codes
    assert len(set(calls)) <= 10


@pytest.mark.parametrize("case", SEARCH_CASES, ids=[case["name"] for case in SEARCH_CASES])
def test_search_agrees_with_every_code(case):
    measure = linear_ladder(case)
    result = trim.search(measure, 1e-6)
    errors = {code: abs(measure(code) - 1e-6) for code in range(trim.LOWEST, trim.HIGHEST + 1)}
    assert errors[result.code] == pytest.approx(min(errors.values()), rel=1e-12)


def test_search_on_a_flat_ladder_fails():
    with pytest.raises(trim.BenchError, match="does not move"):
        trim.search(lambda code: 1e-6, 1e-6)


def test_search_reports_a_ladder_that_is_not_monotonic():
    # bits 0 and 1 swapped: c = 1 reads two steps and c = 2 one step
    def swapped(code):
        bits = trim.code_bits(code)
        bits[0], bits[1] = bits[1], bits[0]
        return 0.0612 / (60e3 * (1 + 0.014 * trim.code_value(bits)))
    print("searching a ladder with bits 0 and 1 swapped")
    result = trim.search(swapped, 1e-6)
    assert not result.monotonic
    nearest = min(result.measured, key=lambda code: abs(result.measured[code] - 1e-6))
    assert result.code == nearest


# simulation files

@pytest.mark.parametrize("name, message", [
    ("trim_tran_garbled.dat", "not a number"),
    ("trim_tran_short.dat", "before 120 us"),
    ("trim_tran_unsettled.dat", "has not settled"),
    ("trim_tran_dead.dat", "not running"),
    ("no_such_file.dat", "cannot read"),
])
def test_bad_transient_file_fails(name, message):
    print(f"reading {name}")
    with pytest.raises(trim.BenchError, match=message):
        trim.settled_outputs(os.path.join(CASES, name))


def test_settled_transient_file_is_read():
    currents = trim.settled_outputs(os.path.join(CASES, "trim_tran_settled.dat"))
    assert currents["isnk0"] == pytest.approx(1.00e-6, rel=1e-9)
    assert currents["isrc1"] == pytest.approx(1.01e-6, rel=1e-9)


def test_gm_file_with_nan_fails():
    with pytest.raises(trim.BenchError, match="not a finite number"):
        trim.gm_sweep(os.path.join(CASES, "trim_gm_nan.dat"))


# the bench's own flow, on a stand-in for ngspice that answers from a linear ladder

class LadderSession:
    """Writes the files that the bench asks ngspice for, from a linear R(code)."""

    volts = 0.063
    garble = False

    def __init__(self, folder, deck_text, name="trim"):
        self.folder = folder
        self.bits = [0] * trim.BITS
        self.hold = 1
        self.runs = 0

    def current(self):
        return self.volts / (60e3 * (1 + 0.014 * trim.code_value(self.bits)))

    def write(self, name, columns, rows):
        with open(os.path.join(self.folder, name), "w") as handle:
            handle.write(" ".join(columns) + "\n")
            for row in rows:
                handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")
            if self.garble:
                handle.write("1.0 x\n")

    def command(self, lines):
        for line in lines:
            match = re.match(r"alterparam trim(\d)=(\d)", line)
            if match:
                self.bits[int(match.group(1))] = int(match.group(2))
            if line.startswith("alterparam pdhold="):
                self.hold = int(line.split("=")[1])
        text = " ".join(lines)
        current = self.current()
        if "wrdata trim_tran.dat" in text:
            self.runs += 1
            times = np.linspace(0, trim.STOP, 61)
            self.write("trim_tran.dat", ["time"] + trim.OUTPUTS, [[t] + [current] * 6 for t in times])
        elif "wrdata trim_gm.dat" in text:
            self.write("trim_gm.dat", ["temp", "gm"] + trim.OUTPUTS,
                       [[t, current / 0.04] + [current] * 6 for t in trim.GM_TEMPS])
        elif "wrdata trim_supply_" in text:
            name = re.search(r"wrdata (trim_supply_\S+\.dat)", text).group(1)
            supplies = np.arange(trim.SUPPLY_LOW, trim.SUPPLY_HIGH + 1e-9, trim.SUPPLY_STEP)
            self.write(name, ["vdd"] + trim.OUTPUTS, [[v] + [current * (1 + 0.001 * (v - 1.8))] * 6
                                                       for v in supplies])
        return []

    def close(self):
        pass


def run_flow(monkeypatch, tmp_path, capsys, arguments, session):
    for variable, value in {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": "header.spice",
                            "SIGNOFF_NETLIST": "cells.spice", "SIGNOFF_VDD": "1.8",
                            "SIGNOFF_CORNER": "ss_cold", "SIGNOFF_SEED": ""}.items():
        monkeypatch.setenv(variable, value)
    monkeypatch.setattr(trim, "Session", session)
    monkeypatch.setattr(sys, "argv", ["trim.py"] + arguments)
    status = trim.main()
    captured = capsys.readouterr()
    figures = {}
    for line in captured.out.splitlines():
        if FIGURE.match(line):
            name, value = (part.strip() for part in line.split("="))
            figures.setdefault(name, []).append(float(value))
    return status, figures, captured.err


@pytest.mark.parametrize("arguments", [["--search-only"], []])
def test_bench_flow_on_a_linear_ladder(monkeypatch, tmp_path, capsys, arguments):
    print("running the bench's flow on a stand-in ladder with I(0) = 1.05 uA")
    status, figures, errors = run_flow(monkeypatch, tmp_path, capsys, arguments, LadderSession)
    assert status == 0, errors
    assert figures["code"] == [4]
    assert [figures[f"trim{bit}"][0] for bit in range(trim.BITS)] == [0, 0, 1, 0, 0]
    assert figures["at_end"] == [0]
    assert figures["untrimmed_error_pct"][0] == pytest.approx(5.0, rel=1e-6)
    assert figures["error_pct"] == pytest.approx([(1.05 / 1.056 - 1) * 100] * 6, rel=1e-6)
    if arguments:
        assert "drift_trimmed_pct" not in figures
    else:
        assert figures["drift_trimmed_pct"] == pytest.approx([0.0], abs=1e-9)
        assert figures["supply_01111_pct"] == pytest.approx([0.036], rel=1e-3)


def test_bench_flow_says_when_the_target_is_out_of_range(monkeypatch, tmp_path, capsys):
    class Weak(LadderSession):
        volts = 0.040
    status, figures, errors = run_flow(monkeypatch, tmp_path, capsys, ["--search-only"], Weak)
    assert status == 0, errors
    assert figures["code"] == [-16]
    assert figures["at_end"] == [1]
    assert "lies outside the ladder's range" in errors


def test_bench_flow_fails_on_a_garbled_file(monkeypatch, tmp_path, capsys):
    class Garbled(LadderSession):
        garble = True
    status, figures, errors = run_flow(monkeypatch, tmp_path, capsys, ["--search-only"], Garbled)
    assert status != 0
    assert not figures
    assert "not a number" in errors or "fields" in errors


def test_bench_flow_fails_without_its_files(monkeypatch, tmp_path, capsys):
    class Silent(LadderSession):
        def command(self, lines):
            return []
    status, figures, errors = run_flow(monkeypatch, tmp_path, capsys, ["--search-only"], Silent)
    assert status != 0
    assert not figures
    assert "cannot read" in errors


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not on PATH")
def test_bench_fails_when_ngspice_fails(tmp_path):
    print("running benches/trim.py on a header whose models are missing")
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_CORNER="tt", SIGNOFF_VDD="1.8",
                       SIGNOFF_HEADER=os.path.join(CASES, "trim_missing_models.spice"),
                       SIGNOFF_NETLIST=os.path.join(CASES, "trim_empty_cells.spice"))
    result = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "trim.py")], cwd=ROOT, env=environment,
                            capture_output=True, text=True, timeout=120)
    assert result.returncode != 0
    assert not [line for line in result.stdout.splitlines() if FIGURE.match(line)]
    assert "Could not find include file" in result.stderr


def test_bench_fails_outside_signoff(tmp_path):
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "trim.py")], cwd=ROOT, env=environment,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "run under signoff" in result.stderr


# share of trimmed outputs over samples

def run_share(folder, samples):
    print(f"running trim/share.py on {folder}")
    return subprocess.run([sys.executable, os.path.join(ROOT, "trim", "share.py"), os.path.join(CASES, folder),
                           "--samples", str(samples)], cwd=ROOT, capture_output=True, text=True, timeout=60)


def test_share_counts_outputs_within_2_percent():
    # 11 of 12 outputs lie within 2%, -2.0% included and -2.1% not
    result = run_share("trim_share", 2)
    assert result.returncode == 0, result.stderr
    assert "11 of 12 outputs within 2%" in result.stdout
    assert "within_pct = 91.67" in result.stdout


def test_share_fails_on_a_failed_sample():
    result = run_share("trim_share_failed", 2)
    assert result.returncode != 0
    assert "the run failed" in result.stderr


def test_share_fails_on_a_missing_sample():
    result = run_share("trim_share", 3)
    assert result.returncode != 0
    assert "lacks 1 of 3 samples" in result.stderr
