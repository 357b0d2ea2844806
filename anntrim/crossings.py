"""Bench runs outside CI: crossings of the corners, and mismatch sweeps."""

import argparse
import csv
import hashlib
import json
import math
import re
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from anntrim import spice

CONFIG = "benches/crossings.toml"
MAIN_CONFIG = "signoff/anntrim.toml"
CORE_LAYOUT = "build/layout/input_stage.gds"
BLOCK_BENCHES = ["blk_bias", "blk_level_down", "blk_input_stage", "blk_level_shifter",
                 "blk_stage2", "blk_output_stage"]
ROW_BENCHES = ["trim", "gain", "stability", "swing", "noise", "startup", "wake"]
CORE_BENCHES = ["trim", "gain", "stability", "swing", "noise", "blk_input_stage"]
LOCKED_CORNERS = ["tt", "ss_cold", "ff_hot"]

# MISMATCH PARTS
# part: bench, corners, samples
MISMATCH = {
    "level_shifter": ("blk_level_shifter", LOCKED_CORNERS, 30),
    "bias": ("blk_bias", LOCKED_CORNERS, 30),
    "trim": ("trim", ["tt"], 10),
}

# What each sample must show, from the block notes and the trim rows. A figure is
# (least, greatest, requirement); both bounds None means the figure is only reported.
# A wrong power-up state reads avdd at out, so 0.1 V is far from either state.
REQUIREMENTS = {
    "blk_level_shifter": {
        "powerup_out_v": (None, 0.1, "out low after each of the four power-ups"),
        "dropout_held_v": (2.7, None, "out held high before the dropout"),
        "dropout_out_v": (None, 0.1, "out low after the dropout"),
        "set_trip_v": (None, 1.08, "set flips the latch under the lowest dvdd"),
        "reset_trip_v": (None, 1.08, "reset flips the latch under the lowest dvdd"),
        "powerup_peak_v": (None, None, "reported"),
        "dropout_peak_v": (None, None, "reported"),
        "delay_reset_ns": (None, None, "reported"),
        "static_na": (None, None, "reported"),
    },
    "blk_bias": {
        "avdd_threshold_v": (2.5, 3.0, "ready_n low above 3.0 V of avdd and never at 2.5 V"),
        "dvdd_threshold_v": (0.8, 1.08, "ready_n low above 1.08 V of dvdd and never at 0.8 V"),
        "avdd_release_v": (2.5, 3.0, "ready_n high again before avdd falls to 2.5 V"),
        "ready_n_held_max_v": (None, 0.4, "ready_n stays under 0.4 V after its fall"),
        "ready_n_released_min_v": (0.4, None, "ready_n stays over 0.4 V after its rise"),
        "avdd_hysteresis_mv": (None, None, "reported"),
        "ib_out_ua": (None, None, "reported"),
        "powerdown_ua": (None, None, "reported"),
    },
    "trim": {
        "step_mv": (0.32, 0.48, "every step within trim_step"),
        "reversals": (None, 0, "no reversal (trim_monotonic)"),
        "range_mv": (9.0, None, "each half of the range within trim_range"),
    },
}

# row NAME, met on the schematic: 1.06 us (at most 10) at CORNER; 2 values from 0 to 1.06
ROW_LINE = re.compile(r"^row (\w+), (.+?): (.*)$")
NETLIST_LINE = re.compile(r"^Not a sign-off\. (.*?); runs in")
SAMPLE = re.compile(r"_sample_\d+$")
ASSIGNMENT = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S*)")


class RunError(Exception):
    """A run left nothing that can be read."""


def crossing_names(config=CONFIG):
    with open(config, "rb") as handle:
        return [corner["name"] for corner in tomllib.load(handle).get("corner", [])]


def core_netlist(config=MAIN_CONFIG):
    """extracted once the input stage has a layout key, else schematic."""
    with open(config, "rb") as handle:
        settings = tomllib.load(handle)
    for cell in settings.get("cell", []):
        if cell.get("name") == "input_stage" and "layout" in cell:
            return "extracted"
    if "layout" in settings.get("library", {}):
        return "extracted"
    return "schematic"


def layout_digest(path=CORE_LAYOUT):
    try:
        return hashlib.sha256(Path(path).read_bytes()).hexdigest()[:12]
    except FileNotFoundError:
        return "none"


def parse_output(text):
    """Row verdicts and the netlist line from what signoff sim printed."""
    rows = []
    netlist = None
    for line in text.splitlines():
        match = ROW_LINE.match(line)
        if match:
            rows.append({"row": match.group(1), "status": match.group(2),
                         "detail": match.group(3)})
        match = NETLIST_LINE.match(line)
        if match:
            netlist = match.group(1)
    if netlist is None:
        raise RunError("signoff printed no netlist line")
    return rows, netlist


