"""The controller's search in the model (model/search.py) against answers worked out by hand.

Two made-up linear plants:
  - in LSB, as the hand-written Icarus bench's (tests/logic/tb_wq_ctrl.sv): the flip (the code
    below which a trial is too low) is f + (code2 - pin) + off with inv = 0 and
    f + (code2 - pin) - off with inv = 1. Its table of cases, worked out by hand there, is
    repeated here, with their trial sequences where the bench lists them;
  - in degrees, as model/vectors.py's plain law, e = inj - 0.75 (code1 - code2 - 0.5), with the
    comparator cmp = 1 when s e + off > 0 (s = -1 with Q inverted); the cases below were worked
    out from that law and the controller's rules, comment by comment.
Each is tight enough that a swapped sense, an off-by-one in the rounding or the zero check, or a
wrong rail move changes a code, a decision count or a trial.
"""
from __future__ import annotations

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model.search import RAIL_STEP, SearchResult, mid_code, moved_code2, search  # noqa: E402
from model.vectors import make_cmp, plain_law, write  # noqa: E402


def lsb_plant(f: float, off: float, pin: int):
    def cmp(trial1: int, code2: int, inv: int) -> int:
        flip = f + (code2 - pin) + (-off if inv else off)
        too_low = trial1 < flip
        return int(not too_low) if inv else int(too_low)
    return cmp


def trials(r: SearchResult) -> str:
    return " ".join(f"{'B' if inv else 'A'}{t:x}.{c2:x}" for t, c2, inv, _ in r.decisions)


# (f, off, pin, code1, code2, sat, decisions, decisions with inv = 1, trials or "")
HAND = [
    (6.3, 0.0, 8, 6, 8, 0, 8, 4, "A8.8 A4.8 A6.8 A7.8 B8.8 B4.8 B6.8 B7.8"),
    (6.3, 0.4, 8, 6, 8, 0, 8, 4, "A8.8 A4.8 A6.8 A7.8 B8.8 B4.8 B6.8 B5.8"),
    (6.3, -0.4, 8, 6, 8, 0, 8, 4, "A8.8 A4.8 A6.8 A5.8 B8.8 B4.8 B6.8 B7.8"),
    (9.6, 1.3, 8, 9, 8, 0, 8, 4, "A8.8 Ac.8 Aa.8 Ab.8 B8.8 Bc.8 Ba.8 B9.8"),
    (9.6, -1.3, 8, 9, 8, 0, 8, 4, ""),
    (4.1, 2.2, 8, 4, 8, 0, 8, 4, ""),
    (6.0, 0.0, 8, 5, 8, 0, 8, 4, ""),
    (3.2, 2.5, 8, 3, 8, 0, 9, 5, "A8.8 A4.8 A6.8 A5.8 B8.8 B4.8 B2.8 B1.8 B0.8"),
    (0.4, 0.0, 8, 0, 8, 0, 10, 5, ""),
    (17.3, 0.0, 8, 13, 4, 0, 16, 8, "A8.8 Ac.8 Ae.8 Af.8 B8.8 Bc.8 Be.8 Bf.8 "
                                    "A8.4 Ac.4 Ae.4 Ad.4 B8.4 Bc.4 Be.4 Bd.4"),
    (14.8, 0.6, 8, 11, 4, 0, 16, 8, ""),
    (-2.5, 0.0, 8, 1, 12, 0, 18, 9, "A8.8 A4.8 A2.8 A1.8 A0.8 B8.8 B4.8 B2.8 B1.8 B0.8 "
                                    "A8.c A4.c A2.c A1.c B8.c B4.c B2.c B1.c"),
    (0.3, -0.5, 8, 4, 12, 0, 18, 9, ""),
    (16.5, 0.0, 2, 14, 0, 0, 16, 8, ""),
    (18.0, 0.0, 2, 15, 0, 1, 16, 8, ""),
    (22.0, 0.0, 8, 15, 4, 1, 16, 8, ""),
    (-0.2, 0.0, 13, 1, 15, 0, 18, 9, ""),
    (-3.0, 0.0, 14, 0, 15, 1, 20, 10, ""),
    (7.5, 9.0, 8, 8, 8, 1, 9, 5, "A8.8 Ac.8 Ae.8 Af.8 B8.8 B4.8 B2.8 B1.8 B0.8"),
]


@pytest.mark.parametrize("f, off, pin, code1, code2, sat, n, n_b, seq", HAND)
def test_hand_cases_lsb_plant(f, off, pin, code1, code2, sat, n, n_b, seq):
    r = search(lsb_plant(f, off, pin), pin)
    assert (r.code1, r.code2, r.sat) == (code1, code2, bool(sat))
    assert len(r.decisions) == n
    assert sum(inv for _, _, inv, _ in r.decisions) == n_b
    if seq:
        assert trials(r) == seq


