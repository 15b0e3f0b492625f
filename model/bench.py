"""SAVIR model bench"""

import argparse
import math
import os
import re
import subprocess
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, HERE)

import params  # noqa: E402
from measure import MeasureError, read_table  # noqa: E402

# block temperatures, and the sweep of the comparison with 27 C on its grid
BLOCK_TEMPS = [-40, -10, 27, 65, 105, 115, 125]
SWEEP_TEMPS = list(range(-40, 27, 5)) + [27] + list(range(30, 126, 5))

# leakage is read only where it stands well above the solver's tolerance
LEAK_TEMPS = [105, 115, 125]
ILEAK_TEMP = 125.0

SUPPLIES = [1.62, 1.8, 1.98]
VDD_REF = 1.8
K = 8
TNOM_NM = 27.0
R1_TNOM = 30.0
R2_TNOM = 27.0

# trim codes TRIM4..TRIM0, two's complement, 00000 untrimmed
TRIM_BITS = 5
CODES = list(range(2 ** TRIM_BITS))
EXTREME_CODES = [0b10000, 0b01111]

# the resistor block fits on the single-bit codes, checks every code at ADD_TEMPS and
# moves the supply at 27 C
FIT_CODES = [0] + [1 << bit for bit in range(TRIM_BITS)]
ADD_TEMPS = [-40, 27, 125]
SUPPLY_CODES = sorted(set(FIT_CODES + EXTREME_CODES))

# largest departure of any code's R from the sum of its bits' weights, % of R
TRIM_ADD_LIMIT = 0.05

# voltage across each resistor part in the resistor block, about its share of V_R
R_TEST_VOLTAGE = 0.06

# sink pin voltage in the model deck, inside the sinks' compliance
SINK_VOLTAGE = 0.6

# gain of the behavioural loop that forces M2's current in the pair block (V/A)
FORCE_GAIN = 1e10

BOLTZMANN_OVER_Q = 8.617333262e-5
CELSIUS0 = 273.15

PASSES = 5
SETTLED = 1e-4

# starting point of the passes only; n and m are then read from the blocks
N_GUESS = 1.42
M_GUESS = 1.27

# a core below these levels is not running, and its figures mean nothing
RUNNING_VR = 0.03
RUNNING_IOUT = 0.5e-6

# ngspice log lines that void a run
FAILURE = re.compile(r"^\s*error|aborted|timestep too small|unrecognized parameter|unknown parameter|"
                     r"no such (vector|device)|singular matrix", re.I)


class BenchError(Exception):
    pass


def report(text):
    print(f"model bench: {text}", flush=True)


def code_bits(code):
    return [(code >> bit) & 1 for bit in range(TRIM_BITS)]


def signed_code(code):
    return code - 2 ** TRIM_BITS if code >> (TRIM_BITS - 1) else code


def code_name(code):
    return format(code, f"0{TRIM_BITS}b")


def thermal_voltage(temp_c):
    return BOLTZMANN_OVER_Q * (np.asarray(temp_c, dtype=float) + CELSIUS0)


# ngspice runs

def simulate(folder, name, text):
    deck = os.path.join(folder, f"{name}.sp")
    log = os.path.join(folder, f"{name}.log")
    with open(deck, "w") as handle:
        handle.write(text)
    try:
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True, timeout=600)
    except FileNotFoundError:
        raise BenchError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise BenchError(f"{name}: ngspice ran past 600 s; see {deck}") from None
    with open(log, "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{name}: ngspice exited with {result.returncode}; see {log}")
    failures = [line.strip() for line in (result.stdout + result.stderr).splitlines() if FAILURE.search(line)]
    if failures:
        raise BenchError(f"{name}: ngspice reported '{failures[0]}'; see {log}")


def read_rows(folder, name, columns, count):
    path = os.path.join(folder, f"{name}.dat")
    try:
        table = read_table(path, columns)
    except MeasureError as error:
        raise BenchError(f"{name}: {error}") from None
    if len(table[columns[0]]) != count:
        raise BenchError(f"{name}: {path} has {len(table[columns[0]])} rows where the run made {count}")
    return table


def deck_head(title, corner):
    return (f"SAVIR model bench, {title}\n"
            f".include {corner['header']}\n"
            f".include {corner['netlist']}\n")


def vector_lines(name, values):
    return f"compose {name} values {' '.join(f'{value:.10g}' for value in values)}\n"


def write_lines(name, columns):
    # one column per vector, written after the loop from the const plot
    lets = "".join(f"let {column} = const.{column}_all\n" for column in columns)
    return ("setplot new\n" + lets + "set wr_vecnames\nset wr_singlescale\n"
            f"wrdata {name}.dat {' '.join(columns)}\n")


def loop_vectors(columns, count):
    return "".join(f"let {column}_all = vector({count})\n" for column in columns)


def trim_drivers():
    """TRIM pins t0 to t4 of a block deck, each through 1 kOhm from its source vtrimN, code 00000."""
    text = ".param " + " ".join(f"trim{bit}=0" for bit in range(TRIM_BITS)) + "\n"
    for bit in range(TRIM_BITS):
        text += f"vtrim{bit} t{bit}src 0 {{trim{bit}*vdd}}\nrtrim{bit} t{bit}src t{bit} 1k\n"
    return text


