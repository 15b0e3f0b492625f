"""SKY130 mismatch terms"""

import math
import os
import re
from dataclasses import dataclass, field

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"
HIGH_PO = "sky130_fd_pr__res_high_po"
GENERIC_PO = "sky130_fd_pr__res_generic_po"

MODELS = os.path.join("sky130A", "libs.tech", "combined", "continuous")
FILES = ("models_global.spice", "models_fet.spice", "models_resistors.spice", "parameters_res_nom.spice")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

COEFFICIENTS = {
    "nfet_avt": "sw_mm_vth0_sky130_fd_pr__nfet_01v8",
    "pfet_avt": "sw_mm_vth0_sky130_fd_pr__pfet_01v8",
    "body": "sw_mm_sky130_fd_pr__res_high_po",
    "head": "sw_mm_sky130_fd_pr__res_generic_po_head",
    "generic": "sw_mm_sky130_fd_pr__res_generic_po",
}

TC_PARAMETERS = {
    "body_tc1": "tc1sky130_fd_pr__res_generic_pobody",
    "generic_tc1": "tc1rsgpu",
}

# Every pattern must match exactly one active line of its card, and the card may vary no
# other term in mismatch, so a kit that varies more than the tool models is refused.
MISMATCH = r"\*mismatch_factor\*MC_MM_SWITCH\*AGAUSS\(0,1\.0,1\)"
CARD_TERMS = {
    NFET: [("threshold", r"swx_vth = \{sw_vth0_sky130_fd_pr__nfet_01v8\+sw_mm_vth0_sky130_fd_pr__nfet_01v8"
                         + MISMATCH + r"/sqrt\(l\*w\*mult\)\+")],
    PFET: [("threshold", r"\+sw_mm_vth0_sky130_fd_pr__pfet_01v8" + MISMATCH + r"/sqrt\(l\*w\*mult\)\}\s*$")],
    HIGH_PO: [("head", r"rsh = \{rhead_ps\*sw_poly_head_res\*\(1\+sw_mm_sky130_fd_pr__res_generic_po_head"
                       + MISMATCH + r"/sqrt\(w\*mult\)\)\}"),
              ("body", r"rsh = \{sw_sky130_fd_pr__res_high_po_rs\*\(1\+sw_mm_sky130_fd_pr__res_high_po"
                       + MISMATCH + r"/sqrt\(w\*l\*mult\)\)\}")],
    GENERIC_PO: [("resistance", r"r = \{r_tot\*\(1\+sw_mm_sky130_fd_pr__res_generic_po" + MISMATCH
                                + r"/sqrt\(w\*l\*mult\)\)\}")],
}

NFET_FACTOR = (r"delvto = \{swx_vth\*\((N)\*(N)/l\+(N)\)\*\((N)\*(N)/w\+(N)\)\*\((N)\*(N)/\(w\*l\)\+(N)\)\}"
               .replace("(N)", f"({NUMBER})"))

# res_high_po geometry, read from the card so that the resistor options follow the kit
HIGH_PO_GEOMETRY = {
    "head_ohm_um": r"rhead_ps = (N)",
    "body_dw": r"rbody_dw = \{(N)\+sw_polycd\*2e6\}",
    "narrow_slope": r"weff = \{w\+rbody_dw-(N)\*max\(0\.69-w,0\)\+2\*sw_polycd\}",
    "length_gain": r"leff = \{l\+(N)\}",
    "head_widening": r"rhead r0 rb rhead_model w = \{weff\+(N)\} l = 1",
}
NARROW_WIDTH = 0.69
SHEET = r"\.param sw_sky130_fd_pr__res_high_po_rs = \{(N)\+corner_factor\*0\.0\}"

# P+ poly widths that the kit draws and models
HIGH_PO_WIDTHS = (0.35, 0.69, 1.41, 2.85, 5.73)

# Magic reads res_high_po 0.16 um shorter than drawn and wants at least 0.35 um (P+poly.1a)
HIGH_PO_MIN_LENGTH = 0.51


class KitError(Exception):
    pass


