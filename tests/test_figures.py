"""Tests of benches/figures.py: known answers, worst-of picks in both orders, missing or
garbled records. The records are written here, in the decks' own format."""
import math
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import figures  # noqa: E402


def tune_log(ranges, lag=90.0, drift=0.3, old=None):
    """Records as tune.sp prints them: f1 (first window) drift MHz above f (the later one)."""
    lines = []
    for band, (lo, hi) in enumerate(ranges):
        for vt, f in (("0.2", lo), ("1.0", hi)):
            o = f"f_old_mhz {f + old} " if old is not None else ""
            lines.append(f"tune band {band} vtune {vt} {o}f1_mhz {f + drift} f_mhz {f} out1_mv 452 out_mv 450 "
                         f"q_lag_deg {lag}")
    return "noise line\n" + "\n".join(lines)


# eight bands, 50 MHz apart, each 60 MHz wide: 2400 lies 20 MHz inside band 3 (2380..2440)
BANDS = [(2530 - 50 * b, 2590 - 50 * b) for b in range(8)]


def test_lag_known_answers():
    period = 400e-12
    assert figures.lag_deg(1e-9, 1e-9 + 100e-12, period) == pytest.approx(90.0)
    # Q's crossing 300 ps after I's is Q leading by 90 deg, read as a lag of 270
    assert figures.lag_deg(1e-9, 1e-9 + 300e-12, period) == pytest.approx(270.0)
    assert figures.leads(270.0) and not figures.leads(90.0)
    # a factor of 2 in the period shows
    assert figures.lag_deg(0, 100e-12, 800e-12) == pytest.approx(45.0)


def test_tune_reach_known_answer():
    f = figures.tune(tune_log(BANDS))
    assert f["reach_2400_mhz"] == pytest.approx(20.0)
    # band 2 spans 2430..2490: 2483.5 lies 6.5 MHz inside its top (band 1, 2480..2540, only 3.5)
    assert f["reach_2483_mhz"] == pytest.approx(6.5)
    assert f["f_min_mhz"] == 2180 and f["f_max_mhz"] == 2590 and f["q_leads"] == 0


def test_tune_reach_either_vtune_order():
    swapped = [(hi, lo) for lo, hi in BANDS]
    assert figures.tune(tune_log(swapped)) == figures.tune(tune_log(BANDS))


def test_tune_unreached_is_negative():
    high = [(lo + 500, hi + 500) for lo, hi in BANDS]
    assert figures.tune(tune_log(high))["reach_2400_mhz"] < 0


def test_tune_counts_leading_points():
    text = tune_log(BANDS).replace("f_mhz 2340 out1_mv 452 out_mv 450 q_lag_deg 90.0",
                                   "f_mhz 2340 out1_mv 452 out_mv 450 q_lag_deg 270.0")
    assert text != tune_log(BANDS)
    assert figures.tune(text)["q_leads"] == 1


def test_tune_missing_point_fails():
    text = "\n".join(tune_log(BANDS).splitlines()[:-1])
    with pytest.raises(figures.BenchError):
        figures.tune(text)


def test_tune_garbled_value_fails():
    text = tune_log(BANDS).replace("f_mhz 2340", "f_mhz ")
    with pytest.raises(figures.BenchError):
        figures.tune(text)


def test_tune_unsettled_frequency_fails():
    # windows 1.2 MHz apart: more than the 1 MHz allowed
    with pytest.raises(figures.BenchError, match="not settled"):
        figures.tune(tune_log(BANDS, drift=1.2))
    assert figures.tune(tune_log(BANDS, drift=-0.9))["reach_2400_mhz"] == pytest.approx(20.0)


def test_tune_unsettled_swing_fails():
    text = tune_log(BANDS).replace("band 4 vtune 0.2 f1_mhz 2330.3 f_mhz 2330 out1_mv 452", "band 4 vtune 0.2 f1_mhz 2330.3 f_mhz 2330 out1_mv 470")
    assert text != tune_log(BANDS)
    with pytest.raises(figures.BenchError, match="swing"):
        figures.tune(text)


