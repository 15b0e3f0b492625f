"""SAVIR datasheet plots"""

import argparse
import csv
import glob
import io
import math
import os
import sys

import numpy as np
import matplotlib
from PIL import Image

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
from measure import MeasureError, high_intervals, read_table, window_mean  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot"]
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
SUPPLY_TEMPS = {"-40": "-", "125": "--"}
SIZE_INCHES = (8, 5)
DPI = 100
PALETTE = 64

# the same window that benches/post.py averages over
SETTLED_WINDOW = 10e-6

# keep clear of the next PD rise, which the PD buffer answers before its 50% point
PD_GUARD = 100e-9

RAMP_SHOWN = 100e-6
PSRR_SPAN = (10.0, 100e6)


class PlotError(Exception):
    pass


def table(path, columns):
    try:
        return read_table(path, columns)
    except MeasureError as error:
        raise PlotError(str(error)) from None


def read_csv(path, columns):
    """Read a comma-separated table with a header row, after any '#' comment lines."""
    try:
        with open(path, newline="") as handle:
            lines = [line for line in handle if line.strip() and not line.lstrip().startswith("#")]
    except OSError as error:
        raise PlotError(f"cannot read {path}: {error.strerror}") from None
    rows = list(csv.reader(lines))
    if len(rows) < 2:
        raise PlotError(f"{path} holds no data rows")

    header = [name.strip() for name in rows[0]]
    missing = [name for name in columns if name not in header]
    if missing:
        raise PlotError(f"{path} lacks the columns {', '.join(missing)} (has {', '.join(header)})")

    values = []
    for number, fields in enumerate(rows[1:], start=1):
        if len(fields) != len(header):
            raise PlotError(f"{path}: data row {number} has {len(fields)} fields where the header has {len(header)}")
        try:
            values.append([float(field) for field in fields])
        except ValueError:
            text = ",".join(fields)
            raise PlotError(f"{path}: data row {number} holds a field that is not a number: '{text}'") from None
    data = np.array(values)
    if not np.all(np.isfinite(data)):
        raise PlotError(f"{path} holds a value that is not finite")
    return {name: data[:, header.index(name)] for name in columns}


def netlist(run):
    """'extracted' or 'schematic', as the run simulated savir_core."""
    cells = os.path.join(run, "cells.spice")
    if os.path.isfile(cells):
        with open(cells) as handle:
            titles = [line.strip() for line in handle
                      if line.strip() == "* savir_core" or line.startswith("* savir_core,")]
        if titles == ["* savir_core, extracted by Magic"]:
            return "extracted"
        if titles == ["* savir_core"]:
            return "schematic"
        raise PlotError(f"{cells} does not say how savir_core was simulated")

    # a command bench has no cells.spice, so read the netlists of its whole run
    netlists = os.path.normpath(os.path.join(os.path.abspath(run), "..", "..", "..", "netlists"))
    extracted = os.path.join(netlists, "savir_core.spice")
    if os.path.isfile(extracted):
        with open(extracted) as handle:
            if any(line.strip() == "* savir_core, extracted by Magic" for line in handle):
                return "extracted"
    if os.path.isfile(os.path.join(netlists, "savir_core.schematic.spice")):
        return "schematic"
    raise PlotError(f"neither {cells} nor {netlists} says how savir_core was simulated")


def corner_runs(folder, corners, name):
    """Path of each corner's data file, checked to exist before anything is drawn."""
    if not os.path.isdir(folder):
        raise PlotError(f"run folder not found: {folder}")
    paths = {}
    for corner in corners:
        path = os.path.join(folder, corner, name)
        if not os.path.isfile(path):
            raise PlotError(f"{path} not found (no {corner} run of {os.path.basename(folder)} in {folder})")
        paths[corner] = path
    return paths


def label(corner, run_path):
    return f"{corner}, {netlist(os.path.dirname(run_path))}"


def figure(columns=1):
    fig, axes = plt.subplots(1, columns, figsize=SIZE_INCHES, dpi=DPI, squeeze=False)
    for axis in axes[0]:
        axis.grid(True, color="0.85", linewidth=0.6)
    return fig, axes[0]


