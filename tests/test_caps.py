"""layout/caps.py on a hand-written extracted netlist: known sums, and failures on bad input."""
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
import caps  # noqa: E402

CASE = ROOT / "tests" / "cases" / "caps_core.spice"


def test_known_sums():
    got = caps.tank_caps(CASE.read_text())
    assert got["ip"] == pytest.approx(13e-15)
    assert got["in"] == pytest.approx(13e-15)
    assert got["qp"] == pytest.approx(13e-15)
    assert got["qn"] == pytest.approx(12.5e-15)


def test_implied_error():
    text = caps.report(caps.tank_caps(CASE.read_text()))
    assert "I - Q a side = 0.250 fF" in text
    # 0.25 fF on 1.85 pF is 0.0135%; more C on I gives a negative error, 1.158 deg per 1%
    assert "implied quadrature error = -0.0156 deg" in text


def test_differential_check():
    got = caps.tank_caps(CASE.read_text())
    assert got["ip-in"] == pytest.approx(2e-15)
    assert got["qp-qn"] == 0.0
    # I: 2 + 11 x 11 / 22 = 7.5 fF; Q: 13 x 12.5 / 25.5 = 6.37 fF
    assert "check, differential: I 7.50 fF, Q 6.37 fF" in caps.report(got)


def test_missing_net_fails():
    text = CASE.read_text().replace("Cw6 qn vss 0.0125p\n", "")
    with pytest.raises(ValueError, match="qn"):
        caps.tank_caps(text)


def test_garbled_value_fails():
    with pytest.raises(ValueError):
        caps.tank_caps(CASE.read_text().replace("11f", "eleven"))


def test_missing_file_fails(tmp_path):
    run = subprocess.run([sys.executable, str(ROOT / "layout" / "caps.py"), str(tmp_path / "none.spice")],
                         capture_output=True, text=True)
    assert run.returncode != 0
    assert "none.spice" in run.stderr
