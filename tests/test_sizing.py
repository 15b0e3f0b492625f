"""Known-answer tests of the sizing tool"""

import math
import os
import shutil
import subprocess
import sys

import numpy as np
import pytest
from scipy.stats import norm

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from sizing import formulas, kit, montecarlo, predict, search, simulate  # noqa: E402
from sizing.netlist import Device, NetlistError, read_devices  # noqa: E402
from sizing.__main__ import read_prediction  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")
PDK_ROOT = os.environ.get("PDK_ROOT", "")
KELVIN = 300.15

# hand numbers of the grounded-bulk core
N_SLOPE = 1.42
M_SLOPE = 1.27
N_UT = N_SLOPE * formulas.thermal_voltage(KELVIN)
BANK_GM_OVER_I = 16.0

# kit terms with the nfet_01v8 size factor set to exactly 1, so the hand formulas hold as written
PLAIN_KIT = kit.Kit(nfet_avt=3.356e-3, pfet_avt=5.856e-3, body=0.0206, head=0.063, generic=0.12,
                    nfet_factor=((0.0, 8.0, 1.0), (0.0, 7.0, 1.0), (0.0, 56.0, 1.0)),
                    body_tc1=5.14e-4, generic_tc1=8.916e-4, head_ohm_um=345.8312, body_dw=-0.001,
                    narrow_slope=0.0672, length_gain=0.247, head_widening=0.1558, sheet=325.0)

NFET, PFET, HIGH_PO = kit.NFET, kit.PFET, kit.HIGH_PO

# res_generic_po sheet (Ohm/sq) of the kit notes
GENERIC_SHEET = 48.2


def progress(text):
    print(f"test_sizing: {text}", flush=True)


# hand formulas

def test_log_ratio_current():
    progress("I = (n/m) U_T ln K / R at n/m = 1.42/1.27, K = 8, R = 65 kOhm")
    current = formulas.log_ratio_current(N_SLOPE / M_SLOPE, 8, 65e3, KELVIN)
    assert current == pytest.approx(0.92519e-6, rel=1e-4)
    assert formulas.slope_ratio(current * 65e3, 8, KELVIN) == pytest.approx(N_SLOPE / M_SLOPE, rel=1e-9)


def test_log_ratio_current_doubles_with_ratio_squared():
    assert formulas.log_ratio_current(1.1, 64, 60e3, KELVIN) == pytest.approx(
        2 * formulas.log_ratio_current(1.1, 8, 60e3, KELVIN), rel=1e-12)


def test_series_tc():
    progress("series TC of 65 kOhm at +514 ppm/K and 3.4 kOhm at +892 ppm/K")
    assert formulas.series_tc([(65e3, 5.14e-4), (3.4e3, 8.92e-4)]) == pytest.approx(5.3279e-4, rel=1e-4)


def test_series_tc_of_zero_tc_heads():
    # heads at 35% of R1 with no TC dilute the body TC to 65% of its value
    assert formulas.series_tc([(35.0, 0.0), (65.0, 5.14e-4)]) == pytest.approx(0.65 * 5.14e-4, rel=1e-12)


def test_series_tc_refuses_an_empty_string():
    with pytest.raises(ValueError):
        formulas.series_tc([])


def test_pair_sigma_formula():
    # A sqrt(1.125/A1)/(m V_R) for a 1:8 pair of 32/2 units at V_R = 60 mV
    sigma = 3.356e-3 / math.sqrt(64)
    expected = 3.356e-3 * math.sqrt(1.125 / 64) / (M_SLOPE * 0.060)
    assert formulas.pair_sigma(sigma, 8, 1 / (M_SLOPE * 0.060)) == pytest.approx(expected, rel=1e-12)
    assert expected == pytest.approx(0.005839, rel=1e-3)


# a core that follows the weak-inversion law exactly

def core_devices():
    devices = [Device("xdut.xcore.xm1", NFET, 32, 2, ("", "savir_core"))]
    devices += [Device(f"xdut.xcore.xm2{unit}", NFET, 32, 2, ("", "savir_core")) for unit in "abcdefgh"]
    devices += [Device(f"xdut.xcore.xm{index}", PFET, 16, 12, ("", "savir_core")) for index in (3, 4)]
    devices += [Device(f"xdut.xbank.x{name}", NFET, 16, 20, ("", "savir_bank")) for name in ("nr", "ns0")]
    devices += [Device(f"xdut.xcore.xr1a.xs{index}", HIGH_PO, 1.41, 1.5, ("", "savir_core", "savir_core_r1row"))
                for index in range(1, 81)]
    return devices


