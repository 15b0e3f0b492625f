# SKY130 device primitives
#
# Lengths are in um. Each generator returns a Device, drawn at its own origin with gates
# vertical (current along x) and resistors vertical (current along y); its pins are met1
# boxes in local coordinates. place() instances it and returns the pins moved.
#
#   mos(layout, kind, w, l, fingers=1, gate="top", well=True, name=None)
#       kind "n" (nfet_01v8) or "p" (pfet_01v8); gate "top", "bottom", "both" or None.
#       Pins: s, d (strips 0, 2, ... and 1, 3, ...), sd (every strip), g (gate bars).
#   mos_row(layout, kind, w, lengths, contacted=None, bars=(), strip=0.29, well=True, name=None)
#       One diffusion with a gate for each entry of lengths. contacted flags each of the
#       len(lengths) + 1 strips, each strip wide. bars is a list of (side, gate indices),
#       each a poly bar with its own contacts. Pins: sd (None where not contacted), bar,
#       gate (poly over diffusion, one box a gate).
#   tap(layout, kind, length, width=0.29, name=None)
#       Straight tap with contacts up to met1, vertical. kind "p" ties the substrate,
#       kind "n" an n-well (drawn). Pins: tap.
#   guard_ring(layout, kind, width, height, ring=0.29, name=None)
#       Tap ring whose inner opening is width by height, opening at the origin. Pins: ring
#       (four met1 sides).
#   res_high_po(layout, w, l, name=None)
#       P+ poly resistor, w one of 0.35, 0.69, 1.41, 2.85, 5.73; l is the body between the
#       contact cuts, which Magic extracts. Pins: a (bottom), b (top).
#   res_generic_po(layout, w, l, name=None)
#       Poly resistor with an l long body under the poly.res marker. Pins: a, b.
#   place(parent, device, x=0, y=0, rotation=0, mirror=False)
#       Instance with rotation in degrees (0, 90, 180, 270) and mirror about the x axis
#       before rotation. Returns a Placed with pins and box in parent coordinates.
#   rect(cell, layer, x1, y1, x2, y2) and rect(cell, layer, dbox)
#   via_stack(cell, box, bottom="li", top="met2")
#       Cut arrays filling box between two of li, met1 and met2, with their landings.
#   wire(cell, layer, points, width=0.3)
#       Path through (x, y) points with square ends.
#   label(cell, text, layer, box)
#       Port text and pin shape on met1 or met2 over box.
#   name_gates(cell, placed, names)
#       Schematic instance names as text on the gate.name layer at each gate of a placed
#       transistor, in gate order, for the SA/SB check (layout/stress.py).
#   diffusion_length(lengths)
#       Length of a mos_row of these gate lengths with 0.29 um strips.
#   Channel(nets, bottom, margin, pitch)
#       Horizontal met2 tracks above bottom, one a net, lowest first; y(net) is a track's centre.

import klayout.db as db

LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "polyres": (66, 13),
    "licon": (66, 44),
    "li": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via": (68, 44),
    "met2": (69, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "npc": (95, 20),
    "rpm": (86, 20),
    "li.label": (67, 5),
    "met1.label": (68, 5),
    "met1.pin": (68, 16),
    "met2.label": (69, 5),
    "met2.pin": (69, 16),
    "gate.name": (250, 0),
}

HIGH_PO_WIDTHS = (0.35, 0.69, 1.41, 2.85, 5.73)

# design rules in nm
GRID = 5
CONTACT = 170
CONTACT_SPACE = 170
MCON_SPACE = 190
VIA = 150
VIA_SPACE = 170
STRIP = 290
POLY_OVER = 130
POLY_SPACE = 210
IMPLANT_OVER = 125
WELL_OVER = 180
WELL_MIN = 840
BAR_GAP = 350
BAR = 330
MET1_AREA = 83000


def nm(value):
    return int(round(value * 1000))


