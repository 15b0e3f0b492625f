# SAVIR macro and its LEF abstract

import os

import klayout.db as db

GDS = os.path.join("build", "gds")
LEF = os.path.join("build", "lef")

# columns left to right, each a list of tiers from the bottom, each tier a row of leaves
COLUMNS = [[["savir_core"]], [["savir_bank"], ["savir_startup", "savir_cascode_bias", "savir_pd"]]]

# the PD buffer has no matched device, so escapes may cross it
OPEN = {"savir_pd"}
NETS = {"VGN2": "VGN"}

# nets joined leaf to leaf across the gap between a column's tiers, with each end's escape
LOCAL = {"SN": {"savir_bank": "up", "savir_startup": "down"}}
PINS = ["VDD", "VSS", "PD", "ISNK0", "ISNK1", "ISNK2", "ISNK3", "ISRC0", "ISRC1", "VGM",
        "TRIM0", "TRIM1", "TRIM2", "TRIM3", "TRIM4"]

LAYER = {"diff": (65, 20), "poly": (66, 20), "polyres": (66, 13), "rpm": (86, 20), "mcon": (67, 44),
         "met1": (68, 20), "via": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
         "via3": (70, 44), "met4": (71, 20)}
LABEL = {"met1": 68, "met2": 69}

# wiring, um
WIDTH = 0.4
LANE = 1.0
GAP = 8.0
CLEAR = 0.3
BESIDE = 0.1
SAMPLE = 1.0

# devices above LARGE um^2 of diffusion are kept clear, and gaps under 2 CLOSE nm between them
LARGE = 20.0
CLOSE = 1100

# extra cost of an escape, by its direction: toward the leaf's own trunks, sideways, away
PENALTY = (0, 40, 80)


def dbox(x1, y1, x2, y2):
    return db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))


class Macro:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell("savir_top")
        self.placed = {}

    def layer(self, name):
        return self.layout.layer(*LAYER[name])

    def add(self, name, box):
        self.cell.shapes(self.layer(name)).insert(box)

    def region(self, cell, name, trans):
        return db.Region(cell.begin_shapes_rec(self.layer(name))).transformed(trans)

    # leaves
    def place(self, name, x, y):
        source = db.Layout()
        source.read(os.path.join(GDS, f"{name}.gds"))
        leaf = self.layout.create_cell(name)
        leaf.copy_tree(source.top_cell())
        box = leaf.dbbox()
        trans = db.DCplxTrans(1.0, 0, False, x - box.left, y - box.bottom)
        self.cell.insert(db.DCellInstArray(leaf.cell_index(), trans))
        self.placed[name] = (leaf, trans)
        return trans * box

    def ports(self, name):
        """Port name, layer and pin box of every label in a leaf, in macro coordinates."""
        leaf, trans = self.placed[name]
        found = []
        for layer, number in LABEL.items():
            pins = db.Region(leaf.begin_shapes_rec(self.layout.layer(number, 16)))
            for shape in leaf.shapes(self.layout.layer(number, 5)).each():
                if not shape.is_text():
                    continue
                point = db.Point(shape.text.x, shape.text.y)
                pin = [p.bbox() for p in pins.each() if p.inside(point) or p.bbox().contains(point)]
                if not pin:
                    raise ValueError(f"{name}: label {shape.text_string} is on no pin shape")
                found.append((shape.text_string, layer, trans * pin[0].to_dtype(self.layout.dbu)))
        return found


