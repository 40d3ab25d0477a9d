# ==============================================================================
# test_logic.py               Register bench output parsing
# ==============================================================================
import pytest

from husmo import logic

BENCH = """seed 1: 6051 checks, 969 loads, 49 resets
failures = 3
cycles = 2000
husmo_reg_tb.sv:120: $finish called at 40224900 (1ps)
"""


def test_figures_read():
    assert logic.parse_figures(BENCH, ("failures", "cycles")) == {"failures": 3, "cycles": 2000}


@pytest.mark.parametrize("text, message", [
    ("failures = 0\n", "printed no cycles"),
    ("", "printed no failures, cycles"),
    ("failures = 0\nfailures = 0\ncycles = 2000\n", "printed twice"),
    ("failures = x\ncycles = 2000\n", "not a count"),
    ("failures = -1\ncycles = 2000\n", "not a count"),
])
def test_broken_output_fails(text, message):
    with pytest.raises(logic.LogicError, match=message):
        logic.parse_figures(text, ("failures", "cycles"))


def test_runs_combined():
    for runs in ([{"failures": 0, "cycles": 2000}, {"failures": 5, "cycles": 1500}],
                 [{"failures": 5, "cycles": 1500}, {"failures": 0, "cycles": 2000}]):
        assert logic.combine("logic", runs) == {"failures": 5, "cycles": 1500}
    assert logic.combine("reset", [{"unknown_outputs": 2}, {"unknown_outputs": 1}]) == {"unknown_outputs": 3}
    with pytest.raises(logic.LogicError):
        logic.combine("logic", [])


# ------------------------------------------------------------------------------
# Icarus runs on broken copies of the register
# ------------------------------------------------------------------------------
def broken_register(tmp_path, old, new):
    text = logic.RTL.read_text()
    assert old in text
    path = tmp_path / "husmo_reg.sv"
    path.write_text(text.replace(old, new))
    return path


def icarus(capsys, bench, folder, rtl):
    code = logic.main([bench, "--dir", str(folder), "--rtl", str(rtl)])
    out, _ = capsys.readouterr()
    assert code == 0
    return logic.parse_figures(out, logic.TESTS[bench][1])


def test_bench_counts_a_register_that_ignores_load(capsys, tmp_path):
    rtl = broken_register(tmp_path, "else if (LOAD)", "else")
    figures = icarus(capsys, "logic", tmp_path / "run", rtl)
    assert figures["failures"] > 1000 and figures["cycles"] == 2000


def test_reset_counts_a_register_without_reset(capsys, tmp_path):
    old = "posedge CLK or negedge RST_N) begin\n        if (!RST_N)\n            B <= RESET_CODE;\n        else if"
    rtl = broken_register(tmp_path, old, "posedge CLK) begin\n        if")
    assert icarus(capsys, "reset", tmp_path / "run", rtl) == {"unknown_outputs": 16}


def test_reset_to_a_wrong_code_fails(capsys, tmp_path):
    rtl = broken_register(tmp_path, "8'h80", "8'h00")
    code = logic.main(["reset", "--dir", str(tmp_path / "run"), "--rtl", str(rtl)])
    out, err = capsys.readouterr()
    assert code == 1 and out == "" and "resets to 00" in err
