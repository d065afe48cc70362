"""Tests of benches/datasheet.py and benches/curve_records.py: the rows' table from a made-up run
(tests/cases/datasheet: known margins, what each figure comes from, not-measured rows), missing and garbled
records, which must fail, the model's optional series (a printed note when absent), the curve decks'
records, and the power deck's instances against the top netlist's."""
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "datasheet"
sys.path.insert(0, str(ROOT / "benches"))
import curve_records  # noqa: E402
import datasheet  # noqa: E402
from figures import BenchError  # noqa: E402

DOC = """# page
<!-- datasheet rows-run: written by benches/datasheet.py; do not edit -->
stale text
<!-- end of datasheet rows-run -->
tail
"""


def run_table(tmp_path, run):
    doc = tmp_path / "doc.md"
    doc.write_text(DOC)
    p = subprocess.run([sys.executable, str(ROOT / "benches" / "datasheet.py"), "table", str(run),
                        "--config", str(CASE / "config.toml"), "--describe", "a made-up run", "--doc", str(doc),
                        "--block", "rows-run"], capture_output=True, text=True, cwd=ROOT)
    return p, doc.read_text()


def table_rows(text):
    return {ln.split("|")[1].strip(): [c.strip() for c in ln.strip().strip("|").split("|")]
            for ln in text.splitlines() if ln.startswith("| ") and not ln.startswith("| Row")}


def test_table_known_margins_and_sources(tmp_path):
    p, text = run_table(tmp_path, CASE / "run")
    assert p.returncode == 0, p.stderr
    assert "stale text" not in text and text.endswith("tail\n") and "From a made-up run." in text
    rows = table_rows(text)
    quad = rows["Quadrature error before trim"]
    # max row: 3 - 2.5; min row: 654 - 600; a stretch row outside its limit: -110 - (-108.5)
    assert quad[5] == "0.5" and quad[6] == "2" and quad[7] == "extracted core, other blocks schematic"
    assert rows["Tank swing, peak differential"][5] == "54"
    assert rows["Phase noise at 1 MHz offset"][5] == "-1.5"
    assert "gates nothing" in rows["Phase noise at 1 MHz offset"][8]
    # the detector's runs hold no extracted cell: schematic
    assert rows["Wrong sign decisions"][7] == "schematic"
    model = rows["Error left by the search (model)"]
    assert model[2] == "not measured" and model[5] == "" and model[6] == "" and model[7] == "model"


def test_margin_sign_both_kinds():
    assert datasheet.margin("at most 1", "0.4") == pytest.approx(0.6)
    assert datasheet.margin("at most 1", "1.4") == pytest.approx(-0.4)
    assert datasheet.margin("at least 600", "580") == pytest.approx(-20)
    assert datasheet.margin("at least 0", "28.8") == pytest.approx(28.8)
    assert datasheet.margin("at most 0", "") is None
    with pytest.raises(datasheet.Missing):
        datasheet.margin("below 3", "1")


@pytest.mark.parametrize("broken", ["table.md", "values.csv"])
def test_missing_record_fails(tmp_path, broken):
    run = tmp_path / "run"
    shutil.copytree(CASE / "run", run)
    (run / "spec" / broken).unlink()
    p, text = run_table(tmp_path, run)
    assert p.returncode == 1 and broken in p.stderr
    assert "stale text" in text  # the block is left as it was


def test_garbled_or_foreign_row_fails(tmp_path):
    run = tmp_path / "run"
    shutil.copytree(CASE / "run", run)
    table = run / "spec" / "table.md"
    good = table.read_text()
    table.write_text(good.replace("| 654 | mV | slow |", "| 654 | mV |"))
    p, _ = run_table(tmp_path, run)
    assert p.returncode == 1 and "cells" in p.stderr
    table.write_text(good.replace("Tank swing, peak differential", "A row of no configuration"))
    p, _ = run_table(tmp_path, run)
    assert p.returncode == 1 and "no row of" in p.stderr
    table.write_text(good.replace("at least 600", "600 or more"))
    p, _ = run_table(tmp_path, run)
    assert p.returncode == 1 and "not understood" in p.stderr


