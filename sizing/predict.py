"""Mismatch prediction of ISNK0 by group"""

import math
import re
from dataclasses import dataclass

from . import formulas
from .kit import GENERIC_PO, HIGH_PO, HIGH_PO_MIN_LENGTH, HIGH_PO_WIDTHS
from .netlist import MOS
from .search import Group, SearchError, least, least_area

M1_M2 = "M1/M2"
MIRROR = "PMOS mirror"
OUTPUTS = "output mirrors"
RESISTORS = "resistors"
GROUPS = (M1_M2, MIRROR, OUTPUTS, RESISTORS)
TRANSISTOR_GROUPS = GROUPS[:3]
REST = "rest of the IP"
LOADS = "testbench loads"

# main devices and cascodes of each transistor group, by flattened path
# A drawn device is a subcircuit of fingers (xdut.xcore.xm2a.xf1), each finger its own device.
# The bank's reference copy is drawn as M4's fingers, so it belongs to the PMOS mirror.
FINGER = r"(\.xf\d+)?"
PATTERNS = {
    M1_M2: (r"xdut\.xcore\.xm(1|2[a-z])" + FINGER, r"xdut\.xcore\.xmc(1|2[a-z])" + FINGER),
    MIRROR: (r"xdut\.xcore\.xm[34]" + FINGER + r"|xdut\.xbank\.xpr[ab]", r"xdut\.xcore\.xmc[34]" + FINGER),
    OUTPUTS: (r"xdut\.xbank\.x(nr|ns\d+)", r"xdut\.xbank\.x(prc|nrc|nsc\d+)"),
}
# The trim segments of TRIM0 to TRIM3 are shorted by their switches at code 00000, where the
# prediction is made, so they carry no current and stay out of the resistor group.
RESISTOR_PATH = r"xdut\.xcore\.(?!xt[0-3]\.).*"

# Devices that must keep the size of a group's devices but do not carry ISNK0: the replica
# follows M1 so that its gm still reads the core, and the sources stay copies of M4.
FOLLOWERS = {
    M1_M2: r"xdut\.xbank\.xrep[a-z]?",
    MIRROR: r"xdut\.xbank\.xps\d+[a-z]?",
}

COMMON_SHIFT_LIMIT = 0.02
RESISTOR_SPREAD_LIMIT = 0.01
GEOMETRY_LIMIT = 1e-6
STEP_LIMIT = 0.02
REFERENCE_LIMIT = 1e-3


class CheckError(Exception):
    pass


def classify(device):
    """Group and role (main, cascode, follower or other) of a device."""
    if device.model in MOS:
        for group, (main, cascode) in PATTERNS.items():
            if re.fullmatch(main, device.path):
                return group, "main"
            if re.fullmatch(cascode, device.path):
                return group, "cascode"
    elif re.fullmatch(RESISTOR_PATH, device.path):
        return RESISTORS, "main"
    for group, pattern in FOLLOWERS.items():
        if re.fullmatch(pattern, device.path):
            return REST, "follower"
    return (REST if device.path.startswith("xdut.") else LOADS), "other"


@dataclass
class Row:
    variation: object
    group: str
    role: str
    slope: float        # d(ln I)/dp
    nominal: float      # V for a threshold, ohm for a resistor

    @property
    def contribution(self):
        return self.slope * self.variation.sigma


class Prediction:
    def __init__(self, varied, sensitivities, terms):
        self.kit = terms
        self.current = sensitivities.current
        self.source_voltage = sensitivities.source_voltage
        self.largest_step = sensitivities.largest_step
        self.rows = []
        for variation in varied:
            if variation.vector not in sensitivities.slopes:
                raise CheckError(f"no sensitivity for {variation.label} ({variation.vector})")
            group, role = classify(variation.device)
            self.rows.append(Row(variation, group, role, sensitivities.slopes[variation.vector],
                                 sensitivities.nominals[variation.vector]))
        for group in GROUPS:
            if not any(row.group == group and row.role == "main" for row in self.rows):
                raise CheckError(f"no device of the netlists falls in the {group} group")

    def group_rows(self, group, roles=("main", "cascode", "follower", "other")):
        return [row for row in self.rows if row.group == group and row.role in roles]

    def variance(self, group, roles=("main", "cascode", "follower", "other")):
        return sum(row.contribution ** 2 for row in self.group_rows(group, roles))

    def total(self):
        return math.sqrt(sum(self.variance(group) for group in GROUPS))

    def everything(self):
        return math.sqrt(sum(row.contribution ** 2 for row in self.rows))

    def resistor_rows(self):
        return self.group_rows(RESISTORS)

    def resistor_ohms(self):
        return sum(row.nominal for row in self.resistor_rows())

    def resistor_coefficient(self):
        """d(ln I)/d(ln R) of the whole string from every piece, and the spread between pieces."""
        total = self.resistor_ohms()
        values = [row.slope * total / row.nominal for row in self.resistor_rows()]
        mean = sum(values) / len(values)
        return mean, (max(values) - min(values)) / abs(mean)

    def tc1(self, row):
        device, part = row.variation.device, row.variation.part
        if device.model == HIGH_PO:
            return self.kit.head_tc1 if part == "head" else self.kit.body_tc1
        if device.model == GENERIC_PO:
            return self.kit.generic_tc1
        raise CheckError(f"no TC for {device.model}")