def save(fig, out, name):
    """Write the figure as a palette PNG, which keeps a line plot well under 60 kB."""
    path = os.path.join(out, name)
    fig.tight_layout()
    buffer = io.BytesIO()
    fig.savefig(buffer, format="png", dpi=DPI)
    plt.close(fig)
    buffer.seek(0)
    with Image.open(buffer) as image:
        image.convert("RGB").quantize(colors=PALETTE).save(path, optimize=True)
        width, height = image.size
    print(f"plots.py: wrote {path} ({width} x {height} pixels, {os.path.getsize(path)} bytes)")
    return path


# I_out and gm against temperature

def iout_temperature(options):
    runs = corner_runs(require(options, "model"), options.corners, "model_sweep.csv")
    columns = ["temp_c", "iout_model_ua", "iout_circuit_ua"]
    sweeps = {corner: read_csv(path, columns) for corner, path in runs.items()}
    labels = {corner: label(corner, path) for corner, path in runs.items()}

    fig, (axis,) = figure()
    for corner, sweep in sweeps.items():
        colour = COLOURS.get(corner)
        axis.plot(sweep["temp_c"], sweep["iout_circuit_ua"], color=colour, label=labels[corner])
        axis.plot(sweep["temp_c"], sweep["iout_model_ua"], color=colour, linestyle="--", label=f"{corner}, model")
    axis.set_xlabel("temperature (C)")
    axis.set_ylabel("I_out, ISNK0 (uA)")
    axis.legend(fontsize="small")
    return save(fig, options.out, "iout_temperature.png")


def gm_temperature(options):
    runs = corner_runs(require(options, "gm"), options.corners, "gm.dat")
    sweeps = {corner: table(path, ["temp", "gm"]) for corner, path in runs.items()}
    labels = {corner: label(corner, path) for corner, path in runs.items()}
    models = {}
    if options.model:
        model_runs = corner_runs(options.model, options.corners, "model_sweep.csv")
        models = {corner: read_csv(path, ["temp_c", "gm_model_us"]) for corner, path in model_runs.items()}
    else:
        print("plots.py: gm_temperature without --model, so the plot holds the gm runs alone")

    # the model is shown against the circuit's own 27 C value, so its offset stays visible
    fig, (axis,) = figure()
    for corner, sweep in sweeps.items():
        reference = reference_value(runs[corner], sweep["temp"], sweep["gm"], 27.0)
        colour = COLOURS.get(corner)
        axis.plot(sweep["temp"], 100 * (sweep["gm"] / reference - 1), color=colour,
                  label=f"{labels[corner]} ({reference * 1e6:.2f} uS at 27 C)")
        if corner in models:
            model = models[corner]
            axis.plot(model["temp_c"], 100 * (model["gm_model_us"] * 1e-6 / reference - 1), color=colour,
                      linestyle="--", label=f"{corner}, model")
    axis.set_xlabel("temperature (C)")
    axis.set_ylabel("replica gm, change from the circuit's 27 C value (%)")
    axis.legend(fontsize="small")
    return save(fig, options.out, "gm_temperature.png")


def reference_value(path, x, value, x_ref):
    hits = np.nonzero(np.isclose(x, x_ref, rtol=0, atol=1e-9))[0]
    if len(hits) != 1:
        raise PlotError(f"{path} holds {x_ref:g} C {len(hits)} times, not once")
    reference = float(value[hits[0]])
    if reference <= 0:
        raise PlotError(f"{path}: the value at {x_ref:g} C is {reference:g}, not positive")
    return reference


# supply

def iout_supply(options):
    folder = require(options, "supply")
    runs = {}
    for corner in options.corners:
        for temp in SUPPLY_TEMPS:
            runs[corner, temp] = corner_runs(folder, [f"{corner}_temp_{temp}"], "supply.dat")[f"{corner}_temp_{temp}"]
    outputs = ["isnk0", "isrc0"]
    sweeps = {key: table(path, ["vdd"] + outputs) for key, path in runs.items()}
    labels = {(corner, temp): f"{corner}, {temp} C, {netlist(os.path.dirname(path))}"
              for (corner, temp), path in runs.items()}

    fig, axes = figure(2)
    for axis, output in zip(axes, outputs):
        for key, sweep in sweeps.items():
            reference = supply_reference(runs[key], sweep["vdd"], sweep[output])
            axis.plot(sweep["vdd"], 100 * (sweep[output] / reference - 1), color=COLOURS.get(key[0]),
                      linestyle=SUPPLY_TEMPS[key[1]], label=labels[key])
        axis.set_title(output.upper(), fontsize="medium")
        axis.set_xlabel("VDD (V)")
    axes[0].set_ylabel("I_out, change from its 1.80 V value (%)")
    axes[0].legend(fontsize="small")
    return save(fig, options.out, "iout_supply.png")


