"""SAVIR trim search"""

import argparse
import os
import queue
import re
import subprocess
import sys
import threading

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)

from measure import MeasureError, drift_pct, read_table, relative_span_pct, window_mean  # noqa: E402

OUTPUTS = ["isnk0", "isnk1", "isnk2", "isnk3", "isrc0", "isrc1"]
TARGET = 1.00e-6

# TRIM4 is the sign bit of c = -16 TRIM4 + 8 TRIM3 + 4 TRIM2 + 2 TRIM1 + TRIM0
BITS = 5
LOWEST = -(1 << (BITS - 1))
HIGHEST = (1 << (BITS - 1)) - 1

# codes whose drift and supply change are printed besides the chosen one
SHOWN = {"00000": 0, "11111": -1, "10000": LOWEST, "01111": HIGHEST}

SEARCH_TEMP = 27

# PD released at 2 us; the outputs are read over the last 10 us, and the 10 us before
# must agree within SETTLED, or the run was not long enough
RELEASE = 2e-6
STOP = 120e-6
STEP = 1e-6
WINDOW = 10e-6
SETTLED = 2e-4

# gm sweep of the gm bench, with 27 C on its grid
GM_TEMPS = list(range(-40, 27, 5)) + [27] + list(range(30, 126, 5))

# supply sweep of the supply bench, at the temperature ends of its row
SUPPLY_LOW, SUPPLY_HIGH, SUPPLY_STEP, SUPPLY_REFERENCE = 1.62, 1.98, 0.01, 1.80
SUPPLY_TEMPS = [-40, 125]

# replica gm at tt, 1.8 V, 27 C and code 00000, without mismatch, from this bench's own tt run;
# the tt run fails when the circuit no longer gives it
GM_TT = 22.9727e-6
GM_TT_TOLERANCE = 1e-3

# an output below half its value means the core is not running
RUNNING_FLOOR = 0.5e-6

# the chosen code's transient is run again last; a changed mismatch sample would move it
REPEAT_TOLERANCE = 1e-4

COMMAND_TIMEOUT = 600

# ngspice output lines that void a run
FAILURE = re.compile(r"^\s*error|aborted|interrupted|timestep too small|unrecognized parameter|unknown parameter|"
                     r"too (many|few) parameters|no such (vector|device|parameter)|singular matrix|cannot open|"
                     r"could not find|no circuit|any circuits loaded|zero length|invalid", re.I)


class BenchError(Exception):
    pass


def report(text):
    print(f"trim bench: {text}", file=sys.stderr, flush=True)


def emit(name, value):
    print(f"{name} = {value:.6g}", flush=True)


# codes

def code_bits(code):
    """TRIM0 to TRIM4 of a code, least significant bit first."""
    if not LOWEST <= code <= HIGHEST:
        raise BenchError(f"code {code} lies outside {LOWEST} to {HIGHEST}")
    return [(code >> bit) & 1 for bit in range(BITS)]


def code_name(code):
    """The code as its pins read, TRIM4 first (c = -16 is 10000)."""
    return "".join(str(bit) for bit in reversed(code_bits(code)))


def code_value(bits):
    """c from TRIM0 to TRIM4."""
    if len(bits) != BITS or any(bit not in (0, 1) for bit in bits):
        raise BenchError(f"{bits} is not {BITS} bits")
    return sum(bit << number for number, bit in enumerate(bits[:-1])) - (bits[-1] << (BITS - 1))


# search

class SearchResult:
    def __init__(self, code, current, end, monotonic, measured):
        self.code = code
        self.current = current
        self.end = end
        self.monotonic = monotonic
        self.measured = measured


