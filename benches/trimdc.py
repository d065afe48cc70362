#!/usr/bin/env python3
"""trimdc — the trim law of the drawn core at DC (command bench; row trim_dnl).

model/trim.py's DC sweep of wq_core with wq_bias: the current each stage draws through its tank
nodes at every trim code (both stages at one code, tank nodes at vdd). Prints each code's currents
and dnl_lsb, the largest |step - mean step| of stage 1 over codes 0..15 in LSB. A few CPU-seconds a
corner, so that the row and its planted fault run without the model's transients.
Exit 1 when the simulation fails or prints no value.
"""
from __future__ import annotations

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import spice, trim  # noqa: E402


def main() -> int:
    print(f"# trimdc at {spice.corner_name()}")
    law = trim.measure()
    print("# code  stage 1 (mA)  stage 2 (mA)")
    for c in trim.CODES:
        print(f"# {c:4d}  {law.i1[c] * 1e3:10.4f}  {law.i2[c] * 1e3:10.4f}")
    print(f"lsb_ua = {law.lsb() * 1e6:.3f}")
    print(f"dnl_lsb = {law.dnl_lsb():.4f}")
    return 0


if __name__ == "__main__":
    spice.exit_with("trimdc", main)
