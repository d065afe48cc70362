"""Writes the controller's test vectors (tests/cases/ctrl_vectors.txt) from the search's rules.

Each case injects a quadrature error and a detector offset into a plant, runs model/search.py's
search on it, and lists every decision the comparator gives, in order, with the trial codes that
the controller must apply, then the expected code1, code2 and sat. The Icarus bench
tests/logic/tb_vectors.sv drives the controller's cmp from these decisions and checks it.

The plant (a plain law, replaceable: `law` is an argument of make_cmp and write):
  trim law   e = inj - LSB_DEG * (code1 - code2 - 0.5)     [deg]
             the error after trim: stage 1's Gm tail against stage 2's, whose half-LSB slice is
             on (phase linear in the Gm currents' difference; LSB = 0.75 deg, the plan's trim row);
  detector   cmp = 1 when s * e + off > 0, s = +1 with inv = 0 and -1 with inv = 1
             (the test mux flips the error, not the offset; off referred to the input, in deg);
             a tie (s * e + off = 0 exactly) reads 0.
Ties are built from multiples of 1/8 deg, which binary floating point holds exactly.

Usage: build/venv/bin/python model/vectors.py [tests/cases/ctrl_vectors.txt]
"""
from __future__ import annotations

import sys
from pathlib import Path
from typing import Callable

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model.search import CODE_MAX, SearchResult, search

LSB_DEG = 0.75   # trim step, deg (the plan's trim row)
DEFAULT_OUT = "tests/cases/ctrl_vectors.txt"
COMMAND = "build/venv/bin/python model/vectors.py tests/cases/ctrl_vectors.txt"

Law = Callable[[float, int, int], float]


def plain_law(inj_deg: float, code1: int, code2: int) -> float:
    """Error after trim, deg: e = inj - LSB_DEG * (code1 - code2 - 0.5)."""
    return inj_deg - LSB_DEG * (code1 - code2 - 0.5)


def make_cmp(inj_deg: float, off_deg: float, law: Law = plain_law) -> Callable[[int, int, int], int]:
    """The comparator's bit for a trial: 1 when s * e + off > 0 (s = -1 with Q inverted)."""
    def cmp(trial1: int, code2: int, inv: int) -> int:
        s = -1.0 if inv else 1.0
        return 1 if s * law(inj_deg, trial1, code2) + off_deg > 0.0 else 0
    return cmp


def tie_inj(flip_code: int, code2: int) -> float:
    """Injected error that puts the flip (e = 0) exactly on stage 1's code flip_code."""
    return LSB_DEG * (flip_code - code2 - 0.5)


