"""Picture of the drawn wq_core from its GDS (gdstk and matplotlib): one colour a layer.

Usage: python layout/plot.py build/layout/wq_core.gds docs/plots/wq_core_layout.png
"""
import subprocess
import sys
from datetime import date

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402

LAYERS = [  # (layer, datatype), name, colour, alpha, drawn in this order
    ((31, 0), "NWell", "#c8c8c8", 0.5),
    ((1, 0), "Activ", "#2ca02c", 0.6),
    ((5, 0), "GatPoly", "#d62728", 0.8),
    ((8, 0), "Metal1", "#1f77b4", 0.5),
    ((10, 0), "Metal2", "#e377c2", 0.45),
    ((30, 0), "Metal3", "#ff7f0e", 0.55),
    ((50, 0), "Metal4", "#17becf", 0.5),
    ((126, 0), "TopMetal1", "#7f7f7f", 0.35),
    ((134, 0), "TopMetal2", "#bcbd22", 0.3),
]


def main(gds, png):
    lib = gdstk.read_gds(gds)
    top = lib.top_level()[0]
    shapes = {}
    for poly in top.get_polygons():
        shapes.setdefault((poly.layer, poly.datatype), []).append(poly.points)
    fig, ax = plt.subplots(figsize=(10, 6.8), dpi=110)
    for key, name, colour, alpha in LAYERS:
        if key in shapes:
            ax.add_collection(PolyCollection(shapes[key], facecolors=colour, edgecolors="none", alpha=alpha, label=name))
    for label in top.get_labels():
        if label.texttype == 2:
            ax.text(*label.origin, label.text, fontsize=6, ha="center", va="center", color="black")
    (x0, y0), (x1, y1) = top.bounding_box()
    ax.set_xlim(x0 - 2, x1 + 2)
    ax.set_ylim(y0 - 2, y1 + 2)
    ax.set_aspect("equal")
    ax.set_xlabel("x (um)")
    ax.set_ylabel("y (um)")
    commit = subprocess.run(["git", "log", "-1", "--format=%h", "--", "layout/wq_core.py"],
                            capture_output=True, text=True).stdout.strip()
    if subprocess.run(["git", "diff", "--quiet", "HEAD", "--", "layout/wq_core.py"]).returncode:
        commit += " with changes not committed"
    ax.set_title(f"wq_core, drawn ({x1 - x0:.0f} x {y1 - y0:.0f} um): stage 1 (I) left, stage 2 (Q) mirrored right\n"
                 f"make layout-plot: layout/wq_core.py of commit {commit or 'unknown'}, {date.today()}", fontsize=9)
    ax.legend(loc="upper left", fontsize=6, ncol=4, framealpha=0.9)
    fig.tight_layout()
    fig.savefig(png)


if __name__ == "__main__":
    main(*sys.argv[1:3])
