"""Operating-point sensitivities from ngspice"""

import math
import os
import re
import subprocess
from dataclasses import dataclass

from . import kit
from .kit import GENERIC_PO, HIGH_PO
from .netlist import MOS

THRESHOLD_STEP = 0.5e-3     # V
RESISTOR_STEP = 1e-3        # relative
OUTPUT = "i(vm0)"           # ISNK0 through its reference load
SOURCE_NODE = "v(xdut.xcore.ns)"

MODEL_FILES = [
    "continuous/parameters_fet_tt.spice",
    "continuous/parameters_res_nom.spice",
    "continuous/parameters_cap_nom.spice",
    "continuous/models_global.spice",
    "continuous/models_fet.spice",
    "continuous/models_bjt.spice",
    "continuous/models_diodes.spice",
    "continuous/models_resistors.spice",
    "continuous/models_capacitors.spice",
    "corners/tt.spice",
    "corners/tt/specialized_cells.spice",
    "rescap/res_typical__cap_typical.spice",
    "rescap/res_typical__cap_typical__lin.spice",
]

# The bench logs show ngspice in hsa compatibility mode, and the default mode moves ISNK0
# by about 5e-5, so the decks here select hsa too.
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set ngbehavior=hsa
"""

SUPPLIES = """vsup vsup 0 {vdd}
rsup vsup vdd 10
vss vss 0 0
vld vdd vload 0
vpd pdsrc 0 0
rpd pdsrc pd 1k
"""


class SimulationError(Exception):
    pass


@dataclass(frozen=True)
class Variation:
    device: object
    part: str           # threshold, head, body or resistance
    vector: str         # ngspice vector of the varied parameter
    sigma: float        # V for a threshold, relative for a resistor

    @property
    def relative(self):
        return self.part != "threshold"

    @property
    def label(self):
        return f"{self.device.path} {self.part}"


def variations(devices, terms):
    """Every mismatch parameter of the devices, with its sigma from the kit's terms."""
    result = []
    for device in devices:
        if device.model in MOS:
            vector = f"@m.{device.path}.m{device.model}[delvto]"
            result.append(Variation(device, "threshold", vector, terms.threshold_sigma(device.model, device.w, device.l)))
        elif device.model == HIGH_PO:
            result.append(Variation(device, "head", f"@r.{device.path}.rhead[resistance]", terms.head_sigma(device.w)))
            result.append(Variation(device, "body", f"@r.{device.path}.rbody[resistance]",
                                    terms.body_sigma(device.w, device.l)))
        elif device.model == GENERIC_PO:
            result.append(Variation(device, "resistance", f"@r.{device.path}.r{device.model}[resistance]",
                                    terms.generic_sigma(device.w, device.l)))
    return result


def model_header(pdk_root):
    folder = os.path.join(pdk_root, "sky130A", "libs.tech", "combined")
    lines = ["* SAVIR sizing operating point at tt, 1.8 V, 27 C",
             ".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    for name in MODEL_FILES:
        path = os.path.join(folder, name)
        if not os.path.isfile(path):
            raise kit.KitError(f"kit model file not found: {path}")
        lines.append(f".include {path}")
    # A 0.1% step of one R1 head moves ISNK0 by about 3e-6, and at reltol=1e-6 a fresh operating point
    # of the filtered bank can stop 8e-8 short, so the tolerances are set far below the smallest step.
    lines += [".option reltol=1e-9 vntol=1e-12 method=gear", ".temp 27", ".param vdd=1.8"]
    return "\n".join(lines) + "\n"


def circuit(netlists, supplies=SUPPLIES):
    return "".join(f".include {os.path.abspath(path)}\n" for path in netlists) + supplies


def nominal_deck(header, body, varied, output=OUTPUT, source_node=SOURCE_NODE):
    lines = [".control", "set numdgt=15", "op", f"print {output}", f"print {source_node}"]
    lines += [f"print {variation.vector}" for variation in varied]
    lines += [".endc", ".end"]
    return header + body + "\n".join(lines) + "\n"


def step_values(variation, nominal):
    if variation.relative:
        return nominal * (1 + RESISTOR_STEP), nominal * (1 - RESISTOR_STEP)
    return nominal + THRESHOLD_STEP, nominal - THRESHOLD_STEP


def step_deck(header, body, varied, nominals, output=OUTPUT):
    lines = [".control", "set numdgt=15", "op", f"let base = {output}", "print base", "destroy all"]
    for index, variation in enumerate(varied):
        nominal = nominals[variation.vector]
        plus, minus = step_values(variation, nominal)
        lines.append(f"echo step {index} {variation.vector}")
        for sign, value in (("p", plus), ("m", minus)):
            lines += [f"alter {variation.vector} = {value:.15g}", "op",
                      f"let s{index}{sign} = {output}", f"print s{index}{sign}", "destroy all"]
        lines.append(f"alter {variation.vector} = {nominal:.15g}")
    lines += ["op", f"let final = {output}", "print final", ".endc", ".end"]
    return header + body + "\n".join(lines) + "\n"


def run_ngspice(folder, name, text):
    """Run one deck; its printed values go to NAME.log and ngspice's messages to NAME.err."""
    folder = os.path.abspath(folder)
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(SPICEINIT)
    deck = os.path.join(folder, name + ".sp")
    log = os.path.join(folder, name + ".log")
    messages = os.path.join(folder, name + ".err")
    with open(deck, "w") as handle:
        handle.write(text)
    with open(log, "w") as output, open(messages, "w") as errors:
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=output, stderr=errors)
    if result.returncode != 0:
        raise SimulationError(f"ngspice exited with {result.returncode}, see {messages}")
    check_messages(messages)
    return log


