"""SAVIR routing loads between blocks"""

import argparse
import collections
import os
import re
import sys

LEAVES = ["savir_core", "savir_startup", "savir_cascode_bias", "savir_bank", "savir_pd"]
NETS = ["VBP", "VCP", "VGN", "VCN", "PDI", "PDB", "SN", "ISNK0", "ISNK1", "ISNK2", "ISNK3", "ISRC0", "ISRC1", "VGM"]
PINS = ["VDD", "VSS", "PD"]

# pairs below this are left out of the netlist lines
SMALLEST = 1e-15

# VGN2 is its own port on the core and joins VGN in the macro
JOINED = {"VGN2": "VGN"}

VALUE = re.compile(r"^([-+]?[\d.]+(?:[eE][-+]?\d+)?)([a-zA-Z]*)$")
SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


class LoadError(Exception):
    pass


def report(text):
    print(f"routing_loads: {text}", flush=True)


def capacitance(path, cell):
    """Capacitance between each pair of nets of cell in an extracted netlist, in F."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise LoadError(f"cannot read {path}: {error.strerror}") from None
    totals = collections.Counter()
    inside = found = False
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1] == cell
            found = found or inside
            continue
        if keyword == ".ends":
            inside = False
            continue
        if not inside or not keyword.startswith("c"):
            continue
        if len(words) < 4:
            raise LoadError(f"{path}:{number}: a capacitor needs two nets and a value")
        match = VALUE.match(words[3])
        unit = match.group(2).lower()[:1] if match else None
        if not match or unit not in SCALE:
            raise LoadError(f"{path}:{number}: '{words[3]}' is not a capacitance")
        value = float(match.group(1)) * SCALE[unit]
        ends = [JOINED.get(net.upper(), net.upper()) for net in words[1:3]]
        totals[tuple(sorted(ends))] += value
    if not found:
        raise LoadError(f"{path} holds no subcircuit {cell}")
    return totals


def main(argv=None):
    parser = argparse.ArgumentParser(description="capacitance of the macro's routing on each net between blocks")
    parser.add_argument("folder", nargs="?", default=os.path.join("build", "signoff", "savir_drawn", "netlists"),
                        help="folder of the extracted netlists, one CELL.spice a cell")
    arguments = parser.parse_args(argv)
    try:
        macro = capacitance(os.path.join(arguments.folder, "savir_top.spice"), "savir_top")
        report(f"read savir_top, {len(macro)} pairs of nets")
        leaves = collections.Counter()
        for leaf in LEAVES:
            leaves.update(capacitance(os.path.join(arguments.folder, f"{leaf}.spice"), leaf))
            report(f"read {leaf}")
        missing = [net for net in NETS if not any(net in pair for pair in macro)]
        if missing:
            raise LoadError(f"savir_top has no capacitance on {', '.join(missing)}")

        # the macro's capacitance between two of its nets, less what the leaves hold themselves
        names = NETS + PINS
        routing = {}
        for pair, value in macro.items():
            if pair[0] != pair[1] and set(pair) <= set(names):
                routing[pair] = value - leaves.get(pair, 0.0)
        totals = collections.Counter()
        for (a, b), value in routing.items():
            totals[a] += value
            totals[b] += value
        print("| Net | Routing (fF) |")
        print("|---|---|")
        for net in NETS:
            print(f"| {net} | {totals[net] * 1e15:.1f} |")
        print()
        order = sorted(routing.items(), key=lambda item: -item[1])
        for index, ((a, b), value) in enumerate([item for item in order if item[1] >= SMALLEST], 1):
            print(f"cr{index} {a} {b} {value * 1e15:.1f}f")
    except LoadError as error:
        print(f"routing_loads: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
