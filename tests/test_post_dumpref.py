# ==============================================================================
# test_post_dumpref.py        Dump-stage loop margin from written cases
# ==============================================================================
import math
from pathlib import Path

import numpy as np
import pytest

from husmo import post

ROOT = Path(__file__).resolve().parent.parent
FREQUENCY = np.logspace(1, 9, 161)
LOADS = "0,1,5,20,25"


# ------------------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------------------
def write(folder, name, columns):
    """Columns, a list of (name, values), in the layout of ngspice's wrdata."""
    folder.mkdir(parents=True, exist_ok=True)
    names = [column for column, _ in columns]
    data = np.column_stack([np.asarray(values, dtype=float) for _, values in columns])
    lines = [" " + "".join(f"{column:<18}" for column in names)]
    lines += ["".join(f"{value: .10e} " for value in row) for row in data]
    (folder / name).write_text("\n".join(lines) + "\n")


def two_pole(gain, first, second):
    s = 1j * FREQUENCY
    return gain / ((1 + s / first) * (1 + s / second))


def dump_case(folder, gains, points=None):
    """gains maps each load in uA to (DC gain G0, first pole, second pole, za/zb).

    The loop gain is T = G/(1 + k) for a two-pole amplifier G and a break
    loaded by k, and the injections give Tv = G + k and Ti = (1 + G)/k.
    """
    loads = list(gains)
    for load, (gain, first, second, loading) in gains.items():
        amplifier = two_pole(gain, first, second)
        voltage = amplifier + loading
        current = (1 + amplifier) / loading
        write(folder, f"dumpref_l{load}.dat", [("frequency", FREQUENCY), ("tv", voltage.real), ("tv", voltage.imag),
                                                ("ti", current.real), ("ti", current.imag)])
    points = points or {load: (0.23, load * 1e-6) for load in loads}
    write(folder, "dumpref_dc.dat", [("point", range(len(loads))), ("load_ua", loads),
                                     ("vdump", [points[load][0] for load in loads]),
                                     ("iload_a", [points[load][1] for load in loads])])
    return folder


def margin(gain, first, second, loading=0.0):
    """Phase margin and crossover of G/(1 + k) for a two-pole G, in closed form."""
    gain = gain / (1 + loading)
    a = 1 / (first * second) ** 2
    b = 1 / first**2 + 1 / second**2
    crossover = math.sqrt((-b + math.sqrt(b * b - 4 * a * (1 - gain**2))) / (2 * a))
    return 180 - math.degrees(math.atan(crossover / first) + math.atan(crossover / second)), crossover


WORST_FIRST = {0: (200, 2e4, 1.5e6, 1.0), 1: (300, 1e4, 4e6, 0.5), 5: (600, 1e4, 1e7, 0.5),
               20: (2000, 5e3, 2e7, 1.0), 25: (2000, 5e3, 2.5e7, 1.0)}
WORST_LAST = {0: (2000, 5e3, 2.5e7, 1.0), 1: (600, 1e4, 1e7, 0.5), 5: (300, 1e4, 4e6, 0.5),
              20: (2000, 5e3, 2e7, 1.0), 25: (200, 2e4, 1.5e6, 1.0)}


@pytest.fixture
def run(capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)

    def call(folder, loads=LOADS):
        code = post.main(["dumpref", "--loads", loads, "--dir", str(folder)])
        out, err = capsys.readouterr()
        if code != 0:
            assert out == "", "figures printed by a failed run"
            return code, {}, err
        figures = {}
        for line in out.splitlines():
            name, value = line.split(" = ")
            figures[name] = float(value)
        return code, figures, err

    return call


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("gains", [WORST_FIRST, WORST_LAST], ids=["worst_first", "worst_last"])
def test_worst_load_in_both_orders(run, tmp_path, gains):
    code, figures, err = run(dump_case(tmp_path, gains))
    assert code == 0, err
    expected = {load: margin(*gains[load]) for load in gains}
    worst = min(expected, key=lambda load: expected[load][0])
    assert figures["phase_margin_deg"] == pytest.approx(expected[worst][0], abs=0.05)
    assert figures["phase_margin_worst_load_ua"] == worst
    for load, (value, crossover) in expected.items():
        assert figures[f"pm_l{load}_deg"] == pytest.approx(value, abs=0.05)
        assert figures[f"crossover_l{load}_mhz"] == pytest.approx(crossover * 1e-6, rel=1e-3)
        gain, _, _, loading = gains[load]
        assert figures[f"gain_l{load}_db"] == pytest.approx(20 * math.log10(gain / (1 + loading)), abs=0.01)


def test_margins_differ_enough_to_catch_a_factor_of_two():
    # twice or half the loop gain moves the worst margin by several degrees
    gain, first, second, loading = WORST_FIRST[0]
    value, _ = margin(gain, first, second, loading)
    assert abs(margin(2 * gain, first, second, loading)[0] - value) > 5
    assert abs(margin(gain / 2, first, second, loading)[0] - value) > 5


