# ----------------------------------------------------------------------------
# codes.py: ideal codes of the 10-bit converter and the error of measured codes
# ----------------------------------------------------------------------------
"""Ideal codes of the 10-bit converter (1.0 Vpp differential, 511/512 transition at 0 V) and code errors."""

import math

BITS = 10
FULL_SCALE = 1.0
LSB = FULL_SCALE / 2 ** BITS
MID = 2 ** (BITS - 1)


def ideal_code(vin):
    """The code an ideal converter gives for a differential input vin (volts)."""
    return min(max(math.floor(vin / LSB) + MID, 0), 2 ** BITS - 1)


def code_centre(code):
    """The differential input (volts) at the centre of a code."""
    return (code - MID + 0.5) * LSB


def code_from_bits(levels, threshold):
    """The code from bit levels MSB first (volts of dac bridges), each compared with threshold."""
    code = 0
    for level in levels:
        code = 2 * code + (1 if level > threshold else 0)
    return code


def errors_lsb(codes, vins):
    """code minus the ideal code's transition-centred value: (code + 0.5 - MID) - vin/LSB, in LSB.

    This is the error against the input itself, so a perfect converter shows at most +-0.5 LSB.
    """
    if len(codes) != len(vins) or not codes:
        raise ValueError("codes and inputs must be equal, non-empty lists")
    return [(code + 0.5 - MID) - vin / LSB for code, vin in zip(codes, vins)]


def max_error_lsb(codes, vins):
    """The worst |code - ideal code| over the samples, in whole LSB."""
    if len(codes) != len(vins) or not codes:
        raise ValueError("codes and inputs must be equal, non-empty lists")
    return max(abs(code - ideal_code(vin)) for code, vin in zip(codes, vins))
