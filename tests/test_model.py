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


def run_model(tmp_path, values, vdd=1.8, code="00000"):
    tmp_path.mkdir(parents=True, exist_ok=True)
    parameter_file = tmp_path / "case.params"
    params.write(parameter_file, values, "SAVIR model parameters, test case")
    result = run_bench(["--params", str(parameter_file), "--out", str(tmp_path), "--vdd", str(vdd), "--code", code])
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


@pytest.mark.parametrize("code", ["00000", "10011"])
def test_bench_equations_follow_the_verilog_a(tmp_path, code):
    # the bench forces its blocks at the model's own current, from its own copy of the equations
    values = params.read(os.path.join(CASES, "model_tt.params"))
    sweep = run_model(tmp_path, values, vdd=1.62, code=code)
    temps = sorted(sweep)
    expected = bench.model_current(values, np.array(temps), 1.62, int(code, 2))
    assert [sweep[t][0] for t in temps] == pytest.approx(list(expected), rel=1e-4)


# weights of a ladder whose bits all differ, so that a swapped bit or sign shows
TRIM_WEIGHTS = {"rtrim0": 0.011, "rtrim1": 0.023, "rtrim2": 0.047, "rtrim3": 0.089, "rtrim4": -0.19}


@pytest.mark.parametrize("code, signed", [("00001", 1), ("00010", 2), ("00100", 4), ("01000", 8), ("10000", -16),
                                          ("01111", 15), ("11111", -1)])
def test_trim_code_known_answer(tmp_path, ideal, code, signed):
    # R1 alone, so that I is the ideal current over 1 + the sum of the set bits' weights
    print(f"model at code {code} (c = {signed})")
    ideal.update(TRIM_WEIGHTS)
    sweep = run_model(tmp_path, ideal, code=code)
    fraction = sum(TRIM_WEIGHTS[f"rtrim{bit}"] for bit in range(5) if code[4 - bit] == "1")
    assert bench.signed_code(int(code, 2)) == signed
    for temp_c in [-40.0, 27.0, 125.0]:
        assert sweep[temp_c][0] == pytest.approx(ideal_current(temp_c) / (1 + fraction), rel=5e-4)


@pytest.mark.parametrize("code", ["10000", "01111", "11111"])
def test_trim_weight_tcs_follow_the_bench_equations(tmp_path, ideal, code):
    # TCs far above the ladder's, each bit its own and about R1's 30 C, so that a slip of one bit's TC shows
    ideal.update(TRIM_WEIGHTS, r1_tnom=30.0)
    for bit in range(5):
        ideal.update({f"rtrim{bit}_tc1": (bit + 1) * 4e-4 * (-1) ** bit, f"rtrim{bit}_tc2": (5 - bit) * 3e-6})
    sweep = run_model(tmp_path, ideal, code=code)
    temps = sorted(sweep)
    expected = bench.model_current(ideal, np.array(temps), 1.8, int(code, 2))
    assert [sweep[t][0] for t in temps] == pytest.approx(list(expected), rel=1e-4)


def test_trim_code_at_the_low_supply(tmp_path, ideal):
    # a set bit driven at 1.62 V reads as a full 1, so the pins' threshold follows the supply
    ideal.update(TRIM_WEIGHTS)
    low = run_model(tmp_path / "low", ideal, vdd=1.62, code="00000")
    high = run_model(tmp_path / "high", ideal, vdd=1.62, code="00100")
    assert low[27.0][0] / high[27.0][0] == pytest.approx(1 + TRIM_WEIGHTS["rtrim2"], rel=1e-4)


# parameter fit on synthetic block tables

@pytest.fixture
def truth():
    return params.read(os.path.join(CASES, "model_fit_truth.params"))


def block_temps():
    return np.array(bench.BLOCK_TEMPS, dtype=float)


