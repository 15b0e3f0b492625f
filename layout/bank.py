# SAVIR output bank layout

import klayout.db as db

import devices as dv

# device sizes, as in cells/savir_bank.spice
COPY = dict(w=13.34, l=20.0)
COPY_CASCODE = dict(w=16.0, l=1.0)
SOURCE_CASCODE = dict(w=8.0, l=1.0, fingers=2)
SINK = dict(w=13.86, l=17.32)
SINK_CASCODE = dict(w=16.0, l=1.0)
REPLICA = dict(w=20.5, l=5.13, fingers=2)
FILTER = dict(w=0.35, l=100.0)
FILTER_SEGMENTS = {"VBP": 20, "VCP": 30, "VCN": 10}

# small devices: name, kind, w, l, gate net, source net, drain net
SMALL_NMOS = [
    ("xcn", "n", 10.0, 10.0, "cn", "VSS", "VSS"),
    ("xtcap", "n", 16.0, 16.0, "tm", "VSS", "VSS"),
    ("xtn", "n", 0.5, 20.0, "nr", "VSS", "td"),
    ("xtr", "n", 4.0, 0.15, "PDI", "VSS", "tm"),
    ("xti1n", "n", 0.42, 12.0, "tm", "VSS", "byn"),
    ("xti2n", "n", 0.5, 10.0, "byn", "VSS", "byb"),
    ("xsnr", "n", 0.42, 1.0, "PDI", "VSS", "nr"),
    ("xspn", "n", 0.42, 4.0, "PDI", "VSS", "cn"),
    ("xsbn", "n", 0.42, 0.15, "byn", "bp", "VBP"),
    ("xscn", "n", 0.42, 0.15, "byn", "cp", "VCP"),
    ("xtk", "n", 1.0, 0.5, "rk", "VSS", "tm"),
    ("xtq", "n", 1.0, 0.5, "tm", "VDD", "tm"),
    ("xrkn", "n", 0.42, 1.0, "SN", "VSS", "rk"),
]
# xrkp must stay left of xspb, because SN shares its track row with PDB.
SMALL_PMOS = [
    ("xrkp", "p", 0.42, 1.0, "SN", "VDD", "rk"),
    ("xsbp", "p", 0.42, 0.15, "byb", "bp", "VBP"),
    ("xscp", "p", 0.42, 0.15, "byb", "cp", "VCP"),
    ("xspb", "p", 0.42, 4.0, "PDB", "VDD", "bp"),
    ("xspc", "p", 0.42, 4.0, "PDB", "VDD", "cp"),
    ("xtd", "p", 0.5, 5.0, "td", "VDD", "td"),
    ("xtm", "p", 0.5, 6.0, "td", "VDD", "tm"),
    ("xti1p", "p", 0.42, 1.0, "tm", "VDD", "byn"),
    ("xti2p", "p", 0.5, 10.0, "byn", "VDD", "byb"),
]
CP_CAPACITOR = dict(w=10.0, l=10.0, fingers=2)

# long narrow devices stand on end, with the source at the bottom, to save width
TURN_LENGTH = 4.0
TURN_MAX = 12.0

# copies of M4 in common-centroid order, and the sinks' cascode drains with the reference in the middle
COPY_ORDER = ["ps0", "pr", "ps1", "ps1", "pr", "ps0"]
SINK_ORDER = ["ISNK0", "ISNK1", "nr", "ISNK2", "ISNK3"]

# wiring
TRACK = 0.3
PITCH = 0.8
LANDING = 0.32
MARGIN = 0.6
SPINE = 0.4
SPINE_PITCH = 0.8
SPINES = ["cp", "bp", "VDD", "VBP", "VCP", "VSS", "nr", "cn"]
MET2_SPACE = 0.14
RING = 0.29
RING_GAP = 0.6
DEVICE_GAP = 1.0
UNIT_GAP = 1.39
RESISTOR_PITCH = FILTER["w"] + 0.25
WELL_GAP = 3.0
TAP_GAP = 0.45
TAP_REACH = 10.0


class Channel(dv.Channel):
    """Track rows as in devices.Channel, where an entry may also be a tuple of nets that share one row."""

    def __init__(self, nets, bottom):
        super().__init__(nets, bottom, MARGIN, PITCH)

    def row(self, net):
        for index, entry in enumerate(self.nets):
            if net == entry or (isinstance(entry, tuple) and net in entry):
                return index
        raise ValueError(f"no track row for {net}")

    def y(self, net):
        return self.bottom + self.margin + self.pitch * (self.row(net) + 0.5)


