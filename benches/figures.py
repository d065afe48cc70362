#!/usr/bin/env python3
"""Figures of the welquad benches, from the raw lines their decks print.

Each deck prints one line per run in the form `tag key value key value ...` (for example
`tune band 3 vtune 0.2 f_mhz 2434.8 q_lag_deg 90.8`). signoff runs this script after the deck
(`post`), with the deck's log in $SIGNOFF_DIR/run.log, and judges the `name = number` lines it
prints. A missing, short or garbled record is an error (exit 1): no figure is printed from a run
that did not give all of its points.

Usage: python3 benches/figures.py BENCH [LOG]     (LOG defaults to $SIGNOFF_DIR/run.log)
"""
from __future__ import annotations

import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from stress_gen import device_pairs  # noqa: E402  (the stress deck's list of device pairs)


class BenchError(Exception):
    """The deck's output does not hold the records that the figures need."""


def records(text: str, tag: str) -> list[dict[str, float]]:
    """Every line that starts with `tag`, as a dict of its key/value pairs."""
    out = []
    for line in text.splitlines():
        parts = line.split()
        if not parts or parts[0] != tag:
            continue
        body = parts[1:]
        if len(body) % 2:
            raise BenchError(f"{tag}: odd number of fields in {line!r}")
        rec = {}
        for key, value in zip(body[::2], body[1::2]):
            try:
                rec[key] = float(value)
            except ValueError:
                raise BenchError(f"{tag}: {key} is not a number in {line!r}") from None
            if not math.isfinite(rec[key]):
                raise BenchError(f"{tag}: {key} is not finite in {line!r}")
        out.append(rec)
    return out


def need(recs: list[dict[str, float]], keys: tuple[str, ...], count: int, what: str) -> None:
    if len(recs) != count:
        raise BenchError(f"{what}: {len(recs)} records, expected {count}")
    for r in recs:
        missing = [k for k in keys if k not in r]
        if missing:
            raise BenchError(f"{what}: a record lacks {missing}")


def lag_deg(t_i: float, t_q: float, period: float) -> float:
    """Phase by which Q lags I, in [0, 360), from a rising crossing of each (Q's after I's)."""
    if period <= 0:
        raise BenchError("period must be positive")
    return ((t_q - t_i) / period * 360.0) % 360.0


def error_deg(dq1: float, dq2: float, span: float, ncyc: float) -> tuple[float, float]:
    """Quadrature error (lag - 90 deg) and period from two measurements of Q's rising crossing
    after I's (dq1, dq2), ncyc periods of I apart (span); times relative to I, so that a six-digit
    print keeps them."""
    period = span / ncyc
    return (lag_deg(0.0, dq1, period) + lag_deg(0.0, dq2, period)) / 2 - 90.0, period


def leads(lag: float) -> bool:
    """Q leads I when its crossing comes more than half a period after I's."""
    return lag > 180.0


def reach_mhz(ranges: list[tuple[float, float]], f: float) -> float:
    """How far f lies inside the best code's tuning range (negative: outside every range)."""
    if not ranges:
        raise BenchError("no tuning ranges")
    return max(min(f - min(a, b), max(a, b) - f) for a, b in ranges)


def tune(text: str) -> dict[str, float]:
    recs = records(text, "tune")
    need(recs, ("band", "vtune", "f_mhz", "q_lag_deg"), 16, "tune")
    by_band: dict[int, dict[float, float]] = {}
    for r in recs:
        by_band.setdefault(int(r["band"]), {})[r["vtune"]] = r["f_mhz"]
    if sorted(by_band) != list(range(8)) or any(len(v) != 2 for v in by_band.values()):
        raise BenchError("tune: expected each band code 0..7 at two vtune values")
    ranges = [tuple(v.values()) for _, v in sorted(by_band.items())]
    return {"reach_2400_mhz": reach_mhz(ranges, 2400.0), "reach_2483_mhz": reach_mhz(ranges, 2483.5),
            "f_min_mhz": min(r["f_mhz"] for r in recs), "f_max_mhz": max(r["f_mhz"] for r in recs),
            "q_leads": float(sum(leads(r["q_lag_deg"]) for r in recs))}


def swing(text: str) -> dict[str, float]:
    recs = records(text, "swing")
    need(recs, ("code1", "swing_i_mv", "swing_q_mv"), 3, "swing")
    return {"vdiff_pk_mv": min(min(r["swing_i_mv"], r["swing_q_mv"]) for r in recs)}


