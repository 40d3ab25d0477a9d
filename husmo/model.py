# ==============================================================================
# model.py                    Ladder error and noise model
# ==============================================================================
"""Error model of the M-2M ladder, built from per-stage block quantities.

The sections follow P.E. de Haan, S. van den Elshout, E.A.M. Klumperink and
K. Bult, "Analysis of a current mode MOST-only D-A converter". Stage 1 is the
MSB (B7) and stage 8 the LSB (B0). Node k is the bottom of stage k, so node 1
is IREF. Currents are in A and potentials in V.

Every parameter comes from the parameter file that husmo.blocks writes from
one-stage block runs. The INL and DNL are those of
husmo.measure.endpoint_linearity, as on the transistor benches.
"""

import json
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from husmo import measure

BITS      = 8
CODES     = 2**BITS
REFERENCE = 20e-6
LSB       = REFERENCE / CODES
SAMPLES   = 1000
SEED      = 20261225

STAGE_KEYS = ("node_v", "top_v", "leg_i", "series_i", "leak", "a_pos", "a_neg", "c", "d", "e",
              "gmid_leg", "gmid_series")
TOP_KEYS   = ("corner", "iref", "rref", "vg", "dump", "vos_sys", "ota_pair_area", "stages")


class ModelError(ValueError):
    pass


def bits(codes=None):
    """Bit of each stage for each code, shape (8, codes); row 0 is stage 1 (B7)."""
    codes = np.arange(CODES) if codes is None else np.asarray(codes)
    return np.array([(codes >> (BITS - stage)) & 1 for stage in range(1, BITS + 1)], dtype=float)


# ------------------------------------------------------------------------------
# Parameters
# ------------------------------------------------------------------------------
@dataclass
class Stage:
    node_v: float       # bottom node in the stage's own bench
    top_v: float        # top of the series element in that bench
    leg_i: float        # leg current, SUM = DUMP
    series_i: float     # series element current (the termination leg on stage 8)
    leak: float         # share of the leg current that the off switches carry
    a_pos: float        # leg secant, top raised by +V_off
    a_neg: float        # leg secant, top lowered by V_off
    c: float            # -dI_leg/dV_node
    d: float            # dI_series/dV_top
    e: float            # -dI_series/dV_node
    gmid_leg: float     # (dI/dVG)/I of the leg
    gmid_series: float  # (dI/dVG)/I of the series element

    @property
    def beta(self):
        return self.leg_i / (self.leg_i + self.series_i)


@dataclass
class Parameters:
    corner: str
    iref: float
    rref: float
    vg: float
    dump: float
    vos_sys: float
    ota_pair_area: float
    stages: list
    avt_n: float = 3.9e-9        # sg13_lv_nmos A_VT, V m
    abeta_n: float = 0.5e-8      # sg13_lv_nmos A_beta, m (0.5 % um)
    avt_p: float = 2.2e-9        # sg13_lv_pmos A_VT, V m
    unit_area: float = 45e-12    # 15 um x 3 um

    @property
    def ota_sigma(self):
        """Input offset sigma of the OTA pair, two halves of ota_pair_area each."""
        return math.sqrt(2) * self.avt_p / math.sqrt(self.ota_pair_area)


def number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ModelError(f"{where} is not a number ({value!r})")
    if not math.isfinite(value):
        raise ModelError(f"{where} is {value}")
    return float(value)


