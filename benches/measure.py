"""SAVIR bench measurements"""

import math

import numpy as np


class MeasureError(Exception):
    pass


def read_table(path, columns):
    """Read an ngspice wrdata file written with wr_vecnames and wr_singlescale."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None
    if len(lines) < 2:
        raise MeasureError(f"{path} holds no data rows")

    header = lines[0]
    missing = [name for name in columns if name not in header]
    if missing:
        raise MeasureError(f"{path} lacks the columns {', '.join(missing)} (has {', '.join(header)})")

    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields where the header has {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in '{' '.join(fields)}'") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        row, column = (int(index) for index in np.argwhere(~np.isfinite(data))[0])
        raise MeasureError(f"{path}:{row + 2}: {header[column]} is {data[row, column]}, not a finite number")
    return {name: data[:, header.index(name)] for name in columns}


def window_mean(time, value, start, stop):
    """Time-weighted mean of a waveform over [start, stop]."""
    if stop <= start:
        raise MeasureError("the averaging window is empty")
    if time[0] > start or time[-1] < stop:
        raise MeasureError(f"the waveform ({time[0]:g} to {time[-1]:g} s) does not cover {start:g} to {stop:g} s")
    grid = np.linspace(start, stop, 2001)
    return float(np.mean(np.interp(grid, time, value)))


def settle_time(time, value, start, final, tolerance=0.01):
    """Time from start until the waveform last enters, and stays in, final +/- tolerance * |final|.

    A waveform still outside its band at its last sample reads as the whole window, a lower
    bound on its settling that fails any limit shorter than the window.
    """
    if final == 0:
        raise MeasureError("settling is undefined for a final value of zero")
    band = tolerance * abs(final)
    after = time >= start
    if not np.any(after):
        raise MeasureError(f"the waveform ends before {start:g} s")
    t = time[after]
    outside = np.abs(value[after] - final) > band
    if not np.any(outside):
        return 0.0
    last = int(np.nonzero(outside)[0][-1])
    if last == len(t) - 1:
        return float(t[-1] - start)
    # interpolate the crossing into the band
    v0, v1 = value[after][last], value[after][last + 1]
    edge = final + band if v0 > final else final - band
    fraction = (v0 - edge) / (v0 - v1) if v1 != v0 else 1.0
    crossing = t[last] + min(max(fraction, 0.0), 1.0) * (t[last + 1] - t[last])
    return float(crossing - start)


def high_intervals(time, signal, threshold):
    """(rise, fall) times of every interval where the signal is above threshold.

    An interval that is high at the start of the run starts at its first sample.
    A signal still high at the end of the run is an error, because that interval has no release.
    """
    high = np.asarray(signal) > threshold
    if high[-1]:
        raise MeasureError("the signal is still high at the end of the run")
    intervals = []
    rise = time[0] if high[0] else None
    for index in range(1, len(high)):
        if high[index] and not high[index - 1]:
            rise = _crossing(time, signal, index, threshold)
        elif high[index - 1] and not high[index]:
            intervals.append((rise, _crossing(time, signal, index, threshold)))
    return intervals


def supply_ramps(time, supply, level=1e-3):
    """(start, stop) of every ramp from 0 V: from the time the supply leaves `level` upward, to the
    time it next falls from within `level` of its full value, or to the run's end.

    A run in which the supply never rests at 0 V has no ramp and is an error, as is one whose
    supply is not up to its full value at the start of the run.
    """
    time = np.asarray(time, dtype=float)
    supply = np.asarray(supply, dtype=float)
    full = float(np.max(supply))
    if full <= level:
        raise MeasureError("the supply never rises")
    if supply[0] < full - level:
        raise MeasureError("the supply is not up at the start of the run")
    ramps = []
    start = None
    for index in range(1, len(supply)):
        if supply[index - 1] <= level < supply[index]:
            start = _crossing(time, supply, index, level)
        elif start is not None and supply[index - 1] >= full - level > supply[index]:
            ramps.append((start, _crossing(time, supply, index, full - level)))
            start = None
    if start is not None:
        ramps.append((start, float(time[-1])))
    if not ramps:
        raise MeasureError("the supply never ramps from 0 V")
    return ramps


def first_fall(time, signal, start, threshold):
    """Time from start until the signal first falls to threshold or below.

    A signal already at or below threshold at start reads zero. One that never falls is an
    error, because the run then shows no discharge at all.
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    after = np.nonzero(time >= start)[0]
    if len(after) == 0:
        raise MeasureError(f"the waveform ends before {start:g} s")
    below = signal[after] <= threshold
    if not np.any(below):
        raise MeasureError(f"the signal never falls to {threshold:g} after {start:g} s")
    index = int(after[np.argmax(below)])
    if index == after[0]:
        return 0.0
    return _crossing(time, signal, index, threshold) - start