def cases() -> list[tuple[str, float, float, int, int]]:
    """(name, inj_deg, off_deg, trim1_pin, trim2_pin) of every case, in file order."""
    out: list[tuple[str, float, float, int, int]] = []
    # normal range: stage 2 at 8, flips from code 0.5 to 14.5, no offset
    for k in range(-12, 11):
        inj = 0.5 * k + 0.125
        out.append((f"range_inj{inj:+.3f}", inj, 0.0, 5, 8))
    # offsets of either sign, inside the span, at three injected errors
    for inj in (-3.125, 0.25, 3.375):
        for off in (-2.25, -0.875, -0.375, 0.375, 0.875, 2.25):
            out.append((f"offset_inj{inj:+.3f}_off{off:+.3f}", inj, off, 9, 8))
    # other stage-2 pin codes
    for pin2 in (0, 3, 12, 15):
        for inj in (-2.125, 1.625):
            out.append((f"pin2_{pin2}_inj{inj:+.3f}", inj, 0.125, 0, pin2))
    # ties: the flip exactly on a code, and the offset making s * e + off exactly 0 at a trial
    for flip in (0, 1, 4, 7, 8, 9, 12, 15):
        out.append((f"tie_flip{flip}", tie_inj(flip, 8), 0.0, 15, 8))
    for flip, off in ((6, 0.75), (6, -0.75), (10, 1.5), (3, -1.5)):
        out.append((f"tie_flip{flip}_off{off:+.3f}", tie_inj(flip, 8), off, 3, 8))
    # rail 15, rail 0, stage 2's move, and still on the rail after it
    out += [
        ("rail15_move", 6.0, 0.0, 5, 8),
        ("rail15_searchA_only", 4.625, 0.5, 5, 8),
        ("rail15_still", 9.5, 0.0, 5, 8),
        ("rail15_clamped_at_0", 10.25, 0.0, 5, 2),
        ("rail15_clamped_still", 12.5, 0.0, 5, 2),
        ("rail0_move", -7.0, 0.0, 5, 8),
        ("rail0_searchA_only", -6.125, -0.5, 5, 8),
        ("rail0_searchB_only", -6.125, 0.5, 5, 8),
        ("rail0_still", -10.0, 0.0, 5, 8),
        ("rail0_clamped_at_15", -10.25, 0.0, 5, 13),
        ("rail0_clamped_still", -12.0, 0.0, 5, 14),
    ]
    # opposite rails (an offset beyond the span): nothing moves, sat
    out += [
        ("opposite_rails_off_pos", 0.0, 8.0, 5, 8),
        ("opposite_rails_off_neg", 0.0, -8.0, 5, 8),
        ("opposite_rails_after_move", 5.5, 7.0, 5, 8),
    ]
    # the rail cases of the hand-written bench (tests/logic/tb_wq_ctrl.sv), its plant in LSB
    # (flip f at the pin code, offset o) written in this law: inj = LSB_DEG * (f - pin - 0.5),
    # off = LSB_DEG * o
    for name, f, o, pin2 in (
        ("hand_rail15_both", 17.3, 0.0, 8),
        ("hand_rail15_searchA_only", 14.8, 0.6, 8),
        ("hand_rail0_both", -2.5, 0.0, 8),
        ("hand_rail0_searchA_only", 0.3, -0.5, 8),
        ("hand_rail15_clamped_at_0", 16.5, 0.0, 2),
        ("hand_rail15_clamped_still", 18.0, 0.0, 2),
        ("hand_rail15_after_full_move", 22.0, 0.0, 8),
        ("hand_rail0_clamped_at_15", -0.2, 0.0, 13),
        ("hand_rail0_clamped_still", -3.0, 0.0, 14),
        ("hand_opposite_rails", 7.5, 9.0, 8),
    ):
        out.append((name, LSB_DEG * (f - pin2 - 0.5), LSB_DEG * o, 5, pin2))
    return out


def write(path: str | Path, law: Law = plain_law) -> list[tuple[str, SearchResult]]:
    """Runs the search on every case and writes the vector file; returns the results."""
    lines = [
        f"# Generated by model/vectors.py ({COMMAND}); do not edit.",
        "# Controller test vectors: law e = inj - 0.75 * (code1 - code2 - 0.5) deg; detector",
        "# cmp = 1 when s * e + off > 0 (s = +1 at inv 0, -1 at inv 1; a tie reads 0).",
        "# case NAME TRIM1_PIN TRIM2_PIN DECISIONS CODE1 CODE2 SAT INJ_DEG OFF_DEG",
        "# d TRIAL1 CODE2 INV CMP    (one line a decision, in order)",
    ]
    results = []
    for name, inj, off, pin1, pin2 in cases():
        r = search(make_cmp(inj, off, law), pin2)
        assert 0 <= r.code1 <= CODE_MAX and 0 <= r.code2 <= CODE_MAX
        results.append((name, r))
        lines.append(f"case {name} {pin1} {pin2} {len(r.decisions)} {r.code1} {r.code2} "
                     f"{int(r.sat)} {inj:.6f} {off:.6f}")
        lines += [f"d {t} {c2} {inv} {bit}" for t, c2, inv, bit in r.decisions]
    lines.append("end")
    Path(path).write_text("\n".join(lines) + "\n")
    return results


def main(argv: list[str]) -> int:
    out = argv[1] if len(argv) > 1 else DEFAULT_OUT
    results = write(out)
    n_sat = sum(r.sat for _, r in results)
    n_dec = sum(len(r.decisions) for _, r in results)
    print(f"{out}: {len(results)} cases, {n_dec} decisions, {n_sat} with sat")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
