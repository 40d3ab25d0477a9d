# ==============================================================================
# kit.py                      SG13G2 corners and ngspice runs for design work
# ==============================================================================
"""Corner headers and plain ngspice runs for the project's own design scripts.

The corners are read from the locked limits file, so design tables and the
sign-off runs agree on process, supply, temperature and passive corners.
"""

import argparse
import os
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "husmo.limits.toml"
OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")


class KitError(RuntimeError):
    pass


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root or not Path(root, "ihp-sg13g2").is_dir():
        raise KitError("PDK_ROOT must hold ihp-sg13g2")
    return Path(root)


def corners():
    table = tomllib.loads(LIMITS.read_text())
    found = {}
    for entry in table.get("corner", []):
        found[entry["name"]] = {
            "process": entry.get("process", "tt"),
            "vdd": float(entry["vdd"]),
            "temp": float(entry["temp"]),
            "res": entry.get("res", "typ"),
            "cap": entry.get("cap", "typ"),
            "hbt": entry.get("hbt", "typ"),
        }
    if not found:
        raise KitError(f"no [[corner]] in {LIMITS}")
    return found


def corner(name):
    table = corners()
    if name not in table:
        raise KitError(f"unknown corner {name!r}; known: {', '.join(table)}")
    return table[name]


def model_lines(name, mismatch=False):
    entry = corner(name)
    folder = pdk_root() / "ihp-sg13g2/libs.tech/ngspice/models"
    end = "_mismatch" if mismatch else ""
    process = entry["process"]
    sections = {
        "MOSlv": f"mos_{process}{end}",
        "MOShv": f"mos_{process}{end}",
        "RES": f"res_{entry['res']}{end}",
        "CAP": f"cap_{entry['cap']}{end}",
        "HBT": f"hbt_{entry['hbt']}{end}",
        "DIO": f"dio_{process if process in ('ss', 'ff') else 'tt'}",
    }
    return [f".lib {folder}/corner{part}.lib {section}" for part, section in sections.items()]


def header(name, seed=None, options="method=gear reltol=1e-4"):
    entry = corner(name)
    lines = model_lines(name, mismatch=seed is not None)
    lines += [
        f".option seed={seed or 1} {options}",
        f".temp {entry['temp']:g}",
        f".param vdd={entry['vdd']:g}",
    ]
    return "\n".join(lines) + "\n"


def write_spiceinit(folder):
    osdi = pdk_root() / "ihp-sg13g2/libs.tech/ngspice/osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    lines += [f"osdi {osdi / name}" for name in OSDI]
    Path(folder, ".spiceinit").write_text("\n".join(lines) + "\n")


def run(deck, folder, name="run", timeout_lines=None):
    """Run one ngspice deck in its own folder; return the log text."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    result = subprocess.run(
        ["ngspice", "-b", path.name],
        cwd=folder,
        capture_output=True,
        text=True,
        env={**os.environ, "OMP_NUM_THREADS": "1"},
    )
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0 or "Error" in log and "rror on line" in log:
        raise KitError(f"ngspice failed in {path}: see {name}.log")
    return log


def main(argv=None):
    parser = argparse.ArgumentParser(description="SG13G2 corner headers for design decks")
    parser.add_argument("what", choices=["header", "corners", "spiceinit"])
    parser.add_argument("corner", nargs="?", default="tt")
    parser.add_argument("--seed", type=int)
    parser.add_argument("--dir", default=".")
    args = parser.parse_args(argv)
    if args.what == "header":
        sys.stdout.write(header(args.corner, args.seed))
    elif args.what == "corners":
        for name, entry in corners().items():
            print(name, entry["process"], entry["vdd"], entry["temp"], entry["res"], entry["cap"])
    else:
        write_spiceinit(args.dir)
    return 0


if __name__ == "__main__":
    sys.exit(main())
