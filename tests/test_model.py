"""Known answers of the SAVIR Verilog-A model and its bench"""

import csv
import math
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, os.path.join(ROOT, "model"))

import bench  # noqa: E402
import params  # noqa: E402

BOLTZMANN_OVER_Q = 8.617333262e-5


def run_bench(arguments, environment=None):
    print("running model/bench.py " + " ".join(arguments))
    return subprocess.run([sys.executable, os.path.join(ROOT, "model", "bench.py")] + arguments, cwd=ROOT,
                          capture_output=True, text=True, timeout=300, env=environment)


def run_model(tmp_path, values, vdd=1.8):
    tmp_path.mkdir(parents=True, exist_ok=True)
    parameter_file = tmp_path / "case.params"
    params.write(parameter_file, values, "SAVIR model parameters, test case")
    result = run_bench(["--params", str(parameter_file), "--out", str(tmp_path), "--vdd", str(vdd)])
    assert result.returncode == 0, result.stdout + result.stderr
    with open(tmp_path / "model_sweep.csv") as handle:
        rows = list(csv.DictReader(handle))
    return {float(row["temp_c"]): (float(row["iout_model_ua"]) * 1e-6, float(row["gm_model_us"]) * 1e-6)
            for row in rows}


def ideal_current(temp_c, tc1=1e-3):
    # (n/m) U_T ln 8 / R, n = 1.5, m = 1.25, R = 60 kOhm (1 + tc1 (T - 27))
    return 1.2 * BOLTZMANN_OVER_Q * (temp_c + 273.15) * math.log(8) / (60e3 * (1 + tc1 * (temp_c - 27)))


@pytest.fixture
def ideal():
    return params.read(os.path.join(CASES, "model_ideal_tc.params"))


def test_ideal_resistor_current_at_27c(tmp_path, ideal):
    sweep = run_model(tmp_path, ideal)
    assert sweep[27.0][0] == pytest.approx(ideal_current(27), rel=5e-4)


@pytest.mark.parametrize("part", ["r1", "r2"])
def test_ideal_resistor_ratio_of_the_temperature_ends(tmp_path, ideal, part):
    # 1.451 with tc1 = +1e-3/K; a sign slip gives 2.02 and a doubled tc1 gives 1.24
    if part == "r2":
        ideal.update(r1=0.0, r1_tc1=0.0, r2=60e3, r2_tc1=1e-3)
    sweep = run_model(tmp_path, ideal)
    expected = ideal_current(125) / ideal_current(-40)
    assert sweep[125.0][0] / sweep[-40.0][0] == pytest.approx(expected, rel=1e-3)


def test_ideal_resistor_slope_at_27c(tmp_path, ideal):
    sweep = run_model(tmp_path, ideal)
    slope = (sweep[30.0][0] - sweep[25.0][0]) / 5
    expected = (ideal_current(30) - ideal_current(25)) / 5
    assert slope == pytest.approx(expected, rel=1e-2)


def test_replica_gm_is_current_over_n_ut(tmp_path, ideal):
    sweep = run_model(tmp_path, ideal)
    for temp_c in [-40.0, 27.0, 125.0]:
        current, gm = sweep[temp_c]
        assert gm == pytest.approx(current / (1.5 * BOLTZMANN_OVER_Q * (temp_c + 273.15)), rel=1e-3)


def test_supply_term_known_answer(tmp_path, ideal):
    ideal["ksup"] = 0.05
    nominal = run_model(tmp_path / "nominal", ideal, vdd=1.8)
    high = run_model(tmp_path / "high", ideal, vdd=1.98)
    assert high[27.0][0] / nominal[27.0][0] == pytest.approx(1 + 0.05 * 0.18, rel=1e-4)


def test_leakage_term_known_answer(tmp_path, ideal):
    # M4 carries I, M2 carries I less the leakage: I = (n/m) U_T ln(8 I/(I - L))/R + L
    ideal["ileak"] = 20e-9
    sweep = run_model(tmp_path, ideal)
    for temp_c in [27.0, 105.0, 125.0]:
        leak = 20e-9 * 2 ** ((temp_c - 125) / 10)
        resistance = 60e3 * (1 + 1e-3 * (temp_c - 27))
        ut = BOLTZMANN_OVER_Q * (temp_c + 273.15)
        current = ideal_current(temp_c)
        for _ in range(20):
            current = 1.2 * ut * math.log(8 * current / (current - leak)) / resistance + leak
        assert sweep[temp_c][0] == pytest.approx(current, rel=2e-4)


def test_bench_equations_follow_the_verilog_a(tmp_path):
    # the bench forces its blocks at the model's own current, from its own copy of the equations
    values = params.read(os.path.join(CASES, "model_tt.params"))
    sweep = run_model(tmp_path, values, vdd=1.62)
    temps = sorted(sweep)
    expected = bench.model_current(values, np.array(temps), 1.62)
    assert [sweep[t][0] for t in temps] == pytest.approx(list(expected), rel=1e-4)


def test_every_parameter_is_in_the_verilog_a():
    with open(os.path.join(ROOT, "model", "savir.va")) as handle:
        source = handle.read()
    missing = [name for name in params.NAMES if f"parameter real {name} " not in source]
    assert not missing


@pytest.mark.parametrize("case, message", [
    ("model_garbled.params", "expected 'name = number'"),
    ("model_bad_number.params", "'1.2e-2%' is not a number"),
    ("model_missing_name.params", "lacks r2_tnom"),
    ("no_such_file.params", "cannot read the parameter file"),
])
def test_bad_parameter_file_fails_clearly(tmp_path, case, message):
    result = run_bench(["--params", os.path.join(CASES, case), "--out", str(tmp_path)])
    assert result.returncode != 0
    assert message in result.stderr
    assert not (tmp_path / "model_sweep.csv").exists()


def test_failed_simulation_fails_the_bench(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_CORNER="tt", SIGNOFF_VDD="1.8",
                       SIGNOFF_HEADER=os.path.join(CASES, "model_empty_header.spice"),
                       SIGNOFF_NETLIST=os.path.join(CASES, "model_no_core.spice"))
    result = run_bench([], environment)
    assert result.returncode != 0
    assert "resistor: ngspice" in result.stderr
    assert "iout_error_pct" not in result.stdout


def test_bench_outside_signoff_fails_clearly():
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = run_bench([], environment)
    assert result.returncode != 0
    assert "run under signoff" in result.stderr
