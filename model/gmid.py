#!/usr/bin/env python3
"""gm/ID table of the kit's sg13_lv MOS devices, used to size every transistor in spice/.

Runs ngspice on one device (W = 10 um) swept in VGS at a fixed VDS and prints, for each
length, VGS, gm/ID (1/V), ID/W (uA/um), gds/gm and fT (GHz, from cgg). A sizing aid run by hand,
on the kit's own MOS library section (mos_tt, mos_ss, mos_ff ...), not a corner of the sign-off.
Usage:
    python3 model/gmid.py [nmos|pmos] [--section mos_tt] [--temp 27] [--vds 0.6]
"""
import argparse
import os
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
MODELS, OSDI = KIT / "models", KIT / "osdi"

LENGTHS = [0.13, 0.2, 0.3, 0.5, 1.0]
W = 10.0


def run(deck: str, timeout: int) -> str:
    """One deck in a scratch folder with the kit's compiled models; ngspice's output."""
    with tempfile.TemporaryDirectory() as tmp:
        init = ["set num_threads=1", "set ng_nomodcheck"] + [f"osdi {f}" for f in sorted(OSDI.glob("*.osdi"))]
        Path(tmp, ".spiceinit").write_text("\n".join(init) + "\n")
        Path(tmp, "deck.sp").write_text(deck)
        out = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp, capture_output=True, text=True, timeout=timeout)
    if out.returncode != 0:
        sys.exit(f"gmid: ngspice failed ({out.returncode}):\n{out.stdout[-2000:]}{out.stderr[-2000:]}")
    return out.stdout


def sweep(kind: str, section: str, temp: float, vds: float, length: float) -> np.ndarray:
    """Return rows of (vgs, id, gm, gds, cgg) for one device length."""
    dev = "sg13_lv_nmos" if kind == "nmos" else "sg13_lv_pmos"
    sgn = 1.0 if kind == "nmos" else -1.0
    inst = "n.xm.nsg13_lv_nmos" if kind == "nmos" else "n.xm.nsg13_lv_pmos"
    deck = f"""* gm/ID sweep
.lib {MODELS}/cornerMOSlv.lib {section}
.temp {temp}
vd d 0 {sgn * vds}
vg g 0 0
xm d g 0 0 {dev} w={W}u l={length}u ng=1
.control
set wr_singlescale
let vgs = 0.05
while vgs < 1.2
  alter vg dc = {sgn} * vgs
  op
  let idd = abs(@{inst}[ids])
  let gm = abs(@{inst}[gm])
  let gds = abs(@{inst}[gds])
  let cgg = abs(@{inst}[cgg])
  echo "ROW $&vgs $&idd $&gm $&gds $&cgg"
  let vgs = vgs + 0.025
end
.endc
.end
"""
    stdout = run(deck, timeout=300)
    rows = [list(map(float, line.split()[1:])) for line in stdout.splitlines() if line.startswith("ROW ")]
    if not rows:
        sys.exit(f"gmid: ngspice printed no rows for {dev} L={length}u:\n{stdout[-2000:]}")
    return np.array(rows)


def main() -> None:
    ap = argparse.ArgumentParser()
    ap.add_argument("kind", choices=["nmos", "pmos"])
    ap.add_argument("--section", default="mos_tt")
    ap.add_argument("--temp", type=float, default=27.0)
    ap.add_argument("--vds", type=float, default=0.6)
    args = ap.parse_args()
    print(f"# {args.kind} section={args.section} T={args.temp} VDS={args.vds} W={W}u")
    print("# L(um)  VGS(V)  gm/ID(1/V)  ID/W(uA/um)  gds/gm  fT(GHz)")
    for length in LENGTHS:
        r = sweep(args.kind, args.section, args.temp, args.vds, length)
        vgs, idd, gm, gds, cgg = r.T
        for target in (5, 8, 10, 12, 15, 18, 20):
            ok = np.where(gm / idd >= target)[0]
            if len(ok) == 0:
                continue
            i = ok[-1]  # highest VGS at which gm/ID still meets the target
            print(f"{length:6.2f}  {vgs[i]:6.3f}  {gm[i] / idd[i]:8.1f}  {idd[i] / W * 1e6:10.2f}  "
                  f"{gds[i] / gm[i]:7.3f}  {gm[i] / (2 * np.pi * cgg[i]) / 1e9:7.1f}")


if __name__ == "__main__":
    main()
