#!/usr/bin/env python3
# ==============================================================================
# layout_png.py               Picture of the drawn ladder for the datasheet
# ==============================================================================
import argparse
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from rules import RuleError, kit_layers, read_layout  # noqa: E402

# layer: face colour, opacity, in drawing order
STYLE = [
    ("Activ",     "#3a9d23", 0.9),
    ("GatPoly",   "#d62728", 0.8),
    ("Metal1",    "#1f77b4", 0.45),
    ("Metal2",    "#9467bd", 0.45),
    ("Metal3",    "#ff7f0e", 0.5),
    ("Metal4",    "#8c564b", 0.15),
    ("TopMetal1", "#e377c2", 0.25),
    ("TopMetal2", "#7f7f7f", 0.25),
]


def main():
    parser = argparse.ArgumentParser(description="Plot a drawn cell's layers to a PNG")
    parser.add_argument("gds", nargs="?", default="build/gds/husmo_ladder.gds")
    parser.add_argument("png", nargs="?", default="doc/layout.png")
    arguments = parser.parse_args()

    try:
        shapes = read_layout(arguments.gds, kit_layers(names=[name for name, _, _ in STYLE]))
    except RuleError as problem:
        sys.exit(f"layout_png: {problem}")

    figure, axes = plt.subplots(figsize=(3.6, 7.2), dpi=110)
    for name, colour, alpha in STYLE:
        polygons = [polygon.points for polygon in shapes[name]]
        axes.add_collection(PolyCollection(polygons, facecolors=colour, edgecolors="none", alpha=alpha,
                                           antialiased=False))
    axes.autoscale()
    axes.set_aspect("equal")
    axes.set_xlabel("um")
    axes.set_title(pathlib.Path(arguments.gds).stem, fontsize=9)
    axes.tick_params(labelsize=7)
    figure.tight_layout()
    figure.savefig(arguments.png)
    print(f"{arguments.png}: {pathlib.Path(arguments.png).stat().st_size // 1024} kB")


if __name__ == "__main__":
    main()
