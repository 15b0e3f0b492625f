# SAVIR core layout

import klayout.db as db

import devices as dv

# device sizes, as in cells/savir_core.spice
UNIT = dict(w=20.5, l=5.13, fingers=2)
CASCODE = dict(w=16.0, l=1.0, fingers=8)
MIRROR = dict(w=13.34, l=20.0)
MIRROR_CASCODE = dict(w=8.0, l=1.0, fingers=2)
SWITCH = dict(w=0.42, l=1.0)
BIAS_SWITCH = dict(w=1.0, l=0.5)
R1 = dict(w=1.41, l=0.51, count=174)
R2 = dict(w=3.5, l=6.92, count=8)

# wiring
TRACK = 0.3
PITCH = 0.8
LANDING = 0.32
MARGIN = 0.9
SPINE = 0.4
SPINE_PITCH = 1.2
RING = 0.29

# M1 at the centre of a 3 by 3 array of equal units
ARRAY = [["M2", "M2", "M2"], ["M2", "M1", "M2"], ["M2", "M2", "M2"]]
UNIT_NETS = {"M1": dict(source="VSS", middle="n1", drain="VGN", gate="VGN"),
             "M2": dict(source="ns", middle="n2", drain="VBP", gate="VGN2")}
UNIT_GAP = 1.39

# spines outside the rings, innermost first
SPINES = ["n2", "ns", "VGN2", "VGN", "VBP", "VCP", "PDB", "PDI"]
PORTS = ["VGN2", "VGN", "VBP", "VCP", "PDB", "PDI"]

# PMOS row's lower channel above the bottom array row's main devices, so that its upper
# channel lands over their cascodes
MIRROR_OFFSET = 9.0

# resistor rows: R2 segments spread among the R1 segments
RESISTOR_ROWS = 2
R1_PITCH = R1["w"] + 0.6
R2_GAP = 2.0


def diffusion_length(lengths):
    return 0.29 * (len(lengths) + 1) + sum(lengths)


class Channel:
    """Horizontal met2 tracks, one for each net, lowest first."""

    def __init__(self, nets, bottom):
        self.nets = nets
        self.bottom = bottom
        self.top = bottom + 2 * MARGIN + PITCH * len(nets)

    def y(self, net):
        return self.bottom + MARGIN + PITCH * (self.nets.index(net) + 0.5)