class Bank:
    def __init__(self, layout):
        self.layout = layout
        self.cell = layout.create_cell("savir_bank")
        self.taps = {}
        self.channels = []
        self.spine_x = {}
        self.segment = None
        self.column_taps = {}

    # wiring
    def via(self, x, y):
        half = LANDING / 2
        dv.via_stack(self.cell, db.DBox(x - half, y - half, x + half, y + half), "met1", "met2")

    def extend(self, channel, net, x):
        """Run a net's track out to x without a via."""
        if channel not in self.channels:
            self.channels.append(channel)
        self.taps.setdefault((self.channels.index(channel), net), []).append(x)

    def tap(self, channel, net, x):
        self.extend(channel, net, x)
        self.via(x, channel.y(net))

    def drop(self, pin, channel, net):
        """Run a pin's met1 straight up or down to its net's track."""
        y = channel.y(net)
        x = pin.center().x
        half = pin.width() / 2 if pin.width() < 0.5 else 0.15
        if y > pin.center().y:
            dv.rect(self.cell, "met1", x - half, pin.bottom, x + half, y + LANDING / 2)
        else:
            dv.rect(self.cell, "met1", x - half, y - LANDING / 2, x + half, pin.top)
        self.tap(channel, net, x)

    def trunks(self):
        """Draw every track across its taps and out to its spine; return each spine's ends."""
        ends = {}
        rows = {}
        for (index, net), xs in self.taps.items():
            channel = self.channels[index]
            y = channel.y(net)
            xs = list(xs)
            if net in self.spine_x:
                xs.append(self.spine_x[net])
                self.via(self.spine_x[net], y)
                ends.setdefault(net, []).append(y)
            left, right = min(xs) - LANDING / 2, max(xs) + LANDING / 2
            dv.rect(self.cell, "met2", left, y - TRACK / 2, right, y + TRACK / 2)
            rows.setdefault((index, channel.row(net)), []).append((left, right, net))

        # check nets on a shared row
        for segments in rows.values():
            segments.sort()
            for (_, right, net), (left, _, other) in zip(segments, segments[1:]):
                if left - right < MET2_SPACE:
                    raise ValueError(f"tracks of {net} and {other} share a row but come within "
                                     f"{MET2_SPACE} um ({right:.2f} to {left:.2f})")
        return ends

    def riser(self, lower, upper, net, x):
        """Join a net's tracks in two channels with a met1 riser at x."""
        dv.rect(self.cell, "met1", x - TRACK / 2, lower.y(net), x + TRACK / 2, upper.y(net))
        self.tap(lower, net, x)
        self.tap(upper, net, x)

    def column_tap(self, kind, x, y, length):
        """Tap strip beside a device, so that no diffusion is out of latch-up reach; returns the next x."""
        key = (kind, length)
        if key not in self.column_taps:
            name = f"savir_bank_{kind}tap_{len(self.column_taps)}"
            self.column_taps[key] = dv.tap(self.layout, kind, length, name=name)
        dv.place(self.cell, self.column_taps[key], x + TAP_GAP, y)
        return x + 2 * TAP_GAP + RING

    def track_box(self, channel, net):
        xs = self.taps[(self.channels.index(channel), net)]
        y = channel.y(net)
        if net in self.spine_x:
            xs = xs + [self.spine_x[net]]
        return db.DBox(min(xs) - LANDING / 2, y - TRACK / 2, max(xs) + LANDING / 2, y + TRACK / 2)

    def ring(self, kind, x1, y1, x2, y2, name):
        """Guard ring round the box, grown by a few nm where its corner cuts would crowd."""
        for step in range(40):
            grow = 0.005 * step
            device = dv.guard_ring(self.layout, kind, x2 - x1 + grow, y2 - y1 + grow, ring=RING, name=name)
            crowded = False
            for layer, space in (("mcon", dv.MCON_SPACE), ("licon", dv.CONTACT_SPACE)):
                cuts = db.Region(device.cell.shapes(dv.layer_index(self.layout, layer)))
                crowded = crowded or not cuts.space_check(space).is_empty()
            if not crowded:
                return dv.place(self.cell, device, x1, y1)
            self.layout.delete_cell(device.cell.cell_index())
        raise ValueError(f"no ring size near {x2 - x1:.2f} x {y2 - y1:.2f} keeps its corner cuts apart")

    # NMOS row: replica, reference diode and sinks, each with its cascode
    def sink_band(self, x0, bottom):
        lower = Channel(["VSS", "VGM", "nr", "cn"], bottom)
        row_y = lower.top + 0.9
        upper = Channel(["VSS", "VGM", "nr", "ISNK0", "ISNK1", "ISNK2", "ISNK3"],
                        row_y + REPLICA["w"] + 0.6)

        replica = dv.mos(self.layout, "n", REPLICA["w"], REPLICA["l"], fingers=REPLICA["fingers"],
                         gate="bottom", well=False, name="savir_bank_replica")
        dummy = dv.mos(self.layout, "n", REPLICA["w"], REPLICA["l"], fingers=1, gate="bottom",
                       well=False, name="savir_bank_replica_dummy")
        sink = dv.mos(self.layout, "n", SINK["w"], SINK["l"], gate="bottom", well=False,
                      name="savir_bank_sink")
        cascode = dv.mos(self.layout, "n", SINK_CASCODE["w"], SINK_CASCODE["l"], gate="bottom",
                         well=False, name="savir_bank_sink_cascode")

        # replica between dummies, spaced as the core's M1 unit
        self.riser(lower, upper, "VGM", x0 + 0.4)
        x = x0 + 1.6
        for kind in ("dummy", "replica", "dummy"):
            if kind == "dummy":
                placed = dv.place(self.cell, dummy, x, row_y)
                for pin in placed.pins["sd"]:
                    self.drop(pin, upper, "VSS")
                self.drop(placed.pin("g"), lower, "VSS")
                x += dv.diffusion_length([REPLICA["l"]]) + UNIT_GAP
            else:
                placed = dv.place(self.cell, replica, x, row_y)
                dv.name_gates(self.cell, placed, ["xrepa", "xrepb"])
                for pin in placed.pins["s"]:
                    self.drop(pin, upper, "VSS")
                for pin in placed.pins["d"]:
                    self.drop(pin, upper, "VGM")
                self.drop(placed.pin("g"), lower, "VGM")
                x += dv.diffusion_length([REPLICA["l"]] * REPLICA["fingers"]) + UNIT_GAP
        x = self.column_tap("p", x - UNIT_GAP, row_y, REPLICA["w"])

        # each sink with its cascode beside it, joined over the gap
        for drain in SINK_ORDER:
            main = dv.place(self.cell, sink, x, row_y)
            x += dv.diffusion_length([SINK["l"]]) + DEVICE_GAP
            top = dv.place(self.cell, cascode, x, row_y)
            names = ("xnr", "xnrc") if drain == "nr" else (f"xns{drain[-1]}", f"xnsc{drain[-1]}")
            dv.name_gates(self.cell, main, [names[0]])
            dv.name_gates(self.cell, top, [names[1]])
            x = self.column_tap("p", x + dv.diffusion_length([SINK_CASCODE["l"]]), row_y, SINK_CASCODE["w"])
            self.drop(main.pin("s"), upper, "VSS")
            self.drop(main.pin("g"), lower, "nr")
            self.drop(top.pin("d"), upper, drain)
            self.drop(top.pin("g"), lower, "cn")
            source, link = top.pin("s"), main.pin("d")
            y = link.top - 1.0
            dv.rect(self.cell, "met1", link.left, y - 0.4, source.right, y)
        return lower, upper, x - TAP_GAP

    # NMOS and PMOS small devices: capacitors, timer, bypass and power-down switches
    def small_device(self, entry, x, row_y, lower, upper):
        """Place one small device with its left edge at x; returns its right edge."""
        name, kind, w, l, gate, source, drain = entry
        device = dv.mos(self.layout, kind, w, l, gate="bottom", well=False, name=f"savir_bank_{name}")
        if TURN_LENGTH <= l <= TURN_MAX:
            box = db.DCplxTrans(1.0, 90, False, 0, 0) * device.box
            placed = dv.place(self.cell, device, x - box.left, row_y, rotation=90)
            self.drop(placed.pin("s"), lower, source)
            right = x + box.width()
        else:
            placed = dv.place(self.cell, device, x, row_y)
            self.drop(placed.pin("s"), upper, source)
            right = x + dv.diffusion_length([l])
        self.drop(placed.pin("g"), lower, gate)
        self.drop(placed.pin("d"), upper, drain)
        return right

    def small_row(self, entries, kind, x, row_y, lower, upper):
        """Small devices left to right with taps in reach; returns the row's right edge."""
        last_tap = x
        for entry in entries:
            x = self.small_device(entry, x, row_y, lower, upper)
            if x - last_tap > TAP_REACH:
                x = self.column_tap(kind, x, row_y, 16.0)
                last_tap = x
                edge = x - TAP_GAP + 0.1
            else:
                edge = x
                x += 1.5
        return edge

    def switch_band(self, x0, bottom):
        # The bypass controls swing rail to rail, so their tracks are kept away from nr and cn.
        # SN and rk share rows with PDB, cn and nr beyond the ends of their tracks, because one more row
        # would add 0.8 um to the height of the whole bank.
        lower = Channel(["byb", "byn", "td", "tm", ("PDB", "SN"), "PDI", "VDD", "VSS", ("cn", "rk"), "nr"],
                        bottom)
        row_y = lower.top + 0.9
        upper = Channel([("nr", "rk"), "cn", "VSS", "VBP", "VCP", "VDD", "bp", "cp", "td", "tm", "byn", "byb"],
                        row_y + 16.0 + 0.6)
        local = ["td", "tm", "byn", "byb"]
        for index, net in enumerate(local):
            self.riser(lower, upper, net, x0 + 0.4 + PITCH * index)
        n_right = self.small_row(SMALL_NMOS, "p", x0 + 0.4 + PITCH * len(local) + 0.6, row_y, lower, upper)
        p_left = n_right + WELL_GAP + 2 * RING + 2 * RING_GAP + 1.0

        # run rk up between the rings
        self.riser(lower, upper, "rk", (n_right + p_left) / 2)

        # cp's capacitor to VDD first in the well, gate up to cp and plates down to VDD
        x = p_left
        capacitor = dv.mos(self.layout, "p", CP_CAPACITOR["w"], CP_CAPACITOR["l"],
                           fingers=CP_CAPACITOR["fingers"], gate="top", well=False, name="savir_bank_cp_capacitor")
        placed = dv.place(self.cell, capacitor, x, row_y)
        for pin in placed.pins["sd"]:
            self.drop(pin, lower, "VDD")
        self.drop(placed.pin("g"), upper, "cp")
        x = self.column_tap("n", x + dv.diffusion_length([CP_CAPACITOR["l"]] * CP_CAPACITOR["fingers"]), row_y, 16.0)
        p_right = self.small_row(SMALL_PMOS, "n", x, row_y, lower, upper)
        return lower, upper, n_right, p_left, p_right

    # PMOS row: the six copies of M4 and the three cascodes
    def copy_band(self, x0, bottom):
        lower = Channel(["VDD", "ISRC1", "ISRC0", "ps1", "ps0", "pr", "nr"], bottom)
        row_y = lower.top + 0.9
        upper_bottom = row_y + COPY_CASCODE["w"] + 0.35 + 0.33 + 0.6
        copy = dv.mos(self.layout, "p", COPY["w"], COPY["l"], gate="top", well=False,
                      name="savir_bank_copy")
        reference_cascode = dv.mos(self.layout, "p", COPY_CASCODE["w"], COPY_CASCODE["l"], gate="top",
                                   well=False, name="savir_bank_copy_cascode")
        source_cascode = dv.mos(self.layout, "p", SOURCE_CASCODE["w"], SOURCE_CASCODE["l"],
                                fingers=SOURCE_CASCODE["fingers"], gate="top", well=False,
                                name="savir_bank_source_cascode")
        gates = []

        # reference cascode nearest the spines, so that nr spends no length over the well
        x = x0
        placed = dv.place(self.cell, reference_cascode, x, row_y)
        self.drop(placed.pin("s"), lower, "pr")
        self.drop(placed.pin("d"), lower, "nr")
        gates.append(("cp", placed.pin("g")))
        x = self.column_tap("n", x + dv.diffusion_length([COPY_CASCODE["l"]]), row_y, COPY["w"])

        copy_names = {"ps0": ["xps0a", "xps0b"], "pr": ["xpra", "xprb"], "ps1": ["xps1a", "xps1b"]}
        for drain in COPY_ORDER:
            placed = dv.place(self.cell, copy, x, row_y)
            dv.name_gates(self.cell, placed, [copy_names[drain].pop(0)])
            self.drop(placed.pin("s"), lower, "VDD")
            self.drop(placed.pin("d"), lower, drain)
            gates.append(("bp", placed.pin("g")))
            x = self.column_tap("n", x + dv.diffusion_length([COPY["l"]]), row_y, COPY["w"])

        for source, drain in (("ps0", "ISRC0"), ("ps1", "ISRC1")):
            placed = dv.place(self.cell, source_cascode, x, row_y)
            for pin in placed.pins["s"]:
                self.drop(pin, lower, source)
            for pin in placed.pins["d"]:
                self.drop(pin, lower, drain)
            gates.append(("cp", placed.pin("g")))
            x += dv.diffusion_length([SOURCE_CASCODE["l"]] * SOURCE_CASCODE["fingers"]) + DEVICE_GAP
        return lower, upper_bottom, gates, x - DEVICE_GAP

    # filter resistors
    def resistor_row(self, x0, y0, groups):
        """Segments at one pitch between two VSS dummies, each group a serpentine with both ends on top.

        groups lists (first net, last net, segment count); returns each end's pin by net and the dummies.
        """
        if self.segment is None:
            self.segment = dv.res_high_po(self.layout, FILTER["w"], FILTER["l"], name="savir_bank_filter")
        segment = self.segment
        x = x0
        dummies = []
        ends = {}
        dummies.append(dv.place(self.cell, segment, x, y0))
        x += RESISTOR_PITCH
        for first, last, count in groups:
            pieces = []
            for _ in range(count):
                pieces.append(dv.place(self.cell, segment, x, y0))
                x += RESISTOR_PITCH
            for index in range(count - 1):
                side = "a" if index % 2 == 0 else "b"
                left, right = pieces[index].pin(side), pieces[index + 1].pin(side)
                y = left.center().y
                dv.rect(self.cell, "met1", left.left, y - 0.2, right.right, y + 0.2)
            ends[first], ends[last] = pieces[0].pin("b"), pieces[-1].pin("b")
        dummies.append(dv.place(self.cell, segment, x, y0))
        right = x + FILTER["w"]

        # one implant, nitride cut and marker over the whole row
        y1, y2 = y0 - 2.08, y0 + FILTER["l"] + 2.08
        dv.rect(self.cell, "psdm", x0 - 0.11, y1 - 0.11, right + 0.11, y2 + 0.11)
        dv.rect(self.cell, "npc", x0 - 0.095, y1 - 0.095, right + 0.095, y2 + 0.095)
        dv.rect(self.cell, "rpm", x0 - 0.46, y1 - 0.2, right + 0.46, y2 + 0.2)

        # dummies shorted end to end
        for placed in dummies:
            a, b = placed.pin("a"), placed.pin("b")
            dv.rect(self.cell, "met1", a.left, a.bottom, a.right, b.top)
        return ends, dummies


