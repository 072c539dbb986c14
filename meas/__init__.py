"""Measurement code of bagdec; every function raises MeasError on input it can't use."""

from .dc import dc_step_gain, offset_mv, power_mw
from .errors import MeasError
from .record import crossings, held_samples, period_start, tone_fit, whole_periods, window_mean
from .response import (ALIAS_TONES_HZ, ERR_TONES_HZ, FRAC_READ, P_OUT, PEAK_TONES_HZ, TONES_HZ,
                       alias_figures, default_lag, folded_hz, notch_rejection, peak_from_gains,
                       response_figures, response_gains, sin_phasor)
from .settling import settling_figures, settling_fraction
from . import lag
from .testmode import (BRANCHES, CAPS, PORTS, branch_gains, cap_array_caps,
                       expected_branch_gains, parse_subckts, top_plate_ct)
from .wrdata import read_run, read_wrdata


def print_figures(figures, names=None):
    """Print "name = value" lines (all of figures, or those named)."""
    for k in (names if names is not None else figures):
        v = figures[k]
        print(f"{k} = {v:.6g}")
