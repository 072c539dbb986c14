"""Settling of the amplifier outputs at the end of their phases."""

import numpy as np

from .errors import MeasError
from .record import as_record, crossings

WINDOW = 40e-9      # the last 40 ns of a phase
LEAD = 1e-9         # read before the phase signal's mid-swing, while no switch has moved
MIN_PHASES = 8
MIN_SPREAD = 1e-3   # V: the steps must differ for the slope to mean anything


def phase_ends(t, phase, level, after, lead=LEAD):
    """Ends of a phase: the falls of its logic signal after `after`, less lead."""
    c = crossings(t, phase, level, rising=False)
    c = c[c > after + lead]
    if len(c) == 0:
        raise MeasError(f"the phase signal never falls after {after:.6g} s")
    return c - lead


def settling_fraction(t, v, ends, starts, window=WINDOW):
    """Least-squares fit motion_k = a step_k + b over the phases k.

    ends[k] is the end of phase k and starts[k] the end of the phase before
    it. Returns (a, b, n): the settling fraction, the motion that does not
    follow the step (V) and the number of phases."""
    t, v = as_record(t, v)
    ends = np.asarray(ends, dtype=float)
    starts = np.asarray(starts, dtype=float)
    if ends.ndim != 1 or starts.shape != ends.shape:
        raise MeasError("phase ends and starts must be 1-D of one length")
    if not window > 0:
        raise MeasError(f"window must be positive, not {window}")
    n = len(ends)
    if n < MIN_PHASES:
        raise MeasError(f"{n} phases, at least {MIN_PHASES} needed")
    length = ends - starts
    if np.any(length < 2 * window):
        raise MeasError(f"a phase is shorter than twice the window ({window:.3g} s)")
    if starts.min() < t[0] or ends.max() > t[-1]:
        raise MeasError(f"phases [{starts.min():.6g}, {ends.max():.6g}] s lie outside the record "
                        f"[{t[0]:.6g}, {t[-1]:.6g}] s")
    step = np.interp(ends, t, v) - np.interp(starts, t, v)
    motion = np.interp(ends, t, v) - np.interp(ends - window, t, v)
    if step.max() - step.min() < MIN_SPREAD:
        raise MeasError(f"the steps differ by under {MIN_SPREAD * 1e3:g} mV: settling and drift "
                        "can't be told apart")
    m = np.vstack([step, np.ones(n)]).T
    (a, b), *_ = np.linalg.lstsq(m, motion, rcond=None)
    return float(a), float(b), n


def settling_figures(t, v1, v2, phase_e, phase_o, vdd, after, window=WINDOW):
    """Settling of V1 and V2 at the end of E and of O, in percent of the step.

    phase_e is a logic phase that falls at the end of E (c_t, high in slots
    9-15), phase_o one that falls at the end of O (a_d, high in slots 1-7).
    Phases are taken from `after` on. settle_pct is the worst of the four."""
    t, v1 = as_record(t, v1)
    _, v2 = as_record(t, v2)
    end_e = phase_ends(t, phase_e, vdd / 2, after)
    end_o = phase_ends(t, phase_o, vdd / 2, after)
    fig = {}
    for name, ends, others in (("e", end_e, end_o), ("o", end_o, end_e)):
        keep = ends > others.min()
        ends = ends[keep]
        starts = np.array([others[others < x].max() for x in ends])
        for node, v in (("v1", v1), ("v2", v2)):
            a, _, _ = settling_fraction(t, v, ends, starts, window)
            fig[f"settle_{node}_{name}_pct"] = 100 * abs(a)
    fig["settle_pct"] = max(fig.values())
    return fig