def startup(text: str) -> dict[str, float]:
    recs = records(text, "startup")
    need(recs, ("seed", "t90_ns", "settled", "q_lag_deg"), 5, "startup")
    # a run whose amplitude had not settled by its end gets no t90: count it as 1000 ns (a miss)
    t90 = [r["t90_ns"] if r["settled"] == 1 else 1000.0 for r in recs]
    return {"t90_ns": max(t90), "q_leads": float(sum(leads(r["q_lag_deg"]) for r in recs))}


def quad(text: str) -> dict[str, float]:
    recs = records(text, "quad")
    need(recs, ("dq1", "span", "dq2", "ncyc"), 1, "quad")
    r = recs[0]
    err, period = error_deg(r["dq1"], r["dq2"], r["span"], r["ncyc"])
    return {"err_deg": err, "abs_err_deg": abs(err), "f_mhz": 1e-6 / period}


def settled(phase_a: float, phase_b: float, amps_a: tuple[float, ...], amps_b: tuple[float, ...],
            what: str) -> None:
    """Two later windows agree: phase within 0.05 deg and every amplitude within 2% (design review D2);
    a record that has not settled is an error, never a figure."""
    if abs(phase_a - phase_b) > 0.05:
        raise BenchError(f"{what}: not settled, phase {phase_a:.3f} then {phase_b:.3f} deg")
    for a, b in zip(amps_a, amps_b):
        if b <= 0 or abs(a - b) > 0.02 * b:
            raise BenchError(f"{what}: not settled, amplitude {a:.4g} then {b:.4g}")


def corequad(text: str) -> dict[str, float]:
    recs = records(text, "corequad")
    need(recs, ("da1", "da2", "spana", "db1", "db2", "spanb", "ncyc", "ampia", "ampib", "ampqa", "ampqb"),
         1, "corequad")
    r = recs[0]
    err_a, _ = error_deg(r["da1"], r["da2"], r["spana"], r["ncyc"])
    err_b, period = error_deg(r["db1"], r["db2"], r["spanb"], r["ncyc"])
    settled(err_a, err_b, (r["ampia"], r["ampqa"]), (r["ampib"], r["ampqb"]), "corequad")
    return {"err_deg": err_b, "abs_err_deg": abs(err_b), "f_mhz": 1e-6 / period,
            "swing_i_mv": 1000 * r["ampib"], "swing_q_mv": 1000 * r["ampqb"]}


def idle(text: str) -> dict[str, float]:
    recs = records(text, "idle")
    need(recs, ("band", "i_off_ua"), 2, "idle")
    return {"off_ua": max(r["i_off_ua"] for r in recs)}


def top(text: str) -> dict[str, float]:
    recs = records(text, "top")
    need(recs, ("dq1", "span", "dq2", "ncyc", "db1", "spana", "db2", "ncyca",
                "code1", "code2", "sat", "search_ns"), 1, "top")
    r = recs[0]
    # before the search (dq, span, ncyc) and after done (db, spana, ncyca)
    before, _ = error_deg(r["dq1"], r["dq2"], r["span"], r["ncyc"])
    after, per_a = error_deg(r["db1"], r["db2"], r["spana"], r["ncyca"])
    return {"err_before_deg": before, "err_after_deg": abs(after), "err_after_signed_deg": after,
            "code1": r["code1"], "code2": r["code2"], "sat": r["sat"], "search_ns": r["search_ns"],
            "f_mhz": 1e-6 / per_a}


def stress(text: str) -> dict[str, float]:
    pairs = records(text, "stress")
    nodes = records(text, "junction")
    need(pairs, ("pair", "v"), len(device_pairs()), "stress")
    need(nodes, ("node", "v"), 4, "stress junctions")
    return {"vmax_v": max(r["v"] for r in pairs), "vjunc_v": max(r["v"] for r in nodes)}


BENCHES = {"corequad": corequad, "tune": tune, "swing": swing, "startup": startup, "quad": quad, "idle": idle, "top": top, "stress": stress}


def main(argv: list[str]) -> int:
    if len(argv) not in (2, 3) or argv[1] not in BENCHES:
        print(__doc__, file=sys.stderr)
        return 2
    log = Path(argv[2]) if len(argv) == 3 else Path(os.environ.get("SIGNOFF_DIR", ".")) / "run.log"
    try:
        figures = BENCHES[argv[1]](log.read_text())
    except (OSError, BenchError) as err:
        print(f"figures: {argv[1]}: {err}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
