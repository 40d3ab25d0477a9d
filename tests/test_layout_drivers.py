# ==============================================================================
# test_layout_drivers.py      Drawn bit drivers against their schematic
# ==============================================================================
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import layout  # noqa: E402

ORDER = ("wup", "nup", "wps", "lps", "wdn", "ldn", "wbp", "wbn")


def bit_instances():
    """{bit: {parameter: value in um or a count}} from the eight-bit subcircuit."""
    text = (ROOT / "cells" / "husmo_drivers.spice").read_text()
    text = re.sub(r"\n\+", " ", text)
    found = {}
    for line in text.splitlines():
        match = re.match(r"xb(\d)\s", line)
        if not match:
            continue
        values = dict(re.findall(r"(\w+)=([\d.]+)u?", line))
        found[int(match.group(1))] = {name: float(value) for name, value in values.items()}
    return found


# ------------------------------------------------------------------------------
# Sizes
# ------------------------------------------------------------------------------
def test_every_bit_is_drawn():
    assert sorted(layout.BITS) == sorted(bit_instances()) == list(range(8))


def test_sizes_match_the_schematic():
    schematic = bit_instances()
    for bit, sizes in layout.BITS.items():
        drawn = dict(zip(ORDER, sizes))
        for name, value in schematic[bit].items():
            assert drawn[name] == value, f"bit {bit} {name}"


def test_drawn_widths_fit_a_contact():
    for sizes in layout.BITS.values():
        drawn = dict(zip(ORDER, sizes))
        assert drawn["wps"] >= 0.3 and drawn["wdn"] >= 0.3
        assert drawn["wup"] / drawn["nup"] >= 0.3


# ------------------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------------------
def test_every_port_is_labelled():
    cell = layout.draw_drivers().cell
    labels = {label.text for label in cell.labels}
    ports = {f"{name}{bit}" for name in ("B", "GS", "GD") for bit in range(8)} | {"VG", "VDD", "VSS"}
    assert ports <= labels


def test_one_poly_strip_per_finger():
    cell = layout.draw_drivers().cell
    shapes = lambda name: [p for p in cell.polygons if (p.layer, p.datatype) == layout.LAYERS[name]]
    devices = 10 * len(layout.BITS)
    fingers = sum(8 + 2 * sizes[1] for sizes in layout.BITS.values())
    # every device has a poly bar over its fingers, and every row its tie strip
    assert len(shapes("poly")) == fingers + devices
    assert len(shapes("activ")) == devices + 3
