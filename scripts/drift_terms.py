"""Replica gm drift, term by term"""

import argparse
import math
import os
import re
import subprocess
import sys

TEMPS = (-40, 27, 125)
BOLTZMANN_OVER_Q = 8.617333e-5


def thermal_voltage(celsius):
    return BOLTZMANN_OVER_Q * (celsius + 273.15)


def base_run(root, corner, out):
    """Run the gm bench on the schematic once, for its header and flattened cells."""
    folder = os.path.join(out, corner, "gm")
    result = subprocess.run(["signoff", "sim", "signoff/savir.toml", "gm", "--corner", corner, "--schematic",
                             "--out", folder], cwd=root, capture_output=True, text=True)
    match = re.search(r"drift_pct=([\d.eE+-]+)", result.stdout)
    if not match:
        sys.exit(f"drift_terms.py: gm bench failed at {corner}:\n{result.stdout}\n{result.stderr}")
    run = os.path.join(root, folder, "spec", "gm", corner)
    return float(match.group(1)), open(os.path.join(run, "run.sp")).read(), open(os.path.join(run, "cells.spice")).read()


def with_control(deck, cells, name, control):
    """The bench deck on other cells, with its control block replaced."""
    with open(name + ".cells.spice", "w") as handle:
        handle.write(cells)
    deck = deck.replace(".include cells.spice", f".include {name}.cells.spice")
    start, end = deck.index(".control"), deck.index(".endc")
    return deck[:start] + "\n".join([".control", *control]) + "\n" + deck[end:]


def core_text(cells):
    start = cells.index(".subckt savir_core ")
    return start, cells.index(".ends savir_core", start)


def with_ammeters(cells):
    """Put 0 V ammeters in series with R and with M4's cascode drain."""
    start, end = core_text(cells)
    core = cells[start:end]
    core, found_r = re.subn(r"^(xr\w*) ns ", r"vmr ns nsr 0\n\1 nsr ", core, flags=re.M)
    core, found_m4 = re.subn(r"^xmc4 VBP ", "vm4 vbpm VBP 0\nxmc4 vbpm ", core, flags=re.M)
    if not (found_r and found_m4):
        sys.exit("drift_terms.py: R1's first row or M4's cascode was not found in savir_core")
    return cells[:start] + core + cells[end:]


def with_ideal_resistor(cells, ohms):
    """Replace R1 and R2 by one resistor of the same value at 27 C and no TC."""
    start, end = core_text(cells)
    core = cells[start:end]
    core, found = re.subn(r"^xr\w* ns .*?\n(?:xr[12]\w* [^\n]*\n)+", f"rzero ns VSS {ohms:.6g}\n", core, flags=re.S | re.M)
    if not found:
        sys.exit("drift_terms.py: the core's resistor lines were not found")
    return cells[:start] + core + cells[end:]


def loop_deck(deck, cells, name):
    lines = []
    for temp in TEMPS:
        lines += [f"option temp={temp}", "op",
                  f"echo t{temp} vr $&v(xdut.xcore.ns)",
                  f"echo t{temp} ir $&i(v.xdut.xcore.vmr)" if "vmr" in cells else f"echo t{temp} ir 0",
                  f"echo t{temp} im4 $&i(v.xdut.xcore.vm4)" if "vm4 " in cells else f"echo t{temp} im4 0",
                  f"echo t{temp} irep $&i(vm5)",
                  "ac lin 1 1 1", "let gm = 1/mag(v(vgm))", f"echo t{temp} gm $&gm"]
    return run_deck(with_control(deck, cells, name, lines), name)


def replica_deck(deck, cells, currents, name):
    """The replica alone as a diode, at the loop's current and at 1% of it."""
    bank = cells[cells.index(".subckt savir_bank "):]
    replica = [line for line in bank.splitlines() if line.startswith("xrep")]
    if not replica:
        sys.exit("drift_terms.py: no replica fingers in savir_bank")
    head = deck[:deck.index(".include cells.spice")]
    lines = [head, *replica, "vss VSS 0 0", "iin 0 VGM dc 1u ac 1", ".control"]
    for temp in TEMPS:
        for label, scale in (("on", 1.0), ("low", 0.01)):
            lines += [f"option temp={temp}", f"alter iin dc = {currents[temp] * scale:.6g}", "op",
                      "ac lin 1 1 1", "let gm = 1/mag(v(VGM))", f"echo t{temp} {label} $&gm"]
    lines += [".endc", ".end"]
    return run_deck("\n".join(lines), name)


