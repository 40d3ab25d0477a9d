# ==============================================================================
# post.py                     Sign-off figures from bench data files
# ==============================================================================
"""Figures from the data files that the bench decks write with wrdata.

A file or value that cannot give a figure ends the run with a non-zero exit
and no figures on stdout. A bench whose circuit did not reach the current
that it measures against (an ideal code current, or a DC run of the same
deck) is dead. It exits 0 but prints the failing value of its main figure,
so that the row fails on the figure, and says `dead:` on stderr.
"""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from husmo import measure

REFERENCE   = 20e-6
BITS        = 8
CODES       = 2**BITS
LSB         = REFERENCE / CODES
TOLERANCE   = 0.02 * (CODES - 1) * LSB + LSB
FAIL        = 999
GATE_SETTLE = 100e-9


class PostError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Data files
# ------------------------------------------------------------------------------
class Table:
    """One wrdata file: a header of names, then rows of numbers."""

    def __init__(self, path, names, rows):
        self.path = path
        self.names = names
        self.rows = rows

    def __len__(self):
        return self.rows.shape[0]

    def rows_where(self, mask):
        return Table(self.path, self.names, self.rows[mask])

    @property
    def scale(self):
        return self.rows[:, 0]

    def indices(self, name):
        found = [index for index, column in enumerate(self.names) if column == name]
        if not found:
            raise PostError(f"{self.path}: no column named {name!r} (header: {' '.join(self.names)})")
        return found

    def column(self, name):
        found = self.indices(name)
        if len(found) != 1:
            raise PostError(f"{self.path}: {len(found)} columns named {name!r}, expected one real column")
        return self.rows[:, found[0]]

    def complex_column(self, name):
        found = self.indices(name)
        if len(found) != 2:
            raise PostError(f"{self.path}: {len(found)} columns named {name!r}, expected real and imaginary")
        return self.rows[:, found[0]] + 1j * self.rows[:, found[1]]


def read_table(path):
    """Read a wrdata file written under wr_singlescale and wr_vecnames.

    Lines starting with '#' are allowed above the header, because the
    project's generated test cases say there what made them. ngspice itself
    never writes them.
    """
    path = Path(path)
    if not path.is_file():
        raise PostError(f"missing file {path}")
    try:
        lines = path.read_text().splitlines()
    except UnicodeDecodeError as error:
        raise PostError(f"{path}: not a text file ({error})") from None

    # header
    names = None
    body = []
    for number, line in enumerate(lines, 1):
        if names is None:
            if not line.strip() or line.lstrip().startswith("#"):
                continue
            names = line.split()
            if all(is_number(name) for name in names):
                raise PostError(f"{path}:{number}: expected a header of column names, found numbers")
        elif line.strip():
            body.append((number, line.split()))
    if names is None:
        raise PostError(f"empty file {path}")
    if not body:
        raise PostError(f"{path}: header but no data rows")

    # rows
    rows = np.empty((len(body), len(names)))
    for row, (number, fields) in enumerate(body):
        if len(fields) != len(names):
            raise PostError(f"{path}:{number}: {len(fields)} fields, the header has {len(names)}")
        for column, field in enumerate(fields):
            try:
                value = float(field)
            except ValueError:
                raise PostError(f"{path}:{number}: {names[column]} is not a number ({field!r})") from None
            if not math.isfinite(value):
                raise PostError(f"{path}:{number}: {names[column]} is {field}")
            rows[row, column] = value
    return Table(path, names, rows)


def is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def dc_finals(table, codes, column="iout"):
    """DC value of a column at each code, from a table with a code column."""
    code = table.column("code")
    current = table.column(column)
    rounded = np.rint(code)
    if np.any(np.abs(code - rounded) > 1e-3):
        raise PostError(f"{table.path}: the code column holds a value that is not a whole code")
    finals = {}
    for wanted in codes:
        rows = np.flatnonzero(rounded == wanted)
        if rows.size != 1:
            raise PostError(f"{table.path}: {rows.size} rows for code {wanted}, expected one")
        finals[wanted] = float(current[rows[0]])
    return finals


def record_time(table):
    try:
        return measure.check_time(table.scale)
    except measure.MeasureError as error:
        raise PostError(f"{table.path}: {error}") from None


# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------
class Figures:
    """Figures held back until the whole bench has been measured."""

    def __init__(self, bench):
        self.bench = bench
        self.lines = []

    def add(self, name, value):
        if isinstance(value, (int, np.integer)):
            self.lines.append(f"{name} = {int(value)}")
            return
        value = float(value)
        if not math.isfinite(value):
            raise PostError(f"figure {name} is {value}")
        self.lines.append(f"{name} = {value:.6g}")

    def note(self, message):
        print(f"husmo.post {self.bench}: note: {message}", file=sys.stderr)

    def dead(self, message):
        print(f"husmo.post {self.bench}: dead: {message}", file=sys.stderr)

    def emit(self):
        for line in self.lines:
            print(line)


def ideal_current(code, reference=REFERENCE):
    return code / CODES * reference


def off_ideal(current, code, reference=REFERENCE):
    """Why a code current is off code/256 of the reference by more than 2 % of full scale plus 1 LSB, or None."""
    error = current - ideal_current(code, reference)
    if abs(error) <= TOLERANCE * reference / REFERENCE:
        return None
    return (f"code {code} gives {current * 1e6:.4g} uA, {error / LSB:+.2f} LSB off "
            f"its ideal {ideal_current(code, reference) * 1e6:.4g} uA")


def reference_off(reference):
    """Why a mean reference current is more than 20 % off 20 uA, or None."""
    if abs(reference / REFERENCE - 1) <= 0.2:
        return None
    return f"mean reference current {reference * 1e6:.4g} uA is more than 20 % off {REFERENCE * 1e6:.4g} uA"


def whole_codes(table):
    """Rows of a linearity sweep at whole codes, in code order, each code 0 to 255 once.

    The sweep may step between whole codes and run either way.
    """
    whole = np.abs(table.column("code") - np.rint(table.column("code"))) < 1e-3
    table = table.rows_where(whole)
    table = table.rows_where(np.argsort(table.column("code"), kind="stable"))
    if len(table) != CODES:
        raise PostError(f"{table.path}: {len(table)} rows at whole codes, expected the {CODES} codes 0 to {CODES - 1}")
    if np.any(np.abs(table.column("code") - np.arange(CODES)) > 1e-3):
        raise PostError(f"{table.path}: codes are not 0 to {CODES - 1} in order")
    return table


# ------------------------------------------------------------------------------
# Benches
# ------------------------------------------------------------------------------
def linearity(folder, args, figures):
    table = whole_codes(read_table(folder / "linearity.dat"))
    current = table.column("iout")
    reference = float(np.mean(table.column("iref")))
    if not reference > 0:
        raise PostError(f"{table.path}: mean iref is {reference:.4g} A, not positive")

    lsb = measure.endpoint_lsb(current)
    fullscale = measure.fullscale_error_pct(current[-1], reference, BITS)

    # liveness
    reasons = [reference_off(reference)]
    if abs(fullscale) > 20:
        reasons.append(f"code-255 current is {fullscale:+.1f} % off 255/256 of iref")
    if not lsb > 0:
        reasons.append(f"endpoint LSB is {lsb:.4g} A")
    reasons = [reason for reason in reasons if reason]

    if reasons:
        figures.dead("; ".join(reasons))
        figures.add("dnl_abs_max_lsb", FAIL)
        figures.add("inl_abs_max_lsb", FAIL)
    else:
        result = measure.endpoint_linearity(current)
        dnl, dnl_code = result.dnl_worst()
        inl, inl_code = result.inl_worst()
        figures.add("dnl_abs_max_lsb", dnl)
        figures.add("inl_abs_max_lsb", inl)
        figures.add("dnl_worst_code", dnl_code)
        figures.add("inl_worst_code", inl_code)

    # the keep-alive sink holds the loop closed at code 0, so every code counts
    vc = table.column("vc")
    vdd = table.column("vdd")
    vsum = table.column("vsum")
    vdump = table.column("vdump")
    figures.add("lsb_na", lsb * 1e9)
    figures.add("fullscale_error_pct", fullscale)
    figures.add("vc_margin_mv", np.min(np.minimum(vc - 0.1, vdd - 0.3 - vc)) * 1e3)
    figures.add("sum_dump_max_uv", np.max(np.abs(vsum - vdump)) * 1e6)
    figures.add("iref_min_mv", np.min(table.column("viref")) * 1e3)
    figures.add("vdump_min_mv", np.min(vdump) * 1e3)
    figures.add("vdump_max_mv", np.max(vdump) * 1e3)


