"""The OTA as the charge model sees it: its inverting input vg as a function
of its output, both taken from agnd,

    vg = vos - g(vout),    g(v) = g1 v + g2 v^2 + ... + gn v^n

with g(0) = 0. The finite DC gain at agnd is 1 / g1, and vos is the input
offset (the input at which the output sits at agnd). g comes from a
transistor DC sweep of the OTA in its transfer configuration (benches/ota.sp:
the non-inverting input on agnd, the output swept by a servo on the
inverting input), fitted as a polynomial in vout.
"""

from pathlib import Path

import numpy as np
from numpy.polynomial import polynomial as P

FIT_ORDER = 5
FIT_SPAN_V = 0.35          # the fit's range of vout about agnd
MIN_POINTS = 20


class SweepError(ValueError):
    """A sweep that can't give an OTA: missing, garbled, too short, or not an
    amplifier."""


class Ota:
    """vg = vos - g(vout); coeffs = (g1, g2, ..., gn)."""

    def __init__(self, coeffs, vos=0.0):
        self.coeffs = np.asarray(coeffs, dtype=float)
        if self.coeffs.ndim != 1 or len(self.coeffs) < 1:
            raise ValueError("an OTA needs at least its linear coefficient")
        self.vos = float(vos)
        self._g = np.concatenate(([0.0], self.coeffs))
        self._dg = P.polyder(self._g)

    @classmethod
    def linear(cls, a0=np.inf, vos=0.0):
        return cls([0.0 if np.isinf(a0) else 1.0 / a0], vos)

    @property
    def gain(self):
        """DC gain at agnd (V/V); inf for an ideal OTA."""
        return np.inf if self.coeffs[0] == 0 else 1.0 / self.coeffs[0]

    @property
    def is_linear(self):
        return not np.any(self.coeffs[1:])

    def linearised(self):
        """The same gain at agnd, without offset and nonlinearity."""
        return Ota(self.coeffs[:1])

    def vg(self, vout):
        return self.vos - P.polyval(vout, self._g)

    def tangent(self, vout):
        """(k, s) with vg = k - s v near vout, for the charge solver's Newton
        step; a linear OTA gives the same pair everywhere."""
        if self.is_linear:
            return self.vos, self.coeffs[0]
        s = P.polyval(vout, self._dg)
        return self.vos - P.polyval(vout, self._g) + s * vout, s


def read_sweep(path):
    """(vout, vg) in V from agnd, from the sweep's wrdata file (two vectors:
    vout and vg against the servo's setting). Raises SweepError."""
    import meas

    try:
        _, (vout, vg) = meas.read_wrdata(Path(path), 2, min_rows=MIN_POINTS)
    except meas.MeasError as e:
        raise SweepError(str(e)) from None
    return vout, vg


def fit(vout, vg, order=FIT_ORDER, span=FIT_SPAN_V):
    """Ota fitted to a sweep over |vout| <= span: vg = vos - g(vout).
    Returns (ota, worst residual in V). Raises SweepError on a sweep that
    does not cover the span or whose slope is not that of an inverting
    amplifier with gain above 1."""
    vout = np.asarray(vout, dtype=float)
    vg = np.asarray(vg, dtype=float)
    if vout.shape != vg.shape or vout.ndim != 1:
        raise SweepError("vout and vg must be 1-D of one length")
    inside = np.abs(vout) <= span + 1e-9
    if vout.min() > -span + 0.02 or vout.max() < span - 0.02:
        raise SweepError(f"the sweep covers vout {vout.min():.3f} to {vout.max():.3f} V, "
                         f"not +-{span} V: the output did not follow the servo")
    if inside.sum() < order + 5:
        raise SweepError(f"{inside.sum()} points within +-{span} V for a fit of order {order}")
    c = P.polyfit(vout[inside], vg[inside], order)
    resid = float(np.max(np.abs(P.polyval(vout[inside], c) - vg[inside])))
    g = -c[1:]
    if not 0 < g[0] < 1:
        raise SweepError(f"slope dvg/dvout = {-g[0]:.3g} at agnd: not an inverting amplifier with gain above 1")
    return Ota(g, vos=c[0]), resid
