# SAVIR power-down buffer layout

import klayout.db as db

import devices as dv

# device sizes, as in cells/savir_pd.spice
NMOS_W = 1.0
PMOS_W = {"PDB": 3.0, "PDI": 2.0}
LENGTH = 0.5

# Strips of 0.45 um keep each strip's met1 clear of the gate bar's met1, so that the strips can
# run past the bars.
STRIP = 0.45
PMOS_Y = 3.0
STAGE_PITCH = 1.7
LINK = (1.86, 2.16)


def rail(cell, layout, kind, x1, x2, y, name):
    """Horizontal tap from x1 to x2 with its bottom at y."""
    return dv.place(cell, dv.tap(layout, kind, x2 - x1, name=name), x2, y, rotation=90)


def draw_pd(layout):
    cell = layout.create_cell("savir_pd")

    # two inverters side by side, PMOS above NMOS with the gate bars facing
    stages = []
    for index, output in enumerate(["PDB", "PDI"]):
        x = STAGE_PITCH * index
        nmos = dv.place(cell, dv.mos_row(layout, "n", NMOS_W, [LENGTH], bars=[("top", [0])], strip=STRIP,
                                         name=f"savir_pd_n{index + 1}"), x, 0.0)
        pmos = dv.place(cell, dv.mos_row(layout, "p", PMOS_W[output], [LENGTH], bars=[("bottom", [0])],
                                         strip=STRIP, well=False, name=f"savir_pd_p{index + 1}"), x, PMOS_Y)
        stages.append((nmos, pmos))

        # gate bars joined, drains joined
        n_bar, p_bar = nmos.pin("bar"), pmos.pin("bar")
        dv.rect(cell, "met1", n_bar.left, n_bar.bottom, n_bar.right, p_bar.top)
        n_drain, p_drain = nmos.pin("sd", 1), pmos.pin("sd", 1)
        dv.rect(cell, "met1", n_drain.left, n_drain.bottom, n_drain.right, p_drain.top)

    # one implant across both stages, whose gap is under the implant spacing
    for layer, index in (("nsdm", 0), ("psdm", 1)):
        left, right = stages[0][index].box, stages[1][index].box
        dv.rect(cell, layer, left.right - 0.2, max(left.bottom, right.bottom), right.left + 0.2,
                min(left.top, right.top))

    # PDB to the second stage's gate
    first_drain = stages[0][0].pin("sd", 1)
    second_gate = stages[1][0].pin("bar")
    dv.rect(cell, "met1", first_drain.left, LINK[0], second_gate.right, LINK[1])

    # supply rails
    right = stages[1][0].box.right
    vss = rail(cell, layout, "p", -0.125, right, -0.69, "savir_pd_ptap")
    top = max(pmos.box.top for _, pmos in stages) + 0.4
    vdd = rail(cell, layout, "n", -0.125, right, top, "savir_pd_ntap")
    for nmos, pmos in stages:
        source = nmos.pin("sd", 0)
        dv.rect(cell, "met1", source.left, vss.pin("tap").bottom, source.right, source.top)
        source = pmos.pin("sd", 0)
        dv.rect(cell, "met1", source.left, source.bottom, source.right, vdd.pin("tap").top)
    dv.rect(cell, "nwell", -0.18 - 0.125, PMOS_Y - 0.18, right + 0.18, top + 0.29)

    # ports
    gate = stages[0][0].pin("bar")
    dv.label(cell, "PD", "met1", db.DBox(gate.left, LINK[0], gate.right, LINK[1]))
    dv.label(cell, "PDB", "met1", db.DBox(first_drain.left, LINK[0], first_drain.right, LINK[1]))
    drain = stages[1][0].pin("sd", 1)
    dv.label(cell, "PDI", "met1", db.DBox(drain.left, LINK[0], drain.right, LINK[1]))
    dv.label(cell, "VSS", "met1", vss.pin("tap"))
    dv.label(cell, "VDD", "met1", vdd.pin("tap"))
    return cell
