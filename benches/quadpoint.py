"""One transistor reading of the quadrature error, for the project's command benches.

Runs the quad bench's own deck (benches/quad.sp: the whole macro, a small kick, two settled windows
of 20 cycles at the outputs and at the tanks) at given pins (band, vt, c1, c2, dli, dlq) through
the model's block-simulation runner (model/spice.py: $SIGNOFF_HEADER and $SIGNOFF_NETLIST, so the
drawn core is its extraction), and reads it with the quad bench's own figures (benches/figures.py):
a reading that has not settled, or a run that printed no record, raises.
"""
from __future__ import annotations

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
from figures import phase_reading, quad, records  # noqa: E402
from model.spice import SimError, run  # noqa: E402

PINS = ("band", "c1", "c2", "vt", "ten", "inv", "dli", "dlq")
QUAD_DEFAULTS = {"band": 3, "c1": 8, "c2": 8, "vt": 0.6, "ten": 0, "inv": 0, "dli": 0.0, "dlq": 0.0}


def _inline(path: Path) -> str:
    """A deck or include file with its project-relative .include lines replaced by the files' text
    (the runner's folder is not the project's root)."""
    out = []
    for line in path.read_text().splitlines():
        m = re.match(r"^\.include\s+(\S+)\s*$", line)
        if m and (ROOT / m.group(1)).is_file():
            out.append(_inline(ROOT / m.group(1)))
        elif m:
            raise SimError(f"{path}: cannot find {m.group(1)} under {ROOT}")
        else:
            out.append(line)
    return "\n".join(out)


def body(pins: dict[str, float]) -> str:
    """quad.sp without its title, with its parameter line set to the given pins."""
    unknown = set(pins) - set(PINS)
    if unknown:
        raise ValueError(f"unknown pins {sorted(unknown)}")
    p = dict(QUAD_DEFAULTS, **pins)
    text = _inline(ROOT / "benches" / "quad.sp").split("\n", 1)[1]
    line = ".param " + " ".join(f"{k}={p[k]:g}" for k in PINS)
    new, n = re.subn(r"^\.param band=.*$", line, text, count=1, flags=re.M)
    if n != 1:
        raise SimError("benches/quad.sp: its parameter line (.param band=...) was not found")
    return re.sub(r"^\.end\s*$", "", new, flags=re.M)


def reading(name: str, **pins: float) -> dict[str, float]:
    """err_deg (at the outputs), f_mhz, out_swing_mv, and tank_err_deg, tank_i_mv and tank_q_mv (at the
    tanks: error and each tank's peak differential swing)."""
    out = run(name, body(pins), timeout=900)
    fig = quad(out)
    tank = phase_reading(records(out, "quadtank"), f"{name} at the tanks", ("tank_i_mv", "tank_q_mv"))
    fig["tank_err_deg"] = tank["err_deg"]
    fig["tank_i_mv"], fig["tank_q_mv"] = tank["tank_i_mv"], tank["tank_q_mv"]
    return fig