def draw_bank(layout):
    bank = Bank(layout)
    cell = bank.cell

    # columns: well tap, filtered lines' resistors, VCN's resistors, spines, devices
    vcn_width = RESISTOR_PITCH * (FILTER_SEGMENTS["VCN"] + 1) + FILTER["w"]
    well_width = RESISTOR_PITCH * (FILTER_SEGMENTS["VBP"] + FILTER_SEGMENTS["VCP"] + 1) + FILTER["w"]
    tap_x = 1.0
    well_x = tap_x + RING + 1.2
    vcn_x = well_x + well_width + 1.5 + WELL_GAP
    spine_left = vcn_x + vcn_width + 1.5
    bank.spine_x = {net: spine_left + SPINE_PITCH * index for index, net in enumerate(SPINES)}
    x0 = spine_left + SPINE_PITCH * len(SPINES) + 1.2

    # NMOS sink band in its substrate ring
    ring1_bottom = 0.0
    lower1, upper1, right1 = bank.sink_band(x0 + RING + RING_GAP, ring1_bottom + RING + RING_GAP)
    ring1_top = upper1.top + RING_GAP

    # small devices: NMOS in a substrate ring, PMOS in a well ring
    band2 = ring1_top + RING + 1.5 + RING + RING_GAP
    lower2, upper2, n_right, p_left, p_right = bank.switch_band(x0 + RING + RING_GAP, band2)
    ring2_top = upper2.top + RING_GAP

    # PMOS copies in a well ring, their gate channel shared with the resistor ends
    band3 = ring2_top + RING + 1.5 + RING + RING_GAP
    lower3, upper3_bottom, gates, right3 = bank.copy_band(x0 + RING + RING_GAP, band3)
    # bp and cp must follow VDD, so VDD runs beside them and nr and cn stay away
    upper3 = Channel(["VSS", "VCN", "cn", "VBP", "VCP", "VDD", "bp", "cp"], upper3_bottom)
    for net, pin in gates:
        bank.drop(pin, upper3, net)
    right = max(right1, p_right, right3)

    # resistor rows, every line ending at the top
    resistor_y = upper3.bottom - 0.6 - 2.08 - FILTER["l"]
    # bp and cp take the middle of their row, side by side
    groups = [("VBP", "bp", FILTER_SEGMENTS["VBP"]), ("cp", "VCP", FILTER_SEGMENTS["VCP"])]
    well_ends, well_dummies = bank.resistor_row(well_x, resistor_y, groups)
    vcn_ends, vcn_dummies = bank.resistor_row(vcn_x, resistor_y, [("VCN", "cn", FILTER_SEGMENTS["VCN"])])
    for net, pin in list(well_ends.items()) + list(vcn_ends.items()):
        bank.drop(pin, upper3, net)
    for placed in well_dummies + vcn_dummies:
        bank.drop(placed.pin("b"), upper3, "VSS")

    # well under the filtered lines' resistors, tied to VDD
    dv.rect(cell, "nwell", tap_x - 0.4, resistor_y - 2.08 - 1.0, well_x + well_width + 1.5,
            resistor_y + FILTER["l"] + 2.08 + 1.0)
    well_tap = dv.place(cell, dv.tap(layout, "n", FILTER["l"], name="savir_bank_filter_tap"), tap_x, resistor_y)
    bank.drop(well_tap.pin("tap"), upper3, "VDD")

    # rings
    ring_right = right + RING_GAP
    ring1 = bank.ring("p", x0, ring1_bottom + RING, ring_right, ring1_top, "savir_bank_ring_sinks")
    ring2n = bank.ring("p", x0, band2 - RING_GAP, n_right + RING_GAP, ring2_top, "savir_bank_ring_switches")
    ring2p = bank.ring("n", p_left - RING_GAP, band2 - RING_GAP, ring_right, ring2_top, "savir_bank_ring_pswitches")
    ring3 = bank.ring("n", x0, band3 - RING_GAP, ring_right, upper3.top + RING_GAP, "savir_bank_ring_copies")
    dv.rect(cell, "nwell", ring2p.box.left, ring2p.box.top - 1.0, ring2p.box.right, ring3.box.bottom + 1.0)
    for placed, channel, net in ((ring1, upper1, "VSS"), (ring2n, upper2, "VSS"), (ring2p, upper2, "VDD"),
                                 (ring3, lower3, "VDD")):
        bank.tap(channel, net, placed.pin("ring", 0).center().x)
    bank.tap(upper3, "VDD", ring3.pin("ring", 1).center().x)

    # run SN out to the free column between the spines and the rings
    sn_x = (bank.spine_x["cn"] + SPINE / 2 + x0 - RING) / 2
    bank.extend(lower2, "SN", sn_x)

    # spines
    ends = bank.trunks()
    for net, ys in ends.items():
        x = bank.spine_x[net]
        low, high = min(ys) - LANDING / 2, max(ys) + LANDING / 2
        dv.rect(cell, "met1", x - SPINE / 2, low, x + SPINE / 2, high)

    # ports
    for net in ("VDD", "VSS", "VBP", "VCP"):
        x = bank.spine_x[net]
        y = min(ends[net])
        dv.label(cell, net, "met1", db.DBox(x - SPINE / 2, y - 0.5, x + SPINE / 2, y + 0.5))
    for channel, net in ((upper1, "ISNK0"), (upper1, "ISNK1"), (upper1, "ISNK2"), (upper1, "ISNK3"),
                         (upper1, "VGM"), (lower3, "ISRC0"), (lower3, "ISRC1"), (lower2, "PDI"),
                         (lower2, "PDB"), (upper3, "VCN")):
        box = bank.track_box(channel, net)
        dv.label(cell, net, "met2", db.DBox(box.right - 1.0, box.bottom, box.right, box.top))

    # label SN in the free column
    # The macro escapes SN straight up from this point on met4, and that line must cross no device or resistor.
    box = bank.track_box(lower2, "SN")
    dv.label(cell, "SN", "met2", db.DBox(box.left, box.bottom, box.left + LANDING, box.top))
    return cell
