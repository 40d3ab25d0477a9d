# ==============================================================================
# test_rules.py               Latch-up and wide-metal checks on small layouts
# ==============================================================================
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import rules  # noqa: E402

LAYERS = rules.kit_layers()


def write(tmp_path, boxes, name="case.gds"):
    """boxes: (layer name, x0, y0, x1, y1), drawn in the order given."""
    cell = gdstk.Cell("case")
    for layer, x0, y0, x1, y1 in boxes:
        number, kind = LAYERS[layer]
        cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=kind))
    library = gdstk.Library()
    library.add(cell)
    path = tmp_path / name
    library.write_gds(path)
    return path


def found(tmp_path, boxes):
    return sorted(violation.rule for violation in rules.check(write(tmp_path, boxes), LAYERS))


def ordered(boxes, reverse):
    return list(reversed(boxes)) if reverse else boxes


# ------------------------------------------------------------------------------
# LU.b
# ------------------------------------------------------------------------------
def tie(x):
    return [("Activ", x, 0, x + 1, 1), ("pSD", x - 0.1, -0.1, x + 1.1, 1.1)]


@pytest.mark.parametrize("reverse", [False, True])
@pytest.mark.parametrize("side", [1, -1])
@pytest.mark.parametrize("gap, rules_found", [(19.0, []), (21.0, ["LU.b"])])
def test_latchup_reach(tmp_path, gap, rules_found, side, reverse):
    # N+ strip 2 um wide, its far edge gap um from the tie's edge
    if side > 0:
        boxes = tie(0) + [("Activ", 1 + gap - 2, 0, 1 + gap, 1)]
    else:
        boxes = tie(0) + [("Activ", -gap, 0, -gap + 2, 1)]
    assert found(tmp_path, ordered(boxes, reverse)) == rules_found


def test_latchup_nearest_tie_counts(tmp_path):
    boxes = tie(0) + tie(40) + [("Activ", 15, 0, 25, 1)]
    assert found(tmp_path, boxes) == []
    assert found(tmp_path, tie(0) + [("Activ", 15, 0, 25, 1)]) == ["LU.b"]
    assert found(tmp_path, tie(40) + [("Activ", 15, 0, 25, 1)]) == ["LU.b"]


def test_latchup_needs_a_tie(tmp_path):
    assert found(tmp_path, [("Activ", 0, 0, 2, 1)]) == ["LU.b"]


def test_latchup_skips_nwell(tmp_path):
    boxes = tie(0) + [("Activ", 40, 0, 42, 1), ("NWell", 39, -1, 43, 2)]
    assert found(tmp_path, boxes) == []


# ------------------------------------------------------------------------------
# Wide-metal spacing
# ------------------------------------------------------------------------------
def pair(layer, wide, narrow, space, run, wide_below):
    """A wide line and a narrow one over a common run, the wide one below or above."""
    if wide_below:
        return [(layer, 0, 0, run, wide), (layer, 0, wide + space, run, wide + space + narrow)]
    return [(layer, 0, narrow + space, run, narrow + space + wide), (layer, 0, 0, run, narrow)]


CASES = [
    # layer, wide, narrow, space, run, expected
    ("Metal1", 0.4, 0.2, 0.20, 2.0, ["M1.e"]),
    ("Metal1", 0.4, 0.2, 0.23, 2.0, []),
    ("Metal1", 0.3, 0.3, 0.20, 2.0, []),
    ("Metal1", 0.4, 0.2, 0.20, 0.9, []),
    ("Metal1", 10.5, 0.2, 0.5, 11.0, ["M1.f"]),
    ("Metal1", 10.5, 0.2, 0.61, 11.0, []),
    ("Metal1", 10.5, 0.2, 0.5, 9.5, []),
    ("Metal2", 0.4, 0.2, 0.22, 2.0, ["M2.e"]),
    ("Metal2", 0.4, 0.2, 0.25, 2.0, []),
    ("Metal2", 0.39, 0.39, 0.22, 2.0, []),
    ("Metal3", 0.5, 0.2, 0.22, 1.5, ["M3.e"]),
    ("Metal4", 10.5, 0.2, 0.5, 11.0, ["M4.f"]),
    ("Metal5", 0.5, 0.2, 0.22, 1.5, ["M5.e"]),
    ("Metal5", 0.5, 0.2, 0.25, 1.5, []),
    ("TopMetal2", 5.5, 2.0, 4.5, 51.0, ["TM2.bR"]),
    ("TopMetal2", 5.5, 2.0, 5.1, 51.0, []),
    ("TopMetal2", 5.5, 2.0, 4.5, 49.0, []),
    ("TopMetal2", 5.0, 5.0, 4.5, 51.0, []),
]


