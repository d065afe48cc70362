#!/usr/bin/env python3
"""Writes docs/datasheet.md's generated blocks and its curves (docs/plots/ds_*.png) from a sign-off run's
records and the curve runs of benches/curves.toml (`make datasheet`).

    datasheet.py table RUN [--config C] [--describe TEXT] [--doc D] [--block NAME]
        the rows of one configuration's run: RUN/spec/table.md and RUN/spec/values.csv, with each row's
        margin and what its figure comes from (model, logic, schematic or extracted core)
    datasheet.py all --run RUN --core CORE_RUN --curves CURVES [--model M] [--model-note T] [--describe T]
                     [--core-describe T]
        both tables, the power by block, and every curve with its caption

Each block sits between `<!-- datasheet NAME: ... -->` and `<!-- end of datasheet NAME -->` in the doc.
Records: RUN (a run of signoff/welquad.toml) gives table.md, values.csv, spec/quad/*/run.log (the output
swing), spec/pnoise/*/run.log and spec/power/tt/run.log; CORE_RUN (signoff/wq_core.toml) its table;
CURVES/SET (make curves: each set one signoff sim of benches/curves.toml with --out that folder) the
curves, with CURVES/SET.run (the command, commit and date that make curves wrote at its start) and
CURVES/SET.rc (its exit status). A record that is missing, unparsed or from a failed run is an
error (exit 1), listed on stderr.
The model's series are optional, from the model_trim bench's run folder at tt (M, by default
RUN/spec/model_trim/tt): M/quad_vs_code.csv (columns code1,err_deg: the model's error against stage 1's
code with stage 2 at its pin code, tt, no mismatch) and M/after_trim.csv (inject_deg,resid_deg: the error left by the
controller's search over injected tank mismatch); the model note (T) names the run that wrote them, and
without it the captions name the folder. When a file is absent the script prints a note, the
curve is drawn without the series (or, for the after-trim curve, not drawn) and its caption says so.
"""
from __future__ import annotations

import argparse
import csv
import datetime
import os
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import curve_records  # noqa: E402
import figures  # noqa: E402
from figures import BenchError  # noqa: E402

# The specification's band (MHz) and the architecture's output level (mV peak differential, no row)
BAND_MHZ = (2400.0, 2483.5)
OUT_AIM_MV = 550.0
# The sets of curve runs that `make curves` runs (each one signoff sim into CURVES/SET) and their benches
SETS = {"det": "curve_det", "power": "curve_power", "startup": "curve_startup", "quad": "quad",
        "tune_tt": "curve_tune", "tune_fast": "curve_tune", "tune_cold": "curve_tune"}
TUNE_CORNERS = ("tt", "fast", "cold")
STARTUP_CORNERS = ("tt", "cold")
TUNE_BANDS = range(8)
QUAD_CODES = range(16)
# stage 2's code in the quad curve: the production test's pin code (benches/top.sp), as in the model's series
QUAD_CODE2 = 7
SIGNOFF_CORNERS = ("tt", "slow", "fast", "cold")
# the supply of the typical corner (V), at which the power table turns currents into power
VDD_TT = 1.2


class Missing(Exception):
    """A record that the datasheet needs is missing, unparsed or from a failed run."""


# ---------------------------------------------------------------- the rows

def config_rows(config: Path) -> list[dict]:
    """The [[spec]] rows of a sign-off configuration and of the files it includes."""
    data = tomllib.loads(config.read_text())
    rows = list(data.get("spec", []))
    for inc in ([data["include"]] if isinstance(data.get("include"), str) else data.get("include", [])):
        rows = config_rows(ROOT / inc) + rows
    return rows


def config_benches(config: Path) -> dict[str, dict]:
    data = tomllib.loads(config.read_text())
    return {b["name"]: b for b in data.get("bench", [])}


