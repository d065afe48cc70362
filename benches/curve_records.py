#!/usr/bin/env python3
"""Records of the datasheet's curve decks (benches/curve_*.sp, benches/curves.toml), read from a run's
log in the decks' own `tag key value ...` form (benches/figures.py's records). Each reader returns the
curve's points and raises figures.BenchError on a missing, short or garbled record: no curve is drawn
from a run that did not give all of its points. A point whose two windows disagree is kept, marked
settled = False, and the datasheet's caption counts it.

Usage: python3 benches/curve_records.py CURVE LOG   (prints the points; exit 1 on a bad record)
CURVE: tune, det, startup, power.
"""
from __future__ import annotations

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from figures import AMP_TOL, FREQ_TOL_MHZ, BenchError, need, records  # noqa: E402

# the vtune points of benches/curve_tune.sp
TUNE_VT = (0.0, 0.2, 0.4, 0.6, 0.8, 1.0, 1.2)
# the phase steps of benches/curve_det.sp: -4..+4 deg in each Q polarity
DET_E = tuple(range(-4, 5))
# a detector step has settled when its two windows differ by less than this many degrees' worth of the
# polarity's slope (a tenth of the error that the detector must resolve)
DET_TOL_DEG = 0.1
# benches/curve_startup.sp's 1 ns windows from 0 to 90 ns
START_WINDOWS = 90
POWER_KEYS = ("bias_ma", "osc_ma", "buf_ma", "det_ma", "bench_ma")


def tune_points(text: str) -> list[dict]:
    """One band code's points (band, vtune, f_mhz, out_mv, q_lag_deg, settled), in vtune order."""
    recs = records(text, "curvetune")
    need(recs, ("band", "vtune", "f1_mhz", "f_mhz", "out1_mv", "out_mv", "q_lag_deg"), len(TUNE_VT), "curve_tune")
    if len({r["band"] for r in recs}) != 1:
        raise BenchError("curve_tune: a run holds more than one band code")
    if sorted(round(r["vtune"], 6) for r in recs) != list(TUNE_VT):
        raise BenchError(f"curve_tune: vtune points {sorted(r['vtune'] for r in recs)}, expected {TUNE_VT}")
    out = []
    for r in sorted(recs, key=lambda r: r["vtune"]):
        settled = (abs(r["f_mhz"] - r["f1_mhz"]) <= FREQ_TOL_MHZ
                   and abs(r["out_mv"] - r["out1_mv"]) <= AMP_TOL * abs(r["out_mv"]))
        out.append({"band": int(r["band"]), "vtune": r["vtune"], "f_mhz": r["f_mhz"], "out_mv": r["out_mv"],
                    "q_lag_deg": r["q_lag_deg"], "settled": settled})
    return out


def det_points(text: str) -> dict[int, list[dict]]:
    """The detector's steps by Q polarity (inv 0 and 1): e_deg, filt_mv, pre_mv, settled; e in order."""
    recs = records(text, "curvedet")
    need(recs, ("inv", "e_deg", "phi_deg", "filt1_mv", "filt_mv", "pre1_mv", "pre_mv"), 2 * len(DET_E), "curve_det")
    out: dict[int, list[dict]] = {}
    for inv in (0, 1):
        steps = sorted((r for r in recs if r["inv"] == inv), key=lambda r: r["e_deg"])
        if [round(r["e_deg"]) for r in steps] != list(DET_E):
            raise BenchError(f"curve_det: inv {inv} has steps {[r['e_deg'] for r in steps]}, expected {DET_E}")
        for r in steps:
            # the source's phase read back over the window: a step in the wrong place shows here
            if abs(r["phi_deg"] - r["e_deg"]) > 1e-3:
                raise BenchError(f"curve_det: inv {inv}, step {r['e_deg']:g} deg read the source at {r['phi_deg']:g} deg")
        slope_f = abs(steps[-1]["filt_mv"] - steps[0]["filt_mv"]) / (DET_E[-1] - DET_E[0])
        slope_p = abs(steps[-1]["pre_mv"] - steps[0]["pre_mv"]) / (DET_E[-1] - DET_E[0])
        out[inv] = [{"e_deg": r["e_deg"], "filt_mv": r["filt_mv"], "pre_mv": r["pre_mv"],
                     "settled": (abs(r["filt_mv"] - r["filt1_mv"]) <= DET_TOL_DEG * slope_f
                                 and abs(r["pre_mv"] - r["pre1_mv"]) <= DET_TOL_DEG * slope_p)} for r in steps]
    return out


def startup_points(text: str) -> dict:
    """Stage 1's envelope (t_ns at each window's end, amp_mv) and the record's t90 and en edge."""
    ends = records(text, "curvestartend")
    need(ends, ("t90_ns", "ten_ns", "amp_v"), 1, "curve_startup end")
    recs = records(text, "curvestart")
    need(recs, ("t_ns", "amp_mv"), START_WINDOWS, "curve_startup")
    t = [r["t_ns"] for r in recs]
    if t != [float(k) for k in range(1, START_WINDOWS + 1)]:
        raise BenchError("curve_startup: windows out of order or missing")
    return {"t_ns": t, "amp_mv": [r["amp_mv"] for r in recs], **ends[0]}


def power_currents(text: str) -> dict[str, float]:
    """Each group's mean supply current (mA): bias, osc, buf, det, and the bench's own cells."""
    recs = records(text, "curvepower")
    need(recs, POWER_KEYS, 1, "curve_power")
    return {k[:-3]: recs[0][k] for k in POWER_KEYS}


READERS = {"tune": tune_points, "det": det_points, "startup": startup_points, "power": power_currents}


def main(argv: list[str]) -> int:
    if len(argv) != 3 or argv[1] not in READERS:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        print(READERS[argv[1]](Path(argv[2]).read_text()))
    except (OSError, BenchError) as err:
        print(f"curve_records: {argv[1]}: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
