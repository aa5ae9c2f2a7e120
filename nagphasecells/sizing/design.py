# ----------------------------------------------------------------------
# design.py
# Unit source, core pair and headroom from the studies
# ----------------------------------------------------------------------

import math
from dataclasses import dataclass

from . import SizingError
from . import rules
from .results import load_results
from ..sizes import load_sizes, section

SNAP_UM = 0.05
UNITS_IN_ARRAY = 16
COLD_C = -40.0


# ----------------------------------------------------------------------
# Square-law unit model
# ----------------------------------------------------------------------
@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    temp_c: float
    c1_v_um: float
    transconductance_factor: float      # k' = mu Cox, A/V2


def transconductance_factor(size):
    """k' from the study's unit: I = k'/2 (W/L) (VGS - VT)^2."""
    return 2 * size.bias_current_a / ((size.width_um / size.length_um) * size.overdrive_v ** 2)


def overdrive_v(corner, width_um, length_um, current_a):
    return math.sqrt(2 * current_a / (corner.transconductance_factor * width_um / length_um))


def unit_deviation(corner, width_um, length_um, current_a):
    """Sigma of one unit's current against its ideal, a fraction.

    A single device carries 1/sqrt(2) of the pair's threshold spread.
    """
    pair = rules.pelgrom_sigma_dvt_v(corner.c1_v_um, width_um * length_um)
    return rules.current_mismatch(pair / math.sqrt(2), overdrive_v(corner, width_um, length_um, current_a))


def tail_deviation(corner, width_um, length_um, current_a):
    """The tail bench's figure: one unit against the mean of all 16, which includes it."""
    return unit_deviation(corner, width_um, length_um, current_a) * math.sqrt(1 - 1 / UNITS_IN_ARRAY)


def corners_of(kit, folder=None):
    study = load_results("mismatch", kit, *([folder] if folder else []))
    corners = {}
    for run in study.select(device="nmos"):
        name = run.corner or f"{run.process}_{run.temp_c:g}C"
        corners[name] = Corner(name, run.process, run.temp_c, run.c1_v_um, transconductance_factor(run.unit))
    return corners


# ----------------------------------------------------------------------
# Headroom
# ----------------------------------------------------------------------
@dataclass(frozen=True)
class HeadroomRow:
    corner: str
    vdd_v: float
    load_drop_v: float
    input_cm_v: float
    pair_vgs_v: float
    tail_v: float
    switch_vds_v: float
    unit_room_v: float
    unit_needed_v: float

    @property
    def margin_v(self):
        return self.unit_room_v - self.unit_needed_v


def pair_tails(kit, multiple=1, folder=None):
    """Tail node of the size table's pair at every headroom run, at peak current."""
    core = section(load_sizes(kit), "core")
    study = load_results("headroom", kit, *([folder] if folder else []))
    tails = []
    for run in study.runs:
        drawn = (run.pair_width_um, run.pair_length_um, run.pair_fingers)
        wanted = (core["pair_width_um"], core["pair_length_um"], core["pair_fingers"])
        if drawn != wanted:
            raise SizingError(f"headroom study of {kit} ran the pair {drawn}, the size table holds {wanted}; "
                              "run make study")
        if multiple not in run.width_multiples:
            raise SizingError(f"headroom run {run.corner} has no pair at {multiple} times the width")
        tails.append((run, run.peak_tail_v[run.width_multiples.index(multiple)]))
    return tails


def unit_room_v(kit, multiple=1, folder=None):
    """Room above the switch for the unit, by corner."""
    switch = section(load_sizes(kit), "core")["switch_vds_v"]
    return {run.corner: tail - switch for run, tail in pair_tails(kit, multiple, folder)}


def headroom(kit, unit_um, multiple=1, folder=None):
    core = section(load_sizes(kit), "core")
    corners = corners_of(kit, folder)
    current = unit_current_a(kit)
    rows = []
    for run, tail in pair_tails(kit, multiple, folder):
        if run.corner not in corners:
            raise SizingError(f"mismatch study has no run at corner {run.corner}")
        input_cm = run.vdd_v - run.input_cm_drop_v
        needed = overdrive_v(corners[run.corner], *unit_um, current) + core["unit_vds_margin_v"]
        rows.append(HeadroomRow(run.corner, run.vdd_v, run.peak_current_a * run.load_ohm, input_cm,
                                input_cm - tail, tail, core["switch_vds_v"], tail - core["switch_vds_v"], needed))
    return rows


