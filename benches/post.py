"""SAVIR bench figures from the data that each deck writes"""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import (MeasureError, check_sweep, compliance_floor, copy_errors_pct, drift_pct, first_fall,
                     high_intervals, integrated_rms, level_at, outputs_below, peak_db, peak_point, pin_capacitance,
                     read_table, rejection_db, relative_span_pct, settle_time, spot_density, supply_ramps, tian_loop_gain,
                     window_mean, write_csv)

OUTPUTS = ["isnk0", "isnk1", "isnk2", "isnk3", "isrc0", "isrc1"]

# power-down state at the end of every hold of PD_LONG_HOLD or more; the same
# limits stand as the project's own rows in signoff/savir.toml
PD_LONG_HOLD = 10e-6

# keep clear of each PD edge, which the PD buffer answers before its 50% point
PD_GUARD = 100e-9

# and clear of each supply fall, which the outputs follow at once through their capacitance
SUPPLY_GUARD = 100e-9
PD_OUTPUT_LIMIT = 10e-9
PD_SUPPLY_LIMIT = 0.5e-6

# spread that the sink row allows, for the compliance floor
SINK_SPREAD_PCT = 2.0

# an output below half its 1.00 uA value means the core is not running
RUNNING_FLOOR = 0.5e-6

# band of the supply rejection and noise curves
CURVE_START = 10.0
CURVE_STOP = 100e6
CURVE_PER_DECADE = 10
SPOT_FREQUENCY = 1e3

# spot frequencies of the supply rejection, and of the pin capacitance run
REJECTION_SPOTS = {"100khz": 100e3, "1mhz": 1e6, "10mhz": 10e6, "100mhz": 100e6}
PIN_FREQUENCY = 10e6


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


def core_running(bench, currents):
    """Report the outputs of a core that is not running; an upper-limit figure means nothing then."""
    dead = outputs_below(currents, RUNNING_FLOOR)
    if dead:
        print(f"post.py {bench}: the core is not running ("
              + ", ".join(f"{name} {currents[name] * 1e6:.3g} uA" for name in dead)
              + "), so no figure is printed", file=sys.stderr)
    return not dead


def iq(folder):
    table = read_table(os.path.join(folder, "iq.dat"), ["time", "isupply"] + OUTPUTS)
    stop = table["time"][-1]
    currents = dict(zip(OUTPUTS, settled_currents(table, stop - 10e-6, stop)))
    if not core_running("iq", currents):
        return
    supply = window_mean(table["time"], table["isupply"], stop - 10e-6, stop)
    emit("iq_ua", (supply - currents["isrc0"] - currents["isrc1"]) * 1e6)


def settling(table, start):
    """Worst settle time and lowest end current over the six outputs, up to the table's end."""
    stop = table["time"][-1]
    worst_settle, lowest_end = 0.0, None
    for name in OUTPUTS:
        final = window_mean(table["time"], table[name], stop - 5e-6, stop)
        if final == 0:
            raise MeasureError(f"{name} rests at zero at the end of the run")
        worst_settle = max(worst_settle, settle_time(table["time"], table[name], start, final))
        lowest_end = final if lowest_end is None else min(lowest_end, final)
    return worst_settle, lowest_end


def startup(folder):
    table = read_table(os.path.join(folder, "startup.dat"), ["time"] + OUTPUTS)
    settle, end = settling(table, 0.0)
    emit("settle_us", settle * 1e6)
    emit("iout_end_ua", end * 1e6)


def startup_cycle(folder):
    """Every ramp after a power-off: settling from the ramp's start, and the current at the end of its window."""
    table = read_table(os.path.join(folder, "startup_cycle.dat"), ["time", "supply"] + OUTPUTS)
    time = table["time"]
    ramps = supply_ramps(time, table["supply"])
    # the power cycles mean nothing unless the part was running before the first of them
    power_off = time[np.argmax(table["supply"] < np.max(table["supply"]) - 1e-3)]
    before = dict(zip(OUTPUTS, settled_currents(table, power_off - 5e-6, power_off)))
    if not core_running("startup_cycle", before):
        raise MeasureError("the part is not running before the first power-off")
    for start, stop in ramps:
        window = time <= stop - SUPPLY_GUARD
        part = {name: values[window] for name, values in table.items()}
        settle, end = settling(part, start)
        emit("settle_us", settle * 1e6)
        emit("iout_end_ua", end * 1e6)


