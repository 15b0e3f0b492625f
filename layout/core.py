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
R1 = dict(w=1.41, l=0.51, count=134)
R2 = dict(w=3.5, l=6.695, count=8)
TRIM_SWITCH = dict(w=15.0, l=0.15, fingers=8)
TRIM_INVERTER = dict(n=1.0, p=2.0, l=0.5)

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

# spines between the array and the right-hand column, a group for each side, with the nets that
# both sides use bridged below every channel
ARRAY_SPINES = ["n2", "VGN2", "PDI", "ns", "VGN", "VBP"]
COLUMN_SPINES = ["ns", "VGN", "VBP", "VCP", "PDB"]
BRIDGES = ["ns", "VGN", "VBP"]
PORTS = ["VGN2", "VGN", "VBP", "VCP", "PDB", "PDI"]
BOTTOM = 0.6 + PITCH * len(BRIDGES) + 0.6

# PMOS mirror: M3 M4 over M4 M3, each finger on its own diffusion
MIRROR_ROWS = [["xm3.xf1", "xm4.xf1"], ["xm4.xf2", "xm3.xf2"]]
FINGER_GAP = 0.8
STRIP_SHIFT = 0.25
ROW_TAP = 0.29 + 2 * 0.3

# resistor stack: R1 rows in pairs that face a channel, an even count in each row
R1_ROWS = [22, 22, 22, 22, 22, 24]

# trim ladder below R1, two pairs of rows, each row a run of elements from its channel side: a
# count of single segments ("s", n) or of parallel pairs ("p", n), with the net tapped after it
LADDER = [
    (("t6", [("s", 20, "t5"), ("s", 2, None)], "lm0"),
     ("lm0", [("s", 18, "t4"), ("s", 4, None)], "lt0")),
    (("lt0", [("s", 16, "t3"), ("s", 6, None)], "lm1"),
     ("lm1", [("s", 4, "t2"), ("s", 4, None), ("p", 2, "t1"), ("s", 1, None), ("p", 3, None)], "VSS")),
]
LADDER_CHANNELS = [["VSS", "t6", "t5", "lm0", "t4", "lt0"], ["VSS", "lt0", "t3", "lm1", "t2", "t1"]]
LADDER_WIDTH = 22

# trim switches from the top of the ladder down, the nets of their strips and gate
TRIM_SWITCHES = [("xs4a", "t6", "t5", "g4"), ("xs4b", "t5", "t4", "g4"), ("xs3", "t4", "t3", "g3"),
                 ("xs2", "t3", "t2", "g2"), ("xs1", "t2", "t1", "g1"), ("xs0", "t1", "VSS", "g0")]
TRIM_BUFFERS = [("TRIM0", "g0"), ("TRIM1", "g1"), ("TRIM2", "g2"), ("TRIM3", "g3"), ("TRIM4", "g4b"),
                ("g4b", "g4")]
TRIM_STRIP = 0.45
STAGE_PITCH = 1.7
R1_PITCH = R1["w"] + 0.6
R2_PITCH = R2["w"] + 0.6
ROW_GAP = 1.2


class Channel(dv.Channel):
    def __init__(self, nets, bottom):
        super().__init__(nets, bottom, MARGIN, PITCH)
        self.side = None
        self.ends = {}
        self.spines = {}


