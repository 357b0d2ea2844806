"""Trim segments through supply ramps, as short whole-circuit windows (python3 -m anntrim.ramp)."""

from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
import math
import os
import pathlib
import sys
import threading
import time as clock

from anntrim import benches, spice, trim

ROOT = benches.ROOT
CODE = 21
SIDES = ("l", "r")
BITS = range(5, -1, -1)
SWITCHES = [f"s{side}{bit}" for side in SIDES for bit in BITS]
LINES = [f"{side}{kind}{bit}" for side in SIDES for kind in ("set", "rst") for bit in BITS]
# A switch reads on above half of avdd, and only once avdd can drive its gate.
ALIVE_V = 1.0
# A set or reset line reads low well below the set input's threshold. A line that only
# leakage holds, as with dvdd absent, sits up to about 0.2 V.
LOW_V = 0.3

# SOLVERS
# KLU for the RTL runs, because the default sparse solver spends most of each run factoring.
# The gate-level runs keep the default solver at reltol 1e-5, at which the old single ramp
# deck got through its clock edges at tt and ff_hot. A run that stops is not repeated at
# another setting: the stop fails the bench.
SOLVERS = {"rtl": ".option klu", "gates": ".option reltol=1e-5"}


class RampError(Exception):
    """A run that gives no count: failed, stopped early, unreadable or wrongly started."""


class StoppedError(RampError):
    """ngspice stopped the transient or reported a failure."""


class AbandonedError(RampError):
    """A run cut short or never started, because another run had already failed."""


# WINDOW TABLE
@dataclass
class Window:
    name: str
    start_us: float
    stop_us: float
    case: str


@dataclass
class Run:
    name: str
    model: str                    # "rtl" in d_cosim, "gates" as kit transistors
    stop_us: float
    avdd: list                    # (time in us, fraction of {vdd})
    dvdd: list                    # (time in us, fraction of {dvdd})
    en: list                      # (time in us, 0 or 1); the driver's level follows dvdd
    check_us: float               # where the start state is checked
    lines: str                    # "driven" as coded, or "low"
    switches: str                 # "coded", or "off"
    windows: list
    latched: bool = False         # supplies at value, trim latches held by .ic in the op


# Supplies start from zero with uic, as a real power-up does, except in the two latched
# runs, whose operating point holds the trim latches as coded. Both of these start with
# dvdd absent: with dvdd up and en low the operating point failed at ss_cold, in the
# powered-down bias. A normal start raises en
# at 2.05 us, after both supplies are up, and the trims are driven by about 5.3 us.
RUNS = [
    Run("a", "gates", 4.0,
        avdd=[(0, 0)], dvdd=[(0, 0), (3, 1)], en=[(0, 1)],
        check_us=0.0, lines="low", switches="off",
        windows=[Window("a", 0.0, 4.0, "dvdd up in 3 us, avdd absent, en tied to dvdd")]),
    Run("b", "rtl", 19.0,
        avdd=[(0, 0), (2, 0), (17, 1)], dvdd=[(0, 0), (1, 1)], en=[(0, 1)],
        check_us=2.0, lines="low", switches="off",
        windows=[Window("b", 2.0, 19.0, "avdd up in 15 us, dvdd up, en high")]),
    Run("cd", "rtl", 17.0,
        avdd=[(0, 0), (1, 1), (9, 1), (12, 0), (13, 0), (16, 1)], dvdd=[(0, 0), (1, 1)],
        en=[(0, 0), (2.05, 0), (2.06, 1)],
        check_us=9.0, lines="driven", switches="coded",
        windows=[Window("c", 9.0, 13.0, "avdd down in 3 us, dvdd up, en high, trims driven"),
                 Window("d", 13.0, 17.0, "avdd up in 3 us after 1 us at 0 V, dvdd up, en high")]),
    Run("lm", "rtl", 17.0,
        avdd=[(0, 0), (1, 1), (9, 1), (12, 0), (13, 0), (16, 1)], dvdd=[(0, 0), (1, 1)],
        en=[(0, 0), (2.05, 0), (2.06, 1), (8.05, 1), (8.06, 0)],
        check_us=9.0, lines="low", switches="coded",
        windows=[Window("l", 9.0, 13.0, "avdd down in 3 us, dvdd up, en low, trims latched"),
                 Window("m", 13.0, 17.0, "avdd up in 3 us after 1 us at 0 V, dvdd up, en low")]),
    Run("e", "gates", 13.0,
        avdd=[(0, 0), (1, 1)], dvdd=[(0, 0), (1, 1), (9, 1), (12, 0)],
        en=[(0, 0), (2.05, 0), (2.06, 1)],
        check_us=9.0, lines="driven", switches="coded",
        windows=[Window("e", 9.0, 13.0, "dvdd down in 3 us, avdd up, en tied to dvdd, trims driven")]),
    Run("fg", "gates", 9.0,
        avdd=[(0, 1), (1, 1), (4, 0), (5, 0), (8, 1)], dvdd=[(0, 0)], en=[(0, 1)],
        check_us=1.0, lines="low", switches="coded", latched=True,
        windows=[Window("f", 1.0, 5.0, "avdd down in 3 us, dvdd absent, trims latched"),
                 Window("g", 5.0, 9.0, "avdd up in 3 us after 1 us at 0 V, dvdd absent")]),
    Run("h", "gates", 18.0,
        avdd=[(0, 0), (1, 1)], dvdd=[(0, 0), (2, 0), (17, 1)], en=[(0, 1)],
        check_us=2.0, lines="low", switches="off",
        windows=[Window("h", 2.0, 18.0, "dvdd up in 15 us, avdd up, en tied to dvdd")]),
    Run("jik", "gates", 13.0,
        avdd=[(0, 1)], dvdd=[(0, 0), (1, 0), (4, 1), (5, 1), (8, 0), (9, 0), (12, 1)], en=[(0, 0)],
        check_us=1.0, lines="low", switches="coded", latched=True,
        windows=[Window("j", 1.0, 5.0, "dvdd up in 3 us, avdd up, en low, trims latched"),
                 Window("i", 5.0, 9.0, "dvdd down in 3 us, avdd up, en low, trims latched"),
                 Window("k", 9.0, 13.0, "dvdd up in 3 us after 1 us at 0 V, avdd up, en low")]),
]