def fullscale(folder, args, figures):
    table = read_table(folder / "fullscale.dat")
    current = float(table.column("iout")[-1])
    reference = float(table.column("iref")[-1])
    if not reference > 0:
        raise PostError(f"{table.path}: iref is {reference:.4g} A, not positive")
    error = measure.fullscale_error_pct(current, reference, BITS)

    # A reference that never flowed would let a dead output agree with it.
    if reference_off(reference):
        figures.dead(reference_off(reference))
        figures.add("error_abs_pct", FAIL)
    else:
        figures.add("error_abs_pct", abs(error))
        figures.add("error_pct", error)
    figures.add("vout_v", table.column("vout")[-1])


def settle_after(figures, name, time, current, start, code, final):
    """Settling time in us to 0.5 LSB after one edge, or FAIL with a note."""
    stop = time[-1]
    seconds = measure.settling_time(time, current, start, stop, final, LSB / 2)
    if seconds is None:
        figures.note(f"{name} edge at {start:.4g} s not within 0.5 LSB of code {code} by {stop:.4g} s")
        return FAIL
    return seconds * 1e6


def finals_off(references, finals):
    """Liveness reasons of DC finals against their measured references."""
    reasons = [reference_off(value) for value in references.values()]
    reasons += [off_ideal(finals[code], code, references[code]) for code in finals]
    return [reason for reason in reasons if reason]


def excursion_after(time, current, start, stop, initial, final):
    """Peak beyond the band from initial to final after one edge (A), and its charge (C)."""
    peak, charge = measure.excursion(time, current, start, stop, initial, final)
    return abs(peak), charge


def gate_edges(figures, time, gates, edges, stop):
    """10 to 90 % times in ns of each gate after each edge, against its settled value.

    gates maps a name to its waveform. Each edge is timed against the gate's
    value GATE_SETTLE after it (or at the next edge, or at stop, if sooner):
    by then the gate has finished its edge, while VG, which the on gates
    follow, has not yet moved far with the new code. A gate that does not
    complete its transition gets FAIL and a note.
    """
    times = {}
    bounds = list(edges) + [stop]
    for index, edge in enumerate(edges):
        settled = min(edge + GATE_SETTLE, bounds[index + 1])
        for name, values in gates.items():
            seconds = measure.edge_time(time, values, edge, settled)
            if seconds is None:
                figures.note(f"{name} does not complete its edge at {edge:.4g} s")
                times[name, index] = FAIL
            else:
                times[name, index] = seconds * 1e9
    return times


def edge_ratio(rises, falls):
    """Slower direction over the faster, from the slowest edge of each direction."""
    rise, fall = max(rises), max(falls)
    if FAIL in (rise, fall):
        return FAIL
    if not min(rise, fall) > 0:
        raise PostError(f"an edge time is not positive (rise {rise:.4g} ns, fall {fall:.4g} ns)")
    return max(rise, fall) / min(rise, fall)


