# ==============================================================================
# test_post.py                Bench figures from the cases in tests/cases
# ==============================================================================
import filecmp
import importlib.util
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

from husmo import post

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
LSB = 20e-6 / 256

spec = importlib.util.spec_from_file_location("make_cases", CASES / "make_cases.py")
make_cases = importlib.util.module_from_spec(spec)
spec.loader.exec_module(make_cases)

FUNCTION_CODES = ",".join(str(code) for code in make_cases.FUNCTION_CODES)
ARGUMENTS = {
    "linearity": ["linearity"],
    "fullscale": ["fullscale"],
    "settling": ["settling", "--edges", "0.5e-6,1.75e-6"],
    "supply": ["supply", "--codes", "0,128,255", "--times", "0,20e-6,40e-6,60e-6"],
    "startup": ["startup", "--ramp-start", "1e-6", "--ramp-us", "1"],
    "function": ["function", "--codes", FUNCTION_CODES, "--period", "1e-6", "--start", "0.5e-6"],
    "loop": ["loop", "--codes", "1,128,255"],
    "rail": ["rail", "--codes", "0,128,255"],
    "step": ["step", "--edges", "1e-6,3e-6,5e-6"],
}
ARGUMENTS["settling_dc"] = ARGUMENTS["settling"]
ARGUMENTS["loop_dc"] = ARGUMENTS["loop"]
ARGUMENTS["loop_ti"] = ARGUMENTS["loop"]
ARGUMENTS["rail_dc"] = ARGUMENTS["rail"]
ARGUMENTS["step_dc"] = ARGUMENTS["step"]


# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------
def parse(text):
    figures = {}
    for line in text.splitlines():
        match = re.fullmatch(r"([a-z0-9_]+) = (\S+)", line)
        assert match, f"not a figure line: {line!r}"
        figures[match[1]] = float(match[2])
    return figures


@pytest.fixture
def run(capsys, monkeypatch):
    for name in list(os.environ):
        if name.startswith("SIGNOFF_"):
            monkeypatch.delenv(name)

    def call(bench, case, *extra):
        code = post.main([*ARGUMENTS[bench], *extra, "--dir", str(CASES / case)])
        out, err = capsys.readouterr()
        if code != 0:
            assert out == "", "figures printed by a failed run"
            return code, {}, err
        return code, parse(out), err

    return call


def two_pole_margin(gain, first, second):
    a = 1 / (first * second) ** 2
    b = 1 / first**2 + 1 / second**2
    crossover = math.sqrt((-b + math.sqrt(b * b - 4 * a * (1 - gain**2))) / (2 * a))
    return 180 - math.degrees(math.atan(crossover / first) + math.atan(crossover / second)), crossover


# ------------------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------------------
def test_cases_match_their_generator(tmp_path):
    make_cases.build(tmp_path)
    for folder in sorted(tmp_path.iterdir()):
        names = sorted(path.name for path in folder.iterdir())
        assert names == sorted(path.name for path in (CASES / folder.name).iterdir()), folder.name
        match, mismatch, errors = filecmp.cmpfiles(folder, CASES / folder.name, names, shallow=False)
        assert not mismatch and not errors, f"{folder.name}: rerun tests/cases/make_cases.py"


# ------------------------------------------------------------------------------
# Linearity
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("case", ["linearity_planted", "linearity_substeps", "linearity_downward"])
def test_linearity_planted_step(run, case):
    code, figures, err = run("linearity", case)
    assert code == 0 and "dead" not in err
    assert figures["dnl_abs_max_lsb"] == pytest.approx(0.4, abs=1e-4)
    assert figures["dnl_worst_code"] == 128
    assert figures["inl_abs_max_lsb"] == pytest.approx(0.2 + 4 * 0.3 * 128 * 127 / 255**2, abs=1e-4)
    assert figures["inl_worst_code"] == 128
    assert figures["lsb_na"] == pytest.approx(0.995 * LSB * 1e9, rel=1e-5)
    fullscale = 12e-12 + 255 * 0.995 * LSB
    assert figures["fullscale_error_pct"] == pytest.approx(100 * (fullscale / (255 / 256 * 20e-6) - 1), abs=1e-4)
    assert figures["vc_margin_mv"] == pytest.approx(-20, abs=1e-3)
    assert figures["sum_dump_max_uv"] == pytest.approx(37, abs=1e-3)
    assert figures["iref_min_mv"] == pytest.approx(540, abs=1e-3)
    assert figures["vdump_min_mv"] == pytest.approx(196, abs=0.01)
    assert figures["vdump_max_mv"] == pytest.approx(204, abs=0.01)


