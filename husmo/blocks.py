# ==============================================================================
# blocks.py                   Block runs that feed the ladder model
# ==============================================================================
"""ngspice block runs for husmo.model, at the corner of $SIGNOFF_HEADER.

The stage benches take the ladder's unit, quad, tail and upper subcircuits
from its schematic, cells/husmo_ladder.spice, because $SIGNOFF_NETLIST holds
the ladder as its flat extraction. The model's stages are therefore
schematic, while the ladders that it is compared with are extracted.
"""

import os
import re
import subprocess
from pathlib import Path

from husmo import model, post

ROOT        = Path(__file__).resolve().parent.parent
LADDER      = ROOT / "cells" / "husmo_ladder.spice"
OTA         = ROOT / "cells" / "husmo_ota.spice"
TEMPLATES   = ROOT / "benches" / "model"
SUBCIRCUITS = ("husmo_ladder_unit", "husmo_ladder_quad", "husmo_ladder_tail", "husmo_ladder_upper")

# stage-bench perturbations
TOP_STEP  = 3e-3      # V_off of the offset row, for the secant
NODE_STEP = 0.5e-3    # node potentials, central differences
GATE_STEP = 0.5e-3    # VG, for gm/ID

FAILURES = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|"
                      r"interrupted due to error|Timestep too small|no such command|is not a valid .* line|"
                      r"^Undefined parameter|Unable to open input file|^Too (few|many) parameters for subcircuit|"
                      r"Transient op finished", re.I | re.M)


class BlockError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Run folder and ngspice
# ------------------------------------------------------------------------------
class Run:
    """The command's run folder, corner header and netlist."""

    def __init__(self):
        names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER")
        missing = [name for name in names if not os.environ.get(name)]
        if missing:
            raise BlockError(f"not started by signoff: {', '.join(missing)} unset")
        self.folder = Path(os.environ["SIGNOFF_DIR"])
        self.header = Path(os.environ["SIGNOFF_HEADER"])
        self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
        self.corner = os.environ["SIGNOFF_CORNER"]
        for path in (self.folder, self.header, self.netlist):
            if not path.exists():
                raise BlockError(f"{path} does not exist")

    def fill(self, template, **values):
        text = (TEMPLATES / template).read_text()
        values = {"HEADER": self.header, "NETLIST": self.netlist, **values}
        for key, value in values.items():
            text = text.replace(f"@{key}@", str(value))
        if "@" in re.sub(r"(?m)^\*.*$", "", text):
            raise BlockError(f"{template}: a placeholder was left unfilled")
        return text

    def ngspice(self, name, deck):
        """Run one deck in its own subfolder; return the folder and the 'result NAME VALUE' lines."""
        folder = self.folder / name
        folder.mkdir(parents=True, exist_ok=True)
        (folder / f"{name}.sp").write_text(deck)
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
        log = done.stdout + done.stderr
        (folder / f"{name}.log").write_text(log)
        found = FAILURES.search(log)
        if done.returncode != 0 or found:
            reason = found[0].strip() if found else f"exit code {done.returncode}"
            raise BlockError(f"ngspice {name} failed ({reason}); see {folder / name}.log")
        results = {}
        for key, value in re.findall(r"(?m)^result (\w+) (\S+)\s*$", log):
            try:
                results[key] = float(value)
            except ValueError:
                raise BlockError(f"ngspice {name}: {key} is not a number ({value!r})") from None
        return folder, results


def need(results, name, keys):
    missing = [key for key in keys if key not in results]
    if missing:
        raise BlockError(f"ngspice {name} printed no {', '.join(missing)}")
    return [results[key] for key in keys]


def deck_body(path):
    """The circuit of a bench deck: every line after its title, up to .control."""
    lines = Path(path).read_text().splitlines()
    try:
        end = next(index for index, line in enumerate(lines) if line.strip().lower() == ".control")
    except StopIteration:
        raise BlockError(f"{path} has no .control block") from None
    return lines[1:end], lines[end:]


def substitute(lines, pattern, replace, where):
    hits = [index for index, line in enumerate(lines) if re.match(pattern, line)]
    if len(hits) != 1:
        raise BlockError(f"{where}: expected one line matching {pattern!r}, found {len(hits)}")
    lines[hits[0]] = replace(lines[hits[0]])