def supply_reference(path, vdd, current):
    if not (vdd.min() <= 1.80 <= vdd.max()):
        raise PlotError(f"{path}: the sweep {vdd.min():g} to {vdd.max():g} V does not hold 1.80 V")
    order = np.argsort(vdd)
    reference = float(np.interp(1.80, vdd[order], current[order]))
    if reference <= 0:
        raise PlotError(f"{path}: the current at 1.80 V is {reference:g} A, not positive")
    return reference


# start-up and power-down release

def release(options):
    startups = corner_runs(require(options, "startup"), options.corners, "startup.dat")
    powerdowns = corner_runs(require(options, "powerdown"), options.corners, "powerdown.dat")
    ramps = {corner: table(path, ["time", "isnk0"]) for corner, path in startups.items()}
    releases = {corner: first_release(path) for corner, path in powerdowns.items()}
    ramp_labels = {corner: label(corner, path) for corner, path in startups.items()}
    release_labels = {corner: label(corner, path) for corner, path in powerdowns.items()}

    fig, (ramp_axis, release_axis) = figure(2)
    for corner, ramp in ramps.items():
        ramp_axis.plot(ramp["time"] * 1e6, ramp["isnk0"] * 1e6, color=COLOURS.get(corner), label=ramp_labels[corner])
    ramp_axis.set_xlim(0, RAMP_SHOWN * 1e6)
    ramp_axis.set_title("supply ramp, 0 to VDD in 10 us", fontsize="medium")
    ramp_axis.set_xlabel("time from ramp start (us)")
    ramp_axis.set_ylabel("ISNK0 (uA)")
    ramp_axis.legend(fontsize="small")

    for corner, (time, current) in releases.items():
        release_axis.plot(time * 1e6, current * 1e6, color=COLOURS.get(corner), label=release_labels[corner])
    release_axis.set_title("PD release after a 20 us hold", fontsize="medium")
    release_axis.set_xlabel("time from PD release (us)")
    release_axis.legend(fontsize="small")
    return save(fig, options.out, "release.png")


def first_release(path):
    """ISNK0 around the first PD release, in time from the release, up to the next PD rise."""
    run = table(path, ["time", "pd", "isnk0"])
    try:
        intervals = high_intervals(run["time"], run["pd"], 0.5 * np.max(run["pd"]))
    except MeasureError as error:
        raise PlotError(f"{path}: {error}") from None
    if not intervals:
        raise PlotError(f"{path}: PD never goes high and low again")
    fall = intervals[0][1]
    stop = intervals[1][0] - PD_GUARD if len(intervals) > 1 else run["time"][-1]
    window = (run["time"] >= fall - 5e-6) & (run["time"] <= stop)
    return run["time"][window] - fall, run["isnk0"][window]


# mismatch

def mismatch_histogram(options):
    folder = require(options, "mismatch")
    prediction = read_prediction(require(options, "prediction"))
    currents, run_label = sample_currents(folder, options.samples)

    mean = float(np.mean(currents))
    sigma = float(np.std(currents, ddof=1))
    predicted = prediction * mean

    curves = [(predicted, "--", f"normal, sizing prediction on the schematic, sigma/mean {prediction * 100:.3f}%"),
              (sigma, "-", f"normal, samples' own, sigma/mean {sigma / mean * 100:.3f}%")]

    fig, (axis,) = figure()
    _, edges, _ = axis.hist(currents * 1e6, bins=24, color="0.75", edgecolor="0.4", linewidth=0.6,
                            label=f"{len(currents)} samples, {run_label}")
    width = edges[1] - edges[0]
    widest = max(predicted, sigma)
    grid = np.linspace(min(edges[0], (mean - 4 * widest) * 1e6), max(edges[-1], (mean + 4 * widest) * 1e6), 400)
    for spread, style, text in curves:
        density = np.exp(-0.5 * ((grid * 1e-6 - mean) / spread) ** 2) / (spread * 1e6 * math.sqrt(2 * math.pi))
        axis.plot(grid, density * len(currents) * width, color="black", linestyle=style, label=text)
    axis.set_xlabel("ISNK0 (uA)")
    axis.set_ylabel("samples per bin")
    axis.legend(fontsize="small")
    return save(fig, options.out, "mismatch_histogram.png")


