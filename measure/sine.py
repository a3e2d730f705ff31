"""Sine fit at a known frequency (free gain, phase and offset), and ENOB from its residue.

For a coherent record of N samples holding J whole input cycles, sample n sees the phase
2*pi*J*n/N. The fit is linear least squares of

    code[n] = A*cos(2*pi*J*n/N) + B*sin(2*pi*J*n/N) + C

and the error is e[n] = code[n] - fit[n]. The figures are

    fit_err_lsb = max |e[n]|
    SINAD       = 10*log10( (A^2 + B^2)/2 / mean(e^2) )
    ENOB        = (SINAD - 1.76 dB) / 6.02 dB

mean(e^2) is taken over all N samples (three parameters were fitted: the residue is slightly
smaller than the true noise, by N/(N - 3), which the ENOB figure does not correct).
"""

import dataclasses
import math

import numpy as np

from .core import MeasureError, check_codes


@dataclasses.dataclass
class SineFit:
    amplitude: float        # in codes
    phase: float            # radians
    offset: float           # in codes
    errors: list            # code minus fit, each sample
    max_error: float        # fit_err_lsb
    sinad_db: float

    @property
    def enob(self):
        return enob_bits(self.sinad_db)


def enob_bits(sinad_db):
    return (sinad_db - 1.76) / 6.02


def fit_sine(codes, cycles, least=16):
    """Fit a coherent record. cycles is J, the whole number of input periods in the record."""
    values = check_codes(codes, least, "sine record")
    count = len(values)
    if cycles != int(cycles) or not 0 < cycles < count / 2:
        raise MeasureError(f"{cycles} cycles in {count} samples is not a coherent record: J must be a whole number below N/2")
    cycles = int(cycles)
    if math.gcd(cycles, count) != 1:
        raise MeasureError(f"{cycles} cycles in {count} samples repeat every {count // math.gcd(cycles, count)} samples: "
                           "J and N must share no factor, or codes repeat and the fit sees fewer phases")
    n = np.arange(count)
    angle = 2 * math.pi * cycles * n / count
    basis = np.column_stack([np.cos(angle), np.sin(angle), np.ones(count)])
    data = np.array(values, dtype=float)
    (a, b, c), *_ = np.linalg.lstsq(basis, data, rcond=None)
    errors = data - basis @ np.array([a, b, c])
    amplitude = math.hypot(a, b)
    if amplitude < 1:
        raise MeasureError(f"the fitted amplitude is {amplitude:.3g} codes: the record holds no sine")
    noise = float(np.mean(errors ** 2))
    sinad = 10 * math.log10((amplitude ** 2 / 2) / noise) if noise > 0 else math.inf
    return SineFit(amplitude, math.atan2(-b, a), c, errors.tolist(), float(np.max(np.abs(errors))), sinad)
