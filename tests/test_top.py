"""The macro's LVS netlist against the benches' savir_top"""

import os

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def wiring(name):
    """Element lines of a netlist file, capacitors left out, spacing made uniform."""
    lines = []
    with open(os.path.join(ROOT, "cells", name)) as handle:
        for line in handle:
            fields = line.split()
            if not fields or fields[0].startswith("*") or fields[0][0].lower() == "c":
                continue
            lines.append(" ".join(fields))
    return lines


def test_drawn_top_is_the_benches_top_without_its_wire_loads():
    print("comparing cells/savir_top_drawn.spice with cells/savir_top.spice")
    drawn, benches = wiring("savir_top_drawn.spice"), wiring("savir_top.spice")
    assert any(line.startswith("xbank ") for line in drawn)
    assert drawn == benches


def test_the_benches_top_carries_wire_loads():
    with open(os.path.join(ROOT, "cells", "savir_top.spice")) as handle:
        assert any(line.lower().startswith("cw") for line in handle)
