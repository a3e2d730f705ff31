"""DNL and INL: from a code histogram, from test-mode steps, and from a normal-mode staircase.

Histogram (code density). For a ramp, each code's expected count is the same; for a sine of
unknown amplitude and offset the transition levels follow from the cumulative histogram,

    T_k = -cos(pi * H(k-1) / S)      (up to the sine's amplitude and offset, which cancel)

with H(k-1) the count of codes below k and S the record's length. Code k's width is
W_k = T_(k+1) - T_k, and over the codes between the two end codes

    DNL_k = W_k / mean(W) - 1,    INL_k = sum(j <= k) DNL_j

A missing code is one of zero width inside that range.

Test-mode steps (architecture section 4). With a DC input held near a stage-1 transition, stage 1
is forced to d and d + 1 on alternate conversions and the backend gives the raw codes B_d and
B_(d+1). The drop between them is the transition's code width plus 255 codes, so

    DNL = mean over the DC levels of (B_d - B_(d+1)) - 256

Eight levels spread LSB/8 apart resolve the drop to 1/8 LSB: each term is the whole part of the
unquantised drop or one more, as the level's fraction falls.

Staircase. DC levels in small steps across a transition and the code each gave; a code's width
is the distance between the first levels that reach it and the next code.
"""

import dataclasses
import math

import numpy as np

from .core import CODES, MeasureError, check_codes

RAW_CODES = 512       # the raw backend code of test mode is 9 bits
STEP_NOMINAL = 256    # B_d - B_(d+1) of an ideal converter at a stage-1 transition, plus one LSB


@dataclasses.dataclass
class HistogramDnl:
    first: int              # lowest code judged (one above the lowest code seen)
    dnl: list               # DNL of codes first..last
    inl: list
    missing: list           # codes of zero width in first..last

    @property
    def last(self):
        return self.first + len(self.dnl) - 1

    @property
    def max_dnl(self):
        return max(abs(value) for value in self.dnl)

    @property
    def max_inl(self):
        return max(abs(value) for value in self.inl)


def histogram_dnl(codes, kind="ramp", least_per_code=4):
    """DNL and INL of the codes strictly between the lowest and highest code of the record."""
    values = check_codes(codes, 16, "histogram record")
    if kind not in ("ramp", "sine"):
        raise MeasureError(f"kind is 'ramp' or 'sine', not {kind!r}")
    low, high = min(values), max(values)
    if high - low < 3:
        raise MeasureError(f"the record spans codes {low}..{high}: too few codes to judge")
    counts = np.bincount(values, minlength=CODES)[low:high + 1].astype(float)
    inner = counts[1:-1]
    if inner.mean() < least_per_code:
        raise MeasureError(f"{inner.mean():.2g} hits a code on average; a histogram needs at least {least_per_code}")
    if kind == "ramp":
        widths = inner
    else:
        below = np.cumsum(counts)[:-1]                      # H(k-1) for codes low+1..high
        levels = -np.cos(math.pi * below / len(values))     # T_k, k = low+1..high
        widths = np.diff(levels)
    dnl = widths / widths.mean() - 1
    inl = np.cumsum(dnl)
    missing = [low + 1 + index for index, width in enumerate(widths) if width == 0]
    return HistogramDnl(low + 1, dnl.tolist(), inl.tolist(), missing)


@dataclasses.dataclass
class StepDnl:
    dnl: float              # rounded to 1/8 LSB by the eight levels
    drops: list             # B_d - B_(d+1) at each level


def step_dnl(pairs, least=8):
    """DNL at one stage-1 transition from test-mode pairs (B_d, B_(d+1)), one pair a DC level."""
    pairs = list(pairs)
    if len(pairs) < least:
        raise MeasureError(f"{len(pairs)} DC levels; the test-mode procedure takes at least {least}")
    drops = []
    for index, pair in enumerate(pairs):
        if len(pair) != 2:
            raise MeasureError(f"level {index} is not a pair (B_d, B_(d+1))")
        low, high = check_codes(pair[1:], 1, f"pair {index}")[0], check_codes(pair[:1], 1, f"pair {index}")[0]
        if max(low, high) >= RAW_CODES:
            raise MeasureError(f"pair {index} holds a code above {RAW_CODES - 1}, which a raw backend code cannot be")
        drops.append(high - low)
    return StepDnl(float(np.mean(drops)) - STEP_NOMINAL, drops)


def transition_dnl(levels, codes, lsb):
    """DNL of each code whose whole width lies inside a staircase of DC levels.

    levels: increasing DC inputs (V); codes: the code each gave; lsb: the code width (V).
    Each level stands for the input from halfway to the level below to halfway to the one above,
    and a code's width is the sum of its levels' shares, as a histogram of a slow ramp counts it,
    so a code that comes back after a higher one (a reversal) still counts where it was read.
    Codes strictly between the lowest and the highest read are judged.
    Returns {code: DNL}. A code that no level reads has DNL -1.
    """
    values = check_codes(codes, 4, "staircase")
    points = np.asarray(levels, dtype=float)
    if len(points) != len(values):
        raise MeasureError(f"{len(points)} levels and {len(values)} codes")
    if np.any(np.diff(points) <= 0):
        raise MeasureError("the staircase's levels do not increase")
    edges = np.concatenate(([points[0]], (points[1:] + points[:-1]) / 2, [points[-1]]))
    shares = np.diff(edges)
    inner = range(min(values) + 1, max(values))
    if not inner:
        raise MeasureError("the staircase crosses fewer than two code edges")
    widths = {code: 0.0 for code in inner}
    for code, share in zip(values, shares):
        if code in widths:
            widths[code] += share
    return {code: width / lsb - 1 for code, width in widths.items()}


def reversals(codes):
    """How many times a staircase's code falls as its input rises."""
    values = check_codes(codes, 2, "staircase")
    return int(np.sum(np.diff(values) < 0))