def run_figures(folder):
    """Every figure that the runs under folder printed, keyed by run folder name."""
    logs = sorted(Path(folder).glob("spec/*/*/run.log"))
    if not logs:
        raise RunError(f"no run.log under {folder}")
    return {log.parent.name: spice.figures(log.read_text(errors="replace")) for log in logs}


def sample_figures(folder, names):
    """Figures of each mismatch sample under folder, and the reason each void sample is void.

    A sample whose log reports an ngspice failure, or prints one of names without a number,
    is void and keeps no figure.
    """
    logs = sorted(log for log in Path(folder).glob("spec/*/*/run.log")
                  if SAMPLE.search(log.parent.name))
    if not logs:
        raise RunError(f"no mismatch sample under {folder}")
    cases, void = {}, {}
    for log in logs:
        text = log.read_text(errors="replace")
        problem = spice.failure(text)
        for line in text.splitlines():
            match = ASSIGNMENT.match(line)
            if problem is None and match and match.group(1) in names \
                    and not spice.NUMBER.match(match.group(2)):
                problem = f"garbled: {line.strip()}"
        if problem:
            cases[log.parent.name] = {}
            void[log.parent.name] = problem
        else:
            cases[log.parent.name] = spice.figures(text)
    return cases, void


def input_stage_netlist(folder):
    """Which input stage the runs under folder simulated: extracted, wire loads, no wire
    loads, or no input stage."""
    found = set()
    for netlist in Path(folder).glob("spec/*/*/cells.spice"):
        inside = loads = extracted = False
        previous = ""
        for line in netlist.read_text(errors="replace").splitlines():
            words = line.lower().split()
            if words[:1] == [".subckt"] and words[1:2] in (["input_stage"], ["input_stage_load"]):
                inside = True
                extracted = extracted or "extracted" in previous.lower()
            elif words[:1] == [".ends"]:
                if inside:
                    found.add("extracted" if extracted else
                              "wire loads" if loads else "no wire loads")
                inside = False
            elif inside and words and words[0].startswith("cw"):
                loads = True
            if line.strip():
                previous = line
    return " and ".join(sorted(found)) or "no input stage"


def subckt_digest(text, cell):
    """Digest of one subcircuit, blind to comments, blank lines, spacing and case, or None."""
    lines, inside = [], False
    for line in text.splitlines():
        words = line.split(";")[0].lower().split()
        if not words or words[0].startswith("*"):
            continue
        if words[0] == ".subckt" and words[1:2] == [cell]:
            inside = True
        if inside:
            lines.append(" ".join(words))
            if words[0] == ".ends":
                break
    if not lines:
        return None
    return hashlib.sha256("\n".join(lines).encode()).hexdigest()[:12]


def cell_digests(folder, cells=("bias", "input_stage")):
    """Which version of each cell the runs under folder simulated, read from their netlists."""
    found = {cell: set() for cell in cells}
    for netlist in Path(folder).glob("spec/*/*/cells.spice"):
        text = netlist.read_text(errors="replace")
        for cell in cells:
            found[cell].add(subckt_digest(text, cell) or "none")
    return {cell: " and ".join(sorted(digests)) or "no netlist" for cell, digests in found.items()}


def simulate(bench, corner, out, samples=None, at=None):
    command = ["signoff", "sim", "-j", "1", "--out", str(out), CONFIG, bench, "--corner", corner]
    if samples:
        command += ["--samples", str(samples)]
    for setting in at or []:
        command += ["--at", setting]
    out.parent.mkdir(parents=True, exist_ok=True)
    log = out.parent / f"{out.name}.log"
    before = core_netlist(), layout_digest()
    started = time.strftime("%Y-%m-%d %H:%M UTC", time.gmtime())
    start = time.monotonic()
    with open(log, "w") as handle:
        code = subprocess.call(command, stdout=handle, stderr=subprocess.STDOUT)
    seconds = time.monotonic() - start
    after = core_netlist(), layout_digest()
    text = log.read_text(errors="replace")
    record = {"bench": bench, "corner": corner, "run": str(out), "exit": code,
              "samples": samples or 0, "started": started, "seconds": round(seconds),
              "core": before[0] if before[0] == after[0] else "changed",
              "layout": before[1] if before[1] == after[1] else "changed"}
    record["loads"] = input_stage_netlist(out)
    record["cells"] = cell_digests(out)
    try:
        record["rows"], record["netlist"] = parse_output(text)
    except RunError as error:
        record["rows"], record["netlist"] = [], f"unread: {error}"
    print(f"{bench} {corner}: exit {code}, started {started}, {seconds:.0f} s, "
          f"core {record['core']}, layout {record['layout']}, {record['loads']}", flush=True)
    return record


