import argparse
import csv
import math
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LAYER_PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk"),
                        "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
CODES = range(-31, 32)
OFFSET_TEMPS = (-40, 27, 85)
WAKE_START = 30.05e-6                   # en rises in the wake deck
SEED_COLUMNS = ("seed", "untrimmed_uv", "code", "trimmed_uv", "drift_uv_per_c")
GROUPS = ("pair", "loads", "switches", "stage2", "rest")
GROUP_NAMES = {
    "pair": "input pair",
    "loads": "rppd loads and ladders",
    "switches": "ladder switches",
    "stage2": "stage 2",
    "rest": "rest",
}
WIDTH, HEIGHT, DPI = 8.0, 5.0, 100      # 800 by 500 pixels


class PlotError(Exception):
    """An input that cannot be read or does not hold what the plot needs."""


# WRDATA TABLES
class Table:
    def __init__(self, names, rows):
        self.names = names
        self.rows = rows

    def column(self, name):
        if name not in self.names:
            raise PlotError(f"no column {name}")
        index = self.names.index(name)
        return [row[index] for row in self.rows]


def _header(line, width):
    # OSDI noise sources carry spaces in their names ("..._body 1/f noise"), so a
    # token that does not start a new vector belongs to the noise vector before it.
    names = []
    for token in line.split():
        if names and names[-1].startswith(("onoise_", "inoise_")) and \
                not token.startswith(("onoise_", "inoise_")):
            names[-1] += " " + token
        else:
            names.append(token)
    if len(names) != width:
        raise PlotError(f"{len(names)} names for {width} columns")
    return names


def read_wrdata(path):
    """A table that ngspice wrote with wr_singlescale and wr_vecnames set."""
    try:
        lines = [line for line in Path(path).read_text().splitlines() if line.strip()]
    except FileNotFoundError:
        raise PlotError(f"{path} is missing") from None
    if len(lines) < 2:
        raise PlotError(f"{path} holds no data")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        try:
            rows.append([float(value) for value in line.split()])
        except ValueError:
            raise PlotError(f"{path}:{number}: not a number") from None
        if len(rows[-1]) != len(rows[0]):
            raise PlotError(f"{path}:{number}: {len(rows[-1])} columns, not {len(rows[0])}")
    return Table(_header(lines[0], len(rows[0])), rows)


# OFFSET AGAINST CODE
def offsets_by_code(table):
    """Offset in mV at each code from -31 to +31, read at the integer points of the sweep."""
    offsets = {}
    for code, offset in zip(table.column("v-sweep"), table.column("offset_mv")):
        if abs(code - round(code)) < 1e-6:
            offsets[round(code)] = offset
    if sorted(offsets) != list(CODES):
        raise PlotError("the sweep does not hold every code from -31 to +31")
    return [offsets[code] for code in CODES]


def steps(offsets):
    return [later - earlier for earlier, later in zip(offsets, offsets[1:])]


# LOOP GAIN
def crossover(frequency, gain_db, phase_deg):
    """Unity-gain frequency and phase margin at the first fall of the gain through 0 dB."""
    points = list(zip(frequency, gain_db, phase_deg))
    for (f1, g1, p1), (f2, g2, p2) in zip(points, points[1:]):
        if g1 > 0 >= g2:
            share = g1 / (g1 - g2)
            unity = math.exp(math.log(f1) + share * (math.log(f2) - math.log(f1)))
            return unity, 180 + p1 + share * (p2 - p1)
    raise PlotError("the loop gain never falls through 0 dB")


# WAKE-UP
def last_fall(time, values, level, start):
    """Time at which values last fall through level after start, or None."""
    last = None
    for index in range(len(time) - 1):
        before, after = values[index], values[index + 1]
        if time[index + 1] >= start and before > level >= after:
            share = (before - level) / (before - after)
            last = time[index] + share * (time[index + 1] - time[index])
    return last


def settle_time(time, output, clamp, start, band=0.5e-3, window=5e-6):
    """Time from start until the output stays within band of its mean over the last window,
    counted at least to the last release of the clamp, as the wake bench counts it."""
    final_from = time[-1] - window
    tail = [value for moment, value in zip(time, output) if moment >= final_from]
    final = sum(tail) / len(tail)
    if max(abs(value - final) for value in tail) > band:
        raise PlotError("the output is still moving in the final window")
    release = last_fall(time, clamp, max(clamp) / 2, start)
    if release is None:
        raise PlotError("the clamp is never released")
    settled = last_fall(time, [abs(value - final) for value in output], band, start)
    return max(release, settled or start) - start, final


