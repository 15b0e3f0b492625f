# SAVIR cascode bias layout

import klayout.db as db

import devices as dv

# device sizes, as in cells/savir_cascode_bias.spice
UNIT = dict(w=20.5, l=5.13, fingers=2)
CASCODE = dict(w=16.0, l=1.0, fingers=8)
MIRROR = dict(w=13.34, l=20.0)
VCN_CASCODE = dict(w=16.0, l=1.0)
VCP_DIODE = dict(w=2.0, l=10.0)
VCN_DIODE = dict(w=1.0, l=10.0)
VCP_SWITCH = dict(w=1.0, l=0.5)
VCN_SWITCH = dict(w=0.42, l=1.0)

# wiring
TRACK = 0.3
PITCH = 0.8
MARGIN = 0.7
LANDING = 0.32
SPINE = 0.26
SPINE_PITCH = 0.45
RING = 0.29
EDGE = 0.45

# spines between the two rings, NMOS side first
SPINES = ["PDI", "VGN", "VCN", "VCP", "pcn", "VBP", "PDB"]
PORTS = ["PDI", "VGN", "VCN", "VCP", "VBP", "PDB"]


class Channel(dv.Channel):
    def __init__(self, nets, bottom):
        super().__init__(nets, bottom, MARGIN, PITCH)


class Router:
    """Met1 drops from device pins to met2 tracks, tracks run to met1 spines or rings."""

    def __init__(self, cell):
        self.cell = cell
        self.taps = {}

    def via(self, x, y):
        half = LANDING / 2
        dv.via_stack(self.cell, db.DBox(x - half, y - half, x + half, y + half), "met1", "met2")

    def drop(self, pin, channel, net):
        y = channel.y(net)
        x = pin.center().x
        half = pin.width() / 2 if pin.width() < 0.5 else TRACK / 2
        if y > pin.center().y:
            dv.rect(self.cell, "met1", x - half, pin.bottom, x + half, y + LANDING / 2)
        else:
            dv.rect(self.cell, "met1", x - half, y - LANDING / 2, x + half, pin.top)
        self.taps.setdefault((id(channel), net), (channel, []))[1].append(x)
        self.via(x, y)

    def tracks(self, ends):
        """Run every track from its taps to the x that ends gives its net; return spine rows."""
        rows = {}
        for (_, net), (channel, xs) in self.taps.items():
            y = channel.y(net)
            left, right = min(xs), max(xs)
            if net in ends:
                left, right = min(left, ends[net]), max(right, ends[net])
                self.via(ends[net], y)
                rows.setdefault(net, []).append(y)
            dv.rect(self.cell, "met2", left - LANDING / 2, y - TRACK / 2, right + LANDING / 2, y + TRACK / 2)
        return rows


def name_gates(cell, placed, length, names):
    """Instance names as text on each gate (250/0), where the core's SA/SB check looks for them."""
    layer = cell.layout().layer(250, 0)
    box = placed.pins["sd"][0]
    for index, name in enumerate(names):
        x = placed.box.left + 0.125 + 0.29 * (index + 1) + length * (index + 0.5)
        cell.shapes(layer).insert(db.DText(name, x, box.center().y))


def diode(cell, placed):
    """Tie a single-finger device's top gate bar to its drain strip on the right."""
    bar, drain = placed.pin("g"), placed.pin("d")
    dv.rect(cell, "met1", bar.left, bar.bottom, drain.right, bar.top)
    dv.rect(cell, "met1", drain.left, drain.bottom, drain.right, bar.top)