# ------------------------------------------------------------------------------
# Gate and dump levels, loop offset
# ------------------------------------------------------------------------------
def operating_point(run):
    _, results = run.ngspice("operating_point", run.fill("operating_point.sp"))
    vg, dump, current = need(results, "operating_point", ("vg", "dump", "ladder_i"))
    if not (0.2 < vg < 1.0 and 0.05 < dump < 0.5 and abs(current / model.REFERENCE - 1) < 0.05):
        raise BlockError(f"bias blocks are not at a live point: VG {vg:.4g} V, DUMP {dump:.4g} V, "
                         f"ladder {current * 1e6:.4g} uA")
    return vg, dump


def ota_offset(run):
    """Systematic SUM - DUMP of the loop, from the OTA bench's circuit at its nominal point."""
    body, _ = deck_body(ROOT / "benches" / "ota.sp")
    deck = ["Husmo model: OTA systematic input offset", f".include {run.header}", f".include {run.netlist}",
            *body,
            ".control", "set num_threads=1", "op",
            "let vos = v(inn) - v(inp)", "let vout = v(out)",
            'echo "result vos $&vos"', 'echo "result vout $&vout"', ".endc", ".end"]
    _, results = run.ngspice("ota_offset", "\n".join(deck) + "\n")
    vos, vout = need(results, "ota_offset", ("vos", "vout"))
    if abs(vout - 0.4) > 2e-3:
        raise BlockError(f"OTA output at {vout:.4g} V, its servo holds 0.4 V")
    return vos


def ota_pair_area():
    """Gate area of one half of the OTA input pair, from the PMOS fingers on INP."""
    area = 0.0
    for line in OTA.read_text().splitlines():
        fields = line.split()
        if len(fields) > 5 and fields[0].lower().startswith("x") and fields[2] == "INP" and fields[5] == "sg13_lv_pmos":
            sizes = dict(re.findall(r"(\w+)=([\d.]+)u", line))
            area += float(sizes["w"]) * float(sizes["l"]) * 1e-12
    if area <= 0:
        raise BlockError(f"{OTA}: no sg13_lv_pmos finger with its gate on INP")
    return area


# ------------------------------------------------------------------------------
# Stage benches
# ------------------------------------------------------------------------------
def subcircuit(text, name):
    """Ports and instance lines of one subcircuit, continuation lines joined."""
    match = re.search(rf"(?ims)^\.subckt {name}\b.*?^\.ends\b.*?$", text)
    if not match:
        raise BlockError(f"{LADDER}: no subcircuit {name}")
    lines = []
    for line in match[0].splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            lines.append(line)
    return match[0], lines[0].split()[2:], [line for line in lines[1:-1] if line[0].lower() == "x"]


def nodes(line):
    """The node fields of an instance line: every field between its name and its model."""
    fields = [field for field in line.split() if "=" not in field]
    return fields[1:-1]


def place(lines, prefix, ports):
    """Instance lines with their ports mapped to bench nodes and their own nodes prefixed."""
    placed = []
    for line in lines:
        fields = line.split()
        count = len(nodes(line))
        mapped = [ports.get(node, f"{prefix}_{node}") for node in fields[1:count + 1]]
        placed.append(" ".join([f"x{prefix}{fields[0][1:]}", *mapped, *fields[count + 1:]]))
    return placed