# NOISE
def instances(netlist, subckt):
    """Each instance of a subcircuit as its lower-case name: (nodes, model)."""
    lines = []
    for line in netlist.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    found = {}
    inside = False
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1] == subckt
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0] in "xX":
            names = [word for word in words if "=" not in word]
            found[words[0].lower()] = (names[1:-1], names[-1])
    if not found:
        raise PlotError(f"no subcircuit {subckt} with instances in the netlist")
    return found


def pair_instances(netlist):
    """PMOS of the input stage with a gate on inp or inn, by their instance names."""
    pair = {name for name, (nodes, model) in instances(netlist, "input_stage").items()
            if model == "sg13_hv_pmos" and len(nodes) == 4 and nodes[1] in ("inp", "inn")}
    if not pair:
        raise PlotError("the input stage has no PMOS with a gate on inp or inn")
    return pair


def group(device, pair):
    """The group of a noise device named as ngspice flattens it (n.xamp.xin.x0.nsg13_hv_pmos)."""
    parts = device.lower().split(".")
    path, inner = parts[1:-1], parts[-1]
    if path[:2] == ["xamp", "xin"]:
        if inner == "nsg13_hv_pmos":
            return "pair" if len(path) == 3 and path[2] in pair else "rest"
        if inner == "nr1":                     # the r3_cmc device inside the kit's rppd
            return "loads"
        if inner == "nsg13_hv_nmos":
            return "switches"
        return "rest"
    if path[:2] == ["xamp", "xs2"]:
        return "stage2"
    return "rest"


def device_columns(table):
    """Column of each device's own output noise, leaving out its single noise sources,
    which are named as the device followed by an underscore and the source."""
    names = {name for name in table.names
             if name.startswith("onoise_") and name != "onoise_spectrum"}
    devices = {}
    for index, name in enumerate(table.names):
        if name not in names or name in devices:
            continue
        stems = (name[:position] for position, char in enumerate(name) if char == "_")
        if not any(stem in names for stem in stems):
            devices[name] = index
    if not devices:
        raise PlotError("no device noise in the table")
    return devices


def noise_groups(table, pair):
    """Input-referred density of each group at every frequency, in V/rtHz."""
    output = table.column("onoise_spectrum")
    inputs = table.column("inoise_spectrum")
    devices = device_columns(table)
    result = {name: [0.0] * len(table.rows) for name in GROUPS}
    for row, values in enumerate(table.rows):
        gain = inputs[row] / output[row]
        power = 0.0
        for name, index in devices.items():
            density = values[index]
            power += density ** 2
            result[group(name[len("onoise_"):], pair)][row] += (density * gain) ** 2
        if abs(power - output[row] ** 2) > 0.01 * output[row] ** 2:
            raise PlotError(f"device noise adds to {math.sqrt(power):.4g} V/rtHz "
                            f"against {output[row]:.4g} V/rtHz in row {row + 1}")
    return {name: [math.sqrt(value) for value in values] for name, values in result.items()}


def noise_shares(table, pair, frequency=1e4):
    """Total input-referred density at one frequency, and each group's density and share of it."""
    frequencies = table.column("frequency")
    row = min(range(len(frequencies)), key=lambda index: abs(frequencies[index] - frequency))
    if abs(frequencies[row] - frequency) > 0.001 * frequency:
        raise PlotError(f"no point at {frequency:g} Hz")
    total = table.column("inoise_spectrum")[row]
    groups = noise_groups(table, pair)
    shares = {name: (groups[name][row], (groups[name][row] / total) ** 2) for name in GROUPS}
    return total, shares


# TRIM YIELD
def read_seeds(path):
    """Columns of seeds.csv as numbers. An untrimmable seed leaves its code, trimmed offset and
    drift empty, and reads None in those three."""
    try:
        with open(path, newline="") as handle:
            rows = list(csv.DictReader(handle))
    except FileNotFoundError:
        raise PlotError(f"{path} is missing") from None
    if not rows:
        raise PlotError(f"{path} holds no seeds")
    missing = [name for name in SEED_COLUMNS if name not in rows[0]]
    if missing:
        raise PlotError(f"{path} lacks {', '.join(missing)}")
    seeds = {name: [] for name in SEED_COLUMNS}
    for number, row in enumerate(rows, start=2):
        if None in row or None in row.values():
            raise PlotError(f"{path}:{number}: not {len(SEED_COLUMNS)} fields")
        untrimmable = all(row[name] == "" for name in SEED_COLUMNS[2:])
        for name in SEED_COLUMNS:
            try:
                seeds[name].append(None if untrimmable and name in SEED_COLUMNS[2:]
                                   else float(row[name]))
            except ValueError:
                raise PlotError(f"{path}:{number}: {name} is not a number") from None
    return seeds


