"""Known-answer tests of the bench measurements"""

import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import post  # noqa: E402
from measure import (MeasureError, check_sweep, compliance_floor, copy_errors_pct, drift_pct,  # noqa: E402
                     first_fall, high_intervals, integrated_rms, level_at, outputs_below, peak_db, peak_point,
                     pin_capacitance, read_table, rejection_db, relative_span_pct, settle_time, spot_density,
                     supply_ramps, tian_loop_gain, window_mean)

CASES = os.path.join(ROOT, "tests", "cases")


def write_table(path, columns):
    names = list(columns)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*columns.values()):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


# settling

def exponential(tau, final=1e-6, start=10e-6, stop=200e-6):
    time = np.linspace(0, stop, 20001)
    value = np.where(time < start, 0.0, final * (1 - np.exp(-(time - start) / tau)))
    return time, value


def test_settle_time_of_an_exponential():
    time, value = exponential(tau=5e-6)
    # 1% band: ln(100) time constants after the start
    assert settle_time(time, value, 10e-6, 1e-6) == pytest.approx(5e-6 * np.log(100), rel=1e-3)


def test_settle_time_scales_with_the_time_constant():
    slow = settle_time(*exponential(tau=10e-6), 10e-6, 1e-6)
    fast = settle_time(*exponential(tau=5e-6), 10e-6, 1e-6)
    assert slow == pytest.approx(2 * fast, rel=1e-3)


def test_settle_time_from_above_and_below():
    time, rising = exponential(tau=5e-6)
    falling = 2e-6 - rising
    assert settle_time(time, falling, 10e-6, 1e-6) == pytest.approx(
        settle_time(time, rising, 10e-6, 1e-6), rel=1e-3)


def test_settle_time_counts_from_the_given_edge():
    time, value = exponential(tau=5e-6)
    assert settle_time(time, value, 0.0, 1e-6) == pytest.approx(10e-6 + 5e-6 * np.log(100), rel=1e-3)


def test_settle_time_sees_a_late_excursion():
    time, value = exponential(tau=1e-6)
    value = value.copy()
    value[(time > 150e-6) & (time < 151e-6)] *= 0.9
    assert settle_time(time, value, 10e-6, 1e-6) == pytest.approx(141e-6, abs=0.1e-6)


def test_settle_time_never_settled_reads_the_whole_window():
    time = np.linspace(0, 100e-6, 1001)
    assert settle_time(time, time * 1e-2, 20e-6, 0.5e-6) == pytest.approx(80e-6)


# windows and spans

def test_window_mean_of_a_ramp():
    time = np.linspace(0, 10, 101)
    assert window_mean(time, 2 * time, 4, 6) == pytest.approx(10.0)


def test_window_mean_outside_the_run_fails():
    time = np.linspace(0, 10, 101)
    with pytest.raises(MeasureError, match="does not cover"):
        window_mean(time, time, 5, 11)


def test_relative_span_known_answer():
    supply = np.array([1.62, 1.8, 1.98])
    current = np.array([0.99e-6, 1.00e-6, 1.02e-6])
    assert relative_span_pct(supply, current, 1.8) == pytest.approx(3.0)


def test_relative_span_in_both_orders():
    supply = np.array([1.62, 1.8, 1.98])
    current = np.array([0.99e-6, 1.00e-6, 1.02e-6])
    assert relative_span_pct(supply[::-1], current[::-1], 1.8) == pytest.approx(3.0)
    assert relative_span_pct(supply, current[::-1], 1.8) == pytest.approx(3.0)


def test_relative_span_reference_outside_fails():
    with pytest.raises(MeasureError, match="outside the sweep"):
        relative_span_pct(np.array([0.5, 1.2]), np.array([1.0, 1.0]), 1.5)


# sink compliance floor

def sink_curve(knee=0.4):
    """Flat 1 uA above the knee, falling by 0.9 uA per volt below it, on a 5 mV grid."""
    vout = np.round(np.arange(0, 1.2001, 0.005), 6)
    return vout, np.where(vout >= knee, 1e-6, 1e-6 * (1 - 0.9 * (knee - vout)))


def test_compliance_floor_known_answer():
    vout, current = sink_curve()
    # 2% of 1 uA is lost 22 mV below the knee, so 0.38 V is the last grid point within
    assert compliance_floor(vout, current, 0.85, 2.0) == pytest.approx(0.38)


def test_compliance_floor_follows_the_knee():
    vout, current = sink_curve(knee=0.5)
    assert compliance_floor(vout, current, 0.85, 2.0) == pytest.approx(0.48)
    assert compliance_floor(vout, current, 0.85, 4.0) == pytest.approx(0.46)


def test_compliance_floor_in_both_orders():
    vout, current = sink_curve()
    assert compliance_floor(vout[::-1], current[::-1], 0.85, 2.0) == pytest.approx(0.38)


