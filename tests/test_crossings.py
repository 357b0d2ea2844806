import csv
import tomllib
from pathlib import Path

import pytest

from anntrim import crossings

CASES = Path(__file__).parent / "cases"

PRINTED = """startup ff_hot_low: settle_us=0..1.0633, ib_out_ua=6.3278
row bias_startup, met on the schematic: 1.0633 us (at most 10) at ff_hot_low; 2 values from 0 to 1.0633
row wake_time, not measured: 1 of 1 runs gave no value: at ff_hot_low, ngspice stopped
Not a sign-off. Schematic of bias, level_down; runs in build/crossings/startup/ff_hot_low/spec
"""


def test_rows_and_netlist_are_read():
    rows, netlist = crossings.parse_output(PRINTED)
    assert [row["row"] for row in rows] == ["bias_startup", "wake_time"]
    assert rows[0]["status"] == "met on the schematic"
    assert rows[0]["detail"].startswith("1.0633 us (at most 10)")
    assert rows[1]["status"] == "not measured"
    assert netlist == "Schematic of bias, level_down"


@pytest.mark.parametrize("text", ["", "row bias_startup met\n", PRINTED.replace("Not a sign-off.", "")])
def test_output_without_netlist_line_fails(text):
    with pytest.raises(crossings.RunError):
        crossings.parse_output(text)


def test_layout_key_marks_the_core_extracted(tmp_path):
    config = tmp_path / "config.toml"
    config.write_text('[[cell]]\nname = "bias"\nlayout = "x.gds"\n')
    assert crossings.core_netlist(config) == "schematic"
    config.write_text('[[cell]]\nname = "input_stage"\nlayout = "x.gds"\n')
    assert crossings.core_netlist(config) == "extracted"


def test_garbled_configuration_fails(tmp_path):
    config = tmp_path / "config.toml"
    config.write_text("[[cell]\nname = \n")
    with pytest.raises(tomllib.TOMLDecodeError):
        crossings.core_netlist(config)


def test_run_figures(tmp_path):
    with pytest.raises(crossings.RunError):
        crossings.run_figures(tmp_path)
    log = tmp_path / "spec" / "blk_bias" / "tt" / "run.log"
    log.parent.mkdir(parents=True)
    log.write_text("ib_out_ua = 4.99\navdd_threshold_v = \nib_out_ua = 5.01\n")
    assert crossings.run_figures(tmp_path) == {"tt": {"ib_out_ua": [4.99, 5.01]}}


def test_input_stage_netlist(tmp_path):
    assert crossings.input_stage_netlist(tmp_path) == "no input stage"
    netlist = tmp_path / "spec" / "trim" / "tt" / "cells.spice"
    netlist.parent.mkdir(parents=True)
    body = ".subckt input_stage avdd vss\nxm1 a b c d sg13_hv_pmos\n{}.ends input_stage\n"
    netlist.write_text(body.format("cwp outp vss 15f\n"))
    assert crossings.input_stage_netlist(tmp_path) == "wire loads"
    netlist.write_text(body.format("") + ".subckt bias a\ncw1 a 0 1f\n.ends bias\n")
    assert crossings.input_stage_netlist(tmp_path) == "no wire loads"
    netlist.write_text("* input_stage, extracted by Magic\n" + body.format("C0 outp vss 2f\n"))
    assert crossings.input_stage_netlist(tmp_path) == "extracted"
    other = tmp_path / "spec" / "gain" / "tt" / "cells.spice"
    other.parent.mkdir(parents=True)
    other.write_text(body.format(""))
    assert crossings.input_stage_netlist(tmp_path) == "extracted and no wire loads"


def test_statistics_of_known_samples():
    cases = {"tt_sample_1": {"v": [1.0]}, "tt_sample_2": {"v": [3.0]}, "tt_sample_3": {}}
    entry = crossings.statistics(cases, ["v"])["v"]
    assert entry["count"] == 2 and entry["missing"] == 1
    assert entry["least"] == 1.0 and entry["greatest"] == 3.0
    assert entry["mean"] == 2.0
    assert abs(entry["sigma"] - 2 ** 0.5) < 1e-12


