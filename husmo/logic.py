# ==============================================================================
# logic.py                    Icarus runs of the code register
# ==============================================================================
"""Runs the register's testbench and reset test in Icarus, on the RTL and on
the gate-level netlist that scripts/reg_netlist.py synthesises. Failures and
unknown outputs of both runs add up, and cycles are those of the shorter run.

A compile error, a run that stops early or a figure that is missing or
printed twice ends with a non-zero exit and no figures on stdout.
"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "husmo_reg.sv"
BENCHES = ROOT / "benches" / "logic"
CELLS_VERILOG = Path("ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "verilog")

TESTS = {
    "logic": ("husmo_reg_tb.sv", ("failures", "cycles")),
    "reset": ("husmo_reg_reset_tb.sv", ("unknown_outputs",)),
}
SEED = 1


class LogicError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Output parsing
# ------------------------------------------------------------------------------
def parse_figures(text, names):
    """Each name printed exactly once as 'name = integer'."""
    found = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if not match or match.group(1) not in names:
            continue
        name, value = match.groups()
        if name in found:
            raise LogicError(f"{name} is printed twice")
        if not re.fullmatch(r"\d+", value):
            raise LogicError(f"{name} = {value} is not a count")
        found[name] = int(value)
    missing = [name for name in names if name not in found]
    if missing:
        raise LogicError(f"the run printed no {', '.join(missing)}")
    return found


def combine(bench, runs):
    """Failures and unknown outputs add up, cycles count the shortest run."""
    if not runs:
        raise LogicError("no run to combine")
    if bench == "logic":
        return {"failures": sum(run["failures"] for run in runs),
                "cycles": min(run["cycles"] for run in runs)}
    return {"unknown_outputs": sum(run["unknown_outputs"] for run in runs)}


# ------------------------------------------------------------------------------
# Icarus
# ------------------------------------------------------------------------------
def run(command, folder):
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    if result.returncode != 0:
        raise LogicError(f"{command[0]} failed ({result.returncode}):\n{result.stdout}{result.stderr}")
    return result.stdout


def gate_sources(folder, rtl):
    root = os.environ.get("PDK_ROOT")
    if not root or not Path(root, CELLS_VERILOG).is_dir():
        raise LogicError("PDK_ROOT must hold the sg13g2 standard-cell Verilog")
    netlist = folder / "husmo_reg_gate.v"
    run([sys.executable, str(ROOT / "scripts" / "reg_netlist.py"), "--rtl", str(rtl),
         "--spice", str(folder / "husmo_reg.spice"), "--verilog", str(netlist)], folder)
    cells = Path(root, CELLS_VERILOG)
    return [netlist, cells / "sg13g2_stdcell.v", cells / "sg13g2_udp.v"]


def simulate(bench, view, sources, folder):
    testbench, names = TESTS[bench]
    image = folder / f"{bench}_{view}.vvp"
    run(["iverilog", "-g2012", "-o", str(image), str(BENCHES / testbench), *map(str, sources)], folder)
    output = run(["vvp", "-n", str(image), f"+seed={SEED}"], folder)
    (folder / f"{bench}_{view}.log").write_text(output)
    for line in output.splitlines():
        if line.startswith("FAIL") or line.startswith("seed") or line.startswith("B ="):
            print(f"{view}: {line}", file=sys.stderr)
    return parse_figures(output, names)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m husmo.logic", description="Icarus runs of husmo_reg")
    parser.add_argument("bench", choices=sorted(TESTS))
    parser.add_argument("--dir", type=Path, help="run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--rtl", type=Path, default=RTL, help="register source (default: rtl/husmo_reg.sv)")
    args = parser.parse_args(argv)

    try:
        folder = args.dir or os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise LogicError("no run folder: set SIGNOFF_DIR or give --dir")
        folder = Path(folder).resolve()
        folder.mkdir(parents=True, exist_ok=True)
        rtl = args.rtl.resolve()
        runs = [simulate(args.bench, "rtl", [rtl], folder),
                simulate(args.bench, "gate", gate_sources(folder, rtl), folder)]
        figures = combine(args.bench, runs)
    except (LogicError, OSError) as error:
        print(f"husmo.logic {args.bench}: error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
