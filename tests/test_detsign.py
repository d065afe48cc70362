"""Planted offsets through the detsign bench (design review R10), and its output reader.

The sign-off deck (benches/detsign.sp) wires the filter straight to the preamplifier. The tests write
their own copy of it (build/tests/detsign_planted.sp) with a behavioural source between the two, run
through a configuration of their own that includes the project's (build/tests/planted.toml), so that no
ideal source stands between the IP's blocks in any deck that signs off. The source carries two planted
offsets at the preamp input: vos_mv stays with the detector, so the two Q polarities cancel it (the flips move apart and
offset_deg moves by vos/k), and vsig_mv follows the Q polarity as a phase error would (both flips
and residue_deg move by -vsig/k, and the wrong count follows the residue). Two runs put +X/+Y and
-X/-Y in, so each shift is seen in both orders and the bench's own gain k is the scale.

The runs use `signoff sim` (tt, no mismatch, 4 decisions a search to save time: 0.5 deg
resolution, which still puts the residue 0.25 deg or more beyond the +-1 deg that the wrong count
reads), the two at once, one thread each: about 170 s. The reader tests need no simulator.
Run: python3 -m pytest tests/test_detsign.py
"""
import os
import re
import shutil
import subprocess
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
ROOT_PATH = Path(ROOT)
NEEDED = ("wrong", "flip0_deg", "flip1_deg", "residue_deg", "offset_deg", "out_skew_deg", "saturated",
          "gain_mv_deg")
NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")

# planted offsets (mV at the preamp input) and the coarser search the tests run
VOS_MV = 4.0
VSIG_MV = 5.0
NSEARCH = 4
RESOLUTION_DEG = 8.0 / 2 ** NSEARCH


def parse_figures(text: str, bench: str = "detsign", corner: str = "tt") -> dict:
    """Figures of one run from signoff sim's summary line `BENCH CORNER...: name=value, ...`.

    Raises ValueError when the line is missing, or a needed figure is missing or not a number.
    """
    line = None
    for row in text.splitlines():
        if row.startswith(f"{bench} {corner}") and ":" in row:
            line = row.split(":", 1)[1]
    if line is None:
        raise ValueError(f"no '{bench} {corner}' line in the output")
    figures = {}
    for item in line.split(","):
        if "=" not in item:
            continue
        name, value = (part.strip() for part in item.split("=", 1))
        if NUMBER.match(value):
            figures[name] = float(value)
        else:
            figures[name] = value
    for name in NEEDED:
        if name not in figures:
            raise ValueError(f"figure {name} missing")
        if not isinstance(figures[name], float):
            raise ValueError(f"figure {name} is not a number: {figures[name]!r}")
    return figures


# --- the reader, on known text ---------------------------------------------------------------

GOOD = ("detsign tt: wrong=1, flip0_deg=-3.6, flip1_deg=0.6, residue_deg=-1.5, offset_deg=2.1, "
        "out_skew_deg=0.02, saturated=0, gain_mv_deg=3.04, lo_mv=409.5\nrow detector_sign ...\n")


def test_reader_known_line():
    f = parse_figures(GOOD)
    assert f["wrong"] == 1.0 and f["flip0_deg"] == -3.6 and f["residue_deg"] == -1.5
    assert f["gain_mv_deg"] == 3.04


def test_reader_missing_line():
    with pytest.raises(ValueError):
        parse_figures("row detector_sign, met on the schematic\n")


def test_reader_missing_figure():
    with pytest.raises(ValueError):
        parse_figures(GOOD.replace("residue_deg=-1.5, ", ""))


def test_reader_garbled_figure():
    with pytest.raises(ValueError):
        parse_figures(GOOD.replace("flip1_deg=0.6", "flip1_deg=0.6.1"))
    with pytest.raises(ValueError):
        parse_figures(GOOD.replace("wrong=1", "wrong=nan"))


# --- the bench, with planted offsets in both orders ------------------------------------------

# where the copy of the deck puts the planted source: between wq_lpf's output fp and wq_pre's input
WIRED = "xpre vdet 0 test_en fp fn pp pn nb_pre wq_pre"
PLANTED = """* planted offsets at the preamp input, in mV (a test case, not the product): vos_mv stays with the
* detector, vsig_mv follows the Q polarity as a phase error would
.param vos_mv=0 vsig_mv=0
bofs fpo fp v = 1m*({vos_mv} + {vsig_mv}*(1 - 2*v(invs)/{vdd}))
xpre vdet 0 test_en fpo fn pp pn nb_pre wq_pre"""
CONFIG = """# Written by tests/test_detsign.py: the project's configuration and the planted copy of detsign.
include = "signoff/welquad.toml"
[[bench]]
name = "detsign_planted"
deck = "build/tests/detsign_planted.sp"
"""