def trim_pins():
    return " ".join(f"t{bit}" for bit in range(TRIM_BITS))


# blocks

def resistor_plan():
    """(temperature, supply, codes) of each group of the resistor block."""
    plan = [(temp, VDD_REF, CODES if temp in ADD_TEMPS else FIT_CODES) for temp in BLOCK_TEMPS]
    plan += [(TNOM_NM, vdd, SUPPLY_CODES) for vdd in SUPPLIES if vdd != VDD_REF]
    return plan


def resistor_block(corner, folder):
    """R1 and the rest of R at the trim codes of resistor_plan(), each with its own voltage, ns and VSS at 0 V.

    The core is powered for the bit buffers that drive the ladder's switches, with every
    other device off.
    """
    columns = ["temp", "vdd", "code", "r1", "rest"]
    plan = resistor_plan()
    count = sum(len(codes) for _, _, codes in plan)
    bit_vectors = "".join(vector_lines(f"bit{bit}", [code_bits(code)[bit] for code in CODES])
                          for bit in range(TRIM_BITS))
    alters = "".join(f"    let level = bit{bit}[$c] * supply\n    alter vtrim{bit} dc=$&level\n"
                     for bit in range(TRIM_BITS))
    groups = "".join(f"""option temp={temp:g}
let supply = {vdd:g}
alter vdd dc=$&supply
foreach c {' '.join(str(code) for code in codes)}
{alters}    op
    let temp_all[k] = {temp:g}
    let vdd_all[k] = supply
    let code_all[k] = $c
    let r1_all[k] = {R_TEST_VOLTAGE} / i(vns)
    let rest_all[k] = {R_TEST_VOLTAGE} / (-i(vnr) - i(vns))
    let k = k + 1
end
""" for temp, vdd, codes in plan)
    text = deck_head("resistor string", corner) + f"""
* R1 from nr to ns and the rest of R from nr to VSS
* VBP is held at 0 V and not at VDD, so that no subthreshold current of the M2 cascodes reaches ns.
xcore vdd 0 vdd vdd 0 vdd 0 0 {trim_pins()} savir_core
vdd vdd 0 {VDD_REF}
vns xcore.ns 0 0
vnr xcore.nr 0 {R_TEST_VOLTAGE}
{trim_drivers()}
.control
set num_threads=1
{bit_vectors}{loop_vectors(columns, count)}let k = 0
{groups}{write_lines('resistor', columns)}.endc
.end
"""
    simulate(folder, "resistor", text)
    return read_rows(folder, "resistor", columns, count)


def core_block(corner, folder):
    """Core with its start-up and cascode bias at each supply: v(ns) for the supply term, VBP for the pair."""
    columns = ["temp", "vdd", "vns", "vbp"]
    count = len(BLOCK_TEMPS) * len(SUPPLIES)
    text = deck_head("core against supply", corner) + f"""
xcore  vdd 0 0 vdd vbp vcp vgn vgn {trim_pins()} savir_core
xstart vdd 0 0 vdd vbp vcp vgn sn savir_startup
xcb    vdd 0 0 vdd vbp vgn vcp vcn savir_cascode_bias
vdd vdd 0 {VDD_REF}
{trim_drivers()}
.control
set num_threads=1
{loop_vectors(columns, count)}let k = 0
foreach t {' '.join(str(t) for t in BLOCK_TEMPS)}
  option temp=$t
  foreach v {' '.join(str(v) for v in SUPPLIES)}
    alter vdd dc=$v
    op
    let temp_all[k] = $t
    let vdd_all[k] = $v
    let vns_all[k] = v(xcore.ns)
    let vbp_all[k] = v(vbp)
    let k = k + 1
  end
end
{write_lines('core', columns)}.endc
.end
"""
    simulate(folder, "core", text)
    table = read_rows(folder, "core", columns, count)
    if np.any(table["vns"] < RUNNING_VR):
        low = np.argmin(table["vns"])
        raise BenchError(f"core: the core is not running at {table['temp'][low]:g} C, {table['vdd'][low]:g} V "
                         f"(v(xcore.ns) {table['vns'][low] * 1e3:.3g} mV)")
    return table


def replica_block(corner, folder, currents, name):
    """Replica of M1 in the bank at each forced current: gm by small-signal injection and its gate voltage."""
    columns = ["temp", "gm", "vgm"]
    text = deck_head("replica", corner) + f"""
* bank with its copies off and its reference clamped, ISRC1 strapped to VGM
xbank vdd 0 vdd 0 vdd vdd 0 snk snk snk snk src vgm vgm vdd savir_bank
vdd vdd 0 {VDD_REF}
vsnk snk 0 {SINK_VOLTAGE}
vsrc src 0 {SINK_VOLTAGE}
ivgm 0 vgm dc 1u ac 1

.control
set num_threads=1
{vector_lines('currents', currents)}{loop_vectors(columns, len(BLOCK_TEMPS))}let k = 0
foreach t {' '.join(str(t) for t in BLOCK_TEMPS)}
  option temp=$t
  let current = currents[k]
  alter ivgm dc=$&current
  op
  let vgm_all[k] = v(vgm)
  ac lin 1 1 1
  let gm_all[k] = 1 / mag(v(vgm))
  let temp_all[k] = $t
  let k = k + 1
end
{write_lines(name, columns)}.endc
.end
"""
    simulate(folder, name, text)
    return read_rows(folder, name, columns, len(BLOCK_TEMPS))