def read_table(path: Path) -> list[dict]:
    """spec/table.md as written by signoff: one dict a row, by the header's names."""
    if not path.is_file():
        raise Missing(f"{path}: missing")
    lines = [ln.strip() for ln in path.read_text().splitlines() if ln.strip().startswith("|")]
    if len(lines) < 2:
        raise Missing(f"{path}: no table")
    head = [c.strip() for c in lines[0].strip("|").split("|")]
    if head != ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]:
        raise Missing(f"{path}: unexpected header {head}")
    if not set(lines[1].replace("|", "").strip()) <= {"-", " "}:
        raise Missing(f"{path}: no separator line under the header")
    rows = []
    for ln in lines[2:]:
        # a cell may hold an escaped pipe (\|, as in "|step - mean step|"), which does not end it
        cells = [c.strip() for c in re.split(r"(?<!\\)\|", ln.strip()[1:-1])]
        if len(cells) != len(head):
            raise Missing(f"{path}: a row with {len(cells)} cells: {ln!r}")
        rows.append(dict(zip(head, cells)))
    if not rows:
        raise Missing(f"{path}: no rows")
    return rows


def read_values(path: Path) -> list[dict]:
    if not path.is_file():
        raise Missing(f"{path}: missing")
    with path.open() as f:
        reader = csv.DictReader(f)
        if reader.fieldnames != ["row", "where", "value", "unit", "netlist"]:
            raise Missing(f"{path}: unexpected columns {reader.fieldnames}")
        return list(reader)


def parse_limit(text: str) -> tuple[str, float]:
    m = re.fullmatch(r"(at most|at least) (\S+)", text)
    if not m:
        raise Missing(f"limit {text!r} not understood")
    return ("max" if m.group(1) == "at most" else "min"), float(m.group(2))


def margin(limit: str, worst: str) -> float | None:
    """How far the worst figure lies inside its limit (negative: outside); None when not measured."""
    if worst == "":
        return None
    kind, bound = parse_limit(limit)
    value = float(worst)
    return bound - value if kind == "max" else value - bound


def fmt(x: float) -> str:
    return f"{x:.4g}"


EXTRACTED_MARK = "extracted by"


def source(row: dict, benches: dict[str, dict], run: Path) -> str:
    """What a row's figure comes from: the model, the logic, the flow, or the netlists that its bench's runs
    simulated, read from each run folder's cells.spice (signoff heads an extracted cell `* NAME, extracted
    by ...`): the extracted core with the other blocks schematic, or schematics alone."""
    bench = row["figure"].split(".")[0]
    if bench.startswith("model"):
        return "model"
    if bench == "logic":
        return "logic simulation (Icarus)"
    if bench == "flow":
        return "routed controller (flow)"
    if bench not in benches:
        return "not built"
    cells = sorted((run / "spec" / bench).glob("*/cells.spice"))
    if not cells:
        return "not run" if "deck" in benches[bench] else "command"
    if any(EXTRACTED_MARK in c.read_text() for c in cells):
        return "extracted core, other blocks schematic"
    return "schematic"


def table_block(run: Path, config: Path, describe: str) -> str:
    table = read_table(run / "spec" / "table.md")
    values = read_values(run / "spec" / "values.csv")
    rows = config_rows(config)
    benches = config_benches(config)
    by_about: dict[str, dict] = {}
    for r in rows:
        by_about.setdefault(r.get("about", r["name"]), r)
    out = ["| Row | Limit | Worst | Unit | Where | Margin | Runs | From | Status |", "|---|---|---|---|---|---|---|---|---|"]
    for t in table:
        spec = by_about.get(t["Row"].replace("\\|", "|"))
        if spec is None:
            raise Missing(f"{run}: table row {t['Row']!r} is no row of {config}")
        runs = sum(v["row"] == spec["name"] for v in values)
        m = margin(t["Limit"], t["Worst"])
        if m is None:
            worst, where, mtext, status = "not measured", "", "", t["Status"] or "not measured"
        else:
            worst, where, mtext, status = t["Worst"], t["Where"], fmt(m), t["Status"]
        if spec.get("stretch"):
            status += "; a stretch row: gates nothing"
        out.append(f"| {t['Row']} | {t['Limit']} | {worst} | {t['Unit']} | {where} | {mtext} | {runs or ''} | "
                   f"{source(spec, benches, run)} | {status} |")
    return f"From {describe}.\n\n" + "\n".join(out)


def default_describe(run: Path) -> str:
    table = run / "spec" / "table.md"
    when = datetime.datetime.fromtimestamp(table.stat().st_mtime, datetime.timezone.utc).date() if table.exists() else "?"
    return f"the records in `{run}` (spec/table.md of {when})"