def planted_copy(deck: str) -> str:
    """The detsign deck with the planted source between the filter and the preamplifier."""
    if deck.count(WIRED) != 1:
        raise ValueError("the deck does not wire wq_lpf to wq_pre as expected")
    head = "* Written by tests/test_detsign.py from benches/detsign.sp: planted offsets, a test case.\n"
    return head + deck.replace(WIRED, PLANTED)


def test_planted_copy_only_in_the_copy():
    deck = (ROOT_PATH / "benches" / "detsign.sp").read_text()
    # the sign-off deck wires the filter to the preamplifier; only the copy has the planted source
    assert WIRED in deck and "bofs" not in deck and "fpo" not in deck
    copy = planted_copy(deck)
    assert copy.count("bofs fpo fp") == 1 and "xpre vdet 0 test_en fpo fn" in copy
    with pytest.raises(ValueError):
        planted_copy(deck.replace(WIRED, "xpre vdet 0 test_en fq fn pp pn nb_pre wq_pre"))


def write_planted() -> str:
    build = ROOT_PATH / "build" / "tests"
    build.mkdir(parents=True, exist_ok=True)
    (build / "detsign_planted.sp").write_text(planted_copy((ROOT_PATH / "benches" / "detsign.sp").read_text()))
    (build / "planted.toml").write_text(CONFIG)
    return "build/tests/planted.toml"


def run_bench(config: str, vos_mv: float, vsig_mv: float) -> dict:
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not installed: the planted cases can't run")
    out = tempfile.mkdtemp(prefix="detsign_case_")
    cmd = ["signoff", "sim", config, "detsign_planted", "--corner", "tt", "--samples", "0",
           "--out", out, "--at", f"vos_mv={vos_mv}", "--at", f"vsig_mv={vsig_mv}",
           "--at", f"nsearch={NSEARCH}"]
    run = subprocess.run(cmd, cwd=ROOT, capture_output=True, text=True, timeout=3600)
    # exit 1 is a missed row, which a planted case means to cause; anything else is a failed run
    if run.returncode not in (0, 1):
        pytest.fail(f"signoff sim failed ({run.returncode}):\n{run.stdout[-3000:]}{run.stderr[-3000:]}")
    shutil.rmtree(out, ignore_errors=True)
    try:
        figures = parse_figures(run.stdout, bench="detsign_planted")
        print(f"vos_mv={vos_mv} vsig_mv={vsig_mv}:", {k: figures[k] for k in NEEDED})
        return figures
    except ValueError as err:
        pytest.fail(f"detsign printed no usable figures ({err}):\n{run.stdout[-3000:]}{run.stderr[-3000:]}")


@pytest.fixture(scope="module")
def planted():
    # the two orders run at once (one ngspice thread each)
    config = write_planted()
    with ThreadPoolExecutor(max_workers=2) as pool:
        a = pool.submit(run_bench, config, VOS_MV, VSIG_MV)
        b = pool.submit(run_bench, config, -VOS_MV, -VSIG_MV)
        return a.result(), b.result()


def close(measured: float, expected: float, rel: float = 0.25) -> bool:
    """Within rel of the expected shift, plus the search's resolution (a factor 2 or a sign fails)."""
    return abs(measured - expected) <= rel * abs(expected) + RESOLUTION_DEG


def test_planted_searches_found_flips(planted):
    for f in planted:
        assert f["saturated"] == 0
        assert f["gain_mv_deg"] > 0


def test_planted_static_offset_cancels(planted):
    a, b = planted
    k = (a["gain_mv_deg"] + b["gain_mv_deg"]) / 2
    # the detector's own offset: offset_deg moves by +vos/k, the residue does not
    assert close(a["offset_deg"] - b["offset_deg"], 2 * VOS_MV / k)
    # each flip moves by the sum of both plants: inv = 0 by -(vos + vsig)/k, inv = 1 by (vos - vsig)/k
    assert close(a["flip0_deg"] - b["flip0_deg"], -2 * (VOS_MV + VSIG_MV) / k)
    assert close(a["flip1_deg"] - b["flip1_deg"], 2 * (VOS_MV - VSIG_MV) / k)


def test_planted_signal_offset_moves_residue(planted):
    a, b = planted
    k = (a["gain_mv_deg"] + b["gain_mv_deg"]) / 2
    assert close(a["residue_deg"] - b["residue_deg"], -2 * VSIG_MV / k)
    # +vsig looks like e > 0, so the residue goes negative, and the reverse
    assert a["residue_deg"] < -1 < 1 < b["residue_deg"]


def test_planted_wrong_count(planted):
    a, b = planted
    # vsig/k is about 1.3 deg at tt: with the residue near -1.3 deg (-1.25 or -1.5 at 0.5 deg resolution),
    # e = -1 deg is decided wrong (and e = +1 right); near +1.3 deg, e = +1 deg is wrong. One wrong
    # decision in each order.
    assert a["wrong"] == 1
    assert b["wrong"] == 1
