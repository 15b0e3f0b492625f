# SA/SB of matched fingers

import argparse
import math
import os
import re
import sys
import tomllib

import klayout.db as db

DIFF = (65, 20)
POLY = (66, 20)
GATE_NAME = (250, 0)
METALS = [(68, 20), (69, 20), (70, 20), (71, 20)]

# drawn on a 5 nm grid, so equal shapes agree to well under this
TOLERANCE = 0.001


class StressError(Exception):
    pass


class Finger:
    def __init__(self, name, gate, sa, sb, metal=0.0):
        self.name = name
        self.gate = gate
        self.sa = sa
        self.sb = sb
        self.metal = metal

    @property
    def pair(self):
        # the card's stress terms are symmetric in SA and SB, so a finger matches its mirror image
        return tuple(sorted((self.sa, self.sb)))


# layout
def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    result = db.Region(cell.begin_shapes_rec(index))
    result.merge()
    return result


def gate_texts(layout, cell):
    index = layout.find_layer(*GATE_NAME)
    texts = {}
    if index is None:
        return texts
    shapes = cell.begin_shapes_rec(index)
    while not shapes.at_end():
        shape = shapes.shape()
        if shape.is_text():
            name = shape.text_string
            if name in texts:
                raise StressError(f"gate name {name} is on two gates")
            origin = shape.text.trans.disp
            texts[name] = shapes.trans() * db.Point(origin.x, origin.y)
        shapes.next()
    return texts


def read_gds(path):
    """Every named gate of the one top cell in path, with its SA and SB in um."""
    if not os.path.isfile(path):
        raise StressError(f"{path} is missing")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as problem:
        raise StressError(f"{path} can't be read: {problem}")
    tops = layout.top_cells()
    if len(tops) != 1:
        raise StressError(f"{path} has {len(tops)} top cells")
    cell = tops[0]
    diff = region(layout, cell, DIFF)
    poly = region(layout, cell, POLY)
    gates = diff & poly
    metal = db.Region()
    for layer in METALS:
        metal += region(layout, cell, layer)
    scale = layout.dbu
    fingers = {}
    for name, point in gate_texts(layout, cell).items():
        fingers[name] = measure(name, point, gates, diff, scale)
        fingers[name].metal = (metal & db.Region(fingers[name].gate)).area() * scale * scale
    return fingers


def measure(name, point, gates, diff, scale):
    probe = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
    found = list(gates.interacting(probe).each())
    if len(found) != 1:
        raise StressError(f"{name}: {len(found)} gates under its name")
    gate = found[0]
    if not gate.is_box():
        raise StressError(f"{name}: the gate is not a rectangle")
    box = gate.bbox()

    # the channel runs where the diffusion continues beyond the gate
    along_x = not (diff & db.Region(db.Box(box.left - 1, box.bottom, box.left, box.top))).is_empty() or \
        not (diff & db.Region(db.Box(box.right, box.bottom, box.right + 1, box.top))).is_empty()
    along_y = not (diff & db.Region(db.Box(box.left, box.bottom - 1, box.right, box.bottom))).is_empty() or \
        not (diff & db.Region(db.Box(box.left, box.top, box.right, box.top + 1))).is_empty()
    if along_x == along_y:
        raise StressError(f"{name}: no single channel direction at the gate")

    # diffusion in the gate's band, which must be one rectangle as wide as the gate
    limit = diff.bbox()
    if along_x:
        band = db.Box(limit.left, box.bottom, limit.right, box.top)
    else:
        band = db.Box(box.left, limit.bottom, box.right, limit.top)
    pieces = [piece for piece in (diff & db.Region(band)).each() if piece.bbox().overlaps(box)]
    if len(pieces) != 1 or not pieces[0].is_box():
        raise StressError(f"{name}: the diffusion is not one rectangle across the gate")
    strip = pieces[0].bbox()
    if along_x:
        sa, sb = box.left - strip.left, strip.right - box.right
    else:
        sa, sb = box.bottom - strip.bottom, strip.top - box.top
    return Finger(name, box, sa * scale, sb * scale)


# schematic
NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")