def slope_factors(truth, temps, currents=None):
    """n and m at the untrimmed current, or at currents through n_level and m_level."""
    dt = temps - truth["tnom_nm"]
    level = 0.0
    if currents is not None:
        level = np.log(currents / bench.model_current(truth, temps, truth["vdd_ref"]))
    n_level = truth["n_level"] + truth["n_level_t"] * dt
    m_level = truth["m_level"] + truth["m_level_t"] * dt
    return (bench.second_order(truth["n0"], truth["n_tc1"], truth["n_tc2"], dt) * (1 + n_level * level),
            bench.second_order(truth["m0"], truth["m_tc1"], truth["m_tc2"], dt) * (1 + m_level * level))


def resistor_table(truth, supply_slope=0.0, slip=None):
    """R1 and the rest of R at the resistor block's codes, the ladder in the rest, as the block writes them.

    supply_slope moves R by that fraction per volt; slip = (code, fraction) moves one code's R alone.
    """
    table = {"temp": [], "vdd": [], "code": [], "r1": [], "rest": []}
    for temp, vdd, codes in bench.resistor_plan():
        r1 = bench.second_order(truth["r1"], truth["r1_tc1"], truth["r1_tc2"], temp - truth["r1_tnom"])
        r2 = bench.second_order(truth["r2"], truth["r2_tc1"], truth["r2_tc2"], temp - truth["r2_tnom"])
        scale = 1 + supply_slope * (vdd - bench.VDD_REF)
        for code in codes:
            rest = r2 + r1 * bench.trim_fraction(truth, code, temp)
            if slip and slip[0] == code:
                rest += slip[1] * (r1 + rest)
            for key, value in [("temp", temp), ("vdd", vdd), ("code", code), ("r1", r1 * scale),
                               ("rest", rest * scale)]:
                table[key].append(value)
    return {key: np.array(column, dtype=float) for key, column in table.items()}


def untrimmed_resistance(truth):
    rows = bench.resistor_rows(resistor_table(truth), 0, bench.VDD_REF)
    return rows["r1"] + rows["rest"]


def core_level(temps):
    """V_R and VBP of the synthetic core at VDD_REF, whose values the fit must not depend on."""
    return 0.062 + 2e-4 * (temps - 27), 0.95 - 1.5e-3 * (temps - 27)


def core_table(truth):
    temps, supplies = [], []
    for temp in bench.BLOCK_TEMPS:
        for vdd in bench.SUPPLIES:
            temps.append(float(temp))
            supplies.append(vdd)
    temps, supplies = np.array(temps), np.array(supplies)
    vr, vbp = core_level(temps)
    sensitivity = truth["ksup"] + truth["ksup_tc"] * (temps - truth["tnom_nm"])
    # move VBP with the supply so that a VBP read at the wrong supply shows
    return {"temp": temps, "vdd": supplies, "vns": vr * (1 + sensitivity * (supplies - truth["vdd_ref"])),
            "vbp": vbp + 0.5 * (supplies - truth["vdd_ref"])}


def replica_table(truth, currents):
    temps = block_temps()
    n, _ = slope_factors(truth, temps, currents)
    return {"temp": temps, "gm": currents / (n * bench.thermal_voltage(temps)),
            "vgm": bench.second_order(truth["vgm0"], truth["vgm_tc1"], truth["vgm_tc2"], temps - truth["tnom_nm"])}


def pair_table(truth, currents):
    """M2 at the forced current less the leakage, which M4 carries and R does not."""
    temps = block_temps()
    n, m = slope_factors(truth, temps, currents)
    leak = truth["ileak"] * 2 ** ((temps - truth["ileak_temp"]) / truth["ileak_double"])
    vr = (n / m) * bench.thermal_voltage(temps) * np.log(truth["k"] * currents / (currents - leak))
    return {"temp": temps, "vr": vr, "ins": currents - vr / untrimmed_resistance(truth) - leak}


def synthetic_blocks(truth, calls):
    expected_vbp = core_level(block_temps())[1]

    def run_blocks(currents, vbp, label):
        print(f"synthetic replica and pair blocks, {label}")
        assert vbp == pytest.approx(list(expected_vbp), rel=1e-12)
        calls.append((label, np.array(currents)))
        return replica_table(truth, currents), pair_table(truth, currents)
    return run_blocks