@pytest.mark.parametrize("case, inl_code, vc_side", [("linearity_early", 40, "low"), ("linearity_late", 200, "high")])
def test_linearity_worst_code_and_vc_side(run, case, inl_code, vc_side):
    # VC runs 0.15 to 0.6 V (early) or 0.3 to 0.85 V (late): 50 mV from one edge of 0.1 to 0.9 V
    code, figures, _ = run("linearity", case)
    assert code == 0
    assert figures["inl_abs_max_lsb"] == pytest.approx(0.7, abs=1e-4)
    assert figures["inl_worst_code"] == inl_code
    assert figures["dnl_abs_max_lsb"] == pytest.approx(0.7, abs=1e-4)
    assert figures["dnl_worst_code"] == inl_code + 1
    assert figures["vc_margin_mv"] == pytest.approx(50, abs=1e-3)


@pytest.mark.parametrize("case", ["linearity_dead", "linearity_negative"])
def test_linearity_dead(run, case):
    code, figures, err = run("linearity", case)
    assert code == 0 and "dead:" in err
    assert figures["dnl_abs_max_lsb"] == 999 and figures["inl_abs_max_lsb"] == 999
    assert "dnl_worst_code" not in figures


def test_linearity_needs_256_codes(run):
    code, _, err = run("linearity", "linearity_rows")
    assert code != 0 and "255 rows" in err


# ------------------------------------------------------------------------------
# Full scale
# ------------------------------------------------------------------------------
def test_fullscale_uses_the_last_row(run):
    code, figures, _ = run("fullscale", "fullscale_ok")
    expected = 100 * (19.75e-6 / (255 / 256 * 19.9e-6) - 1)
    assert code == 0
    assert figures["error_pct"] == pytest.approx(expected, abs=1e-5) and expected < 0
    assert figures["error_abs_pct"] == pytest.approx(-expected, abs=1e-5)
    assert figures["vout_v"] == pytest.approx(0.7)


def test_fullscale_high(run):
    code, figures, _ = run("fullscale", "fullscale_high")
    expected = 100 * (20.3e-6 / (255 / 256 * 20e-6) - 1)
    assert figures["error_pct"] == pytest.approx(expected, abs=1e-5) and expected > 0
    assert figures["error_abs_pct"] == pytest.approx(expected, abs=1e-5)


def test_fullscale_dead_reference(run):
    code, figures, err = run("fullscale", "fullscale_dead")
    assert code == 0 and "dead:" in err and figures["error_abs_pct"] == 999


# ------------------------------------------------------------------------------
# Settling
# ------------------------------------------------------------------------------
SLOW = 100e-9 * math.log(6 / 0.5) * 1e6
FAST = 60e-9 * math.log(4 / 0.5) * 1e6


@pytest.mark.parametrize("case, up, down", [("settling_up_slow", SLOW, FAST), ("settling_down_slow", FAST, SLOW)])
def test_settling_both_orders(run, case, up, down):
    code, figures, _ = run("settling", case)
    assert code == 0
    assert figures["settle_up_us"] == pytest.approx(up, rel=1e-3)
    assert figures["settle_down_us"] == pytest.approx(down, rel=1e-3)
    assert figures["settle_us"] == pytest.approx(SLOW, rel=1e-3)
    assert figures["vg_droop_mv"] == pytest.approx(20, abs=1e-3)
    assert figures["iref_min_mv"] == pytest.approx(540, abs=1e-3)