class Core:
    def __init__(self, layout):
        self.layout = layout
        self.cell = layout.create_cell("savir_core")
        self.taps = {}
        self.channels = []
        self.bodies = []

        # devices, drawn once
        self.main = dv.mos(layout, "n", UNIT["w"], UNIT["l"], fingers=UNIT["fingers"], gate="bottom")
        self.cascode = dv.mos(layout, "n", CASCODE["w"], CASCODE["l"], fingers=CASCODE["fingers"], gate="top")
        self.main_dummy = dv.mos(layout, "n", UNIT["w"], UNIT["l"], fingers=1, gate="bottom")
        self.cascode_dummy = dv.mos(layout, "n", CASCODE["w"], CASCODE["l"], fingers=1, gate="top")
        self.switch = dv.mos(layout, "n", SWITCH["w"], SWITCH["l"], fingers=1, gate="bottom")
        self.column_tap = None

    # wiring
    def via(self, x, y):
        half = LANDING / 2
        dv.via_stack(self.cell, db.DBox(x - half, y - half, x + half, y + half), "met1", "met2")

    def tap(self, channel, net, x):
        if channel not in self.channels:
            self.channels.append(channel)
        self.taps.setdefault((self.channels.index(channel), net), []).append(x)
        self.via(x, channel.y(net))

    def drop(self, pin, channel, net):
        """Run a device pin's met1 strip to its net's track."""
        y = channel.y(net)
        x = pin.center().x
        half = pin.width() / 2 if pin.width() < 0.5 else 0.15
        if y > pin.center().y:
            dv.rect(self.cell, "met1", x - half, pin.bottom, x + half, y + LANDING / 2)
        else:
            dv.rect(self.cell, "met1", x - half, y - LANDING / 2, x + half, pin.top)
        self.tap(channel, net, x)

    def trunks(self, spine_x, ring_x):
        """Draw every track from its taps to its spine or ring; return the spine vias."""
        ends = {}
        for (index, net), xs in self.taps.items():
            channel = self.channels[index]
            y = channel.y(net)
            left, right = min(xs), max(xs)
            if net in spine_x:
                left = spine_x[net]
                ends.setdefault(net, []).append(y)
            elif net in ring_x:
                left = ring_x[net]
            dv.rect(self.cell, "met2", left - LANDING / 2, y - TRACK / 2, right + LANDING / 2, y + TRACK / 2)
            if left != min(xs):
                self.via(left, y)
        return ends

    # NMOS array
    def unit_row(self, kinds, bottom, x0, switches=False):
        lower = Channel(["PDI", "VSS", "VGN2", "VGN"], bottom)
        main_y = lower.top + 0.9
        middle = Channel(["VSS", "ns", "n1", "n2", "VGN", "VGN2", "VBP"], main_y + UNIT["w"] + 0.3)
        cascode_y = middle.top + 0.3
        self.bodies.append((main_y, cascode_y))
        upper = Channel(["VGN", "VGN2", "VSS"], cascode_y + CASCODE["w"] + 0.9)

        # dummies at both ends
        cascode_length = diffusion_length([CASCODE["l"]] * CASCODE["fingers"])
        main_length = diffusion_length([UNIT["l"]] * UNIT["fingers"])
        footprint = max(cascode_length, main_length)
        pitch = footprint + UNIT_GAP
        dummy_length = max(diffusion_length([CASCODE["l"]]), diffusion_length([UNIT["l"]]))
        start = x0 + max(4.5, dummy_length + UNIT_GAP)
        dummy_x = [x0, start + pitch * len(kinds) - UNIT_GAP + 1.4]
        for x in dummy_x:
            lower_dummy = dv.place(self.cell, self.main_dummy, x, main_y)
            upper_dummy = dv.place(self.cell, self.cascode_dummy, x, cascode_y)
            for pin in lower_dummy.pins["sd"]:
                self.drop(pin, middle, "VSS")
            for pin in upper_dummy.pins["sd"]:
                self.drop(pin, middle, "VSS")
            self.drop(lower_dummy.pin("g"), lower, "VSS")
            self.drop(upper_dummy.pin("g"), upper, "VSS")

        # substrate taps between the columns, to keep every n-diffusion within latch-up reach
        if self.column_tap is None:
            self.column_tap = dv.tap(self.layout, "p", cascode_y + CASCODE["w"] - main_y)
        column_tap = self.column_tap
        edges = [dummy_x[0] + dummy_length]
        edges += [start + pitch * column for column in range(len(kinds))]
        edges += [dummy_x[1]]
        for column in range(len(edges) - 1):
            left = edges[column] + (footprint if column > 0 else 0)
            dv.place(self.cell, column_tap, (left + edges[column + 1]) / 2 - 0.145, main_y)

        # units: main device under its cascode
        for column, kind in enumerate(kinds):
            nets = UNIT_NETS[kind]
            x = start + pitch * column
            main = dv.place(self.cell, self.main, x + (footprint - main_length) / 2, main_y)
            cascode = dv.place(self.cell, self.cascode, x + (footprint - cascode_length) / 2, cascode_y)
            for pin in main.pins["s"]:
                self.drop(pin, middle, nets["source"])
            for pin in main.pins["d"]:
                self.drop(pin, middle, nets["middle"])
            for pin in cascode.pins["s"]:
                self.drop(pin, middle, nets["middle"])
            for pin in cascode.pins["d"]:
                self.drop(pin, middle, nets["drain"])
            self.drop(main.pin("g"), lower, nets["gate"])
            self.drop(cascode.pin("g"), upper, nets["gate"])

        # power-down clamps on VGN and VGN2
        right = dummy_x[1] + diffusion_length([UNIT["l"]])
        if switches:
            for index, net in enumerate(["VGN", "VGN2"]):
                clamp = dv.place(self.cell, self.switch, right + 1.5 + 2.5 * index, main_y)
                self.drop(clamp.pin("s"), middle, "VSS")
                self.drop(clamp.pin("d"), middle, net)
                self.drop(clamp.pin("g"), lower, "PDI")
            right += 1.5 + 2.5 * 2
        return upper.top, right

    # resistor string
    def resistor_row(self, x0, y0, high, generic, r1_count, r2_count):
        """R1 and R2 segments in one row, R2 spread among R1, plain poly dummies at the ends."""
        generic_shift = (R1["l"] - R2["l"]) / 2
        slots = r1_count + r2_count
        every = slots // r2_count

        # dummy poly at both ends
        x = x0
        dv.rect(self.cell, "poly", x, y0 - 2.08, x + R1["w"], y0 + R1["l"] + 2.08)
        x += R1["w"] + 1.5
        first, second = [], []
        for slot in range(slots):
            if slot % every == every // 2:
                x += R2_GAP
                second.append(dv.place(self.cell, generic, x, y0 + generic_shift))
                x += R2["w"] + R2_GAP
            else:
                first.append(dv.place(self.cell, high, x, y0))
                x += R1_PITCH
        x += 1.5 - (R1_PITCH - R1["w"])

        # one implant, nitride cut and marker over each run of R1 segments
        runs, run = [], []
        for slot in range(slots):
            if slot % every == every // 2:
                runs.append(run)
                run = []
            else:
                run.append(len(run) + sum(len(r) for r in runs))
        runs.append(run)
        for run in filter(None, runs):
            x1, x2 = first[run[0]].box.left + 0.2, first[run[-1]].box.right - 0.2
            y1, y2 = y0 - 2.08, y0 + R1["l"] + 2.08
            dv.rect(self.cell, "psdm", x1 - 0.11, y1 - 0.11, x2 + 0.11, y2 + 0.11)
            dv.rect(self.cell, "npc", x1 - 0.095, y1 - 0.095, x2 + 0.095, y2 + 0.095)
            dv.rect(self.cell, "rpm", x1 - 0.2, y1 - 0.2, x2 + 0.2, y2 + 0.2)
        dv.rect(self.cell, "poly", x, y0 - 2.08, x + R1["w"], y0 + R1["l"] + 2.08)
        return first, second, x + R1["w"]

    def serpentine(self, pieces, first_side):
        """Join each piece to the next, alternately on first_side and the other side."""
        other = "b" if first_side == "a" else "a"
        for index in range(len(pieces) - 1):
            side = first_side if index % 2 == 0 else other
            self.join(pieces[index].pin(side), pieces[index + 1].pin(side))

    def resistor(self, x0, y0):
        """R1 and R2 in two rows: ns, R1 left to right in both rows, R2 right to left, VSS."""
        high = dv.res_high_po(self.layout, R1["w"], R1["l"])
        generic = dv.res_generic_po(self.layout, R2["w"], R2["l"])
        # each row's serpentine needs an even count, so an odd half moves one segment down
        upper_count = R1["count"] // RESISTOR_ROWS
        upper_count -= upper_count % 2
        lower_count = R1["count"] - upper_count
        r2_count = R2["count"] // RESISTOR_ROWS
        half_height = (R1["l"] + R2["l"]) / 2

        # lower row, every free end on its upper side
        lower_r1, lower_r2, lower_right = self.resistor_row(x0, y0, high, generic, lower_count, r2_count)
        self.serpentine(lower_r1, "a")
        lower_r2.reverse()
        self.serpentine(lower_r2, "a")
        channel = Channel(["VSS", "ns", "r1m", "r2m"], y0 + half_height + 1.2)
        self.drop(lower_r1[0].pin("b"), channel, "ns")
        self.drop(lower_r1[-1].pin("b"), channel, "r1m")
        self.drop(lower_r2[0].pin("b"), channel, "r2m")
        self.drop(lower_r2[-1].pin("b"), channel, "VSS")

        # upper row, every free end on its lower side
        y1 = channel.top + 1.2 + half_height - R1["l"]
        upper_r1, upper_r2, upper_right = self.resistor_row(x0, y1, high, generic, upper_count, r2_count)
        self.serpentine(upper_r1, "b")
        upper_r2.reverse()
        self.serpentine(upper_r2, "b")
        self.drop(upper_r1[0].pin("a"), channel, "r1m")
        self.drop(upper_r2[-1].pin("a"), channel, "r2m")

        # R1's end to R2's start below the upper row
        end, start = upper_r1[-1].pin("a"), upper_r2[0].pin("a")
        y = start.center().y
        dv.rect(self.cell, "met1", end.center().x - 0.2, y - 0.2, end.center().x + 0.2, end.center().y)
        dv.rect(self.cell, "met1", start.center().x, y - 0.2, end.center().x + 0.2, y + 0.2)
        return y1 + half_height + 1.2, max(lower_right, upper_right)

    def join(self, left, right):
        y = left.center().y
        x1, x2 = sorted([left.center().x, right.center().x])
        dv.rect(self.cell, "met1", x1, y - 0.2, x2, y + 0.2)

    # PMOS mirror
    def mirror_row(self, x0, bottom):
        lower = Channel(["VBP", "VGN", "p4", "p3", "VDD"], bottom)
        row_y = lower.top + 0.6
        upper = Channel(["VDD", "VBP", "VCP", "PDB"], row_y + MIRROR["w"] + 0.9)

        dummy = dv.mos(self.layout, "p", MIRROR["w"], MIRROR["l"], fingers=1, gate="top", well=False)
        mirror = dv.mos_row(self.layout, "p", MIRROR["w"], [MIRROR["l"]] * 4, bars=[("top", [0, 1, 2, 3])],
                            well=False, name="mirror_abba")
        cascode = dv.mos(self.layout, "p", MIRROR_CASCODE["w"], MIRROR_CASCODE["l"],
                         fingers=MIRROR_CASCODE["fingers"], gate="top", well=False)
        switch = dv.mos(self.layout, "p", BIAS_SWITCH["w"], BIAS_SWITCH["l"], fingers=1, gate="top", well=False)

        # M3 M4 M4 M3 between dummies
        x = x0
        left = dv.place(self.cell, dummy, x, row_y)
        x += diffusion_length([MIRROR["l"]]) + 1.0
        pair = dv.place(self.cell, mirror, x, row_y)
        x += diffusion_length([MIRROR["l"]] * 4) + 1.0
        right = dv.place(self.cell, dummy, x, row_y)
        x += diffusion_length([MIRROR["l"]]) + 1.5
        for placed in (left, right):
            for pin in placed.pins["sd"]:
                self.drop(pin, lower, "VDD")
            self.drop(placed.pin("g"), upper, "VDD")
        for pin, net in zip(pair.pins["sd"], ["p3", "VDD", "p4", "VDD", "p3"]):
            self.drop(pin, lower, net)
        self.drop(pair.pin("bar"), upper, "VBP")

        # cascodes, drains in the middle
        for source, drain in (("p3", "VGN"), ("p4", "VBP")):
            placed = dv.place(self.cell, cascode, x, row_y)
            for pin in placed.pins["s"]:
                self.drop(pin, lower, source)
            for pin in placed.pins["d"]:
                self.drop(pin, lower, drain)
            self.drop(placed.pin("g"), upper, "VCP")
            x += diffusion_length([MIRROR_CASCODE["l"]] * MIRROR_CASCODE["fingers"]) + 1.0

        # VBP pull-up for power-down
        placed = dv.place(self.cell, switch, x + 0.5, row_y + MIRROR["w"] - BIAS_SWITCH["w"])
        self.drop(placed.pin("s"), lower, "VDD")
        self.drop(placed.pin("d"), lower, "VBP")
        self.drop(placed.pin("g"), upper, "PDB")
        x += 0.5 + diffusion_length([BIAS_SWITCH["l"]])
        return upper.top, x