# ---------------------------------------------------------------- the doc's blocks

def markers(name: str) -> tuple[str, str]:
    return (f"<!-- datasheet {name}: written by benches/datasheet.py; do not edit -->",
            f"<!-- end of datasheet {name} -->")


def write_block(doc: Path, name: str, body: str) -> None:
    begin, end = markers(name)
    text = doc.read_text()
    if text.count(begin) != 1 or text.count(end) != 1:
        raise Missing(f"{doc} lacks one pair of markers for {name}")
    head, rest = text.split(begin)
    _, tail = rest.split(end)
    doc.write_text(f"{head}{begin}\n{body.strip()}\n{end}{tail}")


# ---------------------------------------------------------------- records of the runs

def read_log(path: Path) -> str:
    if not path.is_file():
        raise Missing(f"{path}: missing")
    return path.read_text()


def printed(text: str, name: str, where: Path) -> float:
    """The value of a deck's `name = number` line (the last, as signoff judges each)."""
    vals = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.M)
    if not vals:
        raise Missing(f"{where}: no {name} line")
    try:
        return float(vals[-1])
    except ValueError:
        raise Missing(f"{where}: {name} = {vals[-1]!r} is not a number") from None


def curve_run(curves: Path, name: str) -> tuple[Path, str]:
    """A set of curve runs' folder of records (CURVES/SET/spec/BENCH, one folder a corner and swept value)
    and its note (the command, commit and date that make curves wrote at its start), after checking that
    make curves recorded it as finished with exit status 0 (CURVES/SET.rc)."""
    note, rc = curves / f"{name}.run", curves / f"{name}.rc"
    if not note.is_file() or not rc.is_file():
        raise Missing(f"{curves}: no finished run of the set {name} ({note.name}, {rc.name})")
    if rc.read_text().strip() != "0":
        raise Missing(f"{curves}: the run of the set {name} exited {rc.read_text().strip()}")
    folder = curves / name / "spec" / SETS[name]
    if not folder.is_dir():
        raise Missing(f"{folder}: missing")
    return folder, note.read_text().strip()


def swept(folder: Path, corner: str, param: str, values, rest: str = "") -> dict[int, str]:
    """The logs of a run swept with --at PARAM=... (signoff names each CORNER_PARAM_VALUE, followed by
    _NAME_VALUE for each further --at: rest)."""
    return {v: read_log(folder / f"{corner}_{param}_{float(v):.1f}{rest}" / "run.log") for v in values}


def corner_of(where: str) -> str:
    return where.split("_")[0]


def least_by_corner(values: list[tuple[str, float]]) -> dict[str, float]:
    """The least value at each corner, from (run folder name, value) pairs such as ("cold_sample_8", 294)."""
    out: dict[str, float] = {}
    for name, v in values:
        c = corner_of(name)
        out[c] = min(out.get(c, v), v)
    return out


# ---------------------------------------------------------------- plots

def plt_setup():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 8, "axes.grid": True, "grid.alpha": 0.3, "savefig.dpi": 100})
    return plt


def save(fig, path: Path, dpi: int = 100) -> None:
    fig.tight_layout()
    fig.savefig(path, dpi=dpi)
    import matplotlib.pyplot as plt
    plt.close(fig)
    print(f"datasheet: wrote {path} ({path.stat().st_size // 1024} kB)")


def read_model(path: Path, cols: tuple[str, str]) -> list[tuple[float, float]] | None:
    """A model series, or None (with a printed note) when the model has not written it."""
    if not path.is_file():
        print(f"datasheet: note: {path} is absent: the model's series is left out")
        return None
    with path.open() as f:
        reader = csv.DictReader(f)
        if reader.fieldnames is None or not set(cols) <= set(reader.fieldnames):
            raise Missing(f"{path}: expected columns {cols}, got {reader.fieldnames}")
        try:
            pts = [(float(r[cols[0]]), float(r[cols[1]])) for r in reader]
        except ValueError as err:
            raise Missing(f"{path}: {err}") from None
    if not pts:
        raise Missing(f"{path}: no points")
    return sorted(pts)


