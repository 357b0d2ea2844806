import math
import statistics
from pathlib import Path

import pytest

from anntrim import model, spice, trim

RAW = Path(__file__).parent / "cases" / "model_raw"


# RAW FILES
def test_operating_point_is_read_by_name():
    vectors = model.read_raw(RAW / "op.txt")
    assert vectors == {"v(a)": [3.3], "v(b)": [2.2], "i(v1)": [-1.1e-3]}


def test_sweep_keeps_its_points_in_order():
    vectors = model.read_raw(RAW / "sweep.txt")
    assert vectors["v(v-sweep)"] == [-1.0, 0.0, 1.0]
    offsets = model.follower_offsets(vectors, ["out"])["out"]
    assert offsets == pytest.approx([-0.5e-3, 0.0, 0.5e-3], abs=1e-12)


@pytest.mark.parametrize("name", ["truncated.txt", "word.txt", "complex.txt", "numbering.txt",
                                  "nan.txt", "no_values.txt", "count.txt", "missing.txt"])
def test_garbled_or_missing_raw_fails(name):
    with pytest.raises(spice.SimulationError):
        model.read_raw(RAW / name)


def test_missing_vector_fails():
    with pytest.raises(spice.SimulationError):
        model.vector(model.read_raw(RAW / "op.txt"), "v(c)")


# EXTRACTION
def test_balance_of_a_first_stage():
    # outn - outp falls from +10 mV to -6 mV over a 1 mV step: gain 16, zero 0.125 mV up
    gain, input_balance = model.balance(10e-3, -6e-3, 1e-3)
    assert gain == pytest.approx(16.0)
    assert input_balance == pytest.approx(0.125e-3)


def test_balance_refuses_a_stage_that_does_not_invert():
    with pytest.raises(spice.SimulationError):
        model.balance(-6e-3, 10e-3, 1e-3)


def pair_currents(gm, tail, load, step):
    """Currents into the two forced outputs and out of vss at -step/2 and +step/2."""
    readings = []
    for vid in (-step / 2, step / 2):
        outp_device = tail / 2 + gm * vid / 2      # the inn device, on outp
        outn_device = tail / 2 - gm * vid / 2
        readings.append((outp_device - load, outn_device - load, 2 * load))
    return readings


def test_pair_iogm_known_answer():
    low, high = pair_currents(gm=250e-6, tail=20e-6, load=9.9e-6, step=1e-3)
    assert model.pair_iogm(low, high, 1e-3) == pytest.approx(40e-3, rel=1e-9)


def test_pair_iogm_refuses_swapped_outputs():
    low, high = pair_currents(gm=250e-6, tail=20e-6, load=9.9e-6, step=1e-3)
    with pytest.raises(spice.SimulationError):
        model.pair_iogm(high, low, 1e-3)


def test_ladder_known_answer():
    unit, rho = 300.0, 0.04
    off = (50000 + 63 * unit, 50100 + 63 * unit)
    on = (50000 + 63 * rho * unit, 50100 + 63 * rho * unit)
    rb, mismatch, residual = model.ladder(off, on, unit)
    assert rb == pytest.approx(50050.0)
    assert mismatch == pytest.approx(100 / 50050)
    assert residual == pytest.approx(rho)


def test_ladder_refuses_closed_switches_that_add_resistance():
    with pytest.raises(spice.SimulationError):
        model.ladder((69000.0, 69000.0), (70000.0, 70000.0), 300.0)


def test_segment_residual_known_answer_and_refusal():
    off = (69000.0, 69000.0)
    shorted = (69000.0 - 16 * 300 * 0.93, 69000.0 - 16 * 300 * 0.95)
    assert model.segment_residual(off, shorted, 300.0, 4) == pytest.approx(0.06)
    with pytest.raises(spice.SimulationError):
        model.segment_residual(off, (69100.0, 69000.0), 300.0, 4)


# MISMATCH
def test_sigmas_from_the_kit_figures():
    spread = model.sigmas(125e3)
    assert spread["dvt"] == pytest.approx(math.sqrt(2) * 4.5e-3 / math.sqrt(512))   # 0.281 mV
    assert spread["segment"][0] == pytest.approx(0.015 / math.sqrt(2.22))
    assert spread["segment"][2] == pytest.approx(spread["segment"][0] / 2)
    assert spread["db"] == pytest.approx(1.015e-3, rel=1e-3)
    # 1.125 mV from the pair and 5.70 mV from the tails and mirror through 125 kohm
    assert spread["vos2"] == pytest.approx(5.81e-3, rel=2e-3)