def ring(core, kind, x1, y1, x2, y2):
    placed = dv.place(core.cell, dv.guard_ring(core.layout, kind, x2 - x1, y2 - y1, ring=RING), x1, y1)
    return placed


def draw_core(layout):
    core = Core(layout)
    cell = core.cell
    x0 = 0.0

    # resistor rows, then the NMOS array above them, in one substrate ring
    top, resistor_right = core.resistor(x0 + 1.0, 6.0)
    array_right = 0.0
    for number, kinds in enumerate(ARRAY):
        top, row_right = core.unit_row(kinds, top, x0 + 1.0, switches=(number == 0))
        array_right = max(array_right, row_right)
    p_top = top + 0.8

    # PMOS row in its n-well ring beside the array, its two channels over the bottom row's
    # device bodies, where the array has no metal2, so that its tracks can cross to the spines
    main_y, cascode_y = core.bodies[0]
    n_left = array_right + 4.0
    n_bottom = main_y + MIRROR_OFFSET - 0.5
    top, right = core.mirror_row(n_left + 1.5, n_bottom + 0.5)
    n_top = top + 0.5
    n_right = right + 1.5
    well = ring(core, "n", n_left, n_bottom, n_right, n_top)
    dv.rect(cell, "nwell", n_left - RING - 0.18, n_bottom - RING - 0.18, n_right + RING + 0.18, n_top + RING + 0.18)
    p_right = max(resistor_right, n_right + RING + 3.0) + 1.5
    substrate = ring(core, "p", x0, 0.0, p_right, p_top)

    # spines and tracks
    ring_x = {"VSS": x0 - RING / 2, "VDD": n_left - RING / 2}
    spine_x = {net: x0 - RING - 2.0 - SPINE_PITCH * index for index, net in enumerate(SPINES)}
    ends = core.trunks(spine_x, ring_x)
    for net, ys in ends.items():
        x = spine_x[net]
        low, high = min(ys) - LANDING / 2, max(ys) + LANDING / 2
        if net in PORTS:
            low = min(low, -RING - 1.0)
        dv.rect(cell, "met1", x - SPINE / 2, low, x + SPINE / 2, high)

    # port labels
    for net in PORTS:
        x = spine_x[net]
        dv.label(cell, net, "met1", db.DBox(x - SPINE / 2, -RING - 1.0, x + SPINE / 2, -RING - 0.2))
    dv.label(cell, "VSS", "met1", db.DBox(x0 - RING + 0.02, 1.0, x0 - 0.02, 2.0))
    dv.label(cell, "VDD", "met1", db.DBox(n_left - RING + 0.02, n_bottom + 1.0, n_left - 0.02, n_bottom + 2.0))
    return cell
