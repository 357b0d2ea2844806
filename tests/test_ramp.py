import pathlib

import pytest

from anntrim import ramp

CASES = pathlib.Path(__file__).parent / "cases"
NAMES = ["avdd", "dvdd", "xchip.xana.sl5"]


def waveform(points):
    """Times in us, avdd and one gate, from (time, avdd, gate) triples."""
    times = [t * 1e-6 for t, _, _ in points]
    return times, [a for _, a, _ in points], [g for _, _, g in points]


# COUNT
def test_flips_both_ways_are_each_counted():
    times, avdd, gate = waveform([(0, 3.3, 0), (1, 3.3, 3.3), (2, 3.3, 0.1), (3, 3.3, 3.2),
                                  (4, 3.3, 3.2), (5, 3.3, 0.0)])
    assert ramp.count_changes(times, avdd, gate, 0, 6) == 4
    # only the later sample decides the window, so the edges at 2 and 3 us are inside
    assert ramp.count_changes(times, avdd, gate, 1.5, 3) == 2
    assert ramp.count_changes(times, avdd, gate, 5, 6) == 0


def test_half_of_avdd_is_the_threshold():
    times, avdd, gate = waveform([(0, 3.0, 1.4), (1, 3.0, 1.6), (2, 2.0, 1.4), (3, 2.0, 0.9)])
    # 1.6 of 3.0 is on; 1.4 of 2.0 stays on; 0.9 of 2.0 is off
    assert ramp.count_changes(times, avdd, gate, 0, 4) == 2


def test_flip_below_one_volt_is_not_counted():
    # A switch that follows avdd down reads off once avdd is below 1.0 V.
    times, avdd, gate = waveform([(0, 3.3, 3.3), (1, 2.0, 2.0), (2, 1.2, 1.2), (3, 0.9, 0.9),
                                  (4, 0.5, 0.0), (5, 0.0, 0.0)])
    assert ramp.count_changes(times, avdd, gate, 0, 6) == 0
    # the same latch dropping at 1.2 V counts
    times, avdd, gate = waveform([(0, 3.3, 3.3), (1, 2.0, 2.0), (2, 1.2, 0.1), (3, 0.9, 0.0)])
    assert ramp.count_changes(times, avdd, gate, 0, 4) == 1


def test_power_up_in_the_wrong_state_is_counted():
    wrong = waveform([(0, 0.0, 0.0), (1, 0.8, 0.8), (2, 1.5, 1.5), (3, 3.3, 3.3)])
    right = waveform([(0, 0.0, 0.0), (1, 0.8, 0.3), (2, 1.5, 0.0), (3, 3.3, 0.0)])
    assert ramp.count_changes(*wrong, 0, 4) == 1
    assert ramp.count_changes(*right, 0, 4) == 0


# TABLE
def test_table_is_read_and_counted():
    columns = ramp.read_table(CASES / "ramp_table.txt", NAMES, 10)
    assert columns["time"][-1] == pytest.approx(10e-6)
    assert columns["xchip.xana.sl5"][3] == pytest.approx(3.3)
    counted = ramp.count_changes(columns["time"], columns["avdd"], columns["xchip.xana.sl5"], 0, 10)
    assert counted == 3


@pytest.mark.parametrize("name", ["ramp_table_missing.txt", "ramp_table_truncated.txt",
                                  "ramp_table_garbled.txt", "ramp_table_early.txt",
                                  "ramp_table_absent.txt"])
def test_table_that_is_short_or_garbled_fails(name):
    with pytest.raises(ramp.RampError):
        ramp.read_table(CASES / name, NAMES, 10)


def test_table_longer_than_the_run_is_not_taken_for_a_shorter_one():
    with pytest.raises(ramp.RampError):
        ramp.read_table(CASES / "ramp_table.txt", NAMES, 12)


# CODE AND START STATE
def test_code_21_switches():
    on = ramp.expected_switches(21)
    assert sorted(name for name, state in on.items() if state) == [
        "sl0", "sl2", "sl4", "sl5", "sr0", "sr1", "sr3"]
    mirrored = ramp.expected_switches(-21)
    assert all(mirrored["sl" + name[2:]] == state for name, state in on.items() if name[1] == "r")


def test_code_21_lines_pair_set_with_reset():
    lines = ramp.expected_lines(21)
    assert lines["lset5"] and not lines["lrst5"]
    assert lines["rrst5"] and not lines["rset5"]
    assert all(lines[f"{side}set{bit}"] != lines[f"{side}rst{bit}"]
               for side in "lr" for bit in range(6))


def start_columns(run, lines_high, switches_on):
    columns = {"time": [0.0, run.check_us * 1e-6], "avdd": [3.3, 3.3], "dvdd": [1.2, 1.2]}
    lines, switches = ramp.expected_lines(ramp.CODE), ramp.expected_switches(ramp.CODE)
    for name in ramp.LINES:
        level = 1.2 if lines_high and lines[name] else 0.0
        columns[f"xchip.{name}"] = [level, level]
    for name in ramp.SWITCHES:
        level = 3.3 if switches_on and switches[name] else 0.0
        columns[f"xchip.xana.{name}"] = [level, level]
    return columns