def snap(value):
    return GRID * (value // GRID)


class Device:
    def __init__(self, cell):
        self.cell = cell
        self.pins = {}

    def add_pin(self, name, box):
        self.pins.setdefault(name, []).append(box)

    @property
    def box(self):
        return self.cell.dbbox()


class Placed:
    def __init__(self, device, trans):
        self.device = device
        self.trans = trans
        self.pins = {name: [None if b is None else trans * b for b in boxes]
                     for name, boxes in device.pins.items()}
        self.box = trans * device.box

    def pin(self, name, index=0):
        return self.pins[name][index]


def layer_index(layout, layer):
    number, datatype = LAYERS[layer]
    return layout.layer(number, datatype)


def rect(cell, layer, *coords):
    box = coords[0] if len(coords) == 1 else db.DBox(*coords)
    cell.shapes(layer_index(cell.layout(), layer)).insert(box)
    return box


def ibox(cell, layer, x1, y1, x2, y2):
    box = db.Box(x1, y1, x2, y2)
    cell.shapes(layer_index(cell.layout(), layer)).insert(box)
    return box


def to_dbox(box):
    return db.DBox(box.left / 1000, box.bottom / 1000, box.right / 1000, box.top / 1000)


def new_cell(layout, name):
    if layout.has_cell(name):
        raise ValueError(f"cell {name} exists already")
    return layout.create_cell(name)


def size_tag(value):
    return f"{value:g}".replace(".", "p")


# cut arrays
def cut_array(cell, layer, box, size, space):
    """Fill box (nm) with a centred array of square cuts."""
    x1, y1, x2, y2 = box
    columns = max(1, (x2 - x1 + space) // (size + space))
    rows = max(1, (y2 - y1 + space) // (size + space))
    used_x = columns * size + (columns - 1) * space
    used_y = rows * size + (rows - 1) * space
    start_x = x1 + snap((x2 - x1 - used_x) // 2)
    start_y = y1 + snap((y2 - y1 - used_y) // 2)
    for i in range(columns):
        for j in range(rows):
            x = start_x + i * (size + space)
            y = start_y + j * (size + space)
            ibox(cell, layer, x, y, x + size, y + size)
    return (start_x, start_y, start_x + used_x, start_y + used_y)


def cut_run(cell, layer, low, high, space, at, vertical):
    """A centred run of contact-sized cuts from low to high at x (vertical) or y = at; returns its span."""
    pitch = CONTACT + space
    count = max(1, (high - low + space) // pitch)
    used = count * CONTACT + (count - 1) * space
    start = low + snap((high - low - used) // 2)
    for i in range(count):
        position = start + i * pitch
        if vertical:
            ibox(cell, layer, at, position, at + CONTACT, position + CONTACT)
        else:
            ibox(cell, layer, position, at, position + CONTACT, at + CONTACT)
    return (start, start + used)


# contacted strips
def strip_contacts(cell, x1, y1, x2, y2, end=60):
    """licon, li, mcon and met1 along a vertical diffusion or tap strip; returns met1 box (nm)."""
    x = snap(x1 + (x2 - x1 - CONTACT) // 2)
    start, stop = cut_run(cell, "licon", y1 + end, y2 - end, CONTACT_SPACE, x, vertical=True)
    li_y1, li_y2 = start - 85, stop + 85
    ibox(cell, "li", x, li_y1, x + CONTACT, li_y2)
    cuts = cut_run(cell, "mcon", li_y1, li_y2, MCON_SPACE, x, vertical=True)
    metal_y1, metal_y2 = cuts[0] - 60, cuts[1] + 60
    short = MET1_AREA // (CONTACT + 90) + GRID - (metal_y2 - metal_y1)
    if short > 0:
        metal_y1 -= snap(short // 2 + GRID)
        metal_y2 += snap(short // 2 + GRID)
    metal = (x - 45, metal_y1, x + CONTACT + 45, metal_y2)
    ibox(cell, "met1", *metal)
    return metal




def poly_contacts(cell, x1, y1, x2, y2):
    """Contacts along a horizontal poly bar [x1, x2] x [y1, y2] (nm); returns met1 box (nm)."""
    y = snap(y1 + (y2 - y1 - CONTACT) // 2)
    start, stop = cut_run(cell, "licon", x1 + 50, x2 - 50, CONTACT_SPACE, y, vertical=False)
    ibox(cell, "npc", start - 100, y - 100, stop + 100, y + CONTACT + 100)
    li = (start - 80, y - 30, stop + 80, y + CONTACT + 30)
    ibox(cell, "li", *li)
    mcon_x1, mcon_x2 = cut_run(cell, "mcon", li[0], li[2], MCON_SPACE, y, vertical=False)
    metal = (mcon_x1 - 60, y - 60, mcon_x2 + 60, y + CONTACT + 60)
    ibox(cell, "met1", *metal)
    return metal


# transistors
def mos_row(layout, kind, w, lengths, contacted=None, bars=(), strip=0.29, well=True,
            name=None):
    lengths_nm = [nm(length) for length in lengths]
    width = nm(w)
    strips = len(lengths) + 1
    contacted = list(contacted) if contacted is not None else [True] * strips
    if name is None:
        name = "{}fet_w{}_l{}".format(kind, size_tag(w), "_".join(size_tag(v) for v in lengths))
        suffix = 1
        while layout.has_cell(name if suffix == 1 else f"{name}_{suffix}"):
            suffix += 1
        if suffix > 1:
            name = f"{name}_{suffix}"
    cell = new_cell(layout, name)
    device = Device(cell)

    # strip and gate positions
    x = 0
    strip_width = max(STRIP, nm(strip))
    strip_x = []
    gate_x = []
    for i in range(strips):
        strip_x.append((x, x + strip_width))
        x += strip_width
        if i < len(lengths_nm):
            gate_x.append((x, x + lengths_nm[i]))
            x += lengths_nm[i]
    length = x

    # diffusion and implant
    ibox(cell, "diff", 0, 0, length, width)
    implant = "nsdm" if kind == "n" else "psdm"
    ibox(cell, implant, -IMPLANT_OVER, -IMPLANT_OVER, length + IMPLANT_OVER, width + IMPLANT_OVER)

    # gates, extended to their bars
    reach = {i: [-POLY_OVER, width + POLY_OVER] for i in range(len(lengths_nm))}
    bar_boxes = []
    for side, gates in bars:
        if side == "top":
            y1 = width + BAR_GAP
        else:
            y1 = -BAR_GAP - BAR
        y2 = y1 + BAR
        x1 = min(gate_x[i][0] for i in gates)
        x2 = max(gate_x[i][1] for i in gates)
        if x2 - x1 < 430:
            middle = (x1 + x2) // 2
            x1, x2 = snap(middle - 215), snap(middle - 215) + 430
        ibox(cell, "poly", x1, y1, x2, y2)
        for i in gates:
            if side == "top":
                reach[i][1] = y1
            else:
                reach[i][0] = y2
        bar_boxes.append(poly_contacts(cell, x1, y1, x2, y2))
    for i, (x1, x2) in enumerate(gate_x):
        ibox(cell, "poly", x1, reach[i][0], x2, reach[i][1])

    # source and drain contacts
    sd = []
    for i, (x1, x2) in enumerate(strip_x):
        sd.append(to_dbox(db.Box(*strip_contacts(cell, x1, 0, x2, width))) if contacted[i] else None)
    device.pins["sd"] = sd
    device.pins["bar"] = [to_dbox(db.Box(*b)) for b in bar_boxes]
    device.pins["gate"] = [to_dbox(db.Box(x1, 0, x2, width)) for x1, x2 in gate_x]

    # n-well
    if kind == "p" and well:
        x1, y1, x2, y2 = -WELL_OVER, -WELL_OVER, length + WELL_OVER, width + WELL_OVER
        if y2 - y1 < WELL_MIN:
            grow = snap((WELL_MIN - (y2 - y1)) // 2 + GRID)
            y1, y2 = y1 - grow, y2 + grow
        ibox(cell, "nwell", x1, y1, x2, y2)
    return device


def mos(layout, kind, w, l, fingers=1, gate="top", well=True, name=None):
    sides = {"top": ["top"], "bottom": ["bottom"], "both": ["top", "bottom"], None: []}[gate]
    bars = [(side, list(range(fingers))) for side in sides]
    if name is None:
        name = f"{kind}fet_w{size_tag(w)}_l{size_tag(l)}_f{fingers}"
    device = mos_row(layout, kind, w, [l] * fingers, bars=bars, well=well, name=name)
    device.pins["s"] = device.pins["sd"][0::2]
    device.pins["d"] = device.pins["sd"][1::2]
    device.pins["g"] = device.pins["bar"]
    return device


# taps and rings
def tap(layout, kind, length, width=0.29, name=None):
    if name is None:
        name = f"{kind}tap_{size_tag(length)}"
    cell = new_cell(layout, name)
    device = Device(cell)
    x2, y2 = nm(width), nm(length)
    ibox(cell, "tap", 0, 0, x2, y2)
    implant = "psdm" if kind == "p" else "nsdm"
    ibox(cell, implant, -IMPLANT_OVER, -IMPLANT_OVER, x2 + IMPLANT_OVER, y2 + IMPLANT_OVER)
    if kind == "n":
        grow_x = max(WELL_OVER, snap((WELL_MIN - x2) // 2 + GRID))
        grow_y = max(WELL_OVER, snap((WELL_MIN - y2) // 2 + GRID))
        ibox(cell, "nwell", -grow_x, -grow_y, x2 + grow_x, y2 + grow_y)

    # keep 0.12 um of tap beyond the end contacts (licon.7)
    device.add_pin("tap", to_dbox(db.Box(*strip_contacts(cell, 0, 0, x2, y2, end=120))))
    return device


def guard_ring(layout, kind, width, height, ring=0.29, name=None):
    if name is None:
        name = f"{kind}ring_{size_tag(width)}x{size_tag(height)}"
    cell = new_cell(layout, name)
    device = Device(cell)
    w, h, r = nm(width), nm(height), nm(ring)
    implant = "psdm" if kind == "p" else "nsdm"

    # ring of tap
    outer = db.Region(db.Box(-r, -r, w + r, h + r)) - db.Region(db.Box(0, 0, w, h))
    cell.shapes(layer_index(layout, "tap")).insert(outer)
    cell.shapes(layer_index(layout, implant)).insert(
        outer.sized(IMPLANT_OVER) - db.Region(db.Box(0, 0, w, h)).sized(-IMPLANT_OVER))
    if kind == "n":
        cell.shapes(layer_index(layout, "nwell")).insert(db.Box(-r - WELL_OVER, -r - WELL_OVER,
                                                              w + r + WELL_OVER, h + r + WELL_OVER))

    # contacts on each side, kept out of the corners
    sides = [
        (-r, 0, 0, h, "v"),
        (w, 0, w + r, h, "v"),
        (0, -r, w, 0, "h"),
        (0, h, w, h + r, "h"),
    ]
    for x1, y1, x2, y2, direction in sides:
        if direction == "v":
            metal = strip_contacts(cell, x1, y1, x2, y2)
        else:
            metal = strip_contacts_horizontal(cell, x1, y1, x2, y2)
        device.add_pin("ring", to_dbox(db.Box(*metal)))

    # li and met1 closed around the corners
    li = db.Region(db.Box(-r + 60, -r + 60, w + r - 60, h + r - 60)) - db.Region(
        db.Box(-60, -60, w + 60, h + 60))
    cell.shapes(layer_index(layout, "li")).insert(li)
    metal = db.Region(db.Box(-r + 15, -r + 15, w + r - 15, h + r - 15)) - db.Region(
        db.Box(-15, -15, w + 15, h + 15))
    cell.shapes(layer_index(layout, "met1")).insert(metal)
    return device


def strip_contacts_horizontal(cell, x1, y1, x2, y2):
    """strip_contacts for a horizontal strip; returns met1 box (nm)."""
    y = snap(y1 + (y2 - y1 - CONTACT) // 2)
    start, stop = cut_run(cell, "licon", x1 + 60, x2 - 60, CONTACT_SPACE, y, vertical=False)
    li_x1, li_x2 = start - 85, stop + 85
    ibox(cell, "li", li_x1, y, li_x2, y + CONTACT)
    mcon_x1, mcon_x2 = cut_run(cell, "mcon", li_x1, li_x2, MCON_SPACE, y, vertical=False)
    metal = (mcon_x1 - 60, y - 45, mcon_x2 + 60, y + CONTACT + 45)
    ibox(cell, "met1", *metal)
    return metal


# resistors
def resistor_head(cell, x1, y1, x2, y2):
    """li, mcon and met1 over a resistor head [x1, x2] x [y1, y2] (nm); returns met1 box."""
    ibox(cell, "li", x1, y1, x2, y2)
    span = cut_array(cell, "mcon", (x1, y1, x2, y2), CONTACT, MCON_SPACE)
    metal = (min(x1, span[0] - 60), span[1] - 60, max(x2, span[2] + 60), span[3] + 60)
    metal = (metal[0], min(metal[1], y1), metal[2], max(metal[3], y2))
    ibox(cell, "met1", *metal)
    return metal


def res_high_po(layout, w, l, name=None):
    if not any(abs(w - kit) < 1e-6 for kit in HIGH_PO_WIDTHS):
        raise ValueError(f"res_high_po width {w} is not one of the kit's {HIGH_PO_WIDTHS}")
    if name is None:
        name = f"res_high_po_w{size_tag(w)}_l{size_tag(l)}"
    cell = new_cell(layout, name)
    device = Device(cell)
    width, body = nm(w), nm(l)

    # poly with a 2.0 um contact cut in each head, 0.08 um of poly round it
    y1, y2 = -2080, body + 2080
    ibox(cell, "poly", 0, y1, width, y2)
    ibox(cell, "polyres", 0, 0, width, body)

    # slot contacts as Magic writes them
    slot, pitch = 190, 190 + 520
    count = max(1, (width - 160 + 520) // pitch)
    used = count * slot + (count - 1) * 520
    start = snap((width - used) // 2)
    for i in range(count):
        x = start + i * pitch
        ibox(cell, "licon", x, -2000, x + slot, 0)
        ibox(cell, "licon", x, body, x + slot, body + 2000)

    # implant, nitride cut and resistor marker
    ibox(cell, "psdm", -110, y1 - 110, width + 110, y2 + 110)
    ibox(cell, "npc", -95, y1 - 95, width + 95, y2 + 95)
    rpm_x1, rpm_x2 = -200, width + 200
    if rpm_x2 - rpm_x1 < 1270:
        middle = width // 2
        rpm_x1 = snap(middle - 635)
        rpm_x2 = rpm_x1 + 1270
    ibox(cell, "rpm", rpm_x1, y1 - 200, rpm_x2, y2 + 200)

    device.add_pin("a", to_dbox(db.Box(*resistor_head(cell, 0, y1, width, 80))))
    device.add_pin("b", to_dbox(db.Box(*resistor_head(cell, 0, body - 80, width, y2))))
    return device


def res_generic_po(layout, w, l, name=None):
    if w < 0.33:
        raise ValueError("res_generic_po must be at least 0.33 um wide")
    if name is None:
        name = f"res_generic_po_w{size_tag(w)}_l{size_tag(l)}"
    cell = new_cell(layout, name)
    device = Device(cell)
    width, body = nm(w), nm(l)
    head = 80 + CONTACT + 80 + 100

    ibox(cell, "poly", 0, -head, width, body + head)
    ibox(cell, "polyres", 0, 0, width, body)

    # one row of poly contacts in each head
    for y in (-head + 80, body + head - 80 - CONTACT):
        start, stop = cut_run(cell, "licon", 50, width - 50, CONTACT_SPACE, y, vertical=False)
        ibox(cell, "npc", min(-100, start - 100), y - 100, max(width + 100, stop + 100),
             y + CONTACT + 100)
        li = (start - 80, y, stop + 80, y + CONTACT)
        if li[2] - li[0] < 340:
            li = (snap(width // 2 - 170), y, snap(width // 2 - 170) + 340, y + CONTACT)
        pin = "a" if y < 0 else "b"
        device.add_pin(pin, to_dbox(db.Box(*resistor_head(cell, *li))))
    return device


# placement
def place(parent, device, x=0, y=0, rotation=0, mirror=False):
    trans = db.DCplxTrans(1.0, rotation, mirror, x, y)
    parent.insert(db.DCellInstArray(device.cell.cell_index(), trans))
    return Placed(device, trans)


# vias and labels
def via_stack(cell, box, bottom="li", top="met2"):
    order = ["li", "met1", "met2"]
    levels = order[order.index(bottom):order.index(top) + 1]
    x1, y1, x2, y2 = nm(box.left), nm(box.bottom), nm(box.right), nm(box.top)
    for lower, upper in zip(levels, levels[1:]):
        if lower == "li":
            span = cut_array(cell, "mcon", (x1 + 60, y1 + 60, x2 - 60, y2 - 60), CONTACT, MCON_SPACE)
            ibox(cell, "li", min(x1, span[0]), min(y1, span[1]), max(x2, span[2]), max(y2, span[3]))
            ibox(cell, "met1", min(x1, span[0] - 60), min(y1, span[1] - 60),
                 max(x2, span[2] + 60), max(y2, span[3] + 60))
        else:
            span = cut_array(cell, "via", (x1 + 85, y1 + 85, x2 - 85, y2 - 85), VIA, VIA_SPACE)
            for layer in ("met1", "met2"):
                ibox(cell, layer, min(x1, span[0] - 85), min(y1, span[1] - 85),
                     max(x2, span[2] + 85), max(y2, span[3] + 85))


def wire(cell, layer, points, width=0.3):
    path = db.DPath([db.DPoint(x, y) for x, y in points], width, width / 2, width / 2)
    cell.shapes(layer_index(cell.layout(), layer)).insert(path.polygon())


def label(cell, text, layer, box):
    layout = cell.layout()
    cell.shapes(layer_index(layout, layer)).insert(box)
    cell.shapes(layer_index(layout, f"{layer}.pin")).insert(box)
    cell.shapes(layer_index(layout, f"{layer}.label")).insert(db.DText(text, box.center().x,
                                                                      box.center().y))


def name_gates(cell, placed, names):
    gates = placed.pins["gate"]
    if len(names) != len(gates):
        raise ValueError(f"{len(names)} names for {len(gates)} gates")
    layer = layer_index(cell.layout(), "gate.name")
    for name, gate in zip(names, gates):
        centre = gate.center()
        cell.shapes(layer).insert(db.DText(name, centre.x, centre.y))


def diffusion_length(lengths):
    return 0.29 * (len(lengths) + 1) + sum(lengths)


class Channel:
    """Horizontal met2 tracks, one for each net, lowest first."""

    def __init__(self, nets, bottom, margin, pitch):
        self.nets = nets
        self.bottom = bottom
        self.margin = margin
        self.pitch = pitch
        self.top = bottom + 2 * margin + pitch * len(nets)

    def y(self, net):
        return self.bottom + self.margin + self.pitch * (self.nets.index(net) + 0.5)

