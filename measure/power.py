"""Supply power from a sampled supply current.

    P = VDD * (1/T) * integral of i(t) dt over whole clock periods

The integral is the trapezoid rule over the given samples (a transient's own time points, which
need not be evenly spaced); the window must hold at least one whole period.
"""

import numpy as np

from .core import MeasureError


def supply_power_mw(times, currents, vdd, start, periods, period=200e-9):
    """Mean power in mW drawn from vdd over `periods` whole clock periods from `start`.

    currents is the current drawn from the supply, positive into the circuit (ngspice's
    -i(vdd)); it may reverse for a moment, so no sample is folded.
    """
    t = np.asarray(times, dtype=float)
    i = np.asarray(currents, dtype=float)
    if t.size < 2 or t.size != i.size:
        raise MeasureError("the supply record needs two or more (time, current) pairs of equal count")
    if periods < 1 or int(periods) != periods:
        raise MeasureError(f"{periods} periods: the window must be a whole number of clock periods")
    stop = start + periods * period
    if start < t[0] or stop > t[-1] * (1 + 1e-9):
        raise MeasureError(f"the window {start:g} s to {stop:g} s lies outside the record {t[0]:g} s to {t[-1]:g} s")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("the record's times do not increase")
    grid = np.union1d(t[(t > start) & (t < stop)], [start, stop])
    charge = np.trapezoid(np.interp(grid, t, i), grid)
    if charge <= 0:
        raise MeasureError("the circuit drew no net charge from the supply: the current's sign is the wrong way round")
    return float(vdd * charge / (stop - start) * 1e3)
