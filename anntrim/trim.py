"""Production offset trim of Anntrim at wafer test.

The tester measures the input offset at code 0 and at a probe code, takes the trim slope
from the two, applies the nearest code and then keeps the best of it and its neighbours.
"""

from dataclasses import dataclass
import math

MAX_CODE = 31
PROBE_CODE = 16
# Slope window in mV per code: the design step is 0.43 mV, and the specification allows
# 0.32 to 0.48 mV; a slope outside this wider window means a broken part or fixture.
SLOPE_MIN_MV = 0.2
SLOPE_MAX_MV = 0.8
# A reading beyond this cannot come from a working amplifier in the trim fixture.
READING_LIMIT_MV = 100.0


class TrimError(Exception):
    """The part cannot be trimmed, or a reading cannot be trusted."""


class UntrimmableError(TrimError):
    """The offset lies outside what the trim range can correct."""


class GarbledReadingError(TrimError):
    """A reading is missing, not a number, or out of any plausible range."""


@dataclass
class TrimResult:
    code: int
    untrimmed_mv: float
    slope_mv: float
    residual_mv: float

    @property
    def sign(self):
        return 1 if self.code < 0 else 0

    @property
    def magnitude(self):
        return abs(self.code)


def pins(code):
    """Sign-magnitude pin word (trim_sign, trim[4:0]) for a signed code."""
    if not isinstance(code, int) or abs(code) > MAX_CODE:
        raise ValueError(f"code {code!r} is outside -{MAX_CODE}..{MAX_CODE}")
    return (1 if code < 0 else 0), abs(code)


def checked(reading):
    """Return a reading in mV, or raise GarbledReadingError."""
    if isinstance(reading, bool) or not isinstance(reading, (int, float)):
        raise GarbledReadingError(f"reading {reading!r} is not a number")
    value = float(reading)
    if not math.isfinite(value) or abs(value) > READING_LIMIT_MV:
        raise GarbledReadingError(f"reading {value!r} mV is not plausible")
    return value


def trim(instrument):
    """Pick the code that nulls the offset that instrument reads.

    instrument.set_code(code) applies a signed code and instrument.measure_offset_mv()
    returns the input offset in mV at the applied code.
    """
    readings = {}

    def measure(code):
        if code not in readings:
            instrument.set_code(code)
            readings[code] = checked(instrument.measure_offset_mv())
        return readings[code]

    untrimmed = measure(0)
    probe = PROBE_CODE if untrimmed <= 0 else -PROBE_CODE
    slope = (measure(probe) - untrimmed) / probe
    if not SLOPE_MIN_MV <= abs(slope) <= SLOPE_MAX_MV:
        raise UntrimmableError(f"trim slope {slope:.3f} mV a code is outside "
                               f"{SLOPE_MIN_MV} to {SLOPE_MAX_MV}")

    ideal = -untrimmed / slope
    if abs(ideal) > MAX_CODE + 0.5:
        raise UntrimmableError(f"offset {untrimmed:.3f} mV needs code {ideal:.1f}, "
                               f"beyond +/-{MAX_CODE}")
    code = max(-MAX_CODE, min(MAX_CODE, round(ideal)))

    # Neighbour search
    best = code
    for neighbour in (code - 1, code + 1):
        if abs(neighbour) <= MAX_CODE and abs(measure(neighbour)) < abs(measure(best)):
            best = neighbour
    while True:
        step = 1 if best > code else -1
        further = best + step
        if best == code or abs(further) > MAX_CODE or abs(measure(further)) >= abs(measure(best)):
            break
        best = further

    residual = measure(best)
    instrument.set_code(best)
    return TrimResult(code=best, untrimmed_mv=untrimmed, slope_mv=slope, residual_mv=residual)
