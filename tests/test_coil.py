"""wq_ind, the tank coil model: an AC of the subcircuit itself in ngspice.

For uncoupled halves (k = 0) and the macro's coupling (coil_k, read from the file), the differential
coil is 5 nH with Q = 10 at 2.44 GHz, and the common mode (both ends driven together against the
centre tap) is 1.25 nH (1 - k) / (1 + k). A sign slip in the coupling (k aiding the common mode) or
halves not rescaled by 1 / (1 + k) misses these by far more than the tolerances."""
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
COIL = ROOT / "spice" / "wq_ind.spice"
F = 2.44e9


def macro_k() -> float:
    m = re.search(r"^\.param\s+coil_k\s*=\s*([0-9.eE+-]+)\s*$", COIL.read_text(), re.M)
    assert m, "spice/wq_ind.spice: no .param coil_k line"
    return float(m.group(1))


def coil_ac(tmp_path: Path, k: float) -> dict[str, float]:
    deck = tmp_path / f"coil_{k:g}.sp"
    deck.write_text(f"""* wq_ind at k = {k}
.include {COIL}
xd p n 0 wq_ind k={k}
id n p dc 0 ac 1
xc a b c wq_ind k={k}
ia 0 a dc 0 ac 0.5
ib 0 b dc 0 ac 0.5
rc c 0 1e-6
.control
ac lin 1 {F} {F}
let w = 2*pi*{F}
let zd = v(p) - v(n)
let zc = (v(a) + v(b))/2
print imag(zd)/w real(zd) imag(zc)/w
.endc
.end
""")
    out = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert out.returncode == 0, out.stdout + out.stderr
    vals = dict(re.findall(r"^(\S+)\s*=\s*(\S+)$", out.stdout, re.M))
    try:
        return {"l_diff": float(vals["imag(zd)/w"]), "r_diff": float(vals["real(zd)"]),
                "l_cm": float(vals["imag(zc)/w"])}
    except KeyError as e:
        raise AssertionError(f"ngspice printed no {e}:\n{out.stdout}") from e


def test_macro_coupling_is_a_spiral_s():
    assert 0.5 <= macro_k() <= 0.7


@pytest.mark.parametrize("which", ["uncoupled", "macro"])
def test_coil_ac(tmp_path, which):
    k = 0.0 if which == "uncoupled" else macro_k()
    got = coil_ac(tmp_path, k)
    assert got["l_diff"] == pytest.approx(5e-9, rel=1e-3)
    q = 2 * 3.141592653589793 * F * got["l_diff"] / got["r_diff"]
    assert q == pytest.approx(10.0, rel=1e-3)
    assert got["l_cm"] == pytest.approx(1.25e-9 * (1 - k) / (1 + k), rel=1e-3)


def test_coupling_lowers_the_common_mode(tmp_path):
    assert coil_ac(tmp_path, macro_k())["l_cm"] < 0.5 * coil_ac(tmp_path, 0.0)["l_cm"]