def test_doc_without_markers_fails(tmp_path):
    doc = tmp_path / "doc.md"
    doc.write_text("no markers\n")
    with pytest.raises(datasheet.Missing):
        datasheet.write_block(doc, "rows-run", "x")


# ---------------------------------------------------------------- curves

def quad_log(err_deg, swing=450.0, period=410e-12):
    """quad.sp's two windows for an error of err_deg (Q's crossing (90 + err)/360 of a period after I's)."""
    dq = (90.0 + err_deg) / 360.0 * period
    return "\n".join(f"quad win {w} dq {dq:.6e} span {20 * period:.6e} ncyc 20 out_i_mv {swing} out_q_mv {swing + 5}"
                     for w in (1, 2))


def make_quad_curves(tmp_path, errs):
    curves = tmp_path / "curves"
    for c, e in enumerate(errs):
        d = curves / "quad" / "spec" / "quad" / f"tt_c1_{float(c):.1f}_c2_7.0"
        d.mkdir(parents=True)
        (d / "run.log").write_text(quad_log(e))
    (curves / "quad.run").write_text("`signoff sim benches/curves.toml quad ...`, commit abc, 2026-12-24")
    (curves / "quad.rc").write_text("0\n")
    return curves


def test_quad_curve_model_series_optional(tmp_path, capsys):
    errs = [-6 + 0.8 * c for c in range(16)]
    curves = make_quad_curves(tmp_path, errs)
    plots = tmp_path / "plots"
    plots.mkdir()
    caption = datasheet.plot_quad(curves, tmp_path / "no_model", plots)
    out = capsys.readouterr().out
    # absent: a printed note and a caption that says so, never a silent skip
    assert "note:" in out and "quad_vs_code.csv is absent" in out
    assert "not drawn" in caption and "-6.00 deg at code 0" in caption and "0.800 deg a code" in caption
    assert (plots / "ds_quad_code.png").stat().st_size < 80_000
    model = tmp_path / "model"
    model.mkdir()
    (model / "quad_vs_code.csv").write_text("code1,err_deg\n" + "".join(f"{c},{e + 0.1}\n" for c, e in enumerate(errs)))
    caption = datasheet.plot_quad(curves, model, plots)
    assert "note:" not in capsys.readouterr().out and f"the quad_vs_code.csv of {model}." in caption
    # the model's run, when named, stands in the caption in place of its folder
    caption = datasheet.plot_quad(curves, model, plots, "`signoff sim ... model_trim`, commit abc")
    assert "the quad_vs_code.csv of `signoff sim ... model_trim`, commit abc." in caption and str(model) not in caption
    (model / "quad_vs_code.csv").write_text("code,err\n0,1\n")
    with pytest.raises(datasheet.Missing):
        datasheet.plot_quad(curves, model, plots)


def test_after_trim_absent_is_said(tmp_path, capsys):
    caption = datasheet.plot_after_trim(tmp_path, tmp_path)
    assert "after_trim.csv is absent" in capsys.readouterr().out and "not drawn" in caption
    (tmp_path / "after_trim.csv").write_text("inject_deg,resid_deg\n-5,0.4\n0,-0.2\n5,0.6\n")
    caption = datasheet.plot_after_trim(tmp_path, tmp_path)
    assert "plots/ds_after_trim.png" in caption and (tmp_path / "ds_after_trim.png").is_file()
    caption = datasheet.plot_after_trim(tmp_path, tmp_path, "a named run")
    assert caption.endswith("after_trim.csv of a named run.")


