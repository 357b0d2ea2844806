import re
from pathlib import Path

import pytest

from anntrim import spice

ROOT = Path(__file__).parent.parent

# OUT AND CLAMP WAVEFORMS
# Each wake has a bump and a dip of unequal size while clamped (the larger first in the first
# and low windows, second in the high one), and larger excursions outside the windows: a
# spike before en, a jump while en is low in the short wake, and the move to the input level
# after release.
OUT = ("0 1.65 1.5u 1.65 1.7u 2.00 1.9u 1.65 "
       "3u 1.65 3.2u 1.71 3.4u 1.65 5u 1.65 5.2u 1.62 5.4u 1.65 "
       "8.1u 1.65 8.3u 1.60 9u 1.30 20.05u 1.30 20.5u 1.65 "
       "29u 1.65 29.2u 2.15 29.4u 1.65 "
       "31u 1.65 31.2u 1.73 31.4u 1.65 33u 1.65 33.2u 1.59 33.4u 1.65 "
       "35u 1.65 35.1u 1.60 36u 1.30 50.05u 1.30 50.5u 1.65 "
       "61u 1.65 61.2u 1.68 61.4u 1.65 63u 1.65 63.2u 1.58 63.4u 1.65 "
       "65u 1.65 65.1u 1.66 66u 1.70 70.05u 1.70 70.1u 1.90 70.18u 1.72 70.3u 1.66 "
       "72u 1.66 72.2u 1.74 72.4u 1.66 75u 1.66 75.1u 1.68 76u 1.70 95u 1.70")
CLAMP = ("0 0 2.06u 0 2.07u 3.3 7.99u 3.3 8.01u 0 "
         "30.06u 0 30.07u 3.3 34.99u 3.3 35.01u 0 "
         "60.06u 0 60.07u 3.3 64.99u 3.3 65.01u 0 "
         "70.19u 0 70.2u 3.3 74.99u 3.3 75.01u 0")
# the high window's clamp is never released
HELD = ("0 0 2.06u 0 2.07u 3.3 7.99u 3.3 8.01u 0 "
        "30.06u 0 30.07u 3.3 34.99u 3.3 35.01u 0 "
        "60.06u 0 60.07u 3.3 "
        "70.19u 3.3 70.2u 3.3 74.99u 3.3 75.01u 0")


def control():
    text = (ROOT / "benches" / "wake.sp").read_text()
    match = re.search(r"^\.control\n.*?^\.endc\n", text, flags=re.M | re.S)
    assert match, "wake.sp has no control section"
    return match.group(0)


def run_wake(tmp_path, out=OUT, clamp=CLAMP, supply="vavdd avdd 0 3.3"):
    deck = tmp_path / "wake.sp"
    deck.write_text(
        "wake measures on known waveforms\n"
        f"{supply}\n"
        f"vout out 0 pwl({out})\n"
        "xchip avdd chip\n"
        ".subckt chip avdd\nxana avdd analog\n.ends chip\n"
        ".subckt analog avdd\n"
        f"vclamp clamp_a 0 pwl({clamp})\n"
        ".ends analog\n"
        + control() + ".end\n")
    return spice.batch(deck, tmp_path)


def test_excursion_of_each_wake(tmp_path):
    text = run_wake(tmp_path)
    assert spice.failure(text) is None
    excursions = spice.figures(text)["clamp_excursion_v"]
    assert excursions == pytest.approx([0.06, 0.08, 0.07, 0.09], abs=1e-3)


def test_excursion_is_measured_from_mid_supply(tmp_path):
    # on 3.6 V the worst points are the dips to 1.62, 1.59 and 1.58 V and the 1.66 V rest of
    # the short wake, 0.18, 0.21, 0.22 and 0.14 V below 1.8 V
    text = run_wake(tmp_path, supply="vavdd avdd 0 3.6")
    excursions = spice.figures(text)["clamp_excursion_v"]
    assert excursions == pytest.approx([0.18, 0.21, 0.22, 0.14], abs=1e-3)


def test_clamp_never_released_fails(tmp_path):
    text = run_wake(tmp_path, clamp=HELD)
    assert spice.failure(text) is not None
    assert len(spice.figures(text).get("clamp_excursion_v", [])) < 4


def test_missing_supply_fails(tmp_path):
    text = run_wake(tmp_path, supply="vavdd supply 0 3.3")
    assert spice.failure(text) is not None
    assert "clamp_excursion_v" not in spice.figures(text)