def search(measure, target, lowest=LOWEST, highest=HIGHEST):
    """Code whose current lies closest to target, for a current monotonic in the code.

    measure(code) returns the current. The two end codes give the direction, a bisection
    brackets the target between two neighbouring codes, and the chosen code's own neighbours
    are read to confirm it. end is "low" or "high" where the target lies outside the range.
    """
    measured = {}

    def current(code):
        if code not in measured:
            measured[code] = measure(code)
        return measured[code]

    def error(code):
        return abs(current(code) - target)

    low, high = current(lowest), current(highest)
    if low == high:
        raise BenchError(f"the current does not move with the code ({low:.6g} at both ends)")
    falling = low > high

    # True where the code lies on the low-code side of the target
    def before(code):
        return current(code) > target if falling else current(code) < target

    if not before(lowest):
        code, end = lowest, "low"
    elif before(highest):
        code, end = highest, "high"
    else:
        end = None
        below, above = lowest, highest
        while above - below > 1:
            middle = (below + above) // 2
            if before(middle):
                below = middle
            else:
                above = middle
        code = below if error(below) <= error(above) else above

    # read the neighbours, which a monotonic ladder never brings closer
    neighbours = [number for number in (code - 1, code + 1) if lowest <= number <= highest]
    ordered = sorted([code] + neighbours)
    steps = np.diff([current(number) for number in ordered])
    monotonic = bool(np.all(steps < 0) if falling else np.all(steps > 0))
    best = min([code] + neighbours, key=error)
    if best != code:
        code, end = best, None
    return SearchResult(code, current(code), end, monotonic, measured)


# ngspice session

class Session:
    """One ngspice process in pipe mode, so that every step keeps the run's mismatch sample."""

    def __init__(self, folder, deck_text, name="trim"):
        self.folder = folder
        self.deck = os.path.join(folder, f"{name}.sp")
        self.log_path = os.path.join(folder, f"{name}.log")
        with open(self.deck, "w") as handle:
            handle.write(deck_text)
        self.log = open(self.log_path, "w")
        self.count = 0
        try:
            self.process = subprocess.Popen(["ngspice", "-p", self.deck], cwd=folder, stdin=subprocess.PIPE,
                                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                                            bufsize=1)
        except FileNotFoundError:
            raise BenchError("ngspice is not on PATH") from None
        self.lines = queue.Queue()
        threading.Thread(target=self._read, daemon=True).start()
        self.command(["set num_threads=1", "set nomoremode"])

    def _read(self):
        for line in self.process.stdout:
            self.lines.put(line)
        self.lines.put(None)

    def command(self, lines, timeout=COMMAND_TIMEOUT):
        """Send control lines and return ngspice's output up to a marker echoed after them."""
        self.count += 1
        marker = f"trim_bench_done_{self.count}"
        try:
            self.process.stdin.write("".join(line + "\n" for line in lines) + f"echo {marker}\n")
            self.process.stdin.flush()
        except (BrokenPipeError, OSError):
            raise BenchError(f"ngspice quit before '{lines[0]}'{self._cause(self._rest())}; "
                             f"see {self.log_path}") from None
        output = []
        while True:
            try:
                line = self.lines.get(timeout=timeout)
            except queue.Empty:
                self.close()
                raise BenchError(f"ngspice ran past {timeout} s on '{lines[0]}'; see {self.log_path}") from None
            if line is None:
                self.log.flush()
                raise BenchError(f"ngspice quit during '{lines[0]}'{self._cause(output)}; see {self.log_path}")
            self.log.write(line)
            if line.strip() == marker:
                break
            output.append(line)
        self.log.flush()
        failures = [line.strip() for line in output if FAILURE.search(line)]
        if failures:
            raise BenchError(f"ngspice reported '{failures[0]}' during '{lines[0]}'; see {self.log_path}")
        return output

    def _rest(self):
        """What ngspice wrote before it quit, up to the end of its output."""
        output = []
        while True:
            try:
                line = self.lines.get(timeout=30)
            except queue.Empty:
                break
            if line is None:
                break
            self.log.write(line)
            output.append(line)
        self.log.flush()
        return output

    @staticmethod
    def _cause(output):
        failures = [line.strip() for line in output if FAILURE.search(line)]
        return f", reporting '{failures[0]}'" if failures else ""

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.flush()
                self.process.wait(timeout=30)
            except (BrokenPipeError, OSError, subprocess.TimeoutExpired):
                self.process.kill()
                self.process.wait()
        self.log.close()