def test_tune_old_window_offset():
    assert figures.tune(tune_log(BANDS, old=2.5))["old_window_off_mhz"] == pytest.approx(2.5)
    assert "old_window_off_mhz" not in figures.tune(tune_log(BANDS))


def test_check_settled_known_answers():
    assert figures.check_settled(2.70, 2.68, 0.05, "phase") == 2.68
    with pytest.raises(figures.BenchError):
        figures.check_settled(2.60, 2.68, 0.05, "phase")
    # relative: 2% of the later value, either direction
    assert figures.check_settled(612.0, 600.0, 0.02, "swing", relative=True) == 600.0
    with pytest.raises(figures.BenchError):
        figures.check_settled(588.0, 600.0 * 1.0, 0.019, "swing", relative=True)


def swing_point(band, vt, code, f, si, sq, settle=1.0):
    return (f"swing band {band} vtune {vt} code1 {code} reach 1 f1_mhz {f + 0.4} f_mhz {f} "
            f"swing_i1_mv {si * settle} swing_i_mv {si} swing_q1_mv {sq * settle} swing_q_mv {sq}")


def swing_log(points, extra=""):
    lines = ["swingprobe band 3 vtune 1.0 code1 8 f_mhz 2405.2"]
    lines += [swing_point(*p) for p in points]
    return "\n".join(lines) + extra + "\nswingdone probes 20\n"


SWING_POINTS = [(3, 0.95, 8, 2400.3, 700.0, 690.0), (3, 0.90, 0, 2400.9, 640.0, 700.0),
                (3, 0.99, 15, 2399.8, 760.0, 650.0), (2, 0.61, 8, 2400.2, 710.0, 705.0),
                (2, 0.55, 0, 2401.0, 655.0, 715.0), (2, 0.66, 15, 2400.1, 770.0, 668.0)]


def test_swing_smallest_and_its_point():
    f = figures.swing(swing_log(SWING_POINTS))
    assert f["vdiff_pk_mv"] == 640.0
    assert (f["worst_band"], f["worst_vtune_v"], f["worst_code1"]) == (3, 0.90, 0)
    assert f["worst_f_mhz"] == pytest.approx(2400.9) and f["points"] == 6


@pytest.mark.parametrize("order", [(630.0, 700.0), (700.0, 630.0)])
def test_swing_smallest_in_both_orders(order):
    a, b = order
    pts = list(SWING_POINTS)
    pts[4] = (2, 0.55, 0, 2401.0, a, b)
    assert figures.swing(swing_log(pts))["vdiff_pk_mv"] == 630.0
    assert figures.swing(swing_log(list(reversed(pts))))["vdiff_pk_mv"] == 630.0


def test_swing_ignores_points_out_of_reach():
    text = swing_log(SWING_POINTS, extra="\nswing band 1 vtune 1.02 code1 15 reach 0")
    assert figures.swing(text)["vdiff_pk_mv"] == 640.0


def test_swing_unsettled_point_fails():
    pts = list(SWING_POINTS)
    pts[0] = pts[0] + (1.03,)
    with pytest.raises(figures.BenchError, match="not settled"):
        figures.swing(swing_log(pts))


def test_swing_point_outside_the_band_fails():
    pts = list(SWING_POINTS)
    pts[3] = (2, 0.40, 8, 2395.0, 600.0, 600.0)
    with pytest.raises(figures.BenchError, match="outside"):
        figures.swing(swing_log(pts))


def test_swing_missing_code_or_unfinished_run_fails():
    with pytest.raises(figures.BenchError, match="code 15"):
        figures.swing(swing_log([p for p in SWING_POINTS if p[2] != 15]))
    with pytest.raises(figures.BenchError, match="finish"):
        figures.swing(swing_log(SWING_POINTS).replace("swingdone probes 20", ""))
    with pytest.raises(figures.BenchError):
        figures.swing(swing_log(SWING_POINTS).replace("swing_q_mv 690.0", "swing_q_mv x"))


