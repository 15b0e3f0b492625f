"""Known answers of the SA/SB reader on small drawn cases"""

import os
import subprocess
import sys

import klayout.db as db
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "layout"))

import stress  # noqa: E402
from stress import StressError  # noqa: E402

DIFF = (65, 20)
POLY = (66, 20)
NAME = (250, 0)


def draw(path, diffusions, gates, names):
    """Diffusion and poly boxes in um, and (text, x, y) gate names, into one flat cell."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("case")
    for layer, boxes in ((DIFF, diffusions), (POLY, gates)):
        index = layout.layer(*layer)
        for box in boxes:
            cell.shapes(index).insert(db.DBox(*box))
    index = layout.layer(*NAME)
    for text, x, y in names:
        cell.shapes(index).insert(db.DText(text, x, y))
    layout.write(str(path))
    return str(path)


def two_gates(path, rotate=False):
    # one 10 um diffusion, gates 1 um long at x = 1 and x = 5
    diffusions = [(0, 0, 10, 2)]
    gates = [(1, -0.2, 2, 2.2), (5, -0.2, 6, 2.2)]
    names = [("xa", 1.5, 1), ("xb", 5.5, 1)]
    if rotate:
        diffusions = [(y1, x1, y2, x2) for x1, y1, x2, y2 in diffusions]
        gates = [(y1, x1, y2, x2) for x1, y1, x2, y2 in gates]
        names = [(text, y, x) for text, x, y in names]
    return draw(path, diffusions, gates, names)


def write_schematic(path, lines):
    text = [".subckt case d g s b"] + lines + [".ends case"]
    path.write_text("\n".join(text) + "\n")
    return str(path)


def write_config(path, gds, schematic, groups):
    text = ['[[cell]]', 'name = "case"', f'gds = "{gds}"', f'schematic = "{schematic}"']
    for name, units in groups:
        text += ['[[cell.group]]', f'name = "{name}"', "units = [" + ", ".join(f'"{u}"' for u in units) + "]"]
    path.write_text("\n".join(text) + "\n")
    return str(path)


PAIR = ["xa d g s b sky130_fd_pr__pfet_01v8 w=2 l=1 sa=1 sb=8",
        "xb d g s b sky130_fd_pr__pfet_01v8 w=2 l=1 sa=5 sb=4"]


# reading the GDS

def test_distances_to_the_diffusion_ends(tmp_path):
    fingers = stress.read_gds(two_gates(tmp_path / "case.gds"))
    assert (fingers["xa"].sa, fingers["xa"].sb) == pytest.approx((1.0, 8.0))
    assert (fingers["xb"].sa, fingers["xb"].sb) == pytest.approx((5.0, 4.0))


def test_a_vertical_channel_reads_the_same(tmp_path):
    fingers = stress.read_gds(two_gates(tmp_path / "case.gds", rotate=True))
    assert (fingers["xa"].sa, fingers["xa"].sb) == pytest.approx((1.0, 8.0))
    assert (fingers["xb"].sa, fingers["xb"].sb) == pytest.approx((5.0, 4.0))


def test_separate_diffusions_are_measured_apart(tmp_path):
    # two 3 um diffusions 0.5 um apart, each with a centred 1 um gate
    path = draw(tmp_path / "case.gds", [(0, 0, 3, 2), (3.5, 0, 6.5, 2)],
                [(1, -0.2, 2, 2.2), (4.5, -0.2, 5.5, 2.2)], [("xa", 1.5, 1), ("xb", 5, 1)])
    fingers = stress.read_gds(path)
    assert fingers["xa"].pair == pytest.approx((1.0, 1.0))
    assert fingers["xb"].pair == pytest.approx((1.0, 1.0))


def test_a_finger_and_its_mirror_image_match(tmp_path):
    # gates at x = 1 and x = 8 on one 10 um diffusion
    path = draw(tmp_path / "case.gds", [(0, 0, 10, 2)], [(1, -0.2, 2, 2.2), (8, -0.2, 9, 2.2)],
                [("xa", 1.5, 1), ("xb", 8.5, 1)])
    lines = ["xa d g s b sky130_fd_pr__pfet_01v8 w=2 l=1 sa=1 sb=8",
             "xb d g s b sky130_fd_pr__pfet_01v8 w=2 l=1 sa=8 sb=1"]
    config = write_config(tmp_path / "case.toml", path, write_schematic(tmp_path / "case.spice", lines),
                          [("pair", ["xa", "xb"])])
    assert stress.check(config) == pytest.approx((0.0, 0.0, 0.0))


def test_an_end_finger_against_an_inner_one(tmp_path):
    path = two_gates(tmp_path / "case.gds")
    config = write_config(tmp_path / "case.toml", path, write_schematic(tmp_path / "case.spice", PAIR),
                          [("pair", ["xa", "xb"])])
    # sorted pairs (1, 8) and (4, 5): 3 um on the short side, 3 um on the long side
    assert stress.check(config) == pytest.approx((3.0, 0.0, 0.0))


def test_the_schematic_off_by_half_a_micron(tmp_path):
    path = two_gates(tmp_path / "case.gds")
    lines = [PAIR[0], "xb d g s b sky130_fd_pr__pfet_01v8 w=2 l=1 sa=5.5 sb=4"]
    config = write_config(tmp_path / "case.toml", path, write_schematic(tmp_path / "case.spice", lines),
                          [("pair", ["xa", "xb"])])
    assert stress.check(config) == pytest.approx((3.0, 0.5, 0.0))


def test_a_finger_inside_a_subcircuit(tmp_path):
    path = draw(tmp_path / "case.gds", [(0, 0, 3, 2), (3.5, 0, 6.5, 2)],
                [(1, -0.2, 2, 2.2), (4.5, -0.2, 5.5, 2.2)], [("xm.xf1", 1.5, 1), ("xn.xf1", 5, 1)])
    schematic = tmp_path / "case.spice"
    schematic.write_text("* case\n.subckt unit d g s b\nxf1 d g s b sky130_fd_pr__nfet_01v8 w=2 l=1\n"
                         "+ sa=1 sb=1\n.ends unit\n.subckt case d g s b\nxm d g s b unit\nxn d g s b unit\n"
                         ".ends case\n")
    config = tmp_path / "case.toml"
    config.write_text(f'[[cell]]\nname = "case"\ngds = "{path}"\nschematic = "{schematic}"\n'
                      '[[cell.group]]\nname = "units"\nunits = ["xm", "xn"]\nfingers = ["xf1"]\n')
    assert stress.check(str(config)) == pytest.approx((0.0, 0.0, 0.0))


def two_cells(tmp_path, members):
    """Cells left (gates xa, xb of two_gates) and right (one centred gate xc), each alike within
    itself, and a group across them."""
    left = two_gates(tmp_path / "left.gds")
    right = draw(tmp_path / "right.gds", [(0, 0, 9, 2)], [(4, -0.2, 5, 2.2)], [("xc", 4.5, 1)])
    (tmp_path / "left.spice").write_text(".subckt left d g s b\n" + "\n".join(PAIR) + "\n.ends left\n")
    (tmp_path / "right.spice").write_text(".subckt right d g s b\n"
                                          "xc d g s b sky130_fd_pr__pfet_01v8 w=2 l=1 sa=4 sb=4\n.ends right\n")
    text = []
    for name, path, units in (("left", left, ["xb", "xb"]), ("right", right, ["xc", "xc"])):
        text += ["[[cell]]", f'name = "{name}"', f'gds = "{path}"', f'schematic = "{tmp_path / (name + ".spice")}"',
                 "[[cell.group]]", 'name = "own"', "units = [" + ", ".join(f'"{u}"' for u in units) + "]"]
    text += ["[[group]]", 'name = "across"', "members = [" + ", ".join(f'"{m}"' for m in members) + "]"]
    config = tmp_path / "cells.toml"
    config.write_text("\n".join(text) + "\n")
    return str(config)


def test_a_group_across_two_cells(tmp_path):
    # xb (5, 4) against xc (4, 4): 1 um on the long side
    config = two_cells(tmp_path, ["left:xb", "right:xc"])
    assert stress.check(config) == pytest.approx((1.0, 0.0, 0.0))


def test_a_group_across_cells_that_differ(tmp_path):
    # (1, 8) against (4, 4): 3 um and 4 um apart
    config = two_cells(tmp_path, ["left:xa", "right:xc"])
    assert stress.check(config)[0] == pytest.approx(4.0)


# refusals

def test_a_member_of_an_unlisted_cell_fails(tmp_path):
    config = two_cells(tmp_path, ["left:xa", "bank:xc"])
    with pytest.raises(StressError, match="not a listed cell"):
        stress.check(config)


def test_a_missing_gds_fails(tmp_path):
    with pytest.raises(StressError, match="missing"):
        stress.read_gds(str(tmp_path / "none.gds"))


def test_a_garbled_gds_fails(tmp_path):
    path = tmp_path / "case.gds"
    path.write_bytes(b"not a stream file")
    with pytest.raises(StressError, match="can't be read"):
        stress.read_gds(str(path))


def test_a_name_off_every_gate_fails(tmp_path):
    path = draw(tmp_path / "case.gds", [(0, 0, 10, 2)], [(1, -0.2, 2, 2.2)], [("xa", 4, 1)])
    with pytest.raises(StressError, match="0 gates"):
        stress.read_gds(path)


def test_a_name_used_twice_fails(tmp_path):
    path = draw(tmp_path / "case.gds", [(0, 0, 10, 2)], [(1, -0.2, 2, 2.2), (5, -0.2, 6, 2.2)],
                [("xa", 1.5, 1), ("xa", 5.5, 1)])
    with pytest.raises(StressError, match="two gates"):
        stress.read_gds(path)


def test_a_diffusion_that_narrows_beside_the_gate_fails(tmp_path):
    # a notch in the diffusion's lower edge next to the gate
    path = draw(tmp_path / "case.gds", [(0, 0, 1, 2), (1, 0, 4, 2), (4, 1, 6, 2)],
                [(2, -0.2, 3, 2.2)], [("xa", 2.5, 1)])
    with pytest.raises(StressError, match="not one rectangle"):
        stress.read_gds(path)


def test_a_group_finger_missing_from_the_gds_fails(tmp_path):
    path = two_gates(tmp_path / "case.gds")
    lines = PAIR + ["xc d g s b sky130_fd_pr__pfet_01v8 w=2 l=1 sa=1 sb=8"]
    config = write_config(tmp_path / "case.toml", path, write_schematic(tmp_path / "case.spice", lines),
                          [("three", ["xa", "xb", "xc"])])
    with pytest.raises(StressError, match="no gate named case:xc"):
        stress.check(config)


def test_a_cell_without_groups_fails(tmp_path):
    path = two_gates(tmp_path / "case.gds")
    config = write_config(tmp_path / "case.toml", path, write_schematic(tmp_path / "case.spice", PAIR), [])
    with pytest.raises(StressError, match="no matched group"):
        stress.check(config)


def test_a_schematic_finger_without_sa_fails(tmp_path):
    path = two_gates(tmp_path / "case.gds")
    lines = [PAIR[0], "xb d g s b sky130_fd_pr__pfet_01v8 w=2 l=1 sb=4"]
    config = write_config(tmp_path / "case.toml", path, write_schematic(tmp_path / "case.spice", lines),
                          [("pair", ["xa", "xb"])])
    with pytest.raises(StressError, match="no sa"):
        stress.check(config)


def test_a_garbled_sa_fails(tmp_path):
    path = two_gates(tmp_path / "case.gds")
    lines = [PAIR[0], "xb d g s b sky130_fd_pr__pfet_01v8 w=2 l=1 sa=5u0 sb=4"]
    config = write_config(tmp_path / "case.toml", path, write_schematic(tmp_path / "case.spice", lines),
                          [("pair", ["xa", "xb"])])
    with pytest.raises(StressError, match="not a number"):
        stress.check(config)


def test_a_finger_missing_from_the_schematic_fails(tmp_path):
    path = two_gates(tmp_path / "case.gds")
    config = write_config(tmp_path / "case.toml", path, write_schematic(tmp_path / "case.spice", PAIR[:1]),
                          [("pair", ["xa", "xb"])])
    with pytest.raises(StressError, match="no instance xb"):
        stress.check(config)


# the extracted netlist

def extraction(tmp_path, extra):
    lines = ["X0 d g s b sky130_fd_pr__pfet_01v8 w=2 l=1", "X1 d g s b sky130_fd_pr__pfet_01v8 w=2 l=1"] + extra
    path = tmp_path / "extracted.spice"
    path.write_text(".subckt case d g s b\n" + "\n".join(lines) + "\n.ends case\n")
    return stress.read_spice(str(path))


def test_a_shorted_dummy_of_the_matched_size_is_left_out(tmp_path):
    path = two_gates(tmp_path / "case.gds")
    config = write_config(tmp_path / "case.toml", path, write_schematic(tmp_path / "case.spice", PAIR),
                          [("pair", ["xa", "xb"])])
    netlist = extraction(tmp_path, ["X2 b b b b sky130_fd_pr__pfet_01v8 w=2 l=1"])
    assert stress.check(config, netlist=netlist) == pytest.approx((3.0, 0.0, 0.0))


def test_an_unnamed_finger_of_the_matched_size_fails(tmp_path):
    path = two_gates(tmp_path / "case.gds")
    config = write_config(tmp_path / "case.toml", path, write_schematic(tmp_path / "case.spice", PAIR),
                          [("pair", ["xa", "xb"])])
    netlist = extraction(tmp_path, ["X2 d g s b sky130_fd_pr__pfet_01v8 w=2 l=1"])
    with pytest.raises(StressError, match="3 extracted"):
        stress.check(config, netlist=netlist)


def test_a_netlist_without_the_cell_fails(tmp_path):
    path = two_gates(tmp_path / "case.gds")
    config = write_config(tmp_path / "case.toml", path, write_schematic(tmp_path / "case.spice", PAIR),
                          [("pair", ["xa", "xb"])])
    other = tmp_path / "other.spice"
    other.write_text(".subckt other a b\n.ends other\n")
    with pytest.raises(StressError, match="no case"):
        stress.check(config, netlist=stress.read_spice(str(other)))


# the command

def run(config):
    print(f"running layout/stress.py on {config}")
    return subprocess.run([sys.executable, os.path.join(ROOT, "layout", "stress.py"), str(config)],
                          capture_output=True, text=True, timeout=60)


def test_the_command_prints_both_figures(tmp_path):
    path = two_gates(tmp_path / "case.gds")
    config = write_config(tmp_path / "case.toml", path, write_schematic(tmp_path / "case.spice", PAIR),
                          [("pair", ["xa", "xb"])])
    result = run(config)
    assert result.returncode == 0, result.stderr
    assert "sasb_spread_um = 3.0000" in result.stdout
    assert "sasb_schematic_um = 0.0000" in result.stdout


def test_the_command_fails_without_its_gds(tmp_path):
    config = write_config(tmp_path / "case.toml", tmp_path / "none.gds",
                          write_schematic(tmp_path / "case.spice", PAIR), [("pair", ["xa", "xb"])])
    result = run(config)
    assert result.returncode != 0
    assert "sasb_spread_um" not in result.stdout


# metal over a gate

def test_metal_over_a_gate_is_measured(tmp_path):
    gds = two_gates(tmp_path / "case.gds")
    layout = db.Layout()
    layout.read(gds)
    cell = layout.top_cells()[0]
    # a 0.3 um metal2 track across gate xb, 2 um of gate width under it
    cell.shapes(layout.layer(69, 20)).insert(db.DBox(4.0, 0.5, 7.0, 0.8))
    layout.write(gds)
    fingers = stress.read_gds(gds)
    assert fingers["xa"].metal == pytest.approx(0.0)
    assert fingers["xb"].metal == pytest.approx(0.3)


def test_metal_beside_a_gate_reads_zero(tmp_path):
    gds = two_gates(tmp_path / "case.gds")
    layout = db.Layout()
    layout.read(gds)
    cell = layout.top_cells()[0]
    cell.shapes(layout.layer(68, 20)).insert(db.DBox(2.2, 0.0, 4.8, 2.0))
    layout.write(gds)
    fingers = stress.read_gds(gds)
    assert fingers["xa"].metal == pytest.approx(0.0)
    assert fingers["xb"].metal == pytest.approx(0.0)
