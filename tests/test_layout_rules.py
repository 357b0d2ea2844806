import os
import re
import subprocess
import sys
from collections import Counter
from pathlib import Path

import pytest

from anntrim import layout_rules
from cases import rule_cases

ROOT = Path(__file__).resolve().parent.parent
VIOLATION = re.compile(r"^(\S+) (\S+) at \((-?[\d.]+), (-?[\d.]+)\) um: (.*)$")


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    return rule_cases.write_cases(tmp_path_factory.mktemp("rule_cases"))


@pytest.fixture(scope="module")
def broken(tmp_path_factory):
    return rule_cases.write_broken(tmp_path_factory.mktemp("broken_cases"))


def check(capsys, *argv):
    code = layout_rules.main([str(arg) for arg in argv])
    captured = capsys.readouterr()
    return code, captured.out, captured.err


def violations(out):
    return [VIOLATION.match(line).groups() for line in out.splitlines() if VIOLATION.match(line)]


def cli(*argv):
    return subprocess.run(
        [sys.executable, "-m", "anntrim.layout_rules", *map(str, argv)],
        cwd=ROOT, capture_output=True, text=True, timeout=60)


# KNOWN ANSWERS
@pytest.mark.parametrize("name", list(rule_cases.CASES))
def test_case_gives_its_rules(cases, capsys, name):
    path, expected = cases[name]
    code, out, err = check(capsys, path)
    found = Counter(rule for rule, *_ in violations(out))
    assert found == expected, out
    assert code == (1 if expected else 0), out + err
    assert out.splitlines()[-1].startswith("layout_rules: ")


def test_tie_reach_flags_only_the_far_part(cases, capsys):
    code, out, _ = check(capsys, cases["lu_strip_past_reach"][0])
    (rule, layer, x, y, text), = violations(out)
    assert (rule, layer, float(x), float(y)) == ("LU.b", "Activ", 27.0, 1.0)
    assert text.startswith("N+ part 10.000 x 2.000 um")


def test_spacing_reports_distance_and_place(cases, capsys):
    _, out, _ = check(capsys, cases["m1_020_beside_050"][0])
    (rule, layer, x, y, text), = violations(out)
    assert (rule, layer, float(x), float(y)) == ("M1.e", "Metal1", 1.0, 0.6)
    assert text.startswith("space 0.200 um, needs 0.22 um")


def test_absent_layers_are_named(cases, capsys):
    code, out, _ = check(capsys, cases["clean"][0])
    assert code == 0
    assert "note: Metal4 has no shapes" in out
    assert "note: Metal1 has no shapes" not in out
    assert "clean" in out.splitlines()[-1]


def test_command_line_exit_codes(cases):
    result = cli(cases["all_violations"][0])
    assert result.returncode == 1, result.stdout + result.stderr
    assert "5 violations" in result.stdout
    assert cli(cases["clean"][0]).returncode == 0


# BROKEN INPUTS
def test_missing_gds_fails(tmp_path):
    result = cli(tmp_path / "absent.gds")
    assert result.returncode != 0
    assert "no such file" in result.stderr


@pytest.mark.parametrize("name", ["garbled", "truncated"])
def test_unreadable_gds_fails(broken, name):
    result = cli(broken[name])
    assert result.returncode != 0
    assert "cannot be read" in result.stderr


def test_no_top_cell_fails(broken, capsys):
    code, _, err = check(capsys, broken["no_cell"])
    assert code != 0 and "no top cell" in err


def test_several_top_cells_need_a_name(broken, capsys):
    code, _, err = check(capsys, broken["two_tops"])
    assert code != 0 and "--cell" in err
    code, out, _ = check(capsys, broken["two_tops"], "--cell", "TOP")
    assert code == 1 and "LU.b" in out


def test_missing_named_cell_fails(cases, capsys):
    code, _, err = check(capsys, cases["clean"][0], "--cell", "NOCELL")
    assert code != 0 and "NOCELL" in err


def test_layer_map_problems_fail(cases, capsys, tmp_path):
    gds = cases["clean"][0]
    code, _, err = check(capsys, gds, "--layers", tmp_path / "absent.lyp")
    assert code != 0 and "cannot be read" in err

    garbled = tmp_path / "garbled.lyp"
    garbled.write_text("<layer-properties><properties>")
    code, _, err = check(capsys, gds, "--layers", garbled)
    assert code != 0 and "not a layer properties file" in err

    short = tmp_path / "short.lyp"
    short.write_text(
        "<layer-properties><properties><name>Activ.drawing</name><source>1/0</source>"
        "</properties></layer-properties>")
    code, _, err = check(capsys, gds, "--layers", short)
    assert code != 0 and "does not define" in err


def test_kit_root_is_needed(cases, monkeypatch, capsys):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    code, _, err = check(capsys, cases["clean"][0])
    assert code != 0 and "PDK_ROOT" in err