def trim_yield(trimmed_uv, limit_uv=300):
    """Seeds trimmed to within the limit, and all seeds, untrimmable ones too."""
    passed = sum(value is not None and abs(value) <= limit_uv for value in trimmed_uv)
    return passed, len(trimmed_uv)


# DRAWING
def _figure(rows=1, columns=1, **options):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot
    figure, axes = pyplot.subplots(rows, columns, figsize=(WIDTH, HEIGHT), dpi=DPI, **options)
    return figure, axes


def _save(figure, path, source):
    import matplotlib.pyplot as pyplot
    figure.tight_layout()
    figure.savefig(path, dpi=DPI, metadata={
        "Software": None, "Description": f"Generated by python3 -m anntrim.plots from {source}"})
    pyplot.close(figure)


def plot_offset(runs, out):
    figure, axes = _figure()
    for temp in OFFSET_TEMPS:
        folder = runs / "offset" / "spec" / "plot_offset" / f"tt_temp_{float(temp)}"
        offsets = offsets_by_code(read_wrdata(folder / "offset.txt"))
        step = sum(steps(offsets)) / len(steps(offsets))
        axes.plot(list(CODES), offsets, marker=".", label=f"{temp} C, mean step {step:.3f} mV")
    axes.set_xlabel("code")
    axes.set_ylabel("offset (mV)")
    axes.set_title("Offset against code, tt, 3.3 V, extracted core")
    axes.grid(True, alpha=0.4)
    axes.legend()
    _save(figure, out / "offset_code.png", runs / "offset")


def plot_loop(runs, out):
    table = read_wrdata(runs / "loop" / "spec" / "plot_loop" / "tt" / "loop.txt")
    frequency = table.column("frequency")
    gain, phase = table.column("loop_db"), table.column("loop_deg")
    unity, margin = crossover(frequency, gain, phase)
    figure, (upper, lower) = _figure(2, 1, sharex=True)
    upper.semilogx(frequency, gain)
    upper.axhline(0, color="gray", linewidth=0.8)
    upper.set_ylabel("loop gain (dB)")
    upper.set_title(f"Follower loop, tt, 10 pF and 20 kohm: "
                    f"unity at {unity / 1e6:.2f} MHz, margin {margin:.1f} deg")
    lower.semilogx(frequency, phase)
    lower.axvline(unity, color="gray", linewidth=0.8)
    lower.set_ylabel("phase (deg)")
    lower.set_xlabel("frequency (Hz)")
    for axes in (upper, lower):
        axes.grid(True, which="both", alpha=0.4)
    _save(figure, out / "loop.png", runs / "loop")


def plot_wake(runs, out):
    table = read_wrdata(runs / "wake" / "spec" / "plot_wake" / "tt" / "wake.txt")
    time = table.column("time")
    output, clamp = table.column("output"), table.column("clamp")
    settle, final = settle_time(time, output, clamp, WAKE_START)
    after = [(moment - WAKE_START) * 1e6 for moment in time]
    keep = [index for index, moment in enumerate(after) if -2 <= moment <= 15]

    def picked(values):
        return [values[index] for index in keep]

    figure, (logic, voltage, error) = _figure(3, 1, sharex=True)
    logic.plot(picked(after), picked(table.column("enable")), label="en")
    logic.plot(picked(after), picked(clamp), label="clamp (avdd side)")
    logic.set_ylabel("V")
    logic.legend(loc="right")
    logic.set_title(f"Wake-up, tt, input 1.3 V: within 0.5 mV {settle * 1e6:.2f} us after en")
    voltage.plot(picked(after), picked(output))
    voltage.set_ylabel("out (V)")
    error.plot(picked(after), [(value - final) * 1e3 for value in picked(output)])
    for level in (-0.5, 0.5):
        error.axhline(level, color="gray", linewidth=0.8)
    error.axvline(settle * 1e6, color="gray", linestyle="--", linewidth=0.8)
    error.set_ylim(-5, 5)
    error.set_ylabel("out - final (mV)")
    error.set_xlabel("time after en (us)")
    for axes in (logic, voltage, error):
        axes.grid(True, alpha=0.4)
    _save(figure, out / "wake.png", runs / "wake")


def noise_run(runs):
    folder = runs / "noise" / "spec" / "plot_noise" / "tt"
    try:
        netlist = (folder / "cells.spice").read_text()
    except FileNotFoundError:
        raise PlotError(f"{folder / 'cells.spice'} is missing") from None
    return read_wrdata(folder / "noise.txt"), pair_instances(netlist)


