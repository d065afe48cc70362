#!/usr/bin/env python3
"""The error after trim over injected error and detector offset, at one corner (`make model-sweep`).

A command bench of benches/model.toml (signoff sets the corner; the make target runs tt): the
model's block simulations (model/blocks.py), then the production test (model/production.py) at
every injected error from -5 to +5 deg in 0.1 deg steps, each with the detector as simulated and
with OFFSETS draws of an added offset at the comparator's input (normal, sigma SIGMA_MV at the
filter output referred through the measured filter gain, the plan's offset budget; seed SEED).
Writes model_sweep.md in the run folder (the make target copies it to docs/model-sweep.md): the
worst and the distribution of the error left, every miss over LIMIT_DEG, and the rails.
"""
from __future__ import annotations

import datetime
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import blocks, core, production, spice  # noqa: E402

STEP, SPAN = 0.1, 5.0
OFFSETS, SEED = 100, 1
SIGMA_MV = 1.0          # offset sigma at the filter output (architecture, budgets: detector)
LIMIT_DEG = 1.0         # rows trim_model and trim_model_mismatch
COMMAND = "make model-sweep"


def main() -> int:
    p, det, sol = blocks.measure_all(log=lambda s: None)
    inj = np.round(np.arange(-SPAN, SPAN + STEP / 2, STEP), 6)
    rng = np.random.default_rng(SEED)
    # an offset at the filter output reaches the comparator's input through the preamp's gain
    gain_pre = det.slope[0] / det.slope_filter
    draws = rng.normal(0.0, SIGMA_MV * 1e-3, OFFSETS) * gain_pre
    nominal, offsets = [], []
    for x in inj:
        dl = core.dl_for_error(p, float(x))
        plant = production.Plant(p, dl)     # one plant a point: its solves are cached over the draws

        def point(v: float) -> production.Point:
            r, after = production.trial(plant.err, det, v)
            return production.Point(float(x), dl, r.code1, r.code2, r.sat, after, len(r.decisions))
        nominal.append(point(0.0))
        offsets.append([point(float(v)) for v in draws])
    errs = np.array([[q.err_after_deg for q in row] for row in offsets])
    nom = np.array([q.err_after_deg for q in nominal])
    misses = [(q.inj_deg, k, q) for row in offsets for k, q in enumerate(row) if abs(q.err_after_deg) > LIMIT_DEG]
    rails = sum(q.sat for row in offsets for q in row) + sum(q.sat for q in nominal)
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True,
                            cwd=spice.ROOT).stdout.strip() or "unknown"
    sd = det.slope_filter * 1e3
    out = [
        "# The model's error after trim: injected error and detector offset",
        "",
        f"Made by `{COMMAND}` (model/sweep.py through `signoff sim benches/model.toml sweep --corner "
        f"{os.environ.get('SIGNOFF_CORNER', '?')}`), commit {commit}, {datetime.date.today().isoformat()}; "
        f"corner {p.corner}, no mismatch in the block simulations.",
        "",
        f"Block simulations: steady state at codes {core.CODE1_PIN}/{core.CODE2_PIN} {sol.f / 1e9:.4f} GHz, "
        f"A {sol.A1:.3f} V, error {sol.err_deg:+.3f} deg; detector {det.slope[0] * 1e3:.2f} and "
        f"{det.slope[1] * 1e3:.2f} mV/deg at the comparator ({sd:.2f} mV/deg at the filter), flips "
        f"{det.flip_deg(0):+.3f} and {det.flip_deg(1):+.3f} deg, buffers' skew {det.skew_deg:+.3f} deg; "
        f"trim DNL {p.trim.dnl_lsb():.3f} LSB.",
        "",
        f"Injected error -{SPAN:g} to +{SPAN:g} deg in {STEP:g} deg steps ({len(inj)} points), each converted "
        f"to stage 1's coil error by the model's solve; the controller's search (model/search.py); the "
        f"error left at the macro outputs.",
        "",
        "| case | points | worst abs error (deg) | mean | 99th percentile of abs | over "
        f"{LIMIT_DEG:g} deg | rails |",
        "|---|---|---|---|---|---|---|",
        f"| detector as simulated | {len(nom)} | {np.abs(nom).max():.3f} | {nom.mean():+.3f} | "
        f"{np.percentile(np.abs(nom), 99):.3f} | {int((np.abs(nom) > LIMIT_DEG).sum())} | "
        f"{sum(q.sat for q in nominal)} |",
        f"| + offset draws ({OFFSETS}, sigma {SIGMA_MV:g} mV at the filter = {SIGMA_MV / sd:.3f} deg, seed {SEED}) | "
        f"{errs.size} | {np.abs(errs).max():.3f} | {errs.mean():+.3f} | {np.percentile(np.abs(errs), 99):.3f} | "
        f"{len(misses)} | {rails - sum(q.sat for q in nominal)} |",
        "",
    ]
    if misses:
        out += [f"Misses (|error after| over {LIMIT_DEG:g} deg), first 40:", "",
                "| injected (deg) | draw | offset (deg at the filter) | code1 | code2 | sat | error after (deg) |",
                "|---|---|---|---|---|---|---|"]
        for x, k, q in misses[:40]:
            out.append(f"| {x:+.1f} | {k} | {draws[k] / gain_pre * 1e3 / sd:+.3f} | {q.code1} | {q.code2} | "
                       f"{int(q.sat)} | {q.err_after_deg:+.3f} |")
    else:
        out.append(f"No miss: every point and draw ends within {LIMIT_DEG:g} deg.")
    out += ["", "Not modelled: the comparator's own offset, noise, the varactors' large-signal capacitance, "
            "the oscillator's settling between decisions."]
    (spice.env()[2] / "model_sweep.md").write_text("\n".join(out) + "\n")
    print(f"sweep_worst_deg = {np.abs(errs).max():.4f}")
    print(f"sweep_misses = {len(misses)}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimError, RuntimeError, ValueError) as e:
        print(f"sweep: FAILED: {e}", file=sys.stderr)
        sys.exit(1)