def run_deck(text, name):
    with open(name + ".sp", "w") as handle:
        handle.write(text)
    result = subprocess.run(["ngspice", "-b", name + ".sp"], cwd=os.path.dirname(name), capture_output=True, text=True)
    with open(name + ".log", "w") as handle:
        handle.write(result.stdout + result.stderr)
    values = {}
    for match in re.finditer(r"^t(-?\d+) (\w+) (\S+)$", result.stdout, flags=re.M):
        values[(int(match.group(1)), match.group(2))] = float(match.group(3))
    if not values or any(math.isnan(value) for value in values.values()):
        sys.exit(f"drift_terms.py: {name}.sp gave no figures, see {name}.log")
    return values



def inversion_coefficient(ratio):
    """EKV: gm n U_T / I = 2/(1 + sqrt(1 + 4 IC))."""
    root = 2 / ratio - 1
    return (root * root - 1) / 4


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corners", default="tt,ss_cold,ff_hot")
    parser.add_argument("--out", default="build/drift_terms")
    parser.add_argument("--root", default=".", help="project tree whose cells are simulated")
    arguments = parser.parse_args()
    print("corner   temp  gm_us    drift  R_term  loop   leak   n      1/n_term  gm/I   1/nUT  f      f_term  IC     "
          "product  zeroTC_drift  leak_na", flush=True)
    for corner in arguments.corners.split(","):
        folder = os.path.abspath(os.path.join(arguments.out, corner))
        os.makedirs(folder, exist_ok=True)

        print(f"drift_terms.py: {corner}, gm bench and scratch decks in {folder}", file=sys.stderr, flush=True)

        # base bench, then the loop with its ammeters
        drift, deck, cells = base_run(arguments.root, corner, folder)
        loop = loop_deck(deck, with_ammeters(cells), os.path.join(folder, "loop"))
        ohms = {t: loop[(t, "vr")] / loop[(t, "ir")] for t in TEMPS}

        # same R at zero TC
        zero = loop_deck(deck, with_ideal_resistor(cells, ohms[27]), os.path.join(folder, "zero_tc"))

        # replica alone, at the loop's current and at 1% of it
        currents = {t: loop[(t, "irep")] for t in TEMPS}
        replica = replica_deck(deck, cells, currents, os.path.join(folder, "replica"))

        terms = {}
        for t in TEMPS:
            thermal = thermal_voltage(t)
            leak = loop[(t, "im4")] / loop[(t, "ir")]
            slope = currents[t] * 0.01 / (replica[(t, "low")] * thermal)
            ratio = replica[(t, "on")] * slope * thermal / currents[t]
            terms[t] = dict(gm=loop[(t, "gm")], resistor=1 / ohms[t],
                            loop=loop[(t, "vr")] / (thermal * math.log(8 * leak)),
                            leak=leak * math.log(8 * leak) / math.log(8),
                            copy=currents[t] / loop[(t, "im4")], slope=1 / slope, n=slope,
                            ratio=ratio, ic=inversion_coefficient(ratio), zero=zero[(t, "gm")],
                            gm_over_i=replica[(t, "on")] / currents[t], ideal=1 / (slope * thermal),
                            leak_na=(loop[(t, "im4")] - loop[(t, "ir")]) * 1e9)
        for t in TEMPS:
            relative = {key: 100 * (terms[t][key] / terms[27][key] - 1) for key in terms[t]}
            product = 100 * (math.prod(terms[t][key] / terms[27][key]
                                       for key in ("resistor", "loop", "leak", "copy", "slope", "ratio")) - 1)
            print(f"{corner:8} {t:4}  {terms[t]['gm'] * 1e6:6.3f}  {relative['gm']:+6.3f}  "
                  f"{relative['resistor']:+6.3f}  {relative['loop']:+6.3f}  {relative['leak']:+6.3f}  "
                  f"{terms[t]['n']:5.3f}  {relative['slope']:+6.3f}    {terms[t]['gm_over_i']:5.2f}  "
                  f"{terms[t]['ideal']:5.2f}  {terms[t]['ratio']:5.3f}  {relative['ratio']:+6.3f}  "
                  f"{terms[t]['ic']:5.3f}  {product:+6.3f}   {relative['zero']:+6.3f}        {terms[t]['leak_na']:6.2f}",
                  flush=True)
        print(f"{corner:8} gm bench drift_pct {drift:.3f}, copy term {relative['copy']:+.3f}% at 125 C", flush=True)


if __name__ == "__main__":
    main()
