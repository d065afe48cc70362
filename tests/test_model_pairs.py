"""model/pairs.py's deck leaves the tanks' common mode free: around a test core of known currents
(tests/cases/pairs_cm_cells.spice, ngspice, a few seconds) it reads the known admittances at every
amplitude and ratio, and a 2f common-mode ripple of |I_cm(2f)| |Z_cm(2f)| within 10% on each tank;
the same deck with the common mode held (the four-source drive, written here) fails that check.
A table with a tank's nodes swapped, and the CPU booked for two runs at once, in both orders."""
from pathlib import Path

import numpy as np
import pytest

from model import pairs, spice

CELLS = Path(__file__).resolve().parent / "cases" / "pairs_cm_cells.spice"
F_D = 2.4e9
# the test core's values (tests/cases/pairs_cm_cells.spice)
G1, GC1, G2, GC2 = 3e-3, -2e-3, 2.5e-3, 1.5e-3
KQ, LL, RL, CS = 10e-3, 1e-9, 4.0, 0.5e-12

HELD = """bip ip 0 v = {{vdd}} + v(a1)/2*cos(2*pi*{f}*time)
bin in 0 v = {{vdd}} - v(a1)/2*cos(2*pi*{f}*time)
bqp qp 0 v = {{vdd}} - v(sg)*v(a2)/2*sin(2*pi*{f}*time)
bqn qn 0 v = {{vdd}} + v(sg)*v(a2)/2*sin(2*pi*{f}*time)
"""


@pytest.fixture
def cells(tmp_path, monkeypatch):
    """signoff's environment with the test cells and a header that loads no kit."""
    lib = tmp_path / "nokit" / "models" / "none.lib"
    lib.parent.mkdir(parents=True)
    (tmp_path / "nokit" / "osdi").mkdir()
    lib.write_text(".lib tt\n.endl tt\n")
    header = tmp_path / "header.spice"
    header.write_text(f"* test\n.lib {lib} tt\n.param vdd=1.2\n.temp 27\n")
    run = tmp_path / "run"
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CELLS))
    monkeypatch.setenv("SIGNOFF_DIR", str(run))
    monkeypatch.setattr(pairs, "AMPLITUDES", (0.05, 0.5))
    monkeypatch.setattr(pairs, "RATIOS", (0.8, 1.0, 1.25))
    return run


def z_side(f: float) -> complex:
    """A tank node's common-mode impedance: the coil's half to the centre tap against cs to vss."""
    s = 2j * np.pi * f
    return 1 / (1 / (RL + s * LL) + s * CS)


def ripple_expected(t: pairs.PairTable) -> np.ndarray:
    """|I_cm(2f)| |Z_cm(2f)| of each tank at each point: kq A_n^2 / 2 a node into Z_s."""
    a1 = np.outer(np.sqrt(t.ratio), t.amplitude)
    a2 = np.outer(1 / np.sqrt(t.ratio), t.amplitude)
    a1[:, 0] = a2[:, 0] = t.amplitude[0]         # the smallest amplitude at ratio 1 only
    return np.stack([KQ * a1 ** 2 / 2, KQ * a2 ** 2 / 2], -1) * abs(z_side(2 * F_D))


def ripple_ok(t: pairs.PairTable) -> bool:
    want = ripple_expected(t)
    return bool(np.all(np.abs(t.ripple / want[None] - 1) < 0.1))


def test_free_common_mode_reads_the_known_core_and_ripple(cells):
    t = pairs.measure(F_D, band=3, vtune=0.6)
    for y, want in ((t.y_gm1, G1), (t.y_gmc1, GC1), (t.y_gm2, G2), (t.y_gmc2, GC2)):
        assert y.shape == (2, 3, 2)
        assert np.allclose(y, want, rtol=2e-3, atol=0), y
    assert ripple_ok(t), (t.ripple[0, :, 1], ripple_expected(t)[:, 1])
    # the ratio sets which tank ripples more: A_1 > A_2 at r = 1.25
    assert t.ripple[0, 2, 1, 0] > 1.4 * t.ripple[0, 2, 1, 1]
    assert t.ripple[0, 0, 1, 1] > 1.4 * t.ripple[0, 0, 1, 0]
    assert set(spice.CPU) >= {"pairs_0", "pairs_15"}


def test_held_common_mode_fails_the_ripple_check(cells, monkeypatch):
    drive = pairs.DECK[pairs.DECK.index("bi ip in"):pairs.DECK.index("* the core's currents")]
    assert drive.count("\n") == 2
    monkeypatch.setattr(pairs, "DECK", pairs.DECK.replace(drive, HELD))
    t = pairs.measure(F_D, band=3, vtune=0.6, parallel=False)
    assert np.allclose(t.y_gm1, G1, rtol=2e-3)      # the same currents ...
    assert not ripple_ok(t)                         # ... but no ripple
    assert np.max(t.ripple) < 1e-4


def test_swapped_tank_nodes_raise(cells):
    segs, tstop = pairs.schedule(F_D)
    t = np.arange(0, tstop, 1 / (pairs.PER_PERIOD * F_D))
    d = np.zeros((len(t), pairs.COLUMNS))
    d[:, 0] = t
    for s in segs:
        sel = t >= s.t0
        v1 = s.a1 * np.cos(2 * np.pi * F_D * t[sel])
        v2 = -s.sg * s.a2 * np.sin(2 * np.pi * F_D * t[sel])
        d[sel, 5:] = np.stack([1.2 + v1 / 2, 1.2 - v1 / 2, 1.2 + v2 / 2, 1.2 - v2 / 2], -1)
    assert len(pairs.read(d, segs, F_D)) == len(segs)
    swapped = d[:, [0, 1, 2, 3, 4, 6, 5, 7, 8]]        # ip and in exchanged: V_1 of the wrong sign
    with pytest.raises(spice.SimError, match="where the drive is"):
        pairs.read(swapped, segs, F_D)
    with pytest.raises(spice.SimError, match="too few points"):
        pairs.read(d[: len(d) // 2], segs, F_D)


@pytest.mark.parametrize("last", [0, 15])
def test_two_runs_at_once_are_booked_their_own_cpu(monkeypatch, last):
    """spice.run books the run that ends last with both runs' CPU: each is booked its own."""
    own = {0: 30.0, 15: 50.0}
    clock = iter([100.0, 180.0])
    monkeypatch.setattr(pairs, "_cpu", lambda: next(clock))

    def run(code, *args):
        spice.CPU[f"pairs_{code}"] = own[code] + (own[15 - code] if code == last else 0.0)
        return code

    monkeypatch.setattr(pairs, "_run", run)
    monkeypatch.setattr(spice, "CPU", {})
    assert pairs._run_both(F_D, 1e-12, 3, 0.6) == [0, 15]
    assert spice.CPU == {"pairs_0": 30.0, "pairs_15": 50.0}