def draw_cascode_bias(layout):
    cell = layout.create_cell("savir_cascode_bias")
    router = Router(cell)
    drop = router.drop

    # devices, the M1 unit and its cascode exactly as in the core
    main = dv.mos(layout, "n", UNIT["w"], UNIT["l"], fingers=UNIT["fingers"], gate="bottom")
    cascode = dv.mos(layout, "n", CASCODE["w"], CASCODE["l"], fingers=CASCODE["fingers"], gate="top")
    mirror = dv.mos(layout, "p", MIRROR["w"], MIRROR["l"], gate="top", well=False)
    vcn_cascode = dv.mos(layout, "p", VCN_CASCODE["w"], VCN_CASCODE["l"], gate="top", well=False)
    vcp_diode = dv.mos(layout, "p", VCP_DIODE["w"], VCP_DIODE["l"], gate="top", well=False)
    vcp_switch = dv.mos_row(layout, "p", VCP_SWITCH["w"], [VCP_SWITCH["l"]], bars=[("top", [0])],
                            strip=0.45, well=False, name="savir_cascode_bias_vcp_switch")
    vcn_diode = dv.mos(layout, "n", VCN_DIODE["w"], VCN_DIODE["l"], gate="top")
    vcn_switch = dv.mos(layout, "n", VCN_SWITCH["w"], VCN_SWITCH["l"], gate="bottom")

    # NMOS column: xncp under xncpc, xsvcn beside xncpc, xncn on top
    left = 0.0
    lower = Channel(["VGN"], 0.0)
    main_y = lower.top + 0.9
    middle = Channel(["VSS", "ncp", "VCP", "PDI"], main_y + UNIT["w"] + 0.3)
    cascode_y = middle.top + 0.3
    upper = Channel(["VGN", "VCN", "VSS"], cascode_y + CASCODE["w"] + 0.9)

    x = left + EDGE
    unit = dv.place(cell, main, x, main_y)
    composite = dv.place(cell, cascode, x + (unit.box.width() - cascode.box.width()) / 2, cascode_y)
    for pin in unit.pins["s"]:
        drop(pin, middle, "VSS")
    for pin in unit.pins["d"]:
        drop(pin, middle, "ncp")
    for pin in composite.pins["s"]:
        drop(pin, middle, "ncp")
    for pin in composite.pins["d"]:
        drop(pin, middle, "VCP")
    drop(unit.pin("g"), lower, "VGN")
    drop(composite.pin("g"), upper, "VGN")
    name_gates(cell, unit, UNIT["l"], [f"xncp.xf{i + 1}" for i in range(UNIT["fingers"])])
    name_gates(cell, composite, CASCODE["l"], [f"xncpc.xf{i + 1}" for i in range(CASCODE["fingers"])])

    switch = dv.place(cell, vcn_switch, composite.box.right + 0.6, cascode_y)
    drop(switch.pin("s"), upper, "VSS")
    drop(switch.pin("d"), upper, "VCN")
    drop(switch.pin("g"), middle, "PDI")

    vcn = dv.place(cell, vcn_diode, x, upper.top + 0.5)
    diode(cell, vcn)
    drop(vcn.pin("s"), upper, "VSS")
    drop(vcn.pin("d"), upper, "VCN")
    n_right = max(unit.box.right, switch.box.right) + EDGE
    n_top = vcn.box.top + 0.9

    # PMOS column: xpcna beside xpcnc, xpcnb above, xpcp and xsvcp on top
    p_left = n_right + 2 * RING + 0.7 + SPINE_PITCH * len(SPINES)
    bottom = Channel(["VDD", "pcn", "VCN"], 0.0)
    row_y = bottom.top + 0.6
    x = p_left + EDGE
    copy_a = dv.place(cell, mirror, x, row_y)
    vcn_copy = dv.place(cell, vcn_cascode, copy_a.box.right + 1.0, row_y)
    between = Channel(["VBP", "VCP", "VDD", "pcn"], vcn_copy.box.top + 0.9)
    copy_b = dv.place(cell, mirror, x, between.top + 0.6)
    top = Channel(["VBP", "PDB", "VCP", "VDD"], copy_b.box.top + 0.9)
    for placed, channel in ((copy_a, bottom), (copy_b, between)):
        drop(placed.pin("s"), channel, "VDD")
        drop(placed.pin("d"), channel, "pcn")
    name_gates(cell, copy_a, MIRROR["l"], ["xpcna"])
    name_gates(cell, copy_b, MIRROR["l"], ["xpcnb"])
    drop(copy_a.pin("g"), between, "VBP")
    drop(copy_b.pin("g"), top, "VBP")
    drop(vcn_copy.pin("s"), bottom, "pcn")
    drop(vcn_copy.pin("d"), bottom, "VCN")
    drop(vcn_copy.pin("g"), between, "VCP")

    vcp = dv.place(cell, vcp_diode, x, top.top + 0.5)
    diode(cell, vcp)
    drop(vcp.pin("s"), top, "VDD")
    drop(vcp.pin("d"), top, "VCP")
    pull_up = dv.place(cell, vcp_switch, vcp.box.right + 1.0, top.top + 0.5)
    source, drain = pull_up.pins["sd"]
    drop(source, top, "VDD")
    drop(drain, top, "VCP")
    drop(pull_up.pin("bar"), top, "PDB")
    p_right = vcn_copy.box.right + EDGE
    p_top = max(n_top, vcp.box.top + 0.9)
    n_top = p_top

    # rings: VSS round the NMOS column, VDD round the PMOS column
    n_ring = dv.place(cell, dv.guard_ring(layout, "p", n_right - left, n_top, ring=RING,
                                          name="savir_cascode_bias_pring"), left, 0.0)
    p_ring = dv.place(cell, dv.guard_ring(layout, "n", p_right - p_left, p_top, ring=RING,
                                          name="savir_cascode_bias_nring"), p_left, 0.0)
    dv.rect(cell, "nwell", p_left, 0.0, p_right, p_top)

    # spines between the rings, ports at the bottom edge
    spine_x = {net: n_right + RING + 0.35 + SPINE_PITCH * (index + 0.5) for index, net in enumerate(SPINES)}
    ends = dict(spine_x, VSS=n_right + RING / 2, VDD=p_right + RING / 2)
    rows = router.tracks(ends)
    floor = -RING
    for net, ys in rows.items():
        if net not in spine_x:
            continue
        low = floor if net in PORTS else min(ys) - LANDING / 2
        dv.rect(cell, "met1", spine_x[net] - SPINE / 2, low, spine_x[net] + SPINE / 2, max(ys) + LANDING / 2)

    # ports
    for net in PORTS:
        x = spine_x[net]
        dv.label(cell, net, "met1", db.DBox(x - SPINE / 2, floor, x + SPINE / 2, floor + 0.6))
    dv.label(cell, "VSS", "met1", n_ring.pin("ring", 2))
    dv.label(cell, "VDD", "met1", p_ring.pin("ring", 2))
    return cell
