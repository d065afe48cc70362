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


# Settled figures (design review D2): each bench reads its figure in two windows, the second some
# time after the first, and a figure whose windows disagree by more than these is an error.
PHASE_TOL_DEG = 0.05   # phase between I and Q
AMP_TOL = 0.02         # amplitude, relative to the later window's
FREQ_TOL_MHZ = 1.0     # frequency: 0.04% at 2.44 GHz, as 0.05 deg is 0.056% of 90 deg


def check_settled(first: float, later: float, tol: float, what: str, relative: bool = False) -> float:
    """The later window's value, after checking that it agrees with the first within tol (relative
    to the later value when relative). Raises BenchError when the figure has not settled."""
    step = abs(later - first)
    bound = tol * abs(later) if relative else tol
    if not step <= bound:
        raise BenchError(f"{what} has not settled: {first:.6g} then {later:.6g} (allowed {bound:.3g})")
    return later


def window_error(rec: dict[str, float]) -> tuple[float, float]:
    """Quadrature error (lag - 90 deg) and period of one window: dq is Q's rising crossing after I's,
    averaged over the window's ncyc periods of I, span those periods' length (times relative to I)."""
    period = rec["span"] / rec["ncyc"]
    return lag_deg(0.0, rec["dq"], period) - 90.0, period


WINDOW_KEYS = ("win", "dq", "span", "ncyc")
OUT_SWINGS = ("out_i_mv", "out_q_mv")


def phase_reading(recs: list[dict[str, float]], what: str, swings: tuple[str, ...] = OUT_SWINGS) -> dict[str, float]:
    """Error, frequency and swings of a reading in two windows (win 1 and 2), checked settled: the
    phase within PHASE_TOL_DEG, each swing (the outputs', or the keys given) within AMP_TOL."""
    need(recs, WINDOW_KEYS + swings, 2, what)
    by_win = {int(r["win"]): r for r in recs}
    if sorted(by_win) != [1, 2]:
        raise BenchError(f"{what}: expected windows 1 and 2, got {sorted(by_win)}")
    (e1, _), (e2, period) = window_error(by_win[1]), window_error(by_win[2])
    check_settled(e1, e2, PHASE_TOL_DEG, f"{what}: phase")
    for key in swings:
        check_settled(by_win[1][key], by_win[2][key], AMP_TOL, f"{what}: {key}", relative=True)
    out = {"err_deg": e2, "f_mhz": 1e-6 / period, "moved_deg": e2 - e1}
    out.update({key: by_win[2][key] for key in swings})
    return out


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
    need(recs, ("band", "vtune", "f1_mhz", "f_mhz", "out1_mv", "out_mv", "q_lag_deg"), 16, "tune")
    by_band: dict[int, dict[float, float]] = {}
    for r in recs:
        where = f"tune: band {r['band']:g} at {r['vtune']:g} V"
        check_settled(r["f1_mhz"], r["f_mhz"], FREQ_TOL_MHZ, f"{where}: frequency")
        check_settled(r["out1_mv"], r["out_mv"], AMP_TOL, f"{where}: swing", relative=True)
        by_band.setdefault(int(r["band"]), {})[r["vtune"]] = r["f_mhz"]
    if sorted(by_band) != list(range(8)) or any(len(v) != 2 for v in by_band.values()):
        raise BenchError("tune: expected each band code 0..7 at two vtune values")
    ranges = [tuple(v.values()) for _, v in sorted(by_band.items())]
    figures = {"reach_2400_mhz": reach_mhz(ranges, 2400.0), "reach_2483_mhz": reach_mhz(ranges, 2483.5),
               "f_min_mhz": min(r["f_mhz"] for r in recs), "f_max_mhz": max(r["f_mhz"] for r in recs),
               "q_leads": float(sum(leads(r["q_lag_deg"]) for r in recs))}
    # the window read before the settled check (design review D2), when the deck prints it: the
    # largest distance of its frequency from the settled one over the points
    if all("f_old_mhz" in r for r in recs):
        figures["old_window_off_mhz"] = max((r["f_old_mhz"] - r["f_mhz"] for r in recs), key=abs)
    return figures


# The operating band (MHz) and how far below its bottom a swing point may lie: the swing bench aims
# its points at 2.400 GHz, and a point a little below reads a little less swing (Rp = (w L)^2/R_s).
BAND_MHZ = (2400.0, 2483.5)
POINT_TOL_MHZ = 3.0
SWING_CODES = (0, 8, 15)


