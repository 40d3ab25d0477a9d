#!/usr/bin/env python3
# ==============================================================================
# plots.py                    Datasheet curves from sign-off runs
# ==============================================================================
import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from husmo import measure  # noqa: E402
from husmo.post import CODES, LSB, PostError, dc_finals, read_table, whole_codes  # noqa: E402

CORNERS         = ("tt", "slow_cold", "fast_hot")
COLOURS         = {"tt": "#1f77b4", "slow_cold": "#2ca02c", "fast_hot": "#d62728"}
YIELD_LIMIT_LSB = 1.0
IREF_FLOOR_MV   = 50
VC_FLOOR_MV     = 100
GLITCH_LSB      = 8
DPI             = 80

# edges and ramp of the settling, step and startup benches (signoff/husmo.toml)
SETTLING_EDGES  = (1e-6, 3e-6)
STEP_EDGES      = (1e-6, 3e-6, 5e-6)
STARTUP_RAMP_US = 1


class PlotError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------
def locate(runs, bench, folder, name):
    """First RUN/bench/folder/name among the run folders."""
    for run in runs:
        path = Path(run) / bench / folder / name
        if path.is_file():
            return path
    looked = ", ".join(str(Path(run) / bench / folder) for run in runs)
    raise PlotError(f"no {name} in {looked}")


def table(runs, bench, folder, name):
    try:
        return read_table(locate(runs, bench, folder, name))
    except PostError as error:
        raise PlotError(str(error)) from None


def column(data, name):
    try:
        return data.column(name)
    except PostError as error:
        raise PlotError(str(error)) from None


def transfer(data):
    """Codes 0 to 255 and their output currents, in code order, from a linearity sweep."""
    try:
        data = whole_codes(data)
    except PostError as error:
        raise PlotError(str(error)) from None
    return np.rint(data.column("code")), column(data, "iout")


def finals(data, codes):
    try:
        return dc_finals(data, codes)
    except PostError as error:
        raise PlotError(str(error)) from None


def record_time(data):
    try:
        return measure.check_time(data.scale)
    except measure.MeasureError as error:
        raise PlotError(f"{data.path}: {error}") from None


# ------------------------------------------------------------------------------
# Model figures
# ------------------------------------------------------------------------------
def inl_yield_pct(inl_abs_max, limit=YIELD_LIMIT_LSB):
    """Share of samples whose worst INL is within the limit, in %."""
    values = np.asarray(inl_abs_max, dtype=float)
    if values.size == 0:
        raise PlotError("no samples")
    if np.any(values < 0):
        raise PlotError("a worst INL magnitude is negative")
    return 100.0 * np.count_nonzero(values <= limit) / values.size


def agreement_gap(code, inl_model, inl_transistor):
    """Largest |model - transistor| INL and the code where it falls."""
    gap = np.asarray(inl_model, dtype=float) - np.asarray(inl_transistor, dtype=float)
    index, value = measure.worst(gap)
    return value, int(code[index])


# ------------------------------------------------------------------------------
# Figure helpers
# ------------------------------------------------------------------------------
def finish(figure, axes, title, out):
    axes = np.atleast_1d(axes)
    for axis in axes:
        axis.grid(True, linewidth=0.3)
    shown = []
    for axis in axes:
        labels = axis.get_legend_handles_labels()[1]
        if labels and labels not in shown:
            axis.legend(fontsize=7)
            shown.append(labels)
    axes[0].set_title(title, fontsize=9)
    figure.tight_layout()
    out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(out, dpi=DPI, format="png")
    plt.close(figure)


def caption(text, run_name):
    return f"{text}, {run_name}" if run_name else text


# ------------------------------------------------------------------------------
# Transistor plots
# ------------------------------------------------------------------------------
def plot_linearity(runs, corners, out, run_name=""):
    figure, axes = plt.subplots(2, 1, figsize=(6.4, 4.6), sharex=True)
    for corner in corners:
        code, current = transfer(table(runs, "linearity", corner, "linearity.dat"))
        result = measure.endpoint_linearity(current)
        axes[0].plot(code[1:], result.dnl, color=COLOURS.get(corner), label=corner, linewidth=0.8)
        axes[1].plot(code, result.inl, color=COLOURS.get(corner), label=corner, linewidth=0.8)
    axes[0].set_ylabel("DNL (LSB)")
    axes[1].set_ylabel("endpoint INL (LSB)")
    axes[1].set_xlabel("code")
    axes[1].set_xlim(0, CODES - 1)
    finish(figure, axes, caption("Linearity, extracted ladder and drivers", run_name), out)