def tune_row_records(run: Path, corner: str) -> dict[tuple[int, float], float]:
    """The tune bench's frequencies (band, vtune) -> MHz in a sign-off run, at one corner."""
    log = run / "spec" / "tune" / corner / "run.log"
    try:
        recs = figures.records(read_log(log), "tune")
    except BenchError as err:
        raise Missing(f"{log}: {err}") from None
    if not recs:
        raise Missing(f"{log}: no tune records")
    return {(int(r["band"]), round(r["vtune"], 6)): r["f_mhz"] for r in recs}


def plot_tune(curves: Path, run: Path, plots: Path) -> str:
    plt = plt_setup()
    fig, axes = plt.subplots(1, len(TUNE_CORNERS), figsize=(9, 3.2), sharey=True)
    notes, unsettled, leading, agree = [], 0, 0, 0.0
    low_moves, high_moves = [], []  # each code's frequency change from 0.2 to 0.6 V and from 0.6 to 1.0 V
    for ax, corner in zip(axes, TUNE_CORNERS):
        folder, note = curve_run(curves, f"tune_{corner}")
        notes.append(note)
        logs = swept(folder, corner, "band", TUNE_BANDS)
        row = tune_row_records(run, corner)
        ax.axhspan(*BAND_MHZ, color="tab:green", alpha=0.12, lw=0)
        ax.axvspan(0.2, 1.0, color="0.5", alpha=0.07, lw=0)
        for band in TUNE_BANDS:
            try:
                pts = curve_records.tune_points(logs[band])
            except BenchError as err:
                raise Missing(f"curve_tune at {corner}, band {band}: {err}") from None
            if any(p["band"] != band for p in pts):
                raise Missing(f"curve_tune at {corner}: the run of band {band} printed another band code")
            at = {round(p["vtune"], 6): p["f_mhz"] for p in pts}
            low_moves.append(at[0.6] - at[0.2])
            high_moves.append(at[1.0] - at[0.6])
            for p in pts:
                if (band, round(p["vtune"], 6)) in row:
                    agree = max(agree, abs(p["f_mhz"] - row[(band, round(p["vtune"], 6))]))
            v = [p["vtune"] for p in pts]
            f = [p["f_mhz"] for p in pts]
            line, = ax.plot(v, f, "-", lw=1, label=f"{band}")
            for p in pts:
                ok = p["settled"] and not figures.leads(p["q_lag_deg"])
                unsettled += not p["settled"]
                leading += figures.leads(p["q_lag_deg"])
                ax.plot(p["vtune"], p["f_mhz"], "o" if ok else "x", ms=3, color=line.get_color(),
                        mfc=line.get_color() if ok else "none")
        ax.set_title(corner)
        ax.set_xlabel("vtune (V)")
    axes[0].set_ylabel("frequency (MHz)")
    axes[-1].legend(title="band", fontsize=6, title_fontsize=6, loc="center left", bbox_to_anchor=(1.02, 0.5))
    save(fig, plots / "ds_tune.png", dpi=85)
    extra = []
    if unsettled:
        extra.append(f"{unsettled} points (x) whose two windows differ by more than 1 MHz or 2% of swing")
    if leading:
        extra.append(f"{leading} points (x) with Q leading I")
    return (f"Tuning curves of every band code, middle trim codes, the extracted core: frequency at the outputs against "
            f"vtune (grey: the specification's 0.2 to 1.0 V; green: 2400 to 2483.5 MHz). The points at 0.2 and 1.0 V "
            f"read within {agree:.2f} MHz of the tune row's records in the sign-off run. Over the codes and corners the "
            f"frequency moves by {min(low_moves):.0f} to {max(low_moves):.0f} MHz from 0.2 to 0.6 V and by "
            f"{min(high_moves):+.0f} to {max(high_moves):+.0f} MHz from 0.6 to 1.0 V. "
            f"{'; '.join(notes)}"
            + (f". Marked: {'; '.join(extra)}" if extra else ". Every point settled, Q lagging I") + ".")


