"""SAVIR crossing runs"""

import argparse
import concurrent.futures
import os
import re
import subprocess
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LIMIT_FILES = ["signoff/savir.limits.toml", "signoff/savir.toml"]
OUT = "build/crossings"
TABLE = "crossings/table.rst"

BENCHES = {
    "function": ["iout_ua", "copy_error_pct"],
    "headroom": [],
    "supply": ["change_pct"],
    "startup": ["settle_us", "iout_end_ua"],
    "powerdown": ["hold_output_na", "hold_supply_na", "settle_us", "iout_end_ua"],
    "sense": ["discharge_us", "sink_ratio", "sink_na", "core_ua"],
    "sink": ["spread_pct"],
    "sink_floor": ["floor_v"],
    "stability": ["loop_gain_db"],
}

# The iout row holds the untrimmed current at tt only. VCP, the floor and the two sense
# currents have no row.
RECORDED = {"function.iout_ua", "function.vcp", "sink_floor.floor_v", "sense.sink_na", "sense.core_ua"}

# The start-up sense sink has bounds in the design's start-up budget but no locked row, so they
# are judged here under that name and never counted as a row of the specification.
DESIGN_BOUNDS = {
    "sense.sink_ratio": ("start-up budget", None, 0.5, ""),
    "sense.discharge_us": ("start-up budget", None, 5.0, "us"),
}
UNITS = {"function.vcp": "V", "sink_floor.floor_v": "V", "sense.sink_na": "nA", "sense.core_ua": "uA"}

# The start-up copy is only recorded. Once the core runs it wins against the sense sink and
# pulls the sense node to VDD, so it sits in triode by design.
TRIODE_BY_DESIGN = {"xstart.xpca", "xstart.xpcca"}

# The bottom devices of the M1 and M2 self-cascodes run at a V_DS of about U_T ln 17 by
# construction, so their margin of about ten millivolts is kept apart from the headroom of the rest.
SELF_CASCODE = {"xcore.xm1.xf1", "xcore.xm2a.xf1"}

FIGURE = re.compile(r"^(\w+) = (\S+)$")
TABLE_LINE = re.compile(r"^  (\S+) (\S+)$")
HEADER = ["crossing", "bench", "figure", "worst", "row", "limit", "result"]


def load(path):
    with open(os.path.join(ROOT, path), "rb") as handle:
        return tomllib.load(handle)


def limits():
    """Row name and bounds of every figure, from the rows that gate sign-off."""
    bounds = dict(DESIGN_BOUNDS)
    for path in LIMIT_FILES:
        for row in load(path).get("spec", []):
            if row.get("stretch") or row.get("samples"):
                continue
            name = row["name"]
            if row.get("corners"):
                name += f" ({', '.join(row['corners'])} in sign-off)"
            bounds[row["figure"]] = (name, row.get("min"), row.get("max"), row.get("unit", ""))
    return bounds


def describe(corner):
    resistors = {"high": "R high", "low": "R low"}.get(corner.get("res"), "R typical")
    return f"{corner['process']}, {corner['temp']:g} C, {corner['vdd']:.2f} V, {resistors}"