def assert_recovered(values, truth, names, rel=1e-6):
    # hold each value to 1e-6, far inside a slip of sign or a factor of 2
    for name in names:
        assert values[name] == pytest.approx(truth[name], rel=rel, abs=1e-15), name


def test_fit_resistors_known_answer(truth):
    print("resistor fit on R1 and R2 of known TCs")
    values = bench.fit_resistors(resistor_table(truth))
    assert_recovered(values, truth, ["r1", "r1_tc1", "r1_tc2", "r2", "r2_tc1", "r2_tc2"])


def test_fit_supply_known_answer(truth):
    print("supply fit on v(ns) of a known supply term")
    values, vbp = bench.fit_supply(core_table(truth))
    assert_recovered(values, truth, ["ksup", "ksup_tc"])
    assert vbp == pytest.approx(list(core_level(block_temps())[1]), rel=1e-12)


def test_fit_supply_of_a_falling_core(truth):
    # take the other sign so that a sign slip can't meet both
    truth.update(ksup=-0.02, ksup_tc=4e-5)
    values, _ = bench.fit_supply(core_table(truth))
    assert_recovered(values, truth, ["ksup", "ksup_tc"])


def test_fit_pair_known_answer(truth):
    print("replica and pair fit at a known current")
    currents = bench.model_current(truth, block_temps(), truth["vdd_ref"])
    values, _ = bench.fit_pair(currents, untrimmed_resistance(truth),
                               replica_table(truth, currents), pair_table(truth, currents))
    assert_recovered(values, truth, ["n0", "n_tc1", "n_tc2", "m0", "m_tc1", "m_tc2", "ileak", "ileak_double",
                                     "vgm0", "vgm_tc1", "vgm_tc2"])


def test_fit_pair_gm_is_the_replica_gm(truth):
    # give back the replica's gm from the model's gm = I/(n U_T) at the forced current
    currents = bench.model_current(truth, block_temps(), truth["vdd_ref"])
    replica = replica_table(truth, currents)
    values, _ = bench.fit_pair(currents, untrimmed_resistance(truth), replica, pair_table(truth, currents))
    n, _ = slope_factors(dict(values, tnom_nm=bench.TNOM_NM, n_level=0.0, n_level_t=0.0, m_level=0.0, m_level_t=0.0), block_temps())
    assert currents / (n * bench.thermal_voltage(block_temps())) == pytest.approx(list(replica["gm"]), rel=1e-6)


def test_fit_parameters_recover_every_parameter(truth):
    print("whole fit on synthetic blocks, repeated until the current settles")
    calls = []
    values = bench.fit_parameters(resistor_table(truth), core_table(truth), synthetic_blocks(truth, calls))
    # The passes stop within 1e-4 of the current, and n_level carries a share of that into n, m and their TCs.
    assert_recovered(values, truth, params.NAMES, rel=1e-4)
    passes = [currents for label, currents in calls if isinstance(label, int)]
    assert 2 <= len(passes) <= bench.PASSES
    untrimmed = bench.model_current(truth, block_temps(), truth["vdd_ref"])
    assert passes[-1] == pytest.approx(list(untrimmed), rel=1e-4)

    # then once at each extreme code, at the untrimmed current times R(00000)/R(code)
    assert [label for label, _ in calls[len(passes):]] == ["10000", "01111"]
    for code, (_, currents) in zip([0b10000, 0b01111], calls[len(passes):]):
        ratio = bench.model_resistance(truth, block_temps()) / bench.model_resistance(truth, block_temps(), code)
        assert currents == pytest.approx(list(untrimmed * ratio), rel=1e-4)


@pytest.mark.parametrize("offset", [1.0, 1.002])
def test_fit_level_known_answer(truth, offset):
    # the last pass may run off the model's own current by the offset
    print(f"current-level fit, last pass at {offset} of the untrimmed current")
    settled = bench.model_current(truth, block_temps(), truth["vdd_ref"])
    currents = settled * offset
    result = bench.fit_level(truth, currents, settled, replica_table(truth, currents), pair_table(truth, currents),
                             synthetic_blocks(truth, []), core_level(block_temps())[1])
    assert_recovered(result, truth, ["n_level", "n_level_t", "m_level", "m_level_t"])


