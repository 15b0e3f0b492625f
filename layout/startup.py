# SAVIR start-up layout

import klayout.db as db

import devices as dv

ROWS = 24
ROW_W = 0.5
ROW_PITCH = 0.77
ROW_L = 20.0
TURN = 0.55
SWITCH_GAP = 0.3
SWITCH_L = 1.0
RING_GAP = 0.27


def sense_stack(layout):
    """Sense sink: xk1 to xk16 folded into rows under one VDD gate sheet, xks at the top right."""
    cell = layout.create_cell("savir_startup_sink")
    device = dv.Device(cell)
    row_y = [(ROWS - 1 - j) * ROW_PITCH for j in range(ROWS)]
    switch_x1 = ROW_L + SWITCH_GAP
    switch_x2 = switch_x1 + SWITCH_L
    right_end = {0: switch_x2 + 0.29, ROWS - 1: ROW_L + 0.29}

    # rows, joined alternately at the left and right ends
    for j, y in enumerate(row_y):
        dv.rect(cell, "diff", -TURN, y, right_end.get(j, ROW_L + TURN), y + ROW_W)
    for j in range(0, ROWS - 1, 2):
        dv.rect(cell, "diff", -TURN, row_y[j + 1], -TURN + 0.3, row_y[j] + ROW_W)
    for j in range(1, ROWS - 2, 2):
        dv.rect(cell, "diff", ROW_L + TURN - 0.3, row_y[j + 1], ROW_L + TURN, row_y[j] + ROW_W)
    top = row_y[0] + ROW_W
    dv.rect(cell, "nsdm", -TURN - 0.125, -0.125, right_end[0] + 0.125, top + 0.125)

    # gate sheet with its VDD contact bar above row 0
    bar_y1, bar_y2 = top + 0.35, top + 0.68
    dv.rect(cell, "poly", 0, -0.13, ROW_L, bar_y2)
    vdd = dv.poly_contacts(cell, 0, dv.nm(bar_y1), dv.nm(ROW_L - 0.5), dv.nm(bar_y2))
    device.add_pin("vdd", dv.to_dbox(db.Box(*vdd)))

    # xks with its PDB head
    dv.rect(cell, "poly", switch_x1, row_y[0] - 0.13, switch_x2, bar_y2)
    pdb = dv.poly_contacts(cell, dv.nm(switch_x1), dv.nm(bar_y1), dv.nm(switch_x2), dv.nm(bar_y2))
    device.add_pin("pdb", dv.to_dbox(db.Box(*pdb)))

    # sense node and ground contacts
    sn = dv.strip_contacts(cell, dv.nm(switch_x2), dv.nm(row_y[0]), dv.nm(right_end[0]),
                           dv.nm(top))
    device.add_pin("sn", dv.to_dbox(db.Box(*sn)))
    vss = dv.strip_contacts(cell, dv.nm(ROW_L), 0, dv.nm(right_end[ROWS - 1]), dv.nm(ROW_W))
    device.add_pin("vss", dv.to_dbox(db.Box(*vss)))
    return device


def ring_around(layout, parent, kind, boxes, name):
    box = db.DBox()
    for b in boxes:
        box += b
    box = box.enlarged(RING_GAP, RING_GAP)
    ring = dv.guard_ring(layout, kind, box.width(), box.height(), name=name)
    return dv.place(parent, ring, box.left, box.bottom)


def via_at(cell, x, y, bottom="met1", top="met2"):
    dv.via_stack(cell, db.DBox(x - 0.075, y - 0.075, x + 0.075, y + 0.075), bottom, top)