class Escapes:
    """Straight wires from each port out to its leaf's edge, clear of devices and of each other."""

    def __init__(self, macro):
        self.macro = macro
        self.used = {name: db.Region() for name in ("met1", "met2", "met3", "met4")}
        self.own_above = db.Region()
        self.leaf_vias = db.Region()
        self.found = []

    def run(self, name, box, directions):
        macro = self.macro
        leaf, trans = macro.placed[name]
        itrans = trans.to_itrans(macro.layout.dbu)
        blocked = db.Region()
        if name not in OPEN:
            # keep off every large device and resistor and the gaps within their arrays, and
            # cross small switches if need be
            diff = macro.region(leaf, "diff", itrans).merged()
            poly = macro.region(leaf, "poly", itrans).merged()
            large = diff.with_area(int(LARGE / macro.layout.dbu ** 2), None, False)
            resistors = poly.interacting(macro.region(leaf, "polyres", itrans)) + macro.region(leaf, "rpm", itrans)
            blocked = (large + poly.interacting(large) + resistors).sized(CLOSE).sized(-CLOSE)
        metal = {layer: macro.region(leaf, layer, itrans) for layer in ("met1", "met2")}
        cuts = macro.region(leaf, "mcon", itrans) + macro.region(leaf, "via", itrans)
        for port, layer, pin in macro.ports(name):
            own = metal[layer].merged().interacting(db.Region(self.ibox(pin)))

            # a port that reaches no device, such as the start-up's PDI, is left unwired
            if cuts.interacting(own).is_empty():
                print(f"top.py: {name} port {port} reaches no device, left unwired")
                continue
            # a port's own gate bar or tap lies under its metal, so it blocks nothing
            near = blocked - own.sized(400)

            # metal2 joined to the port's metal1 by a via is the same net, so a pad may land on it
            self.own_above = db.Region()
            self.leaf_vias = macro.region(leaf, "via", itrans)
            if layer == "met1":
                vias = self.leaf_vias.interacting(own)
                self.own_above = metal["met2"].merged().interacting(vias)
            ways = {LOCAL[port][name]: PENALTY[0]} if port in LOCAL else directions
            choice = self.best(box, layer, pin, own, metal, near, ways)
            if choice is None:
                raise ValueError(f"top.py: port {port} of {name} has no clear way out")
            self.found.append((NETS.get(port, port), name, *choice))

    def ibox(self, box):
        return box.to_itype(self.macro.layout.dbu)

    def candidates(self, pin, own):
        """The pin's centre, then points along its metal's centre lines, on the 5 nm grid."""
        points = [pin.center()]
        for piece in own.decompose_trapezoids_to_region().each():
            rect = piece.bbox().to_dtype(self.macro.layout.dbu)
            steps = int(max(rect.width(), rect.height()) / SAMPLE)
            for i in range(steps + 1):
                t = (i + 0.5) / (steps + 1)
                if rect.width() > rect.height():
                    points.append(db.DPoint(rect.left + t * rect.width(), rect.center().y))
                else:
                    points.append(db.DPoint(rect.center().x, rect.bottom + t * rect.height()))
        for point in points:
            yield db.DPoint(round(point.x * 200) / 200, round(point.y * 200) / 200)

    def best(self, box, layer, pin, own, metal, blocked, directions):
        choice = None
        for point in self.candidates(pin, own):
            for direction, penalty in directions.items():
                wire = self.wire(box, point, direction)
                cost = wire.width() + wire.height() + penalty
                if choice is not None and cost >= choice[0]:
                    continue
                if self.clear(point, layer, wire, direction, own, metal, blocked):
                    choice = (cost, point, direction, wire)
        if choice is None:
            return None
        cost, point, direction, wire = choice
        self.claim(point, layer, wire, direction, own)
        return direction, point, wire

    @staticmethod
    def wire(box, point, direction):
        half = WIDTH / 2
        x, y = point.x, point.y
        if direction == "down":
            return dbox(x - half, box.bottom, x + half, y + half)
        if direction == "up":
            return dbox(x - half, y - half, x + half, box.top)
        if direction == "left":
            return dbox(box.left, y - half, x + half, y + half)
        return dbox(x - half, y - half, box.right, y + half)

    def pads(self, point, layer, own):
        pads = {"met2": db.DBox(point.x - 0.15, point.y - 0.19, point.x + 0.15, point.y + 0.19),
                "met3": db.DBox(point.x - 0.25, point.y - 0.25, point.x + 0.25, point.y + 0.25)}
        if layer != "met1":
            return pads

        # A pad that juts out of a narrow strip leaves notches under the spacing rule, so the
        # strip itself encloses the via wherever it is wide enough.
        via = db.DBox(point.x - 0.075, point.y - 0.075, point.x + 0.075, point.y + 0.075)
        for x, y in ((0.055, 0.085), (0.085, 0.055)):
            if (db.Region(self.ibox(via.enlarged(x, y))) - own).is_empty():
                return pads
        pads["met1"] = via.enlarged(0.085, 0.085)
        return pads

    def clear(self, point, layer, wire, direction, own, metal, blocked):
        level = "met4" if direction in ("up", "down") else "met3"
        if blocked.interacting(db.Region(self.ibox(wire.enlarged(BESIDE, BESIDE)))).count():
            return False
        # a via may sit exactly on a leaf's via of the same net, but not beside one
        cut = db.DBox(point.x - 0.075, point.y - 0.075, point.x + 0.075, point.y + 0.075)
        if layer == "met1":
            near = self.leaf_vias.interacting(db.Region(self.ibox(cut.enlarged(0.17, 0.17))))
            if not (near - db.Region(self.ibox(cut))).is_empty():
                return False
        for name, pad in self.pads(point, layer, own).items():
            others = metal.get(name, db.Region())
            if name == layer:
                others = others - own
            elif name == "met2":
                others = others - self.own_above
            if others.interacting(db.Region(self.ibox(pad.enlarged(0.14, 0.14)))).count():
                return False
            if name in self.used and self.used[name].interacting(
                    db.Region(self.ibox(pad.enlarged(CLEAR, CLEAR)))).count():
                return False
        return not self.used[level].interacting(db.Region(self.ibox(wire.enlarged(CLEAR, CLEAR)))).count()

    def claim(self, point, layer, wire, direction, own):
        macro = self.macro
        for name, pad in self.pads(point, layer, own).items():
            macro.add(name, pad)
            if name in self.used:
                self.used[name].insert(self.ibox(pad))
        centre = db.DBox(point.x - 0.075, point.y - 0.075, point.x + 0.075, point.y + 0.075)
        if layer == "met1":
            macro.add("via", centre)
        macro.add("via2", centre.enlarged(0.025, 0.025))
        level = "met4" if direction in ("up", "down") else "met3"
        if level == "met4":
            macro.add("via3", centre.enlarged(0.025, 0.025))
        macro.add(level, wire)
        self.used[level].insert(self.ibox(wire))


