"""Known answers for the production test's search on a made-up linear plant (model/production.py
through model/search.py): the codes found, stage 2's move after a rail, sat, the error left, and a
detector offset cancelled by the two polarities. A factor of 2 in the plant or a swapped sign in the
comparator changes these answers."""
import pytest

from model.detector import Detector
from model.production import trial

LSB = 0.75     # deg a code
SLOPE = 0.01   # V/deg at the comparator


def plant(inj: float):
    """e = inj - LSB (code1 - code2 - 0.5): the error falls as stage 1's code rises."""
    return lambda c1, c2: inj - LSB * (c1 - c2 - 0.5)


def det(offset_deg: float = 0.0) -> Detector:
    """A detector whose offset behind the mixer is the same voltage in both polarities."""
    v = offset_deg * SLOPE
    return Detector(offset=(v, v), slope=(SLOPE, -SLOPE), slope_filter=SLOPE / 10, skew_deg=0.0)


@pytest.mark.parametrize("inj,off,code1,code2,sat,after", [
    (2.0, 0.0, 10, 7, False, 0.125),     # search A 10, search B 10
    (2.0, 0.5, 10, 7, False, 0.125),     # A 10, B 9: the midpoint rounded up cancels the offset
    (2.0, -0.5, 10, 7, False, 0.125),    # A 9, B 10
    (0.0, 0.0, 7, 7, False, 0.375),
    (-3.0, 0.0, 3, 7, False, 0.375),
    (-3.375, 0.0, 3, 7, False, 0.0),     # e = 0 exactly at code 3: A reads it too high (2), B too low (3)
    (6.0, 0.0, 11, 3, False, 0.375),     # rail 15: stage 2 down by 4, then 11
    (-6.0, 0.0, 3, 11, False, 0.375),    # rail 0 (the extra decision at code 0): stage 2 up by 4
    (12.0, 0.0, 15, 3, True, 3.375),     # out of reach even after the move: sat
])
def test_known_answers(inj, off, code1, code2, sat, after):
    r, err = trial(plant(inj), det(off))
    assert (r.code1, r.code2, r.sat) == (code1, code2, sat)
    assert err == pytest.approx(after, abs=1e-12)


def test_skew_is_added_at_the_outputs():
    d = Detector(offset=(0.0, 0.0), slope=(SLOPE, -SLOPE), slope_filter=0.0, skew_deg=0.2)
    r, err = trial(plant(2.0), d)
    assert err == pytest.approx(0.325)


def test_a_swapped_comparator_sign_is_caught():
    swapped = Detector(offset=(0.0, 0.0), slope=(-SLOPE, SLOPE), slope_filter=0.0, skew_deg=0.0)
    r, err = trial(plant(2.0), swapped)
    assert r.sat and abs(err) > 3


def test_a_plant_twice_as_steep_finds_other_codes():
    r, _ = trial(lambda c1, c2: 2 * plant(2.0)(c1, c2), det())
    r1, _ = trial(plant(2.0), det())
    assert r.code1 == r1.code1 and r.code2 == r1.code2   # the same flip point: e scales, its zero does not
    r, _ = trial(lambda c1, c2: 2.0 - 2 * LSB * (c1 - c2 - 0.5), det())
    assert r.code1 == 8                                     # twice the LSB: the flip moves to code 8.83