def test_compliance_floor_sees_a_rise_at_the_top():
    vout, current = sink_curve()
    current = np.where(vout > 1.1, 1.03e-6, current)
    assert compliance_floor(vout, current, 0.85, 2.0) == pytest.approx(1.105)


def test_compliance_floor_sweep_too_short_fails():
    vout, current = sink_curve()
    upper = vout >= 0.4
    with pytest.raises(MeasureError, match="does not reach the floor"):
        compliance_floor(vout[upper], current[upper], 0.85, 2.0)


def test_drift_picks_the_larger_side_in_both_orders():
    temps = np.array([-40.0, 27.0, 125.0])
    assert drift_pct(temps, np.array([1.02, 1.0, 0.95]), 27) == pytest.approx(5.0)
    assert drift_pct(temps, np.array([0.95, 1.0, 1.02]), 27) == pytest.approx(5.0)
    assert drift_pct(temps[::-1], np.array([0.95, 1.0, 1.02]), 27) == pytest.approx(5.0)


def test_drift_needs_the_reference_on_the_grid():
    with pytest.raises(MeasureError, match="0 times"):
        drift_pct(np.array([-40.0, 25.0, 30.0]), np.array([1.0, 1.0, 1.0]), 27)


def test_copy_errors_known_answer_and_order():
    errors = copy_errors_pct([1.01, 0.99, 1.0, 1.0, 1.0, 1.0])
    assert errors[0] == pytest.approx(1.0) and errors[1] == pytest.approx(1.0)
    assert copy_errors_pct([0.99, 1.01, 1.0, 1.0, 1.0, 1.0])[0] == pytest.approx(1.0)


# PD intervals

def test_high_intervals_known_edges():
    time = np.linspace(0, 10, 1001)
    signal = np.where((time < 2) | ((time > 5) & (time < 6)), 1.8, 0.0)
    intervals = high_intervals(time, signal, 0.9)
    assert len(intervals) == 2
    assert intervals[0][0] == 0 and intervals[0][1] == pytest.approx(2.0, abs=0.01)
    assert intervals[1][0] == pytest.approx(5.0, abs=0.01) and intervals[1][1] == pytest.approx(6.0, abs=0.01)


def test_high_intervals_still_high_at_the_end_fails():
    time = np.linspace(0, 10, 11)
    with pytest.raises(MeasureError, match="still high"):
        high_intervals(time, time, 5)


# supply ramps after a power-off

def power_cycles():
    """Up at 1.8 V, then two cycles: down in 1 s, 1 s and 3 s at 0 V, a 2 s ramp, and up again."""
    corners = [(0, 1.8), (2, 1.8), (3, 0), (4, 0), (6, 1.8), (10, 1.8), (11, 0), (14, 0), (16, 1.8), (20, 1.8)]
    time = np.linspace(0, 20, 20001)
    return time, np.interp(time, *zip(*corners))


def test_supply_ramps_known_edges():
    time, supply = power_cycles()
    ramps = supply_ramps(time, supply)
    assert len(ramps) == 2
    assert ramps[0][0] == pytest.approx(4.0, abs=0.01) and ramps[0][1] == pytest.approx(10.0, abs=0.01)
    assert ramps[1][0] == pytest.approx(14.0, abs=0.01) and ramps[1][1] == 20


def test_supply_ramps_without_a_power_off_fail():
    time = np.linspace(0, 10, 101)
    with pytest.raises(MeasureError, match="never ramps"):
        supply_ramps(time, np.where(time < 5, 1.8, 1.0))


def test_supply_ramps_from_a_run_that_starts_low_fail():
    time, supply = power_cycles()
    with pytest.raises(MeasureError, match="not up at the start"):
        supply_ramps(time[3000:], supply[3000:])


def test_startup_cycle_figures_of_a_settled_ramp(tmp_path, monkeypatch, capsys):
    """Outputs that rise linearly to 1 uA over 5 s from each ramp's start enter 1% at 4.95 s."""
    time, supply = power_cycles()
    current = np.where(time <= 3, 1e-6, 0.0)
    for start in (4.0, 14.0):
        current = np.where(time >= start, 1e-6 * np.minimum((time - start) / 5, 1.0), current)
    write_table(tmp_path / "startup_cycle.dat", {"time": time, "supply": supply,
                                                 **{name: current for name in post.OUTPUTS}})
    post.startup_cycle(str(tmp_path))
    lines = capsys.readouterr().out.split("\n")
    settles = [float(line.split("=")[1]) for line in lines if line.startswith("settle_us")]
    assert settles == pytest.approx([4.95e6, 4.95e6], rel=1e-3)


# sense-node discharge

def discharge(tau, start=20e-6, level=1.8):
    """A node held at level until start, then falling with time constant tau."""
    time = np.linspace(0, 40e-6, 40001)
    return time, np.where(time < start, level, level * np.exp(-(time - start) / tau))


