# ----------------------------------------------------------------------
# kits.py
# Kit rule tables read from kits/NAME.toml
# ----------------------------------------------------------------------

import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

KIT_FOLDER = Path(__file__).resolve().parent.parent / "kits"


class KitError(Exception):
    pass


@dataclass(frozen=True)
class ResistorKind:
    """The kit's poly resistor: model names, drawn layers and the value's parameters (um, ohm)."""
    devices: tuple
    body_marks: tuple
    covers: tuple
    head_space: str
    sheet_ohm: float
    head_ohm_um: float
    heads: int
    length_offset_um: float
    width_offset_um: float
    head_width_offset_um: float

    def device(self, width_um):
        for width, name in self.devices:
            if width is None or abs(width - width_um) < 1e-9:
                return name
        known = ", ".join(f"{width:g}" for width, _ in self.devices)
        raise KitError(f"no resistor model for W = {width_um:g} um (widths: {known})")

    def ohm(self, width_um, length_um):
        body = self.sheet_ohm * (length_um + self.length_offset_um) / (width_um + self.width_offset_um)
        return body + self.head_ohm_um / (width_um + self.head_width_offset_um)


@dataclass(frozen=True)
class Kind:
    """A MOS or tap kind: its implant layer ("" where the kit needs none), and its well with the enclosure rule (nm)."""
    name: str
    implant: str = ""
    well: str = None
    well_enclosure: int = 0