def read_spice(path):
    """Subcircuits of path: name to {instance: (subcircuit, parameters, nodes)}."""
    if not os.path.isfile(path):
        raise StressError(f"{path} is missing")
    lines = []
    with open(path) as handle:
        for number, raw in enumerate(handle, 1):
            text = raw.strip()
            if not text or text.startswith("*"):
                continue
            if text.startswith("+"):
                if not lines:
                    raise StressError(f"{path}:{number}: continuation with no line before it")
                lines[-1] = (lines[-1][0], lines[-1][1] + " " + text[1:])
            else:
                lines.append((number, text))
    subcircuits = {}
    current = None
    for number, text in lines:
        words = text.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if len(words) < 2:
                raise StressError(f"{path}:{number}: .subckt with no name")
            current = {}
            subcircuits[words[1]] = current
        elif keyword == ".ends":
            current = None
        elif keyword.startswith("x") and current is not None:
            nodes = [word for word in words[1:] if "=" not in word]
            if not nodes:
                raise StressError(f"{path}:{number}: instance with no subcircuit")
            parameters = {}
            for word in words[1:]:
                if "=" in word:
                    key, _, value = word.partition("=")
                    parameters[key.lower()] = value
            current[words[0].lower()] = (nodes[-1], parameters, nodes[:-1])
    return subcircuits


def schematic_pair(subcircuits, cell, path):
    """(sa, sb) that the schematic gives the kit transistor at path (xm3.xf1) inside cell."""
    parts = path.lower().split(".")
    subcircuit = cell
    for index, part in enumerate(parts):
        if subcircuit not in subcircuits:
            raise StressError(f"{path}: no subcircuit {subcircuit} in the schematic")
        instances = subcircuits[subcircuit]
        if part not in instances:
            raise StressError(f"{path}: no instance {part} in {subcircuit}")
        subcircuit, parameters, _ = instances[part]
    if not subcircuit.startswith("sky130_fd_pr__") or "fet" not in subcircuit:
        raise StressError(f"{path}: {subcircuit} is not a kit transistor")
    values = []
    for key in ("sa", "sb"):
        if key not in parameters:
            raise StressError(f"{path}: no {key} in the schematic")
        if not NUMBER.match(parameters[key]):
            raise StressError(f"{path}: {key}={parameters[key]} is not a number")
        values.append(float(parameters[key]))
    return tuple(sorted(values))


def parameter(parameters, key, where):
    if key not in parameters or not NUMBER.match(parameters[key]):
        raise StressError(f"{where}: no number for {key}")
    return float(parameters[key])


def extracted_sizes(subcircuits, cell):
    """Count of the extracted transistors of cell by (model, w, l), shorted dummies left out."""
    if cell not in subcircuits:
        raise StressError(f"the netlist has no {cell}")
    counts = {}
    for name, (model, parameters, nodes) in subcircuits[cell].items():
        if "fet" not in model:
            continue
        if len(nodes) != 4:
            raise StressError(f"{cell} {name}: {len(nodes)} nodes on a transistor")
        if len(set(nodes[:3])) == 1:
            continue
        size = (model, round(parameter(parameters, "w", name), 3), round(parameter(parameters, "l", name), 3))
        counts[size] = counts.get(size, 0) + 1
    return counts


# check
def finger_names(group):
    units = group.get("units", [])
    fingers = group.get("fingers", [])
    if not units:
        raise StressError(f"group {group.get('name')} names no units")
    if fingers:
        return [f"{unit}.{finger}" for unit in units for finger in fingers]
    return list(units)


def judge(label, members, measured, schematics, named):
    """Spread and schematic error of one group of (cell, finger) members, in um."""
    if len(members) < 2:
        raise StressError(f"group {label} has one finger")
    missing = [f"{cell}:{finger}" for cell, finger in members if finger not in measured[cell]]
    if missing:
        raise StressError(f"group {label} has no gate named {', '.join(missing)}")
    pairs = [measured[cell][finger].pair for cell, finger in members]
    spread = max(max(abs(a[i] - b[i]) for a in pairs for b in pairs) for i in (0, 1))
    error = 0.0
    for (cell, finger), drawn in zip(members, pairs):
        listed = schematic_pair(schematics[cell], cell, finger)
        named[cell][finger] = model_size(schematics[cell], cell, finger)
        error = max(error, abs(drawn[0] - listed[0]), abs(drawn[1] - listed[1]))
    low = min(pair[0] for pair in pairs)
    high = max(pair[1] for pair in pairs)
    print(f"stress: {label}: {len(members)} fingers, SA/SB {low:.3f} to {high:.3f} um,"
          f" spread {spread:.3f} um, schematic off by {error:.3f} um")
    return spread, error


