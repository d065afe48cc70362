"""The production-test controller's search (rtl/wq_ctrl.sv), decision by decision, in Python.

The rules, as the controller's header and code state them:
  - A pair of successive-approximation searches over trim1, MSB first, stage 2 held at code2:
    search A with inv = 0, search B with inv = 1. The comparator's bit cmp is 1 when the error is
    positive with inv = 0 (trim1 must go up); with inv = 1 the sense flips. A trial judged
    "too low" (cmp = 1 in A, cmp = 0 in B) keeps its bit.
  - A search's result is the largest code judged too low (0 to 1 LSB below its flip point).
    A result of 0 takes one extra decision at code 0: "too high" there means the flip lies below
    the range (rail 0). A result of 15 is rail 15 (the trial at 15 was too low).
  - After a pair with one rail only, stage 2's code moves by RAIL_STEP = 4 (rail 15 lowers it,
    rail 0 raises it, limited to 0..15) and the pair runs once more. Opposite rails: no move.
  - code1 = (ca + cb + 1) >> 1, the two results' midpoint rounded up; sat = 1 when a search of
    the final pair ended on a rail.
The decisions list holds every comparator decision in the controller's order, as
(trial1, code2, inv, cmp_bit).
"""
from __future__ import annotations

from dataclasses import dataclass, field
from typing import Callable

CODE_BITS = 4
CODE_MAX = (1 << CODE_BITS) - 1  # 15
RAIL_STEP = 4                    # stage 2's move after a rail


@dataclass
class SearchResult:
    code1: int
    code2: int
    sat: bool
    decisions: list[tuple[int, int, int, int]] = field(default_factory=list)  # (trial1, code2, inv, cmp_bit)


def mid_code(ca: int, cb: int) -> int:
    """code1 from the two searches' results: their midpoint, rounded up (wq_ctrl's mid_code)."""
    return (ca + cb + 1) >> 1


def moved_code2(code2: int, rail_hi: bool, rail_lo: bool) -> int:
    """Stage 2's code after a pair with one rail (wq_ctrl's moved_code2); opposite rails: none."""
    if rail_hi and not rail_lo:
        return max(code2 - RAIL_STEP, 0)
    if rail_lo and not rail_hi:
        return min(code2 + RAIL_STEP, CODE_MAX)
    return code2


def _decide(cmp: Callable[[int, int, int], int], trial1: int, code2: int, inv: int,
            decisions: list[tuple[int, int, int, int]]) -> bool:
    """One comparator decision; True when the trial code was too low (the bit is kept)."""
    bit = cmp(trial1, code2, inv)
    if bit not in (0, 1):
        raise ValueError(f"comparator bit must be 0 or 1, got {bit!r}")
    decisions.append((trial1, code2, inv, int(bit)))
    return bool(bit) != bool(inv)


def sar(cmp: Callable[[int, int, int], int], code2: int, inv: int,
        decisions: list[tuple[int, int, int, int]]) -> tuple[int, bool, bool]:
    """One search: (result, ended on rail 15, ended on rail 0)."""
    res = 0
    for bit in range(CODE_BITS - 1, -1, -1):
        trial = res | (1 << bit)
        if _decide(cmp, trial, code2, inv, decisions):
            res = trial
    if res == 0:
        # the extra decision at code 0: too high there puts the flip below the range
        return 0, False, not _decide(cmp, 0, code2, inv, decisions)
    return res, res == CODE_MAX, False


def search(cmp: Callable[[int, int, int], int], code2_pin: int) -> SearchResult:
    """The whole test: one pair of searches, a second after one rail; the result as wq_ctrl's."""
    if not 0 <= code2_pin <= CODE_MAX:
        raise ValueError(f"code2_pin {code2_pin} outside 0..{CODE_MAX}")
    decisions: list[tuple[int, int, int, int]] = []
    code2 = code2_pin
    repeat = False
    while True:
        ca, ca_hi, ca_lo = sar(cmp, code2, 0, decisions)
        cb, cb_hi, cb_lo = sar(cmp, code2, 1, decisions)
        any_hi = ca_hi or cb_hi
        any_lo = ca_lo or cb_lo
        if not repeat and any_hi != any_lo:
            repeat = True
            code2 = moved_code2(code2, any_hi, any_lo)
            continue
        return SearchResult(code1=mid_code(ca, cb), code2=code2, sat=any_hi or any_lo,
                            decisions=decisions)