def test_start_state_as_needed_passes():
    driven = next(run for run in ramp.RUNS if run.lines == "driven")
    assert ramp.start_faults(driven, start_columns(driven, True, True)) == []


def test_start_state_otherwise_fails():
    driven = next(run for run in ramp.RUNS if run.lines == "driven")
    faults = ramp.start_faults(driven, start_columns(driven, False, True))
    assert "lset5 at 0.000 V, not high" in faults
    faults = ramp.start_faults(driven, start_columns(driven, True, False))
    assert faults == ["sl5 off", "sl4 off", "sl2 off", "sl0 off", "sr3 off", "sr1 off", "sr0 off"]
    latched = next(run for run in ramp.RUNS if run.lines == "low" and run.switches == "coded")
    assert "lset5 at 1.200 V, not low" in ramp.start_faults(latched, start_columns(latched, True, True))


def test_every_window_lies_in_its_run():
    names = [window.name for run in ramp.RUNS for window in run.windows]
    assert len(names) == len(set(names)) == 13
    for run in ramp.RUNS:
        assert all(0 <= window.start_us < window.stop_us <= run.stop_us for window in run.windows)
        assert run.check_us == run.windows[0].start_us


# FIGURES
def test_figures_only_when_every_run_gives_a_count(monkeypatch, capsys, tmp_path):
    monkeypatch.setattr(ramp.benches, "environment", lambda: (tmp_path, "header", "netlist"))
    monkeypatch.setattr(ramp.benches, "cosim_sequencer", lambda folder: folder / "sequencer")

    def counts(run, *args, **options):
        return {window.name: 1 if window.name == "d" else 0 for window in run.windows}

    monkeypatch.setattr(ramp, "simulate", counts)
    assert ramp.main() == 0
    printed = capsys.readouterr().out
    assert "window_d_changes = 1\n" in printed and "changes = 1\n" in printed

    def stopped(run, *args, **options):
        if run.name == "e":
            raise ramp.RampError("run e stopped at 5.000 us: timestep too small")
        return counts(run)

    monkeypatch.setattr(ramp, "simulate", stopped)
    assert ramp.main() == 1
    assert "changes" not in capsys.readouterr().out


def test_runs_at_once_come_from_the_environment(monkeypatch):
    monkeypatch.delenv("ANNTRIM_RAMP_JOBS", raising=False)
    assert ramp.jobs() == 4
    monkeypatch.setenv("ANNTRIM_RAMP_JOBS", "2")
    assert ramp.jobs() == 2
    for text in ["0", "5", "two", ""]:
        monkeypatch.setenv("ANNTRIM_RAMP_JOBS", text)
        with pytest.raises(SystemExit):
            ramp.jobs()


def test_every_run_gives_its_count_whatever_the_order_of_finishing(monkeypatch, capsys, tmp_path):
    monkeypatch.setattr(ramp.benches, "environment", lambda: (tmp_path, "header", "netlist"))
    monkeypatch.setattr(ramp.benches, "cosim_sequencer", lambda folder: folder / "sequencer")
    monkeypatch.setenv("ANNTRIM_RAMP_JOBS", "4")
    counts = {"a": 2, "h": 5}

    def count(run, *args, **options):
        return {window.name: counts.get(window.name, 0) for window in run.windows}

    monkeypatch.setattr(ramp, "simulate", count)
    assert ramp.main() == 0
    printed = capsys.readouterr().out
    assert "window_a_changes = 2\n" in printed and "window_h_changes = 5\n" in printed
    assert "changes = 7\n" in printed


def test_a_failure_ends_the_bench_without_the_runs_after_it(monkeypatch, capsys, tmp_path):
    monkeypatch.setattr(ramp.benches, "environment", lambda: (tmp_path, "header", "netlist"))
    monkeypatch.setattr(ramp.benches, "cosim_sequencer", lambda folder: folder / "sequencer")
    monkeypatch.setenv("ANNTRIM_RAMP_JOBS", "1")
    order = sorted(ramp.RUNS, key=lambda run: (run.model == "gates", run.stop_us), reverse=True)
    started = []

    def second_fails(run, *args, **options):
        started.append(run.name)
        if run.name == order[1].name:
            raise ramp.StoppedError(f"run {run.name} stopped at 2.000 us")
        return {window.name: 0 for window in run.windows}

    monkeypatch.setattr(ramp, "simulate", second_fails)
    assert ramp.main() == 1
    assert started == [order[0].name, order[1].name]
    captured = capsys.readouterr()
    assert "changes" not in captured.out
    assert f"run {order[1].name} stopped at 2.000 us" in captured.err
    assert "ended or not run after the failure" in captured.err


def test_halt_ends_a_live_session_and_refuses_new_ones():
    class Process:
        def __init__(self):
            self.ended = False

        def poll(self):
            return 0 if self.ended else None

        def terminate(self):
            self.ended = True

    class Session:
        def __init__(self):
            self.process = Process()

    halt = ramp.Halt()
    live = Session()
    assert halt.add(live)
    halt.stop()
    assert live.process.ended and halt.failed
    assert not halt.add(Session())
