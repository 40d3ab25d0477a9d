# ==============================================================================
# test_model.py               Ladder model against hand-worked answers
# ==============================================================================
import dataclasses
from pathlib import Path

import numpy as np
import pytest

from husmo import blocks, measure, model

CASES = Path(__file__).resolve().parent / "cases"


@pytest.fixture
def ideal():
    return model.load(CASES / "model_ideal.json")


def with_stages(parameters, **values):
    stages = [dataclasses.replace(stage, **values) for stage in parameters.stages]
    return dataclasses.replace(parameters, stages=stages)


# ------------------------------------------------------------------------------
# Split
# ------------------------------------------------------------------------------
def test_ideal_ladder_is_linear(ideal):
    for current in (model.split_transfer([0.5] * model.BITS), model.output(ideal)):
        result = measure.endpoint_linearity(current)
        assert np.max(np.abs(result.inl)) < 1e-9
        assert np.max(np.abs(result.dnl)) < 1e-9
    assert model.output(ideal)[255] == pytest.approx(255 / 256 * 20e-6, rel=1e-9)


@pytest.mark.parametrize("error", [1e-3, -2e-3])
def test_stage_3_split_error(error):
    # In LSB, I = 128 b1 + 64 b2 + 32 (1 + 2 eps) b3 + (1 - 2 eps) low, with
    # low the five lower bits. The endpoint LSB is (255 + 2 eps)/255, the step
    # into codes 32, 96, 160 and 224 is 1 + 126 eps and every step of the low
    # bits alone is 1 - 2 eps.
    betas = [0.5] * model.BITS
    betas[2] += error
    dnl = measure.endpoint_linearity(model.split_transfer(betas)).dnl
    scale = 255 / (255 + 2 * error)
    carries = np.array([32, 96, 160, 224])
    assert dnl[carries - 1] == pytest.approx((1 + 126 * error) * scale - 1, abs=1e-9)
    low = [code for code in range(1, 256) if code % 32]
    assert dnl[np.array(low) - 1] == pytest.approx((1 - 2 * error) * scale - 1, abs=1e-9)


def test_worst_is_picked_in_both_orders():
    larger = [0.5] * model.BITS
    larger[1] += 2e-3
    smaller = [0.5] * model.BITS
    smaller[4] -= 1e-3
    currents = [model.split_transfer(larger), model.split_transfer(smaller)]
    expected = [measure.endpoint_linearity(current).inl_worst()[0] for current in currents]
    assert expected[0] > 2 * expected[1]
    assert model.worst(currents)[0] == pytest.approx(expected)
    assert model.worst(currents[::-1])[0] == pytest.approx(expected[::-1])

    first = np.zeros(model.CODES)
    first[10], first[200] = 0.3, -0.5
    second = np.zeros(model.CODES)
    second[10], second[200] = -0.5, 0.3
    third = np.full(model.CODES, 0.1)
    for a, b in ((first, third), (third, first), (second, third), (third, second)):
        assert model.worst_gap(a, b) == pytest.approx(0.4)
    assert model.code_gap(first, second) == pytest.approx(0.8)
    assert model.code_gap(second, first) == pytest.approx(0.8)


# ------------------------------------------------------------------------------
# Parameter file
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("name, message", [
    ("model_absent.json", "missing parameter file"),
    ("model_garbled.json", "not a JSON parameter file"),
    ("model_nan.json", "stage 5 c is nan"),
    ("model_short.json", "expected 8 stages"),
    ("model_no_key.json", "stage 3 lacks e"),
])
def test_bad_parameter_file(name, message):
    with pytest.raises(model.ModelError, match=message):
        model.load(CASES / name)


def test_parameter_file_round_trip(ideal, tmp_path):
    model.dump(ideal, tmp_path / "copy.json")
    assert model.load(tmp_path / "copy.json") == ideal


# ------------------------------------------------------------------------------
# Offset
# ------------------------------------------------------------------------------
def test_offset_on_a_network_solved_by_hand(ideal):
    # With d = 0 a series element does not see its top, so node 1 settles at
    # x1 = a V/(c + e) and takes the leg current back by c x1:
    #   code 128: a V e/(c + e) = 2e-5 * 3e-3 * 3/4                = 4.5e-8 A
    #   code 192: node 2 also gets e x1, x2 = (a V + e x1)/(c + e) = 2.625e-3 V,
    #             so a V - c x1 + a V - c x2 = 4.5e-8 + 3.375e-8   = 7.875e-8 A
    #   code 128 at -3 mV takes a_neg: 1e-5 * -3e-3 * 3/4           = -2.25e-8 A
    network = with_stages(ideal, c=1e-5, d=0.0, e=3e-5, a_pos=2e-5, a_neg=1e-5)
    change = model.output(network, 3e-3) - model.output(network, 0.0)
    assert change[0] == pytest.approx(0.0, abs=1e-15)
    assert change[128] == pytest.approx(4.5e-8, rel=1e-6)
    assert change[64] == pytest.approx(4.5e-8, rel=1e-6)
    assert change[192] == pytest.approx(7.875e-8, rel=1e-6)
    lower = model.output(network, -3e-3) - model.output(network, 0.0)
    assert lower[128] == pytest.approx(-2.25e-8, rel=1e-6)