def pair_block(corner, folder, currents, vbp, name):
    """M1 and M2 at forced equal currents, PMOS cascodes off, VBP held at its operating level."""
    columns = ["temp", "vr", "ins"]
    text = deck_head("M1/M2 pair at equal currents", corner) + f"""
* M1 takes the forced current at VGN, and the source on ns sets M2's current into VBP
xcore vdd 0 0 vdd vbp vdd vgn vgn {trim_pins()} savir_core
vdd vdd 0 {VDD_REF}
{trim_drivers()}ivgn 0 vgn dc 1u
vbp vbp 0 0.5
iref 0 nref dc 1u
rref nref 0 1
bns xcore.ns 0 v = 0.06 + {FORCE_GAIN:g} * (-i(vbp) - v(nref))

.control
set num_threads=1
{vector_lines('currents', currents)}{vector_lines('levels', vbp)}{loop_vectors(columns, len(BLOCK_TEMPS))}let k = 0
foreach t {' '.join(str(t) for t in BLOCK_TEMPS)}
  option temp=$t
  let current = currents[k]
  let level = levels[k]
  alter ivgn dc=$&current
  alter iref dc=$&current
  alter vbp dc=$&level
  op
  let vr_all[k] = v(xcore.ns)
  let ins_all[k] = i(bns)
  let temp_all[k] = $t
  let k = k + 1
end
{write_lines(name, columns)}.endc
.end
"""
    simulate(folder, name, text)
    return read_rows(folder, name, columns, len(BLOCK_TEMPS))


# fits

def quadratic(temps, values, reference):
    """value = a (1 + tc1 (T - reference) + tc2 (T - reference)^2), least squares; returns a, tc1, tc2, residual."""
    offset = np.asarray(temps, dtype=float) - reference
    c2, c1, c0 = np.polyfit(offset, values, 2)
    fitted = c0 + c1 * offset + c2 * offset ** 2
    residual = float(np.max(np.abs(fitted / values - 1)))
    return float(c0), float(c1 / c0), float(c2 / c0), residual


def leak_fit(temps, leaks):
    """I_leak = ileak 2^((T - ILEAK_TEMP)/ileak_double) through the points at LEAK_TEMPS."""
    temps = np.asarray(temps, dtype=float)
    chosen = np.isin(temps, LEAK_TEMPS)
    if np.any(leaks[chosen] <= 0):
        raise BenchError("the pair block gives no positive leakage at "
                         + ", ".join(f"{t:g} C" for t in temps[chosen]) + f" ({leaks[chosen]} A)")
    slope, intercept = np.polyfit(temps[chosen] - ILEAK_TEMP, np.log2(leaks[chosen]), 1)
    if slope <= 0:
        raise BenchError(f"the leakage falls with temperature ({leaks[chosen]} A)")
    return float(2 ** intercept), float(1 / slope)


def second_order(value, tc1, tc2, dt):
    return value * (1 + tc1 * dt + tc2 * dt * dt)


def trim_fraction(values, code, temp_c):
    dt = np.asarray(temp_c, dtype=float) - values["r1_tnom"]
    return sum(second_order(values[f"rtrim{bit}"], values[f"rtrim{bit}_tc1"], values[f"rtrim{bit}_tc2"], dt) * level
               for bit, level in enumerate(code_bits(code)))


def model_resistance(values, temp_c, code=0):
    """R of model/savir.va: R1 scaled by the trim code, plus R2."""
    temp_c = np.asarray(temp_c, dtype=float)
    r1 = second_order(values["r1"], values["r1_tc1"], values["r1_tc2"], temp_c - values["r1_tnom"])
    r2 = second_order(values["r2"], values["r2_tc1"], values["r2_tc2"], temp_c - values["r2_tnom"])
    return r1 * (1 + trim_fraction(values, code, temp_c)) + r2


def model_current(values, temp_c, vdd, code=0):
    """The equations of model/savir.va, for the currents at which the blocks are forced."""
    temp_c = np.asarray(temp_c, dtype=float)
    ut = thermal_voltage(temp_c)
    dt = temp_c - values["tnom_nm"]
    resistance = model_resistance(values, temp_c, code)
    level = np.log(model_resistance(values, temp_c) / resistance)
    n_level = values["n_level"] + values["n_level_t"] * dt
    m_level = values["m_level"] + values["m_level_t"] * dt
    n = second_order(values["n0"], values["n_tc1"], values["n_tc2"], dt) * (1 + n_level * level)
    m = second_order(values["m0"], values["m_tc1"], values["m_tc2"], dt) * (1 + m_level * level)
    leak = values["ileak"] * 2 ** ((temp_c - values["ileak_temp"]) / values["ileak_double"])
    core = (n / m) * ut * math.log(values["k"]) / resistance + leak
    vr = (n / m) * ut * np.log(values["k"] * core / (core - leak))
    supply = 1 + (values["ksup"] + values["ksup_tc"] * dt) * (vdd - values["vdd_ref"])
    return (vr / resistance + leak) * supply


