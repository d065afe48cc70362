"""The model's block simulations fail loudly: without signoff's environment, and when a deck's output
is missing or garbled (ngspice itself is replaced here by a stand-in that writes what a test asks)."""
import subprocess
import sys
from pathlib import Path

import pytest

from model import detector, pairs, spice, tank, trim

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture
def env(tmp_path, monkeypatch):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text(".lib /kit/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt\n")
    netlist.write_text("* cells\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    return tmp_path


def stand_in(monkeypatch, folder: Path, stdout: str = "", files: dict[str, str] | None = None):
    def run(name, body, timeout=300):
        for f, text in (files or {}).items():
            (folder / f).write_text(text)
        return stdout
    monkeypatch.setattr(spice, "run", run)


def test_no_environment_is_a_clear_failure(monkeypatch):
    for k in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(k, raising=False)
    with pytest.raises(spice.SimError, match="signoff"):
        spice.env()


def test_the_bench_exits_non_zero_without_signoff():
    env = {k: v for k, v in __import__("os").environ.items() if not k.startswith("SIGNOFF_")}
    out = subprocess.run([sys.executable, str(ROOT / "benches" / "model_trim.py")], capture_output=True, text=True,
                         env=env, cwd=ROOT, timeout=60)
    assert out.returncode != 0
    assert "SIGNOFF_HEADER" in out.stderr and "resid_deg" not in out.stdout


@pytest.mark.parametrize("text,match", [
    ("VAL a 1.0\n", "printed no b"),
    ("VAL a 1.0\nVAL b nan\n", "non-finite"),
    ("VAL a 1.0\nVAL b 1e-3x\n", "unparsed"),
    ("VAL a 1.0\nVAL b\n", "unparsed"),
    ("VAL a 1.0\nVAL a 2.0\nVAL b 1\n", "twice"),
])
def test_garbled_values_raise(text, match):
    with pytest.raises(spice.SimError, match=match):
        spice.values(text, ["a", "b"], "test")


def test_trim_without_values_raises(env, monkeypatch):
    stand_in(monkeypatch, env, stdout="VAL i1_0 1e-3\n")
    with pytest.raises(spice.SimError, match="printed no"):
        trim.measure()


@pytest.mark.parametrize("files,match", [
    ({}, "not written"),
    ({"model_tank_0.txt": "1 2 3\n"}, "holds"),
    ({"model_tank_0.txt": "1 2 x\n"}, "does not parse"),
])
def test_tank_output_missing_or_garbled(env, monkeypatch, files, match):
    stand_in(monkeypatch, env, files=files)
    with pytest.raises(spice.SimError, match=match):
        tank.measure()


@pytest.mark.parametrize("files,match", [
    ({}, "not written"),
    ({"model_pairs_0.txt": "0 1 2 3 4\n1e-10 1 2 3 4\n"}, "holds"),
    ({"model_pairs_0.txt": "0 1 2 3 4 5 6 7 8\n1e-10 1 2 3 4 5 6 7 8\n"}, "holds"),
    ({"model_pairs_0.txt": "garbled\n"}, "does not parse"),
])
def test_pairs_output_missing_or_garbled(env, monkeypatch, files, match):
    stand_in(monkeypatch, env, files=files)
    with pytest.raises(spice.SimError, match=match):
        pairs.measure(2.4e9, band=3, vtune=0.6, parallel=False)   # one run: the stand-in writes every file


@pytest.mark.parametrize("files,match", [
    ({}, "not written"),
    ({"model_detector.txt": "0 1 2 3 4 5 6\n"}, "holds"),
    ({"model_detector.txt": "0 1 2\n"}, "does not parse|holds"),
])
def test_detector_output_missing_or_garbled(env, monkeypatch, files, match):
    stand_in(monkeypatch, env, files=files)
    with pytest.raises(spice.SimError, match=match):
        detector.measure(0.9, 2.45e9)
