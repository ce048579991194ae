"""Third-order products referred to the input."""

import math

from .table import MeasureError


def im3_dbc(product_volts, transimpedance_ohm, tone_amps):
    """How far the input-referred product lies below one tone, in dB.

    The output product is referred to the input through the transimpedance
    at the product frequency.
    """
    for name, value in (("product", product_volts), ("transimpedance", transimpedance_ohm),
                        ("tone", tone_amps)):
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise MeasureError(f"{name} must be a positive finite number, got {value!r}")
    return 20 * math.log10(tone_amps / (product_volts / transimpedance_ohm))


def input_intercept(tone_amps, rejection_db):
    """Input-referred third-order intercept, in the unit of the tone.

    With the product rejection_db below each tone, the intercept lies
    rejection_db / 2 above the tone.
    """
    if not (math.isfinite(tone_amps) and tone_amps > 0 and math.isfinite(rejection_db)):
        raise MeasureError("tone and rejection must be finite, the tone positive")
    return tone_amps * 10 ** (rejection_db / 40)
