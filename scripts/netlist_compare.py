"""SAVIR drawn against schematic figures"""

import argparse
import csv
import math
import os
import sys
import tomllib

CORNERS = ["tt", "ss_cold", "ff_hot"]
HEADER = ["row", "where", "value", "unit", "netlist"]


class CompareError(Exception):
    pass


def report(text):
    print(f"netlist_compare: {text}", flush=True)


def read_values(path):
    """Values of each row at each place, from a values.csv that signoff writes."""
    try:
        with open(path, newline="") as handle:
            lines = list(csv.reader(handle))
    except OSError as error:
        raise CompareError(f"cannot read {path}: {error.strerror}") from None
    if not lines or lines[0] != HEADER:
        raise CompareError(f"{path}: the header is not {','.join(HEADER)}")
    values = {}
    for number, line in enumerate(lines[1:], start=2):
        if len(line) != len(HEADER):
            raise CompareError(f"{path}:{number}: {len(line)} fields, not {len(HEADER)}")
        row, where, text, unit, _ = line
        try:
            value = float(text)
        except ValueError:
            raise CompareError(f"{path}:{number}: '{text}' is not a number") from None
        if not math.isfinite(value):
            raise CompareError(f"{path}:{number}: {row} at {where} is not finite")
        corner = where.replace(",", " ").split()[0]
        entry = values.setdefault((row, corner), {"unit": unit, "values": []})
        entry["values"].append(value)
    if not values:
        raise CompareError(f"{path} holds no values")
    return values


def expected_rows(config):
    """Every spec row of a sign-off configuration and its include, and whether it is sampled."""
    rows = {}
    paths = [config]
    while paths:
        path = paths.pop()
        try:
            with open(path, "rb") as handle:
                data = tomllib.load(handle)
        except OSError as error:
            raise CompareError(f"cannot read {path}: {error.strerror}") from None
        except tomllib.TOMLDecodeError as error:
            raise CompareError(f"{path}: {error}") from None
        for spec in data.get("spec", []):
            rows[spec["name"]] = "samples" in spec
        if "include" in data:
            paths.append(data["include"])
    if not rows:
        raise CompareError(f"{config} holds no spec rows")
    return rows


def check_complete(values, rows, corners, path):
    """Sampled rows at typical only, every other row at every corner."""
    missing = []
    for row, sampled in rows.items():
        for corner in (["tt"] if sampled else corners):
            if (row, corner) not in values:
                missing.append(f"{row} at {corner}")
    if missing:
        raise CompareError(f"{path} holds no figure for {', '.join(missing)}")


def span(values):
    low, high = min(values), max(values)
    return f"{low:.5g}" if low == high else f"{low:.5g} to {high:.5g}"


def compare(drawn, schematic):
    """Markdown rows: each row and corner on both netlists, with the change of the greatest value."""
    missing = sorted(set(schematic) - set(drawn)) + sorted(set(drawn) - set(schematic))
    if missing:
        names = ", ".join(f"{row} at {corner}" for row, corner in missing)
        raise CompareError(f"figures on one netlist only: {names}")
    order = {corner: index for index, corner in enumerate(CORNERS)}
    keys = sorted(drawn, key=lambda key: (key[0], order.get(key[1], len(CORNERS)), key[1]))
    lines = ["| Row | Corner | Unit | Drawn | Schematic | Change of the greatest |",
             "|---|---|---|---|---|---|"]
    for row, corner in keys:
        a, b = drawn[row, corner], schematic[row, corner]
        high_a, high_b = max(a["values"]), max(b["values"])
        change = high_a - high_b
        relative = f" ({100 * change / abs(high_b):+.3g}%)" if high_b else ""
        lines.append(f"| {row} | {corner} | {a['unit']} | {span(a['values'])} | {span(b['values'])} "
                     f"| {change:+.4g}{relative} |")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="compare every row's figures on two netlists")
    parser.add_argument("drawn", help="values.csv of the run on the drawn blocks' extraction")
    parser.add_argument("schematic", help="values.csv of the same benches on the schematic")
    parser.add_argument("--config", default=os.path.join("signoff", "savir.toml"),
                        help="sign-off configuration whose rows must all be there")
    arguments = parser.parse_args(argv)
    try:
        rows = expected_rows(arguments.config)
        drawn = read_values(arguments.drawn)
        check_complete(drawn, rows, CORNERS, arguments.drawn)
        report(f"read {len(drawn)} row and corner pairs from {arguments.drawn}")
        schematic = read_values(arguments.schematic)
        check_complete(schematic, rows, CORNERS, arguments.schematic)
        report(f"read {len(schematic)} row and corner pairs from {arguments.schematic}")
        print("\n".join(compare(drawn, schematic)))
    except CompareError as error:
        print(f"netlist_compare: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