def deck_text(header, netlist):
    include = os.path.join(ROOT, "benches", "include")
    return f"""SAVIR trim search
.include {header}
.include {netlist}
.include {include}/dut.sp
.include {include}/sink_loads.sp

* supply through its source resistance
vsup vsup 0 {{vdd}}
rsup vsup vdd 10
vss vss 0 0
vld vdd vload 0

* PD held high from the start and released with a 1 ns edge at 2 us; pdhold=0 keeps it low
.param pdhold=1
vpd pdsrc 0 pwl(0 {{pdhold*vdd}} {RELEASE:g} {{pdhold*vdd}} {RELEASE + 1e-9:g} 0)
rpd pdsrc pd 1k

* small-signal current into VGM
iinj 0 vgm dc 0 ac 1

.save vm0#branch vm1#branch vm2#branch vm3#branch vm4#branch vm5#branch v(vgm) v(vsup)
.end
"""


# readers

def fresh(path):
    if os.path.exists(path):
        os.remove(path)
    return path


def read(path, columns):
    try:
        return read_table(path, columns)
    except MeasureError as error:
        raise BenchError(str(error)) from None


def settled_outputs(path):
    """Each output's mean over the last WINDOW of a transient, checked against the WINDOW before."""
    table = read(path, ["time"] + OUTPUTS)
    time = table["time"]
    stop = time[-1]
    if stop < STOP * (1 - 1e-6):
        raise BenchError(f"{path} ends at {stop * 1e6:.4g} us, before {STOP * 1e6:g} us")
    currents = {}
    for name in OUTPUTS:
        try:
            last = window_mean(time, table[name], stop - WINDOW, stop)
            before = window_mean(time, table[name], stop - 2 * WINDOW, stop - WINDOW)
        except MeasureError as error:
            raise BenchError(f"{path}: {error}") from None
        if not last >= RUNNING_FLOOR:
            raise BenchError(f"{path}: {name} ends at {last * 1e6:.4g} uA, so the core is not running")
        if abs(last / before - 1) > SETTLED:
            raise BenchError(f"{path}: {name} moves {abs(last / before - 1) * 100:.3g}% over its last "
                             f"{WINDOW * 1e6:g} us, so it has not settled")
        currents[name] = last
    return currents


def gm_sweep(path):
    """Replica gm against temperature, with every output running at each point."""
    table = read(path, ["temp", "gm"] + OUTPUTS)
    if len(table["temp"]) != len(GM_TEMPS) or not np.allclose(table["temp"], GM_TEMPS, rtol=0, atol=1e-9):
        raise BenchError(f"{path} holds {len(table['temp'])} temperatures, not the {len(GM_TEMPS)} of the sweep")
    for name in OUTPUTS:
        low = int(np.argmin(table[name]))
        if not table[name][low] >= RUNNING_FLOOR:
            raise BenchError(f"{path}: {name} is {table[name][low] * 1e6:.4g} uA at {table['temp'][low]:g} C, "
                             "so the core is not running")
    if not np.all(table["gm"] > 0):
        raise BenchError(f"{path}: the replica gm is not positive at every temperature")
    return table


def supply_sweep(path):
    """Worst change of any output over the supply sweep, in percent of its value at 1.80 V."""
    table = read(path, ["vdd"] + OUTPUTS)
    count = round((SUPPLY_HIGH - SUPPLY_LOW) / SUPPLY_STEP) + 1
    if len(table["vdd"]) != count:
        raise BenchError(f"{path} holds {len(table['vdd'])} supply points, not {count}")
    worst = 0.0
    for name in OUTPUTS:
        if not np.min(table[name]) >= RUNNING_FLOOR:
            raise BenchError(f"{path}: {name} falls to {np.min(table[name]) * 1e6:.4g} uA, "
                             "so the core is not running")
        try:
            worst = max(worst, relative_span_pct(table["vdd"], table[name], SUPPLY_REFERENCE))
        except MeasureError as error:
            raise BenchError(f"{path}: {error}") from None
    return worst


# simulations