def print_shares(total, shares):
    print(f"input-referred noise at 10 kHz: {total * 1e9:.2f} nV/rtHz")
    for name in GROUPS:
        density, share = shares[name]
        print(f"  {GROUP_NAMES[name]:24} {density * 1e9:6.2f} nV/rtHz {100 * share:6.1f} %")
    print(f"  {'sum of shares':24} {100 * sum(share for _, share in shares.values()):22.1f} %")


def plot_noise(runs, out):
    table, pair = noise_run(runs)
    total, shares = noise_shares(table, pair)
    print_shares(total, shares)
    frequency = table.column("frequency")
    groups = noise_groups(table, pair)
    figure, axes = _figure()
    axes.loglog(frequency, [value * 1e9 for value in table.column("inoise_spectrum")],
                color="black", label="total")
    for name in GROUPS:
        axes.loglog(frequency, [value * 1e9 for value in groups[name]],
                    linewidth=2.5 if name == "loads" else 1.2, label=GROUP_NAMES[name])
    axes.plot([1e4], [total * 1e9], "ko")
    axes.annotate(f"{total * 1e9:.1f} nV/rtHz at 10 kHz", (1e4, total * 1e9),
                  textcoords="offset points", xytext=(8, 8))
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("input-referred noise (nV/rtHz)")
    axes.set_title("Input-referred noise, follower, tt, extracted core")
    axes.grid(True, which="both", alpha=0.4)
    axes.legend(fontsize="small")
    _save(figure, out / "noise.png", runs / "noise")


def plot_yield(runs, out):
    seeds = read_seeds(runs / "model" / "spec" / "model" / "tt" / "seeds.csv")
    passed, count = trim_yield(seeds["trimmed_uv"])
    trimmed_uv = [value for value in seeds["trimmed_uv"] if value is not None]
    drifts = [abs(value) for value in seeds["drift_uv_per_c"] if value is not None]
    if not trimmed_uv:
        raise PlotError("no seed could be trimmed")
    figure, (untrimmed, trimmed, drift) = _figure(1, 3)
    untrimmed.hist([value / 1e3 for value in seeds["untrimmed_uv"]], bins=20)
    untrimmed.set_xlabel("untrimmed offset (mV)")
    untrimmed.set_ylabel("seeds")
    trimmed.hist([value / 1e3 for value in trimmed_uv], bins=20)
    trimmed.set_xlabel("trimmed offset (mV)")
    trimmed.set_title(f"{passed} of {count} within 0.3 mV")
    if len(trimmed_uv) < count:
        trimmed.annotate(f"{count - len(trimmed_uv)} untrimmable", (0.03, 0.93),
                         xycoords="axes fraction")
    drift.hist(drifts, bins=20, range=(0, 1.05 * max(15, max(drifts))))
    drift.set_xlabel("drift after trim, magnitude (uV/C)")
    drift.set_title(f"worst {max(drifts):.1f} uV/C")
    for level in (-0.3, 0.3):
        trimmed.axvline(level, color="red", linewidth=0.8)
    drift.axvline(15, color="red", linewidth=0.8)
    for axes in (untrimmed, trimmed, drift):
        axes.yaxis.get_major_locator().set_params(integer=True)
    figure.suptitle(f"Predicted trim yield over {count} seeds, model, tt")
    _save(figure, out / "trim_yield.png", runs / "model")


def plot_layout(runs, out):
    import klayout.lay as lay
    gds = ROOT / "build" / "layout" / "input_stage.gds"
    for path in (gds, LAYER_PROPERTIES):
        if not path.exists():
            raise PlotError(f"{path} is missing")
    view = lay.LayoutView()
    view.load_layout(str(gds), False)
    view.load_layer_props(str(LAYER_PROPERTIES))
    view.set_config("text-visible", "false")
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(out / "input_stage_layout.png"), 500, 800)


PLOTS = {
    "offset": plot_offset,
    "loop": plot_loop,
    "wake": plot_wake,
    "noise": plot_noise,
    "yield": plot_yield,
    "layout": plot_layout,
}


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m anntrim.plots")
    parser.add_argument("runs", type=Path, help="folder holding one run folder a plot")
    parser.add_argument("out", type=Path, help="folder for the PNGs")
    parser.add_argument("plots", nargs="+", choices=sorted(PLOTS))
    options = parser.parse_args(arguments)
    options.out.mkdir(parents=True, exist_ok=True)
    for name in options.plots:
        try:
            PLOTS[name](options.runs, options.out)
        except PlotError as error:
            sys.exit(f"plot {name}: {error}")


if __name__ == "__main__":
    main()
