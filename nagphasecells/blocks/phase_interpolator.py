# ----------------------------------------------------------------------
# phase_interpolator.py
# Current-mode phase interpolator block
# ----------------------------------------------------------------------

from .. import netlist
from ..kits import KitError
from ..sizes import SizeError, length_nm, section
from . import converter, weight_dac

CELL = "phase_interpolator"
CELLS = [CELL]
TEMPLATE = "phase_interpolator.spice.j2"
BITS = 4
PORTS = ["vdd", "vss", "ip", "in", "qp", "qn"] + [f"code_{bit}" for bit in reversed(range(BITS))] + ["ibias", "out"]

# Cells that the block instantiates
PAIR = "cross_quad_nmos"
LOAD_PAIR = "resistor_pair"
DAC = weight_dac.CELL
CONVERTER = converter.CELL

# ----------------------------------------------------------------------
# Size table
# ----------------------------------------------------------------------
LENGTHS = {
    "bias":     ["diode_w_um", "pmos_w_um", "length_um"],
    "buffer":   ["input_w_um", "input_l_um", "tail_w_um"],
    "switches": ["unit_w_um", "length_um", "inverter_n_um", "inverter_p_um"],
}
CORE_LENGTHS = ["cap_w_um", "cap_l_um"]

# every MOS channel width that the block draws itself, by group and key
WIDTHS = {
    "bias":     ["diode_w_um", "pmos_w_um"],
    "buffer":   ["input_w_um", "tail_w_um", "load_cap_w_um"],
    "switches": ["unit_w_um", "inverter_n_um", "inverter_p_um"],
    "core":     ["keep_alive_w_um"],
}


def optional_length(table, key, what):
    """A length that may be 0 for a part that is left out."""
    value = table.get(key, 0)
    if value == 0 and not isinstance(value, bool):
        return 0
    length_nm(value, what)
    return value


def groups(sizes):
    """The block's size groups, with each length checked."""
    table = section(sizes, CELL)
    found = {}
    for group, keys in LENGTHS.items():
        entries = table.get(group)
        if not isinstance(entries, dict):
            raise SizeError(f"size table has no [{CELL}.{group}] section")
        for key in keys:
            length_nm(entries.get(key), f"{CELL}.{group}.{key}")
        found[group] = dict(entries)

    # edge capacitors and keep-alive devices may be left out
    buffer = found["buffer"]
    buffer["load_cap_w_um"] = optional_length(buffer, "load_cap_w_um", f"{CELL}.buffer.load_cap_w_um")
    if buffer["load_cap_w_um"]:
        length_nm(buffer.get("load_cap_l_um"), f"{CELL}.buffer.load_cap_l_um")

    core = dict(section(sizes, "core"))
    for key in CORE_LENGTHS:
        length_nm(core.get(key), f"core.{key}")
    core["keep_alive_w_um"] = optional_length(core, "keep_alive_w_um", "core.keep_alive_w_um")
    found["core"] = core
    return found


def check_widths(kit, found):
    """Every drawn channel width at least the kit's transistor width and on its grid."""
    try:
        least = length_nm(kit.rule_um("transistor_width"), "transistor_width")
    except KitError as error:
        raise SizeError(f"{CELL}: {error}") from error
    for group, keys in WIDTHS.items():
        for key in keys:
            value = found[group].get(key)
            if not value:
                continue
            width = length_nm(value, f"{CELL}.{group}.{key}")
            if width < least or not kit.on_grid(width):
                raise SizeError(f"{CELL}.{group}.{key} = {value} um is under the kit's transistor width of "
                                f"{least / 1000:g} um or off its {kit.grid_nm} nm grid")


def switch_groups(found):
    """Each binary group of the weight DAC with its code input, DAC output and switch width."""
    unit = found["switches"]["unit_w_um"]
    return [dict(bit=bit, code=f"code_{bit}", output=f"dac_b{bit}", switch_w_um=unit * 2 ** bit)
            for bit in range(BITS)]


# ----------------------------------------------------------------------
# Schematic
# ----------------------------------------------------------------------
def schematic(kit, sizes):
    found = groups(sizes)
    check_widths(kit, found)
    try:
        nmos, pmos, capacitor = (kit.device(key) for key in ("nmos", "pmos", "capacitor"))
    except KitError as error:
        raise SizeError(f"{CELL}: {error}") from error
    dac_length = section(sizes, weight_dac.CELL).get("length_um")
    length_nm(dac_length, f"{weight_dac.CELL}.length_um")
    return netlist.render(kit, TEMPLATE, cell=CELL, ports=PORTS, nmos=nmos, pmos=pmos, capacitor=capacitor,
                          bias=found["bias"], buffer=found["buffer"], switches=found["switches"],
                          core=found["core"], groups=switch_groups(found), dac_length_um=dac_length,
                          pair=PAIR, load_pair=LOAD_PAIR, dac=DAC, converter=CONVERTER)


def core_time_constant_s(kit, sizes):
    """Load resistance times integrating capacitance per output, at the kit's typical values."""
    core = groups(sizes)["core"]
    ohm = core.get("load_ohm")
    if isinstance(ohm, bool) or not isinstance(ohm, (int, float)) or not ohm > 0:
        raise SizeError(f"core.load_ohm must be a positive resistance in Ohm, not {ohm!r}")
    try:
        farad = kit.capacitance_f(core["cap_w_um"], core["cap_l_um"])
    except KitError as error:
        raise SizeError(f"{CELL}: {error}") from error
    return ohm * farad


# ----------------------------------------------------------------------
# Views of the build
# ----------------------------------------------------------------------
def layout_view(kit, sizes, cell):
    """No layout yet: the block is held on its schematic."""
    return None


def schematic_view(kit, sizes, cell):
    return schematic(kit, sizes)
