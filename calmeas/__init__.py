"""Measurements for the calroot testbenches, read from ngspice raw files."""

from .corners import Spread, three_sigma, worst_corner
from .raw import Plot, RawFileError, Variable, read_raw
from .response import AcFigures, PoleFit, ac_figures, dominant_q, f3db, fit_poles, zeta_min
from .spectrum import Distortion, resample, thd

__all__ = [
    "AcFigures", "Distortion", "Plot", "PoleFit", "RawFileError", "Spread", "Variable",
    "ac_figures", "dominant_q", "f3db", "fit_poles", "read_raw", "resample",
    "three_sigma", "thd", "worst_corner", "zeta_min",
]