def sample_currents(folder, count):
    """Settled ISNK0 of samples 1 to count at tt, averaged as benches/post.py does."""
    if not os.path.isdir(folder):
        raise PlotError(f"run folder not found: {folder}")
    found = glob.glob(os.path.join(folder, "tt_sample_*"))
    if len(found) != count:
        raise PlotError(f"{folder}: {len(found)} samples at tt, {count} expected")
    currents = []
    labels = set()
    for index in range(1, count + 1):
        run = os.path.join(folder, f"tt_sample_{index}")
        path = os.path.join(run, "mismatch.dat")
        data = table(path, ["time", "isnk0"])
        stop = data["time"][-1]
        try:
            currents.append(window_mean(data["time"], data["isnk0"], stop - SETTLED_WINDOW, stop))
        except MeasureError as error:
            raise PlotError(f"{path}: {error}") from None
        labels.add(netlist(run))
    if len(labels) != 1:
        raise PlotError(f"{folder}: the samples mix netlists ({', '.join(sorted(labels))})")
    return np.array(currents), f"tt, {labels.pop()}"


def read_prediction(path):
    """Total sigma/mean from the prediction.csv that make sizing writes."""
    try:
        with open(path, newline="") as handle:
            rows = list(csv.reader(handle))
    except OSError as error:
        raise PlotError(f"cannot read {path}: {error.strerror} (make sizing writes it)") from None
    totals = [row for row in rows[1:] if row and row[0] == "total"]
    if rows[:1] != [["group", "sigma_over_mean"]] or len(totals) != 1 or len(totals[0]) != 2:
        raise PlotError(f"{path}: not a prediction table with one total row")
    try:
        value = float(totals[0][1])
    except ValueError:
        raise PlotError(f"{path}: the total '{totals[0][1]}' is not a number") from None
    if not math.isfinite(value) or value <= 0:
        raise PlotError(f"{path}: the total {value} is not a positive number")
    return value


# supply rejection and noise

def psrr(options):
    runs = corner_runs(require(options, "psrr"), options.corners, "psrr.csv")
    columns = ["freq_hz", "isnk0_db", "isrc0_db"]
    curves = {corner: read_csv(path, columns) for corner, path in runs.items()}
    for corner, curve in curves.items():
        covers(runs[corner], curve["freq_hz"], PSRR_SPAN)
    labels = {corner: label(corner, path) for corner, path in runs.items()}

    fig, (axis,) = figure()
    for corner, curve in curves.items():
        colour = COLOURS.get(corner)
        axis.semilogx(curve["freq_hz"], curve["isnk0_db"], color=colour, label=f"ISNK0, {labels[corner]}")
        axis.semilogx(curve["freq_hz"], curve["isrc0_db"], color=colour, linestyle="--",
                      label=f"ISRC0, {labels[corner]}")
    axis.set_xlim(*PSRR_SPAN)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("supply rejection (dB)")
    axis.legend(fontsize="small")
    return save(fig, options.out, "psrr.png")


def psrr_filter(options):
    """Rejection with the bank's filters against the same netlist with the filter rows shorted."""
    columns = ["freq_hz", "isnk0_db", "isrc0_db"]
    sets = {}
    for name, tag in (("unfiltered", "filter rows shorted"), ("filtered", "with the filters")):
        runs = corner_runs(require(options, name), options.corners, "psrr.csv")
        curves = {corner: read_csv(path, columns) for corner, path in runs.items()}
        for corner, curve in curves.items():
            covers(runs[corner], curve["freq_hz"], PSRR_SPAN)
        sets[tag] = (runs, curves)

    fig, axes = figure(2)
    for axis, output, title in zip(axes, ("isnk0_db", "isrc0_db"), ("ISNK0", "ISRC0")):
        for tag, style in (("filter rows shorted", ":"), ("with the filters", "-")):
            runs, curves = sets[tag]
            for corner, curve in curves.items():
                axis.semilogx(curve["freq_hz"], curve[output], color=COLOURS.get(corner), linestyle=style,
                              label=f"{label(corner, runs[corner])}, {tag}")
        axis.set_xlim(*PSRR_SPAN)
        axis.set_title(title)
        axis.set_xlabel("frequency (Hz)")
    axes[0].set_ylabel("supply rejection (dB)")
    axes[0].legend(fontsize="x-small")
    return save(fig, options.out, "psrr_filter.png")