def powerdown(folder):
    """Every PD release: the powered-down state at the end of a long hold, then the settling."""
    table = read_table(os.path.join(folder, "powerdown.dat"), ["time", "pd", "isupply"] + OUTPUTS)
    time = table["time"]
    intervals = high_intervals(time, table["pd"], 0.5 * np.max(table["pd"]))
    if not intervals:
        raise MeasureError("PD never goes high and low again")

    figures = []
    leaking = []
    for number, (rise, fall) in enumerate(intervals):
        # report the powered-down state just before the release of a long hold
        if fall - rise >= PD_LONG_HOLD:
            probe = fall - PD_GUARD
            outputs = {name: abs(float(np.interp(probe, time, table[name]))) for name in OUTPUTS}
            supply = abs(float(np.interp(probe, time, table["isupply"])))
            emit("hold_output_na", max(outputs.values()) * 1e9)
            emit("hold_supply_na", supply * 1e9)
            leaking += [f"{name} {level * 1e9:.3g} nA" for name, level in outputs.items() if level > PD_OUTPUT_LIMIT]
            if supply > PD_SUPPLY_LIMIT:
                leaking.append(f"supply {supply * 1e9:.3g} nA")

        # settle within the window up to the next PD rise
        stop = intervals[number + 1][0] - PD_GUARD if number + 1 < len(intervals) else time[-1]
        window = time <= stop
        part = {name: values[window] for name, values in table.items()}
        figures.append(settling(part, fall))

    # settling means nothing where PD did not power the outputs down
    if leaking:
        print("post.py powerdown: power-down leaves current flowing (" + ", ".join(leaking)
              + "), so no settle figures are printed", file=sys.stderr)
        return
    for settle, end in figures:
        emit("settle_us", settle * 1e6)
        emit("iout_end_ua", end * 1e6)


def sense(folder):
    """Sense-node discharge after a long PD hold, then the settled sink current against the core's."""
    table = read_table(os.path.join(folder, "sense.dat"), ["time", "pd", "vdd", "sense", "isink", "icore"])
    time = table["time"]
    intervals = high_intervals(time, table["pd"], 0.5 * np.max(table["pd"]))
    if len(intervals) != 1:
        raise MeasureError(f"PD is released {len(intervals)} times, not once")

    # discharge to half the supply, where the injector is well on
    release = intervals[0][1]
    half = 0.5 * float(np.interp(release, time, table["vdd"]))
    emit("discharge_us", first_fall(time, table["sense"], release, half) * 1e6)

    # compare the settled currents
    stop = time[-1]
    sink = window_mean(time, table["isink"], stop - 10e-6, stop)
    core = window_mean(time, table["icore"], stop - 10e-6, stop)
    if core <= 0:
        raise MeasureError(f"the core current is {core:g} A at the end of the run")
    emit("sink_na", sink * 1e9)
    emit("core_ua", core * 1e6)
    emit("sink_ratio", sink / core)


def supply(folder):
    table = read_table(os.path.join(folder, "supply.dat"), ["vdd"] + OUTPUTS)
    for name in OUTPUTS:
        emit("change_pct", relative_span_pct(table["vdd"], table[name], 1.80))


def sink(folder):
    names = ["isnk0", "isnk1", "isnk2", "isnk3"]
    table = read_table(os.path.join(folder, "sink.dat"), ["vout"] + names)
    for name in names:
        emit("spread_pct", relative_span_pct(table["vout"], table[name], 0.85))


def sink_floor(folder):
    names = ["isnk0", "isnk1", "isnk2", "isnk3"]
    table = read_table(os.path.join(folder, "sink_floor.dat"), ["vout"] + names)
    for name in names:
        emit("floor_v", compliance_floor(table["vout"], table[name], 0.85, SINK_SPREAD_PCT))


def gm(folder):
    table = read_table(os.path.join(folder, "gm.dat"), ["temp", "gm"])
    emit("drift_pct", drift_pct(table["temp"], table["gm"], 27.0))
    reference = table["gm"][np.isclose(table["temp"], 27.0)][0]
    emit("gm_us", reference * 1e6)


def stability(folder):
    operating = read_table(os.path.join(folder, "stability_op.dat"), OUTPUTS)
    if not core_running("stability", {name: float(operating[name][0]) for name in OUTPUTS}):
        return
    columns = ["frequency", "v_re", "v_im", "i_re", "i_im"]
    runs = []
    for name in ("tian_voltage.dat", "tian_current.dat"):
        table = read_table(os.path.join(folder, name), columns)
        runs.append((table["v_re"] + 1j * table["v_im"], table["i_re"] + 1j * table["i_im"]))
    emit("loop_gain_db", peak_db(tian_loop_gain(*runs)))


