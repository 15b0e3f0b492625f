"""SAVIR RC against capacitance-only extraction"""

import argparse
import math
import os
import re
import sys

CORNERS = ["tt", "ss_cold", "ff_hot"]
EXTRACTIONS = {"c": "capacitance only (signoff/savir.toml)", "rc": "RC (rc/savir_rc.toml)"}
FIGURE = re.compile(r"^(\w+) = (\S+)$")


class CompareError(Exception):
    pass


def report(text):
    print(f"rc_compare: {text}", flush=True)


def figures(path, name):
    """Every value printed under name in a post.log, which must hold at least one."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise CompareError(f"cannot read {path}: {error.strerror}") from None
    values = []
    for line in lines:
        match = FIGURE.match(line.strip())
        if not match or match.group(1) != name:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            raise CompareError(f"{path}: '{line.strip()}' is not a number") from None
        if not math.isfinite(value):
            raise CompareError(f"{path}: {name} is not finite")
        values.append(value)
    if not values:
        raise CompareError(f"{path} holds no {name}")
    return values


def read_runs(folder):
    """iout range, gm drift and gm at 27 C of each extraction and corner."""
    table = {}
    for extraction in EXTRACTIONS:
        for corner in CORNERS:
            base = os.path.join(folder, extraction)
            currents = figures(os.path.join(base, "function", "spec", "function", corner, "post.log"), "iout_ua")
            if len(currents) != 6:
                raise CompareError(f"{extraction} function at {corner}: {len(currents)} currents, not 6")
            gm_log = os.path.join(base, "gm", "spec", "gm", corner, "post.log")
            table[extraction, corner] = {"iout": (min(currents), max(currents)),
                                         "drift": figures(gm_log, "drift_pct")[0],
                                         "gm": figures(gm_log, "gm_us")[0]}
            report(f"read {extraction} at {corner}")
    return table


def rows(table):
    lines = ["| Corner | iout_ua, c | iout_ua, rc | iout change | gm.drift_pct, c | gm.drift_pct, rc "
             "| gm_us at 27 C, c | gm_us at 27 C, rc |",
             "|---|---|---|---|---|---|---|---|"]
    for corner in CORNERS:
        c, rc = table["c", corner], table["rc", corner]
        change = 100 * (sum(rc["iout"]) / sum(c["iout"]) - 1)
        lines.append(f"| {corner} | {c['iout'][0]:.4f} to {c['iout'][1]:.4f} | {rc['iout'][0]:.4f} to "
                     f"{rc['iout'][1]:.4f} | {change:+.2f}% | {c['drift']:.3f} | {rc['drift']:.3f} "
                     f"| {c['gm']:.4f} | {rc['gm']:.4f} |")
    return lines


def main():
    parser = argparse.ArgumentParser(description="compare the function and gm benches on the two extractions")
    parser.add_argument("folder", help="folder with c/ and rc/ run folders, each holding function/ and gm/")
    arguments = parser.parse_args()
    try:
        table = read_runs(arguments.folder)
    except CompareError as error:
        print(f"rc_compare: {error}", file=sys.stderr)
        return 1
    for extraction, meaning in EXTRACTIONS.items():
        report(f"{extraction}: {meaning}")
    print("\n".join(rows(table)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
