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

BENCHES = {
    "function": ["iout_ua", "copy_error_pct"],
    "supply": ["change_pct"],
    "startup": ["settle_us", "iout_end_ua"],
    "powerdown": ["hold_output_na", "hold_supply_na", "settle_us", "iout_end_ua"],
    "sink": ["spread_pct"],
    "sink_floor": ["floor_v"],
    "stability": ["loop_gain_db"],
}

# The iout row holds the untrimmed current at tt only, and VCP and the floor have no row.
RECORDED = {"function.iout_ua", "function.vcp", "sink_floor.floor_v"}

# The start-up copy is only recorded. Once the core runs it wins against the sense sink and
# pulls the sense node to VDD, so it sits in triode by design.
TRIODE_BY_DESIGN = {"xstart.xpc", "xstart.xpcc"}

# The bottom devices of the M1 and M2 self-cascodes run at a V_DS of about U_T ln 9 by
# construction, so their few millivolts of margin are kept apart from the headroom of the rest.
SELF_CASCODE = {"xcore.xm1", "xcore.xm2a"}

# columns of the design-notes table: heading, figure key and scale
NOTE_COLUMNS = [
    ("I_out (uA)", "function.iout_ua", 1),
    ("Copy error (%)", "function.copy_error_pct", 1),
    ("Least margin, M1 and M2 (mV)", "function.margin, M1 and M2", 1e3),
    ("Least margin, other devices (mV)", "function.margin, other devices", 1e3),
    ("VCP (V)", "function.vcp", 1),
    ("Supply change (%)", "supply.change_pct", 1),
    ("Start-up settle (us)", "startup.settle_us", 1),
    ("PD settle (us)", "powerdown.settle_us", 1),
    ("Lowest end current (uA)", "end current", 1),
    ("Hold output (nA)", "powerdown.hold_output_na", 1),
    ("Hold supply (nA)", "powerdown.hold_supply_na", 1),
    ("Sink spread (%)", "sink.spread_pct", 1),
    ("Sink floor (V)", "sink_floor.floor_v", 1),
    ("Loop gain (dB)", "stability.loop_gain_db", 1),
]

FIGURE = re.compile(r"^(\w+) = (\S+)$")
TABLE_LINE = re.compile(r"^  (\S+) (\S+)$")


def load(path):
    with open(os.path.join(ROOT, path), "rb") as handle:
        return tomllib.load(handle)


def limits():
    """Bounds of every figure from the rows that hold at each corner."""
    bounds = {}
    for path in LIMIT_FILES:
        for row in load(path).get("spec", []):
            if row.get("stretch") or row.get("samples"):
                continue
            bounds[row["figure"]] = (row.get("min"), row.get("max"), row.get("unit", ""))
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


def read_listing(crossing, heading):
    """Name and value lines that the function bench prints under a heading."""
    path = os.path.join(ROOT, OUT, crossing, "function", "spec", "function", crossing, "run.log")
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


def judge(key, values, bounds):
    """Worst values, worst text, limit text and verdict of one figure."""
    low, high, unit = bounds.get(key, (None, None, ""))
    unit = {"sink_floor.floor_v": "V", "function.vcp": "V"}.get(key, unit)
    if not values:
        return [], "none", limit_text(low, high, unit, key), "no figure"
    if key in RECORDED or (low is None and high is None):
        text = f"{min(values):.4g} to {max(values):.4g} {unit}" if len(set(values)) > 1 else f"{values[0]:.4g} {unit}"
        return values, text, "none", "recorded"
    worst = max(values) if high is not None else min(values)
    met = (high is None or worst <= high) and (low is None or worst >= low)
    return [worst], f"{worst:.4g} {unit}", limit_text(low, high, unit, key), "met" if met else "missed"


def limit_text(low, high, unit, key):
    if key in RECORDED:
        return "none"
    parts = []
    if low is not None:
        parts.append(f"at least {low:g} {unit}")
    if high is not None:
        parts.append(f"at most {high:g} {unit}")
    return ", ".join(parts) or "none"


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
            rows.append((name, ([], "none", "above 0 V" if judged else "none", "no figure")))
            continue
        device = min(devices, key=margins.get)
        value = margins[device]
        text = f"{value * 1e3:.1f} mV ({device})"
        if judged:
            rows.append((name, ([value, device], text, "above 0 V", "met" if value > 0 else "missed")))
        else:
            rows.append((name, ([value, device], text, "none", "recorded")))
    return rows