def load(path):
    """Read and check a parameter file written by husmo.blocks."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"missing parameter file {path}")
    try:
        table = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise ModelError(f"{path}: not a JSON parameter file ({error})") from None
    if not isinstance(table, dict):
        raise ModelError(f"{path}: expected an object of parameters")
    return parse(table, str(path))


def parse(table, where="parameters"):
    missing = [key for key in TOP_KEYS if key not in table]
    if missing:
        raise ModelError(f"{where}: missing {', '.join(missing)}")
    stages = table["stages"]
    if not isinstance(stages, list) or len(stages) != BITS:
        raise ModelError(f"{where}: expected {BITS} stages")

    parsed = []
    for index, entry in enumerate(stages, 1):
        if not isinstance(entry, dict):
            raise ModelError(f"{where}: stage {index} is not an object")
        gone = [key for key in STAGE_KEYS if key not in entry]
        if gone:
            raise ModelError(f"{where}: stage {index} lacks {', '.join(gone)}")
        values = {key: number(entry[key], f"{where}: stage {index} {key}") for key in STAGE_KEYS}
        if not (values["leg_i"] > 0 and values["series_i"] > 0):
            raise ModelError(f"{where}: stage {index} currents are not positive")
        parsed.append(Stage(**values))

    values = {key: number(table[key], f"{where}: {key}") for key in TOP_KEYS if key not in ("corner", "stages")}
    if not (values["iref"] > 0 and values["rref"] > 0 and values["ota_pair_area"] > 0):
        raise ModelError(f"{where}: iref, rref and ota_pair_area must be positive")
    return Parameters(corner=str(table["corner"]), stages=parsed, **values)


def dump(parameters, path):
    table = {key: getattr(parameters, key) for key in TOP_KEYS if key != "stages"}
    table["stages"] = [{key: getattr(stage, key) for key in STAGE_KEYS} for stage in parameters.stages]
    Path(path).write_text(json.dumps(table, indent=1) + "\n")


# ------------------------------------------------------------------------------
# Split (section "Operation principle")
# ------------------------------------------------------------------------------
def split_transfer(betas, reference=REFERENCE):
    """Output current at every code for fixed splits beta_i, eq. (3) without errors.

    Stage i passes beta_i of its input to its leg and the rest to stage i + 1;
    the output sums the legs whose bit is set.
    """
    betas = np.asarray(betas, dtype=float)
    if betas.shape != (BITS,):
        raise ModelError(f"expected {BITS} splits")
    incoming = reference * np.concatenate(([1.0], np.cumprod(1 - betas)[:-1]))
    return bits().T @ (betas * incoming)


# ------------------------------------------------------------------------------
# Second-order errors and offset (sections "Second order effects", "Offset")
# ------------------------------------------------------------------------------
def network(parameters, voff=0.0):
    """Leg currents at every code from the linearised ladder, SUM = DUMP + voff.

    The stage benches carry velocity saturation and every other drain effect
    in their currents, so the split errors of "Second order effects" come in
    with leg_i and series_i. Eq. (6) treats the whole ladder as one composite
    with dump as drain and sum as source; here the same current is built
    from the stages instead.

    Each element is linearised about its own stage bench. A leg whose bit is
    set sees its top raised by voff and moves by a dV_top - c dV_node; a
    series element moves by d dV_top - e dV_node. The series element of stage
    k starts from the top potential of its own bench, where a one-unit
    stand-in loads it, and the solve moves it to node k + 1 of the ladder.
    Returns the leg currents (8, codes) and the node potentials.
    """
    stages = parameters.stages
    b = bits()
    a = np.array([stage.a_pos if voff >= 0 else stage.a_neg for stage in stages])
    c = np.array([stage.c for stage in stages])
    d = np.array([stage.d for stage in stages])
    e = np.array([stage.e for stage in stages])
    node0 = np.array([stage.node_v for stage in stages])
    top0 = np.array([stage.top_v for stage in stages])
    leg0 = np.array([stage.leg_i for stage in stages])
    series0 = np.array([stage.series_i for stage in stages])

    # node potentials V_k = node0_k + x_k, linear in x
    matrix = np.zeros((BITS, BITS))
    constant = np.zeros((BITS, CODES))
    for k in range(BITS):
        # leg k and series k flow into node k
        matrix[k, k] -= c[k] + e[k]
        constant[k] += leg0[k] + series0[k] + a[k] * voff * b[k]
        if k + 1 < BITS:
            matrix[k, k + 1] += d[k]
            constant[k] += d[k] * (node0[k + 1] - top0[k])

        # series k - 1 leaves node k, or the reference sink leaves node 1
        if k > 0:
            matrix[k, k] -= d[k - 1]
            matrix[k, k - 1] += e[k - 1]
            constant[k] -= series0[k - 1] + d[k - 1] * (node0[k] - top0[k - 1])
        else:
            matrix[k, k] -= 1 / parameters.rref
            constant[k] -= parameters.iref + node0[k] / parameters.rref

    shift = np.linalg.solve(matrix, -constant)
    legs = leg0[:, None] - c[:, None] * shift + a[:, None] * voff * b
    return legs, node0[:, None] + shift


def output(parameters, voff=0.0, legs=None):
    """SUM current at every code: set legs, less their off-switch leakage, plus the leakage of clear legs."""
    if legs is None:
        legs, _ = network(parameters, voff)
    b = bits()
    leak = np.array([stage.leak for stage in parameters.stages])[:, None]
    extra = np.array([stage.a_pos if voff >= 0 else stage.a_neg for stage in parameters.stages])[:, None] * voff * b
    share = b * (1 - leak) + (1 - b) * leak
    return np.sum(share * (legs - extra) + extra, axis=0)


def offset_gain(parameters, sign):
    """dI_SUM/dV_off at every code for one sign of the offset, A/V."""
    volts = 1e-3 * sign
    return (output(parameters, volts) - output(parameters, 0.0)) / volts


def inl_shift(parameters, voff):
    """INL(voff) - INL(0) at every code, in LSB."""
    return (measure.endpoint_linearity(output(parameters, voff)).inl
            - measure.endpoint_linearity(output(parameters, 0.0)).inl)


# ------------------------------------------------------------------------------
# Mismatch (section "Mismatch", composite rule eq. (2))
# ------------------------------------------------------------------------------
def series(*conductances):
    return 1 / sum(1 / value for value in conductances)


def parallel(*conductances):
    return sum(conductances)


class Units:
    """Relative conductances of every unit, drawn in one fixed order.

    With no draws every unit is exactly 1, which also counts the units.
    """

    def __init__(self, draws=None, gains=None):
        self.draws = draws
        self.gains = gains
        self.used = 0

    def take(self, stage, role):
        self.used += 1
        if self.draws is None:
            return 1.0
        if self.used > len(self.draws):
            raise ModelError(f"the ladder holds more units than the {len(self.draws)} drawn")
        vt, beta = self.draws[self.used - 1]
        return 1 + beta - self.gains[role][stage - 1] * vt

    def quad(self, stage, role):
        """2 x 2 composite: two parallel pairs in series."""
        return series(parallel(self.take(stage, role), self.take(stage, role)),
                      parallel(self.take(stage, role), self.take(stage, role)))

    def element(self, stage, role):
        return self.quad(stage, role) if stage <= 3 else self.take(stage, role)


def leg(units, stage, on_sum, role="leg"):
    """Fixed element in series with whichever switch is on."""
    fixed = units.element(stage, role)
    to_sum = units.element(stage, role)
    to_dump = units.element(stage, role)
    return series(fixed, np.where(on_sum, to_sum, to_dump))


def tail(units, on):
    """Stages 3 to 8 and the termination; on[k] says which switch of stage k + 1 is on.

    Returns the legs, the series elements and the termination. The
    termination's units take the series gm/ID of stage 8, whose bench
    measured it in that place.
    """
    legs, chain = [], []
    for stage in range(3, BITS + 1):
        legs.append(leg(units, stage, on[stage - 1]))
        if stage < BITS:
            chain.append(units.element(stage, "series"))
    termination = leg(units, BITS, on[BITS], role="series")
    return legs, chain, termination


def seen_from(legs, chain, last):
    """Conductance of a ladder section from its first node, composed from the bottom."""
    below = parallel(legs[-1], last)
    for conductance, link in zip(reversed(legs[:-1]), reversed(chain)):
        below = parallel(conductance, series(link, below))
    return below


def dummy_tail(units, on_sum):
    """A tail whose switches all follow one bit, a two-terminal composite."""
    legs, chain, termination = tail(units, [on_sum] * (BITS + 1))
    return seen_from(legs, chain, termination)


def ladder(units, b):
    """Leg and series conductances of the whole ladder at every code.

    The dummies are composites of their own units: stage 1's is a composite
    and a whole copy of stage 2 onwards on B7, stage 2's a composite and a
    tail on B6.
    """
    on = b.astype(bool)

    # stage-1 dummy and series composite
    body = parallel(series(units.quad(2, "series"), dummy_tail(units, on[0])),
                    series(units.quad(2, "series"), dummy_tail(units, on[0])))
    dummy1 = series(units.quad(1, "series"), body)
    series1 = units.quad(1, "series")

    # stage-2 dummy and series composite
    dummy2 = series(units.quad(2, "series"), dummy_tail(units, on[1]))
    series2 = units.quad(2, "series")

    # real tail, termination always on DUMP
    legs, chain, termination = tail(units, list(on) + [np.zeros(on.shape[1], dtype=bool)])
    return [dummy1, dummy2] + legs, [series1, series2] + chain, termination


def mismatch_output(parameters, draws, reference=REFERENCE):
    """SUM current at every code of the conductance network, shape (samples, codes).

    Seeded samples take the place of the 3 sigma estimate of eq. (5), which
    the paper finds slightly pessimistic against its own Monte-Carlo run.

    draws holds the VT shift and the relative beta shift of every unit, shape
    (units, 2, samples). A unit's conductance moves by its beta shift less
    gm/ID times its VT shift, with the gm/ID of its stage position from the
    block runs. With every draw at zero the output is exactly code/256 of
    the reference.
    """
    gains = {"leg": [stage.gmid_leg for stage in parameters.stages],
             "series": [stage.gmid_series for stage in parameters.stages]}
    units = Units(draws, gains)
    b = bits()
    legs, chain, termination = ladder(units, b)
    if units.used != len(draws):
        raise ModelError(f"drew {len(draws)} units, the ladder holds {units.used}")

    # conductance seen from each node, bottom up
    below = [parallel(legs[-1], termination)]
    for stage in range(BITS - 1, 0, -1):
        below.insert(0, parallel(legs[stage - 1], series(chain[stage - 1], below[0])))

    # current division, top down
    incoming = reference
    total = 0
    for stage in range(1, BITS + 1):
        total = total + b[stage - 1] * incoming * legs[stage - 1] / below[stage - 1]
        if stage < BITS:
            incoming = incoming * series(chain[stage - 1], below[stage]) / below[stage - 1]
    return np.atleast_2d(total)


def unit_count():
    units = Units()
    ladder(units, bits())
    return units.used


def draw_units(parameters, samples=SAMPLES, seed=SEED):
    """Seeded VT and beta shifts of every unit, shape (units, 2, samples, 1)."""
    generator = np.random.default_rng(seed)
    scale = np.array([parameters.avt_n, parameters.abeta_n]) / math.sqrt(parameters.unit_area)
    return generator.standard_normal((unit_count(), 2, samples, 1)) * scale[None, :, None, None]


def draw_offsets(parameters, samples=SAMPLES, seed=SEED):
    """Seeded OTA input offsets, from a generator of their own."""
    return np.random.default_rng(seed + 1).standard_normal(samples) * parameters.ota_sigma


# ------------------------------------------------------------------------------
# Transfers and figures
# ------------------------------------------------------------------------------
def ideal(parameters):
    return np.arange(CODES) / CODES * parameters.iref


def nominal(parameters):
    """Transfer with the loop's systematic SUM - DUMP offset."""
    return output(parameters, parameters.vos_sys)


