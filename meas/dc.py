"""DC figures: output offset, a DC step's gain, supply power."""

import numpy as np

from .errors import MeasError
from .record import as_record, whole_periods, window_mean
from .response import P_OUT


def _mean_periods(t, v, t_start, n_periods, period, t_end=None):
    t, v = as_record(t, v)
    t0, t1 = whole_periods(t_start, t[-1] if t_end is None else t_end, period, n_periods)
    return window_mean(t, v, t0, t1)


def offset_mv(t, v, agnd, t_first, period=P_OUT, n_periods=None, t_end=None):
    """|mean of vout - agnd| in mV over whole output periods from t_first
    (all that fit before t_end or the record's end, or n_periods of them).
    agnd: a voltage, or agnd's samples at the times t (averaged likewise)."""
    vo = _mean_periods(t, v, t_first, n_periods, period, t_end)
    if np.ndim(agnd) == 0:
        ag = float(agnd)
    else:
        ag = _mean_periods(t, agnd, t_first, n_periods, period, t_end)
    return abs(vo - ag) * 1e3


def dc_step_gain(t, v, dvin, before, after, period=P_OUT):
    """Signed DC gain from a step of the input by dvin (volts, signed):
    (mean of vout over `after` - mean over `before`) / dvin.
    before, after: (t_start, n_periods), whole output periods; `before`
    ends before the step and `after` starts once the output has settled."""
    if not dvin:
        raise MeasError("the input step dvin is zero")
    (tb, nb), (ta, na) = before, after
    if tb + nb * period > ta + 1e-15:
        raise MeasError("the window before the step overlaps the window after it")
    vb = _mean_periods(t, v, tb, nb, period)
    va = _mean_periods(t, v, ta, na, period)
    return (va - vb) / dvin


def power_mw(t, v, i, t_first, period=P_OUT, n_periods=None, t_end=None):
    """Mean power delivered by a supply, in mW, over whole output periods.

    v: the supply's voltage; i: ngspice's current of its voltage source,
    i(vdd), which is negative while the source delivers power. The power is
    -v i. Several supplies: v and i as 2-D arrays (one row a supply), summed.
    Raises MeasError if the mean comes out negative (a supply that absorbs
    power: the current's sign is wrong, or the wrong source)."""
    v = np.atleast_2d(np.asarray(v, dtype=float))
    i = np.atleast_2d(np.asarray(i, dtype=float))
    if v.shape != i.shape:
        raise MeasError(f"voltage {v.shape} and current {i.shape} differ in shape")
    p = -np.sum(v * i, axis=0)
    pm = _mean_periods(t, p, t_first, n_periods, period, t_end)
    if pm < 0:
        raise MeasError(f"the supply absorbs {-pm * 1e3:.4g} mW: sign of the current "
                        f"(ngspice's i(vsrc) is negative while it delivers)?")
    return pm * 1e3
