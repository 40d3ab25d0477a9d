# ==============================================================================
# model_bench.py              Command benches of the ladder model
# ==============================================================================
"""python3 -m husmo.model_bench {model,agreement,offset}, run by signoff.

Each bench makes its own block runs at the corner of $SIGNOFF_HEADER and
prints 'name = number' lines, each followed by where the figure comes from.
Any failed simulation or unreadable value ends the bench with exit 1.
"""

import argparse
import math
import os
import resource
import sys
from pathlib import Path

import numpy as np

from husmo import blocks, measure, model, post

ROOT       = Path(__file__).resolve().parent.parent
LINEARITY  = ROOT / "benches" / "linearity.sp"
NOISE_CODE = 128
NOISE_BAND = (10.0, 1e6)
YIELD_INL  = 1.0


class Figures:
    def __init__(self):
        self.lines = []

    def add(self, name, value, source):
        value = float(value)
        if not math.isfinite(value):
            raise blocks.BlockError(f"figure {name} is {value}")
        self.lines.append(f"{name} = {value:.6g}  {source}")

    def emit(self):
        print("\n".join(self.lines))


def write_table(path, names, columns):
    rows = np.column_stack([np.asarray(column, dtype=float) for column in columns])
    lines = [" ".join(f"{name:<16}" for name in names)]
    lines += [" ".join(f"{value: .9e}" for value in row) for row in rows]
    Path(path).write_text("\n".join(lines) + "\n")


def stage_figures(figures, parameters):
    figures.add("vg_v", parameters.vg, "block run of the bias, dump-reference and gate-bias blocks")
    figures.add("dump_v", parameters.dump, "block run of the bias, dump-reference and gate-bias blocks")
    for index, stage in enumerate(parameters.stages, 1):
        figures.add(f"split{index}_ppm", (stage.beta - 0.5) * 1e6, "one-stage bench, schematic, beta - 1/2")


# ------------------------------------------------------------------------------
# Whole-circuit runs
# ------------------------------------------------------------------------------
def circuit_lines(run):
    """The linearity bench's circuit with the top level included from the project."""
    body, control = blocks.deck_body(LINEARITY)
    blocks.substitute(body, r"\.include cells/husmo\.spice\s*$",
                      lambda line: f".include {ROOT / 'cells' / 'husmo.spice'}", LINEARITY)
    head = [f".include {run.header}", f".include {run.netlist}"]
    return head, body, control


def transistor_linearity(run):
    """INL of the whole circuit from the linearity bench, at every code."""
    head, body, control = circuit_lines(run)
    deck = ["Husmo model: whole-circuit linearity for the agreement", *head, *body, *control]
    folder, _ = run.ngspice("linearity", "\n".join(deck) + "\n")
    try:
        table = post.whole_codes(post.read_table(folder / "linearity.dat"))
        current = table.column("iout")
        reference = float(np.mean(table.column("iref")))
    except post.PostError as error:
        raise blocks.BlockError(str(error)) from None
    dead = post.reference_off(reference) or post.off_ideal(current[-1], model.CODES - 1, reference)
    if dead:
        raise blocks.BlockError(f"the whole circuit is not live: {dead}")
    return measure.endpoint_linearity(current).inl


