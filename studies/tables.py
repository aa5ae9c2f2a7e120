#!/usr/bin/env python3
# ----------------------------------------------------------------------
# tables.py
# Study report tables from the committed results
# ----------------------------------------------------------------------

import argparse
import csv
import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from nagphasecells.sizes import load_sizes                 # noqa: E402
from nagphasecells.sizing import design, rules, worked     # noqa: E402
from nagphasecells.sizing.results import load_results      # noqa: E402

KITS = ("sky130", "sg13g2")
PERIOD_S = 2.5e-9
EDGES_S = (100e-12, 300e-12, 500e-12)


def list_table(header, rows, widths=None):
    lines = [".. list-table::", "   :header-rows: 1"]
    if widths:
        lines.append("   :widths: " + " ".join(str(width) for width in widths))
    lines.append("")
    for row in [header] + rows:
        lines.append("   * - " + str(row[0]))
        lines += [f"     - {cell}" for cell in row[1:]]
    return "\n".join(lines) + "\n"


def corner_label(run):
    return run.corner or f"{run.process}, {run.temp_c:g} C"


# ----------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------
def c1_table():
    rows = []
    for kit in KITS:
        for run in load_results("mismatch", kit).runs:
            per_size = [size.c1_v_um * 1e3 for size in run.sizes]
            rows.append([kit, run.model, run.section, f"{run.temp_c:g}", f"{run.c1_v_um * 1e3:.2f}",
                         f"{min(per_size):.2f} to {max(per_size):.2f}"])
    return list_table(["Kit", "Device", "Section", "Temperature (C)", "C1 (mV um)", "Per size (mV um)"], rows)


def current_check_table():
    rows = []
    for kit in KITS:
        for run in load_results("mismatch", kit).select(device="nmos"):
            unit = run.unit
            predicted = rules.current_mismatch(rules.pelgrom_sigma_dvt_v(run.c1_v_um, unit.area_um2),
                                               unit.overdrive_v)
            rows.append([kit, corner_label(run), f"{unit.width_um:g} x {unit.length_um:g}",
                         f"{unit.overdrive_v * 1e3:.0f}", f"{unit.gm_over_id:.1f}",
                         f"{unit.sigma_current * 100:.3f}", f"{predicted * 100:.3f}",
                         f"{unit.sigma_current / predicted:.2f}"])
    return list_table(["Kit", "Corner", "W x L (um)", "VGS - VT (mV)", "gm/ID (1/V)", "Simulated (%)",
                       "Rule (%)", "Ratio"], rows)


def noise_table():
    rows = []
    for kit in KITS:
        run = load_results("noise", kit).runs[0]
        rule = math.sqrt(rules.mos_drain_noise_a2_per_hz(run.gm_s, run.temp_c))
        rows.append([kit, run.model, f"{run.width_um:g} x {run.length_um:g}",
                     f"{run.drain_current_a * 1e6:.2f}", f"{run.gm_s * 1e6:.1f}",
                     f"{run.channel_noise_a_per_rt_hz * 1e12:.3f}", f"{run.total_noise_a_per_rt_hz * 1e12:.3f}",
                     f"{rule * 1e12:.3f}", f"{(run.channel_noise_a_per_rt_hz / rule) ** 2:.2f}"])
    return list_table(["Kit", "Device", "W x L (um)", "ID (uA)", "gm (uS)", "Channel (pA/rtHz)",
                       "Total (pA/rtHz)", "8kT gm/3 (pA/rtHz)", "Power ratio"], rows)


def unit_table(report):
    rows = []
    for kit in KITS:
        unit = design.size_unit(kit)
        corners = design.corners_of(kit)
        measured = tail_figures(report.get(kit))
        for name, corner in corners.items():
            predicted = design.tail_deviation(corner, unit.width_um, unit.length_um, design.unit_current_a(kit))
            overdrive = design.overdrive_v(corner, unit.width_um, unit.length_um, design.unit_current_a(kit))
            rows.append([kit, name, f"{corner.c1_v_um * 1e3:.2f}", f"{corner.transconductance_factor * 1e6:.0f}",
                         f"{overdrive * 1e3:.0f}", f"{predicted * 100:.3f}",
                         f"{measured[name]:.3f}" if name in measured else "not run"])
    return list_table(["Kit", "Corner", "C1 (mV um)", "k' (uA/V2)", "VGS - VT (mV)", "Predicted (%)",
                       "Sign-off (%)"], rows)