def check_temperatures(name, table, expected):
    """A block table must hold exactly the block temperatures, in order."""
    if len(table["temp"]) != len(expected) or not np.allclose(table["temp"], expected, rtol=0, atol=1e-9):
        raise BenchError(f"{name}: the table holds {', '.join(f'{t:g}' for t in table['temp'])} C, "
                         f"not {', '.join(f'{t:g}' for t in expected)} C")


def resistor_rows(resistor, code, vdd):
    """Rows of the resistor block at one code and supply, which must be the block temperatures in order."""
    chosen = np.isclose(resistor["code"], code) & np.isclose(resistor["vdd"], vdd)
    rows = {key: np.asarray(column)[chosen] for key, column in resistor.items()}
    check_temperatures(f"resistor at code {code_name(code)}, {vdd:g} V", rows, BLOCK_TEMPS)
    return rows


def fit_resistors(resistor):
    """r1 and r2 with their TCs from the resistor block at code 00000."""
    untrimmed = resistor_rows(resistor, 0, VDD_REF)
    temps = np.array(BLOCK_TEMPS, dtype=float)
    values = {"r1_tnom": R1_TNOM, "r2_tnom": R2_TNOM}
    values["r1"], values["r1_tc1"], values["r1_tc2"], residual1 = quadratic(temps, untrimmed["r1"], R1_TNOM)
    values["r2"], values["r2_tc1"], values["r2_tc2"], residual2 = quadratic(temps, untrimmed["rest"], R2_TNOM)
    report(f"R1 {values['r1'] / 1e3:.4f} kOhm at 30 C, tc1 {values['r1_tc1']:.4e}/K, tc2 {values['r1_tc2']:.4e}/K^2, "
           f"fit within {residual1 * 100:.4f}%")
    report(f"R2 {values['r2'] / 1e3:.4f} kOhm at 27 C, tc1 {values['r2_tc1']:.4e}/K, tc2 {values['r2_tc2']:.4e}/K^2, "
           f"fit within {residual2 * 100:.4f}%")
    return values


def resistor_total(resistor, code, vdd, temp):
    """R of the one row of the resistor block at that code, supply and temperature."""
    chosen = (np.isclose(resistor["code"], code) & np.isclose(resistor["vdd"], vdd)
              & np.isclose(resistor["temp"], temp))
    if np.count_nonzero(chosen) != 1:
        raise BenchError(f"resistor: the table holds {np.count_nonzero(chosen)} rows at code {code_name(code)}, "
                         f"{vdd:g} V, {temp:g} C, not one")
    return float((resistor["r1"] + resistor["rest"])[chosen][0])


def fit_trim(resistor, values):
    """rtrim0 to rtrim4 and their TCs from the single-bit codes, then every code checked against their sum.

    values holds the fitted r1 and r2. Returns the weights and the figures of the check.
    """
    untrimmed = resistor_rows(resistor, 0, VDD_REF)
    temps = np.array(BLOCK_TEMPS, dtype=float)
    base = untrimmed["r1"] + untrimmed["rest"]

    # weight of each bit against R1 at code 00000, quadratic in temperature like R1
    weights, singles, spread = {}, [], 0.0
    for bit in range(TRIM_BITS):
        single = resistor_rows(resistor, 1 << bit, VDD_REF)
        weight = (single["r1"] + single["rest"] - base) / untrimmed["r1"]
        name = f"rtrim{bit}"
        weights[name], weights[f"{name}_tc1"], weights[f"{name}_tc2"], _ = quadratic(temps, weight, R1_TNOM)
        fitted = second_order(weights[name], weights[f"{name}_tc1"], weights[f"{name}_tc2"], temps - R1_TNOM)
        spread = max(spread, float(np.max(np.abs(weight - fitted) * untrimmed["r1"] / base)))
        singles.append(weight)

    # every code against the sum of its bits, at every row of the block's supply
    nominal = np.isclose(resistor["vdd"], VDD_REF)
    for temp in ADD_TEMPS:
        held = set(resistor["code"][nominal & np.isclose(resistor["temp"], temp)].astype(int))
        if held != set(CODES):
            raise BenchError(f"resistor: the table lacks codes {', '.join(code_name(code) for code in sorted(set(CODES) - held))} "
                             f"at {temp:g} C")
    trial = dict(values, **weights)
    worst, worst_code, worst_temp = 0.0, 0, temps[0]
    for temp, code, r1, rest in zip(resistor["temp"][nominal], resistor["code"][nominal], resistor["r1"][nominal],
                                    resistor["rest"][nominal]):
        error = abs(float(model_resistance(trial, temp, int(code))) / (r1 + rest) - 1)
        if error > worst:
            worst, worst_code, worst_temp = error, int(code), temp
    if worst * 100 > TRIM_ADD_LIMIT:
        raise BenchError(f"resistor: the codes do not add; R at code {code_name(worst_code)}, {worst_temp:g} C is "
                         f"{worst * 100:.4f}% off the sum of its bits' weights (at most {TRIM_ADD_LIMIT:g}%)")

    # supply dependence at 27 C, which the model leaves out
    supply = 0.0
    for vdd in SUPPLIES:
        for code in SUPPLY_CODES:
            moved = resistor_total(resistor, code, vdd, TNOM_NM)
            supply = max(supply, abs(moved / resistor_total(resistor, code, VDD_REF, TNOM_NM) - 1))

    # mean step over the five bits, as a share of R at 27 C
    middle = BLOCK_TEMPS.index(27)
    share = float(untrimmed["r1"][middle] / base[middle])
    step = share * sum(singles[bit][middle] / signed_code(1 << bit) for bit in range(TRIM_BITS)) / TRIM_BITS
    report("trim weights against R1 at 30 C: " + ", ".join(f"TRIM{bit} {weights[f'rtrim{bit}'] * 100:+.4f}%"
                                                          for bit in range(TRIM_BITS))
           + f"; mean step {step * 100:.4f}% of R at 27 C")
    report("trim weight TCs against R1's: " + ", ".join(f"TRIM{bit} {weights[f'rtrim{bit}_tc1']:.3e}/K "
                                                       f"{weights[f'rtrim{bit}_tc2']:.3e}/K^2"
                                                       for bit in range(TRIM_BITS)))
    report(f"trim fit: every code within {worst * 100:.4f}% of R (worst {code_name(worst_code)} at {worst_temp:g} C), "
           f"single bits within {spread * 100:.4f}% of R, supply moves R by {supply * 100:.4f}% at most")
    figures = {"trim_fit_error_pct": worst * 100, "trim_bit_error_pct": spread * 100,
               "trim_supply_pct": supply * 100, "trim_step_pct": step * 100}
    return weights, figures