def test_quad_curve_missing_or_failed_run_fails(tmp_path):
    curves = make_quad_curves(tmp_path, [0.1 * c for c in range(16)])
    shutil.rmtree(curves / "quad" / "spec" / "quad" / "tt_c1_7.0_c2_7.0")
    with pytest.raises(datasheet.Missing, match="tt_c1_7.0_c2_7.0"):
        datasheet.plot_quad(curves, tmp_path, tmp_path)
    curves = make_quad_curves(tmp_path / "b", [0.1 * c for c in range(16)])
    (curves / "quad.rc").write_text("1\n")
    with pytest.raises(datasheet.Missing, match="exited 1"):
        datasheet.plot_quad(curves, tmp_path, tmp_path)


def test_all_lists_every_missing_record(tmp_path):
    doc = tmp_path / "doc.md"
    doc.write_text((ROOT / "docs" / "datasheet.md").read_text())
    p = subprocess.run([sys.executable, str(ROOT / "benches" / "datasheet.py"), "all", "--run", str(tmp_path / "welquad"),
                        "--core", str(tmp_path / "wq_core"), "--curves", str(tmp_path / "curves"), "--model",
                        str(tmp_path / "model"), "--doc", str(doc), "--plots", str(tmp_path)],
                       capture_output=True, text=True, cwd=ROOT)
    assert p.returncode == 1
    for block in ("rows-welquad", "rows-wq_core", "power", "curve-tune", "curve-quad", "curve-detector",
                  "curve-startup", "curve-swing", "curve-pnoise"):
        assert f"datasheet: {block}:" in p.stderr


def tune_text(band, f0=2400.0, drift=0.2, lag=90.0):
    return "\n".join(f"curvetune band {band} vtune {v} f1_mhz {f0 + 100 * v + drift} f_mhz {f0 + 100 * v} "
                     f"out1_mv 451 out_mv 450 q_lag_deg {lag}" for v in curve_records.TUNE_VT)


def test_tune_points():
    pts = curve_records.tune_points(tune_text(3))
    assert [p["vtune"] for p in pts] == list(curve_records.TUNE_VT) and all(p["settled"] for p in pts)
    assert pts[-1]["f_mhz"] == pytest.approx(2520.0)
    assert not any(p["settled"] for p in curve_records.tune_points(tune_text(3, drift=2.0)))
    short = "\n".join(tune_text(3).splitlines()[:-1])
    with pytest.raises(BenchError):
        curve_records.tune_points(short)
    with pytest.raises(BenchError):
        curve_records.tune_points(tune_text(3).replace("f_mhz 2400.0", "f_mhz nan", 1))


def det_text(gain=3.75, offset=0.5, drop=None, phi_off=0.0):
    lines = []
    for inv in (0, 1):
        sign = 1 if inv == 0 else -1
        for e in curve_records.DET_E:
            if drop == (inv, e):
                continue
            v = sign * gain * e + offset
            lines.append(f"curvedet inv {inv} e_deg {e} phi_deg {e + phi_off} filt1_mv {v} filt_mv {v} "
                         f"pre1_mv {10 * v} pre_mv {10 * v}")
    return "\n".join(lines)


def test_det_points():
    pts = curve_records.det_points(det_text())
    assert pts[0][-1]["filt_mv"] == pytest.approx(4 * 3.75 + 0.5)
    assert pts[1][-1]["filt_mv"] == pytest.approx(-4 * 3.75 + 0.5)
    assert all(p["settled"] for inv in (0, 1) for p in pts[inv])
    with pytest.raises(BenchError):
        curve_records.det_points(det_text(drop=(1, 2)))
    with pytest.raises(BenchError, match="read the source"):
        curve_records.det_points(det_text(phi_off=0.5))


def test_startup_and_power_records():
    text = "curvestartend t90_ns 30.5 ten_ns 5.1 amp_v 0.9\n" + "\n".join(
        f"curvestart t_ns {k} amp_mv {min(900, k * 20)}" for k in range(1, 91))
    r = curve_records.startup_points(text)
    assert r["t90_ns"] == 30.5 and len(r["amp_mv"]) == 90
    with pytest.raises(BenchError):
        curve_records.startup_points(text.replace("curvestart t_ns 50 ", "curvestart t_ns 51 "))
    with pytest.raises(BenchError):
        curve_records.startup_points("\n".join(text.splitlines()[1:]))
    p = curve_records.power_currents("curvepower bias_ma 0.5 osc_ma 9.6 buf_ma 5.3 det_ma 0.2 bench_ma 0.03")
    assert p == {"bias": 0.5, "osc": 9.6, "buf": 5.3, "det": 0.2, "bench": 0.03}
    with pytest.raises(BenchError):
        curve_records.power_currents("curvepower bias_ma 0.5 osc_ma 9.6 buf_ma 5.3 det_ma 0.2")


