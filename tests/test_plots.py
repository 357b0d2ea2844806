import cmath
import math
import subprocess
import sys
from pathlib import Path

import pytest

from anntrim import plots

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent


def write_table(path, names, rows):
    lines = [" ".join(f"{name:<17}" for name in names)]
    lines += [" ".join(f"{value: .10e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_module_needs_no_matplotlib():
    code = "import sys; sys.modules['matplotlib'] = None; import anntrim.plots"
    subprocess.run([sys.executable, "-c", code], cwd=ROOT, check=True)


# WRDATA
def test_noise_names_with_spaces_are_joined():
    table = plots.read_wrdata(CASES / "plots_noise.txt")
    assert len(table.names) == len(table.rows[0]) == 22
    assert "onoise_n.xamp.xin.x1.nr1_body thermal noise" in table.names
    assert table.column("inoise_spectrum") == [10e-9, 5e-9]


@pytest.mark.parametrize("case", ["plots_noise_truncated.txt", "plots_missing.txt"])
def test_truncated_or_missing_table_fails(case):
    with pytest.raises(plots.PlotError):
        plots.read_wrdata(CASES / case)


def test_garbled_tables_fail(tmp_path):
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(" time  output\n 1e-6  1.3\n 2e-6  1.3O\n")
    with pytest.raises(plots.PlotError):
        plots.read_wrdata(garbled)
    garbled.write_text(" time  output\n 1e-6  1.3  0\n")
    with pytest.raises(plots.PlotError):
        plots.read_wrdata(garbled)
    garbled.write_text(" time  output\n")
    with pytest.raises(plots.PlotError):
        plots.read_wrdata(garbled)
    table = plots.read_wrdata(write_table(garbled, ["time", "output"], [[0, 1.3]]))
    with pytest.raises(plots.PlotError):
        table.column("clamp")


# OFFSET AGAINST CODE
def sweep(tmp_path, first=-31, last=31):
    # The code moves at the half point, so each integer point holds its own code's offset.
    points = [first + index / 2 for index in range(2 * (last - first) + 1)]
    rows = [[point, 0.43 * math.floor(point + 0.5001) - 0.07] for point in points]
    return write_table(tmp_path / "offset.txt", ["v-sweep", "offset_mv"], rows)


def test_offsets_by_code(tmp_path):
    offsets = plots.offsets_by_code(plots.read_wrdata(sweep(tmp_path)))
    assert len(offsets) == 63
    assert offsets[0] == pytest.approx(-31 * 0.43 - 0.07)
    assert offsets[31] == pytest.approx(-0.07)
    assert offsets[62] == pytest.approx(31 * 0.43 - 0.07)
    assert plots.steps(offsets) == pytest.approx([0.43] * 62)


def test_sweep_short_of_a_code_fails(tmp_path):
    with pytest.raises(plots.PlotError):
        plots.offsets_by_code(plots.read_wrdata(sweep(tmp_path, last=30)))


# LOOP GAIN
def two_pole_loop(frequency):
    return 1e5 / ((1 + 1j * frequency / 10) * (1 + 1j * frequency / 2e6))


def test_crossover_of_a_two_pole_loop():
    frequency = [10 ** (index / 40) for index in range(321)]
    loop = [two_pole_loop(value) for value in frequency]
    unity, margin = plots.crossover(frequency, [20 * math.log10(abs(value)) for value in loop],
                                    [math.degrees(cmath.phase(value)) for value in loop])
    low, high = 1e5, 1e7
    for _ in range(60):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(two_pole_loop(middle)) > 1 else (low, middle)
    assert unity == pytest.approx(low, rel=2e-3)
    assert margin == pytest.approx(180 + math.degrees(cmath.phase(two_pole_loop(low))), abs=0.2)
    assert 60 < margin < 70


def test_loop_that_never_crosses_fails():
    with pytest.raises(plots.PlotError):
        plots.crossover([1, 10, 100], [40, 30, 20], [-90, -90, -90])


# WAKE-UP
def wake(step, release, tau=0.5e-6, start=30e-6):
    time = [start - 1e-6 + index * 10e-9 for index in range(2101)]
    output = [1.3 + step * math.exp(-max(moment - start, 0) / tau) for moment in time]
    clamp = [3.3 if start <= moment < start + release else 0.0 for moment in time]
    return time, output, clamp, start


@pytest.mark.parametrize("step", [0.2, -0.2])
def test_settle_counts_the_output_when_it_settles_last(step):
    settle, final = plots.settle_time(*wake(step, release=1e-6))
    assert settle == pytest.approx(0.5e-6 * math.log(0.2 / 0.5e-3), abs=20e-9)
    assert final == pytest.approx(1.3, abs=1e-6)


def test_settle_counts_the_clamp_when_it_is_released_last():
    settle, _ = plots.settle_time(*wake(0.2, release=5e-6))
    assert settle == pytest.approx(5e-6, abs=20e-9)


def test_wake_that_never_settles_or_releases_fails():
    time, output, clamp, start = wake(0.2, release=1e-6, tau=5e-6)
    with pytest.raises(plots.PlotError):
        plots.settle_time(time, output, clamp, start)
    time, output, clamp, start = wake(0.2, release=1e-6)
    with pytest.raises(plots.PlotError):
        plots.settle_time(time, output, [3.3] * len(time), start)


# NOISE
def test_pair_is_found_by_its_gates():
    netlist = (CASES / "plots_input_stage.spice").read_text()
    assert plots.pair_instances(netlist) == {"x0", "x7"}


def test_netlist_without_input_stage_fails():
    with pytest.raises(plots.PlotError):
        plots.pair_instances(".subckt stage2 a b\nxmp1 dp inp sp sp sg13_hv_pmos w=16u\n.ends\n")


def test_groups():
    pair = {"x0", "x7"}
    assert plots.group("n.xamp.xin.x7.nsg13_hv_pmos", pair) == "pair"
    assert plots.group("n.xamp.xin.x3.nsg13_hv_pmos", pair) == "rest"
    assert plots.group("n.xamp.xin.x1.nr1", pair) == "loads"
    assert plots.group("n.xamp.xin.xleft.xb.x1.nr1", pair) == "loads"
    assert plots.group("n.xamp.xin.x6.nsg13_hv_nmos", pair) == "switches"
    assert plots.group("r.xamp.xin.rfloat0", pair) == "rest"
    assert plots.group("n.xamp.xs2.xmp1.nsg13_hv_pmos", pair) == "stage2"
    assert plots.group("n.xamp.xbias.xrb.nr1", pair) == "rest"
    assert plots.group("rsrc", pair) == "rest"


def test_noise_shares_at_10k():
    table = plots.read_wrdata(CASES / "plots_noise.txt")
    pair = plots.pair_instances((CASES / "plots_input_stage.spice").read_text())
    total, shares = plots.noise_shares(table, pair)
    assert total == pytest.approx(5e-9)
    expected = {"pair": (4e-9, 0.64), "loads": (1.5e-9, 0.09), "switches": (0.5e-9, 0.01),
                "stage2": (2e-9, 0.16), "rest": (math.sqrt(10) / 2 * 1e-9, 0.10)}
    for name, (density, share) in expected.items():
        assert shares[name][0] == pytest.approx(density, rel=1e-6), name
        assert shares[name][1] == pytest.approx(share, rel=1e-6), name
    assert sum(share for _, share in shares.values()) == pytest.approx(1)


def test_noise_groups_at_every_frequency():
    table = plots.read_wrdata(CASES / "plots_noise.txt")
    groups = plots.noise_groups(table, {"x0", "x7"})
    assert groups["pair"] == pytest.approx([8e-9, 4e-9])
    assert groups["stage2"] == pytest.approx([4e-9, 2e-9])


def test_noise_that_does_not_add_up_fails():
    table = plots.read_wrdata(CASES / "plots_noise_unbalanced.txt")
    with pytest.raises(plots.PlotError):
        plots.noise_shares(table, {"x0", "x7"})


def test_noise_without_the_frequency_fails():
    table = plots.read_wrdata(CASES / "plots_noise.txt")
    with pytest.raises(plots.PlotError):
        plots.noise_shares(table, {"x0", "x7"}, frequency=1e5)


# TRIM YIELD
def test_seeds_and_yield():
    seeds = plots.read_seeds(CASES / "plots_seeds.csv")
    assert seeds["trimmed_uv"] == [120.0, -300.0, 310.0, -45.0, 180.0, None]
    assert seeds["untrimmed_uv"] == [850.0, -420.0, 1210.0, -35.0, 640.0, 9800.0]
    assert seeds["drift_uv_per_c"] == [3.5, -6.25, 11.0, 0.75, -2.0, None]
    assert seeds["code"] == [-2, 1, -3, 0, -1, None]
    assert plots.trim_yield(seeds["trimmed_uv"]) == (4, 6)
    assert plots.trim_yield([-310.0, 0.0]) == plots.trim_yield([0.0, -310.0]) == (1, 2)


@pytest.mark.parametrize("case", ["plots_seeds_missing_column.csv", "plots_seeds_garbled.csv",
                                  "plots_seeds_part_empty.csv", "plots_missing.csv"])
def test_bad_seeds_fail(case):
    with pytest.raises(plots.PlotError):
        plots.read_seeds(CASES / case)


def test_missing_run_stops_the_command(tmp_path):
    with pytest.raises(SystemExit) as stop:
        plots.main([str(tmp_path), str(tmp_path / "png"), "noise"])
    assert "plot noise" in str(stop.value)
    with pytest.raises(SystemExit) as stop:
        plots.main([str(tmp_path), str(tmp_path / "png"), "yield"])
    assert "plot yield" in str(stop.value)
