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


def batch(deck, folder):
    output = spice.batch(deck, folder)
    failed = spice.failure(output)
    if failed:
        raise spice.SimulationError(failed)
    return output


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
    output = batch(deck, tmp_path)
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


# dvdd rises at 12 mV/us from 30 us, so the logic level is 0.012 V a microsecond after it.
LOGIC_SIGNALS = """\
vd dvdd 0 pwl(0 0 30u 0 130u 1.2 140u 1.2)
bstart start 0 v = v(dvdd) - 0.1
vratio ratio 0 pwl({ratio})
bq q 0 v = v(dvdd)*v(ratio)
"""


def logic_level_block():
    text = BENCH.read_text()
    start = text.index("* LOGIC LEVEL")
    end = text.index("\n", text.index("meas tran logic_v"))
    return text[start:end + 1]


def run_logic_level(tmp_path, ratio, signals=LOGIC_SIGNALS):
    deck = tmp_path / "logic_level.sp"
    deck.write_text(
        "logic level measure\n" + signals.format(ratio=ratio) + ".control\n"
        "set num_threads=1\ntran 1n 140u 0 10n\n" + logic_level_block()
        + 'echo "logic_level_v = $&logic_v"\n.endc\n.end\n')
    output = batch(deck, tmp_path)
    return spice.figure(output, "logic_level_v")


def toggles(first_us, level):
    # q as a flop gives it: a full swing every microsecond from first_us to 100 us
    points = []
    for step in range(int(100 - first_us)):
        edge = first_us + step
        points += [f"{edge}u {level}", f"{edge + 0.01:.2f}u {1 - level}"]
        level = 1 - level
    return " ".join(points) + f" 140u {level}"


def test_drift_across_half_is_not_a_toggle(tmp_path):
    # q drifts from 0.6 to 0.05 of dvdd by 50 us, then swings to full at 60 us
    ratio = "0 0.6 38u 0.6 50u 0.05 " + toggles(60, 0.05)
    assert run_logic_level(tmp_path, ratio) == pytest.approx(0.360, abs=0.002)


def test_first_fall_from_high_counts(tmp_path):
    ratio = "0 1 " + toggles(70, 1)
    assert run_logic_level(tmp_path, ratio) == pytest.approx(0.480, abs=0.002)


def test_first_rise_from_low_counts(tmp_path):
    ratio = "0 0 " + toggles(50, 0)
    assert run_logic_level(tmp_path, ratio) == pytest.approx(0.240, abs=0.002)


def test_no_toggle_fails(tmp_path):
    with pytest.raises((spice.SimulationError, KeyError)):
        run_logic_level(tmp_path, "0 0.6 38u 0.6 140u 0.3")


def test_missing_flop_output_fails(tmp_path):
    with pytest.raises((spice.SimulationError, KeyError)):
        run_logic_level(tmp_path, "0 0 140u 0", signals=LOGIC_SIGNALS.replace(
            "bq q 0 v = v(dvdd)*v(ratio)\n", ""))