# CODE
def ladders(code):
    """Set bits of the left and right switches for a signed code (on = segment shorted)."""
    sign, magnitude = trim.pins(code)
    signed = -magnitude if sign else magnitude
    left, right = 31 - signed, 31 + signed
    return {"l": ~left & 63, "r": ~right & 63}


def expected_switches(code):
    on = ladders(code)
    return {f"s{side}{bit}": bool(on[side] >> bit & 1) for side in SIDES for bit in BITS}


def expected_lines(code):
    on = ladders(code)
    levels = {}
    for side in SIDES:
        for bit in BITS:
            levels[f"{side}set{bit}"] = bool(on[side] >> bit & 1)
            levels[f"{side}rst{bit}"] = not on[side] >> bit & 1
    return levels


# DECK
def pwl(points, level):
    return " ".join(f"{time:g}u {level if value else 0}" for time, value in points)


def pin_resistors(code):
    sign, magnitude = trim.pins(code)
    pins = [("rsgn trim_sign", sign)]
    pins += [(f"rt{bit} trim{bit}", magnitude >> bit & 1) for bit in range(4, -1, -1)]
    return "\n".join(f"{pin} {'dvdd' if high else 0} 1k" for pin, high in pins)


def latch_conditions(code):
    """.ic on the trim latches as coded (on is out high, sa low)."""
    conditions = []
    for name, on in expected_switches(code).items():
        shifter = f"xchip.xana.xls_{name[1:]}"
        conditions.append(f".ic v({shifter}.sa)={'0' if on else '{vdd}'} "
                          f"v({shifter}.sb)={'{vdd}' if on else '0'}")
    return "\n".join(conditions)


def deck(run, header, netlist, sequencer, options, code=CODE):
    includes = benches.includes(header, netlist)
    model = ROOT / "build/sequencer.spice" if run.model == "gates" else sequencer
    solver = f".include {model}\n{options}"
    initial = latch_conditions(code) if run.latched else ""
    return f"""anntrim supply ramp, run {run.name}
{includes}
{solver}

* SUPPLIES
vavdd avdd 0 pwl({pwl(run.avdd, '{vdd}')})
vdvdd dvdd 0 pwl({pwl(run.dvdd, '{dvdd}')})

* CLOCK AND PINS
* The clock and en come from 50 ohm bench drivers whose levels follow dvdd.
vck ck 0 pulse(0 1 0.3u 5n 5n 495n 1u)
bclk clk_src 0 v = v(dvdd)*v(ck)
rclk clk_src clk 50
cclk clk 0 1p
ven en_sched 0 pwl({pwl(run.en, '1')})
ben en_src 0 v = v(dvdd)*v(en_sched)
ren en_src en 50
cen en 0 1p
{pin_resistors(code)}

* FOLLOWER WITH LOAD
* The input follows avdd, as a sensor bridge on avdd would.
bsrc src 0 v = v(avdd)*1.5/3.3
rsrc src inp 1k
xchip avdd dvdd 0 inp out out en clk trim_sign trim4 trim3 trim2 trim1 trim0 anntrim
cload out 0 10p
rload out mid 20k
bmid mid 0 v = v(avdd)/2
{initial}
.end
"""