class Bench:
    def __init__(self, session, folder):
        self.session = session
        self.folder = folder
        self.code = None
        self.hold = None
        self.settled = {}

    def set_state(self, code, hold):
        if (code, hold) == (self.code, self.hold):
            return
        bits = code_bits(code)
        lines = [f"alterparam trim{number}={bit}" for number, bit in enumerate(bits)]
        self.session.command(lines + [f"alterparam pdhold={hold}", "reset"])
        self.code, self.hold = code, hold

    def outputs(self, code, again=False):
        """Settled output currents at the code, at 27 C and the corner's supply."""
        if code in self.settled and not again:
            return self.settled[code]
        self.set_state(code, 1)
        path = fresh(os.path.join(self.folder, "trim_tran.dat"))
        lets = [f"let {name} = i(vm{number})" for number, name in enumerate(OUTPUTS)]
        self.session.command([f"option temp={SEARCH_TEMP}", f"tran {STEP:g} {STOP:g}"] + lets +
                             ["set wr_vecnames", "set wr_singlescale",
                              f"wrdata {os.path.basename(path)} {' '.join(OUTPUTS)}", "destroy all"])
        result = settled_outputs(path)
        report(f"code {code_name(code)} (c = {code:+d}): mean output "
               f"{np.mean(list(result.values())) * 1e6:.5f} uA")
        if not again:
            self.settled[code] = result
        return result

    def gm(self, code):
        """Replica gm from -40 to 125 C at the corner's supply, PD low."""
        self.set_state(code, 0)
        path = fresh(os.path.join(self.folder, "trim_gm.dat"))
        count = len(GM_TEMPS)
        columns = ["temp", "gm"] + OUTPUTS
        lines = ["setplot const"] + [f"let {column}_all = vector({count})" for column in columns] + ["let k = 0"]
        lines += [f"foreach t {' '.join(str(temp) for temp in GM_TEMPS)}",
                  "option temp=$t",
                  "op"]
        lines += [f"let {name}_all[k] = i(vm{number})" for number, name in enumerate(OUTPUTS)]
        lines += ["ac lin 1 1 1",
                  "let gm_all[k] = 1 / mag(v(vgm))",
                  "let temp_all[k] = $t",
                  "let k = k + 1",
                  "end",
                  "setplot new"]
        lines += [f"let {column} = const.{column}_all" for column in columns]
        lines += ["set wr_vecnames", "set wr_singlescale", f"wrdata {os.path.basename(path)} {' '.join(columns)}", "destroy all"]
        self.session.command(lines)
        return gm_sweep(path)

    def supply(self, code):
        """Worst supply change of any output at -40 and 125 C, PD low."""
        self.set_state(code, 0)
        worst = 0.0
        for temp in SUPPLY_TEMPS:
            path = fresh(os.path.join(self.folder, f"trim_supply_{temp}.dat"))
            lets = [f"let {name} = i(vm{number})" for number, name in enumerate(OUTPUTS)]
            self.session.command([f"option temp={temp}",
                                  f"dc vsup {SUPPLY_LOW:g} {SUPPLY_HIGH:g} {SUPPLY_STEP:g}",
                                  "let vdd = v(vsup)"] + lets +
                                 ["set wr_vecnames", "set wr_singlescale",
                                  f"wrdata {os.path.basename(path)} vdd {' '.join(OUTPUTS)}", "destroy all"])
            worst = max(worst, supply_sweep(path))
        return worst


# flow

def corner_from_environment():
    names = {"dir": "SIGNOFF_DIR", "header": "SIGNOFF_HEADER", "netlist": "SIGNOFF_NETLIST",
             "vdd": "SIGNOFF_VDD", "name": "SIGNOFF_CORNER"}
    missing = [variable for variable in names.values() if not os.environ.get(variable)]
    if missing:
        raise BenchError(f"run under signoff: {', '.join(missing)} not set")
    corner = {key: os.environ[variable] for key, variable in names.items()}
    corner["vdd"] = float(corner["vdd"])
    corner["seed"] = os.environ.get("SIGNOFF_SEED", "")
    return corner


