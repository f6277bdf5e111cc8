#!/usr/bin/env python3
"""Arithmetic of the gain and carrier trim searches."""

import cmath
import math

# conversion gain N (2/pi) R_L G, with N main units per replica and R_L half the 100 ohm load
MAIN_RATIO = 8
LOAD_OHMS = 50.0
TARGET_DB = -6.0

# The quad's on-resistance and the load's capacitance take about 0.12 dB off that gain:
# at tt, GT = 0 read -6.102 dB against -5.987 dB from the conductance at Y.
LOSS_DB = 0.12

GAIN_CODES = range(-16, 16)
CARRIER_CODES = range(-63, 64)


class TrimError(Exception):
    pass


def finite(value, what):
    try:
        number = complex(value)
    except (TypeError, ValueError):
        raise TrimError(f"{what} is not a number ({value!r})") from None
    if not (math.isfinite(number.real) and math.isfinite(number.imag)):
        raise TrimError(f"{what} is not finite ({value!r})")
    return value


def ideal_conductance(gain_db=TARGET_DB, loss_db=LOSS_DB):
    """Per-side conductance at Y that gives gain_db by N (2/pi) R_L G, less the quad's loss."""
    return 10 ** ((gain_db + loss_db) / 20) / (MAIN_RATIO * (2 / math.pi) * LOAD_OHMS)


def check_table(conductances):
    if not conductances:
        raise TrimError("no conductance readings")
    for code, value in conductances.items():
        finite(value, f"conductance at code {code}")
        if value <= 0:
            raise TrimError(f"conductance at code {code} is not positive ({value!r})")
    missing = [code for code in GAIN_CODES if code not in conductances]
    if missing:
        raise TrimError(f"no conductance reading at codes {missing}")


def nearest_code(conductances, target):
    """Gain code whose conductance is nearest the target."""
    check_table(conductances)
    finite(target, "target conductance")
    return min(GAIN_CODES, key=lambda code: (abs(conductances[code] - target), abs(code)))


def corrected_code(conductances, code, gain_db, target_db=TARGET_DB):
    """Code that moves a measured gain at code to target_db, with the conductance table's ratios."""
    check_table(conductances)
    finite(gain_db, "measured gain")
    if code not in conductances:
        raise TrimError(f"code {code} is outside the table")
    wanted = conductances[code] * 10 ** ((target_db - gain_db) / 20)
    return nearest_code(conductances, wanted)


def carrier_null(code_a, carrier_a, code_b, carrier_b):
    """Code at which the carrier's part along the DAC's direction vanishes.

    The carrier is c0 + k n for a DAC code n, with complex c0 and k. Two readings give k;
    the part of c0 that lies along k is what the DAC can cancel.
    """
    finite(carrier_a, f"carrier at code {code_a}")
    finite(carrier_b, f"carrier at code {code_b}")
    if code_a == code_b:
        raise TrimError("the two carrier readings are at the same code")
    slope = (complex(carrier_b) - complex(carrier_a)) / (code_b - code_a)
    if abs(slope) == 0 or abs(slope) < 1e-6 * max(abs(carrier_a), abs(carrier_b)):
        raise TrimError("the carrier does not move with the DAC code")
    along = (complex(carrier_a) * slope.conjugate()).real / abs(slope) ** 2
    return code_a - along


def quadrature(code_a, carrier_a, code_b, carrier_b):
    """Peak of the carrier's part that no DAC code reaches (the line's distance from zero)."""
    null = carrier_null(code_a, carrier_a, code_b, carrier_b)
    slope = (complex(carrier_b) - complex(carrier_a)) / (code_b - code_a)
    return abs(complex(carrier_a) + slope * (null - code_a))


def round_code(value, codes=CARRIER_CODES):
    """Nearest code of the range, and whether value lay outside it."""
    finite(value, "null code")
    low, high = min(codes), max(codes)
    code = int(math.floor(value + 0.5))
    return min(max(code, low), high), not low - 0.5 <= value <= high + 0.5


def second_code(carrier, unit_peak, codes=CARRIER_CODES):
    """Code for the second carrier reading: the magnitude that a nominal DAC unit would cancel."""
    finite(carrier, "carrier at code 0")
    if unit_peak <= 0:
        raise TrimError("the DAC unit must be positive")
    magnitude = int(round(abs(complex(carrier)) / unit_peak))
    return min(max(magnitude, 8), max(codes))


def dbm(peak_volts, load_ohms=100.0):
    if peak_volts <= 0:
        return -300.0
    return 10 * math.log10(peak_volts ** 2 / (2 * load_ohms) / 1e-3)


def phase_deg(value):
    return math.degrees(cmath.phase(complex(value)))