def vectors():
    return (["avdd", "dvdd"] + [f"xchip.xana.{name}" for name in SWITCHES]
            + [f"xchip.{name}" for name in LINES])


def commands(run, table):
    names = " ".join(vectors())
    return [f"save {names}",
            f"tran 10n {run.stop_us:g}u 0 200n{'' if run.latched else ' uic'}",
            "set wr_singlescale", "set wr_vecnames", "option numdgt=9",
            f"wrdata {table} {names}"]


# TABLE
def read_table(path, names, stop_us):
    """Columns of a wrdata table as lists, time first; anything short or garbled fails."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise RampError(f"{path.name} is missing")
    rows = path.read_text().splitlines()
    if not rows:
        raise RampError(f"{path.name} is empty")
    header = rows[0].split()
    wanted = ["time"] + list(names)
    for name in wanted:
        if header.count(name) != 1:
            raise RampError(f"{path.name} has {header.count(name)} columns named {name}")
    columns = {name: [] for name in wanted}
    index = {name: header.index(name) for name in wanted}
    for number, row in enumerate(rows[1:], start=2):
        fields = row.split()
        if len(fields) != len(header):
            raise RampError(f"{path.name} line {number} has {len(fields)} fields, not {len(header)}")
        try:
            values = [float(item) for item in fields]
        except ValueError as exc:
            raise RampError(f"{path.name} line {number}: {exc}") from None
        if not all(math.isfinite(value) for value in values):
            raise RampError(f"{path.name} line {number} is not finite")
        for name in wanted:
            columns[name].append(values[index[name]])
    times = columns["time"]
    if len(times) < 2:
        raise RampError(f"{path.name} holds {len(times)} samples")
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise RampError(f"{path.name}: time does not rise")
    if times[0] > 1e-9 or times[-1] < stop_us * 1e-6 * (1 - 1e-6):
        raise RampError(f"{path.name} covers {times[0] * 1e6:g} to {times[-1] * 1e6:g} us, "
                        f"not 0 to {stop_us:g} us")
    return columns


# COUNT
def switch_on(gate, avdd):
    return avdd >= ALIVE_V and gate > 0.5 * avdd


def count_changes(times, avdd, gate, start_us, stop_us):
    """State changes of one switch whose later sample lies in the window with avdd alive."""
    start, stop = start_us * 1e-6, stop_us * 1e-6
    changes = 0
    previous = switch_on(gate[0], avdd[0])
    for index in range(1, len(times)):
        state = switch_on(gate[index], avdd[index])
        if state != previous and start < times[index] <= stop and avdd[index] >= ALIVE_V:
            changes += 1
        previous = state
    return changes


def start_faults(run, columns, code=CODE):
    """Lines and switches that are not as the window needs them at its start."""
    times = columns["time"]
    at = next(index for index, value in enumerate(times) if value >= run.check_us * 1e-6 * (1 - 1e-9))
    avdd, dvdd = columns["avdd"][at], columns["dvdd"][at]
    faults = []
    lines = expected_lines(code)
    for name in LINES:
        level = columns[f"xchip.{name}"][at]
        high = run.lines == "driven" and lines[name]
        if high and not (dvdd > 0.5 and level > 0.8 * dvdd):
            faults.append(f"{name} at {level:.3f} V, not high")
        if not high and level > LOW_V:
            faults.append(f"{name} at {level:.3f} V, not low")
    switches = expected_switches(code)
    for name in SWITCHES:
        want = run.switches == "coded" and switches[name]
        if switch_on(columns[f"xchip.xana.{name}"][at], avdd) != want:
            faults.append(f"{name} {'off' if want else 'on'}")
    return faults


def evaluate(run, table):
    """Each window's count from a run's table, after the start state is checked."""
    columns = read_table(table, vectors(), run.stop_us)
    faults = start_faults(run, columns)
    if faults:
        raise RampError(f"run {run.name} at {run.check_us:g} us: " + ", ".join(faults))
    counts = {}
    for window in run.windows:
        counts[window.name] = sum(
            count_changes(columns["time"], columns["avdd"], columns[f"xchip.xana.{name}"],
                          window.start_us, window.stop_us)
            for name in SWITCHES)
    return counts


# RUNS
# At most four runs at once, each ngspice on one thread; ANNTRIM_RAMP_JOBS can lower it.
JOBS = 4


def jobs():
    text = os.environ.get("ANNTRIM_RAMP_JOBS", str(JOBS))
    if not text.isdigit() or not 1 <= int(text) <= JOBS:
        raise SystemExit(f"ANNTRIM_RAMP_JOBS is {text!r}, not 1 to {JOBS}")
    return int(text)


def process_cpu_seconds(pid):
    """User and system time of a live process, from /proc."""
    fields = pathlib.Path(f"/proc/{pid}/stat").read_text().rsplit(")", 1)[1].split()
    return (int(fields[11]) + int(fields[12])) / os.sysconf("SC_CLK_TCK")


class Halt:
    """Ends the runs still going once one run has failed, since the bench then gives no figure."""

    def __init__(self):
        self.lock = threading.Lock()
        self.sessions = set()
        self.failed = False

    def add(self, session):
        with self.lock:
            self.sessions.add(session)
            return not self.failed

    def remove(self, session):
        with self.lock:
            self.sessions.discard(session)

    def stop(self):
        with self.lock:
            self.failed = True
            for session in self.sessions:
                if session.process.poll() is None:
                    session.process.terminate()


def simulate(run, folder, header, netlist, sequencer, halt=None):
    halt = halt or Halt()
    options = SOLVERS[run.model]
    stem = f"ramp_{run.name}"
    path = folder / f"{stem}.sp"
    table = folder / f"{stem}.txt"
    table.unlink(missing_ok=True)
    path.write_text(deck(run, header, netlist, sequencer, options))
    started = clock.monotonic()
    session = spice.Session(path, cwd=folder)
    cpu = None
    try:
        if not halt.add(session):
            raise AbandonedError(f"run {run.name} not run, after another run failed")
        steps = commands(run, table.name)
        session.run(*steps[:2])
        session.run(*steps[2:])
    except spice.SimulationError as exc:
        if halt.failed:
            raise AbandonedError(f"run {run.name} ended, after another run failed") from None
        reached = last_time(session)
        raise StoppedError(f"run {run.name} stopped{reached} with {options}: {exc}") from None
    finally:
        halt.remove(session)
        if session.process.poll() is None:
            cpu = process_cpu_seconds(session.process.pid)
        session.close()
        (folder / f"{stem}.log").write_text("".join(session.log))
        spent = "an unread CPU time" if cpu is None else f"{cpu:.0f} CPU s"
        print(f"ramp: run {run.name} with {options} took {spent}, "
              f"{clock.monotonic() - started:.0f} s", file=sys.stderr, flush=True)
    return evaluate(run, table)


def attempt(run, halt, *args):
    if halt.failed:
        raise AbandonedError(f"run {run.name} not run, after another run failed")
    try:
        return simulate(run, *args, halt=halt)
    except AbandonedError:
        raise
    except RampError:
        halt.stop()
        raise


def last_time(session):
    try:
        text = session.run("let ramp_end = time[length(time)-1]*1e6",
                           'echo "ramp_end_us = $&ramp_end"')
        return f" at {spice.figure(text, 'ramp_end_us'):.3f} us"
    except spice.SimulationError:
        return ""


def main():
    folder, header, netlist = benches.environment()
    sequencer = benches.cosim_sequencer(folder)
    workers = jobs()
    started = clock.monotonic()

    # Longest first: the gate-level runs by length, then the RTL ones.
    order = sorted(RUNS, key=lambda run: (run.model == "gates", run.stop_us), reverse=True)
    halt = Halt()
    with ThreadPoolExecutor(max_workers=workers) as pool:
        pending = {pool.submit(attempt, run, halt, folder, header, netlist, sequencer): run
                   for run in order}
    counts, failures, abandoned = {}, [], []
    for future, run in pending.items():
        try:
            counts.update(future.result())
        except AbandonedError:
            abandoned.append(run.name)
        except RampError as exc:
            failures.append(str(exc))
    print(f"ramp: {len(RUNS)} runs in {clock.monotonic() - started:.0f} s with {workers} at once",
          file=sys.stderr)
    for failure in failures:
        print(f"ramp: {failure}", file=sys.stderr)
    if abandoned:
        print(f"ramp: runs {', '.join(sorted(abandoned))} ended or not run after the failure",
              file=sys.stderr)
    if failures or abandoned:
        return 1
    for run in RUNS:
        for window in run.windows:
            print(f"window_{window.name}_changes = {counts[window.name]}")
    print(f"changes = {sum(counts.values())}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
