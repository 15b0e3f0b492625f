"""SAVIR mismatch sizing"""

import argparse
import csv
import math
import os
import sys
import tomllib

from . import kit, montecarlo, predict, proposal, search, simulate
from .kit import HIGH_PO
from .netlist import NetlistError, read_devices

ERRORS = (kit.KitError, NetlistError, simulate.SimulationError, predict.CheckError, search.SearchError,
          montecarlo.SampleError, proposal.ProposalError)
BENCH_INCLUDES = ["benches/include/dut.sp", "benches/include/sink_loads.sp"]
TOTAL = "total"


def netlists(root, config):
    """Leaf cells listed for sign-off, then the testbench includes that wire savir_top."""
    path = os.path.join(root, config)
    if not os.path.isfile(path):
        raise NetlistError(f"sign-off configuration not found: {path}")
    with open(path, "rb") as handle:
        library = tomllib.load(handle).get("library", {})
    if "cells" not in library or "schematic" not in library:
        raise NetlistError(f"{path} lists no [library] cells and schematic")
    files = [library["schematic"].replace("{cell}", cell) for cell in library["cells"]]
    return [os.path.join(root, name) for name in files + BENCH_INCLUDES]


def reference_current(path):
    """ISNK0 of the function bench, averaged over its last 10 us as the bench does."""
    sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))
    from measure import MeasureError, read_table, window_mean
    try:
        table = read_table(path, ["time", "isnk0"])
    except MeasureError as error:
        raise simulate.SimulationError(str(error)) from None
    stop = table["time"][-1]
    return window_mean(table["time"], table["isnk0"], stop - 10e-6, stop)


def table(rows, header):
    widths = [max(len(str(item)) for item in column) for column in zip(header, *rows)]
    lines = ["  ".join(str(item).ljust(width) for item, width in zip(header, widths)).rstrip()]
    lines.append("  ".join("-" * width for width in widths))
    lines += ["  ".join(str(item).ljust(width) for item, width in zip(row, widths)).rstrip() for row in rows]
    return "\n".join(lines)


def size_text(w, l):
    return f"{w:g}/{l:g}"


def device_list(paths):
    if len(paths) <= 2:
        return ", ".join(paths)
    return f"{paths[0]}, ... {paths[-1].split('.')[-1]} ({len(paths)})"


def device_rows(prediction):
    """One row a transistor, and one a kind of resistor piece with the pieces summed."""
    rows = []
    for group in predict.GROUPS + (predict.REST, predict.LOADS):
        pieces = {}
        for row in prediction.group_rows(group):
            device = row.variation.device
            if row.variation.relative:
                key = (device.model.split("__")[1], row.variation.part, device.w, device.l)
                pieces.setdefault(key, []).append(row)
                continue
            if abs(row.contribution) < 1e-5 and group in (predict.REST, predict.LOADS):
                continue
            rows.append([group, device.path.removeprefix("xdut."), device.model.split("__")[1],
                         size_text(device.w, device.l), f"{row.variation.sigma * 1e3:.3f} mV",
                         f"{row.slope * 1e-3 * 100:+.4f} %/mV", f"{row.contribution * 100:+.4f}"])
        for (model, part, w, l), members in pieces.items():
            variance = sum(member.contribution ** 2 for member in members)
            slope = sum(member.slope for member in members) / len(members)
            rows.append([group, f"{len(members)} x {part}", model, size_text(w, l),
                         f"{members[0].variation.sigma * 100:.3f} %", f"{slope:+.5f} each",
                         f"{math.sqrt(variance) * 100:.4f}"])
    return rows


def write_sensitivities(path, prediction):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["path", "part", "model", "w_um", "l_um", "group", "role", "nominal", "slope", "sigma",
                         "contribution"])
        for row in prediction.rows:
            device = row.variation.device
            writer.writerow([device.path, row.variation.part, device.model, device.w, device.l, row.group, row.role,
                             f"{row.nominal:.12g}", f"{row.slope:.9g}", f"{row.variation.sigma:.6g}",
                             f"{row.contribution:.6g}"])


def write_prediction(path, prediction):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["group", "sigma_over_mean"])
        for group in predict.GROUPS:
            writer.writerow([group, f"{math.sqrt(prediction.variance(group)):.6g}"])
        writer.writerow([TOTAL, f"{prediction.total():.6g}"])


def read_prediction(path):
    """Total predicted sigma/mean from a prediction.csv."""
    if not os.path.isfile(path):
        raise montecarlo.SampleError(f"prediction not found: {path} (run make sizing first)")
    with open(path, newline="") as handle:
        rows = list(csv.reader(handle))
    totals = [row for row in rows[1:] if row and row[0] == TOTAL]
    if rows[:1] != [["group", "sigma_over_mean"]] or len(totals) != 1 or len(totals[0]) != 2:
        raise montecarlo.SampleError(f"{path}: not a prediction table with one {TOTAL} row")
    try:
        value = float(totals[0][1])
    except ValueError:
        raise montecarlo.SampleError(f"{path}: garbled total '{totals[0][1]}'") from None
    if not math.isfinite(value) or value <= 0:
        raise montecarlo.SampleError(f"{path}: total {value} is not a positive number")
    return value