def write_summary(records, path):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["bench", "corner", "case", "figure", "value", "run", "started", "layout",
                         "input_stage", "bias_netlist", "input_stage_netlist", "exit"])
        for record in records:
            cells = record.get("cells", {})
            tail = [record["run"], record.get("started", ""), record.get("layout", ""),
                    record["loads"], cells.get("bias", ""), cells.get("input_stage", ""),
                    record["exit"]]
            try:
                cases = run_figures(record["run"])
            except RunError as error:
                writer.writerow([record["bench"], record["corner"], "", "", f"none: {error}"] + tail)
                continue
            for case, found in cases.items():
                for name, values in found.items():
                    value = " ".join(f"{v:.6g}" for v in values)
                    writer.writerow([record["bench"], record["corner"], case, name, value] + tail)
            for row in record["rows"]:
                writer.writerow([record["bench"], record["corner"], "row", row["row"],
                                 f"{row['status']}: {row['detail']}"] + tail)


def statistics(cases, names):
    """Count, missing samples, least, greatest, mean and sigma of each named figure over the
    samples; every value that a sample prints under the name counts."""
    if not cases:
        raise RunError("no samples")
    table = {}
    for name in names:
        values = [value for found in cases.values() for value in found.get(name, [])]
        missing = sum(1 for found in cases.values() if name not in found)
        if not values:
            table[name] = {"count": 0, "missing": missing}
            continue
        mean = sum(values) / len(values)
        sigma = math.sqrt(sum((v - mean) ** 2 for v in values) / (len(values) - 1)) \
            if len(values) > 1 else 0.0
        table[name] = {"count": len(values), "missing": missing, "least": min(values),
                       "greatest": max(values), "mean": mean, "sigma": sigma}
    return table


def worst(values, least, greatest):
    """The (value, case, position) with the smallest margin to the bounds, or None when the
    figure has no bound."""
    if least is None and greatest is None:
        return None

    def margin(entry):
        value = entry[0]
        return min(value - least if least is not None else math.inf,
                   greatest - value if greatest is not None else math.inf)

    return min(values, key=margin)


def judge(cases, requirements):
    """Each required figure over the samples: count, mean, worst and whether every sample
    holds. A sample without the figure is a miss."""
    if not cases:
        raise RunError("no samples")
    verdicts = []
    for name, (least, greatest, text) in requirements.items():
        values = [(value, case, position) for case, found in cases.items()
                  for position, value in enumerate(found.get(name, []), 1)]
        missing = sorted(case for case, found in cases.items() if name not in found)
        entry = {"figure": name, "requirement": text, "least_allowed": least,
                 "greatest_allowed": greatest, "samples": len(cases), "count": len(values),
                 "missing": missing}
        summary = statistics(cases, [name])[name]
        entry.update({key: summary[key] for key in ("mean", "least", "greatest")
                      if key in summary})
        chosen = worst(values, least, greatest) if values else None
        if chosen:
            entry.update(worst=chosen[0], worst_case=chosen[1], worst_position=chosen[2])
        if least is None and greatest is None:
            entry["result"] = "reported" if not missing else "missed"
        else:
            inside = all((least is None or value >= least) and
                         (greatest is None or value <= greatest) for value, _, _ in values)
            entry["result"] = "met" if inside and values and not missing else "missed"
        verdicts.append(entry)
    return verdicts


