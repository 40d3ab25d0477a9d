# ==============================================================================
# test_plots.py               Datasheet plots from known run folders
# ==============================================================================
import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

from husmo import measure
from husmo.post import read_table

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
LSB = 20e-6 / 256
PNG = b"\x89PNG\r\n\x1a\n"

spec = importlib.util.spec_from_file_location("plots", ROOT / "scripts" / "plots.py")
plots = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plots)


def run_tree(tmp_path, layout):
    """A spec folder whose BENCH/FOLDER entries link to case folders."""
    spec_folder = tmp_path / "spec"
    for (bench, folder), case in layout.items():
        (spec_folder / bench).mkdir(parents=True, exist_ok=True)
        (spec_folder / bench / folder).symlink_to(CASES / case)
    return spec_folder


def is_png(path):
    return path.is_file() and path.read_bytes()[:8] == PNG


# ------------------------------------------------------------------------------
# Linearity transfer
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("case", ["linearity_planted", "linearity_downward", "linearity_substeps"])
def test_transfer_orders_whole_codes(case):
    code, current = plots.transfer(read_table(CASES / case / "linearity.dat"))
    assert np.array_equal(code, np.arange(256))
    inl = measure.endpoint_linearity(current).inl

    # 0.3 LSB bow and +0.2 LSB from code 128, planted by make_cases.py
    assert inl[128] == pytest.approx(1.2 * 128 * 127 / 255**2 + 0.2, abs=1e-6)
    assert inl[100] == pytest.approx(1.2 * 100 * 155 / 255**2 - 0.2, abs=1e-6)


def test_transfer_needs_every_code():
    with pytest.raises(plots.PlotError, match="0 to 255"):
        plots.transfer(read_table(CASES / "linearity_rows" / "linearity.dat"))


def test_linearity_plot(tmp_path):
    runs = [run_tree(tmp_path, {("linearity", "tt"): "linearity_planted",
                                ("linearity", "fast_hot"): "linearity_downward"})]
    out = tmp_path / "linearity.png"
    plots.plot_linearity(runs, ["tt", "fast_hot"], out)
    assert is_png(out)


# ------------------------------------------------------------------------------
# Transients
# ------------------------------------------------------------------------------
def test_edge_errors_follow_the_right_final():
    record = read_table(CASES / "settling_up_slow" / "settling.dat")
    finals = plots.finals(read_table(CASES / "settling_up_slow" / "settling_dc.dat"), (127, 128))

    # up edge at 0.5 us: -6 LSB decaying with 100 ns against code 128's final
    time, error = plots.edge_errors(record, finals[128], 0.5e-6, 1.75e-6)
    assert time[0] == pytest.approx(0.0)
    at = np.searchsorted(time, 0.1)
    assert error[at] == pytest.approx(-6 * math.exp(-time[at] / 0.1), abs=1e-6)
    assert abs(error[-1]) < 1e-3

    # down edge at 1.75 us: +4 LSB decaying with 60 ns against code 127's
    time, error = plots.edge_errors(record, finals[127], 1.75e-6, 3e-6)
    at = np.searchsorted(time, 0.06)
    assert error[at] == pytest.approx(4 * math.exp(-time[at] / 0.06), abs=1e-6)


def test_transient_plots(tmp_path):
    runs = [run_tree(tmp_path, {
        ("settling", "tt"): "settling_up_slow",
        ("settling", "fast_hot"): "settling_down_slow",
        ("step", "tt"): "step_up_slow",
        ("startup", "tt_ramp_us_1"): "startup_ok",
    })]
    plots.plot_settling(runs, ["tt", "fast_hot"], tmp_path / "settling.png", edges=(0.5e-6, 1.75e-6))
    plots.plot_step(runs, ["tt"], tmp_path / "step.png", edges=(1e-6, 3e-6, 5e-6))
    plots.plot_startup(runs, ["tt"], tmp_path / "startup.png")
    for name in ("settling", "step", "startup"):
        assert is_png(tmp_path / f"{name}.png"), name


# ------------------------------------------------------------------------------
# Model plots
# ------------------------------------------------------------------------------
def test_yield_counts_the_limit_as_within():
    assert plots.inl_yield_pct([0.5, 1.0, 1.5, 2.5]) == pytest.approx(50.0)
    assert plots.inl_yield_pct([2.5, 1.5, 1.0, 0.5]) == pytest.approx(50.0)


@pytest.mark.parametrize("values", [[], [0.2, -0.1]])
def test_yield_refuses_bad_samples(values):
    with pytest.raises(plots.PlotError):
        plots.inl_yield_pct(values)


def test_yield_plot(tmp_path):
    out = tmp_path / "yield.png"
    shares = plots.plot_yield([CASES / "plots_model"], ["tt", "slow_cold", "fast_hot"], out)
    assert shares == pytest.approx({"tt": 80.0, "slow_cold": 75.0, "fast_hot": 100.0})
    assert is_png(out)


@pytest.mark.parametrize("gaps, expected", [
    ([-0.12, 0.05, 0.10], (0.12, 10)),
    ([0.10, 0.05, -0.12], (0.12, 12)),
])
def test_agreement_gap_in_both_orders(gaps, expected):
    code = np.array([10, 11, 12])
    transistor = np.array([0.3, -0.2, 0.1])
    value, at = plots.agreement_gap(code, transistor + np.array(gaps), transistor)
    assert (value, at) == (pytest.approx(expected[0]), expected[1])


def test_agreement_plot(tmp_path):
    out = tmp_path / "agreement.png"
    gap, at = plots.plot_agreement([CASES / "plots_model"], out)
    assert (gap, at) == (pytest.approx(0.15), 4)
    assert is_png(out)


# ------------------------------------------------------------------------------
# Missing and garbled inputs
# ------------------------------------------------------------------------------
def test_garbled_samples_fail(tmp_path):
    with pytest.raises(plots.PlotError, match="not a number"):
        plots.plot_yield([CASES / "plots_garbled"], ["tt"], tmp_path / "yield.png")


def test_agreement_without_its_column_fails(tmp_path):
    with pytest.raises(plots.PlotError, match="inl_transistor"):
        plots.plot_agreement([CASES / "plots_garbled"], tmp_path / "agreement.png")


def test_later_run_folder_is_searched(tmp_path):
    empty = tmp_path / "empty"
    empty.mkdir()
    out = tmp_path / "doc"
    assert plots.main(["agreement", "yield", "--runs", str(empty), str(CASES / "plots_model"), "--out", str(out)]) == 0
    assert is_png(out / "agreement.png") and is_png(out / "yield.png")


def test_missing_corner_stops_the_run(tmp_path, capsys):
    out = tmp_path / "doc"
    code = plots.main(["agreement", "yield:tt,slow_hot", "--runs", str(CASES / "plots_model"), "--out", str(out)])
    assert code == 1
    assert "no model_samples.dat" in capsys.readouterr().err
    assert not out.exists() or not any(out.iterdir())


@pytest.mark.parametrize("request_text", ["noise", "agreement:fast_hot", "yield:"])
def test_bad_request_is_refused(request_text, tmp_path):
    with pytest.raises(SystemExit):
        plots.main([request_text, "--runs", str(CASES / "plots_model"), "--out", str(tmp_path)])
    assert not any(tmp_path.iterdir())


def test_missing_run_folder_fails(tmp_path):
    assert plots.main(["yield", "--runs", str(tmp_path / "absent"), "--out", str(tmp_path)]) == 1