def startup_log(t90s, settled=(1, 1, 1, 1, 1), lags=(90, 90, 90, 90, 90)):
    # an unsettled record: the first window's amplitude 3% above the last's
    return "\n".join(f"startup seed {k + 1} t90_ns {t} q_lag_deg {lag} amp1_v {0.85 if s else 0.8755} amp_v 0.85"
                     for k, (t, s, lag) in enumerate(zip(t90s, settled, lags)))


@pytest.mark.parametrize("t90s", [(20, 25, 31, 22, 21), (31, 25, 20, 22, 21)])
def test_startup_worst_in_both_orders(t90s):
    assert figures.startup(startup_log(t90s))["t90_ns"] == 31


def test_startup_unsettled_run_is_a_miss():
    f = figures.startup(startup_log((20, 21, 22, 23, 24), settled=(1, 1, 0, 1, 1)))
    assert f["t90_ns"] == 1000


def test_startup_counts_leads():
    assert figures.startup(startup_log((20,) * 5, lags=(90, 270, 90, 91, 89)))["q_leads"] == 1


def test_startup_short_record_fails():
    with pytest.raises(figures.BenchError):
        figures.startup(startup_log((20, 21, 22, 23)))


def quad_win(w, lag, per=400e-12, oi=450.0, oq=440.0, ncyc=20, tag="quad", extra="", swing="out"):
    """One window record as the quad, top and corequad decks print it (corequad: tag and swing 'tank')."""
    dt = lag / 360 * per
    return (f"{tag} {extra}win {w} dq {dt} span {ncyc * per} ncyc {ncyc} "
            f"{swing}_i_mv {oi} {swing}_q_mv {oq}")


def test_quad_known_error_and_sign():
    # Q 92 deg behind I: error +2; 88: error -2
    for lag, err in ((92.0, 2.0), (88.0, -2.0)):
        text = quad_win(1, lag + 0.03) + "\n" + quad_win(2, lag)
        f = figures.quad(text)
        assert f["err_deg"] == pytest.approx(err, abs=1e-9)
        assert f["abs_err_deg"] == pytest.approx(2.0, abs=1e-9)
        assert f["moved_deg"] == pytest.approx(-0.03, abs=1e-9)
        assert f["f_mhz"] == pytest.approx(2500.0)


@pytest.mark.parametrize("swings", [(450.0, 430.0), (430.0, 450.0)])
def test_quad_output_swing_smaller_in_both_orders(swings):
    oi, oq = swings
    text = quad_win(1, 92.0, oi=oi, oq=oq) + "\n" + quad_win(2, 92.0, oi=oi, oq=oq)
    assert figures.quad(text)["out_swing_mv"] == 430.0


def test_quad_unsettled_phase_fails():
    # the windows 0.06 deg apart, either way: more than the 0.05 deg allowed
    for first in (92.06, 91.94):
        with pytest.raises(figures.BenchError, match="phase has not settled"):
            figures.quad(quad_win(1, first) + "\n" + quad_win(2, 92.0))


def test_quad_unsettled_swing_fails():
    with pytest.raises(figures.BenchError, match="out_q_mv"):
        figures.quad(quad_win(1, 92.0, oq=420.0) + "\n" + quad_win(2, 92.0, oq=440.0))


def test_quad_one_window_or_garbled_fails():
    with pytest.raises(figures.BenchError):
        figures.quad(quad_win(2, 92.0))
    with pytest.raises(figures.BenchError):
        figures.quad(quad_win(1, 92.0) + "\n" + quad_win(2, 92.0).replace("dq ", "dq x"))
    with pytest.raises(figures.BenchError, match="windows 1 and 2"):
        figures.quad(quad_win(1, 92.0) + "\n" + quad_win(1, 92.0))