def check(config_path, root=".", netlist=None):
    """Largest SA/SB spread within a group and largest schematic error, over every cell, in um.

    A [[group]] at the top level matches fingers of several cells, named cell:finger. With
    netlist, every transistor of a matched size in a cell's extraction must be one of the named
    fingers, so that no matched finger goes unchecked."""
    with open(config_path, "rb") as handle:
        config = tomllib.load(handle)
    cells = config.get("cell", [])
    if not cells:
        raise StressError(f"{config_path} lists no cell")
    measured, schematics, named = {}, {}, {}
    results = []

    # groups within each cell
    for cell in cells:
        name = cell["name"]
        groups = cell.get("group", [])
        if not groups:
            raise StressError(f"{name}: no matched group")
        measured[name] = read_gds(os.path.join(root, cell["gds"]))
        schematics[name] = read_spice(os.path.join(root, cell["schematic"]))
        named[name] = {}
        print(f"stress: {name}, {len(measured[name])} named gates")
        for group in groups:
            members = [(name, finger) for finger in finger_names(group)]
            results.append(judge(f"{name} {group['name']}", members, measured, schematics, named))

    # groups across cells
    for group in config.get("group", []):
        members = []
        for member in group.get("members", []):
            cell, _, finger = member.partition(":")
            if cell not in measured or not finger:
                raise StressError(f"group {group.get('name')}: {member} is not a listed cell's finger")
            members.append((cell, finger))
        results.append(judge(group.get("name", "unnamed"), members, measured, schematics, named))

    if netlist is not None:
        for name in measured:
            compare_sizes(name, named[name], extracted_sizes(netlist, name))

    # metal over any named gate, matched or not
    metal = 0.0
    for name, fingers in measured.items():
        for finger in fingers.values():
            if finger.metal > 0:
                print(f"stress: {name} {finger.name}: {finger.metal:.3f} um^2 of metal over the gate")
            metal = max(metal, finger.metal)
    return max(result[0] for result in results), max(result[1] for result in results), metal


def model_size(subcircuits, cell, path):
    parts = path.lower().split(".")
    subcircuit = cell
    for part in parts:
        subcircuit, parameters, _ = subcircuits[subcircuit][part]
    return (subcircuit, round(parameter(parameters, "w", path), 3), round(parameter(parameters, "l", path), 3))


def compare_sizes(cell, named, extracted):
    counts = {}
    for size in named.values():
        counts[size] = counts.get(size, 0) + 1
    for size, count in counts.items():
        found = extracted.get(size, 0)
        if found != count:
            model, w, l = size
            raise StressError(f"{cell}: {found} extracted {model} of w={w:g} l={l:g}, {count} named")


def main():
    parser = argparse.ArgumentParser(description="SA/SB of matched fingers from the GDS against the schematic")
    parser.add_argument("config", help="groups of matched fingers, by cell")
    parser.add_argument("--netlist", help="extracted netlist of the cells, whose matched sizes must all be named")
    args = parser.parse_args()
    try:
        netlist = read_spice(args.netlist) if args.netlist else None
        spread, error, metal = check(args.config, netlist=netlist)
    except (StressError, OSError, KeyError, tomllib.TOMLDecodeError) as problem:
        print(f"stress: {problem}", file=sys.stderr)
        return 1
    if not (math.isfinite(spread) and math.isfinite(error) and math.isfinite(metal)):
        print("stress: a figure is not finite", file=sys.stderr)
        return 1
    print(f"sasb_spread_um = {spread:.4f}")
    print(f"sasb_schematic_um = {error:.4f}")
    print(f"gate_metal_um2 = {metal:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