def sampled(parameters, count=SAMPLES, seed=SEED):
    """Transfers of seeded mismatch samples, shape (count, codes).

    Unit mismatch adds the current error of its conductance network to the
    nominal transfer. The OTA's random offset adds to its systematic offset
    and acts through the offset gain of its sign.
    """
    draws = draw_units(parameters, count, seed)
    error = mismatch_output(parameters, draws, parameters.iref) - ideal(parameters)
    voff = parameters.vos_sys + draw_offsets(parameters, count, seed)
    gain = np.where(voff[:, None] >= 0, offset_gain(parameters, 1), offset_gain(parameters, -1))
    return output(parameters, 0.0) + voff[:, None] * gain + error


def worst(currents):
    """INL and DNL magnitude of each transfer, in LSB."""
    currents = np.atleast_2d(currents)
    inl = np.empty(len(currents))
    dnl = np.empty(len(currents))
    for index, current in enumerate(currents):
        result = measure.endpoint_linearity(current)
        inl[index] = result.inl_worst()[0]
        dnl[index] = result.dnl_worst()[0]
    return inl, dnl


def worst_gap(first, second):
    """Gap between the worst-code magnitudes of two INL curves."""
    return abs(measure.worst(first)[1] - measure.worst(second)[1])


def code_gap(first, second):
    """Largest gap at one code between two curves."""
    first, second = np.asarray(first, dtype=float), np.asarray(second, dtype=float)
    if first.shape != second.shape:
        raise ModelError(f"curves of {first.size} and {second.size} codes")
    return measure.worst(first - second)[1]