def fit_supply(core):
    """ksup and ksup_tc from v(ns) at the three supplies, and VBP at VDD_REF for the pair block."""
    expected = [temp for temp in BLOCK_TEMPS for _ in SUPPLIES]
    check_temperatures("core", core, expected)
    temps = np.array(BLOCK_TEMPS, dtype=float)
    sensitivity, vbp = [], []
    for temp in BLOCK_TEMPS:
        rows = {round(v, 3): (ns, bp) for t, v, ns, bp in zip(core["temp"], core["vdd"], core["vns"], core["vbp"])
                if t == temp}
        if sorted(rows) != sorted(SUPPLIES):
            raise BenchError(f"core: the table holds {', '.join(f'{v:g}' for v in sorted(rows))} V at {temp} C, "
                             f"not {', '.join(f'{v:g}' for v in SUPPLIES)} V")
        low, mid, high = rows[SUPPLIES[0]][0], rows[VDD_REF][0], rows[SUPPLIES[-1]][0]
        sensitivity.append((high - low) / ((SUPPLIES[-1] - SUPPLIES[0]) * mid))
        vbp.append(rows[VDD_REF][1])
    slope, intercept = np.polyfit(temps - TNOM_NM, sensitivity, 1)
    values = {"ksup": float(intercept), "ksup_tc": float(slope)}
    report(f"supply term {values['ksup'] * 100:.4f} %/V at 27 C, {values['ksup_tc'] * 100:.3e} %/V/K")
    return values, vbp


def fit_pair(currents, resistance, replica, pair):
    """n and vgm from the replica, then the leakage and m from the pair, at the forced currents.

    resistance is R1 + R2 of the resistor block at each block temperature.
    """
    check_temperatures("replica", replica, BLOCK_TEMPS)
    check_temperatures("pair", pair, BLOCK_TEMPS)
    temps = np.array(BLOCK_TEMPS, dtype=float)
    ut = thermal_voltage(temps)
    values = {}

    # read n and the gate voltage from the replica
    n = currents / (replica["gm"] * ut)
    values["n0"], values["n_tc1"], values["n_tc2"], residual_n = quadratic(temps, n, TNOM_NM)
    values["vgm0"], values["vgm_tc1"], values["vgm_tc2"], _ = quadratic(temps, replica["vgm"], TNOM_NM)

    # take the current that M4 carries and R does not
    leaks = currents - pair["vr"] / resistance - pair["ins"]
    values["ileak"], values["ileak_double"] = leak_fit(temps, leaks)
    leak = values["ileak"] * 2 ** ((temps - ILEAK_TEMP) / values["ileak_double"])

    # read m from V_R with the fitted n and leakage
    n_fit = second_order(values["n0"], values["n_tc1"], values["n_tc2"], temps - TNOM_NM)
    m = n_fit * ut * np.log(K * currents / (currents - leak)) / pair["vr"]
    values["m0"], values["m_tc1"], values["m_tc2"], residual_m = quadratic(temps, m, TNOM_NM)
    summary = (f"n {n.min():.4f} to {n.max():.4f} (fit within {residual_n * 100:.4f}%), "
               f"m {m.min():.4f} to {m.max():.4f} (fit within {residual_m * 100:.4f}%), "
               f"leakage {leaks[-1] * 1e9:.3f} nA at 125 C, doubling every {values['ileak_double']:.2f} K")
    return values, summary