def worst(rows, key):
    """The row with the least key; ties keep the first."""
    if not rows:
        raise SizingError("nothing to pick the worst of")
    return min(rows, key=key)


# ----------------------------------------------------------------------
# Unit sizing
# ----------------------------------------------------------------------
@dataclass(frozen=True)
class UnitSize:
    width_um: float
    length_um: float
    matching_corner: str
    headroom_corner: str
    squares: float

    @property
    def area_um2(self):
        return self.width_um * self.length_um


def unit_current_a(kit):
    table = section(load_sizes(kit), "weight_dac")
    return table["bias_current_ua"] * 1e-6 / len(table["unit_width_um"]["reference"])


def snap_up(value_um):
    return math.ceil(round(value_um / SNAP_UM, 6)) * SNAP_UM


def required_length(corners, current_a, target):
    """Length that meets the target at each corner; the longest, with its corner."""
    lengths = {corner.name: corner.c1_v_um * math.sqrt(corner.transconductance_factor / current_a) / target
               for corner in corners}
    name = max(lengths, key=lengths.get)
    return name, lengths[name]


def required_squares(rooms, corners, current_a, margin_v):
    """W/L that keeps the overdrive within each corner's room; the largest, with its corner."""
    squares = {}
    for name, room in rooms.items():
        allowed = room - margin_v
        if allowed <= 0:
            raise SizingError(f"{name}: the core leaves {room:.3f} V, no room for a unit")
        if name not in corners:
            raise SizingError(f"mismatch study has no run at corner {name}")
        squares[name] = 2 * current_a / (corners[name].transconductance_factor * allowed ** 2)
    name = max(squares, key=squares.get)
    return name, squares[name]


def size_unit(kit, folder=None):
    """Length from matching at -40 C, W/L from the headroom at every corner.

    In the square law a unit's spread at fixed current depends on L alone,
    sqrt(k'/I) C1 / L, so the length meets the target and the width is the
    least that keeps the overdrive within the room left at every corner.
    """
    sizes = load_sizes(kit)
    target = section(sizes, "weight_dac")["unit_deviation_target_pct"] / 100
    margin = section(sizes, "core")["unit_vds_margin_v"]
    current = unit_current_a(kit)
    corners = corners_of(kit, folder)

    cold = [corner for corner in corners.values() if corner.temp_c == COLD_C]
    if not cold:
        raise SizingError(f"mismatch study of {kit} has no run at {COLD_C:g} C")
    matching, length = required_length(cold, current, target)
    length = snap_up(length)

    limiting, squares = required_squares(unit_room_v(kit, folder=folder), corners, current, margin)
    return UnitSize(snap_up(squares * length), length, matching, limiting, squares)


# ----------------------------------------------------------------------
# Core pair offset
# ----------------------------------------------------------------------
@dataclass(frozen=True)
class PairOffset:
    width_um: float
    length_um: float
    corner: str
    c1_v_um: float
    sigma_dvt_v: float


def pair_offset(kit, folder=None):
    """Pelgrom's-rule threshold spread of the core pair at the corner of the largest C1.

    C1 was fitted on devices 1 um long and longer, and the core pair is
    0.15 um (SKY130) or 0.13 um (SG13G2) long, so this is the rule's figure
    and not a simulated offset. On SKY130 it understates the pair's offset
    (the cross-quad pair datasheet, section 1).
    """
    core = section(load_sizes(kit), "core")
    corners = corners_of(kit, folder)
    name = max(corners, key=lambda key: corners[key].c1_v_um)
    area = core["pair_width_um"] * core["pair_length_um"]
    return PairOffset(core["pair_width_um"], core["pair_length_um"], name, corners[name].c1_v_um,
                      rules.pelgrom_sigma_dvt_v(corners[name].c1_v_um, area))


def duty_error_pct(offset_v, swing_v, edge_s, period_s):
    """Duty-cycle shift from a pair offset on a differential input edge.

    Each input swings swing_v over edge_s, so the difference ramps twice as
    fast; the offset moves the rising and falling crossings apart by twice
    its delay.
    """
    offset = rules.require_positive("offset_v", offset_v)
    swing = rules.require_positive("swing_v", swing_v)
    edge = rules.require_positive("edge_s", edge_s)
    period = rules.require_positive("period_s", period_s)
    delay = offset / (2 * swing / edge)
    return 100 * 2 * delay / period
