#!/usr/bin/env python3
"""Band code and tuning voltage that put welquad at the radio's channel frequencies, at one corner.

For each target (2.400 GHz, mid-band 2.440 GHz, 2.4835 GHz) at the middle trim codes (8, 8): the
band code whose tuning range (vtune 0.2 to 1.0 V) holds the target furthest inside it, from band 3
outwards (the frequency falls as the band code rises and rises with vtune), then vtune by regula
falsi (Illinois) on the oscillation frequency until it lies within 2 MHz of the target. Every point
is a transistor reading of the quad bench's deck (benches/quadpoint.py; 10 ps step, whose
frequency reads about 0.13% below a 5 ps run's, 3 MHz at 2.44 GHz: docs/notes/meas-first-crossing.md).
Prints band_K, vt_K and f_K (MHz) for K = 2400, 2440 and 2484, and the points it ran.
Run as a command bench (it needs signoff's $SIGNOFF_HEADER and $SIGNOFF_NETLIST):
  signoff sim benches/model.toml channels --corner tt
"""
from __future__ import annotations

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from quadpoint import reading  # noqa: E402

TARGETS = {"2400": 2400.0, "2440": 2440.0, "2484": 2483.5}
VT_LO, VT_HI = 0.2, 1.0
TOL_MHZ = 2.0
MAX_STEPS = 8

_cache: dict[tuple[int, float], float] = {}


def freq(band: int, vt: float) -> float:
    key = (band, round(vt, 4))
    if key not in _cache:
        r = reading(f"b{band}_v{vt:.4f}", band=band, vt=vt, c1=8, c2=8)
        _cache[key] = r["f_mhz"]
        print(f"point band {band} vt {vt:.4f} f_mhz {r['f_mhz']:.2f} err_deg {r['err_deg']:.3f}", flush=True)
    return _cache[key]


def band_for(target: float) -> int:
    """The band whose range holds the target furthest inside it (margin = distance to the nearer end)."""
    band, seen = 3, {}
    while 0 <= band <= 7 and band not in seen:
        lo, hi = freq(band, VT_LO), freq(band, VT_HI)
        seen[band] = min(target - lo, hi - target)
        if target > hi:
            band -= 1
        elif target < lo:
            band += 1
        else:
            # inside: look one band each way, where the target may lie further inside
            for b in (band - 1, band + 1):
                if 0 <= b <= 7 and b not in seen:
                    seen[b] = min(target - freq(b, VT_LO), freq(b, VT_HI) - target)
            break
    best = max(seen, key=seen.get)
    if seen[best] < 0:
        raise SystemExit(f"channels: no band code reaches {target} MHz (margins {seen})")
    return best


def vtune_for(band: int, target: float) -> tuple[float, float]:
    a, b = VT_LO, VT_HI
    fa, fb = freq(band, a) - target, freq(band, b) - target
    side = 0
    for _ in range(MAX_STEPS):
        v = (a * fb - b * fa) / (fb - fa)
        fv = freq(band, v) - target
        if abs(fv) <= TOL_MHZ:
            return v, fv + target
        if fv * fb > 0:
            b, fb = v, fv
            if side == -1:
                fa /= 2
            side = -1
        else:
            a, fa = v, fv
            if side == 1:
                fb /= 2
            side = 1
    raise SystemExit(f"channels: band {band} did not come within {TOL_MHZ} MHz of {target} MHz "
                     f"in {MAX_STEPS} steps")


def main() -> int:
    for key, target in TARGETS.items():
        band = band_for(target)
        vt, f = vtune_for(band, target)
        print(f"band_{key} = {band}")
        print(f"vt_{key} = {vt:.4f}")
        print(f"f_{key} = {f:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