def test_first_fall_known_answer():
    time, sense = discharge(tau=1e-6)
    # half the level is reached ln 2 time constants after the release
    assert first_fall(time, sense, 20e-6, 0.9) == pytest.approx(np.log(2) * 1e-6, rel=1e-3)


def test_first_fall_scales_with_the_time_constant():
    slow = first_fall(*discharge(tau=2e-6), 20e-6, 0.9)
    fast = first_fall(*discharge(tau=1e-6), 20e-6, 0.9)
    assert slow == pytest.approx(2 * fast, rel=1e-3)


def test_first_fall_takes_the_first_of_two_falls():
    time, sense = discharge(tau=1e-6)
    sense = np.where(time > 25e-6, 1.8 - sense, sense)
    assert first_fall(time, sense, 20e-6, 0.9) == pytest.approx(np.log(2) * 1e-6, rel=1e-3)


def test_first_fall_already_low_reads_zero():
    time, sense = discharge(tau=1e-6, start=5e-6)
    assert first_fall(time, sense, 20e-6, 0.9) == 0.0


def test_first_fall_never_falling_fails():
    time = np.linspace(0, 40e-6, 401)
    with pytest.raises(MeasureError, match="never falls"):
        first_fall(time, np.full_like(time, 1.8), 20e-6, 0.9)


# loop gain

def unilateral_runs(gain, r_out, r_in, frequencies=5):
    """Node voltage and probe current of Tian's two runs for a driver of gain `gain` and
    output resistance r_out, loaded by r_in, with the probe between them."""
    v_load = 1 / (gain - 1 - r_out / r_in)
    voltage_run = (np.full(frequencies, v_load + 1, complex), np.full(frequencies, v_load / r_in, complex))
    v_node = 1 / (1 / r_in - (gain - 1) / r_out)
    current_run = (np.full(frequencies, v_node, complex), np.full(frequencies, v_node / r_in, complex))
    return voltage_run, current_run


@pytest.mark.parametrize("gain, expected", [(0.5, 0.25), (0.25, 0.125), (-1.0, 0.5)])
def test_tian_known_loop(gain, expected):
    loop = tian_loop_gain(*unilateral_runs(gain, 10e3, 10e3))
    assert np.abs(loop[0]) == pytest.approx(expected, rel=1e-9)


def test_tian_runs_swapped_give_another_answer():
    voltage_run, current_run = unilateral_runs(0.5, 10e3, 10e3)
    assert np.abs(tian_loop_gain(current_run, voltage_run)[0]) != pytest.approx(0.25, rel=0.05)


def test_peak_db_in_both_orders():
    assert peak_db([0.1, 0.5, 0.2]) == pytest.approx(20 * np.log10(0.5))
    assert peak_db([0.5, 0.1, 0.2][::-1]) == pytest.approx(20 * np.log10(0.5))


def test_peak_db_empty_fails():
    with pytest.raises(MeasureError):
        peak_db([])


# frequency curves

def decades(start=10.0, stop=100e6, per_decade=20):
    count = int(round(per_decade * np.log10(stop / start))) + 1
    return np.logspace(np.log10(start), np.log10(stop), count)


def test_check_sweep_accepts_the_bench_grid():
    check_sweep(decades(), 10, 100e6, 10)


def test_check_sweep_too_coarse_fails():
    with pytest.raises(MeasureError, match="wider than"):
        check_sweep(decades(per_decade=5), 10, 100e6, 10)


def test_check_sweep_short_band_fails():
    with pytest.raises(MeasureError, match="stops at"):
        check_sweep(decades(stop=10e6), 10, 100e6, 10)
    with pytest.raises(MeasureError, match="starts at"):
        check_sweep(decades(start=100), 10, 100e6, 10)


def test_check_sweep_falling_grid_fails():
    with pytest.raises(MeasureError, match="does not rise"):
        check_sweep(decades()[::-1], 10, 100e6, 10)


def test_rejection_of_a_proportional_output_is_zero_db():
    # 1 uA at 1.8 V moving by 1 uA/1.8 V per volt of ripple moves by the supply's own fraction
    frequency = decades()
    ripple = np.full(len(frequency), 1 + 0j)
    output = np.full(len(frequency), 1e-6 / 1.8 * 1j)
    assert rejection_db(1e-6, 1.8, output, ripple) == pytest.approx(np.zeros(len(frequency)), abs=1e-9)


def test_rejection_known_answers():
    ripple = np.array([-1.0, 0.5j])
    output = np.array([1e-8 / 1.8, 10 * 0.5e-6 / 1.8])
    assert rejection_db(1e-6, 1.8, output, ripple) == pytest.approx([-40.0, 20.0])
    # a sink current reads negative through its ammeter, with the same answer
    assert rejection_db(-1e-6, 1.8, output, ripple) == pytest.approx([-40.0, 20.0])