def glitch_answer(tau, kick, step):
    """Peak beyond the band in LSB at the first sample after the edge (5 ns), and its charge in fC.

    The output starts kick LSB past the final value, on the far side of the
    initial one, so it leaves the band by kick e^(-t/tau) - step, where step
    is the size of the carry in LSB. The charge is that excess integrated
    from the first sample until it returns to the band, plus the triangle
    from the in-band sample at the edge itself to the first one.
    """
    first = 5e-9
    peak = abs(kick) * math.exp(-first / tau) - step
    back = tau * math.log(abs(kick) / step)
    charge = (abs(kick) * tau * (math.exp(-first / tau) - math.exp(-back / tau)) - step * (back - first)
              + peak * first / 2) * LSB
    return peak, charge * 1e15


@pytest.mark.parametrize("case, up, down", [
    ("settling_up_slow", (100e-9, -6), (60e-9, 4)),
    ("settling_down_slow", (60e-9, -4), (100e-9, 6)),
])
def test_settling_glitch_both_orders(run, case, up, down):
    code, figures, _ = run("settling", case)
    assert code == 0
    step = (make_cases.SETTLE_FINALS[128] - make_cases.SETTLE_FINALS[127]) / LSB
    up_peak, up_charge = glitch_answer(*up, step)
    down_peak, down_charge = glitch_answer(*down, step)
    assert figures["glitch_up_lsb"] == pytest.approx(up_peak, rel=1e-6)
    assert figures["glitch_down_lsb"] == pytest.approx(down_peak, rel=1e-6)
    assert figures["glitch_lsb"] == pytest.approx(max(up_peak, down_peak), rel=1e-6)
    assert figures["glitch_up_fc"] == pytest.approx(up_charge, rel=0.01)
    assert figures["glitch_down_fc"] == pytest.approx(down_charge, rel=0.01)


@pytest.mark.parametrize("case, gs7, gd7", [
    ("settling_up_slow", (16, 4), (8, 32)),
    ("settling_down_slow", (32, 8), (4, 16)),
])
def test_settling_drive_edges_against_settled_gate(run, case, gs7, gd7):
    # The gates settle at 0.55 V, under the 0.62 V of VG before the edge,
    # so 90 % of VG would never be reached.
    code, figures, _ = run("settling", case)
    assert code == 0
    assert figures["gs7_rise_ns"] == pytest.approx(gs7[0], rel=1e-6)
    assert figures["gs7_fall_ns"] == pytest.approx(gs7[1], rel=1e-6)
    assert figures["gd7_fall_ns"] == pytest.approx(gd7[0], rel=1e-6)
    assert figures["gd7_rise_ns"] == pytest.approx(gd7[1], rel=1e-6)
    assert figures["drive_edge_ns"] == pytest.approx(32, rel=1e-6)


def test_settling_swapped_edges_do_not_settle(run):
    code, figures, _ = run("settling", "settling_up_slow", "--edges", "1.75e-6,2.5e-6")
    assert code == 0 and figures["settle_us"] == 999


def test_settling_stuck_msb(run):
    code, figures, _ = run("settling", "settling_stuck")
    assert code == 0 and figures["settle_us"] == 999 and figures["settle_up_us"] == 999


@pytest.mark.parametrize("case", ["settling_dead", "settling_flat"])
def test_settling_dead_dc(run, case):
    code, figures, err = run("settling", case)
    assert code == 0 and "dead:" in err and figures["settle_us"] == 999
    assert "settle_up_us" not in figures


def test_settling_edges_outside_record(run):
    code, _, err = run("settling", "settling_up_slow", "--edges", "0.5e-6,5e-6")
    assert code != 0 and "edges" in err


# ------------------------------------------------------------------------------
# Supply current
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("case, expected", [
    ("supply_top_high", {0: 40, 128: 55, 255: 70}),
    ("supply_zero_high", {0: 72, 128: 55, 255: 40}),
])
def test_supply_last_quarter(run, case, expected):
    code, figures, _ = run("supply", case)
    assert code == 0
    for value, current in expected.items():
        assert figures[f"idd_c{value}_ua"] == pytest.approx(current, abs=1e-3)
    assert figures["idd_ua"] == pytest.approx(max(expected.values()), abs=1e-3)


def test_supply_dead_output(run):
    code, figures, err = run("supply", "supply_dead")
    assert code == 0 and "dead:" in err and figures["idd_ua"] == 999


def test_supply_needs_one_more_time_than_codes(run):
    code, _, err = run("supply", "supply_top_high", "--times", "0,20e-6,40e-6")
    assert code != 0 and "times" in err