def via3(macro, x, y):
    macro.add("via3", db.DBox(x - 0.1, y - 0.1, x + 0.1, y + 0.1))
    macro.add("met3", db.DBox(x - 0.25, y - 0.25, x + 0.25, y + 0.25))


def draw_top():
    macro = Macro()

    # leaves that are drawn, and the height of the tallest column
    sizes = {}
    for column in COLUMNS:
        for tier in column:
            for name in tier:
                path = os.path.join(GDS, f"{name}.gds")
                if os.path.exists(path):
                    layout = db.Layout()
                    layout.read(path)
                    sizes[name] = layout.top_cell().dbbox()
                else:
                    print(f"top.py: {name} is not drawn yet, left out")
    columns = [[[name for name in tier if name in sizes] for tier in column] for column in COLUMNS]
    columns = [[tier for tier in column if tier] for column in columns]
    height = max(sum(max(sizes[name].height() for name in tier) for tier in column)
                 + GAP * (len(column) - 1) for column in columns)

    # the bottom tier on the floor, a tier above against the roof, lanes between
    boxes, channel, directions = {}, {}, {}
    x = 0.0
    for column in columns:
        right = x
        for level, tier in enumerate(column):
            position = x
            for name in tier:
                y = 0.0 if level == 0 else height - sizes[name].height()
                boxes[name] = macro.place(name, position, y)
                position = boxes[name].right + GAP
                right = max(right, boxes[name].right)
                channel[name] = "below" if level == 0 else "above"
                toward, away = ("down", "up") if level == 0 else ("up", "down")
                directions[name] = {toward: PENALTY[0], "left": PENALTY[1], "right": PENALTY[1]}
                if len(column) == 1:
                    directions[name][away] = PENALTY[2]
        x = right + GAP

    # escapes from every port to its leaf's edge
    escapes = Escapes(macro)
    for name, box in boxes.items():
        escapes.run(name, box, directions[name])
    for leaf, _ in macro.placed.values():
        for number in (67, 68, 69):
            for datatype in (5, 16):
                leaf.shapes(macro.layout.layer(number, datatype)).clear()
    nets = sorted({net for net, *_ in escapes.found if net not in LOCAL} | set(PINS),
                  key=lambda net: (net not in PINS, PINS.index(net) if net in PINS else net))

    # trunks under the leaves and over them
    below = {net: -2 * LANE - LANE * index for index, net in enumerate(nets)}
    floor = min(below.values()) - 2 * LANE
    roof = max(box.top for box in boxes.values()) + 2 * LANE
    over = {net for net, name, direction, *_ in escapes.found
            if direction == "up" or (direction in ("left", "right") and channel[name] == "above")}
    above = {net: roof + LANE * index for index, net in enumerate(net for net in nets if net in over)}
    trunk = {"below": below, "above": above}
    taps = {("below", net): [] for net in nets}
    lanes = []

    def lane(name, side, y, end):
        """First free x beside a leaf for a vertical from y to end, clear of leaves and lanes."""
        box = boxes[name]
        step = LANE if side == "right" else -LANE
        x = box.right + LANE if side == "right" else box.left - LANE
        low, high = min(y, end), max(y, end)
        while True:
            span = db.DBox(min(x, box.right), low, max(x, box.left), high).enlarged(WIDTH, 0)
            if any(other.overlaps(span) for other_name, other in boxes.items() if other_name != name):
                raise ValueError(f"top.py: no lane left beside {name}")
            if all(abs(x - used) >= LANE or high < used_low or low > used_high
                   for used, used_low, used_high in lanes):
                lanes.append((x, low, high))
                return x
            x += step

    half = WIDTH / 2
    ends = {}
    for net, name, direction, point, wire in escapes.found:
        box = boxes[name]
        if net in LOCAL:
            ends.setdefault(net, []).append((point.x, box.top if direction == "up" else box.bottom))
        elif direction == "down":
            macro.add("met4", dbox(point.x - half, box.bottom, point.x + half, below[net] - half))
            taps[("below", net)].append(point.x)
        elif direction == "up":
            macro.add("met4", dbox(point.x - half, box.top, point.x + half, above[net] + half))
            taps.setdefault(("above", net), []).append(point.x)
        else:
            side = channel[name]
            end = trunk[side][net]
            x = lane(name, direction, point.y, end)
            edge = box.left if direction == "left" else box.right
            macro.add("met3", dbox(edge, point.y - half, x, point.y + half))
            via3(macro, x, point.y)
            macro.add("met4", dbox(x - half, min(point.y, end) - half, x + half, max(point.y, end) + half))
            taps.setdefault((side, net), []).append(x)

    # local nets: each end up or down to the middle of the gap, and a jog between them
    for net, points in ends.items():
        if len(points) != 2:
            raise ValueError(f"top.py: local net {net} has {len(points)} ends, not 2")
        (x1, y1), (x2, y2) = sorted(points, key=lambda point: point[1])

        # jog in the middle of the gap under every leaf that the jog passes
        low, high = min(x1, x2) - LANE, max(x1, x2) + LANE
        over = [box for box in boxes.values() if box.left < high and box.right > low and box.bottom >= y1]
        middle = round((y1 + min(box.bottom for box in over)) / 2 * 200) / 200
        jog = dbox(low, middle - half - CLEAR, high, middle + half + CLEAR)
        if any(escapes.used[level].interacting(db.Region(escapes.ibox(jog))).count() for level in ("met3", "met4")):
            raise ValueError(f"top.py: the jog of local net {net} at y = {middle:.2f} meets another wire")
        macro.add("met4", dbox(x1 - half, y1, x1 + half, middle + half))
        macro.add("met4", dbox(x2 - half, middle - half, x2 + half, y2))
        via3(macro, x1, middle)
        via3(macro, x2, middle)
        macro.add("met3", dbox(min(x1, x2) - 0.25, middle - half, max(x1, x2) + 0.25, middle + half))

    # joins from the trunks over the leaves to those under them, and the pins at the bottom edge
    left = min(box.left for box in boxes.values()) - GAP
    left = min([left] + [used - LANE for used, _, _ in lanes])
    for net in nets:
        if ("above", net) in taps:
            left -= LANE
            macro.add("met4", dbox(left - half, above[net] + half, left + half, below[net] - half))
            taps[("above", net)].append(left)
            taps[("below", net)].append(left)
    pins = {}
    for net in PINS:
        left -= LANE
        pins[net] = dbox(left - half, floor, left + half, floor + 1.0)
        macro.add("met4", dbox(left - half, floor, left + half, below[net] + half))
        taps[("below", net)].append(left)

    # trunks
    for (side, net), xs in taps.items():
        if not xs:
            continue
        y = below[net] if side == "below" else above[net]
        for x in xs:
            via3(macro, x, y)
        macro.add("met3", dbox(min(xs) - 0.25, y - half, max(xs) + 0.25, y + half))

    # pin labels on met4 at the bottom edge
    for net, box in pins.items():
        macro.cell.shapes(macro.layout.layer(71, 16)).insert(box)
        macro.cell.shapes(macro.layout.layer(71, 5)).insert(db.DText(net, box.center().x, box.center().y))

    # flatten, lower left corner at the origin
    macro.cell.flatten(-1, True)
    box = macro.cell.bbox()
    shift = db.Trans(-box.left, -box.bottom)
    for index in macro.layout.layer_indexes():
        macro.cell.shapes(index).transform(shift)
    pins = {net: pin.moved(-box.left * macro.layout.dbu, -box.bottom * macro.layout.dbu) for net, pin in pins.items()}
    return macro, pins