def _crossing(time, signal, index, threshold):
    v0, v1 = signal[index - 1], signal[index]
    return float(time[index - 1] + (threshold - v0) / (v1 - v0) * (time[index] - time[index - 1]))


def relative_span_pct(x, value, x_ref):
    """(max - min) of value, in percent of its value at x_ref."""
    if not (min(x) <= x_ref <= max(x)):
        raise MeasureError(f"the reference point {x_ref:g} lies outside the sweep {min(x):g} to {max(x):g}")
    order = np.argsort(x)
    reference = float(np.interp(x_ref, np.asarray(x)[order], np.asarray(value)[order]))
    if reference == 0:
        raise MeasureError("the value at the reference point is zero")
    return float(100 * (np.max(value) - np.min(value)) / abs(reference))


def compliance_floor(x, value, x_ref, limit_pct):
    """Lowest sweep point from which (max - min) up to the top of the sweep stays within
    limit_pct of the value at x_ref.

    A sweep that already meets the limit at its lowest point does not reach the floor, which
    is an error, because the true floor lies somewhere below it.
    """
    order = np.argsort(x)
    x = np.asarray(x, dtype=float)[order]
    value = np.asarray(value, dtype=float)[order]
    if not (x[0] <= x_ref <= x[-1]):
        raise MeasureError(f"the reference point {x_ref:g} lies outside the sweep {x[0]:g} to {x[-1]:g}")
    reference = float(np.interp(x_ref, x, value))
    if reference == 0:
        raise MeasureError("the value at the reference point is zero")

    # span from each point up to the top of the sweep
    highest = np.maximum.accumulate(value[::-1])[::-1]
    lowest = np.minimum.accumulate(value[::-1])[::-1]
    within = 100 * (highest - lowest) / abs(reference) <= limit_pct
    if within[0]:
        raise MeasureError(f"the sweep from {x[0]:g} already stays within {limit_pct:g}%, so it does not reach the floor")
    return float(x[np.nonzero(~within)[0][-1] + 1])


def drift_pct(x, value, x_ref):
    """Largest deviation from the value at x_ref, in percent; x_ref must be a grid point."""
    x = np.asarray(x)
    hits = np.nonzero(np.isclose(x, x_ref, rtol=0, atol=1e-9))[0]
    if len(hits) != 1:
        raise MeasureError(f"the grid holds {x_ref:g} {len(hits)} times, not once")
    reference = float(value[hits[0]])
    if reference == 0:
        raise MeasureError("the value at the reference point is zero")
    return float(100 * np.max(np.abs(np.asarray(value) / reference - 1)))


def copy_errors_pct(currents):
    """Each current against the mean of all, in percent."""
    values = np.asarray(currents, dtype=float)
    mean = float(np.mean(values))
    if mean == 0:
        raise MeasureError("the mean current is zero")
    return [float(100 * abs(value / mean - 1)) for value in values]


def outputs_below(currents, floor):
    """Names of the outputs whose current is below floor, in the order given."""
    if not currents:
        raise MeasureError("no output currents to check")
    return [name for name, value in currents.items() if not value >= floor]


def tian_loop_gain(voltage_run, current_run):
    """Loop gain from Tian's two injections.

    Each run is a pair (v, i) of complex arrays over frequency: the node voltage at the
    probe and the current through its voltage source. The voltage run drives the probe's
    series source, the current run its shunt source.
    """
    v1, i1 = (np.asarray(part, dtype=complex) for part in voltage_run)
    v2, i2 = (np.asarray(part, dtype=complex) for part in current_run)
    if not (len(v1) == len(i1) == len(v2) == len(i2)) or len(v1) == 0:
        raise MeasureError("the two injection runs differ in length or are empty")
    denominator = 2 * (i1 * v2 - v1 * i2) + v1 + i2
    return -1 / (1 - 1 / denominator)


def peak_db(gain):
    magnitude = np.abs(np.asarray(gain))
    if len(magnitude) == 0 or not np.all(np.isfinite(magnitude)):
        raise MeasureError("the loop gain is empty or not finite")
    return float(20 * math.log10(np.max(magnitude)))