# ------------------------------------------------------------------------------
# Start-up
# ------------------------------------------------------------------------------
def startup_expected(ramp_us):
    # the output rises from 2.3 us with a 0.5 us time constant towards 9.98 uA
    return 2.3 + 0.5 * math.log(make_cases.STARTUP_FINAL / (LSB / 2)) - (1 + ramp_us)


@pytest.mark.parametrize("ramp_us", [1.0, 0.5])
def test_startup_from_ramp_end(run, ramp_us):
    code, figures, _ = run("startup", "startup_ok", "--ramp-us", str(ramp_us))
    assert code == 0
    assert figures["settle_us"] == pytest.approx(startup_expected(ramp_us), rel=1e-3)


def test_startup_ramp_from_environment(run, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_RAMP_US", "1")
    assert post.main(["startup", "--ramp-start", "1e-6", "--dir", str(CASES / "startup_ok")]) == 0
    assert parse(capsys.readouterr().out)["settle_us"] == pytest.approx(startup_expected(1.0), rel=1e-3)
    monkeypatch.delenv("SIGNOFF_RAMP_US")
    assert post.main(["startup", "--ramp-start", "1e-6", "--dir", str(CASES / "startup_ok")]) != 0
    out, err = capsys.readouterr()
    assert out == "" and "SIGNOFF_RAMP_US" in err


@pytest.mark.parametrize("case", ["startup_dead", "startup_stuck"])
def test_startup_dead(run, case):
    code, figures, err = run("startup", case)
    assert code == 0 and "dead:" in err and figures["settle_us"] == 999
    if case == "startup_dead":
        assert figures["iref_min_mv"] == 0


@pytest.mark.parametrize("case", ["startup_ok", "startup_iref_late"])
def test_startup_iref_after_the_output_works(run, case):
    # 20 mV at 3 us comes before the output reaches its band (3.82 us); the
    # later dips are 60 and 75 mV, in either order
    code, figures, _ = run("startup", case)
    assert code == 0
    assert figures["iref_min_mv"] == pytest.approx(60, abs=1e-6)


# ------------------------------------------------------------------------------
# Function
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("case, worst", [("function_early", 255), ("function_late", 200)])
def test_function_worst_code(run, case, worst):
    # errors are planted against 19.8 uA, so an ideal taken from 20 uA would miss by 2.55 LSB at 255
    code, figures, _ = run("function", case)
    assert code == 0
    assert figures["error_max_lsb"] == pytest.approx(3.0, abs=1e-3)
    assert figures["error_worst_code"] == worst
    assert figures["codes_checked"] == len(make_cases.FUNCTION_CODES)


def test_function_short_record(run):
    code, _, err = run("function", "function_short")
    assert code != 0 and "7 windows" in err


def test_function_dead_reference(run):
    code, figures, err = run("function", "function_dead")
    assert code == 0 and "dead:" in err and figures["error_max_lsb"] == 999


# ------------------------------------------------------------------------------
# Loop gain
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("case, gains", [
    ("loop_worst_first", make_cases.LOOP_WORST_FIRST),
    ("loop_worst_last", make_cases.LOOP_WORST_LAST),
])
def test_loop_worst_code(run, case, gains):
    code, figures, _ = run("loop", case)
    assert code == 0
    expected = {value: two_pole_margin(*gains[value]) for value in gains}
    worst = min(expected, key=lambda value: expected[value][0])
    assert figures["phase_margin_deg"] == pytest.approx(expected[worst][0], abs=0.05)
    assert figures["phase_margin_worst_code"] == worst
    for value, (margin, _) in expected.items():
        assert figures[f"pm_c{value}_deg"] == pytest.approx(margin, abs=0.05)
    assert figures["crossover_128_mhz"] == pytest.approx(expected[128][1] * 1e-6, rel=1e-3)


def test_loop_without_crossing_fails(run):
    # code 128 has a DC loop gain of 0.5, so it has no margin to give
    code, figures, err = run("loop", "loop_no_crossing")
    assert code == 0 and "code 128" in err
    assert figures["phase_margin_deg"] == 0 and figures["phase_margin_worst_code"] == 128
    assert "pm_c128_deg" not in figures
    assert figures["pm_c255_deg"] == pytest.approx(two_pole_margin(1000, 1e3, 0.5e6)[0], abs=0.05)


def test_loop_injections_on_different_frequencies(run):
    code, _, err = run("loop", "loop_grid")
    assert code != 0 and "same frequencies" in err


def test_loop_files_hold_a_loaded_break():
    # the unloaded combination (Tv Ti - 1)/(Ti + 1) reads the amplifier, not the loop
    voltage = post.read_table(CASES / "loop_worst_first" / "loop_c128_tv.dat")
    current = post.read_table(CASES / "loop_worst_first" / "loop_c128_ti.dat")
    tv, ti = voltage.complex_column("tv"), current.complex_column("ti")
    naive, _ = post.measure.phase_margin(voltage.scale, (tv * ti - 1) / (ti + 1))
    assert abs(naive - two_pole_margin(2000, 1e3, 5e6)[0]) > 5


def test_loop_gain_left_at_top(run):
    code, _, err = run("loop", "loop_high")
    assert code != 0 and "loop_c255" in err


def test_loop_dead(run):
    code, figures, err = run("loop", "loop_dead")
    assert code == 0 and "dead:" in err and figures == {"phase_margin_deg": 0}


def test_loop_written_by_ngspice(capsys, monkeypatch):
    # loop.sp in the case folder breaks T = 1000 / ((1 + jf/1 kHz) (1 + jf/5 MHz))
    # where the 5 MHz pole comes from the loading of the break alone
    assert post.main(["loop", "--codes", "128", "--dir", str(CASES / "ngspice_loop")]) == 0
    figures = parse(capsys.readouterr().out)
    margin, crossover = two_pole_margin(1000, 1e3, 5e6)
    assert figures["phase_margin_deg"] == pytest.approx(margin, abs=0.05)
    assert figures["crossover_128_mhz"] == pytest.approx(crossover * 1e-6, rel=1e-3)


# ------------------------------------------------------------------------------
# Rail loop gain
# ------------------------------------------------------------------------------
def rail_margin(gain, first, second, loading):
    return two_pole_margin(gain / (1 + loading), first, second)


@pytest.mark.parametrize("case, gains", [
    ("rail_worst_first", make_cases.RAIL_WORST_FIRST),
    ("rail_worst_last", make_cases.RAIL_WORST_LAST),
])
def test_rail_worst_code(run, case, gains):
    code, figures, _ = run("rail", case)
    assert code == 0
    expected = {value: rail_margin(*gains[value]) for value in gains}
    worst = min(expected, key=lambda value: expected[value][0])
    assert figures["phase_margin_deg"] == pytest.approx(expected[worst][0], abs=0.05)
    assert figures["phase_margin_worst_code"] == worst
    for value, (margin, crossover) in expected.items():
        assert figures[f"pm_c{value}_deg"] == pytest.approx(margin, abs=0.05)
        assert figures[f"crossover_c{value}_mhz"] == pytest.approx(crossover * 1e-6, rel=1e-3)
        gain, _, _, loading = gains[value]
        assert figures[f"gain_c{value}_db"] == pytest.approx(20 * math.log10(gain / (1 + loading)), abs=0.01)


def test_rail_loaded_break_differs_from_the_amplifier(run):
    # the amplifier alone, which the voltage ratio or the unloaded formula
    # reads, crosses higher and with less margin at code 0
    _, figures, _ = run("rail", "rail_worst_first")
    unloaded, _ = two_pole_margin(*make_cases.RAIL_WORST_FIRST[0][:3])
    assert figures["pm_c0_deg"] - unloaded > 5


def test_rail_without_crossing_fails(run):
    code, figures, err = run("rail", "rail_no_crossing")
    assert code == 0 and "code 128" in err
    assert figures["phase_margin_deg"] == 0 and figures["phase_margin_worst_code"] == 128
    assert "crossover_c128_mhz" not in figures


def test_rail_gain_left_at_top(run):
    code, _, err = run("rail", "rail_high")
    assert code != 0 and "rail_c128" in err


def test_rail_dead(run):
    code, figures, err = run("rail", "rail_dead")
    assert code == 0 and "dead:" in err and figures == {"phase_margin_deg": 0}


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


def test_rail_cut_is_the_gate_bias_cell():
    cell = subcircuit(ROOT / "cells" / "husmo_gatebias.spice", "husmo_gatebias")
    cut = subcircuit(ROOT / "benches" / "rail.sp", "husmo_gatebias_cut")
    renamed = []
    for line in cell:
        fields = ["PR" if field == "P" else field for field in line.split()]
        if fields[0] == "xpass":
            fields[2] = "PD"
        renamed.append(" ".join(fields))
    assert cut == renamed


@pytest.mark.parametrize("deck, cut, changed", [
    ("loop.sp", "husmo_loopcut", {"xota": "xota DUMP SUM VCO SUM IB_OTA VDD VSS husmo_ota"}),
    ("rail.sp", "husmo_railcut", {"xgb": "xgb VG DUMP IB_GB VDD VSS PR PD husmo_gatebias_cut"}),
])
def test_cut_top_levels_follow_the_top_level(deck, cut, changed):
    top = subcircuit(ROOT / "cells" / "husmo.spice", "husmo")
    copy = subcircuit(ROOT / "benches" / deck, cut)
    expected = [changed.get(line.split()[0], line) for line in top]
    assert copy == expected


# ------------------------------------------------------------------------------
# Full-scale steps
# ------------------------------------------------------------------------------
FULLSCALE = 255 / 256 * 20e-6


def step_answer(tau, overshoot, span):
    """Settling time to 0.5 LSB and overshoot in % of full scale, on a fine grid."""
    local = np.linspace(0, 20 * tau, 2_000_001)
    error = -span * np.exp(-local / tau) + np.sign(span) * overshoot * (local / tau) * np.exp(1 - local / tau)
    outside = np.flatnonzero(np.abs(error) > LSB / 2)
    return local[outside[-1]] * 1e6, max(0.0, np.max(np.sign(span) * error)) / FULLSCALE * 100


@pytest.mark.parametrize("case, steps, dip", [
    ("step_up_slow", ((150e-9, 4e-6), (100e-9, 2e-6), (100e-9, 1e-6)), 80),
    ("step_down_slow", ((100e-9, 2e-6), (150e-9, 4e-6), (100e-9, 1e-6)), 45),
    ("step_again_slow", ((100e-9, 1e-6), (100e-9, 2e-6), (150e-9, 4e-6)), 80),
])
def test_step_every_order(run, case, steps, dip):
    code, figures, _ = run("step", case)
    assert code == 0
    span = make_cases.STEP_FINALS[255] - make_cases.STEP_FINALS[0]
    answers = {name: step_answer(*edge, sign * span)
               for name, edge, sign in zip(("up", "down", "up2"), steps, (1, -1, 1))}
    for name, (settle, over) in answers.items():
        assert figures[f"settle_{name}_us"] == pytest.approx(settle, abs=0.002)
        assert figures[f"overshoot_{name}_pct"] == pytest.approx(over, rel=1e-3)
    assert figures["settle_us"] == pytest.approx(max(settle for settle, _ in answers.values()), abs=0.002)
    assert figures["overshoot_pct"] == pytest.approx(max(over for _, over in answers.values()), rel=1e-3)
    assert figures["iref_min_mv"] == pytest.approx(dip, abs=0.1)
    assert figures["code0_offset_lsb"] == pytest.approx(0.4, abs=1e-6)


def test_step_wrong_way_glitch(run):
    # The down step first jumps 10 uA above its start and decays in 20 ns;
    # it never passes its final value. Read one-sided, it has no overshoot.
    code, figures, _ = run("step", "step_wrong_way")
    assert code == 0
    span = make_cases.STEP_FINALS[255] - make_cases.STEP_FINALS[0]
    above = span * math.exp(-5e-9 / 100e-9) + 10e-6 * math.exp(-5e-9 / 20e-9) - span
    assert figures["overshoot_down_pct"] == pytest.approx(above / FULLSCALE * 100, rel=1e-6)
    assert figures["overshoot_pct"] > 25


@pytest.mark.parametrize("case, low", [("step_up_slow", 120), ("step_again_slow", 60)])
def test_step_vc_after_down_step(run, case, low):
    # VC also dips to 50 mV before the first edge, outside the window judged
    code, figures, _ = run("step", case)
    assert code == 0 and figures["vc_min_mv"] == pytest.approx(low, abs=1e-6)


@pytest.mark.parametrize("case, rise, fall", [("step_up_slow", 20, 4), ("step_down_slow", 4, 20)])
def test_step_gate_edges_both_orders(run, case, rise, fall):
    code, figures, _ = run("step", case)
    assert code == 0
    assert figures["edge_rise_ns"] == pytest.approx(rise, rel=1e-6)
    assert figures["edge_fall_ns"] == pytest.approx(fall, rel=1e-6)
    assert figures["edge_max_ns"] == pytest.approx(20, rel=1e-6)
    assert figures["edge_ratio"] == pytest.approx(5, rel=1e-6)


def test_step_stuck_up_edge(run):
    code, figures, err = run("step", "step_stuck")
    assert code == 0 and "up edge" in err and figures["settle_us"] == 999


def test_step_dead(run):
    code, figures, err = run("step", "step_dead")
    assert code == 0 and "dead:" in err
    assert figures == {"settle_us": 999, "overshoot_pct": 999, "iref_min_mv": 0, "vc_min_mv": 0}


@pytest.mark.parametrize("edges", ["1e-6,3e-6,9e-6", "1e-6,5e-6,3e-6"])
def test_step_edges_outside_record_or_out_of_order(run, edges):
    code, _, err = run("step", "step_up_slow", "--edges", edges)
    assert code != 0 and "inside the record" in err


def test_step_needs_three_edges(capsys):
    with pytest.raises(SystemExit) as stop:
        post.main(["step", "--edges", "1e-6,3e-6", "--dir", str(CASES / "step_up_slow")])
    assert stop.value.code != 0 and "expected 3 edge times" in capsys.readouterr().err


# ------------------------------------------------------------------------------
# Broken inputs, run as the sign-off command runs them
# ------------------------------------------------------------------------------
HINTS = {
    "missing": "missing file",
    "empty": "empty file",
    "header": "no data rows",
    "text": "is not a number",
    "nan": "is nan",
    "short": "fields, the header has",
}
BROKEN = [(label, how) for label in make_cases.BROKEN for how in make_cases.GARBLING]


def command(arguments, folder=None, environment=None):
    env = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    env.update(environment or {}, OPENBLAS_NUM_THREADS="1")
    extra = ["--dir", str(folder)] if folder else []
    return [sys.executable, "-m", "husmo.post", *arguments, *extra], env


@pytest.fixture(scope="module")
def commands():
    """Every subprocess of this file, started together to keep the run short."""
    jobs = {f"{label}_{how}": command(ARGUMENTS[label], CASES / f"broken_{label}_{how}") for label, how in BROKEN}
    jobs["no_folder"] = command(ARGUMENTS["linearity"])
    jobs["environment"] = command(ARGUMENTS["linearity"], environment={"SIGNOFF_DIR": str(CASES / "linearity_planted")})
    jobs["bad_list"] = command(["loop", "--codes", "1,x"], CASES / "loop_worst_first")

    def start(job):
        argv, env = job
        return subprocess.run(argv, cwd=ROOT, env=env, capture_output=True, text=True, timeout=120)

    with ThreadPoolExecutor(max_workers=8) as pool:
        return dict(zip(jobs, pool.map(start, jobs.values())))


@pytest.mark.parametrize("label, how", BROKEN)
def test_broken_input_fails(commands, label, how):
    result = commands[f"{label}_{how}"]
    assert result.returncode != 0
    assert result.stdout == ""
    assert "error:" in result.stderr and HINTS[how] in result.stderr, result.stderr


def test_run_folder_is_required(commands):
    result = commands["no_folder"]
    assert result.returncode != 0 and result.stdout == "" and "SIGNOFF_DIR" in result.stderr


def test_run_folder_from_environment(commands):
    result = commands["environment"]
    assert result.returncode == 0, result.stderr
    assert parse(result.stdout)["dnl_worst_code"] == 128


def test_bad_code_list(commands):
    result = commands["bad_list"]
    assert result.returncode != 0 and result.stdout == ""
