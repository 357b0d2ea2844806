import os
import subprocess
import sys
from pathlib import Path

import pytest

from anntrim import logic

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent


def case(name):
    return (CASES / name).read_text()


# SUMMARY READING
def test_sequencer_summary_with_misses():
    values = logic.read_summary(case("logic_sequencer_misses.log"), "sequencer_tb")
    assert values == {"checks": 278767, "failures": 6433, "line_rises": 26220, "phases": 1000}


def test_reset_summary_with_unknown_outputs():
    values = logic.read_summary(case("logic_reset_unknown.log"), "reset_tb")
    assert values == {"trials": 32, "checks": 251082, "failures": 1725, "unknown_outputs": 84}


def test_report_adds_both_benches_failures(capsys):
    logic.report({
        "sequencer_tb": logic.read_summary(case("logic_sequencer_misses.log"), "sequencer_tb"),
        "reset_tb": logic.read_summary(case("logic_reset_unknown.log"), "reset_tb"),
    })
    lines = capsys.readouterr().out.splitlines()
    assert "failures = 8158" in lines
    assert "unknown_outputs = 84" in lines
    assert "sequencer_tb: 278767 checks, 6433 failed, 26220 line rises timed, 1000 en phases" in lines


@pytest.mark.parametrize("name, bench", [
    ("logic_sequencer_cut.log", "sequencer_tb"),
    ("logic_sequencer_garbled.log", "sequencer_tb"),
    ("logic_sequencer_twice.log", "sequencer_tb"),
    ("logic_sequencer_no_checks.log", "sequencer_tb"),
    ("logic_sequencer_no_line_rises.log", "sequencer_tb"),
    ("logic_sequencer_no_phases.log", "sequencer_tb"),
    ("logic_sequencer_old_summary.log", "sequencer_tb"),
    ("logic_reset_short.log", "reset_tb"),
    ("logic_reset_unknown.log", "sequencer_tb"),
    ("logic_sequencer_misses.log", "reset_tb"),
])
def test_missing_or_garbled_summary_fails(name, bench):
    with pytest.raises(logic.LogicError):
        logic.read_summary(case(name), bench)


# COMPILE AND RUN
def test_compile_error_fails(tmp_path):
    with pytest.raises(logic.LogicError):
        logic.compile_bench([CASES / "logic_broken_tb.sv"], tmp_path / "broken.vvp")


def test_missing_source_fails(tmp_path):
    with pytest.raises(logic.LogicError):
        logic.compile_bench([CASES / "logic_absent_tb.sv"], tmp_path / "absent.vvp")


def test_fatal_run_fails_despite_its_summary(tmp_path):
    image = tmp_path / "fatal.vvp"
    logic.compile_bench([CASES / "logic_fatal_tb.sv"], image)
    with pytest.raises(logic.LogicError):
        logic.run_bench(image)


def test_hung_run_times_out(tmp_path):
    image = tmp_path / "hang.vvp"
    logic.compile_bench([CASES / "logic_hang_tb.sv"], image)
    with pytest.raises(logic.LogicError, match="timed out"):
        logic.run_bench(image, timeout=2)


def test_bench_without_summary_prints_no_figure(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.setattr(logic, "BENCHES", {
        "sequencer_tb": [CASES / "logic_silent_tb.sv"],
        "reset_tb": [CASES / "logic_silent_tb.sv"],
    })
    assert logic.main([str(tmp_path)]) == 1
    assert " = " not in capsys.readouterr().out


# THE REAL BENCH
def test_sequencer_passes_both_benches(tmp_path):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, "-m", "anntrim.logic", str(tmp_path)], cwd=ROOT,
                            env=environment, capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert "failures = 0" in lines
    assert "unknown_outputs = 0" in lines
    assert (tmp_path / "sequencer_tb.log").is_file() and (tmp_path / "reset_tb.log").is_file()
