"""Resized copies of the SAVIR cells"""

import os
import re

JUNCTION_KEYS = ("ad", "as", "pd", "ps")


class ProposalError(Exception):
    pass


def resize_line(line, w, l):
    """One instance line with its new W and L; junction values follow W."""
    tokens = line.split()
    old = {key: value for key, value in (token.split("=", 1) for token in tokens if "=" in token)}
    ratio = w / float(old["w"])
    result = []
    for token in tokens:
        key = token.split("=", 1)[0] if "=" in token else None
        if key == "w":
            token = f"w={w:g}"
        elif key == "l":
            token = f"l={l:g}"
        elif key in JUNCTION_KEYS:
            token = f"{key}={float(old[key]) * ratio:.4g}"
        result.append(token)
    return " ".join(result)


def write_cells(cell_folder, changes, out_folder):
    """Copy every cell that a change touches into out_folder with the new sizes."""
    by_cell = {}
    for change in changes:
        cell = change.device.cells[-1]
        by_cell.setdefault(cell, {})[change.device.path.split(".")[-1]] = change
    os.makedirs(out_folder, exist_ok=True)
    written = []
    texts = {}
    for cell, members in sorted(by_cell.items()):
        source = defining_file(cell_folder, cell)
        if source not in texts:
            with open(source) as handle:
                texts[source] = handle.read().split("\n")
        lines = texts[source]

        # resize the named instances inside their own subcircuit only
        inside = False
        done = set()
        for index, line in enumerate(lines):
            tokens = line.lower().split()
            if tokens[:1] == [".subckt"]:
                inside = tokens[1] == cell
            elif tokens[:1] == [".ends"]:
                inside = False
            elif inside and tokens and tokens[0] in members:
                change = members[tokens[0]]
                lines[index] = resize_line(line, change.w, change.l)
                done.add(tokens[0])
        missing = sorted(set(members) - done)
        if missing:
            raise ProposalError(f"{source}: no instance {', '.join(missing)} in .subckt {cell}")


    # write each touched file once, with every subcircuit it holds resized
    for source, lines in texts.items():
        target = os.path.join(out_folder, os.path.basename(source))
        with open(target, "w") as handle:
            handle.write("\n".join(lines))
        written.append(target)
    return written


def defining_file(cell_folder, cell):
    """The cell file that holds .subckt cell, which may be a helper inside another cell's file."""
    own = os.path.join(cell_folder, f"{cell}.spice")
    if os.path.isfile(own):
        return own
    for name in sorted(os.listdir(cell_folder)):
        path = os.path.join(cell_folder, name)
        if name.endswith(".spice"):
            with open(path) as handle:
                if any(line.lower().split()[:2] == [".subckt", cell] for line in handle):
                    return path
    raise ProposalError(f"no cell file in {cell_folder} holds .subckt {cell}")


def same_resistor(prediction, option):
    """True when the chosen R1 keeps the drawn segments, so the cells need no resistor edit."""
    segments = {(row.variation.device.w, row.variation.device.l) for row in prediction.resistor_rows()
                if row.variation.device.model.endswith("res_high_po")}
    count = len({row.variation.device.path for row in prediction.resistor_rows()
                 if row.variation.device.model.endswith("res_high_po")})
    return segments == {(option.width, option.length)} and count == option.count


def cell_folder(files):
    folders = {os.path.dirname(path) for path in files if re.search(r"savir_\w+\.spice$", path)}
    if len(folders) != 1:
        raise ProposalError(f"the cells come from {len(folders)} folders, one expected")
    return folders.pop()