def test_statistics_worst_in_either_order():
    first = crossings.statistics({"a": {"v": [5.0]}, "b": {"v": [-2.0]}}, ["v"])["v"]
    second = crossings.statistics({"a": {"v": [-2.0]}, "b": {"v": [5.0]}}, ["v"])["v"]
    assert first["least"] == second["least"] == -2.0
    assert first["greatest"] == second["greatest"] == 5.0


def test_statistics_without_samples_fails():
    with pytest.raises(crossings.RunError):
        crossings.statistics({}, ["v"])
    assert crossings.statistics({"a": {}}, ["v"])["v"] == {"count": 0, "missing": 1}


@pytest.mark.parametrize("values", [[(0.40, "a", 1), (0.24, "b", 2), (0.47, "c", 3)],
                                    [(0.47, "c", 3), (0.24, "b", 2), (0.40, "a", 1)]])
def test_worst_of_a_window_is_nearest_a_bound(values):
    assert crossings.worst(values, 0.32, 0.48)[:2] == (0.24, "b")


@pytest.mark.parametrize("values", [[(0.41, "a", 1), (0.47, "b", 1)],
                                    [(0.47, "b", 1), (0.41, "a", 1)]])
def test_worst_of_a_window_near_its_top(values):
    assert crossings.worst(values, 0.32, 0.48)[:2] == (0.47, "b")


@pytest.mark.parametrize("values", [[(2.6, "a", 1), (2.9, "b", 1)], [(2.9, "b", 1), (2.6, "a", 1)]])
def test_worst_of_one_bound(values):
    assert crossings.worst(values, 2.5, None)[0] == 2.6
    assert crossings.worst(values, None, 3.0)[0] == 2.9
    assert crossings.worst(values, None, None) is None


def test_trim_samples_are_judged_without_the_nominal_case():
    requirements = crossings.REQUIREMENTS["trim"]
    cases, void = crossings.sample_figures(CASES / "mismatch_trim", list(requirements))
    assert sorted(cases) == ["tt_sample_1", "tt_sample_2"] and void == {}
    verdicts = {entry["figure"]: entry for entry in crossings.judge(cases, requirements)}
    step = verdicts["step_mv"]
    assert step["count"] == 6 and step["result"] == "missed"
    assert (step["worst"], step["worst_case"], step["worst_position"]) == (0.24, "tt_sample_2", 2)
    assert abs(step["mean"] - 2.36 / 6) < 1e-12
    assert step["least"] == 0.24 and step["greatest"] == 0.49
    assert verdicts["reversals"]["result"] == "met" and verdicts["reversals"]["worst"] == 0
    assert verdicts["range_mv"]["result"] == "met" and verdicts["range_mv"]["worst"] == 12.7


def test_void_and_garbled_samples_are_misses():
    requirements = crossings.REQUIREMENTS["blk_bias"]
    cases, void = crossings.sample_figures(CASES / "mismatch_void", list(requirements))
    assert sorted(void) == ["tt_sample_2", "tt_sample_3"]
    assert void["tt_sample_2"].startswith("garbled")
    assert "timestep too small" in void["tt_sample_3"].lower()
    assert cases["tt_sample_3"] == {} and cases["tt_sample_1"]["avdd_threshold_v"] == [2.69]
    verdicts = {entry["figure"]: entry for entry in crossings.judge(cases, requirements)}
    threshold = verdicts["avdd_threshold_v"]
    assert threshold["result"] == "missed" and threshold["worst"] == 2.69
    assert threshold["missing"] == ["tt_sample_2", "tt_sample_3"]
    assert verdicts["ib_out_ua"]["result"] == "missed"