def core_law(values, varied, flip_m2=False):
    """ISNK0 and V_R of a grounded-bulk core: V_R = (n U_T/m) ln K_eff and I = V_R/R."""
    by_path = {}
    for variation in varied:
        by_path.setdefault(variation.device.path, {})[variation.part] = values[variation.vector]
    threshold = {path: parts["threshold"] for path, parts in by_path.items() if "threshold" in parts}
    sign = -1 if flip_m2 else 1
    ratio = sum(math.exp(-(sign * threshold[f"xdut.xcore.xm2{unit}"] - threshold["xdut.xcore.xm1"]) / N_UT)
                for unit in "abcdefgh")
    ratio *= math.exp((threshold["xdut.xcore.xm3"] - threshold["xdut.xcore.xm4"]) / N_UT)
    source_voltage = N_UT / M_SLOPE * math.log(ratio)
    ohms = sum(value for parts in by_path.values() for part, value in parts.items() if part != "threshold")
    bank = math.exp(BANK_GM_OVER_I * (threshold["xdut.xbank.xnr"] - threshold["xdut.xbank.xns0"]))
    return source_voltage / ohms * bank, source_voltage


def write_logs(folder, varied, terms, flip_m2=False, drop=None, garble=None):
    """Logs in the form of the nominal and step decks, from the exact law."""
    nominal = {}
    for variation in varied:
        device = variation.device
        if variation.part == "threshold":
            nominal[variation.vector] = 0.0
        elif variation.part == "head":
            nominal[variation.vector] = terms.high_po_head_ohms(device.w)
        elif variation.part == "resistance":
            nominal[variation.vector] = GENERIC_SHEET * device.l / device.w
        else:
            nominal[variation.vector] = terms.high_po_body_ohms(device.w, device.l)
    current, source_voltage = core_law(nominal, varied, flip_m2)

    lines = [f"{simulate.OUTPUT} = {current:.15e}", f"{simulate.SOURCE_NODE} = {source_voltage:.15e}"]
    lines += [f"{vector} = {value:.15e}" for vector, value in nominal.items()]
    nominal_log = os.path.join(folder, "nominal.log")
    with open(nominal_log, "w") as handle:
        handle.write("\n".join(lines) + "\n")

    lines = [f"base = {current:.15e}"]
    for index, variation in enumerate(varied):
        for sign, value in zip("pm", simulate.step_values(variation, nominal[variation.vector])):
            stepped = dict(nominal, **{variation.vector: value})
            name = f"s{index}{sign}"
            if name == drop:
                continue
            text = "garbled" if name == garble else f"{core_law(stepped, varied, flip_m2)[0]:.15e}"
            lines.append(f"{name} = {text}")
    lines.append(f"final = {current:.15e}")
    step_log = os.path.join(folder, "steps.log")
    with open(step_log, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return nominal_log, step_log


def law_prediction(folder, terms=PLAIN_KIT, flip_m2=False, devices=None):
    varied = simulate.variations(devices or core_devices(), terms)
    nominal_log, step_log = write_logs(folder, varied, terms, flip_m2)
    return predict.Prediction(varied, simulate.sensitivities(varied, nominal_log, step_log), terms)


def test_lone_pair_sigma(tmp_path):
    progress("lone 1:8 pair against A_VT sqrt(1.125/A1)/(m V_R)")
    prediction = law_prediction(str(tmp_path))
    source_voltage = prediction.source_voltage
    assert source_voltage == pytest.approx(N_UT / M_SLOPE * math.log(8), rel=1e-12)
    expected = 3.356e-3 * math.sqrt(1.125 / 64) / (M_SLOPE * source_voltage)
    assert math.sqrt(prediction.variance(predict.M1_M2)) == pytest.approx(expected, rel=1e-3)


def test_lone_pair_slopes_carry_their_sign(tmp_path):
    prediction = law_prediction(str(tmp_path))
    fingers, others = predict.pair_rows(prediction)
    assert len(fingers) == 1
    assert fingers[0].slope == pytest.approx(1 / (M_SLOPE * prediction.source_voltage), rel=1e-3)
    for row in others:
        assert row.slope == pytest.approx(-1 / (8 * M_SLOPE * prediction.source_voltage), rel=1e-3)


def test_common_shift_of_every_device_reads_zero(tmp_path):
    progress("common shift of every transistor of the exact law")
    prediction = law_prediction(str(tmp_path))
    for model in (NFET, PFET):
        common, largest = predict.common_shift(prediction, model)
        assert abs(common) < 1e-4 * largest
    lines = predict.check(prediction)
    assert any("common shift of every nfet_01v8" in line for line in lines)


def test_common_shift_catches_a_sign_slip(tmp_path):
    prediction = law_prediction(str(tmp_path), flip_m2=True)
    with pytest.raises(predict.CheckError, match="should cancel"):
        predict.check(prediction)


def test_group_shift_would_hide_the_pair(tmp_path):
    # the group as a whole reads zero, while its devices one by one do not
    prediction = law_prediction(str(tmp_path))
    rows = prediction.group_rows(predict.M1_M2)
    assert abs(sum(row.slope for row in rows)) < 1e-4 * rows[0].slope
    assert math.sqrt(prediction.variance(predict.M1_M2)) > 0.005


def test_resistor_string_reads_minus_one(tmp_path):
    prediction = law_prediction(str(tmp_path))
    coefficient, spread = prediction.resistor_coefficient()
    assert coefficient == pytest.approx(-1.0, rel=1e-4)
    assert spread < 1e-4


def test_groups_add_as_variances(tmp_path):
    prediction = law_prediction(str(tmp_path))
    groups = [prediction.variance(group) for group in predict.GROUPS]
    assert prediction.total() == pytest.approx(math.sqrt(sum(groups)), rel=1e-12)
    mirror = math.sqrt(2) * 5.856e-3 / math.sqrt(16 * 12) / (M_SLOPE * prediction.source_voltage)
    assert math.sqrt(prediction.variance(predict.MIRROR)) == pytest.approx(mirror, rel=1e-3)


def test_nfet_size_factor_enters_the_sigma(tmp_path):
    sized_kit = kit.Kit(**dict(PLAIN_KIT.__dict__, nfet_factor=((0.008, 8, 0.992), (0.035, 7, 0.965),
                                                                 (0.001, 56, 0.999))))
    for name in ("plain", "sized"):
        os.makedirs(tmp_path / name)
    plain = law_prediction(str(tmp_path / "plain"), PLAIN_KIT)
    sized = law_prediction(str(tmp_path / "sized"), sized_kit)
    factor = (0.008 * 8 / 2 + 0.992) * (0.035 * 7 / 32 + 0.965) * (0.001 * 56 / 64 + 0.999)
    assert math.sqrt(sized.variance(predict.M1_M2) / plain.variance(predict.M1_M2)) == pytest.approx(factor, rel=1e-6)


def drawn_string():
    """The core of the law with R as drawn: 104 R1 segments of 1.41 by 1.5 um and 8 R2 segments of 1 by 8.15 um."""
    devices = [device for device in core_devices() if device.model != HIGH_PO]
    devices += [Device(f"xdut.xcore.xr1.xs{index}", HIGH_PO, 1.41, 1.5, ("", "savir_core", "savir_core_r1row"))
                for index in range(1, 105)]
    devices += [Device(f"xdut.xcore.xr2.xs{index}", kit.GENERIC_PO, 1.0, 8.15, ("", "savir_core", "savir_core_r2"))
                for index in range(1, 9)]
    return devices


def hand_resistor_sigma(r1_count, r1_width, r1_length, r2_count, r2_width, r2_length):
    """sigma(R)/R of the string from the kit notes' terms, each piece weighted by its share of R.

    A res_high_po head is 345.8312 Ohm um over (w_eff + 0.1558) with 6.3% um^0.5 over sqrt(w), and
    its body 325 Ohm/sq times (l + 0.247)/w_eff with 2.06% um over sqrt(w l). w_eff is w - 0.001,
    less 0.0672 (0.69 - w) below 0.69 um. A res_generic_po segment is 48.2 Ohm/sq with 12% um over
    sqrt(w l). I = V_R/R, so d(ln I)/d(ln R) is -1.
    """
    effective = r1_width - 0.001 - 0.0672 * max(0.69 - r1_width, 0.0)
    head = 345.8312 / (effective + 0.1558)
    body = 325.0 * (r1_length + 0.247) / effective
    generic = 48.2 * r2_length / r2_width
    total = r1_count * (head + body) + r2_count * generic
    variance = r1_count * ((head / total * 0.063 / math.sqrt(r1_width)) ** 2
                           + (body / total * 0.0206 / math.sqrt(r1_width * r1_length)) ** 2)
    variance += r2_count * (generic / total * 0.12 / math.sqrt(r2_width * r2_length)) ** 2
    return math.sqrt(variance)


def test_resistor_group_sigma_against_the_hand_formula(tmp_path):
    progress("resistor group of 104 R1 and 8 R2 segments against the hand formula")
    prediction = law_prediction(str(tmp_path), devices=drawn_string())
    expected = hand_resistor_sigma(104, 1.41, 1.5, 8, 1.0, 8.15)
    assert math.sqrt(prediction.variance(predict.RESISTORS)) == pytest.approx(expected, rel=1e-3)
    assert expected == pytest.approx(0.002072, rel=1e-3)


def test_resistor_group_sigma_of_r1_alone(tmp_path):
    prediction = law_prediction(str(tmp_path))
    expected = hand_resistor_sigma(80, 1.41, 1.5, 0, 1.0, 1.0)
    assert math.sqrt(prediction.variance(predict.RESISTORS)) == pytest.approx(expected, rel=1e-3)


def test_resistor_option_sigma_against_the_hand_formula(tmp_path):
    progress("R1 options of the split against the hand formula at each kit width")
    prediction = law_prediction(str(tmp_path), devices=drawn_string())
    options = predict.resistor_options(prediction)
    assert [option.width for option in options] == list(kit.HIGH_PO_WIDTHS)
    for option in options:
        expected = hand_resistor_sigma(option.count, option.width, option.length, 8, 1.0, 8.15)
        assert math.sqrt(option.variance) == pytest.approx(expected, rel=1e-3), option.name

    # keep the drawn string at the drawn width
    drawn = [option for option in options if option.width == 1.41][0]
    assert (drawn.count, drawn.length) == (104, 1.5)
    assert math.sqrt(drawn.variance) == pytest.approx(math.sqrt(prediction.variance(predict.RESISTORS)), rel=1e-3)


# simulation output

def test_missing_sensitivity_is_named(tmp_path):
    progress("a step missing from the simulation output")
    varied = simulate.variations(core_devices(), PLAIN_KIT)
    nominal_log, step_log = write_logs(str(tmp_path), varied, PLAIN_KIT, drop="s3m")
    with pytest.raises(simulate.SimulationError, match=r"no result for the - step of xdut\.xcore\.xm2c threshold"):
        simulate.sensitivities(varied, nominal_log, step_log)


def test_garbled_sensitivity_is_refused(tmp_path):
    varied = simulate.variations(core_devices(), PLAIN_KIT)
    nominal_log, step_log = write_logs(str(tmp_path), varied, PLAIN_KIT, garble="s0p")
    with pytest.raises(simulate.SimulationError, match="garbled value for s0p"):
        simulate.sensitivities(varied, nominal_log, step_log)


def test_missing_simulation_file_is_refused(tmp_path):
    with pytest.raises(simulate.SimulationError, match="simulation output not found"):
        simulate.read_prints(str(tmp_path / "steps.log"), ["base"])


def test_garbled_case_file_is_refused():
    with pytest.raises(simulate.SimulationError, match="garbled value for base"):
        simulate.read_prints(os.path.join(CASES, "sizing_steps_garbled.log"), ["base", "final"])


def test_truncated_case_file_names_what_is_missing():
    with pytest.raises(simulate.SimulationError, match="no result for final"):
        simulate.read_prints(os.path.join(CASES, "sizing_steps_truncated.log"), ["base", "final"])


def test_nan_is_refused():
    with pytest.raises(simulate.SimulationError, match="is nan"):
        simulate.read_prints(os.path.join(CASES, "sizing_sens_nan.log"), ["v(xdut.xcore.ns)"])


def test_missing_slope_fails_the_prediction(tmp_path):
    varied = simulate.variations(core_devices(), PLAIN_KIT)
    nominal_log, step_log = write_logs(str(tmp_path), varied, PLAIN_KIT)
    sensitivities = simulate.sensitivities(varied, nominal_log, step_log)
    del sensitivities.slopes[varied[0].vector]
    with pytest.raises(predict.CheckError, match="no sensitivity for xdut.xcore.xm1 threshold"):
        predict.Prediction(varied, sensitivities, PLAIN_KIT)


def test_ngspice_errors_are_refused(tmp_path):
    path = tmp_path / "steps.err"
    path.write_text("Note: Starting dynamic gmin stepping\n"
                    "Error: no such device or model name m.xdut.xcore.xnothing.msky130_fd_pr__nfet_01v8\n")
    with pytest.raises(simulate.SimulationError, match="no such device"):
        simulate.check_messages(str(path))


# kit

def test_kit_terms_from_the_kit_files():
    progress(f"mismatch terms of the kit under {PDK_ROOT}")
    terms = kit.load(PDK_ROOT)
    assert terms.nfet_avt == pytest.approx(3.36e-3, rel=2e-3)
    assert terms.pfet_avt == pytest.approx(5.86e-3, rel=2e-3)
    assert terms.body == pytest.approx(0.0206, rel=1e-6)
    assert terms.head == pytest.approx(0.063, rel=1e-6)
    assert terms.generic == pytest.approx(0.12, rel=1e-6)
    assert terms.nfet_size_factor(1, 1) == pytest.approx(1.35, abs=0.005)
    assert terms.threshold_sigma(PFET, 16, 12) == pytest.approx(5.856e-3 / math.sqrt(192), rel=1e-9)
    assert terms.high_po_head_ohms(1.41) + terms.high_po_body_ohms(1.41, 1.5) == pytest.approx(623.97, rel=1e-4)


def test_kit_that_is_not_there():
    with pytest.raises(kit.KitError, match="not found"):
        kit.load(os.path.join(CASES, "nokit"))


def test_kit_with_an_extra_mismatch_term(tmp_path):
    progress("kit copy with one more active mismatch term")
    source = os.path.join(PDK_ROOT, kit.MODELS)
    target = tmp_path / kit.MODELS
    os.makedirs(target)
    for name in kit.FILES:
        shutil.copy(os.path.join(source, name), target / name)
    path = target / "models_fet.spice"
    text = path.read_text()
    commented = "* + deltox = 0.3*(sw_tox_lv_corner - sw_tox_lv_nom) + sw_tox_lv_mc + sw_mm_tox_lv"
    start = text.index(".subckt  sky130_fd_pr__nfet_01v8  ")
    where = text.index(commented, start)
    path.write_text(text[:where] + text[where + 2:])
    with pytest.raises(kit.KitError, match="varies 2 terms"):
        kit.load(str(tmp_path))


# netlists

def test_project_netlists_flatten():
    progress("flatten the project's cells")
    files = [os.path.join(ROOT, "cells", f"{cell}.spice") for cell in
             ("savir_pd", "savir_core", "savir_startup", "savir_cascode_bias", "savir_bank")]
    files += [os.path.join(ROOT, "benches", "include", name) for name in ("dut.sp", "sink_loads.sp")]
    devices = read_devices(files)
    groups = {}
    for device in devices:
        group, role = predict.classify(device)
        groups.setdefault((group, role, device.model), []).append(device)
    # the 174 segments in R at code 00000; the 45 trim segments shorted at that code stay out
    assert len(groups[(predict.RESISTORS, "main", HIGH_PO)]) == 174
    assert len(groups[(predict.RESISTORS, "main", kit.GENERIC_PO)]) == 8
    assert len(groups[(predict.M1_M2, "main", NFET)]) == 18
    assert len(groups[(predict.M1_M2, "cascode", NFET)]) == 72
    assert len(groups[(predict.MIRROR, "main", PFET)]) == 6  # M3, M4 and the bank's reference copy


def test_netlist_with_a_multiplier_is_refused(tmp_path):
    path = tmp_path / "bad.spice"
    path.write_text("* multiplier\nxm1 d g s b sky130_fd_pr__nfet_01v8 w=1 l=1 m=2\n")
    with pytest.raises(NetlistError, match="multiplier"):
        read_devices([str(path)])


# search

def test_golden_section_on_a_parabola():
    progress("golden-section search on (x - 1.7)^2 + 3")
    assert search.golden_section(lambda x: (x - 1.7) ** 2 + 3, 0.0, 5.0) == pytest.approx(1.7, abs=1e-6)


def test_golden_section_at_the_edge():
    assert search.golden_section(lambda x: (x - 1.7) ** 2, -4.0, 0.0) == pytest.approx(0.0, abs=1e-6)


def test_least_area_matches_the_closed_form():
    progress("least-area split against the Lagrange closed form")
    variances, areas, budget = [4.0, 1.0, 0.25], [100.0, 400.0, 50.0], 2.0
    groups = [search.Group(str(index), lambda scale, area=area: area * scale,
                           lambda scale, variance=variance: variance / scale)
              for index, (variance, area) in enumerate(zip(variances, areas))]
    scales = search.least_area(groups, budget)
    closed = search.lagrange_split(variances, areas, budget)
    for index, scale in enumerate(closed):
        assert scales[str(index)] == pytest.approx(scale, rel=1e-5)
    assert sum(variance / scales[str(index)] for index, variance in enumerate(variances)) == pytest.approx(budget,
                                                                                                           rel=1e-6)
    # sqrt(V A) summed and squared over the budget: (20 + 20 + 3.54)^2 / 2
    assert sum(area * scales[str(index)] for index, area in enumerate(areas)) == pytest.approx(947.8, rel=1e-3)


def test_least_area_refuses_a_spent_budget():
    group = search.Group("one", lambda scale: scale, lambda scale: 1 / scale)
    with pytest.raises(search.SearchError):
        search.least_area([group], 0.0)


class Named:
    def __init__(self, name, value):
        self.name, self.value = name, value


def test_least_in_both_orders():
    options = [Named("w=2.85", 5.0), Named("w=1.41", 3.0), Named("w=0.69", 3.0), Named("w=5.73", 7.0)]
    forward = search.least(options, key=lambda option: option.value)
    backward = search.least(list(reversed(options)), key=lambda option: option.value)
    assert forward is backward
    assert forward.name == "w=0.69"


def test_split_in_both_orders(tmp_path):
    progress("least-area split with the kit widths in both orders")
    prediction = law_prediction(str(tmp_path))
    forward, _ = predict.split(prediction, 0.009, kit.HIGH_PO_WIDTHS)
    backward, _ = predict.split(prediction, 0.009, tuple(reversed(kit.HIGH_PO_WIDTHS)))
    assert forward.name == backward.name
    assert forward.scales == pytest.approx(backward.scales, rel=1e-9)
    changes = predict.resized(prediction, forward)
    assert predict.sigma_after(prediction, forward, changes) == pytest.approx(0.009, rel=0.01)


def test_split_holds_a_group(tmp_path):
    progress("least-area split with M1/M2 held at its size")
    prediction = law_prediction(str(tmp_path))
    held, _ = predict.split(prediction, 0.009, kit.HIGH_PO_WIDTHS, hold=(predict.M1_M2,))
    assert held.scales[predict.M1_M2] == 1.0
    changes = predict.resized(prediction, held)
    assert all((change.w, change.l) == (change.device.w, change.device.l)
               for change in changes if change.group == predict.M1_M2)
    assert predict.sigma_after(prediction, held, changes) == pytest.approx(0.009, rel=0.01)
    with pytest.raises(search.SearchError, match="no transistor group"):
        predict.split(prediction, 0.009, kit.HIGH_PO_WIDTHS, hold=("M5",))


def test_resistor_options_keep_magic_length(tmp_path):
    progress("no R1 option shorter than Magic's least res_high_po length")
    prediction = law_prediction(str(tmp_path))
    assert all(option.length >= kit.HIGH_PO_MIN_LENGTH for option in predict.resistor_options(prediction))


# Monte Carlo statistics

def wilson_hilferty(probability, freedom):
    z = norm.ppf(probability)
    return freedom * (1 - 2 / (9 * freedom) + z * math.sqrt(2 / (9 * freedom))) ** 3


def test_sigma_over_mean_and_its_interval():
    progress("chi-square interval of sigma/mean at 200 samples")
    draws = np.random.default_rng(7).standard_normal(200)
    draws = (draws - draws.mean()) / draws.std(ddof=1)
    ratio, low, high = montecarlo.sigma_over_mean(1.0 + 0.01 * draws)
    assert ratio == pytest.approx(0.01, rel=1e-9)
    assert low == pytest.approx(0.01 * math.sqrt(199 / wilson_hilferty(0.975, 199)), rel=1e-3)
    assert high == pytest.approx(0.01 * math.sqrt(199 / wilson_hilferty(0.025, 199)), rel=1e-3)
    assert low == pytest.approx(0.00911, abs=5e-5)
    assert high == pytest.approx(0.01109, abs=5e-5)


def write_samples(folder, values, corner="tt"):
    for index, value in enumerate(values, 1):
        os.makedirs(folder / f"{corner}_sample_{index}")
        (folder / f"{corner}_sample_{index}" / "post.log").write_text(f"iout_ua = {value}\n")


def test_samples_read_in_order(tmp_path):
    write_samples(tmp_path, [1.0, 1.01, 0.99])
    assert list(montecarlo.read_samples(str(tmp_path), "tt", 3)) == [1.0, 1.01, 0.99]


def test_sample_count_must_match(tmp_path):
    write_samples(tmp_path, [1.0, 1.01])
    with pytest.raises(montecarlo.SampleError, match="2 samples at tt, 3 expected"):
        montecarlo.read_samples(str(tmp_path), "tt", 3)


def test_garbled_sample_is_refused():
    with pytest.raises(montecarlo.SampleError, match="garbled line"):
        montecarlo.read_sample(os.path.join(CASES, "sizing_post_garbled.log"), "iout_ua")


def test_prediction_table_round_trip(tmp_path):
    path = tmp_path / "prediction.csv"
    path.write_text("group,sigma_over_mean\nM1/M2,0.0047\ntotal,0.01085\n")
    assert read_prediction(str(path)) == pytest.approx(0.01085)
    with pytest.raises(montecarlo.SampleError, match="prediction not found"):
        read_prediction(str(tmp_path / "none.csv"))
    with pytest.raises(montecarlo.SampleError, match="garbled total"):
        read_prediction(os.path.join(CASES, "sizing_prediction_garbled.csv"))


# ngspice on a lone pair

def test_lone_pair_in_ngspice(tmp_path):
    progress("ngspice on a lone 1:8 pair with an ideal mirror (19 operating points)")
    netlist = os.path.join(CASES, "sizing_pair.spice")
    terms = kit.load(PDK_ROOT)
    varied = simulate.variations(read_devices([netlist]), terms)
    result = simulate.simulate(varied, [netlist], PDK_ROOT, str(tmp_path), source_node="v(ns)",
                               supplies="vdd vdd 0 1.8\nvss vss 0 0\n")
    slopes = [result.slopes[variation.vector] for variation in varied]
    unit, others = slopes[0], slopes[1:]
    assert varied[0].device.path == "xdut.xcore.xm1"

    # 1/m from M1's slope, and the core current from V_R less M2's drain leakage
    assert 0.7 < unit * result.source_voltage < 0.9
    assert result.current == pytest.approx(result.source_voltage / 68e3, rel=2e-3)

    # each unit of M2 carries an eighth of M1, of the other sign, and a common shift cancels
    for slope in others:
        assert slope == pytest.approx(-unit / 8, rel=0.03)
    assert abs(sum(slopes)) < 0.02 * unit

    # devices one by one against the lone-pair formula
    group = math.sqrt(sum((slope * variation.sigma) ** 2 for slope, variation in zip(slopes, varied)))
    assert group == pytest.approx(formulas.pair_sigma(varied[0].sigma, 8, unit), rel=0.02)


def test_ngspice_is_on_the_path():
    assert subprocess.run(["ngspice", "-v"], capture_output=True).returncode == 0