def settling(folder, args, figures):
    below, above = CODES // 2 - 1, CODES // 2
    record = read_table(folder / "settling.dat")
    finals_table = read_table(folder / "settling_dc.dat")
    finals = dc_finals(finals_table, (below, above))
    references = dc_finals(finals_table, (below, above), "iref")
    time = record_time(record)
    current = record.column("iout")
    gate = record.column("vg")
    up, down = args.edges
    if not time[0] <= up < down < time[-1]:
        raise PostError(f"edges {up:.4g} s and {down:.4g} s must be in order inside the record "
                        f"({time[0]:.4g} s to {time[-1]:.4g} s)")

    # The up window stops short of the down edge, so that a sample taken at
    # the edge itself cannot count against the up step.
    early = time < down
    steps = (
        ("up", time[early], current[early], gate[early], up, below, above),
        ("down", time, current, gate, down, above, below),
    )
    settled = {}
    glitch = {}
    droop = 0.0
    for name, window_time, window_current, window_gate, start, initial, code in steps:
        settled[name] = settle_after(figures, name, window_time, window_current, start, code, finals[code])
        glitch[name] = excursion_after(window_time, window_current, start, window_time[-1],
                                       finals[initial], finals[code])
        before = float(np.interp(start, time, gate))
        droop = max(droop, measure.largest_drop(window_time, window_gate, start, window_time[-1], before))

    # bit-7 gates: GS7 rises and GD7 falls at the up edge
    edges = gate_edges(figures, time, {"gs7": record.column("gs7"), "gd7": record.column("gd7")},
                       (up, down), time[-1])

    # liveness
    reasons = finals_off(references, finals)
    step = finals[above] - finals[below]
    if abs(step - references[above] / CODES) > LSB / 2:
        reasons.append(f"DC carry step is {step / LSB:.2f} LSB, not 1 LSB within 50 %")

    if reasons:
        figures.dead("; ".join(reasons) + f" (measured up {settled['up']:.4g} us, down {settled['down']:.4g} us)")
        figures.add("settle_us", FAIL)
        figures.add("glitch_lsb", FAIL)
    else:
        figures.add("settle_us", max(settled.values()))
        figures.add("settle_up_us", settled["up"])
        figures.add("settle_down_us", settled["down"])
        figures.add("glitch_lsb", max(peak for peak, _ in glitch.values()) / LSB)
        for name, (peak, charge) in glitch.items():
            figures.add(f"glitch_{name}_lsb", peak / LSB)
            figures.add(f"glitch_{name}_fc", charge * 1e15)
    figures.add("iref_min_mv", np.min(record.column("viref")) * 1e3)
    figures.add("vg_droop_mv", droop * 1e3)
    figures.add("drive_edge_ns", max(edges.values()))
    figures.add("gs7_rise_ns", edges["gs7", 0])
    figures.add("gs7_fall_ns", edges["gs7", 1])
    figures.add("gd7_fall_ns", edges["gd7", 0])
    figures.add("gd7_rise_ns", edges["gd7", 1])


def step(folder, args, figures):
    low, high = 0, CODES - 1
    record = read_table(folder / "step.dat")
    finals_table = read_table(folder / "step_dc.dat")
    finals = dc_finals(finals_table, (low, high))
    references = dc_finals(finals_table, (low, high), "iref")
    time = record_time(record)
    current = record.column("iout")
    first, down, second = args.edges
    if not time[0] <= first < down < second < time[-1]:
        raise PostError(f"edges {first:.4g} s, {down:.4g} s and {second:.4g} s must be in order inside the "
                        f"record ({time[0]:.4g} s to {time[-1]:.4g} s)")
    fullscale = (CODES - 1) / CODES * references[high]

    # Each window stops short of the next edge, as in settling. The second
    # up step starts from the history that the down step left.
    steps = (
        ("up", first, down, low, high),
        ("down", down, second, high, low),
        ("up2", second, time[-1] + 1, low, high),
    )
    settled = {}
    beyond = {}
    for name, start, stop, initial, code in steps:
        window = time < stop
        window_time, window_current = time[window], current[window]
        settled[name] = settle_after(figures, name, window_time, window_current, start, code, finals[code])
        peak, _ = excursion_after(window_time, window_current, start, window_time[-1],
                                  finals[initial], finals[code])
        beyond[name] = peak / fullscale * 100

    # VC after the down step, while the output sits at code 0
    window = (time >= down) & (time < second)
    vc_min = float(np.min(record.column("vc")[window]))

    # bit-7 gates with all eight bits switching
    gates = {"gs7": record.column("gs7"), "gd7": record.column("gd7")}
    edges = gate_edges(figures, time, gates, (first, down, second), time[-1])
    rises = [edges["gs7", 0], edges["gs7", 2], edges["gd7", 1]]
    falls = [edges["gs7", 1], edges["gd7", 0], edges["gd7", 2]]

    # liveness
    reasons = finals_off(references, finals)

    if reasons:
        figures.dead("; ".join(reasons) + f" (measured up {settled['up']:.4g} us, down {settled['down']:.4g} us)")
        figures.add("settle_us", FAIL)
        figures.add("overshoot_pct", FAIL)
        figures.add("iref_min_mv", 0.0)
        figures.add("vc_min_mv", 0.0)
        return
    figures.add("settle_us", max(settled.values()))
    figures.add("overshoot_pct", max(beyond.values()))
    for name in settled:
        figures.add(f"settle_{name}_us", settled[name])
        figures.add(f"overshoot_{name}_pct", beyond[name])
    figures.add("iref_min_mv", np.min(record.column("viref")) * 1e3)
    figures.add("vc_min_mv", vc_min * 1e3)
    figures.add("edge_max_ns", max(edges.values()))
    figures.add("edge_rise_ns", max(rises))
    figures.add("edge_fall_ns", max(falls))
    figures.add("edge_ratio", edge_ratio(rises, falls))
    figures.add("code0_offset_lsb", (finals[low] - ideal_current(low, references[low])) / LSB)