@pytest.mark.parametrize("reverse", [False, True])
@pytest.mark.parametrize("wide_below", [True, False])
@pytest.mark.parametrize("layer, wide, narrow, space, run, expected", CASES)
def test_wide_spacing(tmp_path, layer, wide, narrow, space, run, expected, wide_below, reverse):
    boxes = pair(layer, wide, narrow, space, run, wide_below)
    assert found(tmp_path, ordered(boxes, reverse)) == expected


@pytest.mark.parametrize("reverse", [False, True])
@pytest.mark.parametrize("wide_left", [True, False])
def test_wide_spacing_vertical(tmp_path, wide_left, reverse):
    boxes = [("Metal2", 0, 0, 0.5, 3), ("Metal2", 0.72, 0, 0.92, 3)]
    if not wide_left:
        boxes = [("Metal2", 0, 0, 0.2, 3), ("Metal2", 0.42, 0, 0.92, 3)]
    assert found(tmp_path, ordered(boxes, reverse)) == ["M2.e"]


def test_wide_spacing_run_is_the_common_part(tmp_path):
    # 5 um lines offset by 4.2 um share a 0.8 um run
    boxes = [("Metal1", 0, 0, 5, 0.4), ("Metal1", 4.2, 0.6, 9.2, 0.8)]
    assert found(tmp_path, boxes) == []
    boxes = [("Metal1", 0, 0, 5, 0.4), ("Metal1", 3.8, 0.6, 8.8, 0.8)]
    assert found(tmp_path, boxes) == ["M1.e"]


def test_wide_notch_in_one_shape(tmp_path):
    # a U whose arms are wide and 0.2 um apart
    boxes = [("Metal1", 0, 0, 1.2, 0.5), ("Metal1", 0, 0, 0.5, 3), ("Metal1", 0.7, 0, 1.2, 3)]
    assert found(tmp_path, boxes) == ["M1.e"]


def test_other_layers_do_not_count(tmp_path):
    boxes = [("Metal1", 0, 0, 2, 0.5), ("Metal2", 0, 0.6, 2, 0.8)]
    assert found(tmp_path, boxes) == []


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------
def run(*paths):
    return subprocess.run([sys.executable, str(ROOT / "scripts" / "rules.py"), *map(str, paths)],
                          capture_output=True, text=True)


def test_clean_layout_passes(tmp_path):
    boxes = tie(0) + [("Activ", 3, 0, 10, 1), ("Metal1", 0, 0, 10, 0.5), ("Metal1", 0, 0.75, 10, 0.95),
                      ("Metal2", 0, 0, 10, 0.5), ("Metal2", 0, 0.8, 10, 1.0)]
    result = run(write(tmp_path, boxes))
    assert result.returncode == 0, result.stdout + result.stderr
    assert "0 violations" in result.stdout


def test_violation_fails(tmp_path):
    result = run(write(tmp_path, pair("Metal2", 0.4, 0.2, 0.22, 2.0, True)))
    assert result.returncode == 1
    assert "M2.e" in result.stdout and "0.220 um < 0.24 um" in result.stdout


def test_missing_gds_fails(tmp_path):
    result = run(tmp_path / "absent.gds")
    assert result.returncode != 0
    assert "missing" in result.stderr


@pytest.mark.parametrize("content", [b"", b"not a GDS file\n", bytes(range(256)) * 4])
def test_garbled_gds_fails(tmp_path, content):
    path = tmp_path / "garbled.gds"
    path.write_bytes(content)
    result = run(path)
    assert result.returncode != 0
    assert "rules:" in result.stderr


def test_truncated_gds_fails(tmp_path):
    path = write(tmp_path, tie(0) + [("Activ", 3, 0, 10, 1)])
    path.write_bytes(path.read_bytes()[:60])
    result = run(path)
    assert result.returncode != 0


def test_no_kit_fails(tmp_path):
    path = write(tmp_path, tie(0))
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "rules.py"), str(path)], capture_output=True,
                            text=True, env={"PATH": "/usr/bin:/bin", "PDK_ROOT": str(tmp_path / "nokit")})
    assert result.returncode != 0
    assert "layer file" in result.stderr
