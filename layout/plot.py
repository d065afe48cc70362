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
from matplotlib.text import Text  # noqa: E402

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


def pins(ax, labels):
    """Pin names on a white ground; a name that would cover one already placed moves aside, right or
    left, on a leader to its pin (vss, nb_gmc, nb_gm and en share x = 0)."""
    ax.figure.canvas.draw()  # the final scale: layout and aspect applied
    renderer = ax.figure.canvas.get_renderer()
    box = dict(boxstyle="round,pad=0.15", facecolor="white", edgecolor="none", alpha=0.85)
    taken = []
    for lb in sorted(labels, key=lambda lb: (lb.origin[1], lb.origin[0])):
        for dx in (0, 24, -24, 48, -48):  # points
            if dx == 0:
                t = ax.text(*lb.origin, lb.text, fontsize=7, ha="center", va="center", bbox=box)
            else:
                t = ax.annotate(lb.text, lb.origin, xytext=(dx, 0), textcoords="offset points", fontsize=7,
                                va="center", ha="left" if dx > 0 else "right", bbox=box,
                                arrowprops=dict(arrowstyle="-", linewidth=0.5, color="black"))
                t.update_positions(renderer)
            extent = Text.get_window_extent(t, renderer).expanded(1.1, 1.2)
            if not any(extent.overlaps(other) for other in taken):
                taken.append(extent)
                break
            t.remove()
        else:
            sys.exit(f"no room for pin {lb.text} at {tuple(lb.origin)}")


def main(gds, png):
    lib = gdstk.read_gds(gds)
    top = lib.top_level()[0]
    shapes = {}
    for poly in top.get_polygons():
        shapes.setdefault((poly.layer, poly.datatype), []).append(poly.points)
    fig, ax = plt.subplots(figsize=(11, 8), dpi=110)
    for key, name, colour, alpha in LAYERS:
        if key in shapes:
            ax.add_collection(PolyCollection(shapes[key], facecolors=colour, edgecolors="none", alpha=alpha, label=name))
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
    # under the drawing, off the pins (the tank pins are at its top corners)
    ax.legend(loc="upper center", bbox_to_anchor=(0.5, -0.09), fontsize=7, ncol=len(LAYERS), frameon=False)
    fig.tight_layout()
    pins(ax, [lb for lb in top.get_labels() if lb.texttype == 2])  # placed at the final scale
    fig.savefig(png)


if __name__ == "__main__":
    main(*sys.argv[1:3])
