#!/usr/bin/env python3
"""model_trim — the controller's search on the model, over injected tank mismatch (command bench).

Rows trim_model and trim_model_mismatch (figure resid_deg) and trim_rails (rail_points); the
trim law's DC (row trim_dnl) is its own bench, benches/trimdc.py, and shows here as a comment.
Runs at the corner and sample that signoff sets: the model's block simulations of the project's
own cells (model/blocks.py: DC of the core's tails, AC of the tanks and the coil, a driven transient
of the core, transients of the buffers and the detector chain), then:
  - both modes at the pin codes: steady state, and the small-signal growth rate of each and their
    ratio (design review R3);
  - over injected errors from -5 to +5 deg (21 points, each converted to stage 1's coil error by
    the model's own solve at this corner), the controller's search (model/search.py) with the
    comparator's bit = [offset + slope * error > 0] in each Q polarity (the detector as measured);
    resid_deg = the worst |error after the search| at the macro outputs; rail_points = points
    whose final pair of searches ended on a rail (sat).
Not modelled: the comparator's own offset, noise, the oscillator's settling between decisions, the
tanks' harmonics and their large-signal capacitance (model/pairs.py, model/tank.py).
Exit 1 when a simulation fails or prints no value.
"""
from __future__ import annotations

import resource
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import blocks, core, production, spice  # noqa: E402


def modes(p, sol_lag) -> None:
    """Both modes at the pin codes: small-signal growth rates, and the steady state of the other mode.
    The mode with Q leading lies below the tanks' resonance f_r, the design's above it: its search
    starts from f_r^2 / f of the design's mode."""
    c1, c2 = core.CODE1_PIN, core.CODE2_PIN
    f_r = blocks.resonance(p.tanks)
    g_lag, f1, r1 = core.growth_rate(p, c1, c2, sol_lag.f)
    g_lead, f2, r2 = core.growth_rate(p, c1, c2, f_r ** 2 / f1)
    for name, g, f, r in (("lags", g_lag, f1, r1), ("leads", g_lead, f2, r2)):
        print(f"# small signal, mode with Q {name}: {g / 1e9:+.4f} /ns at {f / 1e9:.4f} GHz, "
              f"V2/V1 at {np.degrees(np.angle(r)):+.1f} deg")
    if abs(np.degrees(np.angle(r1)) + 90) > 30 or abs(np.degrees(np.angle(r2)) - 90) > 30:
        raise RuntimeError("growth rates: the two roots are not the two modes (Q lagging, Q leading)")
    guess = core.Solution(f_r ** 2 / sol_lag.f, np.pi / 2, -180.0, sol_lag.A1, sol_lag.A2)
    try:
        lead = core.solve(p, c1, c2, mode="lead", guess=guess)
        print(f"# steady state, mode with Q leading: {lead.f / 1e9:.4f} GHz, A {lead.A1:.3f} and {lead.A2:.3f} V, "
              f"theta_2 {np.degrees(lead.theta2):+.2f} deg")
    except RuntimeError as e:
        print(f"# steady state, mode with Q leading: not found ({e})")
    print(f"growth_lag_per_ns = {g_lag / 1e9:.4f}")
    print(f"growth_lead_per_ns = {g_lead / 1e9:.4f}")
    print(f"growth_ratio = {g_lag / g_lead:.3f}" if g_lead > 0 else
          "# growth_ratio: the mode with Q leading decays from rest (rate <= 0), the design's grows")


def main() -> int:
    t0 = time.process_time()
    print(f"# model_trim at {spice.corner_name()}")
    p, det, sol = blocks.measure_all(frequencies=False)
    blocks.save(spice.env()[2] / "model_params.npz", p, det)
    modes(p, sol)
    pts = production.sweep(p, det)
    print("# inj_deg   dl        code1 code2 sat  err_after_deg  decisions")
    for q in pts:
        print(f"# {q.inj_deg:+6.2f}  {q.dl:+.5f}   {q.code1:3d}   {q.code2:3d}  {int(q.sat)}   {q.err_after_deg:+7.3f}"
              f"        {q.decisions}")
    folder = spice.env()[2]
    # series for the datasheet: the error left against the injected error, and the error against
    # stage 1's code (stage 2 at its pin code, no injected error), both at the macro outputs
    (folder / "after_trim.csv").write_text(
        "inject_deg,resid_deg\n" + "".join(f"{q.inj_deg:.3f},{q.err_after_deg:.4f}\n" for q in pts))
    (folder / "quad_vs_code.csv").write_text("code1,err_deg\n" + "".join(
        f"{c},{det.out_deg(core.solve(p, c, core.CODE2_PIN, guess=sol)):.4f}\n" for c in range(16)))
    resid = max(abs(q.err_after_deg) for q in pts)
    print(f"resid_deg = {resid:.4f}")
    print(f"rail_points = {sum(q.sat for q in pts)}")
    print(f"dl_3deg = {core.dl_for_error(p, 3.0):.6f}")
    sims = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"# model_trim CPU: {sims.ru_utime + sims.ru_stime:.1f} s in ngspice, {time.process_time() - t0:.1f} s in Python")
    return 0


if __name__ == "__main__":
    spice.exit_with("model_trim", main)
