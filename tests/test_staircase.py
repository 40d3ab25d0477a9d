# ==============================================================================
# test_staircase.py           Hold ends of the staircase bench
# ==============================================================================
import importlib.util
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("staircase_deck", ROOT / "scripts" / "staircase_deck.py")
staircase = importlib.util.module_from_spec(spec)
spec.loader.exec_module(staircase)


def test_every_code_once_from_the_top():
    assert staircase.CODES == tuple(range(255, -1, -1))


@pytest.mark.parametrize("ramp, first", [(False, 1), (True, 25)])
def test_hold_ends_on_the_grid(ramp, first):
    ends = staircase.ends(ramp)
    holds = [ends[0]] + [later - earlier for earlier, later in zip(ends, ends[1:])]
    # long holds under code 16 and after the steps into 223, 191, 159, 127,
    # 95, 63 and 31, which flip six bits or more
    carries = {223, 191, 159, 127, 95, 63, 31}
    assert holds[0] == first
    for code, hold in zip(staircase.CODES[1:], holds[1:]):
        assert hold == (3 if code < 16 or code in carries else 1), code
    assert ends[-1] == first + 239 - 7 + (16 + 7) * 3


@pytest.mark.parametrize("ramp", [False, True])
def test_bit_edges_start_at_hold_ends(ramp):
    # bit 0 of code 255 falls when code 254 begins, at the end of the first hold
    deck = staircase.deck(ramp)
    first = (staircase.START_HOLD if ramp else 1) * staircase.STEP
    source = re.search(r"^vb0 b0l 0 pwl\((.*?)\)$", deck, re.S | re.M)[1]
    numbers = source.replace("+", " ").split()
    assert numbers[:4] == ["0", "{lvl(1)}", f"{first:.6g}", "{lvl(1)}"]
    assert float(numbers[4]) == pytest.approx(first + staircase.EDGE) and numbers[5] == "{lvl(0)}"


def test_ramp_deck_starts_from_zero():
    deck = staircase.deck(ramp=True)
    assert re.search(r"^vdd supply 0 pwl\(0 0 1e-06 \{vdd\}\)$", deck, re.M)
    assert re.search(r"^tran .* uic$", deck, re.M)
    assert "bb0 b0s 0 v = v(supply)*v(b0l)" in deck


def test_operating_point_deck_starts_at_full_supply():
    deck = staircase.deck()
    assert re.search(r"^vdd supply 0 \{vdd\}$", deck, re.M)
    assert re.search(r"^tran [^\n]*[0-9]$", deck, re.M)


@pytest.mark.parametrize("ramp", [False, True])
def test_deck_lists_the_hold_ends(ramp):
    deck = staircase.deck(ramp)
    listed = re.search(r"^compose ends values (.*)$", deck, re.M)[1].split()
    assert [int(value) for value in listed] == staircase.ends(ramp)
    assert f"tran {staircase.STEP:g} {staircase.ends(ramp)[-1] * staircase.STEP:g} 0" in deck


@pytest.mark.parametrize("ramp", [False, True])
def test_committed_decks_are_current(ramp):
    assert (ROOT / "benches" / staircase.NAMES[ramp]).read_text() == staircase.deck(ramp)