def test_fit_parameters_give_the_model_current(truth):
    # compare the fitted model with the truth at every supply and at the extreme codes
    values = bench.fit_parameters(resistor_table(truth), core_table(truth), synthetic_blocks(truth, []))
    for vdd in bench.SUPPLIES:
        for code in [0] + bench.EXTREME_CODES:
            expected = bench.model_current(truth, block_temps(), vdd, code)
            assert bench.model_current(values, block_temps(), vdd, code) == pytest.approx(list(expected), rel=1e-5)


def test_fit_refuses_a_leakage_that_falls_with_temperature(truth):
    truth["ileak_double"] = -60.0
    currents = bench.model_current(dict(truth, ileak=0.0), block_temps(), truth["vdd_ref"])
    with pytest.raises(bench.BenchError, match="falls with temperature"):
        bench.fit_pair(currents, untrimmed_resistance(truth), replica_table(truth, currents),
                       pair_table(truth, currents))


def test_fit_refuses_a_pair_without_leakage(truth):
    truth["ileak"] = 0.0
    currents = bench.model_current(truth, block_temps(), truth["vdd_ref"])
    with pytest.raises(bench.BenchError, match="no positive leakage"):
        bench.fit_pair(currents, untrimmed_resistance(truth), replica_table(truth, currents),
                       pair_table(truth, currents))


def test_fit_refuses_a_table_at_other_temperatures(truth):
    resistor = resistor_table(truth)
    resistor["temp"] = resistor["temp"] + 1
    with pytest.raises(bench.BenchError, match="resistor at code 00000, 1.8 V: the table holds"):
        bench.fit_resistors(resistor)


def test_fit_trim_known_answer(truth):
    print("trim fit on a ladder of known weights")
    values = bench.fit_resistors(resistor_table(truth))
    weights, figures = bench.fit_trim(resistor_table(truth), values)
    assert_recovered(weights, truth, [name for name in params.NAMES if name.startswith("rtrim")])
    assert figures["trim_fit_error_pct"] < 1e-9
    assert figures["trim_bit_error_pct"] < 1e-9
    assert figures["trim_supply_pct"] < 1e-9


def test_fit_trim_step_known_answer(truth):
    # equal steps of 1.4% of R1 at 30 C give at 27 C that step, moved by the ladder's TC, times R1's share of R
    truth.update({f"rtrim{bit}": 0.014 * bench.signed_code(1 << bit) for bit in range(5)})
    values = bench.fit_resistors(resistor_table(truth))
    _, figures = bench.fit_trim(resistor_table(truth), values)
    r1 = bench.second_order(truth["r1"], truth["r1_tc1"], truth["r1_tc2"], 27 - truth["r1_tnom"])
    share = r1 / bench.model_resistance(truth, 27.0)
    ladder = [1 + truth[f"rtrim{bit}_tc1"] * (27 - 30) + truth[f"rtrim{bit}_tc2"] * 9 for bit in range(5)]
    assert figures["trim_step_pct"] == pytest.approx(1.4 * np.mean(ladder) * share, rel=1e-9)


@pytest.mark.parametrize("slip", [{"rtrim4": 0.2249}, {"rtrim2": 2 * 0.0561}, {"rtrim0": 0.0287, "rtrim1": 0.0139}])
def test_fit_trim_of_a_slipped_ladder(truth, slip):
    # a ladder with one bit's sign or weight changed, or two bits swapped, is fitted as it is
    print(f"trim fit on a ladder slipped by {slip}")
    truth.update(slip)
    values = bench.fit_resistors(resistor_table(truth))
    weights, _ = bench.fit_trim(resistor_table(truth), values)
    assert_recovered(weights, truth, [f"rtrim{bit}" for bit in range(5)])


