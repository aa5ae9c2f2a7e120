# ----------------------------------------------------------------------
# converter.py
# CML-to-CMOS converter of the interpolator
# ----------------------------------------------------------------------

from .. import netlist
from ..kits import KitError
from ..sizes import SizeError, length_nm, section

CELL = "converter"
CELLS = [CELL]
TEMPLATE = "converter.spice.j2"
PORTS = ["vdd", "vss", "inp", "inn", "ibias", "out"]

# ----------------------------------------------------------------------
# Size table
# ----------------------------------------------------------------------
LENGTHS = {
    "bias":     ["diode_w_um", "length_um"],
    "gain":     ["input_w_um", "input_l_um", "tail_w_um", "load_w_um", "load_l_um"],
    "coupling": ["cap_w_um", "cap_l_um", "resistor_w_um", "resistor_l_um"],
    "replica":  ["mirror_w_um", "resistor_w_um", "resistor_l_um"],
    "stage":    ["input_w_um", "input_l_um", "mirror_w_um", "mirror_l_um", "tail_w_um"],
    "logic":    ["length_um", "inverter_n_um", "inverter_p_um", "nand_n_um", "nand_p_um", "match_n_um",
                 "match_p_um"],
}
OFFSET_LENGTHS = ["filter_resistor_w_um", "filter_resistor_l_um", "filter_cap_w_um", "filter_cap_l_um", "input_w_um",
                  "input_l_um", "tail_w_um"]
DUTY_LENGTHS = ["input_w_um", "input_l_um", "tail_w_um", "tail_l_um", "trim_w_um", "trim_l_um", "trim_tail_w_um",
                "trim_tail_l_um", "idle_sink_l_um", "hold_w_um"]
AMPLIFIER_LENGTHS = ["resistor_w_um", "sense_resistor_l_um", "sense_cap_w_um", "sense_cap_l_um", "load_resistor_l_um",
                     "load_cap_w_um", "load_cap_l_um", "zero_resistor_l_um"]
PUMP_LENGTHS = ["mirror_w_um", "mirror_l_um", "int_cap_w_um", "int_cap_l_um"]
HALF_PUMP_LENGTHS = ["resistor_w_um", "sense_resistor_l_um", "sense_cap_w_um", "sense_cap_l_um"]
COPY_LENGTHS = ["copy_n_um", "copy_p_um"]
SENSE_POINTS = ("half", "copy")
INTEGRATORS = ("amplifier", "pump")


def count(table, key, what, least):
    value = table.get(key)
    if isinstance(value, bool) or not isinstance(value, int) or value < least:
        raise SizeError(f"{what} must be a whole number of at least {least}, not {value!r}")
    return value


def groups(sizes):
    """Every group of the converter's size table, with each length checked."""
    table = section(sizes, CELL)
    found = {}
    for group, keys in LENGTHS.items():
        entries = table.get(group)
        if not isinstance(entries, dict):
            raise SizeError(f"size table has no [{CELL}.{group}] section")
        for key in keys:
            length_nm(entries.get(key), f"{CELL}.{group}.{key}")
        found[group] = dict(entries)
    count(found["gain"], "stages", f"{CELL}.gain.stages", 1)

    # the offset loop is optional, so that the study can run the chain without it
    if "offset" in table:
        entries = table["offset"]
        if not isinstance(entries, dict):
            raise SizeError(f"[{CELL}.offset] must be a table")
        for key in OFFSET_LENGTHS:
            length_nm(entries.get(key), f"{CELL}.offset.{key}")
        found["offset"] = dict(entries)

    # so is the duty loop, which needs the offset loop inside it
    if "duty_loop" in table:
        found["duty_loop"] = duty_loop(table["duty_loop"], "offset" in found)

    # the chain squares each edge with an odd count, so the pulse is low while both inputs are high
    inverters = count(found["logic"], "pulse_inverters", f"{CELL}.logic.pulse_inverters", 3)
    if inverters % 2 == 0:
        raise SizeError(f"{CELL}.logic.pulse_inverters must be odd, not {inverters}")
    widths = [found["logic"].get(key) for key in ("buffer_n_um", "buffer_p_um")]
    if not all(isinstance(value, list) and value for value in widths) or len(widths[0]) != len(widths[1]) \
            or len(widths[0]) % 2:
        raise SizeError(f"{CELL}.logic.buffer_n_um and buffer_p_um must be lists of equal, even length")
    for value in widths[0] + widths[1]:
        length_nm(value, f"{CELL}.logic buffer width")
    return found