def noise(options):
    runs = corner_runs(require(options, "noise"), options.corners, "noise.csv")
    columns = ["freq_hz", "isnk0_a_per_rthz", "isrc0_a_per_rthz"]
    curves = {corner: read_csv(path, columns) for corner, path in runs.items()}
    for corner, curve in curves.items():
        positive(runs[corner], curve, columns)
    labels = {corner: label(corner, path) for corner, path in runs.items()}

    fig, (axis,) = figure()
    for corner, curve in curves.items():
        colour = COLOURS.get(corner)
        axis.loglog(curve["freq_hz"], curve["isnk0_a_per_rthz"], color=colour, label=f"ISNK0, {labels[corner]}")
        axis.loglog(curve["freq_hz"], curve["isrc0_a_per_rthz"], color=colour, linestyle="--",
                    label=f"ISRC0, {labels[corner]}")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel(r"output current noise (A/$\sqrt{\mathrm{Hz}}$)")
    axis.legend(fontsize="small")
    return save(fig, options.out, "noise.png")


def covers(path, frequency, span):
    if frequency.min() > span[0] * (1 + 1e-9) or frequency.max() < span[1] * (1 - 1e-9):
        raise PlotError(f"{path} covers {frequency.min():g} to {frequency.max():g} Hz, "
                        f"not {span[0]:g} to {span[1]:g} Hz")


def positive(path, curve, columns):
    for name in columns:
        if np.any(curve[name] <= 0):
            raise PlotError(f"{path}: {name} holds a value that is not positive, which a log scale cannot show")


PLOTS = {name: globals()[name] for name in
         ("iout_temperature", "gm_temperature", "iout_supply", "release", "mismatch_histogram", "psrr",
          "psrr_filter", "noise")}

INPUTS = {
    "model": "bench folder of the model runs (spec/model), one folder a corner with model_sweep.csv",
    "gm": "bench folder of the gm runs (spec/gm)",
    "supply": "bench folder of the supply runs (spec/supply), CORNER_temp_-40 and CORNER_temp_125",
    "startup": "bench folder of the startup runs (spec/startup)",
    "powerdown": "bench folder of the powerdown runs (spec/powerdown)",
    "mismatch": "bench folder of the mismatch samples (spec/mismatch), tt_sample_1 onwards",
    "prediction": "prediction.csv that make sizing writes",
    "psrr": "bench folder of the psrr runs (spec/psrr), one folder a corner with psrr.csv",
    "noise": "bench folder of the noise runs (spec/noise), one folder a corner with noise.csv",
    "filtered": "bench folder of the psrr runs with the bank from its schematic (spec/psrr of build/plots/psrr_filtered)",
    "unfiltered": "bench folder of the psrr runs with the bank from its schematic, filter rows shorted (build/plots/psrr_unfiltered)",
}


def require(options, name):
    value = getattr(options, name)
    if not value:
        raise PlotError(f"no --{name} given ({INPUTS[name]})")
    return value


def arguments(argv):
    parser = argparse.ArgumentParser(prog="plots.py", description="SAVIR datasheet plots from signoff run folders")
    parser.add_argument("plots", nargs="*", metavar="PLOT",
                        help=f"plots to make, from {', '.join(PLOTS)} (all when none is named)")
    parser.add_argument("--out", default=os.path.join(ROOT, "doc", "plots"), help="folder for the PNGs")
    parser.add_argument("--corners", default=",".join(CORNERS), help="corners to draw, with commas between them")
    parser.add_argument("--samples", type=int, default=200, help="mismatch samples expected")
    for name, text in INPUTS.items():
        parser.add_argument(f"--{name}", help=text)
    options = parser.parse_args(argv)
    unknown = [name for name in options.plots if name not in PLOTS]
    if unknown:
        parser.error(f"no plot named {', '.join(unknown)} (choose from {', '.join(PLOTS)})")
    options.corners = [corner for corner in options.corners.split(",") if corner]
    if not options.corners:
        parser.error("--corners names no corner")
    return options


def main(argv):
    options = arguments(argv)
    os.makedirs(options.out, exist_ok=True)

    # every plot is tried, so one bad input does not hide the state of the others
    failed = []
    for name in options.plots or list(PLOTS):
        try:
            PLOTS[name](options)
        except PlotError as error:
            print(f"plots.py: {name}.png not made: {error}", file=sys.stderr)
            failed.append(name)
    if failed:
        print(f"plots.py: {len(failed)} plots not made: {', '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
