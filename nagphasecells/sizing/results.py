# ----------------------------------------------------------------------
# results.py
# Committed study results: writer and checked reader
# ----------------------------------------------------------------------

import math
import tomllib
from dataclasses import dataclass, fields
from pathlib import Path

from . import SizingError
from .mismatch import SizeResult

RESULTS_FOLDER = Path(__file__).resolve().parent.parent.parent / "studies" / "results"
DEVICES = ("nmos", "pmos")


@dataclass(frozen=True)
class RunHeader:
    generator: str
    date: str
    source: str
    simulator: str
    pairs: int
    threshold_current_per_square_a: float
    unit_current_a: float


@dataclass(frozen=True)
class MismatchRun:
    device: str
    model: str
    process: str
    section: str
    corner: str
    temp_c: float
    seed: int
    c1_v_um: float
    unit_index: int
    sizes: list

    @property
    def unit(self):
        return self.sizes[self.unit_index]


@dataclass(frozen=True)
class NoiseRun:
    model: str
    section: str
    temp_c: float
    width_um: float
    length_um: float
    gate_v: float
    drain_current_a: float
    gm_s: float
    frequency_hz: float
    channel_noise_a_per_rt_hz: float
    total_noise_a_per_rt_hz: float


@dataclass(frozen=True)
class HeadroomRun:
    corner: str
    section: str
    temp_c: float
    vdd_v: float
    pair_width_um: float
    pair_length_um: float
    pair_fingers: int
    width_multiples: list
    peak_current_a: float
    load_ohm: float
    input_cm_drop_v: float
    peak_tail_v: list
    crossing_tail_v: list


@dataclass(frozen=True)
class Results:
    kit: str
    header: RunHeader
    runs: list

    def select(self, **match):
        return [run for run in self.runs if all(getattr(run, key) == value for key, value in match.items())]

    def one(self, **match):
        found = self.select(**match)
        if len(found) != 1:
            wanted = ", ".join(f"{key} = {value}" for key, value in match.items())
            raise SizingError(f"{self.kit} results hold {len(found)} runs with {wanted}, not one")
        return found[0]


KINDS = {"mismatch": MismatchRun, "noise": NoiseRun, "headroom": HeadroomRun}

# Figures that must be positive; the others only finite
POSITIVE = {"width_um", "length_um", "pairs", "sigma_dvt_v", "bias_current_a", "overdrive_v", "gm_over_id",
            "sigma_current", "c1_v_um", "drain_current_a", "gm_s", "frequency_hz", "channel_noise_a_per_rt_hz",
            "total_noise_a_per_rt_hz", "vdd_v", "pair_width_um", "pair_length_um", "pair_fingers", "width_multiples",
            "peak_current_a", "load_ohm", "peak_tail_v", "crossing_tail_v", "threshold_current_per_square_a",
            "unit_current_a"}


# ----------------------------------------------------------------------
# Writer
# ----------------------------------------------------------------------
def _value(value):
    if isinstance(value, (list, tuple)):
        return "[" + ", ".join(_value(item) for item in value) + "]"
    if isinstance(value, str):
        return '"' + value.replace("\\", "\\\\").replace('"', '\\"') + '"'
    if isinstance(value, int) and not isinstance(value, bool):
        return str(value)
    return repr(float(value))


def _aligned(pairs):
    width = max(len(key) for key, _ in pairs)
    return [f"{key:<{width}} = {_value(value)}" for key, value in pairs]


def write_results(path, kit, header, runs, kind):
    lines = ["# " + "-" * 70, f"# {Path(path).name}", f"# Sizing study results: {kind}, {kit}", "# " + "-" * 70,
             "# Written by studies/run.py (make study). Run it again rather than edit.", "",
             f'kit  = "{kit}"', f'kind = "{kind}"', "", "[run]"]
    lines += _aligned([(item.name, getattr(header, item.name)) for item in fields(RunHeader)])

    for run in runs:
        lines += ["", f"[[{kind}]]"]
        lines += _aligned([(item.name, getattr(run, item.name)) for item in fields(run) if item.name != "sizes"])
        if hasattr(run, "sizes"):
            lines.append("sizes = [")
            for size in run.sizes:
                entries = ", ".join(f"{item.name} = {_value(getattr(size, item.name))}" for item in fields(size))
                lines.append(f"    {{ {entries} }},")
            lines.append("]")
    Path(path).write_text("\n".join(lines) + "\n")