def test_degree_law_no_offset():
    # inj = 1.0: flip at 8.5 + 1 / 0.75 = 9.83. A: 8 low, 12 high, 10 high, 9 low -> 9;
    # B the same codes with the bits inverted -> 9; code1 = (9 + 9 + 1) >> 1 = 9
    r = search(make_cmp(1.0, 0.0), 8)
    assert r.decisions == [(8, 8, 0, 1), (12, 8, 0, 0), (10, 8, 0, 0), (9, 8, 0, 1),
                           (8, 8, 1, 0), (12, 8, 1, 1), (10, 8, 1, 1), (9, 8, 1, 0)]
    assert (r.code1, r.code2, r.sat) == (9, 8, False)


def test_degree_law_offset_cancels():
    # inj = 1.0, off = +0.6: A too low while e > -0.6, c1 < 10.63 -> 8 12 10 11 -> 10;
    # B too low while e >= 0.6, c1 <= 9.03 -> 8 12 10 9 -> 9; (10 + 9 + 1) >> 1 = 10
    r = search(make_cmp(1.0, 0.6), 8)
    assert [t for t, _, _, _ in r.decisions] == [8, 12, 10, 11, 8, 12, 10, 9]
    assert [b for _, _, _, b in r.decisions] == [1, 0, 1, 0, 0, 1, 1, 0]
    assert (r.code1, r.code2, r.sat) == (10, 8, False)


def test_degree_law_tie():
    # inj = 0.375: e = 0 exactly at code 9, read as cmp = 0 with either sense: too high in A
    # (ca = 8), too low in B (cb = 9); (8 + 9 + 1) >> 1 = 9
    r = search(make_cmp(0.375, 0.0), 8)
    assert r.decisions[3] == (9, 8, 0, 0) and r.decisions[7] == (9, 8, 1, 0)
    assert (r.code1, r.code2, r.sat) == (9, 8, False)


def test_degree_law_rail15_moves_stage2_down():
    # inj = 6.0: flip at 16.5, both searches 15 (rail 15); stage 2 to 8 - 4 = 4, flip at 12.5:
    # 8 12 14 13 -> 12 twice; code1 12, code2 4, not sat, 16 decisions
    r = search(make_cmp(6.0, 0.0), 8)
    assert [c2 for _, c2, _, _ in r.decisions] == [8] * 8 + [4] * 8
    assert [t for t, _, _, _ in r.decisions[8:12]] == [8, 12, 14, 13]
    assert (r.code1, r.code2, r.sat) == (12, 4, False)


def test_degree_law_rail0_moves_stage2_up():
    # inj = -7.0: flip at -0.83: 8 4 2 1 high, the zero check at 0 high -> rail 0, in both;
    # stage 2 to 12, flip at 3.17: 8 4 2 3 -> 3 twice; code1 3, code2 12, 18 decisions
    r = search(make_cmp(-7.0, 0.0), 8)
    assert [t for t, _, _, _ in r.decisions[:5]] == [8, 4, 2, 1, 0]
    assert len(r.decisions) == 18
    assert (r.code1, r.code2, r.sat) == (3, 12, False)


def test_degree_law_still_on_rail_is_sat():
    # inj = 9.5: flip at 21.2, after the move 17.2: rail 15 again -> code1 15, code2 4, sat
    r = search(make_cmp(9.5, 0.0), 8)
    assert (r.code1, r.code2, r.sat, len(r.decisions)) == (15, 4, True, 16)
    # inj = -12, pin 15: flip at -0.5, the move is clamped at 15: rail 0 twice, 20 decisions
    r = search(make_cmp(-12.0, 0.0), 15)
    assert (r.code1, r.code2, r.sat, len(r.decisions)) == (0, 15, True, 20)


def test_degree_law_opposite_rails():
    # off = +8 deg: A always too low (15, rail 15), B always too high (0, rail 0): no move,
    # code1 = (15 + 0 + 1) >> 1 = 8, sat, 4 + 5 decisions
    r = search(make_cmp(0.0, 8.0), 8)
    assert (r.code1, r.code2, r.sat, len(r.decisions)) == (8, 8, True, 9)


def test_rules():
    assert RAIL_STEP == 4
    assert [mid_code(a, b) for a, b in ((0, 0), (0, 1), (6, 7), (14, 15), (15, 15))] == \
        [0, 1, 7, 15, 15]
    assert moved_code2(8, True, False) == 4 and moved_code2(2, True, False) == 0
    assert moved_code2(8, False, True) == 12 and moved_code2(13, False, True) == 15
    assert moved_code2(8, True, True) == 8 and moved_code2(8, False, False) == 8


def test_cmp_must_be_a_bit():
    with pytest.raises(ValueError):
        search(lambda t, c2, inv: 2, 8)
    with pytest.raises(ValueError):
        search(lambda t, c2, inv: 1, 16)


def test_plain_law():
    assert plain_law(0.0, 8, 8) == pytest.approx(0.375)
    assert plain_law(0.375, 9, 8) == 0.0


def test_vector_file_is_current(tmp_path):
    # the committed vectors are what model/vectors.py writes now
    fresh = tmp_path / "v.txt"
    write(fresh)
    committed = Path(__file__).resolve().parent / "cases" / "ctrl_vectors.txt"
    assert committed.read_text() == fresh.read_text()