def fit_level(values, currents, settled, replica, pair, run_blocks, vbp):
    """n_level and m_level with their change per K from the replica and pair blocks at the currents of the
    extreme codes.

    currents, replica and pair are the last pass's, at which n and m were fitted, and settled
    is the model's own untrimmed current. Each code's current is taken as settled
    R(00000)/R(code), as the model takes it. The ratios are taken against the last pass's
    own tables, because the quadratic fits of n and m are only good to about 0.2%.
    """
    temps = np.array(BLOCK_TEMPS, dtype=float)
    ut = thermal_voltage(temps)
    leak = values["ileak"] * 2 ** ((temps - ILEAK_TEMP) / values["ileak_double"])
    shift = np.log(currents / settled)
    n_pass = currents / (replica["gm"] * ut)
    loop_pass = np.log(K * currents / (currents - leak))
    levels, n_ratios, m_ratios = [], [], []
    for code in EXTREME_CODES:
        level = np.log(model_resistance(values, temps) / model_resistance(values, temps, code))
        forced = settled * np.exp(level)
        trimmed_replica, trimmed_pair = run_blocks(forced, vbp, code_name(code))
        check_temperatures("replica", trimmed_replica, BLOCK_TEMPS)
        check_temperatures("pair", trimmed_pair, BLOCK_TEMPS)
        n_ratio = forced / (trimmed_replica["gm"] * ut) / n_pass
        loop = np.log(K * forced / (forced - leak))
        levels.append(level)
        n_ratios.append(n_ratio)
        # m follows from V_R = (n/m) U_T ln(K I/(I - I_leak))
        m_ratios.append(n_ratio * (loop / loop_pass) / (trimmed_pair["vr"] / pair["vr"]))

    # a slope through zero for each factor, linear in temperature, over both codes
    # The last pass ran ln(currents/settled) above the model's own current.
    levels = np.concatenate(levels)
    dt = np.tile(temps - TNOM_NM, len(EXTREME_CODES))
    result, residuals = {}, {}
    for name, ratios in [("n_level", n_ratios), ("m_level", m_ratios)]:
        ratios = np.concatenate(ratios)
        offsets = levels - np.tile(shift, len(EXTREME_CODES)) * ratios
        design = np.column_stack([offsets, offsets * dt])
        (slope, change), *_ = np.linalg.lstsq(design, ratios - 1, rcond=None)
        result[name], result[f"{name}_t"] = float(slope), float(change)
        residuals[name] = float(np.max(np.abs(ratios - 1 - design @ np.array([slope, change]))))
    report(f"current level: n_level {result['n_level']:.4f} {result['n_level_t']:+.3e}/K "
           f"(fit within {residuals['n_level'] * 100:.4f}%), m_level {result['m_level']:.4f} "
           f"{result['m_level_t']:+.3e}/K (fit within {residuals['m_level'] * 100:.4f}%) "
           f"over ln(I/I_0) of {levels.min():.3f} to {levels.max():.3f}")
    return result


def fit_parameters(resistor, core, run_blocks, figures=None):
    """Every model parameter from the block tables, and the trim fit's figures into figures.

    run_blocks(currents, vbp, label) returns the replica and pair tables at the forced
    currents. Those are the model's own currents, so they depend on the fit, and the passes
    repeat until they settle.
    """
    temps = np.array(BLOCK_TEMPS, dtype=float)
    ut = thermal_voltage(temps)
    values = {"k": K, "tnom_nm": TNOM_NM, "r1_tnom": R1_TNOM, "r2_tnom": R2_TNOM, "vdd_ref": VDD_REF,
              "ileak_temp": ILEAK_TEMP, "n_level": 0.0, "n_level_t": 0.0, "m_level": 0.0, "m_level_t": 0.0}

    # fit the resistor parts, the trim weights and the supply term
    values.update(fit_resistors(resistor))
    weights, trim_figures = fit_trim(resistor, values)
    values.update(weights)
    if figures is not None:
        figures.update(trim_figures)
    untrimmed = resistor_rows(resistor, 0, VDD_REF)
    resistance = untrimmed["r1"] + untrimmed["rest"]
    supply, vbp = fit_supply(core)
    values.update(supply)

    # force the pair and replica at the model's own current until that current settles
    currents = (N_GUESS / M_GUESS) * ut * math.log(K) / resistance
    for number in range(1, PASSES + 1):
        replica, pair = run_blocks(currents, vbp, number)
        pair_values, summary = fit_pair(currents, resistance, replica, pair)
        values.update(pair_values)
        settled = model_current(values, temps, VDD_REF)
        change = float(np.max(np.abs(settled / currents - 1)))
        report(f"pass {number}: {summary}, current moved {change * 100:.4f}%")
        if change < SETTLED:
            # then the blocks again at the extreme codes' currents
            values.update(fit_level(values, currents, settled, replica, pair, run_blocks, vbp))
            return values
        currents = settled
    raise BenchError(f"the block currents did not settle within {SETTLED * 100:g}% in {PASSES} passes")


# model and circuit

def compile_model(folder):
    target = os.path.join(folder, "savir.osdi")
    source = os.path.join(HERE, "savir.va")
    try:
        result = subprocess.run(["openvaf", source, "-o", target], capture_output=True, text=True, timeout=300)
    except FileNotFoundError:
        raise BenchError("openvaf is not on PATH") from None
    if result.returncode != 0 or not os.path.exists(target):
        raise BenchError(f"openvaf failed on {source}:\n{result.stdout}{result.stderr}")
    return target