def test_quad_old_window_offset():
    per = 400e-12
    dt = 92.4 / 360 * per
    old = f"quadold dq1 {dt} span {35 * per} dq2 {dt} ncyc 35"
    f = figures.quad(old + "\n" + quad_win(1, 92.0) + "\n" + quad_win(2, 92.0))
    assert f["old_window_off_deg"] == pytest.approx(0.4, abs=1e-9)


def corequad_win(w, lag, ti=680.0, tq=670.0):
    return quad_win(w, lag, oi=ti, oq=tq, tag="corequad", swing="tank")


def test_corequad_known_error_and_sign():
    # the later window is the figure: Q 90.07 deg behind I, error +0.07; 89.93, error -0.07
    for lag, err in ((90.07, 0.07), (89.93, -0.07)):
        f = figures.corequad(corequad_win(1, lag + 0.002) + "\n" + corequad_win(2, lag))
        assert f["err_deg"] == pytest.approx(err, abs=1e-9)
        assert f["abs_err_deg"] == pytest.approx(0.07, abs=1e-9)
        assert f["swing_i_mv"] == 680.0 and f["swing_q_mv"] == 670.0
        assert f["f_mhz"] == pytest.approx(2500.0)


def test_corequad_unsettled_fails():
    # the windows 0.06 deg apart (more than 0.05), or a tank's swing 3% apart (more than 2%)
    with pytest.raises(figures.BenchError, match="phase has not settled"):
        figures.corequad(corequad_win(1, 90.074) + "\n" + corequad_win(2, 90.134))
    with pytest.raises(figures.BenchError, match="tank_q_mv"):
        figures.corequad(corequad_win(1, 90.07, tq=650.0) + "\n" + corequad_win(2, 90.07, tq=670.0))


def test_corequad_missing_window_or_swing_fails():
    with pytest.raises(figures.BenchError):
        figures.corequad(corequad_win(2, 90.07))
    with pytest.raises(figures.BenchError):
        figures.corequad(corequad_win(1, 90.07) + "\n" + corequad_win(2, 90.07).replace(" tank_q_mv 670.0", ""))


@pytest.mark.parametrize("currents", [(0.4, 1.7), (1.7, 0.4)])
def test_idle_larger_in_both_orders(currents):
    text = f"idle band 0 i_off_ua {currents[0]}\nidle band 7 i_off_ua {currents[1]}\n"
    assert figures.idle(text)["off_ua"] == 1.7


def top_log(before=(93.0, 93.02), after=(89.5, 89.48), per=400e-12, td=(30.0, 44.0, 420.0, 434.0),
            test_en_ns=75.0, fmt=str):
    lines = []
    for k, lag in enumerate(before + after):
        part, w = divmod(k, 2)
        dt = lag / 360 * per
        lines.append(f"topwin after {part} win {w + 1} td_ns {td[k]} dq {fmt(dt)} span {fmt(20 * per)} ncyc 20 "
                     f"out_i_mv 468 out_q_mv 450")
    lines.append(f"top code1 12 code2 7 sat 0 search_ns 320 test_en_ns {test_en_ns}")
    return "\n".join(lines)


def test_top_errors_and_codes():
    f = figures.top(top_log())
    assert f["err_before_deg"] == pytest.approx(3.02, abs=1e-9)
    assert f["err_after_signed_deg"] == pytest.approx(-0.52, abs=1e-9)
    assert f["err_after_deg"] == pytest.approx(0.52, abs=1e-9)
    assert f["moved_before_deg"] == pytest.approx(0.02, abs=1e-9)
    assert (f["code1"], f["code2"], f["sat"]) == (12, 7, 0)
    assert f["f_mhz"] == pytest.approx(2500.0)


