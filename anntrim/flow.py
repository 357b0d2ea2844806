"""The sequencer through the kit's stock OpenROAD flow, and the figures of its routed result.

    python3 -m anntrim.flow [FOLDER]

It works in $SIGNOFF_DIR (or FOLDER), runs the flow and its KLayout DRC there, times the
routed result at the slow and fast corners, and prints violations, setup_slack_ns and
hold_slack_ns. It exits non-zero when a step fails or a report is missing or garbled.
"""

import json
import os
import re
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
SLACK_LINE = re.compile(r"^slack (\w+) (\w+) (\S+)$")
NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")
# ten times the longest step seen here, so only a hung tool reaches it
STEP_SECONDS = 1800

# CHIP-LEVEL RULES
# The KLayout deck also holds the die's global density rules. The sequencer is a small
# block inside the analog macro, so they are met by the chip's own fill and not judged here.
CHIP_DENSITY_RULES = frozenset((
    "AFil.g/g1", "AFil.g2/g3", "GFil.g",
    "M1.j/k", "M2.j/k", "M3.j/k", "M4.j/k", "M5.j/k",
    "M1Fil.h/k", "M2Fil.h/k", "M3Fil.h/k", "M4Fil.h/k", "M5Fil.h/k",
    "TM1.c/d", "TM2.c/d",
))

# Metrics of the flow that count violations: routing DRC, antennas and electrical rules.
METRICS = {
    "5_2_route.json": ("detailedroute__route__drc_errors",
                       "detailedroute__antenna__violating__nets"),
    "6_report.json": ("finish__timing__drv__max_slew", "finish__timing__drv__max_cap",
                      "finish__timing__drv__max_fanout"),
}


class FlowError(Exception):
    """A step of the flow failed, or one of its reports is missing or garbled."""


def slacks(text):
    """Worst setup and hold slack over both corners, from the lines of flow/slack.tcl."""
    found = {}
    for line in text.splitlines():
        match = SLACK_LINE.match(line.strip())
        if not match:
            if line.strip().startswith("slack"):
                raise FlowError(f"garbled slack line: {line.strip()!r}")
            continue
        corner, check, value = match.groups()
        if corner not in CORNERS or check not in CHECKS or not NUMBER.match(value):
            raise FlowError(f"garbled slack line: {line.strip()!r}")
        if (corner, check) in found:
            raise FlowError(f"slack {corner} {check} printed twice")
        found[corner, check] = float(value)
    missing = [f"{corner} {check}" for corner in CORNERS for check in CHECKS
               if (corner, check) not in found]
    if missing:
        raise FlowError(f"no slack for {', '.join(missing)}")
    return {check: min(found[corner, check] for corner in CORNERS) for check in CHECKS}


def metric_violations(logs):
    """Sum of the violation counts that the flow writes in its metrics files."""
    total = 0
    for name, keys in METRICS.items():
        path = Path(logs) / name
        try:
            metrics = json.loads(path.read_text())
        except (OSError, ValueError) as exc:
            raise FlowError(f"{path}: {exc}") from exc
        for key in keys:
            value = metrics.get(key)
            if not isinstance(value, int) or isinstance(value, bool) or value < 0:
                raise FlowError(f"{path}: {key} is {value!r}, not a count")
            total += value
    return total


def drc_violations(report):
    """(block, chip) counts of KLayout DRC markers; chip is the die's density rules."""
    try:
        tree = ElementTree.parse(report)
    except (OSError, ElementTree.ParseError) as exc:
        raise FlowError(f"{report}: {exc}") from exc
    items = tree.getroot().find("items")
    if tree.getroot().tag != "report-database" or items is None:
        raise FlowError(f"{report}: not a KLayout report database")
    block = chip = 0
    for item in items.findall("item"):
        category = item.findtext("category")
        if category is None:
            raise FlowError(f"{report}: a marker has no category")
        if category.strip("'") in CHIP_DENSITY_RULES:
            chip += 1
        else:
            block += 1
    return block, chip


def run(command, log, **kwargs):
    with open(log, "w") as stream:
        try:
            result = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT,
                                    timeout=STEP_SECONDS, check=False, **kwargs)
        except subprocess.TimeoutExpired as exc:
            raise FlowError(f"{command[0]} timed out; see {log}") from exc
    if result.returncode != 0:
        raise FlowError(f"{' '.join(command[:3])} exited {result.returncode}; see {log}")


def flow(folder):
    flow_home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    if not (flow_home / "Makefile").is_file():
        raise FlowError(f"the stock flow is not in {flow_home}")
    work = folder / "orfs"
    make = ["make", "-C", str(flow_home), f"DESIGN_CONFIG={ROOT / 'flow/config.mk'}",
            f"ANNTRIM_ROOT={ROOT}", f"WORK_HOME={work}", "NUM_CORES=1"]
    run(make, folder / "flow.log")
    run(make + ["drc"], folder / "drc.log")

    platform = flow_home / "platforms/ihp-sg13g2/lib"
    results = work / "results/ihp-sg13g2/sequencer/base"
    environment = dict(os.environ, RESULTS_DIR=str(results),
                       SLOW_LIB=str(platform / "sg13g2_stdcell_slow_1p08V_125C.lib"),
                       FAST_LIB=str(platform / "sg13g2_stdcell_fast_1p32V_m40C.lib"))
    run(["openroad", "-no_init", "-exit", str(ROOT / "flow/slack.tcl")], folder / "slack.log",
        env=environment)

    logs = work / "logs/ihp-sg13g2/sequencer/base"
    block, chip = drc_violations(work / "reports/ihp-sg13g2/sequencer/base/6_drc.lyrdb")
    worst = slacks((folder / "slack.log").read_text())
    print(f"violations = {metric_violations(logs) + block}")
    print(f"chip_density_markers = {chip}")
    print(f"setup_slack_ns = {worst['setup']:.4f}")
    print(f"hold_slack_ns = {worst['hold']:.4f}")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    named = argv[0] if argv else os.environ.get("SIGNOFF_DIR")
    if not named:
        print(__doc__, file=sys.stderr)
        return 2
    folder = Path(named)
    folder.mkdir(parents=True, exist_ok=True)
    try:
        flow(folder.resolve())
    except FlowError as exc:
        print(f"flow: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