def sizing_summary():
    rows = []
    for kit in KITS:
        unit = design.size_unit(kit)
        table = load_sizes(kit)["weight_dac"]
        rows.append([kit, f"{table['unit_deviation_target_pct']:g}", f"{unit.length_um:g}", unit.matching_corner,
                     f"{unit.squares:.2f}", unit.headroom_corner, f"{unit.width_um:g}", f"{unit.area_um2:.1f}"])
    return list_table(["Kit", "Target (%)", "L (um)", "Set by", "W/L needed", "Set by", "W (um)", "WL (um2)"],
                      rows)


def headroom_table():
    rows = []
    for kit in KITS:
        unit = design.size_unit(kit)
        for row in design.headroom(kit, (unit.width_um, unit.length_um)):
            rows.append([kit, row.corner, f"{row.vdd_v:.2f}", f"{row.load_drop_v:.3f}", f"{row.input_cm_v:.3f}",
                         f"{row.pair_vgs_v:.3f}", f"{row.tail_v:.3f}", f"{row.switch_vds_v:.2f}",
                         f"{row.unit_room_v:.3f}", f"{row.unit_needed_v:.3f}", f"{row.margin_v:+.3f}"])
    return list_table(["Kit", "Corner", "VDD", "Load drop", "Input CM", "Pair VGS", "Tail", "Switch",
                       "Left for unit", "Unit needs", "Margin"], rows)


def pair_width_table():
    rows = []
    for kit in KITS:
        unit = design.size_unit(kit)
        for multiple in (1, 2, 4):
            headroom = design.headroom(kit, (unit.width_um, unit.length_um), multiple)
            worst = design.worst(headroom, key=lambda row: row.margin_v)
            core = load_sizes(kit)["core"]
            rows.append([kit, f"{core['pair_width_um'] * multiple:g}", worst.corner, f"{worst.tail_v:.3f}",
                         f"{worst.margin_v:+.3f}"])
    return list_table(["Kit", "Pair W (um)", "Tightest corner", "Tail (V)", "Margin (V)"], rows)


def offset_table():
    rows = []
    for kit in KITS:
        offset = design.pair_offset(kit)
        swing = load_sizes(kit)["core"]["input_cm_drop_v"] * 2
        errors = [f"{design.duty_error_pct(offset.sigma_dvt_v, swing, edge, PERIOD_S):.2f}" for edge in EDGES_S]
        rows.append([kit, f"{offset.width_um:g} x {offset.length_um:g}", offset.corner,
                     f"{offset.sigma_dvt_v * 1e3:.2f}", f"{swing:.2f}"] + errors)
    return list_table(["Kit", "Pair W x L (um)", "C1 from", "Sigma offset by the rule (mV)", "Input swing (V)"]
                      + [f"Duty, {edge * 1e12:.0f} ps edge (%)" for edge in EDGES_S], rows)


def worked_table():
    rows = []
    for name, computed, printed, difference in worked.check_all():
        value = next(item for item in worked.WORKED_VALUES if item.name == name)
        rows.append([name, f"{printed:g} {value.unit}", f"{computed:.4g}", f"{difference * 100:+.2f}",
                     f"{value.tolerance * 100:g}"])
    for value in worked.NOT_REPRODUCED:
        rows.append([value.name, f"{value.printed:g} {value.unit}", f"{value.computed:.4g}",
                     f"{(value.computed / value.printed - 1) * 100:+.1f}", "not reproduced"])
    return list_table(["Value", "Notes print", "Recomputed", "Difference (%)", "Tolerance (%)"], rows)


# ----------------------------------------------------------------------
# Sign-off figures
# ----------------------------------------------------------------------
def tail_figures(path):
    """Sigma of the tail row per corner, from the sign-off command's spec/values.csv."""
    if path is None:
        return {}
    figures = {}
    with open(path, newline="") as handle:
        for row in csv.DictReader(handle):
            if row["row"] == "tail_mismatch":
                corner, statistic = (part.strip() for part in row["where"].split(",", 1))
                if not statistic.startswith("sigma of"):
                    raise ValueError(f"{path}: tail_mismatch figure at {corner} is not a sigma: {statistic}")
                figures[corner] = float(row["value"])
    if not figures:
        raise ValueError(f"{path} holds no tail_mismatch figure")
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="studies/tables.py")
    parser.add_argument("--report", action="append", default=[], metavar="KIT=spec/values.csv")
    arguments = parser.parse_args(argv)
    reports = dict(entry.split("=", 1) for entry in arguments.report)

    for title, text in [("C1", c1_table()), ("Current mismatch rule", current_check_table()),
                        ("Thermal noise rule", noise_table()), ("Unit sizing", sizing_summary()),
                        ("Unit spread per corner", unit_table(reports)), ("Headroom", headroom_table()),
                        ("Pair width", pair_width_table()), ("Pair offset", offset_table()),
                        ("Worked values", worked_table())]:
        print(f"---- {title}\n\n{text}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