@dataclass(frozen=True)
class Kit:
    nfet_avt: float         # V um
    pfet_avt: float         # V um
    body: float             # relative, um
    head: float             # relative, um^0.5
    generic: float          # relative, um
    nfet_factor: tuple      # (a, b, c) for l, w and w l, each term a b/x + c
    body_tc1: float
    generic_tc1: float
    head_ohm_um: float
    body_dw: float
    narrow_slope: float
    length_gain: float
    head_widening: float
    sheet: float
    head_tc1: float = 0.0   # the combined models give the contact heads no TC
    left_out: tuple = field(default=())

    def nfet_size_factor(self, w, l):
        (al, bl, cl), (aw, bw, cw), (aa, ba, ca) = self.nfet_factor
        return (al * bl / l + cl) * (aw * bw / w + cw) * (aa * ba / (w * l) + ca)

    def threshold_sigma(self, model, w, l):
        if model == NFET:
            return self.nfet_avt * self.nfet_size_factor(w, l) / math.sqrt(w * l)
        if model == PFET:
            return self.pfet_avt / math.sqrt(w * l)
        raise KitError(f"no threshold mismatch expression for {model}")

    def head_sigma(self, w):
        return self.head / math.sqrt(w)

    def body_sigma(self, w, l):
        return self.body / math.sqrt(w * l)

    def generic_sigma(self, w, l):
        return self.generic / math.sqrt(w * l)

    def high_po_width(self, w):
        return w + self.body_dw - self.narrow_slope * max(NARROW_WIDTH - w, 0.0)

    def high_po_head_ohms(self, w):
        return self.head_ohm_um / (self.high_po_width(w) + self.head_widening)

    def high_po_body_ohms(self, w, l):
        return self.sheet * (l + self.length_gain) / self.high_po_width(w)

    def high_po_length(self, w, body_ohms):
        return body_ohms * self.high_po_width(w) / self.sheet - self.length_gain


def read_texts(pdk_root):
    folder = os.path.join(pdk_root, MODELS)
    if not os.path.isdir(folder):
        raise KitError(f"kit model folder not found: {folder} (is PDK_ROOT right?)")
    texts = {}
    for name in FILES:
        path = os.path.join(folder, name)
        if not os.path.isfile(path):
            raise KitError(f"kit model file not found: {path}")
        with open(path) as handle:
            texts[name] = handle.read()
    return texts


def card_lines(text, name):
    match = re.search(rf"^\.subckt\s+{name}\s.*?^\.ends\b", text, re.M | re.S)
    if not match:
        raise KitError(f"the kit has no card for {name}")
    return match.group(0).splitlines()


def one_value(text, pattern, what):
    hits = re.findall(pattern.replace("(N)", f"({NUMBER})"), text, re.M)
    if len(hits) != 1:
        raise KitError(f"{what}: {len(hits)} matches in the kit, one expected")
    return hits[0]


def check_terms(texts):
    """Refuse a card that varies other terms; return the terms commented out."""
    left_out = []
    for model, terms in CARD_TERMS.items():
        source = "models_fet.spice" if "fet" in model else "models_resistors.spice"
        lines = card_lines(texts[source], model)
        active = [line for line in lines if "MC_MM_SWITCH" in line and not line.lstrip().startswith("*")]
        for label, pattern in terms:
            if len([line for line in active if re.search(pattern, line)]) != 1:
                raise KitError(f"{model}: the {label} mismatch term is not in the form the tool models")
        if len(active) != len(terms):
            raise KitError(f"{model} varies {len(active)} terms in mismatch, the tool models {len(terms)}")
        for line in lines:
            stripped = line.lstrip()
            if "MC_MM_SWITCH" in stripped and stripped.startswith("*"):
                term = re.match(r"\*\s*\+?\s*(\w+)", stripped)
                left_out.append(f"{model} {term.group(1) if term else '?'} (commented out in the card)")
    return tuple(left_out)


def load(pdk_root):
    """Mismatch coefficients, size factor, TCs and res_high_po geometry from the kit's own files."""
    texts = read_texts(pdk_root)
    left_out = check_terms(texts)

    # read the Pelgrom coefficients
    values = {}
    for key, name in COEFFICIENTS.items():
        values[key] = float(one_value(texts["models_global.spice"], rf"^\+\s*{name}\s*=\s*(N)\s*(?:;|$)", name))

    # read the resistor TCs
    for key, name in TC_PARAMETERS.items():
        values[key] = float(one_value(texts["models_resistors.spice"], rf"^\.param\s+{name}\s*=\s*(N)\s*$", name))

    # read the nfet_01v8 size factor
    nfet = "\n".join(card_lines(texts["models_fet.spice"], NFET))
    numbers = [float(value) for value in one_value(nfet, NFET_FACTOR, "nfet_01v8 size factor")]
    values["nfet_factor"] = tuple(tuple(numbers[index:index + 3]) for index in (0, 3, 6))

    # read the res_high_po geometry
    high_po = "\n".join(card_lines(texts["models_resistors.spice"], HIGH_PO))
    for key, pattern in HIGH_PO_GEOMETRY.items():
        values[key] = float(one_value(high_po, rf"^\S*\s*{pattern}", f"res_high_po {key}"))
    values["sheet"] = float(one_value(texts["parameters_res_nom.spice"], rf"^{SHEET}", "res_high_po sheet"))

    return Kit(left_out=left_out, **values)