def test_least_swing_by_corner_both_orders():
    a = [("tt_sample_1", 460.0), ("tt_sample_2", 453.0), ("cold_sample_1", 294.0), ("cold_sample_2", 301.0)]
    assert datasheet.least_by_corner(a) == {"tt": 453.0, "cold": 294.0}
    assert datasheet.least_by_corner(a[::-1]) == {"tt": 453.0, "cold": 294.0}


def instances(text, supplies):
    """The X lines of a netlist (joined continuations), each supply node renamed vdd and vss renamed 0."""
    text = re.sub(r"\n\+", " ", text)
    out = {}
    for ln in text.splitlines():
        f = ln.split()
        if f and f[0].lower().startswith("x") and not f[0].startswith(("xw", "xck", "xcmpin")):
            out[f[0]] = ["vdd" if n in supplies else ("0" if n == "vss" else n) for n in f[1:]]
    return out


def test_power_deck_instances_are_the_top_netlists():
    top = (ROOT / "spice" / "welquad.spice").read_text()
    top = top[top.index(".subckt welquad"):top.index(".ends")]
    top = "\n".join(ln for ln in top.splitlines() if not ln.startswith((".subckt", "+")))
    deck = (ROOT / "benches" / "curve_power.sp").read_text()
    want = instances(top, {"vdd"})
    got = instances(deck, {"vdd_bias", "vdd_osc", "vdd_buf", "vdd_det"})
    assert got == want


def make_set(curves, name, bench, run, text):
    d = curves / name / "spec" / bench / run
    d.mkdir(parents=True)
    (d / "run.log").write_text(text)
    (curves / f"{name}.run").write_text(f"`signoff sim benches/curves.toml {bench} ...`, commit abc, 2026-12-24")
    (curves / f"{name}.rc").write_text("0\n")


def test_detector_curve_known_slope(tmp_path):
    curves = tmp_path / "curves"
    make_set(curves, "det", "curve_det", "tt", det_text(gain=3.0, offset=0.25))
    caption = datasheet.plot_det(curves, tmp_path)
    assert "3.00 mV/deg (inv = 0) and -3.00 mV/deg (inv = 1)" in caption
    assert "30.0 and -30.0 mV/deg" in caption and "reads 0.250 and 0.250 mV" in caption
    assert (tmp_path / "ds_detector.png").stat().st_size < 80_000


def test_power_block_known_shares(tmp_path):
    curves = tmp_path / "curves"
    make_set(curves, "power", "curve_power", "tt",
             "curvepower bias_ma 0.5 osc_ma 9.0 buf_ma 4.0 det_ma 0.5 bench_ma 0.25")
    run = tmp_path / "welquad"
    (run / "spec" / "power" / "tt").mkdir(parents=True)
    (run / "spec" / "power" / "tt" / "run.log").write_text("noise\non_mw = 17.1\n")
    text = datasheet.power_block(run, curves)
    # 14 mA in the macro: the oscillator 9/14 of it, 16.8 mW; with the bench's cells 17.1 mW
    assert "| oscillator (wq_core, both wq_tank and wq_ind) | 9.000 | 10.80 | 64% |" in text
    assert "| 14.000 | 16.80 | 100% |" in text and "17.10 mW, against 17.10 mW here" in text
    (run / "spec" / "power" / "tt" / "run.log").write_text("on_mw = lots\n")
    with pytest.raises(datasheet.Missing):
        datasheet.power_block(run, curves)