class Dummied:
    """A stage with a dummy ladder, split from its cell into the dummy and the rest.

    The dummy is the group of instances joined by inner nodes whose only
    switch gates are the stage's own pair, so a unit written out by hand in
    the cell stays in its group.
    """

    def __init__(self, name, bottom, sum_gate, dump_gate):
        _, self.ports, body = subcircuit(LADDER.read_text(), name)
        self.bottom, self.sum_gate, self.dump_gate = bottom, sum_gate, dump_gate
        fixed = {bottom, "SUM", "DUMP", "VG", "VSS"}

        # groups joined by inner nodes
        owner = {}

        def root(node):
            while owner.setdefault(node, node) != node:
                node = owner[node]
            return node

        for line in body:
            inner = [node for node in nodes(line) if node not in self.ports]
            if not inner:
                raise BlockError(f"{LADDER}: {name} instance {line.split()[0]} has no inner node")
            for node in inner[1:]:
                owner[root(node)] = root(inner[0])
        groups = {}
        for line in body:
            inner = [node for node in nodes(line) if node not in self.ports]
            groups.setdefault(root(inner[0]), []).append(line)

        def switches(lines):
            return {node for line in lines for node in nodes(line) if node in self.ports} - fixed

        dummies = [lines for lines in groups.values() if switches(lines) == {sum_gate, dump_gate}]
        if len(groups) != 2 or len(dummies) != 1:
            raise BlockError(f"{LADDER}: {name} does not split into a dummy on {sum_gate} and {dump_gate} and a rest")
        self.dummy = dummies[0]
        self.rest = next(lines for lines in groups.values() if lines is not self.dummy)

        # series element: the one instance of the rest on the bottom node
        chain = [line for line in self.rest if bottom in nodes(line)]
        if len(chain) != 1:
            raise BlockError(f"{LADDER}: {name} has {len(chain)} rest instances on {bottom}, expected one")
        self.series = chain[0]
        tops = [node for node in nodes(self.series) if node not in self.ports]
        if len(tops) != 1:
            raise BlockError(f"{LADDER}: {name} series element {self.series.split()[0]} has no single top node")
        self.top = tops[0]

    def gate_ports(self, gate_on):
        """Other bits clear: GS and TS gates off, GD and TD gates at VG."""
        ports = {}
        for port in self.ports:
            if port[:2] in ("GS", "TS"):
                ports[port] = "0"
            elif port[:2] in ("GD", "TD"):
                ports[port] = gate_on
        ports[self.sum_gate] = gate_on
        ports[self.dump_gate] = "0"
        return ports

    def loaded(self, prefix, gate_on):
        """The whole cell, dummy to SUM and the rest to DUMP, with separate tops."""
        common = {self.bottom: f"{prefix}_n", "VG": gate_on, "VSS": "0", **self.gate_ports(gate_on)}
        return (place(self.dummy, prefix, {**common, "SUM": f"{prefix}_sl", "DUMP": f"{prefix}_dl"})
                + place(self.rest, prefix, {**common, "SUM": f"{prefix}_sr", "DUMP": f"{prefix}_dr"}))

    def forced_leg(self, prefix, gate_on):
        ports = {self.bottom: f"{prefix}_n", "VG": gate_on, "VSS": "0", "SUM": f"{prefix}_sl",
                 "DUMP": f"{prefix}_dl", **self.gate_ports(gate_on)}
        return place(self.dummy, prefix, ports)

    def forced_series(self, prefix, gate_on):
        ports = {self.bottom: f"{prefix}_n", "VG": gate_on, "VSS": "0"}
        return place([self.series], prefix, {**ports, self.top: f"{prefix}_t"})


def dummied():
    return {1: Dummied("husmo_ladder", "IREF", "GS7", "GD7"), 2: Dummied("husmo_ladder_upper", "N", "DS", "DD")}


def schematic_subcircuits():
    text = LADDER.read_text()
    return "\n\n".join(subcircuit(text, name)[0] for name in SUBCIRCUITS)


def element(stage):
    return "husmo_ladder_quad" if stage <= 3 else "husmo_ladder_unit"


def leg_lines(prefix, stage, bottom, sum_top, dump_top, gon):
    """Leg of stages 3 to 8 with its SUM switch on: a fixed element and a switch pair, as in the tail."""
    kind = element(stage)
    return [f"x{prefix}l {prefix}_m {gon} {bottom} 0 {kind}",
            f"x{prefix}s {sum_top} {gon} {prefix}_m 0 {kind}",
            f"x{prefix}d {dump_top} 0 {prefix}_m 0 {kind}"]