def supply(folder, args, figures):
    codes, times = args.codes, args.times
    if len(set(codes)) != len(codes):
        raise PostError("a code is listed twice")
    if len(times) != len(codes) + 1:
        raise PostError(f"{len(codes)} codes need {len(codes) + 1} times, got {len(times)}")
    if np.any(np.diff(times) <= 0):
        raise PostError("times must increase")
    record = read_table(folder / "supply.dat")
    time = record_time(record)
    drawn = record.column("idd")
    current = record.column("iout")

    # last quarter of each window
    supply_ua = {}
    reasons = []
    for code, start, stop in zip(codes, times[:-1], times[1:]):
        begin = stop - 0.25 * (stop - start)
        supply_ua[code] = measure.window_mean(time, drawn, begin, stop) * 1e6
        reason = off_ideal(measure.window_mean(time, current, begin, stop), code)
        if reason:
            reasons.append(reason)

    if reasons:
        measured = ", ".join(f"code {code} {value:.4g} uA" for code, value in supply_ua.items())
        figures.dead("; ".join(reasons) + f" (measured {measured})")
        figures.add("idd_ua", FAIL)
        return
    figures.add("idd_ua", max(supply_ua.values()))
    for code, value in supply_ua.items():
        figures.add(f"idd_c{code}_ua", value)


def startup(folder, args, figures):
    ramp_us = args.ramp_us
    if ramp_us is None:
        text = os.environ.get("SIGNOFF_RAMP_US")
        if text is None:
            raise PostError("ramp length unknown: set SIGNOFF_RAMP_US or give --ramp-us")
        try:
            ramp_us = float(text)
        except ValueError:
            raise PostError(f"SIGNOFF_RAMP_US is not a number ({text!r})") from None
    if not ramp_us > 0:
        raise PostError(f"ramp length {ramp_us} us is not positive")

    record = read_table(folder / "startup.dat")
    code = CODES // 2
    finals_table = read_table(folder / "startup_dc.dat")
    final = dc_finals(finals_table, (code,))[code]
    reference = dc_finals(finals_table, (code,), "iref")[code]
    time = record_time(record)
    current = record.column("iout")
    ramp_end = args.ramp_start + ramp_us * 1e-6
    if not time[0] <= ramp_end < time[-1]:
        raise PostError(f"ramp end {ramp_end:.4g} s is outside the record ({time[0]:.4g} s to {time[-1]:.4g} s)")

    seconds = measure.settling_time(time, current, ramp_end, time[-1], final, LSB / 2)

    # IREF is judged once the output has first come within the liveness band
    # of its final value. Before that the DAC draws no reference current, and
    # the bench's sink drops out as a real one would.
    viref = record.column("viref")
    working = (time >= ramp_end) & (np.abs(current - final) <= TOLERANCE)
    iref_min = float(np.min(viref[np.argmax(working):])) if np.any(working) else 0.0

    # liveness
    reasons = []
    if reference_off(reference):
        reasons.append("DC run: " + reference_off(reference))
    if off_ideal(final, code, reference):
        reasons.append("DC run: " + off_ideal(final, code, reference))
    if abs(current[-1] - final) > LSB / 2:
        offset = (current[-1] - final) / LSB
        reasons.append(f"last value {current[-1] * 1e6:.4g} uA is {offset:+.2f} LSB off the DC final")

    if reasons:
        figures.dead("; ".join(reasons))
        figures.add("settle_us", FAIL)
        figures.add("iref_min_mv", 0.0)
        return
    if seconds is None:
        figures.note("output never stays within 0.5 LSB of the DC final")
        figures.add("settle_us", FAIL)
    else:
        figures.add("settle_us", seconds * 1e6)
    figures.add("iref_min_mv", iref_min * 1e3)