def swing(text: str) -> dict[str, float]:
    if len(records(text, "swingdone")) != 1:
        raise BenchError("swing: the run did not finish (no swingdone record)")
    recs = records(text, "swing")
    need(recs, ("band", "vtune", "code1", "reach"), len(recs), "swing")
    points = [r for r in recs if r["reach"] == 1]
    need(points, ("f1_mhz", "f_mhz", "swing_i1_mv", "swing_i_mv", "swing_q1_mv", "swing_q_mv"), len(points), "swing")
    for code in SWING_CODES:
        if not any(int(r["code1"]) == code for r in points):
            raise BenchError(f"swing: no point at stage 1 code {code}")
    worst = None
    for r in points:
        where = f"swing: band {r['band']:g}, vtune {r['vtune']:.4g} V, code {r['code1']:g}"
        # the frequency only places the point (its varactor bias still drifts by about 1 MHz at the
        # steep low-vtune end): it must lie in the band; the figure, the swing, must have settled
        if not BAND_MHZ[0] - POINT_TOL_MHZ <= r["f_mhz"] <= BAND_MHZ[1]:
            raise BenchError(f"{where}: {r['f_mhz']:.1f} MHz lies outside the operating band")
        for key in ("swing_i", "swing_q"):
            check_settled(r[key + "1_mv"], r[key + "_mv"], AMP_TOL, f"{where}: {key}", relative=True)
        low = min(r["swing_i_mv"], r["swing_q_mv"])
        if worst is None or low < worst[0]:
            worst = (low, r)
    low, r = worst
    return {"vdiff_pk_mv": low, "worst_band": r["band"], "worst_vtune_v": r["vtune"],
            "worst_code1": r["code1"], "worst_f_mhz": r["f_mhz"], "points": float(len(points))}


def startup(text: str) -> dict[str, float]:
    recs = records(text, "startup")
    need(recs, ("seed", "t90_ns", "q_lag_deg", "amp1_v", "amp_v"), 5, "startup")
    # a run whose amplitude had not settled by its end (its last two windows differ by more than
    # AMP_TOL) gets no t90: count it as 1000 ns, a miss
    t90 = [r["t90_ns"] if abs(r["amp_v"] - r["amp1_v"]) <= AMP_TOL * abs(r["amp_v"]) else 1000.0 for r in recs]
    return {"t90_ns": max(t90), "q_leads": float(sum(leads(r["q_lag_deg"]) for r in recs))}


def quad(text: str) -> dict[str, float]:
    r = phase_reading(records(text, "quad"), "quad")
    figures = {"err_deg": r["err_deg"], "abs_err_deg": abs(r["err_deg"]), "f_mhz": r["f_mhz"],
               "out_swing_mv": min(r["out_i_mv"], r["out_q_mv"]), "moved_deg": r["moved_deg"]}
    # the window read before the settled check (design review D2), when the deck prints it: how far
    # it lay from the settled reading
    old = records(text, "quadold")
    if old:
        need(old, ("dq1", "span", "dq2", "ncyc"), 1, "quad old window")
        e_old, _ = error_deg(old[0]["dq1"], old[0]["dq2"], old[0]["span"], old[0]["ncyc"])
        figures["old_window_off_deg"] = e_old - r["err_deg"]
    return figures


def quad_ripple(text: str) -> dict[str, float]:
    """The tanks' 2f common-mode ripple (mV, amplitude of the 2f component of (v(p) + v(n)) / 2) of
    I and Q in each window, as quad.sp prints it (quadcm records): window 1 as cm2f_i1_mv and
    cm2f_q1_mv, window 2 as cm2f_i_mv and cm2f_q_mv."""
    recs = records(text, "quadcm")
    need(recs, ("win", "cm2f_i_mv", "cm2f_q_mv"), 2, "quad ripple")
    by_win = {int(r["win"]): r for r in recs}
    if sorted(by_win) != [1, 2]:
        raise BenchError(f"quad ripple: expected windows 1 and 2, got {sorted(by_win)}")
    if any(r[k] < 0 for r in recs for k in ("cm2f_i_mv", "cm2f_q_mv")):
        raise BenchError("quad ripple: a negative amplitude")
    return {"cm2f_i1_mv": by_win[1]["cm2f_i_mv"], "cm2f_q1_mv": by_win[1]["cm2f_q_mv"],
            "cm2f_i_mv": by_win[2]["cm2f_i_mv"], "cm2f_q_mv": by_win[2]["cm2f_q_mv"]}


def quad_bench(text: str) -> dict[str, float]:
    """The quad bench's figures (quad) and, beside them, the tanks' 2f common-mode ripple."""
    return quad(text) | quad_ripple(text)


def corequad(text: str) -> dict[str, float]:
    r = phase_reading(records(text, "corequad"), "corequad", ("tank_i_mv", "tank_q_mv"))
    return {"err_deg": r["err_deg"], "abs_err_deg": abs(r["err_deg"]), "f_mhz": r["f_mhz"],
            "swing_i_mv": r["tank_i_mv"], "swing_q_mv": r["tank_q_mv"], "moved_deg": r["moved_deg"]}


def idle(text: str) -> dict[str, float]:
    recs = records(text, "idle")
    need(recs, ("band", "i_off_ua"), 2, "idle")
    return {"off_ua": max(r["i_off_ua"] for r in recs)}


