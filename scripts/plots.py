# ==============================================================================
# plots.py                    Datasheet curves from sign-off runs
# ==============================================================================
"""Writes doc/*.png from the run folders of the last sign-off or sim run."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from husmo import measure  # noqa: E402
from husmo.post import read_table  # noqa: E402


def find(name, corner, runs):
    for folder in runs:
        for path in sorted(Path(folder).glob(f"**/{corner}/{name}")):
            return path
    raise SystemExit(f"plots: no {name} for {corner} under {', '.join(map(str, runs))}")


def linearity(runs, corners, out):
    figure, axes = plt.subplots(2, 1, figsize=(6.4, 4.8), sharex=True)
    for corner in corners:
        table = read_table(find("linearity.dat", corner, runs))
        codes = table.column("code")
        result = measure.endpoint_linearity(table.column("iout"))
        axes[0].plot(codes[1:], result.dnl, label=corner, linewidth=0.8)
        axes[1].plot(codes, result.inl, label=corner, linewidth=0.8)
    axes[0].set_ylabel("DNL (LSB)")
    axes[1].set_ylabel("INL (LSB)")
    axes[1].set_xlabel("code")
    for axis in axes:
        axis.grid(True, linewidth=0.3)
        axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out, dpi=90)


def settling(runs, corners, out):
    figure, axis = plt.subplots(figsize=(6.4, 3.2))
    for corner in corners:
        table = read_table(find("settling.dat", corner, runs))
        axis.plot(table.scale * 1e6, table.column("iout") * 1e6, label=corner, linewidth=0.8)
    axis.set_xlabel("time (us)")
    axis.set_ylabel("output current (uA)")
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out, dpi=90)


def main(argv=None):
    parser = argparse.ArgumentParser(description="datasheet curves")
    parser.add_argument("--runs", nargs="+", default=[str(ROOT / "build" / "signoff")])
    parser.add_argument("--corners", default="tt,slow_cold,fast_hot")
    args = parser.parse_args(argv)
    corners = args.corners.split(",")
    linearity(args.runs, corners, ROOT / "doc" / "linearity.png")
    settling(args.runs, corners, ROOT / "doc" / "settling.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