def test_top_after_done_keeps_its_precision():
    # at 1 us an absolute crossing time printed with 6 digits keeps only 10 ps (8 deg at 2.4 GHz);
    # the record's relative times keep a 0.3 deg error at any time of the run
    per = 1 / 2.39e9
    f = figures.top(top_log(after=(90.3, 90.3), per=per, fmt=lambda x: f"{x:.6g}"))
    assert f["err_after_signed_deg"] == pytest.approx(0.3, abs=0.01)


@pytest.mark.parametrize("which", ["before", "after"])
def test_top_unsettled_reading_fails(which):
    kw = {which: (91.0, 91.1)}
    with pytest.raises(figures.BenchError, match=f"top {which}: phase has not settled"):
        figures.top(top_log(**kw))


def test_top_reading_into_the_search_fails():
    # the second window before the search starts at 44 ns and lasts 8 ns: test_en at 50 ns cuts it
    with pytest.raises(figures.BenchError, match="ran into the search"):
        figures.top(top_log(test_en_ns=50.0))


def test_top_missing_window_fails():
    text = "\n".join(line for line in top_log().splitlines() if "after 1 win 2" not in line)
    with pytest.raises(figures.BenchError):
        figures.top(text)


def test_cli_fails_on_missing_log(tmp_path):
    out = subprocess.run([sys.executable, str(ROOT / "benches" / "figures.py"), "tune", str(tmp_path / "none.log")],
                         capture_output=True, text=True)
    assert out.returncode == 1 and "figures:" in out.stderr and out.stdout == ""