def plot_quad(curves: Path, model: Path, plots: Path, model_note: str | None = None) -> str:
    plt = plt_setup()
    folder, note = curve_run(curves, "quad")
    logs = swept(folder, "tt", "c1", QUAD_CODES, f"_c2_{float(QUAD_CODE2):.1f}")
    codes, errs, freqs = [], [], []
    for c in QUAD_CODES:
        try:
            r = figures.quad(logs[c])
        except BenchError as err:
            raise Missing(f"quad at tt, c1 = {c}: {err}") from None
        codes.append(c)
        errs.append(r["err_deg"])
        freqs.append(r["f_mhz"])
    fig, ax = plt.subplots(figsize=(5, 3.2))
    ax.plot(codes, errs, "o-", ms=3, label="transistors (extracted core)")
    series = read_model(model / "quad_vs_code.csv", ("code1", "err_deg"))
    if series:
        ax.plot([p[0] for p in series], [p[1] for p in series], "s--", ms=3, label="model")
    ax.axhline(0, color="k", lw=0.6)
    ax.set_xlabel(f"stage 1 trim code (stage 2 at {QUAD_CODE2})")
    ax.set_ylabel("quadrature error (deg)")
    ax.legend(fontsize=7)
    save(fig, plots / "ds_quad_code.png")
    lsb = (errs[-1] - errs[0]) / (codes[-1] - codes[0])
    steps = [b - a for a, b in zip(errs, errs[1:])]
    return (f"Quadrature error at the outputs against stage 1's trim code, stage 2 at {QUAD_CODE2} (the production test's "
            f"pin code), at quad.sp's band code and vtune ({min(freqs):.0f} to {max(freqs):.0f} MHz over the codes), tt, no "
            f"mismatch, no injected error: "
            f"{errs[0]:.2f} deg at code 0 to {errs[-1]:.2f} deg at code 15, {lsb:.3f} deg a code on average, each "
            f"step from {min(steps, key=abs):.3f} to {max(steps, key=abs):.3f} deg. "
            f"The sign-off's benches/quad.sp: {note}. "
            + (f"The model's series: the quad_vs_code.csv of {model_note or model}." if series else
               "The model's series is not drawn: the model has not written its quad_vs_code.csv."))


def plot_after_trim(model: Path, plots: Path, model_note: str | None = None) -> str:
    series = read_model(model / "after_trim.csv", ("inject_deg", "resid_deg"))
    if not series:
        return ("The error left by the controller's search against injected tank mismatch of -5 to +5 deg is the "
                "model's curve (rows trim_model and trim_model_mismatch); it is not drawn: the model has not written "
                "its after_trim.csv.")
    plt = plt_setup()
    fig, ax = plt.subplots(figsize=(5, 3.2))
    ax.plot([p[0] for p in series], [p[1] for p in series], "o-", ms=3, label="model")
    ax.axhline(1, color="r", lw=0.8, ls="--", label="limit 1 deg")
    ax.axhline(-1, color="r", lw=0.8, ls="--")
    ax.set_xlabel("injected error before trim (deg)")
    ax.set_ylabel("error after trim (deg)")
    ax.legend(fontsize=7)
    save(fig, plots / "ds_after_trim.png")
    return ("![The error left by the controller's search against injected tank mismatch (model)](plots/ds_after_trim.png)"
            "\n\nError left by the controller's search against injected tank mismatch, at tt (the model, rows "
            f"trim_model and trim_model_mismatch), from the model's "
            + (f"after_trim.csv of {model_note}." if model_note else f"{model / 'after_trim.csv'}."))