def note_cell(values, key, scale):
    if not values:
        return "none"
    if key in RECORDED:
        low, high = min(values) * scale, max(values) * scale
        return f"{low:.3g}" if f"{low:.3g}" == f"{high:.3g}" else f"{low:.3g} to {high:.3g}"
    if key.startswith("function.margin"):
        return f"{values[0] * scale:.3g} ({values[1]})"
    return f"{values[0] * scale:.3g}"


def write_notes_table(path, corners, worst, verdicts, bounds):
    """Write the crossing table as a reStructuredText list-table, a row for each crossing."""
    lines = [".. list-table:: Crossing runs, worst value over the outputs", "   :header-rows: 2", ""]
    lines.append("   * - Crossing")
    lines += [f"     - {heading}" for heading, _, _ in NOTE_COLUMNS]
    lines.append("     - Result")
    lines.append("   * - Limit")
    for _, key, scale in NOTE_COLUMNS:
        low, high, _ = bounds.get(key, (None, None, ""))
        if key.startswith("function.margin"):
            text = "above 0"
        elif key == "end current":
            low = bounds.get("startup.iout_end_ua", (None, None, ""))[0]
            text = f"at least {low:g}"
        elif key in RECORDED or (low is None and high is None):
            text = "none"
        else:
            text = limit_text(low, high, "", key).strip()
        lines.append(f"     - {text}")
    lines.append("     -")
    for corner in corners:
        crossing = corner["name"]
        lines.append(f"   * - {describe(corner)}")
        for _, key, scale in NOTE_COLUMNS:
            lines.append(f"     - {note_cell(worst[crossing].get(key, []), key, scale)}")
        missed = [key for key, verdict in verdicts[crossing].items() if verdict in ("missed", "no figure")]
        lines.append(f"     - {'met' if not missed else 'missed: ' + ', '.join(missed)}")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def print_table(header, rows):
    widths = [max(len(str(row[column])) for row in [header] + rows) for column in range(len(header))]
    for row in [header, ["-" * width for width in widths]] + rows:
        print("  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip())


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

    # collect the figures
    rows = []
    worst = {}
    verdicts = {}
    for corner in corners:
        crossing = corner["name"]
        worst[crossing], verdicts[crossing] = {}, {}
        for bench, names in BENCHES.items():
            figures = read_figures(crossing, bench)
            results = [(f"{bench}.{name}", judge(f"{bench}.{name}", figures.get(name, []), bounds)) for name in names]
            if bench == "function":
                margins = read_listing(crossing, "saturation margin")
                results += [(f"{bench}.{name}", result) for name, result in margin_rows(margins)]
                vcp = read_listing(crossing, "node voltages").get("xdut.vcp")
                results.append((f"{bench}.vcp", judge(f"{bench}.vcp", [] if vcp is None else [vcp], bounds)))
            for key, (values, text, limit, verdict) in results:
                worst[crossing][key] = values
                verdicts[crossing][key] = verdict
                rows.append([crossing, bench, key.split(".", 1)[1], text, limit, verdict])
        ends = worst[crossing]["startup.iout_end_ua"] + worst[crossing]["powerdown.iout_end_ua"]
        worst[crossing]["end current"] = [min(ends)] if ends else []

    # print the crossings and the table
    print()
    print_table(["crossing", "process, temperature, supply, resistors"],
                [[corner["name"], describe(corner)] for corner in corners])
    print()
    print_table(["crossing", "bench", "figure", "worst", "limit", "result"], rows)
    with open(os.path.join(ROOT, OUT, "table.txt"), "w") as handle:
        widths = [max(len(row[column]) for row in rows) for column in range(6)]
        for row in rows:
            handle.write("  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() + "\n")

    write_notes_table(os.path.join(ROOT, OUT, "table.rst"), corners, worst, verdicts, bounds)

    # summarize
    judged = [row for row in rows if row[5] in ("met", "missed", "no figure")]
    missed = [row for row in judged if row[5] != "met"]
    print()
    print(f"crossings: {len(judged) - len(missed)} of {len(judged)} judged figures met, {len(missed)} missed")
    print(f"crossings: tables in {OUT}/table.txt and {OUT}/table.rst")
    for crossing, bench in failed:
        print(f"crossings: {bench} at {crossing} did not run cleanly, see {OUT}/{crossing}/{bench}.log")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