def operating_currents(path):
    """Output currents at the operating point; a curve of a core that is not running is refused."""
    operating = read_table(path, OUTPUTS)
    currents = {name: abs(float(operating[name][0])) for name in OUTPUTS}
    dead = outputs_below(currents, RUNNING_FLOOR)
    if dead:
        raise MeasureError("the core is not running (" + ", ".join(f"{name} {currents[name] * 1e6:.3g} uA"
                                                                 for name in dead) + ")")
    return currents


def psrr(folder):
    currents = operating_currents(os.path.join(folder, "psrr_op.dat"))
    supply = float(read_table(os.path.join(folder, "psrr_op.dat"), ["vdd"])["vdd"][0])
    table = read_table(os.path.join(folder, "psrr_ac.dat"),
                       ["frequency", "vdd_re", "vdd_im", "isnk0_re", "isnk0_im", "isrc0_re", "isrc0_im"])
    frequency = table["frequency"]
    check_sweep(frequency, CURVE_START, CURVE_STOP, CURVE_PER_DECADE)

    # compute the relative rejection of each output
    ripple = table["vdd_re"] + 1j * table["vdd_im"]
    curves = {}
    for name in ("isnk0", "isrc0"):
        output = table[f"{name}_re"] + 1j * table[f"{name}_im"]
        curves[name] = rejection_db(currents[name], supply, output, ripple)
    write_csv(os.path.join(folder, "psrr.csv"),
              {"freq_hz": frequency, "isnk0_db": curves["isnk0"], "isrc0_db": curves["isrc0"]})
    print(f"post.py psrr: wrote {os.path.join(folder, 'psrr.csv')}", file=sys.stderr)

    # read each pin's capacitance before any figure is printed
    capacitances = {}
    for name in OUTPUTS:
        pin = read_table(os.path.join(folder, f"psrr_pin_{name}.dat"), ["frequency", "y_re", "y_im"])
        if len(pin["frequency"]) != 1 or not np.isclose(pin["frequency"][0], PIN_FREQUENCY, rtol=1e-6):
            raise MeasureError(f"psrr_pin_{name}.dat is not one point at {PIN_FREQUENCY:g} Hz")
        capacitances[name] = pin_capacitance(PIN_FREQUENCY, pin["y_re"][0] + 1j * pin["y_im"][0])

    for name, curve in curves.items():
        worst, where = peak_point(frequency, curve)
        emit(f"psrr_lf_{name}_db", curve[0])
        for label, spot in REJECTION_SPOTS.items():
            emit(f"psrr_{label}_{name}_db", level_at(frequency, curve, spot))
        emit(f"psrr_max_{name}_db", worst)
        emit(f"psrr_max_{name}_hz", where)
        if where == frequency[-1]:
            print(f"post.py psrr: {name} is worst at the top of the sweep and may rise further", file=sys.stderr)
    for name, capacitance in capacitances.items():
        emit(f"cout_{name}_ff", capacitance * 1e15)


def noise(folder):
    operating_currents(os.path.join(folder, "noise_op.dat"))
    densities = {}
    frequency = None
    for name in ("isnk0", "isrc0"):
        table = read_table(os.path.join(folder, f"noise_{name}.dat"), ["frequency", name])
        if frequency is not None and (len(table["frequency"]) != len(frequency)
                                      or not np.allclose(table["frequency"], frequency, rtol=1e-9)):
            raise MeasureError(f"noise_{name}.dat is on another frequency grid")
        frequency = table["frequency"]
        densities[name] = table[name]
    check_sweep(frequency, CURVE_START, CURVE_STOP, CURVE_PER_DECADE)

    write_csv(os.path.join(folder, "noise.csv"),
              {"freq_hz": frequency, "isnk0_a_per_rthz": densities["isnk0"], "isrc0_a_per_rthz": densities["isrc0"]})
    print(f"post.py noise: wrote {os.path.join(folder, 'noise.csv')}", file=sys.stderr)

    # print the spot noise and the rms over the whole band
    band = (frequency >= CURVE_START * (1 - 1e-9)) & (frequency <= CURVE_STOP * (1 + 1e-9))
    for name, density in densities.items():
        emit(f"noise_1khz_{name}_pa_per_rthz", spot_density(frequency, density, SPOT_FREQUENCY) * 1e12)
        emit(f"noise_rms_{name}_na", integrated_rms(frequency[band], density[band]) * 1e9)


BENCHES = {name: globals()[name] for name in
           ("function", "mismatch", "iq", "startup", "startup_cycle", "powerdown", "sense", "supply", "sink", "sink_floor",
            "gm", "stability", "psrr", "noise")}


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