class Core:
    def __init__(self, layout):
        self.layout = layout
        self.cell = layout.create_cell("savir_core")
        self.taps = {}
        self.channels = []
        self.m2_names = iter("abcdefgh")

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

    def drop(self, pin, channel, net, shift=0.0):
        """Run a device pin's met1 strip to its net's track, moved sideways by shift."""
        y = channel.y(net)
        x = pin.center().x
        half = pin.width() / 2 if pin.width() < 0.5 else 0.15
        upward = y > pin.center().y
        if shift:
            # a short leg along the pin's end nearest the channel carries the drop clear of a gate bar
            x += shift
            leg_y = pin.top - 0.6 if upward else pin.bottom
            dv.rect(self.cell, "met1", min(pin.left, x - half), leg_y, max(pin.right, x + half), leg_y + 0.6)
            pin = db.DBox(x - half, leg_y, x + half, leg_y + 0.6)
        if upward:
            dv.rect(self.cell, "met1", x - half, pin.bottom, x + half, y + LANDING / 2)
        else:
            dv.rect(self.cell, "met1", x - half, y - LANDING / 2, x + half, pin.top)
        self.tap(channel, net, x)

    def jog(self, bar, x, channel, net):
        """Lead a gate bar's met1 sideways to x and drop it there to its net's track."""
        dv.rect(self.cell, "met1", bar.left, bar.bottom, x + 0.15, bar.top)
        self.drop(db.DBox(x - 0.15, bar.bottom, x + 0.15, bar.top), channel, net)

    def riser(self, x, low, high, net):
        """Join a net's tracks in two channels with a met1 riser at x."""
        self.tap(low, net, x)
        self.tap(high, net, x)
        dv.rect(self.cell, "met1", x - 0.15, low.y(net) - LANDING / 2, x + 0.15, high.y(net) + LANDING / 2)

    def trunks(self):
        """Draw every track from its taps to its spine or ring; return the spine landings."""
        ends = {}
        for (index, net), xs in self.taps.items():
            channel = self.channels[index]
            y = channel.y(net)
            left, right = min(xs), max(xs)
            end = channel.ends.get(net, channel.spines.get(net))
            if end is not None:
                left, right = min(left, end), max(right, end)
                if end not in xs:
                    self.via(end, y)
                if net in channel.spines:
                    ends.setdefault((net, end), []).append(y)
            dv.rect(self.cell, "met2", left - LANDING / 2, y - TRACK / 2, right + LANDING / 2, y + TRACK / 2)
        return ends

    # NMOS array
    def unit_row(self, kinds, bottom, x0, switches=False):
        lower = Channel(["PDI", "VSS", "VGN2", "VGN"], bottom)
        main_y = lower.top + 0.9
        middle = Channel(["VSS", "ns", "n1", "n2", "VGN", "VGN2", "VBP"], main_y + UNIT["w"] + 0.3)
        cascode_y = middle.top + 0.3
        upper = Channel(["VGN", "VGN2", "VSS"], cascode_y + CASCODE["w"] + 0.9)

        # dummies at both ends
        cascode_length = dv.diffusion_length([CASCODE["l"]] * CASCODE["fingers"])
        main_length = dv.diffusion_length([UNIT["l"]] * UNIT["fingers"])
        footprint = max(cascode_length, main_length)
        pitch = footprint + UNIT_GAP
        dummy_length = max(dv.diffusion_length([CASCODE["l"]]), dv.diffusion_length([UNIT["l"]]))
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
            suffix = "1" if kind == "M1" else "2" + next(self.m2_names)
            dv.name_gates(self.cell, main, [f"xm{suffix}.xf{i + 1}" for i in range(UNIT["fingers"])])
            dv.name_gates(self.cell, cascode, [f"xmc{suffix}.xf{i + 1}" for i in range(CASCODE["fingers"])])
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
        right = dummy_x[1] + dv.diffusion_length([UNIT["l"]])
        if switches:
            for index, net in enumerate(["VGN", "VGN2"]):
                clamp = dv.place(self.cell, self.switch, right + 1.5 + 2.5 * index, main_y)
                self.drop(clamp.pin("s"), middle, "VSS")
                self.drop(clamp.pin("d"), middle, net)
                self.drop(clamp.pin("g"), lower, "PDI")
            right += 1.5 + 2.5 * 2
        for channel in (lower, middle, upper):
            channel.side = "array"
        return upper.top, right

    # resistor string
    def resistor_row(self, x0, y0, segment, dummy, count, pitch):
        """count segments at pitch between two dummies; returns the segments and the dummies."""
        ends = [dv.place(self.cell, dummy, x0, y0)]
        pieces = [dv.place(self.cell, segment, x0 + pitch * (i + 1), y0) for i in range(count)]
        ends.append(dv.place(self.cell, dummy, x0 + pitch * (count + 1), y0))

        # each dummy's heads shorted together
        for placed in ends:
            a, b = placed.pin("a"), placed.pin("b")
            dv.rect(self.cell, "met1", a.left, a.bottom, a.right, b.top)
        return pieces, ends

    def run(self, pieces, elements, channel, side, start, end):
        """Join pieces, in order, as elements from the channel side; tap the named nodes."""
        other = "a" if side == "b" else "b"
        groups, taps = [], {0: start}
        index = 0
        for kind, count, net in elements:
            for _ in range(count):
                size = 2 if kind == "p" else 1
                groups.append(pieces[index:index + size])
                index += size
            if net is not None:
                taps[len(groups)] = net
        if index != len(pieces):
            raise ValueError(f"{index} pieces in the elements of a row of {len(pieces)}")
        taps[len(groups)] = end
        if len(groups) % 2:
            raise ValueError("a row must hold an even count of elements")

        # each node's bar over the pieces that meet there, alternately on each side
        for node in range(len(groups) + 1):
            near = node % 2 == 0
            pin_side = side if near else other
            members = (groups[node - 1] if node > 0 else []) + (groups[node] if node < len(groups) else [])
            pins = [piece.pin(pin_side) for piece in members]
            if len(pins) > 1:
                xs = sorted(pin.center().x for pin in pins)
                y = pins[0].center().y
                dv.rect(self.cell, "met1", xs[0], y - 0.2, xs[-1], y + 0.2)
            if node in taps:
                if not near:
                    raise ValueError(f"{taps[node]} is tapped on the far side of its row")
                self.drop(pins[-1] if node == len(groups) else pins[len(pins) - len(groups[node])],
                          channel, taps[node])

    def serpentine(self, pieces, first_side):
        """Join each piece to the next, alternately on first_side and the other side."""
        other = "b" if first_side == "a" else "a"
        for index in range(len(pieces) - 1):
            side = first_side if index % 2 == 0 else other
            self.join(pieces[index].pin(side), pieces[index + 1].pin(side))

    def join(self, left, right):
        y = left.center().y
        x1, x2 = sorted([left.center().x, right.center().x])
        dv.rect(self.cell, "met1", x1, y - 0.2, x2, y + 0.2)

    def resistor(self, x0, y0, below):
        """Trim ladder and R1 in pairs of rows, then R2 in one row above them; returns the top and
        right edge. below is the switch channel under the ladder."""
        high = dv.res_high_po(self.layout, R1["w"], R1["l"])
        generic = dv.res_generic_po(self.layout, R2["w"], R2["l"])
        head = 2.08
        riser_x = x0 - 1.0
        rows = R1_ROWS
        if sum(rows) != R1["count"] or any(count % 2 for count in rows) or len(rows) % 2:
            raise ValueError("R1 rows must hold R1's count in an even number of rows of even counts")

        # ladder pairs, the upper row right-aligned with the lower, each tap led to the switches
        y = y0
        right = x0
        first_row = y0 - 0.2
        ladder = []
        tap_x = x0 + R1_PITCH * (LADDER_WIDTH + 1) + R1["w"] + 1.0
        risen = {}
        for (lower_run, upper_run), nets in zip(LADDER, LADDER_CHANNELS):
            lower_y = y + head
            channel = Channel(nets, lower_y + R1["l"] + head + 0.2)
            channel.side = "column"
            upper_y = channel.top + 0.2 + head
            counts = [sum(count * (2 if kind == "p" else 1) for kind, count, _ in run[1])
                      for run in (lower_run, upper_run)]
            lower, lower_ends = self.resistor_row(x0, lower_y, high, high, counts[0], R1_PITCH)
            shift = R1_PITCH * (counts[0] - counts[1])
            upper, upper_ends = self.resistor_row(x0 + shift, upper_y, high, high, counts[1], R1_PITCH)
            self.run(lower, lower_run[1], channel, "b", lower_run[0], lower_run[2])
            self.run(upper[::-1], upper_run[1], channel, "a", upper_run[0], upper_run[2])
            for placed in lower_ends:
                self.drop(placed.pin("b"), channel, "VSS")
            for placed in upper_ends:
                self.drop(placed.pin("a"), channel, "VSS")
            for net in nets:
                if net.startswith("t") and net != "t6":
                    x = risen.setdefault(net, tap_x + 0.8 * len(risen))
                    self.riser(x, below, channel, net)
            if ladder:
                self.riser(riser_x, ladder[-1], channel, lower_run[0])
            ladder.append(channel)
            right = max(right, lower_ends[1].box.right, upper_ends[1].box.right)
            y = upper_y + R1["l"] + head + ROW_GAP
        self.vdd_x = tap_x + 0.8 * len(risen)

        # pairs of rows facing their channel, each run from its left end to the right and back
        previous = None
        node = "ns"
        for pair in range(len(rows) // 2):
            lower_count, upper_count = rows[2 * pair], rows[2 * pair + 1]
            lower_y = y + head
            channel = Channel(["VSS", node, f"rm{pair}", f"rl{pair}"], lower_y + R1["l"] + head + 0.2)
            channel.side = "column"
            upper_y = channel.top + 0.2 + head
            lower, lower_ends = self.resistor_row(x0, lower_y, high, high, lower_count, R1_PITCH)
            upper, upper_ends = self.resistor_row(x0, upper_y, high, high, upper_count, R1_PITCH)
            self.serpentine(lower, "a")
            self.serpentine(upper, "b")
            for placed in lower_ends:
                self.drop(placed.pin("b"), channel, "VSS")
            for placed in upper_ends:
                self.drop(placed.pin("a"), channel, "VSS")
            self.drop(lower[0].pin("b"), channel, node)
            self.drop(lower[-1].pin("b"), channel, f"rm{pair}")
            self.drop(upper[-1].pin("a"), channel, f"rm{pair}")
            self.drop(upper[0].pin("a"), channel, f"rl{pair}")
            if previous is not None:
                self.riser(riser_x, previous, channel, node)
            previous, node = channel, f"rl{pair}"
            right = max(right, lower_ends[1].box.right, upper_ends[1].box.right)
            y = upper_y + R1["l"] + head + ROW_GAP

        # one implant, nitride cut and marker over every R1 row
        top_row = y - ROW_GAP
        dv.rect(self.cell, "psdm", x0 - 0.11, first_row + 0.09, right + 0.11, top_row + 0.11)
        dv.rect(self.cell, "npc", x0 - 0.095, first_row + 0.105, right + 0.095, top_row + 0.095)
        dv.rect(self.cell, "rpm", x0 - 0.2, first_row, right + 0.2, top_row + 0.2)

        # R2 above, with generic-poly dummies, from R1's end to the ladder
        channel = Channel([node, "VSS", "t6"], y + 0.6)
        channel.side = "column"
        r2_head = 0.53
        r2_y = channel.top + 0.2 + r2_head
        second, second_ends = self.resistor_row(x0, r2_y, generic, generic, R2["count"], R2_PITCH)
        self.serpentine(second, "b")
        for placed in second_ends:
            self.drop(placed.pin("a"), channel, "VSS")
        self.drop(second[0].pin("a"), channel, node)
        self.drop(second[-1].pin("a"), channel, "t6")
        self.riser(riser_x, previous, channel, node)
        self.riser(riser_x - 0.8, below, channel, "t6")
        self.tap(ladder[0], "t6", riser_x - 0.8)
        right = max(right, second_ends[1].box.right)
        return r2_y + R2["l"] + r2_head, right

    # trim switches and bit buffers
    def trim_band(self, x0, y0):
        """Switches over their gate channel, buffers beside them; returns the top and the channel above."""
        gates = Channel(["VSS", "g0", "g1", "g2", "g3", "g4"], y0)
        switch_y = gates.top + 0.9
        above = Channel(["VSS", "VDD", "t1", "t2", "t3", "t4", "t5", "t6"],
                        switch_y + TRIM_SWITCH["w"] + 0.3)
        gates.side = above.side = "column"
        switch = dv.mos_row(self.layout, "n", TRIM_SWITCH["w"], [TRIM_SWITCH["l"]] * TRIM_SWITCH["fingers"],
                            bars=[("bottom", list(range(TRIM_SWITCH["fingers"])))], strip=TRIM_STRIP,
                            name="trim_switch")
        column_tap = dv.tap(self.layout, "p", TRIM_SWITCH["w"], name="trim_tap")

        # switches, a substrate tap on each side
        x = x0
        for name, drain, source, gate in TRIM_SWITCHES:
            self.drop(dv.place(self.cell, column_tap, x, switch_y).pin("tap"), above, "VSS")
            x += 0.29 + 0.6
            placed = dv.place(self.cell, switch, x, switch_y)
            dv.name_gates(self.cell, placed, [f"{name}.xf{i + 1}" for i in range(TRIM_SWITCH["fingers"])])
            for index, pin in enumerate(placed.pins["sd"]):
                self.drop(pin, above, source if index % 2 == 0 else drain)
            self.drop(placed.pin("bar"), gates, gate)
            x = placed.box.right + 0.6
        self.drop(dv.place(self.cell, column_tap, x, switch_y).pin("tap"), above, "VSS")

        # bit buffers, NMOS under PMOS with the gate bars facing, as in savir_pd
        nmos = dv.mos_row(self.layout, "n", TRIM_INVERTER["n"], [TRIM_INVERTER["l"]], bars=[("top", [0])],
                          strip=TRIM_STRIP, name="trim_inverter_n")
        pmos = dv.mos_row(self.layout, "p", TRIM_INVERTER["p"], [TRIM_INVERTER["l"]], bars=[("bottom", [0])],
                          strip=TRIM_STRIP, well=False, name="trim_inverter_p")
        stage_y = switch_y + 1.0
        body = dv.place(self.cell, dv.tap(self.layout, "p", 1.0, name="trim_buffer_tap"), x + 1.0, stage_y)
        self.drop(body.pin("tap"), gates, "VSS")
        first = x + 1.0 + 0.29 + 0.9
        stages = []
        for index, (source_net, output) in enumerate(TRIM_BUFFERS):
            x = first + STAGE_PITCH * index
            lower = dv.place(self.cell, nmos, x, stage_y)
            upper = dv.place(self.cell, pmos, x, stage_y + 3.0)
            stages.append((lower, upper))
            n_bar, p_bar = lower.pin("bar"), upper.pin("bar")
            dv.rect(self.cell, "met1", n_bar.left, n_bar.bottom, n_bar.right, p_bar.top)
            n_drain, p_drain = lower.pin("sd", 1), upper.pin("sd", 1)
            dv.rect(self.cell, "met1", n_drain.left, n_drain.bottom, n_drain.right, p_drain.top)
            self.drop(lower.pin("sd", 0), gates, "VSS")
            if output.startswith("g") and output != "g4b":
                self.drop(n_drain, gates, output)
            if source_net.startswith("TRIM"):
                dv.label(self.cell, source_net, "met1",
                         db.DBox(n_bar.left, stage_y + 1.86, n_bar.right, stage_y + 2.16))

        # one implant across the stages, the first stage of TRIM4 into the second's gate
        for layer, index in (("nsdm", 0), ("psdm", 1)):
            for left, right in zip(stages, stages[1:]):
                a, b = left[index].box, right[index].box
                dv.rect(self.cell, layer, a.right - 0.2, max(a.bottom, b.bottom), b.left + 0.2, min(a.top, b.top))
        drain = stages[4][0].pin("sd", 1)
        gate = stages[5][0].pin("bar")
        dv.rect(self.cell, "met1", drain.left, stage_y + 1.86, gate.right, stage_y + 2.16)

        # n-well and its rail, the PMOS sources on the rail
        right = stages[-1][0].box.right
        top = max(upper.box.top for _, upper in stages) + 0.4
        rail = dv.place(self.cell, dv.tap(self.layout, "n", right - first + 0.125, name="trim_buffer_rail"),
                        right, top, rotation=90)
        for _, upper in stages:
            source = upper.pin("sd", 0)
            dv.rect(self.cell, "met1", source.left, source.bottom, source.right, rail.pin("tap").top)
        dv.rect(self.cell, "nwell", first - 0.305, stage_y + 3.0 - 0.18, right + 0.18, top + 0.29 + 0.29)
        self.drop(rail.pin("tap"), above, "VDD")
        self.trim_right = right + 0.18
        return above.top + 0.3, above

    # PMOS mirror
    def mirror(self, x0, bottom):
        """M3 M4 over M4 M3, cascodes at the row ends, the VBP pull-up; returns the top and right edge."""
        finger = dict(kind="p", w=MIRROR["w"], l=MIRROR["l"], fingers=1, well=False)
        lower_finger = dv.mos(self.layout, gate="bottom", name="mirror_finger_low", **finger)
        upper_finger = dv.mos(self.layout, gate="top", name="mirror_finger_high", **finger)
        cascode = dict(kind="p", w=MIRROR_CASCODE["w"], l=MIRROR_CASCODE["l"],
                       fingers=MIRROR_CASCODE["fingers"], well=False)
        lower_cascode = dv.mos(self.layout, gate="top", name="mirror_cascode_low", **cascode)
        upper_cascode = dv.mos(self.layout, gate="bottom", name="mirror_cascode_high", **cascode)
        switch = dv.mos(self.layout, "p", BIAS_SWITCH["w"], BIAS_SWITCH["l"], fingers=1, gate="bottom", well=False)

        lower = Channel(["VDD", "VBP", "VCP", "VGN", "p3", "p4"], bottom)
        lower_y = lower.top + 0.9
        upper_y = lower_y + MIRROR["w"] + ROW_TAP
        upper = Channel(["p3", "p4", "PDB", "VCP", "VBP", "VDD"], upper_y + MIRROR["w"] + 0.9)
        finger_length = dv.diffusion_length([MIRROR["l"]])
        cascode_length = dv.diffusion_length([MIRROR_CASCODE["l"]] * MIRROR_CASCODE["fingers"])
        cascode_x = x0 + 2 * finger_length + FINGER_GAP + 1.0

        # one row of fingers facing each channel
        rows = [(lower_finger, lower_y, lower), (upper_finger, upper_y, upper)]
        for (device, y, channel), names in zip(rows, MIRROR_ROWS):
            for index, name in enumerate(names):
                placed = dv.place(self.cell, device, x0 + index * (finger_length + FINGER_GAP), y)
                dv.name_gates(self.cell, placed, [name])
                self.drop(placed.pin("s"), channel, "VDD", shift=-STRIP_SHIFT)
                self.drop(placed.pin("d"), channel, "p3" if name.startswith("xm3") else "p4", shift=STRIP_SHIFT)
                self.drop(placed.pin("g"), channel, "VBP")

        # cascodes, drains in the middle, gate bars on the far side and led round to the channel
        placements = [(lower_cascode, lower_y, lower, "xmc3", "p3", "VGN"),
                      (upper_cascode, upper_y + MIRROR["w"] - MIRROR_CASCODE["w"], upper, "xmc4", "p4", "VBP")]
        for device, y, channel, name, source, drain in placements:
            placed = dv.place(self.cell, device, cascode_x, y)
            dv.name_gates(self.cell, placed, [f"{name}.xf{i + 1}" for i in range(MIRROR_CASCODE["fingers"])])
            for pin in placed.pins["s"]:
                self.drop(pin, channel, source)
            for pin in placed.pins["d"]:
                self.drop(pin, channel, drain)
            self.jog(placed.pin("g"), placed.pins["s"][-1].right + 0.45, channel, "VCP")

        # VBP pull-up for power-down, its gate bar below it and led round its drain to the channel
        x = cascode_x + cascode_length + 1.0
        placed = dv.place(self.cell, switch, x, upper_y + MIRROR["w"] - BIAS_SWITCH["w"])
        self.drop(placed.pin("s"), upper, "VDD")
        self.drop(placed.pin("d"), upper, "VBP")
        jog_x = placed.pin("d").right + 0.45
        self.jog(placed.pin("g"), jog_x, upper, "PDB")
        x = jog_x + 1.0

        # p3 and p4 from one channel to the other beside the rows
        for net in ("p3", "p4"):
            self.riser(x, lower, upper, net)
            x += 0.8
        lower.side = upper.side = "mirror"
        self.row_tap_y = lower_y + MIRROR["w"] + 0.3
        self.row_tap_right = x - 3 * 0.8
        return upper.top, x - 0.8 + 0.15

    def well_tap(self, x1, x2, y, ring_left):
        """n-tap from x1 to x2 at y, its metal joined to the ring's left side."""
        length = x2 - x1
        placed = dv.place(self.cell, dv.tap(self.layout, "n", length, name="mirror_row_tap"), x2, y, rotation=90)

        metal = placed.pin("tap")
        dv.rect(self.cell, "met1", ring_left.left, metal.bottom, metal.left + 0.1, metal.top)
        middle = metal.center().y
        dv.rect(self.cell, "li", ring_left.left, middle - 0.085, metal.left + 0.4, middle + 0.085)


def ring(core, kind, x1, y1, x2, y2):
    placed = dv.place(core.cell, dv.guard_ring(core.layout, kind, x2 - x1, y2 - y1, ring=RING), x1, y1)
    return placed


def draw_core(layout):
    core = Core(layout)
    cell = core.cell

    # NMOS array on the left
    top = BOTTOM
    array_right = 0.0
    for number, kinds in enumerate(ARRAY):
        top, row_right = core.unit_row(kinds, top, 1.0, switches=(number == 0))
        array_right = max(array_right, row_right)
    array_top = top

    # spines, then the resistor stack and the PMOS mirror in its n-well ring on the right
    array_spine_x = {net: array_right + 1.5 + SPINE_PITCH * index for index, net in enumerate(ARRAY_SPINES)}
    column_left = array_spine_x[ARRAY_SPINES[-1]] + 1.0
    column_spine_x = {net: column_left + SPINE_PITCH * index for index, net in enumerate(COLUMN_SPINES)}
    resistor_left = column_spine_x[COLUMN_SPINES[-1]] + 3.0
    ladder_bottom, switch_channel = core.trim_band(resistor_left, BOTTOM)
    top, resistor_right = core.resistor(resistor_left, ladder_bottom, switch_channel)
    resistor_right = max(resistor_right, core.trim_right)
    n_left = resistor_left - 1.5
    n_bottom = top + 2.0
    top, right = core.mirror(n_left + 1.5, n_bottom + 0.5)
    n_top = top + 0.5
    n_right = right + 1.5
    well = ring(core, "n", n_left, n_bottom, n_right, n_top)
    core.well_tap(n_left, core.row_tap_right, core.row_tap_y, well.pin("ring", 0))
    dv.rect(cell, "nwell", n_left - RING - 0.18, n_bottom - RING - 0.18, n_right + RING + 0.18, n_top + RING + 0.18)
    p_right = max(resistor_right + 1.5, n_right + RING + 3.0)

    # buffer supply from the n-well ring down the right of the resistor stack
    vdd_x = max(core.vdd_x, n_right + RING + 0.6)
    core.tap(switch_channel, "VDD", vdd_x)
    dv.rect(cell, "met1", vdd_x - 0.15, switch_channel.y("VDD"), vdd_x + 0.15, n_bottom)
    dv.rect(cell, "met1", n_right, n_bottom - RING, vdd_x + 0.15, n_bottom)
    p_top = max(array_top + 0.8, n_top + RING + 3.0)
    ring(core, "p", 0.0, 0.0, p_right, p_top)

    # tracks to their spines and rings
    for channel in core.channels:
        if channel.side == "array":
            channel.ends["VSS"] = -RING / 2
        elif channel.side == "mirror":
            channel.ends["VDD"] = n_left - RING / 2
        else:
            channel.ends["VSS"] = p_right + RING / 2
    for channel in core.channels:
        channel.spines = array_spine_x if channel.side == "array" else column_spine_x
    ends = core.trunks()

    # spines, each down to the bottom strip, where the shared nets are bridged
    bridge_y = {net: 0.6 + PITCH * (index + 0.5) for index, net in enumerate(BRIDGES)}
    for (net, x), ys in ends.items():
        low = min(ys + [bridge_y.get(net, BOTTOM)]) - LANDING / 2
        high = max(ys) + LANDING / 2
        dv.rect(cell, "met1", x - SPINE / 2, low, x + SPINE / 2, high)
    for net, y in bridge_y.items():
        x1, x2 = array_spine_x[net], column_spine_x[net]
        core.via(x1, y)
        core.via(x2, y)
        dv.rect(cell, "met2", x1 - LANDING / 2, y - TRACK / 2, x2 + LANDING / 2, y + TRACK / 2)

    # port labels
    for net in PORTS:
        x = array_spine_x.get(net, column_spine_x.get(net))
        dv.label(cell, net, "met1", db.DBox(x - SPINE / 2, BOTTOM, x + SPINE / 2, BOTTOM + 0.8))
    dv.label(cell, "VSS", "met1", db.DBox(-RING + 0.02, 1.0, -0.02, 2.0))
    dv.label(cell, "VDD", "met1", db.DBox(n_left - RING + 0.02, n_bottom + 1.0, n_left - 0.02, n_bottom + 2.0))
    return cell