def plot_det(curves: Path, plots: Path) -> str:
    plt = plt_setup()
    folder, note = curve_run(curves, "det")
    try:
        pts = curve_records.det_points(read_log(folder / "tt" / "run.log"))
    except BenchError as err:
        raise Missing(f"curve_det at tt: {err}") from None
    fig, axes = plt.subplots(1, 2, figsize=(8, 3.0))
    unsettled = 0
    for ax, key, what in zip(axes, ("filt_mv", "pre_mv"), ("filter output fp - fn", "comparator input pp - pn")):
        for inv in (0, 1):
            e = [p["e_deg"] for p in pts[inv]]
            v = [p[key] for p in pts[inv]]
            ax.plot(e, v, "o-" if inv == 0 else "s--", ms=3, label=f"inv = {inv}")
        ax.axhline(0, color="k", lw=0.6)
        ax.axvline(0, color="k", lw=0.6)
        ax.set_xlabel("phase error at the buffer inputs (deg)")
        ax.set_ylabel(f"{what} (mV)")
        ax.legend(fontsize=7)
    unsettled = sum(not p["settled"] for inv in (0, 1) for p in pts[inv])
    save(fig, plots / "ds_detector.png")
    span = curve_records.DET_E[-1] - curve_records.DET_E[0]
    g = {inv: (pts[inv][-1]["filt_mv"] - pts[inv][0]["filt_mv"]) / span for inv in (0, 1)}
    gc = {inv: (pts[inv][-1]["pre_mv"] - pts[inv][0]["pre_mv"]) / span for inv in (0, 1)}
    zero = {inv: next(p for p in pts[inv] if p["e_deg"] == 0) for inv in (0, 1)}
    return (f"The detector's output against the phase error in each Q polarity, tt, no mismatch: the filter's output "
            f"and the comparator's input (the comparator at rest), mean of the last 10 ns of each 1 deg step. Mean "
            f"slope over -4 to +4 deg at the filter {g[0]:.2f} mV/deg (inv = 0) and {g[1]:.2f} mV/deg (inv = 1), at the "
            f"comparator's input {gc[0]:.1f} and {gc[1]:.1f} mV/deg; at e = 0 the filter reads {zero[0]['filt_mv']:.3f} "
            f"and {zero[1]['filt_mv']:.3f} mV; "
            + (f"{unsettled} steps not settled to 0.1 deg. " if unsettled else "every step settled to 0.1 deg. ")
            + f"benches/curve_det.sp (detsign.sp's drive): {note}.")


def plot_startup(curves: Path, run: Path, plots: Path) -> str:
    plt = plt_setup()
    fig, ax = plt.subplots(figsize=(5, 3.2))
    t90s = []
    folder, note = curve_run(curves, "startup")
    for corner in STARTUP_CORNERS:
        try:
            r = curve_records.startup_points(read_log(folder / corner / "run.log"))
        except BenchError as err:
            raise Missing(f"curve_startup at {corner}: {err}") from None
        t = [x - r["ten_ns"] for x in r["t_ns"]]
        line, = ax.plot(t, r["amp_mv"], lw=1, label=f"{corner}: t90 {r['t90_ns']:.1f} ns")
        ax.axvline(r["t90_ns"], color=line.get_color(), lw=0.6, ls=":")
        log = run / "spec" / "startup" / corner / "run.log"
        try:
            first = [s for s in figures.records(read_log(log), "startup") if s.get("seed") == 1]
        except BenchError as err:
            raise Missing(f"{log}: {err}") from None
        if len(first) != 1 or "t90_ns" not in first[0]:
            raise Missing(f"{log}: no record of seed 1")
        t90s.append(f"{r['t90_ns']:.1f} ns at {corner} (the startup bench's record in the sign-off run: "
                    f"{first[0]['t90_ns']:.1f} ns)")
    ax.set_xlabel("time after en (ns)")
    ax.set_ylabel("stage 1 tank, peak differential (mV)")
    ax.legend(fontsize=7)
    save(fig, plots / "ds_startup.png")
    return (f"Start-up: stage 1's amplitude (largest differential tank voltage in each 1 ns) after enable, from the "
            f"startup bench's first noise record, band 3, vtune 0.6 V; t90 {', '.join(t90s)} (row startup: at most "
            f"150 ns). benches/curve_startup.sp: {note}.")