def model_sweep(folder, values, vdd, temps, osdi, name="model", code=0):
    columns = ["temp", "iout", "gm"]
    card = params.model_card(values, "savir_corner")
    levels = "".join(f"vtrim{bit} t{bit} 0 {level * vdd:g}\n" for bit, level in enumerate(code_bits(code)))
    text = f"""SAVIR model bench, Verilog-A model, code {code_name(code)}
{card}
nsavir vdd 0 pd isnk0 sink sink sink src vgm vgm {trim_pins()} savir_corner
vdd vdd 0 {vdd}
vpd pd 0 0
vsnk sink isnk0 0
vsink sink 0 {SINK_VOLTAGE}
vsrc src 0 {SINK_VOLTAGE}
iinj 0 vgm dc 0 ac 1
{levels}
.control
pre_osdi {osdi}
set num_threads=1
{loop_vectors(columns, len(temps))}let k = 0
foreach t {' '.join(str(t) for t in temps)}
  option temp=$t
  op
  let iout_all[k] = i(vsnk)
  ac lin 1 1 1
  let gm_all[k] = 1 / mag(v(vgm))
  let temp_all[k] = $t
  let k = k + 1
end
{write_lines(name, columns)}.endc
.end
"""
    simulate(folder, name, text)
    return read_rows(folder, name, columns, len(temps))


def circuit_sweep(corner, folder, code=0, name="circuit"):
    """savir_top in the reference loads, supply and PD as in the gm bench, at one trim code."""
    columns = ["temp", "iout", "gm"]
    include = os.path.join(ROOT, "benches", "include")
    # set the code on dut.sp's trim sources, then parse the deck again
    setting = "".join(f"alterparam trim{bit}=1\n" for bit, level in enumerate(code_bits(code)) if level)
    if setting:
        setting += "reset\n"
    text = deck_head(f"whole circuit, code {code_name(code)}", corner) + f"""
.include {include}/dut.sp
.include {include}/sink_loads.sp

vsup vsup 0 {corner['vdd']}
rsup vsup vdd 10
vss vss 0 0
vld vdd vload 0
vpd pdsrc 0 0
rpd pdsrc pd 1k
iinj 0 vgm dc 0 ac 1

.control
set num_threads=1
{setting}{loop_vectors(columns, len(SWEEP_TEMPS))}let k = 0
foreach t {' '.join(str(t) for t in SWEEP_TEMPS)}
  option temp=$t
  op
  let iout_all[k] = i(vm0)
  ac lin 1 1 1
  let gm_all[k] = 1 / mag(v(vgm))
  let temp_all[k] = $t
  let k = k + 1
end
{write_lines(name, columns)}.endc
.end
"""
    simulate(folder, name, text)
    table = read_rows(folder, name, columns, len(SWEEP_TEMPS))
    if np.any(table["iout"] < RUNNING_IOUT):
        low = np.argmin(table["iout"])
        raise BenchError(f"{name}: the core is not running at {table['temp'][low]:g} C "
                         f"(ISNK0 {table['iout'][low] * 1e6:.3g} uA)")
    return table


def write_csv(path, columns, rows):
    with open(path, "w") as handle:
        handle.write(",".join(columns) + "\n")
        for row in rows:
            handle.write(",".join(f"{value:.8g}" for value in row) + "\n")


# flows

def corner_from_environment():
    names = {"dir": "SIGNOFF_DIR", "header": "SIGNOFF_HEADER", "netlist": "SIGNOFF_NETLIST",
             "vdd": "SIGNOFF_VDD", "name": "SIGNOFF_CORNER"}
    missing = [variable for variable in names.values() if not os.environ.get(variable)]
    if missing:
        raise BenchError(f"run under signoff: {', '.join(missing)} not set")
    corner = {key: os.environ[variable] for key, variable in names.items()}
    corner["vdd"] = float(corner["vdd"])
    return corner