@pytest.mark.parametrize("slip", [{"rtrim4": 0.2249}, {"rtrim2": 2 * 0.0561}, {"rtrim0": 0.0287, "rtrim1": 0.0139}])
def test_model_resistance_catches_a_slipped_weight(truth, slip):
    # the same slip in the model's weights moves R at some code by far more than the fit's tolerance
    slipped = dict(truth, **slip)
    temps = block_temps()
    worst = max(np.max(np.abs(bench.model_resistance(slipped, temps, code) / bench.model_resistance(truth, temps, code)
                              - 1)) for code in bench.CODES)
    assert worst > 0.01


def test_fit_trim_refuses_codes_that_do_not_add(truth):
    values = bench.fit_resistors(resistor_table(truth))
    with pytest.raises(bench.BenchError, match="codes do not add; R at code 01011"):
        bench.fit_trim(resistor_table(truth, slip=(0b01011, 0.002)), values)


def test_fit_trim_reports_the_supply(truth):
    values = bench.fit_resistors(resistor_table(truth))
    _, figures = bench.fit_trim(resistor_table(truth, supply_slope=0.001), values)
    assert figures["trim_supply_pct"] == pytest.approx(0.1 * 0.18, rel=1e-6)


@pytest.mark.parametrize("code, temp, message", [
    (0b00100, 65, "resistor at code 00100, 1.8 V: the table holds"),
    (0b10110, 125, "resistor: the table lacks codes 10110 at 125 C"),
])
def test_fit_trim_refuses_a_missing_code(truth, code, temp, message):
    resistor = resistor_table(truth)
    keep = ~(np.isclose(resistor["code"], code) & np.isclose(resistor["temp"], temp))
    resistor = {key: column[keep] for key, column in resistor.items()}
    values = bench.fit_resistors(resistor_table(truth))
    with pytest.raises(bench.BenchError, match=message):
        bench.fit_trim(resistor, values)


def test_resistor_plan_covers_the_fit():
    # every single-bit code at every block temperature, every code at the check's temperatures
    plan = bench.resistor_plan()
    nominal = {temp: set(codes) for temp, vdd, codes in plan if vdd == bench.VDD_REF}
    assert sorted(nominal) == bench.BLOCK_TEMPS
    assert all({0, 1, 2, 4, 8, 16} <= codes for codes in nominal.values())
    assert all(nominal[temp] == set(range(32)) for temp in [-40, 27, 125])
    assert sorted(vdd for _, vdd, _ in plan if vdd != bench.VDD_REF) == [1.62, 1.98]


def test_fit_refuses_a_missing_supply(truth):
    core = core_table(truth)
    core["vdd"] = np.where(np.isclose(core["vdd"], 1.98), 1.9, core["vdd"])
    with pytest.raises(bench.BenchError, match="core: the table holds"):
        bench.fit_supply(core)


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
    ("model_unknown_name.params", "model_unknown_name.params:5: 'n1' is not a parameter of the SAVIR model"),
    ("model_repeated_name.params", "model_repeated_name.params:27: 'ksup' is given twice"),
    ("model_nan.params", "model_nan.params:7: 'm0' is not finite"),
    ("model_inf.params", "model_inf.params:18: 'ileak' is not finite"),
])
def test_bad_parameter_file_fails_clearly(tmp_path, case, message):
    result = run_bench(["--params", os.path.join(CASES, case), "--out", str(tmp_path)])
    assert result.returncode != 0
    assert message in result.stderr
    assert not (tmp_path / "model_sweep.csv").exists()


def test_trim_weights_below_zero_fail_clearly(tmp_path):
    values = params.read(os.path.join(CASES, "model_tt.params"))
    values.update(rtrim4=-0.7, rtrim3=0.1, rtrim2=-0.35)
    parameter_file = tmp_path / "case.params"
    params.write(parameter_file, values, "SAVIR model parameters, trim weights that reach below zero")
    result = run_bench(["--params", str(parameter_file), "--out", str(tmp_path)])
    assert result.returncode != 0
    assert "the trim weights take R1 to zero or below at some code" in result.stderr


def test_bad_trim_code_fails_clearly(tmp_path):
    result = run_bench(["--params", os.path.join(CASES, "model_tt.params"), "--out", str(tmp_path), "--code", "0101"])
    assert result.returncode != 0
    assert "--code takes 5 binary digits" in result.stderr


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
