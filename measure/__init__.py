"""megaron-pipe measurement: sine fit and ENOB, histogram and test-mode DNL, supply power.

Every function takes plain sequences of numbers and raises MeasureError, with a sentence that
says what is wrong, on a record it cannot judge.
"""

from .core import MeasureError, check_codes, CODES, LSB_V
from .sine import SineFit, fit_sine, enob_bits
from .dnl import HistogramDnl, histogram_dnl, reversals, step_dnl, StepDnl, transition_dnl
from .power import supply_power_mw

__all__ = ["MeasureError", "check_codes", "CODES", "LSB_V", "SineFit", "fit_sine", "enob_bits",
           "HistogramDnl", "histogram_dnl", "reversals", "step_dnl", "StepDnl", "transition_dnl", "supply_power_mw"]