def write_verdicts(records, path):
    """Judge each mismatch run; the sample folders only, never the nominal cases."""
    missed = []
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["bench", "corner", "figure", "samples", "values", "void", "mean",
                         "least", "greatest", "worst", "worst_case", "worst_position",
                         "least_allowed", "greatest_allowed", "result", "run", "input_stage",
                         "started", "layout"])
        for record in records:
            tail = [record["run"], record["loads"], record.get("started", ""),
                    record.get("layout", "")]
            requirements = REQUIREMENTS[record["bench"]]
            try:
                cases, void = sample_figures(record["run"], list(requirements))
                if len(cases) != record["samples"]:
                    raise RunError(f"{len(cases)} samples, expected {record['samples']}")
                verdicts = judge(cases, requirements)
            except RunError as error:
                writer.writerow([record["bench"], record["corner"], "", record["samples"], 0,
                                 f"none: {error}"] + [""] * 8 + ["missed"] + tail)
                missed.append(f"{record['bench']} {record['corner']}: {error}")
                continue
            for entry in verdicts:
                writer.writerow(
                    [record["bench"], record["corner"], entry["figure"], entry["samples"],
                     entry["count"], " ".join(f"{case} ({void.get(case, 'no figure')})"
                                              for case in entry["missing"])] +
                    [f"{entry[key]:.6g}" if key in entry else ""
                     for key in ("mean", "least", "greatest", "worst")] +
                    [entry.get("worst_case", ""), entry.get("worst_position", ""),
                     entry["least_allowed"], entry["greatest_allowed"], entry["result"]] + tail)
                if entry["result"] == "missed":
                    missed.append(f"{record['bench']} {record['corner']} {entry['figure']}: "
                                  f"worst {entry.get('worst', 'none')}, "
                                  f"{len(entry['missing'])} samples without a figure")
    return missed


def run_all(jobs, cores):
    with ThreadPoolExecutor(max_workers=cores) as pool:
        return list(pool.map(lambda job: simulate(*job), jobs))


def crossings(build, cores, benches=None):
    jobs = [(bench, corner, build / bench / corner)
            for corner in crossing_names() for bench in benches or BLOCK_BENCHES + ROW_BENCHES]
    return run_all(jobs, cores)


def mismatch(build, cores, parts=None):
    jobs = []
    for part in parts or MISMATCH:
        bench, corners, samples = MISMATCH[part]
        jobs += [(bench, corner, build / bench / corner, samples) for corner in corners]
    return run_all(jobs, cores)


def thresholds(build, cores):
    """blk_bias at every corner and crossing, at each temperature end, at its own supply
    and at 3.6 V, where an avdd threshold above the corner's supply can still be read."""
    jobs = []
    for corner in LOCKED_CORNERS + crossing_names():
        for temp in (-40, 27, 85):
            jobs.append(("blk_bias", corner, build / corner / f"temp_{temp}", None,
                         [f"temp={temp}"]))
            jobs.append(("blk_bias", corner, build / corner / f"temp_{temp}_vdd_3.6", None,
                         [f"temp={temp}", "vdd=3.6"]))
    return run_all(jobs, cores)


def merge(old, new):
    """Records of new replace those of old with the same run folder."""
    runs = {record["run"] for record in new}
    return [record for record in old if record["run"] not in runs] + new


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("task", choices=["crossings", "mismatch", "thresholds"])
    parser.add_argument("--build", default=None)
    parser.add_argument("--cores", type=int, default=2)
    parser.add_argument("--bench", action="append", choices=BLOCK_BENCHES + ROW_BENCHES,
                        help="crossings: run only these benches (repeat); default every bench")
    parser.add_argument("--core", action="store_true",
                        help="crossings: only the benches that contain the input stage")
    parser.add_argument("--part", action="append", choices=list(MISMATCH),
                        help="mismatch: run only these parts (repeat); default every part")
    parser.add_argument("--collect", action="store_true",
                        help="rewrite the summary from the runs already made")
    args = parser.parse_args(argv)
    build = Path(args.build or f"build/{args.task}")
    build.mkdir(parents=True, exist_ok=True)
    saved = build / "runs.json"
    old = json.loads(saved.read_text()) if saved.exists() else []
    if args.collect:
        if not old:
            raise RunError(f"no runs recorded in {saved}")
        records = old
        for record in records:
            record["loads"] = input_stage_netlist(record["run"])
            record["cells"] = cell_digests(record["run"])
    elif args.task == "crossings":
        records = merge(old, crossings(build, args.cores,
                                       CORE_BENCHES if args.core else args.bench))
    elif args.task == "mismatch":
        records = merge(old, mismatch(build, args.cores, args.part))
    else:
        records = merge(old, thresholds(build, args.cores))
    saved.write_text(json.dumps(records, indent=1))
    write_summary(records, build / "summary.csv")
    missed = []
    if args.task == "mismatch":
        missed = write_verdicts(records, build / "verdicts.csv")
    failed = [f"{r['bench']} {r['corner']} {r['run']}" for r in records if r["exit"] != 0]
    for line in failed:
        print(f"failed: {line}")
    for line in missed:
        print(f"missed: {line}")
    print(f"{len(records) - len(failed)} of {len(records)} runs exited 0; "
          f"figures in {build / 'summary.csv'}")
    return 1 if failed or missed else 0


if __name__ == "__main__":
    sys.exit(main())