def function(folder, args, figures):
    codes, period, start = args.codes, args.period, args.start
    if not period > 0:
        raise PostError(f"period {period} s is not positive")
    record = read_table(folder / "function.dat")
    time = record_time(record)
    current = record.column("iout")
    reference = record.column("iref")
    windows = int(math.floor((time[-1] - start) / period * (1 + 1e-9))) if time[-1] > start else 0
    if windows < len(codes):
        raise PostError(f"{record.path}: the record holds {windows} windows of {period:.4g} s from "
                        f"{start:.4g} s, but {len(codes)} codes were loaded")

    # settled value of each code
    errors = []
    references = []
    for index, code in enumerate(codes):
        stop = start + (index + 1) * period
        begin = stop - 0.1 * period
        settled = measure.window_mean(time, current, begin, stop)
        drawn = measure.window_mean(time, reference, begin, stop)
        errors.append((settled - code / CODES * drawn) / LSB)
        references.append(drawn)

    # An open IREF pin leaves iref and iout both near zero, which would agree.
    reason = next((reference_off(value) for value in references if reference_off(value)), None)
    if reason:
        figures.dead(reason)
        figures.add("error_max_lsb", FAIL)
    else:
        index, value = measure.worst(errors)
        figures.add("error_max_lsb", value)
        figures.add("error_worst_code", codes[index])
    figures.add("codes_checked", len(codes))


def loop_gain(folder, code):
    """Middlebrook's loop gain of one code from its voltage and current injection files."""
    voltage = read_table(folder / f"loop_c{code}_tv.dat")
    current = read_table(folder / f"loop_c{code}_ti.dat")
    frequency = voltage.scale
    if len(voltage) != len(current) or not np.allclose(frequency, current.scale, rtol=1e-9, atol=0):
        raise PostError(f"{voltage.path} and {current.path} are not on the same frequencies")
    try:
        return frequency, measure.double_injection(voltage.complex_column("tv"), current.complex_column("ti"))
    except measure.MeasureError as error:
        raise PostError(f"code {code}: {error}") from None