def trim(bench, search_only):
    """Search the code, then read drift and supply change at the chosen and the shown codes."""
    result = search(lambda code: float(np.mean(list(bench.outputs(code).values()))), TARGET)
    chosen = result.code
    trimmed = bench.outputs(chosen)
    untrimmed = bench.outputs(0)
    if result.end:
        ends = sorted([result.measured[LOWEST], result.measured[HIGHEST]])
        report(f"{TARGET * 1e6:.2f} uA lies outside the ladder's range ({ends[0] * 1e6:.5f} to "
               f"{ends[1] * 1e6:.5f} uA), so the end code {code_name(chosen)} (c = {chosen:+d}) is taken")
    if not result.monotonic:
        report(f"the ladder is not monotonic about code {code_name(chosen)}: "
               + ", ".join(f"c = {number:+d} {result.measured[number] * 1e6:.5f} uA"
                           for number in sorted(result.measured) if abs(number - chosen) <= 1))
    report(f"chose code {code_name(chosen)} (c = {chosen:+d}) after {len(result.measured)} codes")

    figures = []
    figures.append(("code", chosen))
    figures += [(f"trim{number}", bit) for number, bit in enumerate(code_bits(chosen))]
    figures.append(("at_end", 1 if result.end else 0))
    figures.append(("monotonic", 1 if result.monotonic else 0))
    figures.append(("untrimmed_error_pct", (np.mean(list(untrimmed.values())) / TARGET - 1) * 100))
    figures += [("error_pct", (trimmed[name] / TARGET - 1) * 100) for name in OUTPUTS]
    outcome = {"figures": figures, "trimmed": trimmed, "code": chosen}
    if search_only:
        return outcome

    # drift and supply at the chosen code and the shown codes
    codes = {"trimmed": chosen}
    codes.update(SHOWN)
    drift, supply, gm_27, done = {}, {}, {}, {}
    for label, code in codes.items():
        if code in done:
            for values in (drift, supply, gm_27):
                values[label] = values[done[code]]
            continue
        done[code] = label
        table = bench.gm(code)
        drift[label] = drift_pct(table["temp"], table["gm"], 27.0)
        gm_27[label] = float(table["gm"][np.isclose(table["temp"], 27.0)][0])
        supply[label] = bench.supply(code)
        report(f"code {code_name(code)}: gm drift {drift[label]:.4g}%, gm {gm_27[label] * 1e6:.5g} uS at 27 C, "
               f"supply change {supply[label]:.4g}%")

    figures.append(("gm_us", gm_27["trimmed"] * 1e6))
    figures.append(("gm_error_pct", (gm_27["trimmed"] / GM_TT - 1) * 100))
    for label in codes:
        figures.append((f"drift_{label}_pct", drift[label]))
    for label in codes:
        figures.append((f"supply_{label}_pct", supply[label]))
    outcome["gm_reference"] = gm_27["00000"]
    return outcome


def signoff_flow(search_only):
    corner = corner_from_environment()
    report(f"corner {corner['name']}, VDD {corner['vdd']:g} V, search at {SEARCH_TEMP} C"
           + (f", sample {corner['seed']}" if corner["seed"] else ""))
    session = Session(corner["dir"], deck_text(corner["header"], corner["netlist"]))
    try:
        bench = Bench(session, corner["dir"])
        outcome = trim(bench, search_only)

        # run the chosen code again, which a changed mismatch sample would move
        again = bench.outputs(outcome["code"], again=True)
        moved = max(abs(again[name] / outcome["trimmed"][name] - 1) for name in OUTPUTS)
        if moved > REPEAT_TOLERANCE:
            raise BenchError(f"the chosen code's outputs moved {moved * 100:.3g}% when run again, "
                             "so the mismatch sample changed between steps")
    finally:
        session.close()

    # the tt reference of the gm error
    if not search_only and corner["name"] == "tt" and not corner["seed"]:
        reference = outcome["gm_reference"]
        if abs(reference / GM_TT - 1) > GM_TT_TOLERANCE:
            raise BenchError(f"replica gm at tt and code 00000 is {reference * 1e6:.6g} uS, not the "
                             f"{GM_TT * 1e6:.6g} uS that GM_TT holds; set GM_TT to the new value")

    for name, value in outcome["figures"]:
        emit(name, value)


def main():
    parser = argparse.ArgumentParser(description="SAVIR trim search at one corner")
    parser.add_argument("--search-only", action="store_true",
                        help="print the code and the trimmed errors only, for Monte Carlo runs")
    arguments = parser.parse_args()
    try:
        signoff_flow(arguments.search_only)
    except BenchError as error:
        print(f"trim bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