def write_lef(macro, pins, path):
    """Size, pins on met4 and obstructions over the rest of every metal level."""
    box = macro.cell.dbbox()
    lines = ["VERSION 5.7 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
             "MACRO savir_top", "  CLASS BLOCK ;", "  ORIGIN 0 0 ;", "  FOREIGN savir_top 0 0 ;",
             f"  SIZE {box.width():.3f} BY {box.height():.3f} ;"]

    def rect(b):
        return f"RECT {b.left:.3f} {b.bottom:.3f} {b.right:.3f} {b.top:.3f} ;"

    for net, pin in pins.items():
        use = {"VDD": "POWER", "VSS": "GROUND"}.get(net, "SIGNAL")
        direction = "INPUT" if net == "PD" or net.startswith("TRIM") else "INOUT"
        lines += [f"  PIN {net}", f"    DIRECTION {direction} ;", f"    USE {use} ;", "    PORT",
                  "      LAYER met4 ;", f"        {rect(pin)}", "    END", f"  END {net}"]
    lines += ["  OBS"]
    for layer in ("li1", "met1", "met2", "met3"):
        lines += [f"    LAYER {layer} ;", f"      {rect(box)}"]

    # met4 obstruction everywhere but a spacing round each pin
    free = db.Region(db.DBox(box).to_itype(macro.layout.dbu))
    for pin in pins.values():
        free -= db.Region(pin.enlarged(0.3, 0.3).to_itype(macro.layout.dbu))
    lines += ["    LAYER met4 ;"]
    for piece in free.decompose_trapezoids_to_region().each():
        lines += [f"      {rect(piece.bbox().to_dtype(macro.layout.dbu))}"]
    lines += ["  END", "END savir_top", "", "END LIBRARY", ""]
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as handle:
        handle.write("\n".join(lines))


def main():
    macro, pins = draw_top()
    path = os.path.join(GDS, "savir_top.gds")
    macro.cell.write(path)
    box = macro.cell.dbbox()
    print(f"top.py: wrote {path}, {box.width():.2f} x {box.height():.2f} um")
    lef = os.path.join(LEF, "savir_top.lef")
    write_lef(macro, pins, lef)
    print(f"top.py: wrote {lef}")


if __name__ == "__main__":
    main()