def edge_errors(data, final, start, stop):
    """Time after the edge in us and the output error in LSB, inside [start, stop)."""
    time = record_time(data)
    inside = (time >= start) & (time < stop)
    return (time[inside] - start) * 1e6, (column(data, "iout")[inside] - final) / LSB


def plot_settling(runs, corners, out, run_name="", edges=SETTLING_EDGES):
    up, down = edges
    below, above = CODES // 2 - 1, CODES // 2
    figure, axes = plt.subplots(1, 2, figsize=(6.4, 3.0), sharey=True)
    for corner in corners:
        record = table(runs, "settling", corner, "settling.dat")
        levels = finals(table(runs, "settling", corner, "settling_dc.dat"), (below, above))
        end = record_time(record)[-1]
        for axis, start, stop, code in ((axes[0], up, down, above), (axes[1], down, end, below)):
            time, error = edge_errors(record, levels[code], start, stop)
            axis.plot(time, error, color=COLOURS.get(corner), label=corner, linewidth=0.8)
    for axis, name in zip(axes, ("127 to 128", "128 to 127")):
        axis.axhspan(-0.5, 0.5, color="0.85", zorder=0)
        for level in (-GLITCH_LSB, GLITCH_LSB):
            axis.axhline(level, color="k", linestyle="--", linewidth=0.6)
        axis.set_xlabel(f"time after the edge, {name} (us)")
        axis.set_ylim(-1.5 * GLITCH_LSB, 1.5 * GLITCH_LSB)
    axes[0].set_ylabel("output error (LSB)")
    finish(figure, axes, caption("Midscale carry, extracted ladder", run_name), out)


def plot_step(runs, corners, out, run_name="", edges=STEP_EDGES):
    figure, axes = plt.subplots(3, 1, figsize=(6.4, 6.0), sharex=True)
    for corner in corners:
        record = table(runs, "step", corner, "step.dat")
        finals(table(runs, "step", corner, "step_dc.dat"), (0, CODES - 1))
        time = record_time(record) * 1e6
        style = dict(color=COLOURS.get(corner), label=corner, linewidth=0.8)
        axes[0].plot(time, column(record, "iout") * 1e6, **style)
        axes[1].plot(time, column(record, "viref") * 1e3, **style)
        axes[2].plot(time, column(record, "vc") * 1e3, **style)
    axes[1].axhline(IREF_FLOOR_MV, color="k", linestyle="--", linewidth=0.6)
    axes[2].axhline(VC_FLOOR_MV, color="k", linestyle="--", linewidth=0.6)
    axes[0].set_ylabel("output current (uA)")
    axes[1].set_ylabel("IREF (mV)")
    axes[2].set_ylabel("VC (mV)")
    up, down, again = (edge * 1e6 for edge in edges)
    axes[2].set_xlabel(f"time (us), code 0 to 255 at {up:g} us, 255 to 0 at {down:g} us, 0 to 255 at {again:g} us")
    finish(figure, axes, caption("Full-scale steps, extracted ladder", run_name), out)