def test_offset_shift_follows_the_sign(ideal):
    raised = model.inl_shift(ideal, 3e-3)
    lowered = model.inl_shift(ideal, -3e-3)
    assert raised[85] > 0.1
    assert lowered[85] < -0.1
    assert raised[0] == pytest.approx(0, abs=1e-9) and raised[255] == pytest.approx(0, abs=1e-9)


# ------------------------------------------------------------------------------
# Mismatch
# ------------------------------------------------------------------------------
def test_mismatch_without_draws_is_ideal(ideal):
    draws = np.zeros((model.unit_count(), 2, 1, 1))
    assert np.max(np.abs(model.mismatch_output(ideal, draws) - model.ideal(ideal))) < 1e-18


def test_common_shift_cancels(ideal):
    # every unit 1 % stronger, or every VT 2 mV lower: the divider is unchanged
    draws = np.zeros((model.unit_count(), 2, 2, 1))
    draws[:, 1, 0] = 0.01
    draws[:, 0, 1] = -2e-3
    assert np.max(np.abs(model.mismatch_output(ideal, draws) - model.ideal(ideal))) < 1e-15


def test_samples_are_seeded_and_spread(ideal):
    first = model.sampled(ideal, count=20)
    assert np.array_equal(first, model.sampled(ideal, count=20))
    inl, _ = model.worst(first)
    assert 0.02 < np.median(inl) < 2


# ------------------------------------------------------------------------------
# Stage table
# ------------------------------------------------------------------------------
KNOWN = dict(a_pos=2.5e-5, a_neg=2.7e-5, c=4e-5, d=6e-5, e=7e-5, gmid_leg=12.0, gmid_series=10.0)


def stage_table(path, rows=8, drop=None, garble=None):
    """A stage-bench table from elements that are linear with the KNOWN slopes."""
    steps = np.arange(rows, dtype=float)
    top = blocks.TOP_STEP * ((steps == 1) * 1.0 - (steps == 2))
    node = blocks.NODE_STEP * ((steps == 3) * 1.0 - (steps == 4))
    upper = blocks.NODE_STEP * ((steps == 5) * 1.0 - (steps == 6))
    gate = blocks.GATE_STEP * (steps == 7)
    columns = {"step": steps}
    for stage in range(1, model.BITS + 1):
        leg = 20e-6 / 2**stage
        slope = np.where(top >= 0, KNOWN["a_pos"], KNOWN["a_neg"])
        forced = leg * (1 + KNOWN["gmid_leg"] * gate) + slope * top - KNOWN["c"] * node
        series = leg * (1 + KNOWN["gmid_series"] * gate) + KNOWN["d"] * upper * (stage < 8) - KNOWN["e"] * node
        values = {"node": 0.1, "top": 0.12, "leg_sum": leg * 0.999, "leg_dump": leg * 0.001, "series": leg,
                  "fsum": forced - leg * 0.001, "fdump": leg * 0.001, "fseries": series}
        for name, value in values.items():
            columns[f"s{stage}_{name}"] = np.broadcast_to(value, steps.shape)
    if drop:
        del columns[drop]
    lines = [" ".join(columns)]
    lines += [" ".join(f"{columns[name][row]:.12e}" for name in columns) for row in range(rows)]
    if garble:
        lines[3] = lines[3].replace(lines[3].split()[5], garble)
    path.write_text("\n".join(lines) + "\n")
    return path


def test_stage_slopes_are_recovered(tmp_path):
    found = blocks.read_stages(stage_table(tmp_path / "stages.dat"))
    assert len(found) == model.BITS
    for index, stage in enumerate(found, 1):
        for key, value in KNOWN.items():
            expected = 0.0 if key == "d" and index == model.BITS else value
            assert getattr(stage, key) == pytest.approx(expected, rel=1e-5), (index, key)
        assert stage.leak == pytest.approx(1e-3)
        assert stage.beta == pytest.approx(0.5)


@pytest.mark.parametrize("case, message", [
    (dict(rows=7), "expected steps 0 to 7"),
    (dict(drop="s4_fseries"), "no column named 's4_fseries'"),
    (dict(garble="nan"), "is nan"),
    (dict(garble="open"), "not a number"),
])
def test_bad_stage_table(tmp_path, case, message):
    with pytest.raises(blocks.BlockError, match=message):
        blocks.read_stages(stage_table(tmp_path / "stages.dat", **case))


def test_missing_stage_table(tmp_path):
    with pytest.raises(blocks.BlockError, match="missing file"):
        blocks.read_stages(tmp_path / "stages.dat")


def test_forced_copy_must_match(tmp_path):
    path = stage_table(tmp_path / "stages.dat")
    lines = path.read_text().splitlines()
    names = lines[0].split()
    column = names.index("s3_series")
    for row in range(1, len(lines)):
        fields = lines[row].split()
        fields[column] = f"{float(fields[column]) * 1.01:.12e}"
        lines[row] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(blocks.BlockError, match="stage 3: forced series"):
        blocks.read_stages(path)


def test_dummy_found_in_the_cell():
    cells = blocks.dummied()
    assert cells[1].series.split()[0] == "xr1" and cells[1].top == "n2"
    assert cells[2].series.split()[0] == "xr2" and cells[2].top == "n3"
    assert [line.split()[0] for line in cells[2].dummy] == ["xdr2", "xdt"]