def noise(run):
    """Output noise current at midscale from .noise, in A rms over NOISE_BAND and up to 100 kHz.

    The ladder's thermal noise of de Haan's eq. (7) is part of it, beside the
    loop's and the bias blocks' own. The bench's reference and next-stage
    resistors are made noiseless, so that the figure is the DAC's own. KLU
    breaks .noise, so the deck asks for the sparse solver. The noise
    analysis does not find its operating point after the first one unless
    the circuit is reset in between, nor while its input source has no AC
    value.
    """
    head, body, _ = circuit_lines(run)
    blocks.substitute(body, r"vcode\s", lambda line: f"vcode code 0 {NOISE_CODE}", LINEARITY)
    blocks.substitute(body, r"iref\s", lambda line: line + " ac 1", LINEARITY)
    blocks.substitute(body, r"rref\s", lambda line: line + " noisy=0", LINEARITY)
    blocks.substitute(body, r"rout\s", lambda line: line + " noisy=0", LINEARITY)
    low, high = NOISE_BAND
    deck = ["Husmo model: output noise current at midscale", *head, ".options sparse", *body,
            "* output current sensed as a voltage, 1 V per A",
            "hsense isense 0 vout 1",
            ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
            "op", "let iout = -i(vout)", 'echo "result iout $&iout"', "reset",
            f"noise v(isense) iref dec 20 {low:g} {high:g}",
            "setplot noise1", "wrdata noise_spectrum.dat onoise_spectrum",
            "setplot noise2", "let total = onoise_total", 'echo "result total $&total"', ".endc", ".end"]
    folder, results = run.ngspice("noise", "\n".join(deck) + "\n")
    current, total = blocks.need(results, "noise", ("iout", "total"))
    dead = post.off_ideal(current, NOISE_CODE)
    if dead:
        raise blocks.BlockError(f"noise run not at a live point: {dead}")

    # the part up to 100 kHz, from the spectrum
    try:
        table = post.read_table(folder / "noise_spectrum.dat")
        frequency, density = table.scale, table.column("onoise_spectrum")
    except post.PostError as error:
        raise blocks.BlockError(str(error)) from None
    inside = frequency <= 1e5 * (1 + 1e-9)
    power = np.diff(frequency[inside]) * (density[inside][1:] ** 2 + density[inside][:-1] ** 2) / 2
    return total, math.sqrt(np.sum(power))


# ------------------------------------------------------------------------------
# Benches
# ------------------------------------------------------------------------------
def bench_model(run, figures):
    parameters = blocks.parameters(run)
    noise_total, noise_low = noise(run)

    # nominal transfer with the loop offset
    result = measure.endpoint_linearity(model.nominal(parameters))
    dnl = np.concatenate(([0.0], result.dnl))
    write_table(run.folder / "model_nominal.dat", ("code", "inl", "dnl"), (np.arange(model.CODES), result.inl, dnl))

    # seeded samples
    inl, dnl_worst = model.worst(model.sampled(parameters))
    write_table(run.folder / "model_samples.dat", ("sample", "inl_abs_max_lsb", "dnl_abs_max_lsb"),
                (np.arange(1, len(inl) + 1), inl, dnl_worst))

    source = "model, from block runs at this corner"
    figures.add("dnl_abs_max_lsb", result.dnl_worst()[0], source)
    figures.add("inl_abs_max_lsb", result.inl_worst()[0], source)
    figures.add("inl_worst_code", result.inl_worst()[1], source)
    figures.add("inl_yield_pct", 100 * np.mean(inl <= YIELD_INL), f"{source}, {len(inl)} seeded samples")
    figures.add("inl_sample_worst_lsb", np.max(inl), f"{source}, {len(inl)} seeded samples")
    figures.add("inl_sample_median_lsb", np.median(inl), f"{source}, {len(inl)} seeded samples")
    figures.add("vos_sys_uv", parameters.vos_sys * 1e6, "OTA block run, schematic")
    figures.add("ota_sigma_uv", parameters.ota_sigma * 1e6, "input pair area and the kit's PMOS A_VT")
    where = f"estimate from .noise of the whole circuit at code {NOISE_CODE}"
    figures.add("noise_lsb_rms", noise_total / model.LSB, f"{where}, {NOISE_BAND[0]:g} Hz to {NOISE_BAND[1]:g} Hz")
    figures.add("noise_100khz_lsb_rms", noise_low / model.LSB, f"{where}, {NOISE_BAND[0]:g} Hz to 100 kHz")
    stage_figures(figures, parameters)