def test_rejection_scales_with_the_supply():
    low = rejection_db(1e-6, 0.9, [1e-8], [1.0])[0]
    high = rejection_db(1e-6, 1.8, [1e-8], [1.0])[0]
    assert high - low == pytest.approx(20 * np.log10(2))


def test_rejection_without_ripple_fails():
    with pytest.raises(MeasureError, match="ripple is zero"):
        rejection_db(1e-6, 1.8, [1e-8, 1e-8], [1.0, 0.0])


def test_peak_point_in_both_orders():
    frequency = np.array([10.0, 1e3, 1e5, 1e7])
    curve = np.array([-30.0, -10.0, 5.0, -2.0])
    assert peak_point(frequency, curve) == (5.0, 1e5)
    assert peak_point(frequency[::-1], curve[::-1]) == (5.0, 1e5)


def test_spot_density_of_flicker_between_points():
    frequency = decades(per_decade=2)
    density = 1e-9 / np.sqrt(frequency)
    # 1 kHz is a grid point; 2 kHz falls between 1 and 3.16 kHz
    assert spot_density(frequency, density, 1e3) == pytest.approx(1e-9 / np.sqrt(1e3), rel=1e-9)
    assert spot_density(frequency, density, 2e3) == pytest.approx(1e-9 / np.sqrt(2e3), rel=1e-9)


def test_spot_density_outside_the_sweep_fails():
    with pytest.raises(MeasureError, match="outside the sweep"):
        spot_density(decades(start=1e4), np.ones(len(decades(start=1e4))), 1e3)


def test_level_at_a_slope_between_points():
    frequency = decades(per_decade=2)
    level = 20 * np.log10(frequency / 1e5)
    # 20 dB a decade is a straight line against log frequency
    assert level_at(frequency, level, 1e5) == pytest.approx(0.0, abs=1e-9)
    assert level_at(frequency, level, 2e6) == pytest.approx(20 * np.log10(20), rel=1e-9)
    assert level_at(frequency, level, 100e6) == pytest.approx(60.0, rel=1e-9)


def test_level_at_outside_the_sweep_fails():
    frequency = decades(stop=10e6)
    with pytest.raises(MeasureError, match="outside the sweep"):
        level_at(frequency, np.zeros(len(frequency)), 100e6)


def test_pin_capacitance_known_answer():
    # 25 fF beside 1 nS of output conductance, at 10 MHz
    admittance = 1e-9 + 2j * np.pi * 10e6 * 25e-15
    assert pin_capacitance(10e6, admittance) == pytest.approx(25e-15, rel=1e-9)


def test_pin_capacitance_of_an_inductive_pin_fails():
    with pytest.raises(MeasureError, match="not capacitive"):
        pin_capacitance(10e6, 1e-6 - 1e-9j)


def test_integrated_rms_of_white_noise():
    frequency = decades()
    assert integrated_rms(frequency, np.full(len(frequency), 1e-12)) == pytest.approx(
        1e-12 * np.sqrt(100e6 - 10), rel=1e-9)


def test_integrated_rms_of_flicker_noise():
    frequency = decades(per_decade=3)
    # K/f integrates to K ln(f2/f1), here 7 decades
    power = 1e-20 / frequency
    assert integrated_rms(frequency, np.sqrt(power)) == pytest.approx(np.sqrt(1e-20 * np.log(1e7)), rel=1e-9)


def test_integrated_rms_of_a_rising_spectrum():
    frequency = decades(start=1e3, stop=1e6, per_decade=4)
    # density rising as f gives power f^2, whose integral is (f2^3 - f1^3)/3
    density = 1e-15 * frequency
    expected = 1e-15 * np.sqrt((1e6 ** 3 - 1e3 ** 3) / 3)
    assert integrated_rms(frequency, density) == pytest.approx(expected, rel=1e-9)


def test_integrated_rms_of_flicker_and_white_adds_in_power():
    frequency = decades()
    white, corner = 1e-12, 1e4
    density = white * np.sqrt(1 + corner / frequency)
    expected = white * np.sqrt((100e6 - 10) + corner * np.log(1e7))
    # a sum of two power laws is not one, so the 20-a-decade grid is close rather than exact
    assert integrated_rms(frequency, density) == pytest.approx(expected, rel=2e-3)


def test_integrated_rms_zero_density_fails():
    with pytest.raises(MeasureError, match="not positive"):
        integrated_rms(decades(), np.zeros(len(decades())))


# tables

def test_read_table_missing_file_fails():
    with pytest.raises(MeasureError, match="cannot read"):
        read_table(os.path.join(CASES, "no_such_file.dat"), ["time"])


def test_read_table_garbled_row_fails():
    with pytest.raises(MeasureError, match="not a number"):
        read_table(os.path.join(CASES, "garbled.dat"), ["time", "isnk0"])


