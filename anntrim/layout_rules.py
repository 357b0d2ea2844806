import argparse
import math
import os
import re
import sys
import xml.etree.ElementTree as ElementTree

import klayout.db as db

# RULE VALUES
# Taken from "IHP SG13G2 Open Source Layout Rules" (Rev. 0.4), section 7.2.2 for LU.b,
# sections 5.16 and 5.17 for M1.e, M1.f, Mn.e and Mn.f and section 5.25 for TM2.bR.
# Derived layers follow section 4.2 of the same document.
TIE_REACH = 20.0  # LU.b, um

SPACING_RULES = [  # rule, layer, space, width above, run above (um)
    ("M1.e", "Metal1", 0.22, 0.3, 1.0),
    ("M1.f", "Metal1", 0.60, 10.0, 10.0),
    *[(f"M{n}.e", f"Metal{n}", 0.24, 0.39, 1.0) for n in range(2, 6)],
    *[(f"M{n}.f", f"Metal{n}", 0.60, 10.0, 10.0) for n in range(2, 6)],
    ("TM2.bR", "TopMetal2", 5.0, 5.0, 50.0),
]

LAYER_NAMES = {
    "Activ": "Activ.drawing",
    "pSD": "pSD.drawing",
    "nSD": "nSD.drawing",
    "nSD:block": "nSD.block",
    "NWell": "NWell.drawing",
    "PWell": "PWell.drawing",
    "PWell:block": "PWell.block",
    "IND": "IND.drawing",
    **{f"Metal{n}": f"Metal{n}.drawing" for n in range(1, 6)},
    "TopMetal2": "TopMetal2.drawing",
}

DISC_POINTS = 256


class RuleError(Exception):
    pass


# LAYER MAP
def kit_layer_map():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuleError("PDK_ROOT is not set, so the kit's layer properties cannot be found")
    return os.path.join(root, "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")


def read_layer_map(path):
    try:
        tree = ElementTree.parse(path)
    except OSError as error:
        raise RuleError(f"layer map {path} cannot be read ({error.strerror})")
    except ElementTree.ParseError as error:
        raise RuleError(f"layer map {path} is not a layer properties file ({error})")

    sources = {}
    for entry in tree.getroot().iter("properties"):
        name = (entry.findtext("name") or "").strip()
        match = re.fullmatch(r"(\d+)/(\d+)(@\d+)?", (entry.findtext("source") or "").strip())
        if name and match:
            sources[name] = (int(match.group(1)), int(match.group(2)))

    numbers = {}
    for layer, name in LAYER_NAMES.items():
        if name not in sources:
            raise RuleError(f"layer map {path} does not define {name}")
        numbers[layer] = sources[name]
    return numbers


# LAYOUT
def read_layout(path, cell_name):
    if not os.path.isfile(path):
        raise RuleError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise RuleError(f"{path} cannot be read ({str(error).split(' in Layout.read')[0]})")

    if cell_name is not None:
        cell = layout.cell(cell_name)
        if cell is None:
            raise RuleError(f"{path} has no cell named {cell_name}")
        return layout, cell
    tops = layout.top_cells()
    if not tops:
        raise RuleError(f"{path} has no top cell")
    if len(tops) > 1:
        names = ", ".join(sorted(cell.name for cell in tops))
        raise RuleError(f"{path} has several top cells ({names}), so one must be named with --cell")
    return layout, tops[0]


def layer_regions(layout, cell, numbers):
    regions = {}
    for layer, (number, datatype) in numbers.items():
        index = layout.find_layer(number, datatype)
        region = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))
        regions[layer] = region.merged()
    return regions


# LU.B
def disc(radius):
    # Vertices sit on the circle, so the reach is short of the radius by at most 2 nm
    # between vertices and a tie is never credited with more than the rule allows.
    return db.Polygon([
        db.Point(round(radius * math.cos(2 * math.pi * k / DISC_POINTS)),
                 round(radius * math.sin(2 * math.pi * k / DISC_POINTS)))
        for k in range(DISC_POINTS)
    ])


