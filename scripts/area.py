# ==============================================================================
# area.py                     Block area estimates from the netlists
# ==============================================================================
"""Prints an area estimate for each block of cells/ as a Markdown table.

Each MOS finger is counted as its gate plus a contacted source and drain
strip, and each cap_cmim or rppd as its drawn body with its enclosure. The
MOS sum is doubled for spacing, wells and wiring, the usual allowance for a
hand-placed analog block; capacitors and resistors tile with little waste. A
drawn cell's real size comes from its layout.
"""

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BLOCKS = ("husmo_ladder", "husmo_drivers", "husmo_gatebias", "husmo_dumpref",
          "husmo_ota", "husmo_cascode", "husmo_bias")

# footprint rules, um
DIFFUSION = 0.47      # contacted source or drain strip beyond the gate
FINGER_EDGE = 0.31    # diffusion enclosure beyond the finger's width
MIM_EDGE = 0.6        # bottom plate beyond the top plate
RPPD_EDGE = 0.8       # heads and contacts at each end of a poly resistor
WIRING = 2.0

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def value(text, params):
    text = text.strip("{}")
    if text in params:
        return params[text]
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    if not match:
        raise ValueError(f"cannot read {text!r}")
    return float(match.group(1)) * SCALE[match.group(2)]


def read_subckts(paths):
    subckts = {}
    for path in paths:
        lines = []
        for raw in path.read_text().splitlines():
            if raw.startswith("+") and lines:
                lines[-1] += " " + raw[1:]
            elif raw.strip() and not raw.lstrip().startswith("*"):
                lines.append(raw)
        name = None
        for line in lines:
            words = line.split()
            if words[0].lower() == ".subckt":
                name = words[1]
                defaults = dict(w.split("=", 1) for w in words[2:] if "=" in w)
                subckts[name] = {"defaults": defaults, "lines": []}
            elif words[0].lower() == ".ends":
                name = None
            elif name:
                subckts[name]["lines"].append(words)
    return subckts


def area(subckts, name, params=None):
    """MOS and passive footprints of one subcircuit in um2, before any allowance."""
    entry = subckts[name]
    local = {}
    for key, text in entry["defaults"].items():
        local[key] = value(text, {})
    local.update(params or {})

    mos = passive = 0.0
    for words in entry["lines"]:
        settings = {}
        for word in words[1:]:
            if "=" in word:
                key, text = word.split("=", 1)
                settings[key] = value(text, local) if not text.startswith("{") or text.strip("{}") in local else None
        nodes = [word for word in words[1:] if "=" not in word]
        model = nodes[-1]
        if model in ("sg13_lv_nmos", "sg13_lv_pmos"):
            width = settings["w"] * 1e6
            length = settings["l"] * 1e6
            fingers = int(settings.get("ng") or 1)
            finger = width / fingers
            mos += fingers * (length + 2 * DIFFUSION) * (finger + 2 * FINGER_EDGE)
        elif model == "cap_cmim":
            passive += (settings["w"] * 1e6 + 2 * MIM_EDGE) * (settings["l"] * 1e6 + 2 * MIM_EDGE)
        elif model == "rppd":
            passive += settings["w"] * 1e6 * (settings["l"] * 1e6 + 2 * RPPD_EDGE)
        elif model == "cparasitic":
            continue
        elif model in subckts:
            passed = {key: val for key, val in settings.items() if val is not None}
            inner_mos, inner_passive = area(subckts, model, passed)
            mos += inner_mos
            passive += inner_passive
        else:
            raise ValueError(f"{name}: unknown device {model}")
    return mos, passive


def main():
    subckts = read_subckts(sorted((ROOT / "cells").glob("*.spice")))
    print("| Block | Estimated area (um2) |")
    print("|---|---|")
    grand = 0.0
    for block in BLOCKS:
        mos, passive = area(subckts, block)
        estimate = WIRING * mos + passive
        grand += estimate
        print(f"| {block} | {estimate:,.0f} |")
    print(f"| husmo | {grand:,.0f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