def test_loaded_break_differs_from_the_amplifier(run, tmp_path):
    # the amplifier alone, which the voltage ratio or the unloaded formula
    # reads, crosses higher and with less margin
    _, figures, _ = run(dump_case(tmp_path, WORST_FIRST))
    unloaded, _ = margin(*WORST_FIRST[0][:3])
    assert figures["pm_l0_deg"] - unloaded > 5


# ------------------------------------------------------------------------------
# Failing loops and dead runs
# ------------------------------------------------------------------------------
def test_without_crossing_fails(run, tmp_path):
    gains = dict(WORST_FIRST)
    gains[5] = (0.5, 1e4, 1e7, 0.5)
    code, figures, err = run(dump_case(tmp_path, gains))
    assert code == 0 and "load 5 uA" in err
    assert figures["phase_margin_deg"] == 0 and figures["phase_margin_worst_load_ua"] == 5
    assert "crossover_l5_mhz" not in figures


def test_gain_left_at_top_fails(run, tmp_path):
    gains = dict(WORST_FIRST)
    gains[20] = (1e8, 1e3, 1e12, 1.0)
    code, _, err = run(dump_case(tmp_path, gains))
    assert code != 0 and "dumpref_l20" in err


@pytest.mark.parametrize("points", [
    {0: (0.23, 0.0), 1: (0.23, 1e-6), 5: (0.23, 5e-6), 20: (0.23, 12e-6), 25: (0.23, 25e-6)},
    {0: (0.23, 0.0), 1: (0.0, 1e-6), 5: (0.23, 5e-6), 20: (0.23, 20e-6), 25: (0.23, 25e-6)},
], ids=["load_not_reached", "dump_dead"])
def test_dead_run_fails_its_row(run, tmp_path, points):
    code, figures, err = run(dump_case(tmp_path, WORST_FIRST, points))
    assert code == 0 and "dead:" in err and figures == {"phase_margin_deg": 0}


# ------------------------------------------------------------------------------
# Broken input
# ------------------------------------------------------------------------------
def test_missing_load_file_fails(run, tmp_path):
    folder = dump_case(tmp_path, WORST_FIRST)
    (folder / "dumpref_l5.dat").unlink()
    code, _, err = run(folder)
    assert code != 0 and "missing file" in err


def test_load_missing_from_operating_points_fails(run, tmp_path):
    folder = dump_case(tmp_path, WORST_FIRST)
    code, _, err = run(folder, "0,1,5,20,25,30")
    assert code != 0 and "0 rows for a load of 30 uA" in err


@pytest.mark.parametrize("how, hint", [
    ("text", "is not a number"),
    ("nan", "is nan"),
    ("short", "fields, the header has"),
    ("empty", "empty file"),
    ("header", "no data rows"),
])
@pytest.mark.parametrize("name", ["dumpref_l0.dat", "dumpref_dc.dat"])
def test_garbled_file_fails(run, tmp_path, how, hint, name):
    folder = dump_case(tmp_path, WORST_FIRST)
    path = folder / name
    lines = path.read_text().splitlines()
    fields = lines[2].split()
    if how == "text":
        fields[1] = "abc"
        lines[2] = " ".join(fields)
    elif how == "nan":
        fields[1] = "nan"
        lines[2] = " ".join(fields)
    elif how == "short":
        lines[2] = " ".join(fields[:-1])
    elif how == "empty":
        lines = []
    else:
        lines = lines[:1]
    path.write_text("\n".join(lines) + ("\n" if lines else ""))
    code, _, err = run(folder)
    assert code != 0 and hint in err, err


def test_load_listed_twice_fails(run, tmp_path):
    code, _, err = run(dump_case(tmp_path, WORST_FIRST), "0,5,5")
    assert code != 0 and "twice" in err


@pytest.mark.parametrize("loads", ["0,-1", "0,x", ""])
def test_bad_load_list_is_refused(tmp_path, loads):
    with pytest.raises(SystemExit):
        post.main(["dumpref", "--loads", loads, "--dir", str(tmp_path)])


# ------------------------------------------------------------------------------
# Bench copy of the cell
# ------------------------------------------------------------------------------
def subcircuit(path, name):
    """Device lines of one subcircuit, comments and continuations joined."""
    lines, inside = [], False
    for line in path.read_text().splitlines():
        if line.lower().startswith(".subckt " + name.lower() + " "):
            inside = True
            continue
        if inside and line.lower().startswith(".ends"):
            return lines
        if inside and line.strip() and not line.startswith("*"):
            if line.startswith("+"):
                lines[-1] += " " + line[1:].strip()
            else:
                lines.append(" ".join(line.split()))
    raise AssertionError(f"{name} not found in {path}")


def test_cut_is_the_dump_reference_cell():
    cell = subcircuit(ROOT / "cells" / "husmo_dumpref.spice", "husmo_dumpref")
    cut = subcircuit(ROOT / "benches" / "dumpref.sp", "husmo_dumpref_cut")
    renamed = []
    for line in cell:
        fields = line.split()
        if fields[0] == "xsh":
            fields[2] = "XG"
        renamed.append(" ".join(fields))
    assert cut == renamed
