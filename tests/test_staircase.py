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


def test_hold_ends_on_the_grid():
    ends = staircase.ends()
    holds = [ends[0]] + [later - earlier for earlier, later in zip(ends, ends[1:])]
    # long holds under code 16 and after the steps into 223, 191, 159, 127,
    # 95, 63 and 31, which flip six bits or more
    carries = {223, 191, 159, 127, 95, 63, 31}
    assert holds[0] == 25
    for code, hold in zip(staircase.CODES[1:], holds[1:]):
        assert hold == (3 if code < 16 or code in carries else 1), code
    assert ends[-1] == 25 + 239 - 7 + (16 + 7) * 3


def test_bit_edges_start_at_hold_ends():
    # bit 0 of code 255 falls when code 254 begins, at the end of the start-up hold
    deck = staircase.deck()
    first = staircase.START_HOLD * staircase.STEP
    source = re.search(r"^vb0 b0l 0 pwl\((.*?)\)$", deck, re.S | re.M)[1]
    numbers = source.replace("+", " ").split()
    assert numbers[:4] == ["0", "{lvl(1)}", f"{first:.6g}", "{lvl(1)}"]
    assert float(numbers[4]) == pytest.approx(first + staircase.EDGE) and numbers[5] == "{lvl(0)}"


def test_starts_from_a_supply_ramp():
    deck = staircase.deck()
    assert re.search(r"^vdd supply 0 pwl\(0 0 1e-06 \{vdd\}\)$", deck, re.M)
    assert re.search(r"^tran .* uic$", deck, re.M)
    assert "bb0 b0s 0 v = v(supply)*v(b0l)" in deck


def test_deck_lists_the_hold_ends():
    deck = staircase.deck()
    listed = re.search(r"^compose ends values (.*)$", deck, re.M)[1].split()
    assert [int(value) for value in listed] == staircase.ends()
    assert f"tran {staircase.STEP:g} {staircase.ends()[-1] * staircase.STEP:g} 0" in deck


def test_committed_deck_is_current():
    assert (ROOT / "benches" / "staircase.sp").read_text() == staircase.deck()
