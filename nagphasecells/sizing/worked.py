# ----------------------------------------------------------------------
# worked.py
# Worked values of the lecture notes, recomputed and compared
# ----------------------------------------------------------------------

import math
from dataclasses import dataclass

from . import SizingError
from .rules import (
    require_positive,
    ktc_noise_v_rms,
    mos_input_noise_v2_per_hz,
    pelgrom_sigma_dvt_v,
    resistor_noise_v2_per_hz,
    shot_noise_a2_per_hz,
)

NOTES = "Mixed Signal Electronic Circuits, Lecture 02"

TEMP_300K_C = 26.85

# Print units
NANO        = 1e-9
MICRO       = 1e-6
PICO        = 1e-12

# The area ratio holds for any C1 and unit area; these are the notes'
# 0.18 um example and 1 um2.
C1_V_UM     = 6e-3
UNIT_AREA   = 1.0


@dataclass(frozen=True)
class WorkedValue:
    name: str
    section: str
    printed: float
    unit: str
    computed: float
    tolerance: float | None
    reason: str


def compare(computed, printed, tolerance):
    """Relative difference computed/printed - 1, or SizingError when it exceeds tolerance."""
    computed = require_positive("computed", computed)
    printed = require_positive("printed", printed)
    tolerance = require_positive("tolerance", tolerance)

    difference = computed / printed - 1.0
    if abs(difference) > tolerance:
        raise SizingError(
            f"computed {computed!r} and printed {printed!r} differ by {difference:+.3%}, "
            f"beyond the tolerance of {tolerance:.3%}"
        )
    return difference


# ----------------------------------------------------------------------
# Worked values
# ----------------------------------------------------------------------
KTC_1PF_PRINTED_UV = 65.0

WORKED_VALUES = (
    WorkedValue(
        name="resistor_1kohm",
        section=f"{NOTES}, section Example: Resistor thermal noise",
        printed=4.09,
        unit="nV/sqrt(Hz)",
        computed=math.sqrt(resistor_noise_v2_per_hz(1e3, TEMP_300K_C)) / NANO,
        tolerance=0.005,
        reason="The notes take kT as 26 mV x 1.6e-19 C = 4.16e-21 J, which gives 4.08 nV/sqrt(Hz), "
               "and print 4.09, while exact constants at 300 K give 4.07, 0.48 % below the print.",
    ),
    WorkedValue(
        name="ktc_1pf",
        section=f"{NOTES}, section Summary noise in R",
        printed=KTC_1PF_PRINTED_UV,
        unit="uV rms",
        computed=ktc_noise_v_rms(1e-12, TEMP_300K_C) / MICRO,
        tolerance=0.01,
        reason="The notes print two figures and name no temperature here; exact constants at 300 K "
               "give 64.4 uV, 0.99 % below the print, and their own kT of 4.16e-21 J gives 64.5 uV.",
    ),
    WorkedValue(
        name="ktc_100pf",
        section=f"{NOTES}, section Summary noise in R",
        printed=KTC_1PF_PRINTED_UV * math.sqrt(1e-12 / 100e-12),
        unit="uV rms",
        computed=ktc_noise_v_rms(100e-12, TEMP_300K_C) / MICRO,
        tolerance=0.01,
        reason="The notes ask for 100 pF without a figure, so the printed 65 uV of 1 pF scaled by "
               "sqrt(1 pF / 100 pF) stands in for it and carries the same 0.99 % at 300 K.",
    ),
    WorkedValue(
        name="shot_50ua",
        section=f"{NOTES}, section Noise of a diode is shot noise",
        printed=4.0,
        unit="pA/sqrt(Hz)",
        computed=math.sqrt(shot_noise_a2_per_hz(50e-6)) / PICO,
        tolerance=0.001,
        reason="The notes take q as 1.6e-19 C, which gives exactly 4 pA/sqrt(Hz), and the exact "
               "charge gives 4.0027, 0.068 % above; shot noise does not depend on temperature.",
    ),
    WorkedValue(
        name="area_4x_offset",
        section=f"{NOTES}, section Example: mismatches/Offset",
        printed=0.5,
        unit="ratio",
        computed=pelgrom_sigma_dvt_v(C1_V_UM, 4 * UNIT_AREA) / pelgrom_sigma_dvt_v(C1_V_UM, UNIT_AREA),
        tolerance=1e-9,
        reason="None, the rule is exact.",
    ),
)


# ----------------------------------------------------------------------
# Figures the rules do not give
# ----------------------------------------------------------------------
NOT_REPRODUCED = (
    WorkedValue(
        name="mos_1ms_input_noise",
        section=f"{NOTES}, section Transistor Thermal and 1/f Noise",
        printed=2.7,
        unit="nV/sqrt(Hz)",
        computed=math.sqrt(mos_input_noise_v2_per_hz(1e-3, TEMP_300K_C)) / NANO,
        tolerance=None,
        reason="The notes print 2.7 nV/sqrt(Hz) for gm = 1 mS, and 8kT/(3 gm) at 300 K gives "
               "3.32 nV/sqrt(Hz); the printed figure is not what the rule gives.",
    ),
)


def check_all():
    return [
        (value.name, value.computed, value.printed, compare(value.computed, value.printed, value.tolerance))
        for value in WORKED_VALUES
    ]