def loop(folder, args, figures):
    codes = args.codes
    if len(set(codes)) != len(codes):
        raise PostError("a code is listed twice")
    finals = dc_finals(read_table(folder / "loop_dc.dat"), codes)

    gains = {code: loop_gain(folder, code) for code in codes}
    margins = {}
    missing = []
    for code, (frequency, gain) in gains.items():
        try:
            result = measure.phase_margin(frequency, gain)
        except measure.MeasureError as error:
            raise PostError(f"loop_c{code}: {error}") from None
        if result is None:
            missing.append(code)
        else:
            margins[code] = result

    # liveness
    reasons = [reason for reason in (off_ideal(finals[code], code) for code in codes) if reason]
    if reasons:
        measured = ", ".join(f"code {code} {margin:.4g} deg" for code, (margin, _) in margins.items())
        figures.dead("; ".join(reasons) + (f" (measured {measured})" if measured else ""))
        figures.add("phase_margin_deg", 0.0)
        return

    # A code whose |T| never falls through 1 has no margin to show, so the row fails.
    if missing:
        listed = ", ".join(str(code) for code in missing)
        figures.note(f"|T| never falls through 1 at code {listed}, so phase_margin_deg is 0")
        figures.add("phase_margin_deg", 0.0)
        figures.add("phase_margin_worst_code", missing[0])
    else:
        worst_code = min(margins, key=lambda code: margins[code][0])
        figures.add("phase_margin_deg", margins[worst_code][0])
        figures.add("phase_margin_worst_code", worst_code)
    middle = min(codes, key=lambda code: abs(code - CODES // 2))
    if middle in margins:
        figures.add("crossover_128_mhz", margins[middle][1] * 1e-6)
    for code in codes:
        if code in margins:
            figures.add(f"pm_c{code}_deg", margins[code][0])
            figures.add(f"fc_c{code}_mhz", margins[code][1] * 1e-6)


def rail(folder, args, figures):
    codes = args.codes
    if len(set(codes)) != len(codes):
        raise PostError("a code is listed twice")
    finals = dc_finals(read_table(folder / "rail_dc.dat"), codes)
    tables = {code: read_table(folder / f"rail_c{code}.dat") for code in codes}

    # Middlebrook's combination of the two injections at the pass-device gate
    margins = {}
    gains = {}
    for code, table in tables.items():
        try:
            gain = measure.double_injection(table.complex_column("tv"), table.complex_column("ti"))
            result = measure.phase_margin(table.scale, gain)
        except measure.MeasureError as error:
            raise PostError(f"{table.path}: {error}") from None
        gains[code] = abs(gain[0])
        if result is None:
            figures.note(f"code {code}: |T| stays below 1 at every frequency (|T| = {gains[code]:.3g} "
                         f"at {table.scale[0]:.3g} Hz), so the rail has no loop to speak of")
            margins[code] = (0.0, None)
        else:
            margins[code] = result

    # liveness
    reasons = [reason for reason in (off_ideal(finals[code], code) for code in codes) if reason]
    if reasons:
        figures.dead("; ".join(reasons))
        figures.add("phase_margin_deg", 0.0)
        return

    worst = min(codes, key=lambda code: margins[code][0])
    figures.add("phase_margin_deg", margins[worst][0])
    figures.add("phase_margin_worst_code", worst)
    for code in codes:
        margin, crossover = margins[code]
        figures.add(f"pm_c{code}_deg", margin)
        figures.add(f"gain_c{code}_db", 20 * math.log10(max(gains[code], 1e-300)))
        if crossover is not None:
            figures.add(f"crossover_c{code}_mhz", crossover * 1e-6)


def dump_operating_point(table, loads):
    """DUMP and the load current that the cut copy reached at each load, in V and A."""
    load_ua = table.column("load_ua")
    vdump = table.column("vdump")
    current = table.column("iload_a")
    points = {}
    for load in loads:
        rows = np.flatnonzero(np.abs(load_ua - load) < 1e-6)
        if rows.size != 1:
            raise PostError(f"{table.path}: {rows.size} rows for a load of {load} uA, expected one")
        points[load] = (float(vdump[rows[0]]), float(current[rows[0]]))
    return points


def dumpref(folder, args, figures):
    loads = args.loads
    if len(set(loads)) != len(loads):
        raise PostError("a load is listed twice")
    points = dump_operating_point(read_table(folder / "dumpref_dc.dat"), loads)
    tables = {load: read_table(folder / f"dumpref_l{load}.dat") for load in loads}

    # Middlebrook's combination of the two injections at the shunt gate
    margins = {}
    gains = {}
    for load, table in tables.items():
        try:
            gain = measure.double_injection(table.complex_column("tv"), table.complex_column("ti"))
            result = measure.phase_margin(table.scale, gain)
        except measure.MeasureError as error:
            raise PostError(f"{table.path}: {error}") from None
        gains[load] = abs(gain[0])
        if result is None:
            figures.note(f"load {load} uA: |T| stays below 1 at every frequency (|T| = {gains[load]:.3g} "
                         f"at {table.scale[0]:.3g} Hz), so the stage has no loop to speak of")
            margins[load] = (0.0, None)
        else:
            margins[load] = result

    # liveness: the cut copy must carry its load and hold DUMP near its range
    reasons = []
    for load, (vdump, current) in points.items():
        if abs(current - load * 1e-6) > 0.01 * load * 1e-6 + 0.05e-6:
            reasons.append(f"load {load} uA: the load draws {current * 1e6:.4g} uA")
        if not 0.05 <= vdump <= 0.5:
            reasons.append(f"load {load} uA: DUMP is {vdump:.4g} V")
    if reasons:
        figures.dead("; ".join(reasons))
        figures.add("phase_margin_deg", 0.0)
        return

    worst = min(loads, key=lambda load: margins[load][0])
    figures.add("phase_margin_deg", margins[worst][0])
    figures.add("phase_margin_worst_load_ua", worst)
    for load in loads:
        margin, crossover = margins[load]
        figures.add(f"pm_l{load}_deg", margin)
        figures.add(f"gain_l{load}_db", 20 * math.log10(max(gains[load], 1e-300)))
        if crossover is not None:
            figures.add(f"crossover_l{load}_mhz", crossover * 1e-6)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------
def number_list(kind):
    def parse(text):
        try:
            values = [kind(field) for field in text.split(",") if field.strip()]
        except ValueError:
            raise argparse.ArgumentTypeError(f"not a comma-separated list of {kind.__name__}: {text!r}") from None
        if not values:
            raise argparse.ArgumentTypeError("empty list")
        return values
    return parse


def code_list(text):
    codes = number_list(int)(text)
    for code in codes:
        if not 0 <= code < CODES:
            raise argparse.ArgumentTypeError(f"code {code} is outside 0 to {CODES - 1}")
    return codes


def edge_times(count):
    def parse(text):
        edges = number_list(float)(text)
        if len(edges) != count:
            raise argparse.ArgumentTypeError(f"expected {count} edge times, got {len(edges)}")
        return edges
    return parse


def load_list(text):
    loads = number_list(int)(text)
    for load in loads:
        if load < 0:
            raise argparse.ArgumentTypeError(f"load {load} uA is negative")
    return loads


def parser():
    common = argparse.ArgumentParser(add_help=False)
    common.add_argument("--dir", type=Path, help="run folder (default: $SIGNOFF_DIR)")

    top = argparse.ArgumentParser(prog="python3 -m husmo.post", description="Husmo sign-off figures")
    benches = top.add_subparsers(dest="bench", required=True)
    benches.add_parser("linearity", parents=[common]).set_defaults(handler=linearity)
    benches.add_parser("fullscale", parents=[common]).set_defaults(handler=fullscale)

    bench = benches.add_parser("settling", parents=[common])
    bench.add_argument("--edges", type=edge_times(2), required=True, help="T1,T2 in s")
    bench.set_defaults(handler=settling)

    bench = benches.add_parser("step", parents=[common])
    bench.add_argument("--edges", type=edge_times(3), required=True, help="T1,T2,T3 in s")
    bench.set_defaults(handler=step)

    bench = benches.add_parser("supply", parents=[common])
    bench.add_argument("--codes", type=code_list, required=True)
    bench.add_argument("--times", type=number_list(float), required=True, help="window edges in s")
    bench.set_defaults(handler=supply)

    bench = benches.add_parser("startup", parents=[common])
    bench.add_argument("--ramp-start", type=float, required=True, help="s")
    bench.add_argument("--ramp-us", type=float, help="ramp length in us (default: $SIGNOFF_RAMP_US)")
    bench.set_defaults(handler=startup)

    bench = benches.add_parser("function", parents=[common])
    bench.add_argument("--codes", type=code_list, required=True)
    bench.add_argument("--period", type=float, required=True, help="s")
    bench.add_argument("--start", type=float, required=True, help="s")
    bench.set_defaults(handler=function)

    bench = benches.add_parser("loop", parents=[common])
    bench.add_argument("--codes", type=code_list, required=True)
    bench.set_defaults(handler=loop)

    bench = benches.add_parser("rail", parents=[common])
    bench.add_argument("--codes", type=code_list, required=True)
    bench.set_defaults(handler=rail)

    bench = benches.add_parser("dumpref", parents=[common])
    bench.add_argument("--loads", type=load_list, required=True, help="dump loads in uA")
    bench.set_defaults(handler=dumpref)
    return top


def main(argv=None):
    args = parser().parse_args(argv)
    figures = Figures(args.bench)
    try:
        folder = args.dir or os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise PostError("no run folder: set SIGNOFF_DIR or give --dir")
        folder = Path(folder)
        if not folder.is_dir():
            raise PostError(f"run folder {folder} does not exist")
        args.handler(folder, args, figures)
    except (PostError, measure.MeasureError) as error:
        print(f"husmo.post {args.bench}: error: {error}", file=sys.stderr)
        return 1
    figures.emit()
    return 0


if __name__ == "__main__":
    sys.exit(main())