def common_shift(prediction, model):
    """Sum of the threshold slopes of every device of one model, and the largest single slope."""
    slopes = [row.slope for row in prediction.rows
              if row.variation.part == "threshold" and row.variation.device.model == model]
    if not slopes:
        return None
    return sum(slopes), max(abs(slope) for slope in slopes)


def check(prediction, reference=None):
    """Sanity of the sensitivities; raise CheckError on a failure, return the lines to print."""
    lines = []

    # compare the operating point with the function bench
    if reference is not None:
        error = prediction.current / reference - 1
        lines.append(f"ISNK0 at the operating point {prediction.current * 1e6:.5f} uA, "
                     f"function bench {reference * 1e6:.5f} uA ({error * 100:+.3f}%)")
        if abs(error) > REFERENCE_LIMIT:
            raise CheckError(f"ISNK0 at the operating point differs from the function bench by {error * 100:.3f}%")

    # refuse a step that moved the operating point far
    lines.append(f"largest move of ISNK0 in one step {prediction.largest_step * 100:.3f}%")
    if prediction.largest_step > STEP_LIMIT:
        raise CheckError(f"a step moved ISNK0 by {prediction.largest_step * 100:.2f}%, so the operating point jumped")

    # shift every transistor of one type together, which must cancel
    for model in MOS:
        shift = common_shift(prediction, model)
        if shift is None:
            continue
        common, largest = shift
        lines.append(f"common shift of every {model.split('__')[1]}: {common * 1e-3 * 100:+.4f} %/mV "
                     f"(largest device {largest * 1e-3 * 100:.4f} %/mV)")
        if abs(common) > COMMON_SHIFT_LIMIT * largest:
            raise CheckError(f"a common shift of every {model} moves ISNK0 by {common:.3g}/V, where it should cancel")

    # compare every resistor piece with the kit's own geometry
    for row in prediction.resistor_rows():
        device, part = row.variation.device, row.variation.part
        if device.model != HIGH_PO:
            continue
        expected = (prediction.kit.high_po_head_ohms(device.w) if part == "head"
                    else prediction.kit.high_po_body_ohms(device.w, device.l))
        if abs(row.nominal / expected - 1) > GEOMETRY_LIMIT:
            raise CheckError(f"{device.path} {part} is {row.nominal:.6g} ohm in ngspice, "
                             f"{expected:.6g} ohm by the kit's card")

    # every resistor piece must see the same current per ohm
    coefficient, spread = prediction.resistor_coefficient()
    lines.append(f"d(ln I)/d(ln R) of the string {coefficient:.4f}, spread over pieces {spread * 100:.3f}%")
    if spread > RESISTOR_SPREAD_LIMIT:
        raise CheckError(f"the resistor pieces disagree on d(ln I)/d(ln R) by {spread * 100:.2f}%")
    if not -1.5 < coefficient < -0.5:
        raise CheckError(f"d(ln I)/d(ln R) is {coefficient:.3f}, where about -1 is expected")
    return lines


def pair_rows(prediction):
    """The fingers of M1 and those of the M2 units, by their flattened names."""
    main = prediction.group_rows(M1_M2, ("main",))
    unit = [row for row in main if re.search(r"\.xm1(\.xf\d+)?$", row.variation.device.path)]
    if not unit:
        raise CheckError("no device named xm1 in the M1/M2 group")
    return unit, [row for row in main if all(row is not finger for finger in unit)]


