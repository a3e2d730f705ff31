"""Reading the logic outputs that a deck wrote with ngspice's wrdata.

wrdata writes, for each vector, a column of time and a column of value. The first vector is
the most significant bit; the last may be a VALID flag. A bit is 1 above VDD/2 and must lie
within 10% of VDD from a rail at the time it is read.
"""

import numpy as np

from .core import MeasureError


def read_bits(path, times, vdd, columns):
    """For each time, the bits of the `columns` vectors (most significant first), as 0/1 rows."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"{path} cannot be read: {error}") from None
    if data.shape[1] != 2 * columns:
        raise MeasureError(f"{path} has {data.shape[1]} columns, not the {2 * columns} of {columns} vectors")
    grid = data[:, 0]
    rows = []
    for time in times:
        if not grid[0] <= time <= grid[-1]:
            raise MeasureError(f"{path} ends at {grid[-1]:g} s, before the read at {time:g} s")
        volts = [float(np.interp(time, grid, data[:, 2 * k + 1])) for k in range(columns)]
        if any(0.1 * vdd < volt < 0.9 * vdd for volt in volts):
            raise MeasureError(f"a logic output is at {min(volts, key=lambda v: abs(v - vdd / 2)):.3g} V at {time:g} s, between the levels")
        rows.append([int(volt > vdd / 2) for volt in volts])
    return rows


def read_codes(path, times, vdd, bits=10):
    """The codes D (bits wide, then a VALID column) at the given times; each must be VALID."""
    codes = []
    for time, row in zip(times, read_bits(path, times, vdd, bits + 1)):
        if not row[-1]:
            raise MeasureError(f"VALID is low at {time:g} s: the pipeline had not filled since reset")
        codes.append(int("".join(map(str, row[:-1])), 2))
    return codes