def split_rows(prediction, chosen, changes, after):
    rows = []
    for group in predict.TRANSISTOR_GROUPS:
        kinds = {}
        for change in changes:
            if change.group == group:
                device = change.device
                key = (change.role, device.model.split("__")[1], device.w, device.l, change.w, change.l)
                kinds.setdefault(key, []).append(device.path.removeprefix("xdut."))
        area = sum(change.device.area for change in changes if change.group == group and change.role == "main")
        new_area = sum(change.w * change.l for change in changes if change.group == group and change.role == "main")
        for index, ((role, model, w, l, new_w, new_l), paths) in enumerate(kinds.items()):
            label = device_list(paths) + (" (follows)" if role == "follower" else "")
            first = index == 0
            rows.append([group if first else "", f"{chosen.scales[group]:.3f}" if first else "", label, model,
                         size_text(w, l), size_text(new_w, new_l),
                         f"{area:.0f} -> {new_area:.0f}" if first else "",
                         f"{math.sqrt(prediction.variance(group)) * 100:.3f} -> {after[group] * 100:.3f}"
                         if first else ""])
    option = chosen.option
    r1 = {row.variation.device for row in prediction.resistor_rows() if row.variation.device.model == HIGH_PO}
    before_sizes = sorted({size_text(device.w, device.l) for device in r1})
    r1_area = sum(device.area for device in r1)
    rows.append([predict.RESISTORS, option.name, f"R1, {len(r1)} -> {option.count} segments", "res_high_po",
                 ", ".join(before_sizes), size_text(option.width, option.length),
                 f"{r1_area:.0f} -> {option.count * option.width * option.length:.0f}",
                 f"{math.sqrt(prediction.variance(predict.RESISTORS)) * 100:.3f} -> "
                 f"{after[predict.RESISTORS] * 100:.3f}"])
    return rows


def predict_command(arguments):
    root = arguments.root
    out = os.path.join(root, arguments.out)
    os.makedirs(out, exist_ok=True)
    report = []

    def say(text=""):
        print(text, flush=True)
        report.append(text)

    # read the kit's mismatch terms
    terms = kit.load(arguments.pdk_root)
    say("sizing: kit mismatch terms read from " + os.path.join(arguments.pdk_root, kit.MODELS))
    say(f"sizing: nfet_01v8 size factor at w = l = 1 um is {terms.nfet_size_factor(1, 1):.3f}")
    for term in terms.left_out:
        say(f"sizing: left out: {term}")

    # simulate every device's sensitivity
    files = netlists(root, arguments.config)
    devices = read_devices(files)
    varied = simulate.variations(devices, terms)
    say(f"sizing: {len(devices)} kit devices, {len(varied)} varied parameters")
    sensitivities = simulate.simulate(varied, files, arguments.pdk_root, out)
    prediction = predict.Prediction(varied, sensitivities, terms)
    write_sensitivities(os.path.join(out, "sensitivities.csv"), prediction)
    write_prediction(os.path.join(out, "prediction.csv"), prediction)

    # check the sensitivities
    reference = reference_current(os.path.join(root, arguments.reference)) if arguments.reference else None
    say()
    say("Checks")
    for line in predict.check(prediction, reference):
        say(f"  {line}")
    for line in predict.hand_checks(prediction):
        say(f"  {line}")

    # print the prediction by group
    total = prediction.total()
    say()
    say("Predicted sigma(ISNK0)/ISNK0 at tt, 1.8 V, 27 C")
    rows = []
    for group in predict.GROUPS:
        variance = prediction.variance(group)
        rows.append([group, len(prediction.group_rows(group)), f"{math.sqrt(variance) * 100:.3f}",
                     f"{variance / total ** 2 * 100:.1f}"])
    rows.append(["total of the four groups", "", f"{total * 100:.3f}", "100.0"])
    for group in (predict.REST, predict.LOADS):
        rows.append([f"{group} (not in the total)", len(prediction.group_rows(group)),
                     f"{math.sqrt(prediction.variance(group)) * 100:.4f}", ""])
    rows.append(["every varied parameter", len(prediction.rows), f"{prediction.everything() * 100:.3f}", ""])
    say(table(rows, ["group", "parameters", "sigma %", "share of variance %"]))
    say()
    say("By device (contributions in %, resistor pieces summed by kind)")
    say(table(device_rows(prediction), ["group", "device", "model", "W/L um", "sigma", "sensitivity", "sigma %"]))

    # search the least-area split
    design = arguments.target * (1 - arguments.guard)
    chosen, candidates = predict.split(prediction, design, hold=arguments.hold)
    say()
    say(f"Least-area split for {arguments.target * 100:g}% with a {arguments.guard * 100:g}% guard "
        f"(designed for {design * 100:.3f}%)")
    for group in arguments.hold:
        say(f"{group} held at its size")
    say("R1 at each kit width, total and head share held (area: resistor bodies and resized transistors)")
    rows = []
    by_name = {candidate.option.name: candidate for candidate in candidates}
    for option in predict.resistor_options(prediction):
        candidate = by_name.get(option.name)
        rows.append([option.name, option.count, f"{option.length:g}", f"{option.head_share * 100:.1f}",
                     f"{option.ohms / 1e3:.2f}", f"{option.tc * 1e6:.0f}", f"{math.sqrt(option.variance) * 100:.3f}",
                     f"{candidate.area:.0f}" if candidate else "can't meet",
                     "chosen" if candidate is chosen else ""])
    say(table(rows, ["R1", "segments", "l um", "head share %", "R kOhm", "TC ppm/K", "sigma %", "area um^2", ""]))

    # round the sizes and predict again
    changes = predict.resized(prediction, chosen)
    after = predict.group_sigmas_after(prediction, chosen, changes)
    say()
    say(table(split_rows(prediction, chosen, changes, after),
              ["group", "scale", "devices", "model", "W/L before", "W/L after", "area um^2", "sigma %"]))
    say(f"  predicted total after rounding to 0.01 um: {predict.sigma_after(prediction, chosen, changes) * 100:.3f}%"
        f" (cascodes, the rest of the IP and the loads included)")

    # compare the search with the closed form
    groups = predict.transistor_groups(prediction, arguments.hold)
    budget = design ** 2 - predict.fixed_variance(prediction, arguments.hold) - chosen.option.variance
    scales = search.lagrange_split([group.variance(1.0) for group in groups], [group.area(1.0) for group in groups],
                                   budget)
    closed = sum(group.area(scale) for group, scale in zip(groups, scales)) + chosen.option.area
    say(f"  searched area {chosen.area:.1f} um^2, closed form with the size factor held {closed:.1f} um^2")

    # write resized copies of the cells
    folder = os.path.join(out, "proposal", "cells")
    written = proposal.write_cells(proposal.cell_folder(files), changes, folder)
    if not proposal.same_resistor(prediction, chosen.option):
        say(f"  R1 changes to {chosen.option.count} segments of {size_text(chosen.option.width, chosen.option.length)}, "
            f"which the copies in {folder} leave out")
    say(f"  resized cells: {', '.join(os.path.relpath(path, root) for path in written)}")

    # print the block areas
    before = predict.block_areas(devices)
    after_areas = predict.block_areas(devices, chosen, changes)
    say()
    say("Device area (gate W L and resistor body w l), um^2")
    rows = [[block, f"{before[block]:.0f}", f"{after_areas[block]:.0f}"] for block in before]
    rows.append(["both", f"{sum(before.values()):.0f}", f"{sum(after_areas.values()):.0f}"])
    say(table(rows, ["block", "before", "after"]))

    with open(os.path.join(out, "report.txt"), "w") as handle:
        handle.write("\n".join(report) + "\n")
    print(f"sizing: report in {os.path.join(arguments.out, 'report.txt')}, "
          f"sensitivities in {os.path.join(arguments.out, 'sensitivities.csv')}")