def test_draw_is_fixed_and_has_the_asked_spread():
    nominal = model.Parameters(iogm=0.043, tref=300.15, rb=50e3, ru=300, rho=0.035, a1=14,
                               a0=1e5, fp=7, dvt=1e-4, db=0, vos2=-4e-4)
    spread = {"dvt": 0.3e-3, "db": 1e-3, "vos2": 5e-3, "segment": [0.01] * 6}
    parts = model.draw(nominal, spread, 2000)
    assert parts[:3] == model.draw(nominal, spread, 3)
    dvt = [part["dvt"] for part in parts]
    assert statistics.mean(dvt) == pytest.approx(1e-4, abs=0.03e-3)
    assert statistics.stdev(dvt) == pytest.approx(0.3e-3, rel=0.1)
    assert statistics.stdev([part["er5"] for part in parts]) == pytest.approx(0.01, rel=0.1)


# FIGURES
def test_box_drift_known_answer():
    temperatures = [-40, 27, 85]
    assert model.box_drift([0.0, 50e-6, 125e-6], temperatures) == pytest.approx(1.0)
    assert model.box_drift([125e-6, 50e-6, 0.0], temperatures) == pytest.approx(1.0)
    assert model.box_drift([0.0, 250e-6, 0.0], temperatures) == pytest.approx(2.0)


@pytest.mark.parametrize("offsets, temperatures", [([1e-6], [27]), ([1e-6, 2e-6], [27]),
                                                   ([1e-6, 2e-6], [27, 27])])
def test_box_drift_refuses_a_sweep_it_cannot_use(offsets, temperatures):
    with pytest.raises(spice.SimulationError):
        model.box_drift(offsets, temperatures)


def test_worst_in_both_orders():
    assert model.worst([1.5, 7.25, 3.0]) == 7.25
    assert model.worst([7.25, 3.0, 1.5]) == 7.25
    with pytest.raises(spice.SimulationError):
        model.worst([])


def test_yield_counts_untrimmable_parts_as_lost():
    assert model.yield_pct([0.1, -0.31, None, 0.3], 4) == pytest.approx(50.0)
    assert model.yield_pct([-0.29, 0.29], 2) == pytest.approx(100.0)
    with pytest.raises(spice.SimulationError):
        model.yield_pct([0.1], 2)


def test_production_trim_on_simulated_codes():
    offsets = {code: 2.0 + 0.43 * code for code in model.CODES}
    result = trim.trim(model.SeedTester(offsets))
    assert result.code == -5
    assert result.residual_mv == pytest.approx(2.0 - 5 * 0.43)


# THE MODEL ITSELF
def ladder_offset(parameters, code, temp_c=27.0):
    def load(shorted, base):
        return base + sum(parameters.ru * 2 ** bit * (parameters.rho if (shorted >> bit) & 1 else 1)
                          for bit in range(6))

    left = load(32 + code, parameters.rb * (1 - parameters.db / 2))
    right = load(32 - code, parameters.rb * (1 + parameters.db / 2))
    iogm = parameters.iogm * (temp_c + 273.15) / parameters.tref
    return parameters.dvt + iogm * math.log(right / left) + parameters.vos2 / parameters.a1


def test_compiled_model_follows_its_equations(tmp_path):
    osdi = model.compile_model(tmp_path)
    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n.param vdd=3.3\n")
    parameters = model.Parameters(iogm=0.043, tref=300.15, rb=50.4e3, ru=301, rho=0.035,
                                  a1=14, a0=1e9, fp=7, dvt=0.2e-3, db=1e-3, vos2=-0.5e-3)
    codes = [-31, -1, 0, 16, 31]
    followers = [(f"c{index}", "part", code) for index, code in enumerate(codes)]
    text = model.model_deck(header, osdi, [parameters.card("part")], followers)
    offsets = model.follower_offsets(model.simulate(tmp_path, "codes", text, "op"),
                                     [node for node, _, _ in followers])
    for (node, _, code) in followers:
        assert offsets[node][0] == pytest.approx(ladder_offset(parameters, code), abs=0.05e-6)
    # +31 is 2 (I/gm) atanh(31 Ru (1 - rho) / R0) up from code 0, about 13 mV
    assert 12e-3 < offsets["c4"][0] - offsets["c2"][0] < 14e-3

    hot = model.simulate(tmp_path, "hot", text, "dc temp 85 85 1")
    for (node, _, code) in followers:
        value = model.follower_offsets(hot, [node])[node][0]
        assert value == pytest.approx(ladder_offset(parameters, code, 85.0), abs=0.05e-6)