def signoff_flow():
    corner = corner_from_environment()
    folder = corner["dir"]
    report(f"corner {corner['name']}, VDD {corner['vdd']:g} V, blocks at {', '.join(f'{t} C' for t in BLOCK_TEMPS)}")

    # block simulations and the parameter file
    resistor = resistor_block(corner, folder)
    core = core_block(corner, folder)

    # run the replica and pair blocks at the currents that the fit asks for
    def run_blocks(currents, vbp, label):
        return (replica_block(corner, folder, currents, f"replica{label}"),
                pair_block(corner, folder, currents, vbp, f"pair{label}"))

    figures = {}
    values = fit_parameters(resistor, core, run_blocks, figures)
    parameter_file = os.path.join(folder, "savir.params")
    params.write(parameter_file, values, f"SAVIR model parameters, corner {corner['name']}")
    report(f"wrote {parameter_file}")

    # model and circuit over temperature
    values = params.read(parameter_file)
    osdi = compile_model(folder)
    model = model_sweep(folder, values, corner["vdd"], SWEEP_TEMPS, osdi)
    report("ran the model")
    circuit = circuit_sweep(corner, folder)
    report("ran the whole circuit")

    # the same model without its leakage term, to show what the term is worth
    values_without = dict(values, ileak=0.0)
    without = model_sweep(folder, values_without, corner["vdd"], SWEEP_TEMPS, osdi, "model_without_leakage")

    # compare
    for column in ["iout", "gm"]:
        if np.any(model[column] <= 0) or np.any(without[column] <= 0):
            raise BenchError(f"a model {column} of the sweep is not above zero")
    iout_error = np.abs(model["iout"] / circuit["iout"] - 1) * 100
    without_error = np.abs(without["iout"] / circuit["iout"] - 1) * 100
    gm_error = np.abs(model["gm"] / circuit["gm"] - 1) * 100
    upper = np.array(SWEEP_TEMPS) > 105
    write_csv(os.path.join(folder, "model_sweep.csv"),
              ["temp_c", "iout_model_ua", "iout_circuit_ua", "gm_model_us", "gm_circuit_us"],
              zip(SWEEP_TEMPS, model["iout"] * 1e6, circuit["iout"] * 1e6, model["gm"] * 1e6, circuit["gm"] * 1e6))
    worst = int(np.argmax(iout_error))
    report(f"largest I_out error at {SWEEP_TEMPS[worst]} C: model {model['iout'][worst] * 1e6:.5f} uA, "
           f"circuit {circuit['iout'][worst] * 1e6:.5f} uA")
    print(f"iout_error_pct = {np.max(iout_error):.6g}")
    print(f"iout_error_above_105c_pct = {np.max(iout_error[upper]):.6g}")
    print(f"gm_error_pct = {np.max(gm_error):.6g}")
    print(f"iout_error_without_leakage_pct = {np.max(without_error):.6g}")
    print(f"iout_error_without_leakage_above_105c_pct = {np.max(without_error[upper]):.6g}")
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")

    # the same comparison at the extreme codes, with the trim each gives at 27 C
    middle = SWEEP_TEMPS.index(27)
    rows = []
    for code in EXTREME_CODES:
        name = code_name(code)
        trimmed_model = model_sweep(folder, values, corner["vdd"], SWEEP_TEMPS, osdi, f"model_{name}", code)
        trimmed_circuit = circuit_sweep(corner, folder, code, f"circuit_{name}")
        report(f"ran the model and the whole circuit at code {name}")
        if np.any(trimmed_model["iout"] <= 0) or np.any(trimmed_model["gm"] <= 0):
            raise BenchError(f"a model figure of the sweep at code {name} is not above zero")
        code_iout_error = np.abs(trimmed_model["iout"] / trimmed_circuit["iout"] - 1) * 100
        code_gm_error = np.abs(trimmed_model["gm"] / trimmed_circuit["gm"] - 1) * 100
        print(f"iout_error_code{name}_pct = {np.max(code_iout_error):.6g}")
        print(f"gm_error_code{name}_pct = {np.max(code_gm_error):.6g}")

        # the same model with n and m held at their untrimmed values
        flat = dict(values, n_level=0.0, n_level_t=0.0, m_level=0.0, m_level_t=0.0)
        flat_model = model_sweep(folder, flat, corner["vdd"], SWEEP_TEMPS, osdi, f"model_{name}_without_level", code)
        flat_error = np.abs(flat_model["iout"] / trimmed_circuit["iout"] - 1) * 100
        print(f"iout_error_code{name}_without_level_pct = {np.max(flat_error):.6g}")
        print(f"trim_code{name}_circuit_pct = {(trimmed_circuit['iout'][middle] / circuit['iout'][middle] - 1) * 100:.6g}")
        print(f"trim_code{name}_model_pct = {(trimmed_model['iout'][middle] / model['iout'][middle] - 1) * 100:.6g}")
        rows += [(temp, signed_code(code), iout_model * 1e6, iout_circuit * 1e6, gm_model * 1e6, gm_circuit * 1e6)
                 for temp, iout_model, iout_circuit, gm_model, gm_circuit
                 in zip(SWEEP_TEMPS, trimmed_model["iout"], trimmed_circuit["iout"], trimmed_model["gm"],
                        trimmed_circuit["gm"])]
    write_csv(os.path.join(folder, "model_trim_sweep.csv"),
              ["temp_c", "code", "iout_model_ua", "iout_circuit_ua", "gm_model_us", "gm_circuit_us"], rows)


def parameter_flow(parameter_file, folder, vdd, code):
    values = params.read(parameter_file)
    os.makedirs(folder, exist_ok=True)
    osdi = compile_model(folder)
    model = model_sweep(folder, values, vdd, SWEEP_TEMPS, osdi, code=code)
    write_csv(os.path.join(folder, "model_sweep.csv"), ["temp_c", "iout_model_ua", "gm_model_us"],
              zip(SWEEP_TEMPS, model["iout"] * 1e6, model["gm"] * 1e6))
    report(f"wrote {os.path.join(folder, 'model_sweep.csv')}")


def main():
    parser = argparse.ArgumentParser(description="SAVIR model against the transistors")
    parser.add_argument("--params", help="run only the model, from this parameter file")
    parser.add_argument("--out", help="folder for --params")
    parser.add_argument("--vdd", type=float, default=VDD_REF, help="supply for --params (V)")
    parser.add_argument("--code", default="00000", help="trim code TRIM4..TRIM0 for --params")
    arguments = parser.parse_args()
    try:
        if arguments.params:
            if not arguments.out:
                parser.error("--params needs --out")
            if len(arguments.code) != TRIM_BITS or set(arguments.code) - {"0", "1"}:
                parser.error(f"--code takes {TRIM_BITS} binary digits, TRIM4 first")
            parameter_flow(arguments.params, arguments.out, arguments.vdd, int(arguments.code, 2))
        else:
            signoff_flow()
    except (BenchError, params.ParameterError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