def check_messages(path):
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            if re.match(r"\s*(Error|Fatal)", line, re.I) or "redefinition" in line:
                raise SimulationError(f"{path}:{number}: ngspice reports '{line.strip()}'")


def read_prints(path, names, describe=None):
    """Values printed as 'name = value' for every requested name."""
    if not os.path.isfile(path):
        raise SimulationError(f"simulation output not found: {path}")
    wanted = set(names)
    values = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            text = line.strip()
            match = re.match(r"^(\S+) = (.*)$", text)
            if not match or match.group(1) not in wanted:
                continue
            try:
                value = float(match.group(2))
            except ValueError:
                raise SimulationError(f"{path}:{number}: garbled value for {match.group(1)}: '{text}'") from None
            if not math.isfinite(value):
                raise SimulationError(f"{path}:{number}: {match.group(1)} is {value}")
            values[match.group(1)] = value
    missing = [name for name in names if name not in values]
    if missing:
        first = describe(missing[0]) if describe else missing[0]
        more = f" and {len(missing) - 1} more" if len(missing) > 1 else ""
        raise SimulationError(f"{path}: no result for {first}{more}")
    return values


@dataclass
class Sensitivities:
    current: float          # ISNK0 at the operating point, A
    source_voltage: float   # V_R at M2's source, V
    nominals: dict          # vector -> nominal value
    slopes: dict            # vector -> d(ln I)/dp, per V or per unit relative change
    largest_step: float     # largest relative move of ISNK0 in one step


def sensitivities(varied, nominal_log, step_log, output=OUTPUT, source_node=SOURCE_NODE):
    """Central differences of ln I from the two ngspice logs."""
    vectors = [variation.vector for variation in varied]
    by_vector = {variation.vector: variation.label for variation in varied}
    nominal = read_prints(nominal_log, [output, source_node] + vectors,
                          lambda name: f"the nominal of {by_vector.get(name, name)}")
    labels = ["base", "final"] + [f"s{index}{sign}" for index in range(len(varied)) for sign in "pm"]

    def describe(name):
        if name.startswith("s"):
            variation = varied[int(name[1:-1])]
            return f"the {'+' if name.endswith('p') else '-'} step of {variation.label}"
        return f"the {name} operating point"

    steps = read_prints(step_log, labels, describe)
    base = steps["base"]
    if base <= 0:
        raise SimulationError(f"{step_log}: ISNK0 is {base} A at the operating point")
    if abs(steps["final"] / base - 1) > 1e-8:
        raise SimulationError(f"{step_log}: ISNK0 did not return to its operating point after the steps")
    if abs(nominal[output] / base - 1) > 1e-8:
        raise SimulationError("the two decks disagree on the operating point")

    slopes = {}
    largest = 0.0
    for index, variation in enumerate(varied):
        plus, minus = steps[f"s{index}p"], steps[f"s{index}m"]
        largest = max(largest, abs(plus / base - 1), abs(minus / base - 1))
        step = RESISTOR_STEP if variation.relative else THRESHOLD_STEP
        slopes[variation.vector] = (plus - minus) / (2 * step * base)
    return Sensitivities(base, nominal[source_node], {vector: nominal[vector] for vector in vectors},
                         slopes, largest)


def simulate(varied, netlists, pdk_root, folder, output=OUTPUT, source_node=SOURCE_NODE, supplies=SUPPLIES):
    """Run both decks in folder and return the sensitivities."""
    header = model_header(pdk_root)
    body = circuit(netlists, supplies)
    by_vector = {variation.vector: variation.label for variation in varied}

    # read the operating point and every nominal value
    print(f"sizing: operating point and {len(varied)} nominal values", flush=True)
    nominal_log = run_ngspice(folder, "nominal", nominal_deck(header, body, varied, output, source_node))
    nominal = read_prints(nominal_log, list(by_vector), lambda name: f"the nominal of {by_vector[name]}")

    # step each parameter both ways
    print(f"sizing: {2 * len(varied)} stepped operating points", flush=True)
    step_log = run_ngspice(folder, "steps", step_deck(header, body, varied, nominal, output))
    return sensitivities(varied, nominal_log, step_log, output, source_node)