def test_read_table_short_row_fails():
    with pytest.raises(MeasureError, match="fields where the header has"):
        read_table(os.path.join(CASES, "short_row.dat"), ["time", "isnk0"])


def test_read_table_missing_column_fails():
    with pytest.raises(MeasureError, match="lacks the columns isnk1"):
        read_table(os.path.join(CASES, "garbled.dat"), ["time", "isnk1"])


@pytest.mark.parametrize("case, message", [("nan_row.dat", r"nan_row\.dat:3: isnk0 is nan"),
                                           ("inf_row.dat", r"inf_row\.dat:4: isnk0 is -inf")])
def test_read_table_refuses_a_value_that_is_not_finite(case, message):
    with pytest.raises(MeasureError, match=message):
        read_table(os.path.join(CASES, case), ["time", "isnk0"])


def test_read_table_refuses_a_nan_in_a_column_not_asked_for():
    # refuse a nan in any column, because it means that the run went wrong
    with pytest.raises(MeasureError, match="isnk0 is nan"):
        read_table(os.path.join(CASES, "nan_row.dat"), ["time"])


# core running

def test_outputs_below_names_the_dead_ones_in_both_orders():
    assert outputs_below({"a": 1e-6, "b": 0.2e-6}, 0.5e-6) == ["b"]
    assert outputs_below({"b": 0.2e-6, "a": 1e-6}, 0.5e-6) == ["b"]
    assert outputs_below({"a": 0.6e-6, "b": -1e-6}, 0.5e-6) == ["b"]


def test_outputs_below_a_nan_counts_as_dead():
    assert outputs_below({"a": float("nan")}, 0.5e-6) == ["a"]


def test_outputs_below_needs_currents():
    with pytest.raises(MeasureError):
        outputs_below({}, 0.5e-6)


# whole post runs

def run_post(bench, folder):
    return subprocess.run([sys.executable, os.path.join(ROOT, "benches", "post.py"), bench],
                          env={**os.environ, "SIGNOFF_DIR": str(folder)}, capture_output=True, text=True)


def figures(stdout):
    pairs = [line.split(" = ") for line in stdout.splitlines() if " = " in line]
    return [(name, float(value)) for name, value in pairs]


def powerdown_case(folder, leak=0.0, pulse_recovery_tau=2e-6, dead=None, dead_level=2e-12):
    """PD high to 20 us, a 1 us pulse at 100 us; outputs recover exponentially, except a dead one."""
    time = np.linspace(0, 200e-6, 40001)
    pd = np.where((time < 20e-6) | ((time >= 100e-6) & (time < 101e-6)), 1.8, 0.0)
    current = np.where(time < 20e-6, leak, 1e-6 * (1 - np.exp(-(time - 20e-6) / 5e-6)))
    after = time >= 100e-6
    current = np.where(after & (time < 101e-6), 0.0, current)
    later = time >= 101e-6
    current[later] = 1e-6 * (1 - np.exp(-(time[later] - 101e-6) / pulse_recovery_tau))
    columns = {"time": time, "pd": pd, "isupply": np.where(time < 20e-6, 1e-9, 5e-6)}
    for name in post.OUTPUTS:
        columns[name] = np.full_like(time, dead_level) if name == dead else current
    write_table(os.path.join(folder, "powerdown.dat"), columns)


def test_post_powerdown_known_answer(tmp_path):
    powerdown_case(tmp_path)
    result = run_post("powerdown", tmp_path)
    assert result.returncode == 0, result.stderr
    settles = [value for name, value in figures(result.stdout) if name == "settle_us"]
    assert settles == pytest.approx([5 * np.log(100), 2 * np.log(100)], rel=2e-3)
    values = dict(figures(result.stdout))
    assert values["hold_output_na"] == pytest.approx(0.0, abs=1e-6)
    assert values["hold_supply_na"] == pytest.approx(1.0, rel=1e-3)


def test_post_powerdown_refuses_a_leaking_hold(tmp_path):
    powerdown_case(tmp_path, leak=50e-9)
    result = run_post("powerdown", tmp_path)
    assert "leaves current flowing" in result.stderr
    assert "settle_us" not in result.stdout
    values = dict(figures(result.stdout))
    assert values["hold_output_na"] == pytest.approx(50.0, rel=1e-3)


@pytest.mark.parametrize("dead", [post.OUTPUTS[0], post.OUTPUTS[-1]])
def test_post_powerdown_lowest_end_current_with_one_dead_output(tmp_path, dead):
    print(f"powerdown with {dead} dead among five live outputs")
    powerdown_case(tmp_path, dead=dead)
    result = run_post("powerdown", tmp_path)
    assert result.returncode == 0, result.stderr
    ends = [value for name, value in figures(result.stdout) if name == "iout_end_ua"]
    assert ends == pytest.approx([2e-6, 2e-6], rel=1e-3)


