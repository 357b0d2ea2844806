import sys
from collections import Counter
from pathlib import Path

import klayout.db as db

# GDS numbers are typed out here rather than read from the kit's layer map, so a wrong
# lookup in the checker shows up as a failed case.
LAYERS = {
    "Activ": (1, 0),
    "pSD": (14, 0),
    "NWell": (31, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "TopMetal2": (134, 0),
}

NARROW = {"Metal1": 0.16, "Metal2": 0.2, "Metal3": 0.2, "TopMetal2": 2.0}  # minimum widths, um


class Case:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("TOP")

    def box(self, layer, left, bottom, right, top):
        index = self.layout.layer(*LAYERS[layer])
        self.top.shapes(index).insert(db.DBox(left, bottom, right, top))

    def write(self, path):
        self.layout.write(str(path))


# SHAPES
def tie(case, x, y):
    case.box("Activ", x, y, x + 2, y + 2)
    case.box("pSD", x - 0.5, y - 0.5, x + 2.5, y + 2.5)


# The distance runs from the tie to the near edge of the N+ area, so an area 20 um away
# still has parts up to 20 um plus its length away.
def tie_and_n_active(case, distance, length=2.0, y=0.0):
    tie(case, 0, y)
    case.box("Activ", 2 + distance, y, 2 + distance + length, y + 2)


# The wide line overhangs the narrow one at both ends, so the run is set by the narrow
# line alone and a short run never also makes the wide line too short to count as wide.
def line_pair(case, layer, wide, space, run, y=0.0):
    case.box(layer, -wide, y, run + wide, y + wide)
    case.box(layer, 0, y + wide + space, run, y + wide + space + NARROW[layer])


# CASES
def lu_in_nwell_tie_not_counted(case):
    tie_and_n_active(case, 25.0)
    case.box("Activ", 22, 5, 24, 7)
    case.box("pSD", 21.5, 4.5, 24.5, 7.5)
    case.box("NWell", 20, 3, 26, 9)


def lu_n_active_in_nwell(case):
    tie_and_n_active(case, 25.0)
    case.box("NWell", 25, -2, 33, 4)


def clean(case):
    tie_and_n_active(case, 15.0)
    line_pair(case, "Metal1", 0.5, 0.25, 2.0)
    line_pair(case, "Metal3", 0.5, 0.24, 2.0)
    line_pair(case, "Metal2", 12.0, 0.6, 12.0)
    line_pair(case, "TopMetal2", 6.0, 5.0, 60.0)


def all_violations(case):
    tie_and_n_active(case, 25.0)
    line_pair(case, "Metal1", 0.5, 0.20, 2.0)
    line_pair(case, "Metal3", 0.5, 0.22, 2.0)
    line_pair(case, "Metal2", 12.0, 0.5, 12.0)
    line_pair(case, "TopMetal2", 6.0, 4.0, 60.0)


CASES = {  # name: (shapes, expected violations)
    "lu_tie_25": (lambda c: tie_and_n_active(c, 25.0), {"LU.b": 1}),
    "lu_tie_21": (lambda c: tie_and_n_active(c, 21.0), {"LU.b": 1}),
    "lu_tie_20": (lambda c: tie_and_n_active(c, 20.0), {"LU.b": 1}),
    "lu_far_edge_at_20": (lambda c: tie_and_n_active(c, 18.0), {}),
    "lu_far_edge_at_20p1": (lambda c: tie_and_n_active(c, 18.1), {"LU.b": 1}),
    "lu_tie_15": (lambda c: tie_and_n_active(c, 15.0), {}),
    "lu_tie_12": (lambda c: tie_and_n_active(c, 12.0), {}),
    "lu_strip_past_reach": (lambda c: tie_and_n_active(c, 5.0, length=25.0), {"LU.b": 1}),
    "lu_in_nwell_tie_not_counted": (lu_in_nwell_tie_not_counted, {"LU.b": 1}),
    "lu_n_active_in_nwell": (lu_n_active_in_nwell, {}),
    "m1_020_beside_050": (lambda c: line_pair(c, "Metal1", 0.5, 0.20, 2.0), {"M1.e": 1}),
    "m1_021_beside_050": (lambda c: line_pair(c, "Metal1", 0.5, 0.21, 2.0), {"M1.e": 1}),
    "m1_021_beside_025": (lambda c: line_pair(c, "Metal1", 0.25, 0.21, 2.0), {}),
    "m1_025_beside_050": (lambda c: line_pair(c, "Metal1", 0.5, 0.25, 2.0), {}),
    "m1_020_beside_050_run_1p5": (lambda c: line_pair(c, "Metal1", 0.5, 0.20, 1.5), {"M1.e": 1}),
    "m1_020_beside_050_run_0p8": (lambda c: line_pair(c, "Metal1", 0.5, 0.20, 0.8), {}),
    "m3_022_beside_050": (lambda c: line_pair(c, "Metal3", 0.5, 0.22, 2.0), {"M3.e": 1}),
    "m3_024_beside_050": (lambda c: line_pair(c, "Metal3", 0.5, 0.24, 2.0), {}),
    "m3_022_beside_035": (lambda c: line_pair(c, "Metal3", 0.35, 0.22, 2.0), {}),
    "m2_050_beside_12_run_12": (lambda c: line_pair(c, "Metal2", 12.0, 0.5, 12.0), {"M2.f": 1}),
    "m2_060_beside_12_run_12": (lambda c: line_pair(c, "Metal2", 12.0, 0.6, 12.0), {}),
    "m2_050_beside_12_run_8": (lambda c: line_pair(c, "Metal2", 12.0, 0.5, 8.0), {}),
    "m2_050_beside_8_run_12": (lambda c: line_pair(c, "Metal2", 8.0, 0.5, 12.0), {}),
    "tm2_4_beside_6_run_60": (lambda c: line_pair(c, "TopMetal2", 6.0, 4.0, 60.0), {"TM2.bR": 1}),
    "tm2_5_beside_6_run_60": (lambda c: line_pair(c, "TopMetal2", 6.0, 5.0, 60.0), {}),
    "tm2_4_beside_6_run_40": (lambda c: line_pair(c, "TopMetal2", 6.0, 4.0, 40.0), {}),
    "tm2_4_beside_4p5_run_60": (lambda c: line_pair(c, "TopMetal2", 4.5, 4.0, 60.0), {}),
    "clean": (clean, {}),
    "all_violations": (all_violations,
                       {"LU.b": 1, "M1.e": 1, "M3.e": 1, "M2.f": 1, "TM2.bR": 1}),
}


def write_cases(folder):
    folder = Path(folder)
    written = {}
    for name, (shapes, expected) in CASES.items():
        case = Case()
        shapes(case)
        case.write(folder / f"{name}.gds")
        written[name] = (folder / f"{name}.gds", Counter(expected))
    return written


# BROKEN INPUTS
def write_broken(folder):
    folder = Path(folder)
    paths = {}

    paths["garbled"] = folder / "garbled.gds"
    paths["garbled"].write_text("this is not a stream file\n" * 20)

    whole = folder / "whole.gds"
    case = Case()
    clean(case)
    case.write(whole)
    data = whole.read_bytes()
    paths["truncated"] = folder / "truncated.gds"
    paths["truncated"].write_bytes(data[: len(data) // 2])

    paths["no_cell"] = folder / "no_cell.gds"
    empty = db.Layout()
    empty.write(str(paths["no_cell"]))

    paths["two_tops"] = folder / "two_tops.gds"
    case = Case()
    tie_and_n_active(case, 25.0)
    case.layout.create_cell("OTHER")
    case.write(paths["two_tops"])
    return paths


if __name__ == "__main__":
    target = Path(sys.argv[1] if len(sys.argv) > 1 else ".")
    target.mkdir(parents=True, exist_ok=True)
    for name, (path, expected) in write_cases(target).items():
        print(path, dict(expected) or "clean")
    for name, path in write_broken(target).items():
        print(path, name)