def montecarlo_command(arguments):
    values = montecarlo.read_samples(arguments.folder, arguments.corner, arguments.samples)
    ratio, low, high = montecarlo.sigma_over_mean(values)
    print(f"montecarlo: {values.size} samples at {arguments.corner}, mean {values.mean():.5f} uA")
    print(f"montecarlo: sigma/mean {ratio * 100:.3f}%, 95% interval {low * 100:.3f} to {high * 100:.3f}%")
    if arguments.prediction:
        predicted = read_prediction(arguments.prediction)
        place = "inside" if low <= predicted <= high else "outside"
        print(f"montecarlo: predicted {predicted * 100:.3f}%, {predicted / ratio:.3f} of the sampled figure, "
              f"{place} its interval")


def main():
    parser = argparse.ArgumentParser(prog="python3 -m sizing")
    commands = parser.add_subparsers(dest="command", required=True)

    run = commands.add_parser("predict", help="sensitivities, prediction by group and least-area split")
    run.add_argument("--root", default=".")
    run.add_argument("--config", default="signoff/savir.toml")
    run.add_argument("--out", default="build/sizing")
    run.add_argument("--pdk-root", default=os.environ.get("PDK_ROOT", ""))
    run.add_argument("--reference", help="function.dat of the function bench at tt, to check the operating point")
    run.add_argument("--target", type=float, default=0.01)
    run.add_argument("--guard", type=float, default=0.1, help="fraction of the target held back")
    run.add_argument("--hold", action="append", default=[], help="transistor group kept at its size")
    run.set_defaults(handler=predict_command)

    sample = commands.add_parser("montecarlo", help="sigma/mean and its 95% interval from a sample folder")
    sample.add_argument("folder")
    sample.add_argument("--corner", default="tt")
    sample.add_argument("--samples", type=int, default=200)
    sample.add_argument("--prediction", help="prediction.csv to print beside the sampled figure")
    sample.set_defaults(handler=montecarlo_command)

    arguments = parser.parse_args()
    if arguments.command == "predict" and not arguments.pdk_root:
        parser.error("PDK_ROOT is not set and --pdk-root is not given")
    try:
        arguments.handler(arguments)
    except ERRORS as error:
        sys.exit(f"{arguments.command}: {error}")


if __name__ == "__main__":
    main()
