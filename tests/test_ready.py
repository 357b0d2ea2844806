import subprocess
from pathlib import Path

import pytest

from anntrim import spice

BENCH = Path(__file__).resolve().parent.parent / "benches" / "blocks" / "ready.sp"

# dvdd rises at 0.1 V/us from 0 to 1.2 V at 12 us and the logic level is set to 0.3 V, so
# only time after 3 us counts.
SIGNALS = """\
.subckt gate ref
vrun run 0 pwl(0 0 8u 0 8.001u 1 8.5u 1 8.501u 0)
vrunn run_n 0 pwl(0 1 2u 1 2.001u 0 4u 0 4.001u 1)
rrun run ref 1k
rrunn run_n ref 1k
.ends gate
vd dvdd 0 pwl(0 0 12u 1.2 300u 1.2)
bhalf half 0 v = 0.5*v(dvdd)
vdis ready_n_d 0 pwl(0 1.2 1u 1.2 1.001u 0 5u 0 5.001u 1.2)
vchg ready_n_c 0 pwl(0 1.2 6u 1.2 6.001u 0 7u 0 7.001u 1.2 251u 1.2 251.001u 0)
xpg 0 gate
"""


def false_ready_block():
    text = BENCH.read_text()
    start = text.index("* FALSE READY")
    end = text.index("meas tran lowest_d_up")
    return text[start:end]


def run_measure(tmp_path, signals, logic_v="0.3"):
    deck = tmp_path / "false_ready.sp"
    deck.write_text(
        "false ready measure\n" + signals + ".control\nset num_threads=1\n"
        "tran 1n 260u 0 10n\n"
        f"let logic_v = {logic_v}\n" + false_ready_block()
        + 'echo "false_ready_us = $&false_d"\necho "false_ready_us = $&false_c"\n'
        'echo "false_ready_us = $&false_r"\necho "false_ready_us = $&false_rn"\n'
        ".endc\n.end\n")
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path,
                            capture_output=True, text=True, timeout=120)
    output = result.stdout + result.stderr
    failed = spice.failure(output)
    if failed:
        raise spice.SimulationError(failed)
    return spice.figures(output)["false_ready_us"]


def test_known_times_above_the_logic_level(tmp_path):
    # ready_n_d low 1 to 5 us counts from 3 us, ready_n_c low 6 to 7 us counts whole and
    # after 250 us not at all, run high for 0.5 us, run_n low 2 to 4 us counts from 3 us
    found = run_measure(tmp_path, SIGNALS)
    assert found == pytest.approx([2.0, 1.0, 0.5, 1.0], abs=0.02)


def test_logic_level_moves_the_count(tmp_path):
    found = run_measure(tmp_path, SIGNALS, logic_v="0.45")
    assert found == pytest.approx([0.5, 1.0, 0.5, 0.0], abs=0.02)


def test_missing_node_fails(tmp_path):
    with pytest.raises((spice.SimulationError, KeyError)):
        run_measure(tmp_path, SIGNALS.replace("xpg 0 gate\n", ""))
