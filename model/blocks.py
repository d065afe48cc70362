"""All of the model's block simulations at one corner and sample, in order, and their record.

trim (DC) -> tanks and coil (AC) -> the core's pairs (transient, driven near the tanks' resonance)
-> the design's steady state at the pin codes -> the detector and the buffers (transients, at that
amplitude and frequency, run at once). The record (an .npz file in the run folder) lets the model be solved again without
simulating: model.core.solve_at(load(path)[0], code1, code2, dl, vtune).
"""
from __future__ import annotations

import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import fields, replace
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

from model import buffers, core, detector, pairs, spice, tank, trim
from model.core import CornerParams
from model.detector import Detector


BUFFER_FIELDS = [f.name for f in fields(buffers.Buffers)]


def resonance(t: tank.Tanks, vtune: float = core.VTUNE) -> float:
    """Frequency at which stage 1's tank and coil alone resonate (Im Y = 0)."""
    def im(f):
        w = 2 * np.pi * f
        return (t.y_at(w, vtune)[0, 0] + t.y_coil(1j * w, 0.0)).imag
    return brentq(im, t.f[0], t.f[-1])


def measure_all(log=print, frequencies: bool = True) -> tuple[CornerParams, Detector, core.Solution]:
    """Every block simulation at the run's corner and sample. frequencies: the buffers' tables at the
    band's ends too (model_agree's band points); model_trim reads the buffers at the drive frequency."""
    law = trim.measure()
    log(f"# trim (DC): LSB {law.lsb() * 1e6:.1f} uA, stage 1 {law.i1[0] * 1e3:.3f} to {law.i1[15] * 1e3:.3f} mA "
        f"(with its Gmc tail), DNL {law.dnl_lsb():.3f} LSB  [{spice.CPU.get('trim', 0):.1f} CPU-s]")
    tk = tank.measure(core.BAND)
    f_res = resonance(tk)
    w = 2 * np.pi * f_res
    y = tk.y_at(w, core.VTUNE)
    log(f"# tanks (AC): at vtune {core.VTUNE} V, {f_res / 1e9:.4f} GHz with the coil: C {y[0, 0].imag / w * 1e15:.1f} "
        f"and {y[1, 1].imag / w * 1e15:.1f} fF, G {y[0, 0].real * 1e3:.4f} and {y[1, 1].real * 1e3:.4f} mS "
        f"(diff), |Y12| {abs(y[0, 1]) * 1e6:.2f} uS  [{spice.CPU.get('tank', 0):.1f} CPU-s]")
    t_p = time.time()
    tab = pairs.measure(f_res)
    log(f"# pairs (transient at {f_res / 1e9:.4f} GHz): {len(tab.amplitude)} amplitudes x {len(tab.ratio)} ratios, "
        f"codes 0 and 15, the tanks' common mode free  [{spice.CPU.get('pairs_0', 0) + spice.CPU.get('pairs_15', 0):.1f} "
        f"CPU-s, {time.time() - t_p:.0f} s wall]")
    p = CornerParams(spice.corner_name(), law, tk, tab)
    sol = core.solve(p, core.CODE1_PIN, core.CODE2_PIN)
    log(f"# steady state at codes {core.CODE1_PIN}/{core.CODE2_PIN}: {sol.f / 1e9:.4f} GHz, A {sol.A1:.3f} and "
        f"{sol.A2:.3f} V, error {sol.err_deg:+.3f} deg")
    r1, r2 = core.ripple(p, core.CODE1_PIN, core.CODE2_PIN, sol.A1, sol.A2)
    log(f"# tanks' 2f common-mode ripple there (pairs' transient): {r1 * 1e3:.2f} and {r2 * 1e3:.2f} mV peak")
    t0 = time.time()
    with ThreadPoolExecutor(max_workers=1) as pool:          # the detector's transient beside the buffers'
        job = pool.submit(detector.measure, sol.A1, sol.f)
        buf = buffers.measure(sol.f, frequencies)
        det = replace(job.result(), buffers=buf)
    one = list(buf.ratio).index(1.0)
    log(f"# buffers (transients, both modes): delay {buf.d_i[one, 0]:.2f} to {buf.d_i[one, -1]:.2f} deg over "
        f"{buf.amplitude[0]:.2f} to {buf.amplitude[-1]:.2f} V at the input; at the steady state's amplitudes "
        f"d_Q - d_I {buf.skew(sol.A1, sol.A2, sol.f):+.3f} deg (test mode {buf.skew_test(sol.A1, sol.A2):+.3f})")
    log(f"# detector (transient): {det.slope[0] * 1e3:.2f} and {det.slope[1] * 1e3:.2f} mV/deg at the comparator, "
        f"offsets {det.offset[0] * 1e3:+.3f} and {det.offset[1] * 1e3:+.3f} mV (flips {det.flip_deg(0):+.3f} and "
        f"{det.flip_deg(1):+.3f} deg), skew {det.skew_deg:+.3f} deg at equal amplitudes  [with the buffers' "
        f"transients at once: {time.time() - t0:.0f} s wall]")
    return p, det, sol


def save(path: Path, p: CornerParams, det: Detector) -> None:
    t, tk = p.pairs, p.tanks
    np.savez(path, corner=p.corner, i1=p.trim.i1, i2=p.trim.i2, f=tk.f, vtune=tk.vtune, y=tk.y,
             z_coil=tk.z_coil, z_coil_dl=tk.z_coil_dl, f_d=t.f_d, amplitude=t.amplitude, ratio=t.ratio,
             y_gm1=t.y_gm1, y_gmc1=t.y_gmc1, y_gm2=t.y_gm2, y_gmc2=t.y_gmc2, ripple=t.ripple,
             det_offset=det.offset, det_slope=det.slope,
             det_slope_filter=det.slope_filter, det_skew=det.skew_deg, det_amp=det.amp,
             **{f"buf_{k}": getattr(det.buffers, k) for k in BUFFER_FIELDS})


def load(path: Path) -> tuple[CornerParams, Detector]:
    d = np.load(path)
    p = CornerParams(str(d["corner"]), trim.TrimLaw(d["i1"], d["i2"]),
                     tank.Tanks(d["f"], d["vtune"], d["y"], d["z_coil"], d["z_coil_dl"]),
                     pairs.PairTable(float(d["f_d"]), d["amplitude"], d["ratio"], d["y_gm1"], d["y_gmc1"], d["y_gm2"],
                                     d["y_gmc2"], d["ripple"]))
    buf = buffers.Buffers(**{k: d[f"buf_{k}"] for k in BUFFER_FIELDS})
    det = Detector(tuple(d["det_offset"]), tuple(d["det_slope"]), float(d["det_slope_filter"]), float(d["det_skew"]),
                   float(d["det_amp"]), replace(buf, f_d=float(buf.f_d)))
    return p, det
