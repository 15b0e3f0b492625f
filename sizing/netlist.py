"""Flattened kit devices of the SAVIR netlists"""

import os
import re
from dataclasses import dataclass

from .kit import GENERIC_PO, HIGH_PO, NFET, PFET

MOS = (NFET, PFET)
KIT_DEVICES = MOS + (HIGH_PO, GENERIC_PO)


class NetlistError(Exception):
    pass


@dataclass(frozen=True)
class Device:
    path: str       # flattened instance path, e.g. xdut.xcore.xm2a
    model: str
    w: float        # um
    l: float        # um
    cells: tuple    # subcircuits from the top down to the instance

    @property
    def area(self):
        return self.w * self.l

    @property
    def block(self):
        """Leaf block of savir_top that holds the device, or "" for the testbench."""
        return self.cells[1] if len(self.cells) > 1 else ""


def microns(text, where):
    """A plain number in um; the kit's scale option makes w=1 mean 1 um, so a unit suffix is refused."""
    if not re.fullmatch(r"[-+]?(\d+\.?\d*|\.\d+)(e[-+]?\d+)?", text):
        raise NetlistError(f"{where}: can't read '{text}' as a size in um")
    return float(text)


def logical_lines(path):
    """Lines of a netlist with continuations joined and comments dropped."""
    if not os.path.isfile(path):
        raise NetlistError(f"netlist not found: {path}")
    lines = []
    with open(path) as handle:
        for index, raw in enumerate(handle, 1):
            text = raw.split(";")[0].rstrip()
            if not text.strip() or text.lstrip().startswith("*"):
                continue
            if text.startswith("+"):
                if not lines:
                    raise NetlistError(f"{path}:{index}: continuation with no line before it")
                lines[-1] = (lines[-1][0], lines[-1][1] + " " + text[1:].strip())
                continue
            lines.append((f"{os.path.basename(path)}:{index}", text.strip()))
    return lines


def parse(paths):
    """Subcircuits and top-level instances of the given files and the files they include."""
    subcircuits = {}
    top = []
    pending = [os.path.abspath(path) for path in paths]
    seen = set()
    while pending:
        path = pending.pop(0)
        if path in seen:
            continue
        seen.add(path)
        current = None
        for where, line in logical_lines(path):
            tokens = line.lower().split()
            if tokens[0] == ".include":
                if len(tokens) != 2:
                    raise NetlistError(f"{where}: can't read '{line}'")
                target = line.split()[1].strip("'\"")
                pending.append(os.path.normpath(os.path.join(os.path.dirname(path), target)))
            elif tokens[0] == ".subckt":
                if current is not None:
                    raise NetlistError(f"{where}: .subckt inside .subckt {current}")
                current = tokens[1]
                if current in subcircuits:
                    raise NetlistError(f"{where}: .subckt {current} is defined twice")
                if any("=" in token for token in tokens[2:]):
                    raise NetlistError(f"{where}: parameters on .subckt {current} are not supported")
                subcircuits[current] = []
            elif tokens[0] == ".ends":
                if current is None:
                    raise NetlistError(f"{where}: .ends with no .subckt")
                current = None
            elif tokens[0].startswith("."):
                continue
            elif current is None:
                top.append((where, tokens))
            else:
                subcircuits[current].append((where, tokens))
        if current is not None:
            raise NetlistError(f"{path}: .subckt {current} has no .ends")
    return subcircuits, top


def flatten(subcircuits, instances, prefix="", stack=()):
    devices = []
    for where, tokens in instances:
        name = tokens[0]
        if not name.startswith("x"):
            if name[0] in "mqdj":
                raise NetlistError(f"{where}: bare device {name}; only kit subcircuits are supported")
            continue
        positional = [token for token in tokens if "=" not in token]
        parameters = dict(token.split("=", 1) for token in tokens if "=" in token)
        model = positional[-1]
        path = f"{prefix}{name}"
        if "m" in parameters or "mult" in parameters:
            raise NetlistError(f"{where}: {path} has a multiplier; repeat the instance instead")
        if model in subcircuits:
            if model in stack:
                raise NetlistError(f"{where}: {model} instantiates itself")
            devices += flatten(subcircuits, subcircuits[model], path + ".", stack + (model,))
        elif model in KIT_DEVICES:
            for key in ("w", "l"):
                if key not in parameters:
                    raise NetlistError(f"{where}: {path} has no {key}")
            devices.append(Device(path, model, microns(parameters["w"], where), microns(parameters["l"], where), stack))
        elif model.startswith("sky130_fd_pr__"):
            raise NetlistError(f"{where}: {path} is a {model}, which has no mismatch expression here")
        else:
            raise NetlistError(f"{where}: {path} instantiates {model}, which no file defines")
    return devices


def read_devices(paths):
    subcircuits, top = parse(paths)
    devices = flatten(subcircuits, top)
    if not devices:
        raise NetlistError("the netlists hold no kit device")
    return devices