def test_judge_passes_samples_inside_the_window():
    cases = {"tt_sample_1": {"dvdd_threshold_v": [0.95]}, "tt_sample_2": {"dvdd_threshold_v": [1.0]}}
    requirements = {"dvdd_threshold_v": crossings.REQUIREMENTS["blk_bias"]["dvdd_threshold_v"]}
    entry = crossings.judge(cases, requirements)[0]
    assert entry["result"] == "met" and entry["worst"] == 1.0
    cases["tt_sample_2"]["dvdd_threshold_v"] = [1.09]
    assert crossings.judge(cases, requirements)[0]["result"] == "missed"
    with pytest.raises(crossings.RunError):
        crossings.judge({}, requirements)


def test_mismatch_without_samples_fails(tmp_path):
    with pytest.raises(crossings.RunError):
        crossings.sample_figures(CASES / "mismatch_trim" / "spec" / "trim" / "tt_temp_27", ["step_mv"])
    with pytest.raises(crossings.RunError):
        crossings.sample_figures(tmp_path, ["step_mv"])


def test_verdicts_count_the_samples(tmp_path):
    record = {"bench": "trim", "corner": "tt", "run": str(CASES / "mismatch_trim"), "samples": 3,
              "loads": "extracted", "exit": 0}
    missed = crossings.write_verdicts([record], tmp_path / "verdicts.csv")
    assert missed == ["trim tt: 2 samples, expected 3"]
    record["samples"] = 2
    missed = crossings.write_verdicts([record], tmp_path / "verdicts.csv")
    assert len(missed) == 1 and missed[0].startswith("trim tt step_mv: worst 0.24")
    with open(tmp_path / "verdicts.csv") as handle:
        rows = {row["figure"]: row for row in csv.DictReader(handle)}
    assert rows["step_mv"]["worst_case"] == "tt_sample_2" and rows["range_mv"]["result"] == "met"


def test_collect_without_runs_fails(tmp_path):
    with pytest.raises(crossings.RunError):
        crossings.main(["mismatch", "--build", str(tmp_path), "--collect"])


def test_unknown_part_is_refused():
    with pytest.raises(SystemExit):
        crossings.main(["mismatch", "--part", "nokit"])


def test_subckt_digest_ignores_comments_and_sees_a_changed_device():
    plain = ".subckt bias a b\nxm1 a b 0 0 sg13_hv_nmos w=1u l=2u\n.ends bias\n"
    noted = "* core\n.SUBCKT bias a  b\n\nxm1 a b 0 0 sg13_hv_nmos w=1u l=2u ; weak inversion\n.ends bias\n"
    resized = plain.replace("w=1u", "w=2u")
    assert crossings.subckt_digest(plain, "bias") == crossings.subckt_digest(noted, "bias")
    assert crossings.subckt_digest(plain, "bias") != crossings.subckt_digest(resized, "bias")
    assert crossings.subckt_digest(plain, "input_stage") is None


def test_cell_digests_tell_two_versions_apart(tmp_path):
    assert crossings.cell_digests(tmp_path) == {"bias": "no netlist", "input_stage": "no netlist"}
    for case, width in (("tt_temp_-40", "1u"), ("tt_temp_85", "2u")):
        netlist = tmp_path / "spec" / "gain" / case / "cells.spice"
        netlist.parent.mkdir(parents=True)
        netlist.write_text(f".subckt bias a\nxm1 a a 0 0 sg13_hv_nmos w={width} l=2u\n.ends bias\n")
    found = crossings.cell_digests(tmp_path)
    assert " and " in found["bias"] and found["input_stage"] == "none"


def test_release_under_the_window_is_a_miss():
    requirements = {"avdd_release_v": crossings.REQUIREMENTS["blk_bias"]["avdd_release_v"]}
    for values in ([2.70, 2.45], [2.45, 2.70]):
        cases = {f"tt_sample_{k}": {"avdd_release_v": [v]} for k, v in enumerate(values, 1)}
        entry = crossings.judge(cases, requirements)[0]
        assert entry["result"] == "missed" and entry["worst"] == 2.45
    cases = {"tt_sample_1": {"avdd_release_v": [2.70]}, "tt_sample_2": {"avdd_release_v": [2.60]}}
    entry = crossings.judge(cases, requirements)[0]
    assert entry["result"] == "met" and entry["worst"] == 2.60
