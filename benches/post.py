"""SAVIR bench figures from the data that each deck writes"""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import (MeasureError, copy_errors_pct, drift_pct, peak_db, read_table,
                     relative_span_pct, settle_time, tian_loop_gain, window_mean)

OUTPUTS = ["isnk0", "isnk1", "isnk2", "isnk3", "isrc0", "isrc1"]

# power-down leakage limits, checked at the end of every PD hold
PD_OUTPUT_LIMIT = 10e-9
PD_SUPPLY_LIMIT = 0.5e-6


def emit(name, value):
    print(f"{name} = {value:.6g}")


def settled_currents(table, start, stop):
    return [window_mean(table["time"], table[name], start, stop) for name in OUTPUTS]


def function(folder):
    table = read_table(os.path.join(folder, "function.dat"), ["time"] + OUTPUTS)
    stop = table["time"][-1]
    currents = settled_currents(table, stop - 10e-6, stop)
    for name, current in zip(OUTPUTS, currents):
        emit("iout_ua", current * 1e6)
    for error in copy_errors_pct(currents):
        emit("copy_error_pct", error)


def mismatch(folder):
    table = read_table(os.path.join(folder, "mismatch.dat"), ["time", "isnk0"])
    stop = table["time"][-1]
    emit("iout_ua", window_mean(table["time"], table["isnk0"], stop - 10e-6, stop) * 1e6)


def iq(folder):
    table = read_table(os.path.join(folder, "iq.dat"), ["time", "isupply", "isrc0", "isrc1"])
    stop = table["time"][-1]
    supply, source0, source1 = (window_mean(table["time"], table[name], stop - 10e-6, stop)
                                for name in ("isupply", "isrc0", "isrc1"))
    emit("iq_ua", (supply - source0 - source1) * 1e6)


def settling(table, start, stop):
    """Worst settle time and lowest end current over the six outputs."""
    worst_settle, lowest_end = 0.0, None
    for name in OUTPUTS:
        final = window_mean(table["time"], table[name], stop - 5e-6, stop)
        worst_settle = max(worst_settle, settle_time(table["time"], table[name], start, final))
        lowest_end = final if lowest_end is None else min(lowest_end, final)
    return worst_settle, lowest_end


def startup(folder):
    table = read_table(os.path.join(folder, "startup.dat"), ["time"] + OUTPUTS)
    settle, end = settling(table, 0.0, table["time"][-1])
    emit("settle_us", settle * 1e6)
    emit("iout_end_ua", end * 1e6)


def powerdown(folder):
    """Each release in events.dat: the PD-high state before it, then the settling after it."""
    table = read_table(os.path.join(folder, "powerdown.dat"), ["time", "isupply"] + OUTPUTS)
    events = read_table(os.path.join(folder, "events.dat"), ["hold_end", "window_end"])
    figures = []
    for hold_end, window_end in zip(events["hold_end"], events["window_end"]):
        leaking = []
        for name in OUTPUTS:
            level = abs(float(np.interp(hold_end, table["time"], table[name])))
            if level > PD_OUTPUT_LIMIT:
                leaking.append(f"{name} {level * 1e9:.3g} nA")
        supply = abs(float(np.interp(hold_end, table["time"], table["isupply"])))
        if supply > PD_SUPPLY_LIMIT:
            leaking.append(f"supply {supply * 1e9:.3g} nA")
        if leaking:
            raise MeasureError(f"power-down at {hold_end * 1e6:.4g} us leaves current flowing: "
                               + ", ".join(leaking))
        window = table["time"] <= window_end
        part = {name: values[window] for name, values in table.items()}
        figures.append(settling(part, hold_end, window_end))
    for settle, end in figures:
        emit("settle_us", settle * 1e6)
        emit("iout_end_ua", end * 1e6)


def supply(folder):
    table = read_table(os.path.join(folder, "supply.dat"), ["vdd"] + OUTPUTS)
    for name in OUTPUTS:
        emit("change_pct", relative_span_pct(table["vdd"], table[name], 1.80))


def sink(folder):
    names = ["isnk0", "isnk1", "isnk2", "isnk3"]
    table = read_table(os.path.join(folder, "sink.dat"), ["vout"] + names)
    for name in names:
        emit("spread_pct", relative_span_pct(table["vout"], table[name], 0.85))


def gm(folder):
    table = read_table(os.path.join(folder, "gm.dat"), ["temp", "gm"])
    emit("drift_pct", drift_pct(table["temp"], table["gm"], 27.0))
    reference = table["gm"][np.isclose(table["temp"], 27.0)][0]
    emit("gm_us", reference * 1e6)


def stability(folder):
    columns = ["frequency", "v_re", "v_im", "i_re", "i_im"]
    runs = []
    for name in ("tian_voltage.dat", "tian_current.dat"):
        table = read_table(os.path.join(folder, name), columns)
        runs.append((table["v_re"] + 1j * table["v_im"], table["i_re"] + 1j * table["i_im"]))
    emit("loop_gain_db", peak_db(tian_loop_gain(*runs)))


BENCHES = {name: globals()[name] for name in
           ("function", "mismatch", "iq", "startup", "powerdown", "supply", "sink", "gm", "stability")}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: post.py {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("post.py: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        BENCHES[argv[1]](folder)
    except MeasureError as error:
        print(f"post.py {argv[1]}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