def check_tie_reach(regions, cell, dbu, notes):
    if regions["Activ"].is_empty():
        notes.append("Activ has no shapes, so LU.b has nothing to check")
        return []

    extent = db.Region(cell.bbox().enlarged(1, 1))
    pwell = extent - (regions["NWell"] + regions["PWell:block"]) + regions["PWell"]
    nsd = extent - (regions["pSD"] + regions["nSD:block"]) + regions["nSD"]
    n_active = regions["Activ"] & nsd & pwell
    ties = regions["Activ"] & regions["pSD"] & pwell
    if n_active.is_empty():
        notes.append("no N+ Activ lies outside NWell, so LU.b has nothing to check")
        return []
    if ties.is_empty():
        notes.append("no substrate tie (P+ Activ outside NWell) is drawn")

    reach = ties.minkowski_sum(disc(TIE_REACH / dbu)) if not ties.is_empty() else db.Region()
    violations = []
    for polygon in (n_active - reach).each():
        box = polygon.bbox()
        violations.append((
            "LU.b", "Activ", box.center().x * dbu, box.center().y * dbu,
            f"N+ part {box.width() * dbu:.3f} x {box.height() * dbu:.3f} um lies more than "
            f"{TIE_REACH:g} um from a substrate tie",
        ))
    return violations


# WIDE-METAL SPACING
def check_wide_spacing(regions, dbu, notes):
    violations = []
    for rule, layer, space, width, run in SPACING_RULES:
        metal = regions[layer]
        if metal.is_empty():
            continue
        half = round(width / 2 / dbu)
        lines = metal - regions["IND"] if rule == "TM2.bR" else metal
        wide = lines.sized(-half).sized(half)
        pairs = metal.separation_check(
            wide, round(space / dbu), min_projection=round(run / dbu) + 1)

        seen = set()
        for pair in pairs.each():
            key = tuple(sorted((str(pair.first), str(pair.second))))
            if key in seen:
                continue
            seen.add(key)
            center = pair.bbox().center()
            violations.append((
                rule, layer, center.x * dbu, center.y * dbu,
                f"space {pair.distance() * dbu:.3f} um, needs {space:g} um beside a line "
                f"wider than {width:g} um over a run above {run:g} um",
            ))

    for layer in dict.fromkeys(layer for _, layer, *_ in SPACING_RULES):
        if regions[layer].is_empty():
            rules = [rule for rule, name, *_ in SPACING_RULES if name == layer]
            verb = "has" if len(rules) == 1 else "have"
            notes.append(f"{layer} has no shapes, so {' and '.join(rules)} {verb} nothing to check")
    return violations


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="layout_rules",
        description="Check LU.b and the wide-metal spacing rules of IHP SG13G2 on a GDS.")
    parser.add_argument("gds")
    parser.add_argument("--cell", help="top cell to check (the only top cell by default)")
    parser.add_argument("--layers", help="KLayout layer properties (the kit's sg13g2.lyp by default)")
    args = parser.parse_args(argv)

    try:
        numbers = read_layer_map(args.layers or kit_layer_map())
        layout, cell = read_layout(args.gds, args.cell)
    except RuleError as error:
        print(f"layout_rules: error: {error}", file=sys.stderr)
        return 2

    regions = layer_regions(layout, cell, numbers)
    notes = []
    violations = check_tie_reach(regions, cell, layout.dbu, notes)
    violations += check_wide_spacing(regions, layout.dbu, notes)

    # REPORT
    for rule, layer, x, y, text in violations:
        print(f"{rule} {layer} at ({x:.3f}, {y:.3f}) um: {text}")
    for note in notes:
        print(f"note: {note}")
    counts = {}
    for rule, *_ in violations:
        counts[rule] = counts.get(rule, 0) + 1
    where = f"{os.path.basename(args.gds)} cell {cell.name}"
    if violations:
        listed = ", ".join(f"{rule} {count}" for rule, count in counts.items())
        noun = "violation" if len(violations) == 1 else "violations"
        print(f"layout_rules: {where}: {len(violations)} {noun} ({listed})")
        return 1
    print(f"layout_rules: {where}: clean (LU.b and {len(SPACING_RULES)} spacing rules)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