def bench_agreement(run, figures):
    parameters = blocks.parameters(run)
    inl_model = measure.endpoint_linearity(model.nominal(parameters)).inl
    inl_transistor = transistor_linearity(run)
    write_table(run.folder / "agreement.dat", ("code", "inl_model", "inl_transistor"),
                (np.arange(model.CODES), inl_model, inl_transistor))

    figures.add("inl_gap_lsb", model.worst_gap(inl_model, inl_transistor),
                "worst-code INL, model against the whole circuit with the extracted ladder")
    figures.add("inl_model_lsb", measure.worst(inl_model)[1], "model, from block runs at this corner")
    figures.add("inl_transistor_lsb", measure.worst(inl_transistor)[1], "whole circuit, extracted ladder")
    figures.add("inl_code_gap_lsb", model.code_gap(inl_model, inl_transistor),
                "largest gap at one code, model against the whole circuit")
    stage_figures(figures, parameters)


def bench_offset(run, figures):
    text = os.environ.get("SIGNOFF_VOFF_MV")
    if text is None:
        raise blocks.BlockError("SIGNOFF_VOFF_MV is not set")
    try:
        voff = float(text) * 1e-3
    except ValueError:
        raise blocks.BlockError(f"SIGNOFF_VOFF_MV is not a number ({text!r})") from None
    if voff == 0:
        raise blocks.BlockError("SIGNOFF_VOFF_MV is zero, so no offset is forced")

    parameters = blocks.parameters(run, loop_offset=False)
    deck = run.fill("offset.sp", VG=f"{parameters.vg:.9g}", DUMP=f"{parameters.dump:.9g}",
                    SUM=f"{parameters.dump + voff:.9g}")
    folder, _ = run.ngspice("offset", deck)
    try:
        currents = []
        for name in ("offset_zero.dat", "offset_forced.dat"):
            table = post.read_table(folder / name)
            if len(table) != model.CODES or np.any(np.abs(table.column("code") - np.arange(model.CODES)) > 1e-3):
                raise blocks.BlockError(f"{table.path}: codes are not 0 to {model.CODES - 1}")
            currents.append(table.column("isum"))
    except post.PostError as error:
        raise blocks.BlockError(str(error)) from None
    for current in currents:
        dead = post.off_ideal(current[-1], model.CODES - 1)
        if dead:
            raise blocks.BlockError(f"the forced ladder is not live: {dead}")

    shift_ngspice = measure.endpoint_linearity(currents[1]).inl - measure.endpoint_linearity(currents[0]).inl
    shift_model = model.inl_shift(parameters, voff)
    write_table(run.folder / "offset.dat", ("code", "shift_ngspice", "shift_model"),
                (np.arange(model.CODES), shift_ngspice, shift_model))

    figures.add("inl_shift_gap_lsb", model.code_gap(shift_ngspice, shift_model),
                "largest gap over the codes, extracted ladder in ngspice against the model")
    figures.add("shift_ngspice_lsb", measure.worst(shift_ngspice)[1], "extracted ladder, SUM forced off DUMP")
    figures.add("shift_model_lsb", measure.worst(shift_model)[1], "model, from one-stage benches")
    figures.add("voff_mv", voff * 1e3, "forced SUM - DUMP")
    stage_figures(figures, parameters)


BENCHES = {"model": bench_model, "agreement": bench_agreement, "offset": bench_offset}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m husmo.model_bench", description="Husmo ladder model benches")
    parser.add_argument("bench", choices=sorted(BENCHES))
    args = parser.parse_args(argv)
    figures = Figures()
    try:
        run = blocks.Run()
        BENCHES[args.bench](run, figures)
    except (blocks.BlockError, model.ModelError, measure.MeasureError) as error:
        print(f"husmo.model_bench {args.bench}: failed: {error}", file=sys.stderr)
        return 1
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures.add("cpu_s", used.ru_utime + used.ru_stime, "ngspice runs of this bench")
    figures.emit()
    return 0


if __name__ == "__main__":
    sys.exit(main())