def draw_startup(layout):
    top = layout.create_cell("savir_startup")

    # copy of the core current with its VCP cascode
    # The strips run VDD, pc, sn, pc, VDD: xpc fingers outside, xpcc fingers inside.
    copy = dv.place(top, dv.mos_row(layout, "p", 16, [12, 1, 1, 12],
                                    bars=[("top", [0, 3]), ("bottom", [1, 2])], well=False,
                                    name="savir_startup_copy"), 0, 0)
    dv.name_gates(top, copy, ["xpca", "xpcca", "xpccb", "xpcb"])
    strips = copy.pins["sd"]

    # injector and sense-node clamp under the copy, strips VGN, VDD, sn
    pair = dv.place(top, dv.mos_row(layout, "p", 0.42, [0.5, 0.5],
                                    bars=[("top", [0]), ("bottom", [1])], strip=0.45, well=False,
                                    name="savir_startup_pair"), 19.92, -1.6)
    vgn, vdd_pair, sn_pair = pair.pins["sd"]
    inject_gate, clamp_gate = pair.pins["bar"]

    # sense sink below, its sense node under the pair's
    sink_device = sense_stack(layout)
    sink_x = sn_pair.center().x - sink_device.pins["sn"][0].center().x
    n_well = ring_around(layout, top, "n", [copy.box, pair.box], "savir_startup_nring")
    sink_top = sink_device.box.top
    sink_y = n_well.box.bottom - 0.15 - 0.29 - RING_GAP - sink_top
    sink = dv.place(top, sink_device, sink_x, sink_y)
    p_ring = ring_around(layout, top, "p", [sink.box], "savir_startup_pring")

    # copy sources to the well ring
    ring_left = n_well.pin("ring", 0)
    ring_right = n_well.pin("ring", 1)
    ring_bottom = n_well.pin("ring", 2)
    dv.rect(top, "met1", ring_left.right - 0.1, 4, strips[0].left + 0.1, 12)
    dv.rect(top, "met1", strips[4].right - 0.1, 4, ring_right.left + 0.1, 12)

    # pc between the cascode fingers, above the diffusion so that no gate lies under it
    pc_y = copy.box.top - 0.5
    for strip in (strips[1], strips[3]):
        via_at(top, strip.center().x, strip.top - 0.25)
        dv.wire(top, "met2", [(strip.center().x, strip.top - 0.25), (strip.center().x, pc_y)])
    dv.wire(top, "met2", [(strips[1].center().x, pc_y), (strips[3].center().x, pc_y)])

    # injector gate to the sense node, clamp source down to the ring
    dv.rect(top, "met1", sn_pair.left, sn_pair.bottom, sn_pair.right, inject_gate.top)
    dv.rect(top, "met1", inject_gate.right - 0.1, inject_gate.bottom, sn_pair.right,
            inject_gate.top)
    dv.rect(top, "met1", vdd_pair.left, ring_bottom.top - 0.1, vdd_pair.right, vdd_pair.top)

    # sense node from the copy through the pair to the sink
    sn_x = sn_pair.center().x
    sn_sink = sink.pin("sn")
    # under the copy's diffusion, so that it crosses none of the copy's gates
    sn_y = inject_gate.center().y
    via_at(top, strips[2].center().x, strips[2].bottom + 0.25)
    via_at(top, sn_x, sn_y)
    via_at(top, sn_x, sn_sink.center().y)
    dv.wire(top, "met2", [(strips[2].center().x, strips[2].bottom + 0.25), (strips[2].center().x, sn_y),
                          (sn_x, sn_y), (sn_x, sn_sink.center().y)], width=0.2)

    # SN out to the bottom edge, right of the sink's ring, for the bank's timer reset
    sn_port_x = p_ring.box.right + 2.5
    sn_port = db.DBox(sn_port_x - 0.15, p_ring.box.bottom, sn_port_x + 0.15, p_ring.box.bottom + 1.0)
    dv.wire(top, "met2", [(sn_x, sn_sink.center().y), (sn_port_x, sn_sink.center().y),
                          (sn_port_x, p_ring.box.bottom + 0.15)], width=0.3)

    # PDB from the clamp gate to xks
    pdb_x = clamp_gate.center().x
    pdb_sink = sink.pin("pdb")
    via_at(top, pdb_x, clamp_gate.center().y)
    via_at(top, pdb_x, pdb_sink.center().y)
    pdb_wire = db.DBox(pdb_x - 0.1, pdb_sink.center().y, pdb_x + 0.1, clamp_gate.center().y)
    dv.rect(top, "met2", pdb_wire)

    # VDD to the gate sheet
    vdd_sheet = sink.pin("vdd")
    for x in (vdd_sheet.left + 2, vdd_sheet.left + 8, vdd_sheet.left + 14):
        via_at(top, x, vdd_sheet.center().y)
        via_at(top, x, ring_bottom.center().y)
        dv.wire(top, "met2", [(x, vdd_sheet.center().y), (x, ring_bottom.center().y)])

    # VSS at the end of the stack
    vss = sink.pin("vss")
    ring_inner_right = p_ring.pin("ring", 1)
    dv.rect(top, "met1", vss.left, vss.bottom, ring_inner_right.left + 0.1, vss.top)

    # ports
    dv.label(top, "VDD", "met1", n_well.pin("ring", 3))
    dv.label(top, "VSS", "met1", p_ring.pin("ring", 2))
    dv.label(top, "VBP", "met1", copy.pin("bar", 0))
    dv.label(top, "VCP", "met1", copy.pin("bar", 1))
    dv.label(top, "VGN", "met1", vgn)
    dv.label(top, "PDB", "met2", pdb_wire)
    dv.label(top, "SN", "met2", sn_port)
    dv.label(top, "PDI", "met2", db.DBox(1.0, -1.9, 2.0, -1.6))
    return top