def startup_case(folder, dead=None, dead_level=2e-12):
    """Supply ramp at 0, every output rising to 1 uA from 10 us with a 5 us time constant, except a dead one."""
    time = np.linspace(0, 200e-6, 20001)
    current = np.where(time < 10e-6, 0.0, 1e-6 * (1 - np.exp(-(time - 10e-6) / 5e-6)))
    columns = {"time": time}
    for name in post.OUTPUTS:
        columns[name] = np.full_like(time, dead_level) if name == dead else current
    write_table(os.path.join(folder, "startup.dat"), columns)


def test_post_startup_known_answer(tmp_path):
    startup_case(tmp_path)
    result = run_post("startup", tmp_path)
    assert result.returncode == 0, result.stderr
    values = dict(figures(result.stdout))
    assert values["settle_us"] == pytest.approx(10 + 5 * np.log(100), rel=2e-3)
    assert values["iout_end_ua"] == pytest.approx(1.0, rel=1e-6)


@pytest.mark.parametrize("dead", [post.OUTPUTS[0], post.OUTPUTS[-1]])
def test_post_startup_lowest_end_current_with_one_dead_output(tmp_path, dead):
    print(f"startup with {dead} dead among five live outputs")
    startup_case(tmp_path, dead=dead)
    result = run_post("startup", tmp_path)
    assert result.returncode == 0, result.stderr
    values = dict(figures(result.stdout))
    assert values["iout_end_ua"] == pytest.approx(2e-6, rel=1e-3)
    assert values["settle_us"] == pytest.approx(10 + 5 * np.log(100), rel=2e-3)


@pytest.mark.parametrize("dead", [post.OUTPUTS[0], post.OUTPUTS[-1]])
def test_post_startup_output_at_zero_fails(tmp_path, dead):
    startup_case(tmp_path, dead=dead, dead_level=0.0)
    result = run_post("startup", tmp_path)
    assert result.returncode != 0
    assert f"{dead} rests at zero" in result.stderr
    assert "iout_end_ua" not in result.stdout