# ----------------------------------------------------------------------
# Reader
# ----------------------------------------------------------------------
def _record(cls, table, where):
    if not isinstance(table, dict):
        raise SizingError(f"{where} is not a table")
    unknown = set(table) - {item.name for item in fields(cls)}
    if unknown:
        raise SizingError(f"{where} has unknown keys: {', '.join(sorted(unknown))}")
    values = {}
    for item in fields(cls):
        if item.name == "sizes":
            continue
        if item.name not in table:
            raise SizingError(f"{where} has no '{item.name}'")
        value = table[item.name]
        if item.type is str:
            if not isinstance(value, str):
                raise SizingError(f"{where}: '{item.name}' must be text")
        elif item.type is int:
            if isinstance(value, bool) or not isinstance(value, int):
                raise SizingError(f"{where}: '{item.name}' must be a whole number")
        elif item.type is list:
            if not isinstance(value, list) or not value or any(
                    isinstance(entry, bool) or not isinstance(entry, (int, float)) or not math.isfinite(entry)
                    for entry in value):
                raise SizingError(f"{where}: '{item.name}' must be a list of finite numbers")
            value = [float(entry) for entry in value]
            if item.name in POSITIVE and min(value) <= 0:
                raise SizingError(f"{where}: '{item.name}' must hold positive values only")
            values[item.name] = value
            continue
        else:
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise SizingError(f"{where}: '{item.name}' must be a finite number")
            value = float(value)
        if item.name in POSITIVE and value <= 0:
            raise SizingError(f"{where}: '{item.name}' must be positive, not {value}")
        values[item.name] = value
    return values


def _mismatch_run(table, where):
    values = _record(MismatchRun, table, where)
    if values["device"] not in DEVICES:
        raise SizingError(f"{where}: device must be one of {', '.join(DEVICES)}")
    sizes = table.get("sizes")
    if not isinstance(sizes, list) or len(sizes) < 2:
        raise SizingError(f"{where} needs a list of at least two sizes")
    values["sizes"] = [SizeResult(**_record(SizeResult, entry, f"{where}, size {index}"))
                       for index, entry in enumerate(sizes)]
    if not 0 <= values["unit_index"] < len(sizes):
        raise SizingError(f"{where}: unit_index {values['unit_index']} is not a listed size")
    return MismatchRun(**values)


def load_results(kind, kit, folder=RESULTS_FOLDER):
    if kind not in KINDS:
        raise SizingError(f"unknown study kind '{kind}'")
    path = Path(folder) / f"{kind}_{kit}.toml"
    if not path.is_file():
        raise SizingError(f"no {kind} results for kit '{kit}' ({path.name} is missing in {folder})")
    try:
        with open(path, "rb") as handle:
            table = tomllib.load(handle)
    except tomllib.TOMLDecodeError as error:
        raise SizingError(f"{path.name} is not valid TOML: {error}") from error

    if table.get("kit") != kit or table.get("kind") != kind:
        raise SizingError(f"{path.name} holds {table.get('kind')!r} results for kit {table.get('kit')!r}")
    header = RunHeader(**_record(RunHeader, table.get("run"), f"{path.name} [run]"))

    entries = table.get(kind)
    if not isinstance(entries, list) or not entries:
        raise SizingError(f"{path.name} has no [[{kind}]] runs")
    build = _mismatch_run if kind == "mismatch" else \
        (lambda entry, where: KINDS[kind](**_record(KINDS[kind], entry, where)))
    runs = [build(entry, f"{path.name} {kind} run {index}") for index, entry in enumerate(entries)]
    return Results(kit=kit, header=header, runs=runs)