def run(config, crossing, bench):
    out = os.path.join(OUT, crossing, bench)
    command = ["signoff", "sim", config, bench, "--corner", crossing, "-j", "1", "--out", out]
    env = {**os.environ, "OMP_NUM_THREADS": "1", "OPENBLAS_NUM_THREADS": "1"}
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, env=env)
    with open(os.path.join(ROOT, OUT, crossing, f"{bench}.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    return result.returncode, (result.stdout.splitlines() or ["(no output)"])[0]


def read_figures(crossing, bench):
    path = os.path.join(ROOT, OUT, crossing, bench, "spec", bench, crossing, "post.log")
    figures = {}
    if os.path.exists(path):
        with open(path) as handle:
            for line in handle:
                match = FIGURE.match(line.strip())
                if match:
                    figures.setdefault(match.group(1), []).append(float(match.group(2)))
    return figures


def read_listing(crossing, bench, heading):
    """Name and value lines that a bench prints under a heading."""
    path = os.path.join(ROOT, OUT, crossing, bench, "spec", bench, crossing, "run.log")
    listing = {}
    if not os.path.exists(path):
        return listing
    with open(path) as handle:
        inside = False
        for line in handle:
            match = TABLE_LINE.match(line.rstrip("\n"))
            if line.startswith(heading):
                inside = True
            elif inside and match:
                listing[match.group(1)] = float(match.group(2))
            elif inside:
                break
    return listing


def limit_text(low, high, unit):
    parts = []
    if low is not None:
        parts.append(f"at least {low:g} {unit}".rstrip())
    if high is not None:
        parts.append(f"at most {high:g} {unit}".rstrip())
    return ", ".join(parts) or "none"


def judge(key, values, bounds):
    """Worst value text, row, limit text and verdict of one figure."""
    row, low, high, unit = bounds.get(key, ("none", None, None, ""))
    unit = UNITS.get(key, unit)
    if key in RECORDED or (low is None and high is None):
        if not values:
            return "none", "none", "none", "no figure"
        text = f"{min(values):.4g} to {max(values):.4g} {unit}" if len(set(values)) > 1 else f"{values[0]:.4g} {unit}"
        return text.rstrip(), "none", "none", "recorded"
    if not values:
        return "none", row, limit_text(low, high, unit), "no figure"
    worst = max(values) if high is not None else min(values)
    met = (high is None or worst <= high) and (low is None or worst >= low)
    return f"{worst:.4g} {unit}".rstrip(), row, limit_text(low, high, unit), "met" if met else "missed"


def margin_rows(margins):
    """Least saturation margin of each device group, with the device that holds it."""
    groups = [
        ("margin, M1 and M2", [device for device in margins if device in SELF_CASCODE], True),
        ("margin, other devices", [device for device in margins
                                   if device not in SELF_CASCODE | TRIODE_BY_DESIGN], True),
        ("margin, start-up copy", [device for device in margins if device in TRIODE_BY_DESIGN], False),
    ]
    rows = []
    for name, devices, judged in groups:
        if not devices:
            rows.append((name, "none", "saturation" if judged else "none", "above 0 V" if judged else "none",
                         "no figure"))
            continue
        device = min(devices, key=margins.get)
        value = margins[device]
        text = f"{value * 1e3:.1f} mV ({device})"
        if judged:
            rows.append((name, text, "saturation", "above 0 V", "met" if value > 0 else "missed"))
        else:
            rows.append((name, text, "none", "none", "recorded"))
    return rows


def collect(corner, bounds):
    """Table rows of one crossing."""
    crossing = corner["name"]
    rows = []
    for bench, names in BENCHES.items():
        figures = read_figures(crossing, bench)
        for name in names:
            rows.append([crossing, bench, name, *judge(f"{bench}.{name}", figures.get(name, []), bounds)])
        if bench == "headroom":
            margins = read_listing(crossing, "headroom", "saturation margin")
            rows += [[crossing, bench, *row] for row in margin_rows(margins)]
        if bench == "function":
            vcp = read_listing(crossing, "function", "node voltages").get("xdut.vcp")
            rows.append([crossing, bench, "vcp", *judge("function.vcp", [] if vcp is None else [vcp], bounds)])
    return rows


def print_table(header, rows):
    widths = [max(len(str(row[column])) for row in [header] + rows) for column in range(len(header))]
    for row in [header, ["-" * width for width in widths]] + rows:
        print("  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip())


def rst_list_table(title, header, rows):
    lines = [f".. list-table:: {title}", "   :header-rows: 1", ""]
    for row in [[cell.capitalize() for cell in header]] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return lines


def write_rst(path, corners, rows, summary):
    """Write the crossings and every judged figure as reStructuredText."""
    lines = [".. Generated by scripts/crossings.py from the runs of make crossings. Rerun it rather than edit.", ""]
    lines += rst_list_table("Crossings", ["crossing", "process, temperature, supply, resistors"],
                            [[corner["name"], describe(corner)] for corner in corners])
    lines.append("")
    lines += rst_list_table("Figures at each crossing, worst value over the outputs", HEADER, rows)
    lines += ["", summary]
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("config")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--only", help="crossings to run, with commas between them")
    arguments = parser.parse_args(argv)

    # list the crossings and the bounds
    corners = load(arguments.config)["corner"]
    if arguments.only:
        wanted = arguments.only.split(",")
        unknown = sorted(set(wanted) - {corner["name"] for corner in corners})
        if unknown:
            print(f"crossings: no crossing named {', '.join(unknown)}", file=sys.stderr)
            return 2
        corners = [corner for corner in corners if corner["name"] in wanted]
    bounds = limits()
    print(f"crossings: {len(corners)} crossings, {len(BENCHES)} benches, {arguments.jobs} runs at a time")

    # run every bench at every crossing
    for corner in corners:
        os.makedirs(os.path.join(ROOT, OUT, corner["name"]), exist_ok=True)
    cases = [(corner["name"], bench) for corner in corners for bench in BENCHES]
    failed = []
    with concurrent.futures.ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        futures = {pool.submit(run, arguments.config, *case): case for case in cases}
        for count, future in enumerate(concurrent.futures.as_completed(futures), start=1):
            crossing, bench = futures[future]
            status, first = future.result()
            if status != 0:
                failed.append((crossing, bench))
            print(f"[{count}/{len(cases)}] {'ok' if status == 0 else f'exit {status}'}: {first}", flush=True)

    # collect and judge the figures
    rows = [row for corner in corners for row in collect(corner, bounds)]
    judged = [row for row in rows if row[6] != "recorded"]
    missed = [row for row in judged if row[6] != "met"]
    summary = (f"{len(judged) - len(missed)} of {len(judged)} judged figures met, {len(missed)} missed"
               f" or without a figure, over {len(corners)} crossings.")

    # print the crossings and the table
    print()
    print_table(["crossing", "process, temperature, supply, resistors"],
                [[corner["name"], describe(corner)] for corner in corners])
    print()
    print_table(HEADER, rows)
    print()
    print(f"crossings: {summary}")
    for row in missed:
        print(f"crossings: {row[6]}: {row[1]} {row[2]} at {row[0]} reads {row[3]} against {row[4]}, {row[5]}")
    for crossing, bench in failed:
        print(f"crossings: {bench} at {crossing} did not run cleanly, see {OUT}/{crossing}/{bench}.log")

    # write the tables, the committed one only from a whole run
    with open(os.path.join(ROOT, OUT, "table.txt"), "w") as handle:
        widths = [max(len(row[column]) for row in [HEADER] + rows) for column in range(len(HEADER))]
        for row in [HEADER] + rows:
            handle.write("  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() + "\n")
    write_rst(os.path.join(ROOT, OUT, "table.rst"), corners, rows, summary)
    if not arguments.only:
        write_rst(os.path.join(ROOT, TABLE), corners, rows, summary)
        print(f"crossings: tables in {OUT}/table.txt and {TABLE}")
    else:
        print(f"crossings: tables in {OUT}/table.txt and {OUT}/table.rst")
    return 1 if failed or missed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