def stage_deck(run, vg, dump):
    """Every stage twice: loaded by its real neighbours (a), and with its nodes forced (b).

    Circuit a sets stage k's input current from below and loads its series
    element with the rest of the ladder. Stages 1 and 2 are their cells,
    husmo_ladder and husmo_ladder_upper, with the whole dummy and the real
    rest. Stages 3 to 7 end in a one-unit stand-in, because from above the
    rest of the ladder looks like one unit, and stage 8 ends in the
    termination leg. Every bit but the stage's own is clear.

    Circuit b holds the same leg and series element at a's node potentials,
    and one DC sweep over 'step' moves them in turn: 0 none, 1 and 2 the
    SUM-side tops by +-TOP_STEP, 3 and 4 the bottom nodes by +-NODE_STEP,
    5 and 6 the series tops by +-NODE_STEP, 7 the gates by GATE_STEP.
    """
    # Tighter tolerances than the header's for the small perturbations. An
    # abstol of 1e-15 A stalled the fast_hot sweep, 1e-13 A runs in a second.
    lines = ["Husmo model: one-stage benches", f".include {run.header}", schematic_subcircuits(), "",
             f".param vgl = {vg:.9g}", f".param dmp = {dump:.9g}",
             ".option reltol=1e-6 abstol=1e-13 vntol=1e-9", "",
             "vvg  vg   0 {vgl}", "vdmp dmpn 0 {dmp}", "vstep step 0 0"]

    def pick(index):
        return f"(u(v(step)-{index - 0.5:g}) - u(v(step)-{index + 0.5:g}))"

    lines += [f"bpos posn 0 v = {{dmp}} + {TOP_STEP:g}*({pick(1)} - {pick(2)})",
              f"bgate bvg 0 v = {{vgl}} + {GATE_STEP:g}*{pick(7)}", ""]
    names = []
    cells = dummied()
    for stage in range(1, model.BITS + 1):
        a, b = f"a{stage}", f"b{stage}"
        sink = model.REFERENCE / 2 ** (stage - 1)
        kind = element(stage)
        lines += [f"* stage {stage}, loaded",
                  f"va{stage}sl dmpn {a}_sl 0", f"va{stage}dl dmpn {a}_dl 0", f"va{stage}dr dmpn {a}_dr 0",
                  f"i{a} {a}_n 0 {sink:.9g}", f"r{a} {a}_n 0 50meg"]
        if stage in cells:
            lines += [f"va{stage}sr dmpn {a}_sr 0", *cells[stage].loaded(a, "vg")]
            top = f"v({a}_{cells[stage].top})"
        elif stage < model.BITS:
            lines += leg_lines(a, stage, f"{a}_n", f"{a}_sl", f"{a}_dl", "vg")
            lines += [f"x{a}r {a}_t vg {a}_n 0 {kind}",
                      f"x{a}x {a}_dr vg {a}_t 0 husmo_ladder_unit"]
            top = f"v({a}_t)"
        else:
            lines += leg_lines(a, stage, f"{a}_n", f"{a}_sl", f"{a}_dl", "vg")
            lines += [f"va{stage}sr dmpn {a}_sr 0",
                      f"x{a}tl {a}_mt vg {a}_n 0 husmo_ladder_unit",
                      f"x{a}ts {a}_sr 0 {a}_mt 0 husmo_ladder_unit",
                      f"x{a}td {a}_dr vg {a}_mt 0 husmo_ladder_unit"]
            top = "v(dmpn)"

        lines += [f"* stage {stage}, forced",
                  f"vb{stage}sl posn {b}_sl 0", f"vb{stage}dl dmpn {b}_dl 0",
                  f"bb{stage}n {b}_n 0 v = v({a}_n) + {NODE_STEP:g}*({pick(3)} - {pick(4)})"]
        if stage in cells:
            lines += cells[stage].forced_leg(b, "bvg")
        else:
            lines += leg_lines(b, stage, f"{b}_n", f"{b}_sl", f"{b}_dl", "bvg")
        if stage < model.BITS:
            lines += [f"bb{stage}t {b}_tx 0 v = {top} + {NODE_STEP:g}*({pick(5)} - {pick(6)})",
                      f"vb{stage}t {b}_tx {b}_t 0"]
            if stage in cells:
                lines += cells[stage].forced_series(b, "bvg")
            else:
                lines.append(f"x{b}r {b}_t bvg {b}_n 0 {kind}")
            series_b = f"i(vb{stage}t)"
        else:
            lines += [f"vb{stage}sr dmpn {b}_sr 0", f"vb{stage}dr dmpn {b}_dr 0",
                      f"x{b}tl {b}_mt bvg {b}_n 0 husmo_ladder_unit",
                      f"x{b}ts {b}_sr 0 {b}_mt 0 husmo_ladder_unit",
                      f"x{b}td {b}_dr bvg {b}_mt 0 husmo_ladder_unit"]
            series_b = f"i(vb{stage}sr) + i(vb{stage}dr)"
        lines.append("")

        series_a = f"i(va{stage}sr) + i(va{stage}dr)" if stage in (1, 2, model.BITS) else f"i(va{stage}dr)"
        names += [(f"s{stage}_node", f"v({a}_n)"), (f"s{stage}_top", top),
                  (f"s{stage}_leg_sum", f"i(va{stage}sl)"), (f"s{stage}_leg_dump", f"i(va{stage}dl)"),
                  (f"s{stage}_series", series_a),
                  (f"s{stage}_fsum", f"i(vb{stage}sl)"), (f"s{stage}_fdump", f"i(vb{stage}dl)"),
                  (f"s{stage}_fseries", series_b)]

    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "dc vstep 0 7 1", "let step = v(step)"]
    lines += [f"let {name} = {expression}" for name, expression in names]
    lines.append("wrdata stages.dat step " + " ".join(name for name, _ in names))
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def stages(run, vg, dump):
    folder, _ = run.ngspice("stages", stage_deck(run, vg, dump))
    return read_stages(folder / "stages.dat")