def top(text: str) -> dict[str, float]:
    recs = records(text, "top")
    need(recs, ("code1", "code2", "sat", "search_ns", "test_en_ns"), 1, "top")
    r = recs[0]
    wins = records(text, "topwin")
    need(wins, WINDOW_KEYS + OUT_SWINGS + ("after", "td_ns"), 4, "top windows")
    # before the search (after 0) and after done (after 1), each in two windows
    before = phase_reading([w for w in wins if w["after"] == 0], "top before")
    after = phase_reading([w for w in wins if w["after"] == 1], "top after")
    # the readings before the search must end before the controller turns the test path on
    for w in wins:
        if w["after"] == 0 and not w["td_ns"] + w["span"] * 1e9 < r["test_en_ns"]:
            raise BenchError("top: a reading before the search ran into the search (test_en)")
    return {"err_before_deg": before["err_deg"], "err_after_deg": abs(after["err_deg"]),
            "err_after_signed_deg": after["err_deg"], "code1": r["code1"], "code2": r["code2"],
            "sat": r["sat"], "search_ns": r["search_ns"], "f_mhz": after["f_mhz"],
            "moved_before_deg": before["moved_deg"], "moved_after_deg": after["moved_deg"]}


def stress(text: str) -> dict[str, float]:
    pairs = records(text, "stress")
    nodes = records(text, "junction")
    need(pairs, ("pair", "v"), len(device_pairs()), "stress")
    need(nodes, ("node", "v"), 4, "stress junctions")
    return {"vmax_v": max(r["v"] for r in pairs), "vjunc_v": max(r["v"] for r in nodes)}


# The tanks' common-mode resonance (benches/cmres.sp, design review G4): each tank's f_cm at band 0 and 7
# over two vtune values, and the tanks' differential resonance at the top of the tuning range.
CM_TANKS = {1: "i", 2: "q"}
CM_BANDS = (0, 7)


def cmres(text: str) -> dict[str, float]:
    """f_cm (the lowest peak of |Z_cm| over tanks, bands and vtune), f_max (the higher tank's
    differential resonance times the deck's offset) and their ratio f_cm / (2 f_max)."""
    recs = records(text, "cmres")
    need(recs, ("tank", "band", "vtune", "fcm_mhz", "zcm_ohm", "flo_mhz", "fhi_mhz"), 2 * len(CM_BANDS) * 2, "cmres")
    points = {(int(r["tank"]), int(r["band"]), r["vtune"]) for r in recs}
    vtunes = sorted({r["vtune"] for r in recs})
    if len(points) != len(recs) or len(vtunes) != 2 or {(t, b) for t, b, _ in points} != \
            {(t, b) for t in CM_TANKS for b in CM_BANDS}:
        raise BenchError(f"cmres: expected tanks {sorted(CM_TANKS)} at bands {list(CM_BANDS)} and two vtune values, each once")
    figures: dict[str, float] = {}
    for r in recs:
        where = f"cmres: tank {r['tank']:g}, band {r['band']:g}, vtune {r['vtune']:g} V"
        # a peak on the sweep's end is no resonance found: it lies beyond the sweep, or there is none
        if not r["flo_mhz"] * (1 + 1e-4) < r["fcm_mhz"] < r["fhi_mhz"] * (1 - 1e-4):
            raise BenchError(f"{where}: the peak of |Z_cm| at {r['fcm_mhz']:g} MHz lies on the sweep's end")
    for t, name in CM_TANKS.items():
        for b in CM_BANDS:
            figures[f"fcm_{name}_b{b}_mhz"] = min(r["fcm_mhz"] for r in recs if r["tank"] == t and r["band"] == b)
    low = min(recs, key=lambda r: r["fcm_mhz"])
    diff = records(text, "cmdiff")
    need(diff, ("band", "vtune", "fres_i_mhz", "fres_q_mhz", "offset", "coil_k"), 1, "cmres differential")
    d = diff[0]
    if d["band"] != 0 or d["offset"] < 1:
        raise BenchError("cmres: the differential resonance must be read at band 0, with an offset of at least 1")
    fres = max(d["fres_i_mhz"], d["fres_q_mhz"])
    fmax = d["offset"] * fres
    figures.update({"fcm_mhz": low["fcm_mhz"], "fcm_tank": low["tank"], "fcm_band": low["band"],
                    "fcm_vtune_v": low["vtune"], "fres_mhz": fres, "fmax_mhz": fmax,
                    "fcm_ratio": low["fcm_mhz"] / (2 * fmax), "coil_k": d["coil_k"]})
    # the transient check of the estimate (--at osc=1): the oscillator's own frequency there
    osc = records(text, "cmosc")
    if osc:
        need(osc, ("band", "vtune", "f1_mhz", "f_mhz", "q_lag_deg"), 1, "cmres transient")
        o = osc[0]
        check_settled(o["f1_mhz"], o["f_mhz"], FREQ_TOL_MHZ, "cmres transient: frequency")
        if leads(o["q_lag_deg"]):
            raise BenchError("cmres transient: Q leads I, the other mode")
        if not fmax >= o["f_mhz"]:
            raise BenchError(f"cmres: f_max's estimate {fmax:.1f} MHz lies below the oscillation, {o['f_mhz']:.1f} MHz")
        figures.update({"fosc_mhz": o["f_mhz"], "fmax_over_fosc": fmax / o["f_mhz"]})
    return figures


BENCHES = {"corequad": corequad, "tune": tune, "swing": swing, "startup": startup, "quad": quad_bench, "idle": idle,
           "top": top, "stress": stress, "cmres": cmres}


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