class Kit:
    def __init__(self, name, folder=KIT_FOLDER):
        path = Path(folder) / f"{name}.toml"
        if not path.is_file():
            known = sorted(p.stem for p in Path(folder).glob("*.toml"))
            raise KitError(f"unknown kit '{name}': no {path.name} in {folder} (known: {', '.join(known) or 'none'})")
        try:
            with open(path, "rb") as handle:
                self.table = tomllib.load(handle)
        except tomllib.TOMLDecodeError as error:
            raise KitError(f"kit '{name}': {path.name} is not valid TOML: {error}") from error

        self.name = name
        self.path = path
        self.dbu_um = self._number("dbu_um")
        self.grid_nm = self._to_nm(self._number("grid_um"), "grid_um")

    # ------------------------------------------------------------------
    # Table access
    # ------------------------------------------------------------------
    def _section(self, section):
        if section not in self.table or not isinstance(self.table[section], dict):
            raise KitError(f"kit '{self.name}': {self.path.name} has no [{section}] table")
        return self.table[section]

    def _number(self, key):
        value = self.table.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise KitError(f"kit '{self.name}': {self.path.name} has no numeric '{key}'")
        return float(value)

    def _to_nm(self, value_um, key):
        nm = value_um * 1000.0
        if abs(nm - round(nm)) > 1e-6:
            raise KitError(f"kit '{self.name}': '{key}' = {value_um} um is not a whole number of nm")
        return int(round(nm))

    def _rule_entry(self, key):
        rules = self._section("rules")
        if key not in rules:
            raise KitError(f"kit '{self.name}': rule '{key}' is missing from [rules] in {self.path.name}")
        entry = rules[key]
        if not isinstance(entry, dict) or "value" not in entry or "cite" not in entry:
            raise KitError(f"kit '{self.name}': rule '{key}' needs both value and cite")
        value = entry["value"]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise KitError(f"kit '{self.name}': rule '{key}' has no positive value")
        return entry

    # ------------------------------------------------------------------
    # Public lookups
    # ------------------------------------------------------------------
    def has_rule(self, key):
        return key in self.table.get("rules", {})

    def has_layer(self, key):
        return key in self.table.get("layers", {})

    def rule_um(self, key):
        return float(self._rule_entry(key)["value"])

    def rule(self, key):
        """A length rule in nm, exact on the nm grid."""
        return self._to_nm(self.rule_um(key), key)

    def area_um2(self, key):
        return self.rule_um(key)

    def cite(self, key):
        return self._rule_entry(key)["cite"]

    def layer(self, key):
        layers = self._section("layers")
        if key not in layers:
            raise KitError(f"kit '{self.name}': layer '{key}' is missing from [layers] in {self.path.name}")
        pair = layers[key]
        if not (isinstance(pair, list) and len(pair) == 2 and all(isinstance(n, int) for n in pair)):
            raise KitError(f"kit '{self.name}': layer '{key}' must be [layer, datatype]")
        return tuple(pair)

    def device(self, key):
        devices = self._section("devices")
        if key not in devices:
            raise KitError(f"kit '{self.name}': device '{key}' is missing from [devices] in {self.path.name}")
        return devices[key]

    def supply(self, key):
        supply = self._section("supply")
        if key not in supply:
            raise KitError(f"kit '{self.name}': supply '{key}' is missing from [supply] in {self.path.name}")
        return float(supply[key])

    def _kind(self, section, name):
        kinds = self._section(section)
        entry = kinds.get(name)
        if not isinstance(entry, dict):
            raise KitError(f"kit '{self.name}': kind '{name}' is missing from [{section}] in {self.path.name}")
        implant = entry.get("implant", "")
        if not isinstance(implant, str):
            raise KitError(f"kit '{self.name}': [{section}.{name}] implant must be a layer name, or \"\" for none")
        if implant:
            self.layer(implant)
        well = entry.get("well")
        if well is None:
            return Kind(name=name, implant=implant)
        self.layer(well)
        if "well_enclosure" not in entry:
            raise KitError(f"kit '{self.name}': [{section}.{name}] has a well but no well_enclosure rule")
        return Kind(name=name, implant=implant, well=well, well_enclosure=self.rule(entry["well_enclosure"]))

    def mos_kind(self, name):
        return self._kind("mos", name)

    def tap_kind(self, name):
        return self._kind("taps", name)

    def tap_metal(self):
        metal = self.table.get("tap_metal")
        if not isinstance(metal, str):
            raise KitError(f"kit '{self.name}': {self.path.name} has no tap_metal")
        self.layer(metal)
        return metal

    def routing(self):
        """Pin layers, and the horizontal and vertical layers that the strap router draws on."""
        table = self._section("routing")
        pins = table.get("pins")
        if not (isinstance(pins, list) and pins and all(isinstance(layer, str) for layer in pins)):
            raise KitError(f"kit '{self.name}': [routing] needs pins = [layer, ...]")
        layers = {"pins": list(pins)}
        for key in ("horizontal", "vertical"):
            if not isinstance(table.get(key), str):
                raise KitError(f"kit '{self.name}': [routing] needs a {key} layer")
            layers[key] = table[key]
        for layer in pins + [layers["horizontal"], layers["vertical"]]:
            self.layer(layer)
        return layers

    def cut_between(self, lower, upper):
        """The cut that joins two conductors in [connections]."""
        for cut, below, above in self.connections():
            if lower in below and upper in above:
                return cut
        raise KitError(f"kit '{self.name}': no cut in [connections] joins {lower} to {upper}")

    def current_rating(self):
        """Rated and held temperatures of the current limits, with the derating factor between them.

        Black's equation keeps the electromigration lifetime at the held
        temperature equal to that at the rated one when the density scales
        by exp(-Ea / (n k) (1/T_rated - 1/T_held)).
        """
        table = self._section("current_density")
        values = {}
        for key in ("rated_c", "held_c", "activation_ev", "exponent"):
            value = table.get(key)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise KitError(f"kit '{self.name}': [current_density] needs a numeric {key}")
            values[key] = float(value)
        if values["activation_ev"] <= 0 or values["exponent"] <= 0 or values["held_c"] < values["rated_c"]:
            raise KitError(f"kit '{self.name}': [current_density] needs Ea > 0, n > 0 and held_c >= rated_c")
        boltzmann_ev = 8.617333262e-5
        rated_k, held_k = values["rated_c"] + 273.15, values["held_c"] + 273.15
        values["factor"] = math.exp(-values["activation_ev"] / (values["exponent"] * boltzmann_ev)
                                    * (1.0 / rated_k - 1.0 / held_k))
        return values

    def current_limit_unit(self, layer):
        """The unit of a layer's current limit: mA/um for a metal, mA for a cut."""
        self.current_limit(layer)
        return self._section("current_density")["limits"][layer]["unit"]

    def current_limit(self, layer):
        """Allowed DC current at the held temperature: A per um of width on a metal, A per cut on a cut."""
        limits = self._section("current_density").get("limits")
        if not isinstance(limits, dict) or layer not in limits:
            raise KitError(f"kit '{self.name}': no current limit for '{layer}' in [current_density.limits]")
        entry = limits[layer]
        if not isinstance(entry, dict) or "value" not in entry or "cite" not in entry or "unit" not in entry:
            raise KitError(f"kit '{self.name}': current limit '{layer}' needs value, unit and cite")
        value = entry["value"]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise KitError(f"kit '{self.name}': current limit '{layer}' has no positive value")
        if entry["unit"] not in ("mA/um", "mA"):
            raise KitError(f"kit '{self.name}': current limit '{layer}' must be in mA/um or mA per cut")
        return value * 1e-3 * self.current_rating()["factor"]

    def resistor(self):
        table = self._section("resistor")

        def cited(key):
            entry = table.get(key)
            if not isinstance(entry, dict) or "value" not in entry or "cite" not in entry:
                raise KitError(f"kit '{self.name}': [resistor] {key} needs value and cite")
            value = entry["value"]
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise KitError(f"kit '{self.name}': [resistor] {key} has no numeric value")
            return float(value)

        def layer_rules(key):
            pairs = table.get(key)
            if not isinstance(pairs, list) or not all(isinstance(pair, list) and len(pair) == 2 for pair in pairs):
                raise KitError(f"kit '{self.name}': [resistor] {key} must be [[layer, rule or \"\"], ...]")
            for layer, rule in pairs:
                self.layer(layer)
                if rule:
                    self.rule(rule)
            return tuple((layer, rule) for layer, rule in pairs)

        if "devices" in table:
            listed = table["devices"]
            if not (isinstance(listed, list) and listed
                    and all(isinstance(pair, list) and len(pair) == 2 and isinstance(pair[1], str)
                            and isinstance(pair[0], (int, float)) and not isinstance(pair[0], bool)
                            and math.isfinite(pair[0]) and pair[0] > 0 for pair in listed)):
                raise KitError(f"kit '{self.name}': [resistor] devices must be [[width in um, model], ...]")
            devices = tuple((float(width), name) for width, name in listed)
        elif isinstance(table.get("device"), str):
            devices = ((None, table["device"]),)
        else:
            raise KitError(f"kit '{self.name}': [resistor] needs device or devices")
        heads = table.get("heads")
        if isinstance(heads, bool) or not isinstance(heads, int) or heads < 1:
            raise KitError(f"kit '{self.name}': [resistor] heads must be a whole number of at least 1")
        head_space = table.get("head_space", "")
        if head_space:
            self.rule(head_space)
        for key in ("sheet_ohm", "head_ohm_um"):
            if cited(key) <= 0:
                raise KitError(f"kit '{self.name}': [resistor] {key} must be positive")
        return ResistorKind(devices=devices, body_marks=layer_rules("body_marks"), covers=layer_rules("covers"),
                            head_space=head_space, sheet_ohm=cited("sheet_ohm"), head_ohm_um=cited("head_ohm_um"),
                            heads=heads, length_offset_um=cited("length_offset_um"),
                            width_offset_um=cited("width_offset_um"),
                            head_width_offset_um=cited("head_width_offset_um"))

    def capacitance_f(self, width_um, length_um):
        """Capacitance of the kit's capacitor of a drawn width and length, at its typical area value."""
        entry = self._section("capacitor").get("farad_per_um2")
        if not isinstance(entry, dict) or "value" not in entry or "cite" not in entry:
            raise KitError(f"kit '{self.name}': [capacitor] farad_per_um2 needs value and cite")
        value = entry["value"]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise KitError(f"kit '{self.name}': [capacitor] farad_per_um2 has no positive value")
        return value * width_um * length_um

    def connections(self):
        """Cuts with the conductors that they join, for the own connectivity checks."""
        table = self._section("connections")
        joined = []
        for cut, sides in table.items():
            if not (isinstance(sides, list) and len(sides) == 2 and all(isinstance(side, list) and side for side in sides)):
                raise KitError(f"kit '{self.name}': connection '{cut}' must be [[below], [above]]")
            joined.append((cut, sides[0], sides[1]))
        return joined

    def on_grid(self, nm):
        return nm % self.grid_nm == 0

    def snap_up(self, nm):
        return -(-nm // self.grid_nm) * self.grid_nm

    def snap_down(self, nm):
        return (nm // self.grid_nm) * self.grid_nm


def load_kit(name, folder=KIT_FOLDER):
    return Kit(name, folder)