def hand_checks(prediction, kelvin=300.15):
    """M1/M2 as a lone pair, the core ratio and the composite TC, beside the device sums."""
    fingers, others = pair_rows(prediction)
    ratio = sum(row.variation.device.w / row.variation.device.l for row in others) / sum(
        row.variation.device.w / row.variation.device.l for row in fingers)

    # treat M1's fingers as one device: slopes add, and the sigma is their slope-weighted RMS
    slope = sum(row.slope for row in fingers)
    sigma = math.sqrt(sum((row.slope * row.variation.sigma) ** 2 for row in fingers)) / abs(slope)
    unit = Row(fingers[0].variation, M1_M2, "main", slope, fingers[0].nominal)
    lone = formulas.pair_sigma(sigma, ratio, unit.slope)
    lines = [f"K = {ratio:g}, V_R = {prediction.source_voltage * 1e3:.2f} mV, "
             f"n/m = {formulas.slope_ratio(prediction.source_voltage, ratio, kelvin):.3f}",
             f"M1 slope {unit.slope * 1e-3 * 100:.4f} %/mV, times V_R {unit.slope * prediction.source_voltage:.3f} "
             f"(1/m in the hand law)",
             f"M1/M2 as a lone 1:{ratio:g} pair from M1's sensitivity: {lone * 100:.3f}% "
             f"(devices one by one {math.sqrt(prediction.variance(M1_M2, ('main',))) * 100:.3f}%)"]
    parts = [(row.nominal, prediction.tc1(row)) for row in prediction.resistor_rows()]
    lines.append(f"composite resistor {prediction.resistor_ohms() / 1e3:.2f} kOhm at tnom, "
                 f"first-order TC {formulas.series_tc(parts) * 1e6:.0f} ppm/K")
    return lines


@dataclass
class ResistorOption:
    name: str
    width: float
    length: float
    count: int
    head_share: float
    ohms: float
    area: float
    variance: float
    tc: float


def resistor_options(prediction, widths=HIGH_PO_WIDTHS):
    """R1 at each kit width with its total and head share held; other resistors kept."""
    terms = prediction.kit
    coefficient, _ = prediction.resistor_coefficient()
    rows = prediction.resistor_rows()
    r1 = [row for row in rows if row.variation.device.model == HIGH_PO]
    kept = [row for row in rows if row.variation.device.model != HIGH_PO]
    if not r1:
        raise CheckError("the resistor group holds no res_high_po segment")
    r1_ohms = sum(row.nominal for row in r1)
    share = sum(row.nominal for row in r1 if row.variation.part == "head") / r1_ohms
    kept_ohms = sum(row.nominal for row in kept)
    kept_area = sum(row.variation.device.area for row in kept)
    kept_tc = [(row.nominal, prediction.tc1(row)) for row in kept]

    options = []
    for width in widths:
        head = terms.high_po_head_ohms(width)
        count = max(1, round(r1_ohms * share / head))
        body_target = r1_ohms / count - head
        if body_target <= 0:
            continue
        length = round(terms.high_po_length(width, body_target), 2)
        if length < HIGH_PO_MIN_LENGTH:
            continue
        body = terms.high_po_body_ohms(width, length)
        total = count * (head + body) + kept_ohms

        # weight each piece by its share of the new total
        variance = coefficient ** 2 * count * ((head / total * terms.head_sigma(width)) ** 2
                                               + (body / total * terms.body_sigma(width, length)) ** 2)
        variance += sum((coefficient * row.nominal / total * row.variation.sigma) ** 2 for row in kept)
        tc = formulas.series_tc([(count * head, terms.head_tc1), (count * body, terms.body_tc1)] + kept_tc)
        options.append(ResistorOption(f"w={width:g}", width, length, count, head / (head + body),
                                      total, count * width * length + kept_area, variance, tc))
    return options


def scaled_sigma(prediction, row, scale):
    device = row.variation.device
    root = math.sqrt(scale)
    return prediction.kit.threshold_sigma(device.model, device.w * root, device.l * root)


def transistor_groups(prediction, hold=()):
    """Each transistor group's main devices scaled in area at a fixed W/L."""
    groups = []
    for name in TRANSISTOR_GROUPS:
        if name in hold:
            continue
        rows = prediction.group_rows(name, ("main",))
        area = sum(row.variation.device.area for row in rows)
        groups.append(Group(name, lambda scale, area=area: area * scale,
                            lambda scale, rows=rows: sum((row.slope * scaled_sigma(prediction, row, scale)) ** 2
                                                         for row in rows)))
    return groups