def test_cli_prints_figures(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("idle band 0 i_off_ua 0.3\nidle band 7 i_off_ua 0.5\n")
    out = subprocess.run([sys.executable, str(ROOT / "benches" / "figures.py"), "idle", str(log)],
                         capture_output=True, text=True)
    assert out.returncode == 0 and out.stdout.strip() == "off_ua = 0.5"


def test_cli_unknown_bench_fails():
    out = subprocess.run([sys.executable, str(ROOT / "benches" / "figures.py"), "nokit"], capture_output=True, text=True)
    assert out.returncode == 2


def stress_log(values, junctions=(1.7, 1.75, 1.72, 1.74)):
    lines = [f"stress pair {i} v {v}" for i, v in enumerate(values)]
    lines += [f"junction node {i} v {v}" for i, v in enumerate(junctions)]
    return "\n".join(lines)


@pytest.mark.parametrize("where", [0, -1])
def test_stress_largest_wherever_it_is(where):
    values = [1.0] * len(figures.device_pairs())
    values[where] = 1.41
    f = figures.stress(stress_log(values))
    assert f["vmax_v"] == 1.41 and f["vjunc_v"] == 1.75


def test_stress_missing_pair_fails():
    values = [1.0] * (len(figures.device_pairs()) - 1)
    with pytest.raises(figures.BenchError):
        figures.stress(stress_log(values))


# ---------------------------------------------------------------- quad: the tanks' 2f common-mode ripple

def quad_text(cm=((1, 4.2, 3.1), (2, 4.0, 3.3)), lag=92.0):
    """quad.sp's records: the output windows, then a quadcm record (win, I's and Q's 2f ripple) a window."""
    lines = [quad_win(1, lag), quad_win(2, lag)]
    lines += [f"quadcm win {w} cm2f_i_mv {ri} cm2f_q_mv {rq}" for w, ri, rq in cm]
    return "\n".join(lines)


def test_quad_ripple_known_values_beside_the_quad_figures():
    text = quad_text()
    f = figures.quad_bench(text)
    assert (f["cm2f_i1_mv"], f["cm2f_q1_mv"], f["cm2f_i_mv"], f["cm2f_q_mv"]) == (4.2, 3.1, 4.0, 3.3)
    # the quad figures are those of the quad reader alone
    assert {k: v for k, v in f.items() if not k.startswith("cm2f")} == figures.quad(text)
    assert f["err_deg"] == pytest.approx(2.0, abs=1e-9)


def test_quad_ripple_by_window_in_either_order():
    f = figures.quad_bench(quad_text(cm=((2, 4.0, 3.3), (1, 4.2, 3.1))))
    assert (f["cm2f_i1_mv"], f["cm2f_i_mv"], f["cm2f_q1_mv"], f["cm2f_q_mv"]) == (4.2, 4.0, 3.1, 3.3)


def test_quad_ripple_missing_or_garbled_fails():
    with pytest.raises(figures.BenchError, match="quad ripple"):
        figures.quad_bench(quad_text(cm=()))
    with pytest.raises(figures.BenchError, match="quad ripple"):
        figures.quad_bench(quad_text(cm=((1, 4.2, 3.1),)))
    with pytest.raises(figures.BenchError, match="windows 1 and 2"):
        figures.quad_bench(quad_text(cm=((1, 4.2, 3.1), (1, 4.0, 3.3))))
    with pytest.raises(figures.BenchError, match="lacks"):
        figures.quad_bench(quad_text().replace(" cm2f_q_mv 3.3", ""))
    with pytest.raises(figures.BenchError, match="not a number"):
        figures.quad_bench(quad_text().replace("cm2f_i_mv 4.0", "cm2f_i_mv 4.0mV"))
    with pytest.raises(figures.BenchError, match="negative"):
        figures.quad_bench(quad_text(cm=((1, 4.2, 3.1), (2, -4.0, 3.3))))


def test_quad_cli_prints_the_ripple(tmp_path):
    log = tmp_path / "run.log"
    log.write_text(quad_text())
    out = subprocess.run([sys.executable, str(ROOT / "benches" / "figures.py"), "quad", str(log)],
                         capture_output=True, text=True)
    assert out.returncode == 0
    lines = out.stdout.splitlines()
    assert "cm2f_i1_mv = 4.2" in lines and "cm2f_q_mv = 3.3" in lines and "abs_err_deg = 2" in lines
    log.write_text(quad_text(cm=()))
    out = subprocess.run([sys.executable, str(ROOT / "benches" / "figures.py"), "quad", str(log)],
                         capture_output=True, text=True)
    assert out.returncode == 1 and out.stdout == ""


# ---------------------------------------------------------------- cmres

# f_cm (MHz) by (tank, band, vtune): the lowest, 7010, at tank 2, band 7, vtune 0.2
CM_POINTS = {(1, 0, 0.2): 7400.0, (1, 0, 1.0): 8300.0, (1, 7, 0.2): 7050.0, (1, 7, 1.0): 7900.0,
             (2, 0, 0.2): 7390.0, (2, 0, 1.0): 8310.0, (2, 7, 0.2): 7010.0, (2, 7, 1.0): 7880.0}


def cmres_log(points=None, fres=(2500.0, 2510.0), offset=1.1, osc=None, reverse=False, span=(2000, 30000)):
    """cmres.sp's records: a cmres record a tank, band and vtune, the cmdiff record, and optionally the
    transient check's cmosc record (f1_mhz, f_mhz, q_lag_deg)."""
    points = CM_POINTS if points is None else points
    lines = [f"cmres tank {t} band {b} vtune {v} fcm_mhz {f} zcm_ohm 120.5 flo_mhz {span[0]} fhi_mhz {span[1]}"
             for (t, b, v), f in points.items()]
    if reverse:
        lines.reverse()
    lines.append(f"cmdiff band 0 vtune 1.0 fres_i_mhz {fres[0]} fres_q_mhz {fres[1]} offset {offset} coil_k 0.6")
    if osc is not None:
        lines.append(f"cmosc band 0 vtune 1.0 c1 0 c2 0 f1_mhz {osc[0]} f_mhz {osc[1]} q_lag_deg {osc[2]}")
    return "noise\n" + "\n".join(lines) + "\n"


def test_cmres_known_answer():
    f = figures.cmres(cmres_log())
    assert f["fcm_mhz"] == 7010.0 and (f["fcm_tank"], f["fcm_band"], f["fcm_vtune_v"]) == (2, 7, 0.2)
    assert (f["fcm_i_b0_mhz"], f["fcm_i_b7_mhz"], f["fcm_q_b0_mhz"], f["fcm_q_b7_mhz"]) == (7400, 7050, 7390, 7010)
    assert f["fres_mhz"] == 2510.0 and f["fmax_mhz"] == pytest.approx(2761.0)
    # f_cm over twice f_max: a factor of 2 or the offset left out shows
    assert f["fcm_ratio"] == pytest.approx(7010.0 / 5522.0)
    assert f["coil_k"] == 0.6 and "fosc_mhz" not in f


@pytest.mark.parametrize("reverse", [False, True])
def test_cmres_lowest_in_either_order(reverse):
    pts = dict(CM_POINTS)
    # the lowest moved to tank 1, band 0, vtune 1.0, and every tank-band's lowest at its other vtune
    pts[(1, 0, 1.0)] = 6900.0
    pts[(2, 7, 1.0)] = 6950.0
    f = figures.cmres(cmres_log(pts, reverse=reverse))
    assert f["fcm_mhz"] == 6900.0 and (f["fcm_tank"], f["fcm_band"], f["fcm_vtune_v"]) == (1, 0, 1.0)
    assert f["fcm_i_b0_mhz"] == 6900.0 and f["fcm_q_b7_mhz"] == 6950.0


@pytest.mark.parametrize("fres", [(2500.0, 2510.0), (2510.0, 2500.0)])
def test_cmres_higher_tank_resonance_in_either_order(fres):
    assert figures.cmres(cmres_log(fres=fres))["fres_mhz"] == 2510.0


def test_cmres_missing_or_garbled_fails():
    pts = dict(CM_POINTS)
    del pts[(2, 7, 0.2)]
    with pytest.raises(figures.BenchError, match="records"):
        figures.cmres(cmres_log(pts))
    # eight records, but one point twice and one missing
    pts[(2, 7, 1.0)] = 7000.0
    text = cmres_log(pts) + "cmres tank 2 band 7 vtune 1.0 fcm_mhz 7000 zcm_ohm 1 flo_mhz 2000 fhi_mhz 30000\n"
    with pytest.raises(figures.BenchError, match="each once"):
        figures.cmres(text)
    with pytest.raises(figures.BenchError, match="not a number"):
        figures.cmres(cmres_log().replace("fcm_mhz 7010.0", "fcm_mhz nan?"))
    with pytest.raises(figures.BenchError, match="differential"):
        figures.cmres("\n".join(line for line in cmres_log().splitlines() if not line.startswith("cmdiff")))
    with pytest.raises(figures.BenchError, match="lacks"):
        figures.cmres(cmres_log().replace(" coil_k 0.6", ""))


def test_cmres_peak_on_the_sweep_end_fails():
    with pytest.raises(figures.BenchError, match="sweep's end"):
        figures.cmres(cmres_log(span=(2000, 8300)))
    with pytest.raises(figures.BenchError, match="sweep's end"):
        figures.cmres(cmres_log(span=(7010, 30000)))


def test_cmres_transient_check():
    f = figures.cmres(cmres_log(osc=(2700.4, 2700.0, 90.3)))
    assert f["fosc_mhz"] == 2700.0 and f["fmax_over_fosc"] == pytest.approx(2761.0 / 2700.0)
    # the estimate below the oscillation, an unsettled frequency or the other mode fails
    with pytest.raises(figures.BenchError, match="below the oscillation"):
        figures.cmres(cmres_log(osc=(2770.0, 2770.0, 90.3)))
    with pytest.raises(figures.BenchError, match="not settled"):
        figures.cmres(cmres_log(osc=(2701.5, 2700.0, 90.3)))
    with pytest.raises(figures.BenchError, match="Q leads"):
        figures.cmres(cmres_log(osc=(2700.0, 2700.0, 270.0)))