def test_post_function_known_answer(tmp_path):
    time = np.linspace(0, 120e-6, 1201)
    levels = [1.00e-6, 1.00e-6, 1.00e-6, 1.00e-6, 1.03e-6, 0.97e-6]
    columns = {"time": time}
    for name, level in zip(post.OUTPUTS, levels):
        columns[name] = np.full_like(time, level)
    write_table(os.path.join(tmp_path, "function.dat"), columns)
    result = run_post("function", tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert [value for name, value in values if name == "iout_ua"] == pytest.approx([1, 1, 1, 1, 1.03, 0.97])
    assert max(value for name, value in values if name == "copy_error_pct") == pytest.approx(3.0)


def test_post_sink_floor_known_answer(tmp_path):
    vout, current = sink_curve()
    columns = {"vout": vout}
    for number, knee in enumerate([0.40, 0.40, 0.45, 0.40]):
        columns[f"isnk{number}"] = sink_curve(knee)[1]
    write_table(os.path.join(tmp_path, "sink_floor.dat"), columns)
    result = run_post("sink_floor", tmp_path)
    assert result.returncode == 0, result.stderr
    floors = [value for name, value in figures(result.stdout) if name == "floor_v"]
    assert floors == pytest.approx([0.38, 0.38, 0.43, 0.38])


def sense_case(folder, sink=0.3e-6, core=1e-6, tau=5e-9, releases=1):
    """PD high to 20 us (and again from 40 to 45 us for two releases), sense node falling after."""
    time = np.linspace(0, 80e-6, 80001)
    release = 20e-6
    pd = np.where(time < release, 1.8, 0.0)
    if releases == 2:
        pd = np.where((time > 40e-6) & (time < 45e-6), 1.8, pd)
    fine = np.linspace(release, release + 50e-9, 501)
    time = np.union1d(time, fine)
    pd = np.interp(time, np.linspace(0, 80e-6, 80001), pd)
    sense = 1.8 * np.exp(-np.clip(time - release, 0, None) / tau)
    write_table(os.path.join(folder, "sense.dat"),
                {"time": time, "pd": pd, "vdd": np.full_like(time, 1.8), "sense": sense,
                 "isink": np.full_like(time, sink), "icore": np.full_like(time, core)})


def test_post_sense_known_answer(tmp_path):
    sense_case(tmp_path)
    result = run_post("sense", tmp_path)
    assert result.returncode == 0, result.stderr
    values = dict(figures(result.stdout))
    assert values["sink_ratio"] == pytest.approx(0.3)
    assert values["sink_na"] == pytest.approx(300)
    assert values["core_ua"] == pytest.approx(1.0)
    # the PD edge crosses half the supply within one 1 ns step of the release
    assert values["discharge_us"] == pytest.approx(5e-3 * np.log(2), abs=1.1e-3)


def test_post_sense_ratio_is_sink_over_core(tmp_path):
    sense_case(tmp_path, sink=0.6e-6, core=0.75e-6)
    assert dict(figures(run_post("sense", tmp_path).stdout))["sink_ratio"] == pytest.approx(0.8)


def test_post_sense_needs_one_release(tmp_path):
    sense_case(tmp_path, releases=2)
    result = run_post("sense", tmp_path)
    assert result.returncode != 0
    assert "not once" in result.stderr


def test_post_sense_dead_core_fails(tmp_path):
    sense_case(tmp_path, core=0.0)
    result = run_post("sense", tmp_path)
    assert result.returncode != 0
    assert "sink_ratio" not in result.stdout


def iq_case(folder, output):
    time = np.linspace(0, 120e-6, 1201)
    columns = {"time": time, "isupply": np.full_like(time, 7e-6)}
    for name in post.OUTPUTS:
        columns[name] = np.full_like(time, output)
    write_table(os.path.join(folder, "iq.dat"), columns)


def test_post_iq_known_answer(tmp_path):
    iq_case(tmp_path, 1e-6)
    result = run_post("iq", tmp_path)
    assert result.returncode == 0, result.stderr
    assert dict(figures(result.stdout))["iq_ua"] == pytest.approx(5.0)


def test_post_iq_refuses_a_dead_core(tmp_path):
    iq_case(tmp_path, 0.3e-6)
    result = run_post("iq", tmp_path)
    assert "not running" in result.stderr
    assert "iq_ua" not in result.stdout


def test_post_stability_refuses_a_dead_core(tmp_path):
    write_table(os.path.join(tmp_path, "stability_op.dat"), {name: [1e-9] for name in post.OUTPUTS})
    result = run_post("stability", tmp_path)
    assert "not running" in result.stderr
    assert "loop_gain_db" not in result.stdout


def operating_case(folder, name, current=1e-6, extra=None):
    columns = {name: [current] for name in post.OUTPUTS}
    columns.update(extra or {})
    write_table(os.path.join(folder, name), columns)


def read_csv(path):
    with open(path) as handle:
        header = handle.readline().strip().split(",")
        rows = np.array([[float(field) for field in line.split(",")] for line in handle if line.strip()])
    return header, rows


PIN_FARADS = {"isnk0": 30e-15, "isnk1": 31e-15, "isnk2": 32e-15, "isnk3": 33e-15, "isrc0": 24e-15, "isrc1": 25e-15}


def psrr_case(folder, current=1e-6, stop=100e6, pins=PIN_FARADS):
    """A sink flat at -30 dB, and a source at -30 dB that rises by 20 dB a decade above 100 kHz."""
    for name, farads in pins.items():
        admittance = 1e-9 + 2j * np.pi * 10e6 * farads
        write_table(os.path.join(folder, f"psrr_pin_{name}.dat"),
                    {"frequency": [10e6], "y_re": [admittance.real], "y_im": [admittance.imag]})
    frequency = decades(stop=stop)
    supply, ripple = 1.8, -1.0 + 0j
    sink = np.full(len(frequency), 10 ** (-30 / 20) * current / supply * 1j)
    source = 10 ** (-30 / 20) * current / supply * np.maximum(1.0, frequency / 1e5) * (1 - 1j) / np.sqrt(2)
    operating_case(folder, "psrr_op.dat", current, {"vdd": [supply]})
    write_table(os.path.join(folder, "psrr_ac.dat"),
                {"frequency": frequency, "vdd_re": np.full(len(frequency), ripple.real),
                 "vdd_im": np.full(len(frequency), ripple.imag), "isnk0_re": sink.real, "isnk0_im": sink.imag,
                 "isrc0_re": source.real, "isrc0_im": source.imag})
    return frequency


def test_post_psrr_known_answer(tmp_path):
    frequency = psrr_case(tmp_path)
    result = run_post("psrr", tmp_path)
    assert result.returncode == 0, result.stderr
    values = dict(figures(result.stdout))
    assert values["psrr_lf_isnk0_db"] == pytest.approx(-30.0)
    assert values["psrr_max_isnk0_db"] == pytest.approx(-30.0)
    assert values["psrr_lf_isrc0_db"] == pytest.approx(-30.0)
    # three decades of 20 dB above 100 kHz, worst at the top of the band
    assert values["psrr_max_isrc0_db"] == pytest.approx(30.0)
    assert values["psrr_max_isrc0_hz"] == pytest.approx(100e6)
    assert "top of the sweep" in result.stderr

    # spot levels on the rising source and the flat sink
    assert values["psrr_100khz_isrc0_db"] == pytest.approx(-30.0, abs=1e-6)
    assert values["psrr_1mhz_isrc0_db"] == pytest.approx(-10.0, abs=1e-6)
    assert values["psrr_10mhz_isrc0_db"] == pytest.approx(10.0, abs=1e-6)
    assert values["psrr_100mhz_isrc0_db"] == pytest.approx(30.0, abs=1e-6)
    assert values["psrr_1mhz_isnk0_db"] == pytest.approx(-30.0, abs=1e-6)

    # each pin's own capacitance, in fF
    for name, farads in PIN_FARADS.items():
        assert values[f"cout_{name}_ff"] == pytest.approx(farads * 1e15, rel=1e-6)

    header, rows = read_csv(os.path.join(tmp_path, "psrr.csv"))
    assert header == ["freq_hz", "isnk0_db", "isrc0_db"]
    assert rows[:, 0] == pytest.approx(frequency, rel=1e-6)
    assert rows[np.argmin(np.abs(frequency - 1e6)), 2] == pytest.approx(-10.0, abs=1e-4)


def test_post_psrr_short_sweep_fails(tmp_path):
    psrr_case(tmp_path, stop=10e6)
    result = run_post("psrr", tmp_path)
    assert result.returncode != 0
    assert "stops at" in result.stderr
    assert not os.path.exists(os.path.join(tmp_path, "psrr.csv"))


def test_post_psrr_missing_pin_run_fails(tmp_path):
    psrr_case(tmp_path, pins={name: farads for name, farads in PIN_FARADS.items() if name != "isrc1"})
    result = run_post("psrr", tmp_path)
    assert result.returncode != 0
    assert "psrr_pin_isrc1.dat" in result.stderr
    assert "psrr_100khz_isnk0_db" not in result.stdout


def test_post_psrr_refuses_a_dead_core(tmp_path):
    psrr_case(tmp_path, current=1e-9)
    result = run_post("psrr", tmp_path)
    assert result.returncode != 0
    assert "not running" in result.stderr
    assert "psrr_max_isnk0_db" not in result.stdout


def noise_case(folder, white=(1e-12, 0.5e-12), corner=1e3, per_decade=20):
    """White noise with a 1/f corner on each output."""
    frequency = decades(per_decade=per_decade)
    operating_case(folder, "noise_op.dat")
    for name, level in zip(("isnk0", "isrc0"), white):
        density = level * np.sqrt(1 + corner / frequency)
        write_table(os.path.join(folder, f"noise_{name}.dat"), {"frequency": frequency, name: density})
    return frequency


def test_post_noise_known_answer(tmp_path):
    frequency = noise_case(tmp_path)
    result = run_post("noise", tmp_path)
    assert result.returncode == 0, result.stderr
    values = dict(figures(result.stdout))
    # at the 1 kHz corner the density is sqrt(2) times the white level
    assert values["noise_1khz_isnk0_pa_per_rthz"] == pytest.approx(np.sqrt(2), rel=1e-4)
    assert values["noise_1khz_isrc0_pa_per_rthz"] == pytest.approx(0.5 * np.sqrt(2), rel=1e-4)
    expected = np.sqrt((100e6 - 10) + 1e3 * np.log(1e7))
    assert values["noise_rms_isnk0_na"] == pytest.approx(1e-3 * expected, rel=1e-3)
    assert values["noise_rms_isrc0_na"] == pytest.approx(0.5e-3 * expected, rel=1e-3)

    header, rows = read_csv(os.path.join(tmp_path, "noise.csv"))
    assert header == ["freq_hz", "isnk0_a_per_rthz", "isrc0_a_per_rthz"]
    assert rows[:, 0] == pytest.approx(frequency, rel=1e-6)
    assert rows[-1, 1] == pytest.approx(1e-12, rel=1e-4)


def test_post_noise_coarse_grid_fails(tmp_path):
    noise_case(tmp_path, per_decade=5)
    result = run_post("noise", tmp_path)
    assert result.returncode != 0
    assert "wider than" in result.stderr


def test_post_noise_grids_must_agree(tmp_path):
    noise_case(tmp_path)
    frequency = decades(per_decade=10)
    write_table(os.path.join(tmp_path, "noise_isrc0.dat"),
                {"frequency": frequency, "isrc0": np.full(len(frequency), 1e-12)})
    result = run_post("noise", tmp_path)
    assert result.returncode != 0
    assert "another frequency grid" in result.stderr


def test_post_noise_missing_output_fails(tmp_path):
    noise_case(tmp_path)
    os.remove(os.path.join(tmp_path, "noise_isrc0.dat"))
    result = run_post("noise", tmp_path)
    assert result.returncode != 0
    assert "noise_isrc0.dat" in result.stderr


def test_post_missing_data_fails_clearly(tmp_path):
    result = run_post("gm", tmp_path)
    assert result.returncode != 0
    assert "cannot read" in result.stderr and "gm.dat" in result.stderr


def test_post_unknown_bench_fails(tmp_path):
    assert run_post("nobench", tmp_path).returncode == 2