def read_stages(path):
    """Per-stage parameters from the table of the stage benches."""
    try:
        table = post.read_table(path)
        step = table.column("step")
        if len(table) != 8 or any(abs(step - range(8)) > 1e-6):
            raise BlockError(f"{table.path}: expected steps 0 to 7")
        found = []
        for stage in range(1, model.BITS + 1):
            column = {name: table.column(f"s{stage}_{name}")
                      for name in ("node", "top", "leg_sum", "leg_dump", "series", "fsum", "fdump", "fseries")}
            found.append(stage_parameters(stage, column))
    except post.PostError as error:
        raise BlockError(str(error)) from None
    return found


def stage_parameters(stage, column):
    leg = column["leg_sum"][0] + column["leg_dump"][0]
    forced = column["fsum"] + column["fdump"]
    series_i = column["series"][0]
    if not (leg > 0 and series_i > 0):
        raise BlockError(f"stage {stage}: leg {leg:.4g} A and series {series_i:.4g} A, expected both positive")

    # the forced copy must carry the loaded stage's currents
    for what, loaded, copy in (("leg", leg, forced[0]), ("series", series_i, column["fseries"][0])):
        if abs(copy / loaded - 1) > 1e-3:
            raise BlockError(f"stage {stage}: forced {what} carries {copy:.6g} A, the loaded stage {loaded:.6g} A")

    return model.Stage(
        node_v=column["node"][0],
        top_v=column["top"][0],
        leg_i=leg,
        series_i=series_i,
        leak=column["leg_dump"][0] / leg,
        a_pos=(column["fsum"][1] - column["fsum"][0]) / TOP_STEP,
        a_neg=(column["fsum"][0] - column["fsum"][2]) / TOP_STEP,
        c=-(forced[3] - forced[4]) / (2 * NODE_STEP),
        d=0.0 if stage == model.BITS else (column["fseries"][5] - column["fseries"][6]) / (2 * NODE_STEP),
        e=-(column["fseries"][3] - column["fseries"][4]) / (2 * NODE_STEP),
        gmid_leg=(forced[7] - forced[0]) / GATE_STEP / forced[0],
        gmid_series=(column["fseries"][7] - column["fseries"][0]) / GATE_STEP / column["fseries"][0],
    )


# ------------------------------------------------------------------------------
# Parameters
# ------------------------------------------------------------------------------
PARAMETERS = "model_parameters.json"


def parameters(run, loop_offset=True):
    """Every block run of the model at this corner, written to the parameter file."""
    vg, dump = operating_point(run)
    vos = ota_offset(run) if loop_offset else 0.0
    found = model.Parameters(corner=run.corner, iref=model.REFERENCE, rref=50e6, vg=vg, dump=dump,
                             vos_sys=vos, ota_pair_area=ota_pair_area(), stages=stages(run, vg, dump))
    model.dump(found, run.folder / PARAMETERS)
    return model.load(run.folder / PARAMETERS)