def plot_swing(run: Path, describe: str, plots: Path) -> str:
    plt = plt_setup()
    folder = run / "spec" / "quad"
    if not folder.is_dir():
        raise Missing(f"{folder}: missing")
    by_corner: dict[str, list[float]] = {}
    for d in sorted(folder.iterdir()):
        if not d.is_dir():
            continue
        try:
            r = figures.quad(read_log(d / "run.log"))
        except BenchError as err:
            raise Missing(f"quad record {d.name}: {err}") from None
        by_corner.setdefault(corner_of(d.name), []).append(r["out_swing_mv"])
    missing = [c for c in SIGNOFF_CORNERS if c not in by_corner]
    if missing:
        raise Missing(f"{folder}: no quad records at {missing}")
    fig, ax = plt.subplots(figsize=(5, 3.2))
    for k, c in enumerate(SIGNOFF_CORNERS):
        v = by_corner[c]
        ax.plot([k] * len(v), v, "o", ms=3, alpha=0.7)
    ax.axhline(OUT_AIM_MV, color="r", lw=0.8, ls="--", label="architecture's aim 550 mV (no row)")
    ax.set_xticks(range(len(SIGNOFF_CORNERS)), SIGNOFF_CORNERS)
    ax.set_ylabel("output swing, peak differential (mV)")
    ax.legend(fontsize=7)
    save(fig, plots / "ds_out_swing.png")
    least = least_by_corner([(c, v) for c, vs in by_corner.items() for v in vs])
    low = ", ".join(f"{least[c]:.0f} mV at {c}" for c in SIGNOFF_CORNERS)
    n = sum(len(v) for v in by_corner.values())
    return (f"Output swing (the smaller of out_ip/out_in and out_qp/out_qn, peak differential into 150 fF a side) "
            f"at each corner, each point one mismatch sample of the quad row ({n} records): least {low}. "
            f"From the quad records of {describe}.")


def plot_pnoise(run: Path, describe: str, plots: Path) -> str:
    plt = plt_setup()
    folder = run / "spec" / "pnoise"
    if not folder.is_dir():
        raise Missing(f"{folder}: missing")
    l1m = {}
    for d in sorted(folder.iterdir()):
        if d.is_dir():
            l1m[d.name] = printed(read_log(d / "run.log"), "l1m_dbc", d / "run.log")
    missing = [c for c in SIGNOFF_CORNERS if c not in l1m]
    if missing:
        raise Missing(f"{folder}: no pnoise records at {missing}")
    fig, ax = plt.subplots(figsize=(5, 3.2))
    offsets = [10 ** (5 + k / 10) for k in range(21)]
    for c in SIGNOFF_CORNERS:
        ax.semilogx(offsets, [l1m[c] - 20 * __import__("math").log10(f / 1e6) for f in offsets], lw=1,
                    label=f"{c}: {l1m[c]:.1f} dBc/Hz at 1 MHz")
    ax.plot([1e6], [-110], "rv", label="stretch goal -110 dBc/Hz")
    ax.set_xlabel("offset (Hz)")
    ax.set_ylabel("L (dBc/Hz), ESTIMATE")
    ax.set_title("ESTIMATE from .noise and Leeson's form (1/f^2 only)", fontsize=8)
    ax.legend(fontsize=6)
    save(fig, plots / "ds_pnoise.png")
    return ("Phase noise, an ESTIMATE: not a periodic noise analysis (ngspice has none). The pnoise bench's figure at "
            "1 MHz (tank current noise from .noise, tank Q and amplitude in Leeson's form) drawn as a 1/f^2 line "
            "through it; flicker noise's upconversion is not in it. " + f"From the pnoise records of {describe}.")


def power_block(run: Path, curves: Path) -> str:
    total_log = run / "spec" / "power" / "tt" / "run.log"
    on_mw = printed(read_log(total_log), "on_mw", total_log)
    folder, note = curve_run(curves, "power")
    try:
        cur = curve_records.power_currents(read_log(folder / "tt" / "run.log"))
    except BenchError as err:
        raise Missing(f"curve_power at tt: {err}") from None
    names = {"bias": "bias (wq_bias)", "osc": "oscillator (wq_core, both wq_tank and wq_ind)",
             "buf": "output buffers (two wq_buf)", "det": "test path (wq_mux, wq_mix, wq_pre, wq_comp)"}
    macro = sum(cur[k] for k in names)
    lines = ["| Block | Current (mA) | Power at 1.2 V (mW) | Share |", "|---|---|---|---|"]
    for k, what in names.items():
        lines.append(f"| {what} | {cur[k]:.3f} | {cur[k] * VDD_TT:.2f} | {cur[k] / macro:.0%} |")
    lines.append(f"| the macro, enabled, test mode running | {macro:.3f} | {macro * VDD_TT:.2f} | 100% |")
    lines.append(f"| the bench's own kit cells (clock buffer, output load), not the macro | {cur['bench']:.3f} | "
                 f"{cur['bench'] * VDD_TT:.2f} | |")
    return ("\n".join(lines) + f"\n\nEach block's supply current at tt, enabled, with every block on (band 7, codes 8 and "
            f"7, test_en = 1, the comparator clocked at 25 MHz): benches/curve_power.sp, {note}. "
            f"The power bench's figure (row power_enabled), which includes the bench's kit cells on the same supply: "
            f"{on_mw:.2f} mW, against {(macro + cur['bench']) * VDD_TT:.2f} mW here.")


