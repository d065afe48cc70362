#!/usr/bin/env python3
"""model_agree — the model against the transistors on the quadrature error (command bench).

Row model_agreement (figure diff_deg): the worst |model - transistors| of the quadrature error at
the macro outputs over seven points at the run's corner, all at the production test's mid-band
point (band code and vtune of 2.440 GHz at this corner, benches/channels.csv) unless named:
  - stage 1 at codes 0, 8 and 15, stage 2 at its pin code 7, no injected error;
  - codes 8 and 7 with stage 1's coil error that the model puts at -3 and at +3 deg;
  - the band's ends: the band code and vtune of 2.400 and of 2.4835 GHz (benches/channels.csv), with
    the +3 deg coil error and the codes that the model's production test finds for it at mid-band:
    the error after one production trim at the channels furthest from it, where the trim-across-band
    row (design review D9) leans on the model (the coil error also moves the frequency by about 0.6%,
    so these points lie some MHz above the band's ends, as printed).
Also band_err_deg (the project's stretch row trim_band, design review D9): the model's error after
one production trim at mid-band over the channels at the band's ends (band_err below).
Transistors: the quad bench's own deck and reading (benches/quadpoint.py: two settled 20-cycle
windows at the outputs and at the tanks). Model: the exact solve with this corner's block
simulations (model/blocks.py), the tanks measured again at each band code used, the buffers'
phase at the solve's amplitudes and frequency added for the outputs (model/buffers.py). Each point prints both errors at the outputs and at the tanks,
and both frequencies. Exit 1 when a simulation fails or a reading has not settled.
"""
from __future__ import annotations

import os
import sys
import time
from dataclasses import replace
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
from model import blocks, core, production, spice, tank  # noqa: E402
from figures import BenchError  # noqa: E402
from quadpoint import reading  # noqa: E402


def vt_for(p, c1: int, c2: int, dl: float, f_target: float, guess) -> float | None:
    """vtune in 0.2..1.0 V at which the model oscillates at f_target (the loop that holds the channel);
    None when the band cannot reach it."""
    def df(v):
        return core.solve(p, c1, c2, dl1=dl, vtune=v, guess=guess).f - f_target
    lo, hi = df(0.2), df(1.0)
    if lo > 0 or hi < 0:
        return None
    return brentq(df, 0.2, 1.0, xtol=1e-4)


def tanks_at(tanks: dict, band: int):
    if band not in tanks:
        tanks[band] = tank.measure(band)
    return tanks[band]


def band_err(p, det, tanks, ch, band_m, vt_m) -> None:
    """The error after one production trim at mid-band, over the radio's channels (design review D9):
    for injected errors of -5 to +5 deg (1 deg steps) the model's production test runs at mid-band;
    then, with its codes and the coil error kept, at each band end's band code the loop retunes vtune
    until the model oscillates where it does at that channel's point without coil error or trim
    (codes 8 and 8: the model's own frequency, which lies some MHz from the transistors'), and the
    error at the outputs is read there. The coil error moves the frequency by about 1%: where that
    channel's band code cannot reach it within vtune 0.2 to 1.0 V, the next band code that can (as the
    radio's band calibration would choose) is taken. band_err_deg: the worst |error| over the ends and
    mid-band."""
    ends = {}
    for target in (2400.0, 2483.5):
        b, v = ch[target]
        pb = replace(p, tanks=tanks[b])
        ends[target] = (pb, core.solve(pb, 8, 8, vtune=v).f)
    worst, where = 0.0, ""
    for inj in np.arange(-5.0, 5.01, 1.0):
        dl = core.dl_for_error(p, float(inj))
        pt = production.run_point(p, det, float(inj), dl=dl)
        errs = {"mid": pt.err_after_deg}
        for target, (pb0, f_ch) in ends.items():
            b0 = ch[target][0]
            for b in (b0, b0 - 1, b0 + 1):
                if not 0 <= b <= 7:
                    continue
                pb = pb0 if b == b0 else replace(p, tanks=tanks_at(tanks, b))
                g = core.solve(pb, pt.code1, pt.code2, dl1=dl, vtune=ch[target][1])
                v = vt_for(pb, pt.code1, pt.code2, dl, f_ch, g)
                if v is not None:
                    break
            else:
                raise RuntimeError(f"band_err: at {inj:+.0f} deg no band code near {b0} reaches "
                                   f"{f_ch / 1e6:.1f} MHz with codes {pt.code1}/{pt.code2}")
            errs[f"{target:.0f}"] = det.out_deg(core.solve(pb, pt.code1, pt.code2, dl1=dl, vtune=v, guess=g))
            if b != b0:
                print(f"# band: at {inj:+.0f} deg, {target} MHz on band code {b} (vtune {v:.3f} V)")
        print(f"# band: injected {inj:+.1f} deg, codes {pt.code1}/{pt.code2}: error after trim "
              + ", ".join(f"{k} {e:+.3f}" for k, e in errs.items()) + " deg")
        for k, e in errs.items():
            if abs(e) > worst:
                worst, where = abs(e), f"{k} at {inj:+.0f} deg"
    print(f"# band_err worst at {where}")
    print(f"band_err_deg = {worst:.4f}")


