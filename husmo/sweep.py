# ==============================================================================
# sweep.py                    Whole-circuit transfer over all 256 codes
# ==============================================================================
"""Runs the whole circuit over all 256 codes, for the linearity bench and for
each mismatch sample.

Above COLD_C the transfer is the DC sweep of benches/linearity.sp, which
Newton crosses in a minute or two. Below it nearly every code step of that
sweep needs gmin stepping, and the sweep runs for tens of minutes, so the
transfer comes from the transient staircase of benches/staircase.sp instead
(doc/failures.rst 2.13). The staircase starts from the operating point at
code 255. Where that run fails in ngspice (for some mismatch samples at
-40 C it finds the point only by its transient fallback), the staircase of
benches/staircase_ramp.sp starts from a supply ramp instead. With
--staircase, as for the mismatch samples, the staircase serves at every
temperature, because at tt the DC sweep of some samples ends on ngspice's
transient operating point after minutes of gmin stepping. Every deck
writes linearity.dat in one layout, and the figures are those of husmo.post
linearity. A failed attempt is reported on stderr and its folder is kept.
"""

import argparse
import os
import shutil
import sys
from pathlib import Path

from husmo import blocks, measure, post

ROOT      = Path(__file__).resolve().parent.parent
LINEARITY = ROOT / "benches" / "linearity.sp"
STAIRCASE = ROOT / "benches" / "staircase.sp"
RAMP      = ROOT / "benches" / "staircase_ramp.sp"
METHODS   = {LINEARITY: 0, STAIRCASE: 1, RAMP: 2}
COLD_C    = 0.0


def decks_for(temperature, staircase=False):
    """The bench decks to try in turn at this temperature."""
    if staircase or temperature < COLD_C:
        return [STAIRCASE, RAMP]
    return [LINEARITY]


def corner_temperature():
    text = os.environ.get("SIGNOFF_TEMP")
    if text is None:
        raise blocks.BlockError("SIGNOFF_TEMP is unset")
    try:
        return float(text)
    except ValueError:
        raise blocks.BlockError(f"SIGNOFF_TEMP is not a number ({text!r})") from None


def transfer(run, path):
    """Run one bench deck on the signoff netlist; return the folder of its linearity.dat.

    The table is also copied to the run folder itself, where the datasheet
    plots look for it.
    """
    body, control = blocks.deck_body(path)
    blocks.substitute(body, r"\.include cells/husmo\.spice\s*$",
                      lambda line: f".include {ROOT / 'cells' / 'husmo.spice'}", path)
    title = Path(path).read_text().splitlines()[0]
    deck = [title, f".include {run.header}", f".include {run.netlist}", *body, *control]
    folder, _ = run.ngspice(path.stem, "\n".join(deck) + "\n")
    table = folder / "linearity.dat"
    if not table.is_file():
        raise blocks.BlockError(f"{path.name} wrote no linearity.dat; see {folder / (path.stem + '.log')}")
    shutil.copyfile(table, run.folder / "linearity.dat")
    return folder


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m husmo.sweep", description="Husmo transfer of one sample")
    parser.add_argument("--staircase", action="store_true", help="take the staircase at every temperature")
    options = parser.parse_args(argv)
    figures = post.Figures("sweep")
    try:
        run = blocks.Run()
        decks = decks_for(corner_temperature(), options.staircase)
        for path in decks:
            try:
                folder = transfer(run, path)
                break
            except blocks.BlockError as error:
                if path == decks[-1]:
                    raise
                print(f"husmo.sweep: {path.name} failed, trying the next deck: {error}", file=sys.stderr)
        post.linearity(folder, argparse.Namespace(), figures)
    except (blocks.BlockError, post.PostError, measure.MeasureError) as error:
        print(f"husmo.sweep: failed: {error}", file=sys.stderr)
        return 1
    figures.add("method", METHODS[path])
    figures.emit()
    return 0


if __name__ == "__main__":
    sys.exit(main())