def duty_loop(entries, inner):
    """The duty loop's group, checked: its sense point, its integrator and their lengths."""
    what = f"{CELL}.duty_loop"
    if not isinstance(entries, dict):
        raise SizeError(f"[{what}] must be a table")
    if not inner:
        raise SizeError(f"[{what}] needs the offset loop of [{CELL}.offset] inside it")
    if entries.get("sense") not in SENSE_POINTS:
        raise SizeError(f"{what}.sense must be one of {', '.join(SENSE_POINTS)}, not {entries.get('sense')!r}")
    if entries.get("integrator") not in INTEGRATORS:
        raise SizeError(f"{what}.integrator must be one of {', '.join(INTEGRATORS)}, "
                        f"not {entries.get('integrator')!r}")

    # An amplifier filters out and half the supply through its sense
    # resistors and integrates on its load capacitor; a pump integrates on
    # a gate behind its mirror and, against half the supply, makes it with
    # its sense resistors.
    if entries["integrator"] == "amplifier":
        keys = AMPLIFIER_LENGTHS
    else:
        keys = PUMP_LENGTHS + (HALF_PUMP_LENGTHS if entries["sense"] == "half" else [])
    for key in DUTY_LENGTHS + keys + (COPY_LENGTHS if entries["sense"] == "copy" else []):
        length_nm(entries.get(key), f"{what}.{key}")
    return dict(entries)


def model(kit, width_um, what):
    try:
        return kit.resistor().device(width_um)
    except KitError as error:
        raise SizeError(f"{what}: {error}") from error


def gain_chain(kit, found):
    """Each resistor-loaded stage with its input and output nets, from the ports to the coupling."""
    gain = found["gain"]
    load_model = model(kit, gain["load_w_um"], f"{CELL}.gain.load_w_um")
    chain = []
    inputs = ("inp", "inn")
    for index in range(gain["stages"]):
        outputs = (f"gain{index}_p", f"gain{index}_n")
        chain.append(dict(gain, in_p=inputs[0], in_n=inputs[1], out_p=outputs[0], out_n=outputs[1],
                          load_model=load_model))
        inputs = outputs
    return chain


def buffer_chain(found):
    logic = found["logic"]
    nets = ["latch_q"] + [f"buffer_{index}" for index in range(len(logic["buffer_n_um"]) - 1)] + ["out"]
    return [dict(input=nets[index], output=nets[index + 1], n_um=width_n, p_um=width_p)
            for index, (width_n, width_p) in enumerate(zip(logic["buffer_n_um"], logic["buffer_p_um"]))]


# ----------------------------------------------------------------------
# Schematic
# ----------------------------------------------------------------------
def schematic(kit, sizes):
    found = groups(sizes)
    try:
        nmos, pmos, capacitor = (kit.device(key) for key in ("nmos", "pmos", "capacitor"))
    except KitError as error:
        raise SizeError(f"{CELL}: {error}") from error
    coupling = dict(found["coupling"], cap_model=capacitor,
                    resistor_model=model(kit, found["coupling"]["resistor_w_um"], f"{CELL}.coupling.resistor_w_um"))
    replica = dict(found["replica"],
                   resistor_model=model(kit, found["replica"]["resistor_w_um"], f"{CELL}.replica.resistor_w_um"))
    offset = None
    if "offset" in found:
        offset = dict(found["offset"], resistor_model=model(kit, found["offset"]["filter_resistor_w_um"],
                                                            f"{CELL}.offset.filter_resistor_w_um"))
    duty = None
    if "duty_loop" in found:
        duty = dict(found["duty_loop"])
        if "resistor_w_um" in duty:
            duty["resistor_model"] = model(kit, duty["resistor_w_um"], f"{CELL}.duty_loop.resistor_w_um")
    return netlist.render(kit, TEMPLATE, cell=CELL, ports=PORTS, nmos=nmos, pmos=pmos, capacitor=capacitor,
                          bias=found["bias"],
                          gains=gain_chain(kit, found), offset=offset, duty=duty, coupling=coupling, replica=replica,
                          stage=found["stage"], logic=found["logic"], buffers=buffer_chain(found))


def coupling_time_constant_s(kit, sizes):
    """Bias resistor times coupling capacitance, at the kit's typical values."""
    coupling = groups(sizes)["coupling"]
    try:
        ohm = kit.resistor().ohm(coupling["resistor_w_um"], coupling["resistor_l_um"])
        farad = kit.capacitance_f(coupling["cap_w_um"], coupling["cap_l_um"])
    except KitError as error:
        raise SizeError(f"{CELL}: {error}") from error
    return ohm * farad


# ----------------------------------------------------------------------
# Views of the build
# ----------------------------------------------------------------------
def layout_view(kit, sizes, cell):
    """No layout yet: the converter is held on its schematic."""
    return None


def schematic_view(kit, sizes, cell):
    return schematic(kit, sizes)
