"""Shared definitions of the 10-bit output."""

import math

BITS = 10
CODES = 1 << BITS
LSB_V = 1.2 / CODES          # 1.2 Vpp differential full scale: 1.172 mV


class MeasureError(ValueError):
    """A record that cannot be measured, with the reason."""


def check_codes(codes, least=1, what="record"):
    """The codes as a list of ints, after checking they are whole numbers in 0..1023."""
    try:
        values = [float(code) for code in codes]
    except (TypeError, ValueError) as error:
        raise MeasureError(f"the {what} holds something that is not a number: {error}") from None
    if len(values) < least:
        raise MeasureError(f"the {what} has {len(values)} codes; it needs at least {least}")
    for index, value in enumerate(values):
        if not math.isfinite(value) or value != round(value):
            raise MeasureError(f"code {index} of the {what} is {value}, not a whole number")
        if not 0 <= value < CODES:
            raise MeasureError(f"code {index} of the {what} is {value:g}, outside 0..{CODES - 1}")
    return [int(value) for value in values]