# ---------------------------------------------------------------- main

def run_all(a) -> list[str]:
    """Every block and curve; returns the list of failures (each a missing or unparsed record)."""
    doc, plots = Path(a.doc), Path(a.plots)
    run, core, curves = Path(a.run), Path(a.core), Path(a.curves)
    model = Path(a.model) if a.model else run / "spec" / "model_trim" / "tt"
    failures = []
    steps = [
        ("rows-welquad", lambda: table_block(run, ROOT / "signoff" / f"{run.name}.toml",
                                             a.describe or default_describe(run))),
        ("rows-wq_core", lambda: table_block(core, ROOT / "signoff" / f"{core.name}.toml",
                                             a.core_describe or default_describe(core))),
        ("power", lambda: power_block(run, curves)),
        ("curve-tune", lambda: plot_tune(curves, run, plots)),
        ("curve-quad", lambda: plot_quad(curves, model, plots, a.model_note)),
        ("curve-after-trim", lambda: plot_after_trim(model, plots, a.model_note)),
        ("curve-detector", lambda: plot_det(curves, plots)),
        ("curve-startup", lambda: plot_startup(curves, run, plots)),
        ("curve-swing", lambda: plot_swing(run, a.describe or default_describe(run), plots)),
        ("curve-pnoise", lambda: plot_pnoise(run, a.describe or default_describe(run), plots)),
    ]
    for name, make in steps:
        try:
            write_block(doc, name, make())
        except (Missing, OSError, tomllib.TOMLDecodeError) as err:
            failures.append(f"{name}: {err}")
    return failures


def main(argv: list[str]) -> int:
    p = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    sub = p.add_subparsers(dest="cmd", required=True)
    t = sub.add_parser("table")
    t.add_argument("run")
    t.add_argument("--config")
    t.add_argument("--describe")
    t.add_argument("--doc", default=str(ROOT / "docs" / "datasheet.md"))
    t.add_argument("--block")
    al = sub.add_parser("all")
    al.add_argument("--run", default="build/signoff/welquad")
    al.add_argument("--core", default="build/signoff/wq_core")
    al.add_argument("--curves", default="build/curves")
    al.add_argument("--model", help="the model_trim bench's run folder at tt (default: RUN/spec/model_trim/tt)")
    al.add_argument("--model-note", help="the run that wrote the model's series (command, commit, date)")
    al.add_argument("--describe")
    al.add_argument("--core-describe")
    al.add_argument("--doc", default=str(ROOT / "docs" / "datasheet.md"))
    al.add_argument("--plots", default=str(ROOT / "docs" / "plots"))
    a = p.parse_args(argv[1:])
    if a.cmd == "table":
        run = Path(a.run)
        config = Path(a.config) if a.config else ROOT / "signoff" / f"{run.name}.toml"
        try:
            body = table_block(run, config, a.describe or default_describe(run))
            write_block(Path(a.doc), a.block or f"rows-{run.name}", body)
        except (Missing, OSError, tomllib.TOMLDecodeError) as err:
            print(f"datasheet: {err}", file=sys.stderr)
            return 1
        print(f"datasheet: wrote the rows of {run.name} into {a.doc}")
        return 0
    # make datasheet passes its notes in the environment (DATASHEET_RUN_NOTE, DATASHEET_CORE_NOTE,
    # DATASHEET_MODEL_NOTE)
    a.describe = a.describe or os.environ.get("DATASHEET_RUN_NOTE") or None
    a.core_describe = a.core_describe or os.environ.get("DATASHEET_CORE_NOTE") or None
    a.model_note = a.model_note or os.environ.get("DATASHEET_MODEL_NOTE") or None
    failures = run_all(a)
    for f in failures:
        print(f"datasheet: {f}", file=sys.stderr)
    if failures:
        print(f"datasheet: {len(failures)} blocks not written (their old text stays)", file=sys.stderr)
        return 1
    print(f"datasheet: wrote every block of {a.doc}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