def plot_startup(runs, corners, out, run_name=""):
    figure, axes = plt.subplots(3, 1, figsize=(6.4, 5.6), sharex=True)
    for corner in corners:
        folder = f"{corner}_ramp_us_{STARTUP_RAMP_US}"
        record = table(runs, "startup", folder, "startup.dat")
        final = finals(table(runs, "startup", folder, "startup_dc.dat"), (CODES // 2,))[CODES // 2]
        time = record_time(record) * 1e6
        style = dict(color=COLOURS.get(corner), label=corner, linewidth=0.8)
        axes[0].plot(time, column(record, "vdd"), **style)
        axes[1].plot(time, column(record, "iout") * 1e6, **style)
        axes[1].axhline(final * 1e6, color=COLOURS.get(corner), linestyle=":", linewidth=0.6)
        axes[2].plot(time, column(record, "viref") * 1e3, **style)
    axes[2].axhline(IREF_FLOOR_MV, color="k", linestyle="--", linewidth=0.6)
    axes[2].set_ylim(0, 300)
    axes[0].set_ylabel("VDD (V)")
    axes[1].set_ylabel("output (uA)")
    axes[2].set_ylabel("IREF (mV)")
    axes[2].set_xlabel(f"time (us), {STARTUP_RAMP_US} us ramp from 1 us, code 128")
    finish(figure, axes, caption("Start-up, extracted ladder", run_name), out)


# ------------------------------------------------------------------------------
# Model plots
# ------------------------------------------------------------------------------
def plot_yield(runs, corners, out, run_name=""):
    figure, axis = plt.subplots(figsize=(6.4, 3.2))
    samples = {corner: column(table(runs, "model", corner, "model_samples.dat"), "inl_abs_max_lsb")
               for corner in corners}
    shares = {corner: inl_yield_pct(values) for corner, values in samples.items()}
    top = max(YIELD_LIMIT_LSB, *(float(np.max(values)) for values in samples.values()))
    bins = np.linspace(0, 1.05 * top, 43)
    for corner, values in samples.items():
        label = f"{corner}, {values.size} samples, {shares[corner]:.1f} % within {YIELD_LIMIT_LSB:g} LSB"
        axis.hist(values, bins=bins, histtype="step", color=COLOURS.get(corner), label=label)
    axis.axvline(YIELD_LIMIT_LSB, color="k", linestyle="--", linewidth=0.6)
    axis.set_xlabel("worst endpoint INL of a sample (LSB)")
    axis.set_ylabel("samples")
    finish(figure, axis, caption("Mismatch yield, model", run_name), out)
    return shares


def plot_agreement(runs, out, run_name=""):
    data = table(runs, "agreement", "tt", "agreement.dat")
    code = column(data, "code")
    model = column(data, "inl_model")
    transistor = column(data, "inl_transistor")
    gap, at = agreement_gap(code, model, transistor)
    figure, axes = plt.subplots(2, 1, figsize=(6.4, 4.6), sharex=True)
    axes[0].plot(code, transistor, label="transistors", linewidth=0.8)
    axes[0].plot(code, model, label="model", linewidth=0.8, linestyle="--")
    axes[1].plot(code, model - transistor, color="k", linewidth=0.8,
                 label=f"worst {gap:.3f} LSB at code {at}")
    axes[0].set_ylabel("endpoint INL (LSB)")
    axes[1].set_ylabel("model - transistors (LSB)")
    axes[1].set_xlabel("code")
    finish(figure, axes, caption("Model against transistors, tt", run_name), out)
    return gap, at


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------
SINGLE_CORNER = {"agreement"}
PLOTS = {
    "linearity": plot_linearity,
    "settling":  plot_settling,
    "step":      plot_step,
    "startup":   plot_startup,
    "yield":     plot_yield,
    "agreement": lambda runs, corners, out, run_name: plot_agreement(runs, out, run_name),
}


def plot_request(text):
    """NAME or NAME:CORNER,CORNER."""
    name, colon, listed = text.partition(":")
    if name not in PLOTS:
        raise argparse.ArgumentTypeError(f"unknown plot {name!r} (known: {' '.join(PLOTS)})")
    corners = [corner for corner in listed.split(",") if corner] if colon else None
    if colon and not corners:
        raise argparse.ArgumentTypeError(f"no corners after {name}:")
    if corners and name in SINGLE_CORNER:
        raise argparse.ArgumentTypeError(f"{name} is drawn at tt alone and takes no corners")
    return name, corners


def parser():
    top = argparse.ArgumentParser(prog="scripts/plots.py", description="datasheet curves")
    top.add_argument("plots", nargs="*", type=plot_request,
                     help="plots to draw, each NAME or NAME:CORNER,... (default: all, at every corner)")
    top.add_argument("--runs", nargs="+", type=Path, default=[ROOT / "build" / "signoff" / "husmo" / "spec"],
                     help="spec folders of sign-off or sim runs, searched in order")
    top.add_argument("--out", type=Path, default=ROOT / "doc", help="folder for the PNGs")
    top.add_argument("--run-name", default="", help="run named in every title")
    return top


def main(argv=None):
    args = parser().parse_args(argv)
    requests = args.plots or [(name, None) for name in PLOTS]
    for run in args.runs:
        if not run.is_dir():
            print(f"plots: run folder {run} does not exist", file=sys.stderr)
            return 1

    # Draw all first, so that a missing input leaves no half-renewed set in doc/.
    drawn = []
    try:
        for name, corners in requests:
            out = args.out / f"{name}.png"
            staged = out.with_name(f".{name}.png.new")
            PLOTS[name](args.runs, corners or list(CORNERS), staged, args.run_name)
            drawn.append((staged, out))
    except (PlotError, measure.MeasureError) as error:
        plt.close("all")
        for staged, _ in drawn:
            staged.unlink(missing_ok=True)
        print(f"plots: {name}: {error}", file=sys.stderr)
        return 1
    for staged, out in drawn:
        staged.replace(out)
        print(f"plots: wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
