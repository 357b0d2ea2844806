import math

import pytest

from anntrim import trim


class LinearPart:
    """Offset of a part whose trim moves it by slope mV a code."""

    def __init__(self, offset_mv, slope_mv=-0.43, readings=None):
        self.offset_mv = offset_mv
        self.slope_mv = slope_mv
        self.readings = readings
        self.code = 0
        self.applied = []

    def set_code(self, code):
        self.code = code
        self.applied.append(code)

    def measure_offset_mv(self):
        if self.readings is not None:
            return self.readings.pop(0)
        return self.offset_mv + self.slope_mv * self.code


class ArctanhPart(LinearPart):
    """The push-pull ladder: Vos(c) = 2 (I/gm) atanh(c Ru / R0)."""

    def measure_offset_mv(self):
        return self.offset_mv - 2 * 43.0 * math.atanh(self.code * 0.005)


def test_known_positive_offset():
    part = LinearPart(5.0)
    result = trim.trim(part)
    assert result.code == 12
    assert result.residual_mv == pytest.approx(5.0 - 12 * 0.43)
    assert result.untrimmed_mv == pytest.approx(5.0)
    assert result.slope_mv == pytest.approx(-0.43)
    assert part.code == 12


def test_known_negative_offset():
    part = LinearPart(-3.1)
    result = trim.trim(part)
    assert result.code == -7
    assert (result.sign, result.magnitude) == (1, 7)
    assert result.residual_mv == pytest.approx(-3.1 + 7 * 0.43)


def test_positive_slope_reverses_the_code():
    result = trim.trim(LinearPart(5.0, slope_mv=0.43))
    assert result.code == -12


def test_residual_within_half_step_on_the_ladder_curve():
    for offset in (-9.5, -4.04, -0.2, 0.0, 0.21, 3.3, 9.5):
        result = trim.trim(ArctanhPart(offset))
        assert abs(result.residual_mv) <= 0.5 * 0.45, offset


class TablePart(LinearPart):
    def __init__(self, table):
        super().__init__(0.0)
        self.table = table

    def measure_offset_mv(self):
        return self.table[self.code]


def test_neighbour_search_walks_past_a_wrong_slope_estimate():
    # The probe gives -0.43 mV a code, so code 12 is tried first; the part is steeper there.
    part = TablePart({0: 5.0, -16: 11.88, 11: 0.9, 12: 0.5, 13: 0.1, 14: -0.3})
    result = trim.trim(part)
    assert part.applied[:2] == [0, -16]
    assert result.code == 13
    assert result.residual_mv == pytest.approx(0.1)


def test_neighbour_search_walks_down_too():
    part = TablePart({0: 5.0, -16: 11.88, 10: 0.2, 11: 0.6, 12: 1.0, 13: 1.4, 9: -0.3})
    result = trim.trim(part)
    assert result.code == 10
    assert result.residual_mv == pytest.approx(0.2)


def test_code_boundary():
    edge = trim.trim(LinearPart(31 * 0.43))
    assert edge.code == 31
    assert edge.residual_mv == pytest.approx(0.0, abs=1e-9)
    edge = trim.trim(LinearPart(-31 * 0.43))
    assert edge.code == -31
    with pytest.raises(trim.UntrimmableError):
        trim.trim(LinearPart(31.6 * 0.43))
    with pytest.raises(trim.UntrimmableError):
        trim.trim(LinearPart(-31.6 * 0.43))


def test_dead_trim_is_refused():
    with pytest.raises(trim.UntrimmableError):
        trim.trim(LinearPart(2.0, slope_mv=0.0))
    with pytest.raises(trim.UntrimmableError):
        trim.trim(LinearPart(2.0, slope_mv=-0.86 * 2))


@pytest.mark.parametrize("reading", [float("nan"), float("inf"), None, "0.2", 250.0, True])
def test_garbled_reading_fails(reading):
    with pytest.raises(trim.GarbledReadingError):
        trim.trim(LinearPart(0.0, readings=[reading, 0.0, 0.0, 0.0, 0.0]))


def test_garbled_later_reading_fails():
    with pytest.raises(trim.GarbledReadingError):
        trim.trim(LinearPart(1.0, readings=[1.0, float("nan"), 0.0, 0.0]))


def test_pins():
    assert trim.pins(0) == (0, 0)
    assert trim.pins(31) == (0, 31)
    assert trim.pins(-1) == (1, 1)
    for bad in (32, -32, 1.0):
        with pytest.raises(ValueError):
            trim.pins(bad)