def check_sweep(frequency, start, stop, per_decade):
    """The frequency grid rises, covers start to stop and has at least per_decade points a decade."""
    frequency = np.asarray(frequency, dtype=float)
    if len(frequency) < 2 or not np.all(np.diff(frequency) > 0):
        raise MeasureError("the frequency grid does not rise")
    if not (math.isclose(frequency[0], start, rel_tol=1e-6) or frequency[0] < start):
        raise MeasureError(f"the sweep starts at {frequency[0]:g} Hz, above {start:g} Hz")
    if not (math.isclose(frequency[-1], stop, rel_tol=1e-6) or frequency[-1] > stop):
        raise MeasureError(f"the sweep stops at {frequency[-1]:g} Hz, below {stop:g} Hz")
    widest = float(np.max(np.diff(np.log10(frequency))))
    if widest > 1 / per_decade + 1e-9:
        raise MeasureError(f"the sweep has a step of {widest:.3g} decades, wider than 1/{per_decade:g}")


def rejection_db(current, supply, current_ripple, supply_ripple):
    """Relative supply rejection, 20 log10(|dI/I| / |dV/V|), at each frequency.

    current and supply are the operating-point values, the ripples complex small-signal arrays.
    """
    if current == 0 or supply == 0:
        raise MeasureError("the operating-point current or supply is zero")
    ripple = np.abs(np.asarray(supply_ripple, dtype=complex))
    if not np.all(ripple > 0):
        raise MeasureError("the supply ripple is zero at some frequency")
    relative = (np.abs(np.asarray(current_ripple, dtype=complex)) / abs(current)) / (ripple / abs(supply))
    with np.errstate(divide="ignore"):
        return 20 * np.log10(relative)


def peak_point(x, value):
    """Largest value and the x at which it occurs."""
    value = np.asarray(value, dtype=float)
    if len(value) == 0 or not np.all(np.isfinite(value)):
        raise MeasureError("the curve is empty or not finite")
    index = int(np.argmax(value))
    return float(value[index]), float(np.asarray(x)[index])


def spot_density(frequency, density, at):
    """Density at one frequency, interpolated on log-log axes."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if not (frequency[0] <= at <= frequency[-1]):
        raise MeasureError(f"{at:g} Hz lies outside the sweep {frequency[0]:g} to {frequency[-1]:g} Hz")
    if not np.all(density > 0):
        raise MeasureError("the noise density is not positive everywhere")
    return float(np.exp(np.interp(math.log(at), np.log(frequency), np.log(density))))


def level_at(frequency, level_db, at):
    """Level in dB at one frequency, interpolated against log frequency."""
    frequency = np.asarray(frequency, dtype=float)
    level_db = np.asarray(level_db, dtype=float)
    if not (frequency[0] * (1 - 1e-9) <= at <= frequency[-1] * (1 + 1e-9)):
        raise MeasureError(f"{at:g} Hz lies outside the sweep {frequency[0]:g} to {frequency[-1]:g} Hz")
    if not np.all(np.isfinite(level_db)):
        raise MeasureError("the curve is not finite")
    return float(np.interp(math.log(at), np.log(frequency), level_db))


def pin_capacitance(frequency, admittance):
    """Capacitance of a pin from its complex admittance at one frequency."""
    admittance = complex(admittance)
    if not frequency > 0 or not np.isfinite(admittance):
        raise MeasureError(f"no admittance at {frequency:g} Hz")
    capacitance = admittance.imag / (2 * math.pi * frequency)
    if capacitance <= 0:
        raise MeasureError(f"the pin is not capacitive at {frequency:g} Hz ({admittance:.3g} S)")
    return capacitance


def integrated_rms(frequency, density):
    """Root of the integral of density squared over the sweep.

    Each step is integrated as a power law between its end points, which is exact for white
    and 1/f noise and needs no fine grid.
    """
    frequency = np.asarray(frequency, dtype=float)
    power = np.asarray(density, dtype=float) ** 2
    if len(frequency) < 2 or not np.all(np.diff(frequency) > 0):
        raise MeasureError("the frequency grid does not rise")
    if not np.all(power > 0) or not np.all(np.isfinite(power)):
        raise MeasureError("the noise density is not positive and finite everywhere")
    total = 0.0
    for f0, f1, p0, p1 in zip(frequency[:-1], frequency[1:], power[:-1], power[1:]):
        ratio = f1 / f0
        slope = math.log(p1 / p0) / math.log(ratio)
        if abs(slope + 1) < 1e-9:
            total += p0 * f0 * math.log(ratio)
        else:
            total += p0 * f0 * (ratio ** (slope + 1) - 1) / (slope + 1)
    return math.sqrt(total)


def write_csv(path, columns):
    """Write equal-length columns, given as a dict of name to values, with a header line."""
    names = list(columns)
    lengths = {len(values) for values in columns.values()}
    if len(lengths) != 1:
        raise MeasureError(f"the columns of {path} differ in length")
    with open(path, "w") as handle:
        handle.write(",".join(names) + "\n")
        for row in zip(*columns.values()):
            handle.write(",".join(f"{value:.6e}" for value in row) + "\n")