def fixed_variance(prediction, hold=()):
    """Cascodes, held groups, the rest of the IP and the testbench loads, which the split does not resize."""
    cascodes = sum(prediction.variance(name, ("cascode",)) for name in TRANSISTOR_GROUPS)
    held = sum(prediction.variance(name, ("main",)) for name in hold)
    return cascodes + held + prediction.variance(REST) + prediction.variance(LOADS)


@dataclass
class Split:
    option: ResistorOption
    scales: dict
    area: float

    @property
    def name(self):
        return self.option.name


def split(prediction, sigma, widths=HIGH_PO_WIDTHS, hold=()):
    """Least-area split for a relative sigma: the best kit width for R1, then the transistor scales.

    Groups in hold keep their size, for a size that something other than mismatch sets.
    """
    unknown = set(hold) - set(TRANSISTOR_GROUPS)
    if unknown:
        raise SearchError(f"no transistor group named {', '.join(sorted(unknown))}")
    groups = transistor_groups(prediction, hold)
    floor = fixed_variance(prediction, hold)
    candidates = []
    for option in resistor_options(prediction, widths):
        try:
            scales = least_area(groups, sigma ** 2 - floor - option.variance)
        except SearchError:
            continue
        scales.update({name: 1.0 for name in hold})
        area = option.area + sum(group.area(scales[group.name]) for group in groups)
        candidates.append(Split(option, scales, area))
    if not candidates:
        raise SearchError(f"no kit width of R1 lets the transistors meet {sigma * 100:.2f}%")
    return least(candidates, key=lambda candidate: candidate.area), candidates


def grid(value, step=0.01):
    return round(round(value / step) * step, 6)


@dataclass
class Change:
    group: str
    role: str           # main or follower
    device: object
    w: float
    l: float


def resized(prediction, chosen):
    """New transistor sizes on a 0.01 um grid, W/L held."""
    changes = []
    seen = set()
    for row in prediction.rows:
        device = row.variation.device
        if row.role != "main" or row.group == RESISTORS or device.path in seen:
            continue
        seen.add(device.path)
        root = math.sqrt(chosen.scales[row.group])
        changes.append(Change(row.group, "main", device, grid(device.w * root), grid(device.l * root)))
    for group, pattern in FOLLOWERS.items():
        root = math.sqrt(chosen.scales[group])
        for row in prediction.rows:
            device = row.variation.device
            if re.fullmatch(pattern, device.path) and device.path not in seen:
                seen.add(device.path)
                changes.append(Change(group, "follower", device, grid(device.w * root), grid(device.l * root)))
    return changes


def group_sigmas_after(prediction, chosen, changes):
    """Sigma of each group with the rounded sizes; cascodes held."""
    sizes = {change.device.path: (change.w, change.l) for change in changes}
    result = {}
    for name in TRANSISTOR_GROUPS:
        variance = prediction.variance(name, ("cascode",))
        for row in prediction.group_rows(name, ("main",)):
            w, l = sizes[row.variation.device.path]
            variance += (row.slope * prediction.kit.threshold_sigma(row.variation.device.model, w, l)) ** 2
        result[name] = math.sqrt(variance)
    result[RESISTORS] = math.sqrt(chosen.option.variance)
    return result


def sigma_after(prediction, chosen, changes):
    """Predicted total with the rounded sizes, the rest of the IP and the loads included."""
    groups = group_sigmas_after(prediction, chosen, changes)
    rest = prediction.variance(REST) + prediction.variance(LOADS)
    return math.sqrt(sum(value ** 2 for value in groups.values()) + rest)


def block_areas(devices, chosen=None, changes=()):
    """Device area (gate W L and resistor body w l) of savir_core and savir_bank, um^2."""
    sizes = {change.device.path: (change.w, change.l) for change in changes}
    areas = {"savir_core": 0.0, "savir_bank": 0.0}
    for device in devices:
        if device.block not in areas:
            continue
        if chosen is not None and device.model == HIGH_PO and re.fullmatch(RESISTOR_PATH, device.path):
            continue
        w, l = sizes.get(device.path, (device.w, device.l))
        areas[device.block] += w * l
    if chosen is not None:
        areas["savir_core"] += chosen.option.count * chosen.option.width * chosen.option.length
    return areas
