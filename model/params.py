"""SAVIR model parameter file"""

import math
import re

# parameters of model/savir.va that the model bench sets at each corner
NAMES = [
    "k", "tnom_nm", "n0", "n_tc1", "n_tc2", "m0", "m_tc1", "m_tc2", "n_level", "n_level_t", "m_level", "m_level_t",
    "r1", "r1_tc1", "r1_tc2", "r1_tnom", "r2", "r2_tc1", "r2_tc2", "r2_tnom",
    "rtrim0", "rtrim0_tc1", "rtrim0_tc2", "rtrim1", "rtrim1_tc1", "rtrim1_tc2", "rtrim2", "rtrim2_tc1", "rtrim2_tc2",
    "rtrim3", "rtrim3_tc1", "rtrim3_tc2", "rtrim4", "rtrim4_tc1", "rtrim4_tc2",
    "ileak", "ileak_temp", "ileak_double",
    "vdd_ref", "ksup", "ksup_tc",
    "vgm0", "vgm_tc1", "vgm_tc2",
]

# parameters that must be above zero for the equations to mean anything
POSITIVE = ["k", "n0", "m0", "ileak_double", "vdd_ref"]

LINE = re.compile(r"^\s*([a-z][a-z0-9_]*)\s*=\s*(\S+)\s*$")


class ParameterError(Exception):
    pass


def write(path, values, title):
    with open(path, "w") as handle:
        handle.write(f"* {title}\n")
        for name in NAMES:
            handle.write(f"{name} = {values[name]:.10g}\n")


def read(path):
    """Read a parameter file and return every parameter in NAMES, or fail naming the line."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise ParameterError(f"cannot read the parameter file {path}: {error.strerror}") from None

    values = {}
    for number, line in enumerate(lines, start=1):
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        match = LINE.match(line)
        if not match:
            raise ParameterError(f"{path}:{number}: expected 'name = number', read '{line.strip()}'")
        name, text = match.groups()
        if name not in NAMES:
            raise ParameterError(f"{path}:{number}: '{name}' is not a parameter of the SAVIR model")
        if name in values:
            raise ParameterError(f"{path}:{number}: '{name}' is given twice")
        try:
            value = float(text)
        except ValueError:
            raise ParameterError(f"{path}:{number}: '{text}' is not a number") from None
        if not math.isfinite(value):
            raise ParameterError(f"{path}:{number}: '{name}' is not finite")
        values[name] = value

    missing = [name for name in NAMES if name not in values]
    if missing:
        raise ParameterError(f"{path}: the parameter file lacks {', '.join(missing)}")
    low = [name for name in POSITIVE if values[name] <= 0]
    if low:
        raise ParameterError(f"{path}: {', '.join(low)} must be above zero")
    negative = [name for name in ["r1", "r2", "ileak"] if values[name] < 0]
    if negative:
        raise ParameterError(f"{path}: {', '.join(negative)} must not be negative")
    if values["r1"] + values["r2"] <= 0:
        raise ParameterError(f"{path}: r1 + r2 must be above zero")
    lowest = 1 + sum(min(values[f"rtrim{bit}"], 0.0) for bit in range(5))
    if lowest <= 0:
        raise ParameterError(f"{path}: the trim weights take R1 to zero or below at some code")
    return values


def model_card(values, name):
    fields = " ".join(f"{key}={values[key]:.10g}" for key in NAMES)
    return f".model {name} savir ({fields})\n"