def main() -> int:
    t0 = time.time()
    corner = os.environ.get("SIGNOFF_CORNER", "")
    ch = core.channels(corner)
    band_m, vt_m = core.BAND, core.VTUNE     # mid-band at this corner (benches/channels.csv)
    print(f"# model_agree at {spice.corner_name()}: mid-band band {band_m}, vtune {vt_m} V")
    p, det, sol = blocks.measure_all(log=print)
    dl_m3, dl_p3 = core.dl_for_error(p, -3.0), core.dl_for_error(p, 3.0)
    trimmed = production.run_point(p, det, 3.0, dl=dl_p3)
    print(f"# coil error for -3 and +3 deg: {dl_m3:+.5f} and {dl_p3:+.5f}; the model's production test at +3 deg "
          f"finds codes {trimmed.code1} and {trimmed.code2} (sat {int(trimmed.sat)})")
    c1p, c2p = core.CODE1_PIN, core.CODE2_PIN
    points = [("code0", band_m, vt_m, 0, c2p, 0.0), ("code8", band_m, vt_m, 8, c2p, 0.0),
              ("code15", band_m, vt_m, 15, c2p, 0.0), ("inj_m3", band_m, vt_m, c1p, c2p, dl_m3),
              ("inj_p3", band_m, vt_m, c1p, c2p, dl_p3)]
    for target in (2400.0, 2483.5):
        b, v = ch[target]
        points.append((f"end_{target:.0f}", b, v, trimmed.code1, trimmed.code2, dl_p3))
    tanks = {band_m: p.tanks}
    worst = 0.0
    print("# point      band vtune  c1 c2  dl        | transistors: out  tank  f_MHz  | model: out  tank  f_MHz | diff")
    for name, band, vt, c1, c2, dl in points:
        pb = p if band == band_m else replace(p, tanks=tanks_at(tanks, band))
        s = core.solve(pb, c1, c2, dl1=dl, vtune=vt)
        m_out = det.out_deg(s)
        r = reading(f"agree_{name}", band=band, vt=vt, c1=c1, c2=c2, dli=dl)
        diff = m_out - r["err_deg"]
        worst = max(worst, abs(diff))
        print(f"# {name:10s} {band:4d} {vt:.4f} {c1:3d} {c2:2d} {dl:+.5f} | {r['err_deg']:+7.3f} {r['tank_err_deg']:+7.3f} "
              f"{r['f_mhz']:8.2f} | {m_out:+7.3f} {s.err_deg:+7.3f} {s.f / 1e6:8.2f} | {diff:+.3f}", flush=True)
        print(f"agree {name} band {band} vtune {vt} c1 {c1} c2 {c2} dl {dl:.6f} tr_out_deg {r['err_deg']:.4f} "
              f"tr_tank_deg {r['tank_err_deg']:.4f} tr_f_mhz {r['f_mhz']:.2f} model_out_deg {m_out:.4f} "
              f"model_tank_deg {s.err_deg:.4f} model_f_mhz {s.f / 1e6:.2f} tr_a1_mv {r['tank_i_mv']:.1f} "
              f"tr_a2_mv {r['tank_q_mv']:.1f} model_a1_mv {s.A1 * 1e3:.1f} model_a2_mv {s.A2 * 1e3:.1f}")
    print(f"diff_deg = {worst:.4f}")
    band_err(p, det, tanks, ch, band_m, vt_m)
    print(f"# model_agree: {time.time() - t0:.0f} s wall")
    return 0


if __name__ == "__main__":
    spice.exit_with("model_agree", main, (KeyError, BenchError))
