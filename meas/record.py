"""Time-record tools: least-squares tones, held samples, window means."""

import numpy as np

from .errors import MeasError

T_SLOT = 1.0 / 7.68e6 / 2         # half a clock period, 65.1 ns
MUX_FALL_SLOTS = 1                # the output-track phase falls at the end of slot 0


def as_record(t, v, min_len=2):
    """t, v as float arrays of one length, t increasing; raises MeasError."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.shape != t.shape:
        raise MeasError(f"time and value must be 1-D of one length, not {t.shape} and {v.shape}")
    if len(t) < min_len:
        raise MeasError(f"{len(t)} samples, at least {min_len} needed")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasError("a sample is not finite (nan or inf)")
    if np.any(np.diff(t) < 0):
        raise MeasError("time runs backwards")
    return t, v


def tone_fit(t, v, freqs, min_cycles=0.0, max_cond=1e3):
    """Least-squares fit of v(t) = dc + sum_k Re(a_k exp(j 2 pi f_k t)).

    t: sample times (s), need not be uniform; freqs: the known frequencies
    (Hz), distinct and positive. Returns (dc, a) with a the complex
    amplitudes (peak, cos convention: a = A exp(j phi) for
    A cos(2 pi f t + phi)). Raises MeasError with too few samples, or when
    the tones can't be told apart on these samples (condition number of the
    least-squares matrix over max_cond). The seven response tones, read once
    a 960 kHz period, give 244 on 30 periods and 4079 on 20."""
    t, v = as_record(t, v)
    f = np.atleast_1d(np.asarray(freqs, dtype=float))
    if f.ndim != 1 or len(f) == 0 or np.any(f <= 0) or len(np.unique(f)) != len(f):
        raise MeasError(f"frequencies must be distinct and positive: {freqs}")
    nun = 2 * len(f) + 1
    if len(t) < 2 * nun:
        raise MeasError(f"{len(t)} samples for {nun} unknowns: at least {2 * nun} needed")
    span = t[-1] - t[0]
    if span * f.min() < min_cycles:
        raise MeasError(f"record of {span:.3g} s holds under {min_cycles} cycles of {f.min():.4g} Hz")
    tc = t - 0.5 * (t[0] + t[-1])        # centred: better conditioned
    w = 2 * np.pi * f[None, :] * tc[:, None]
    m = np.hstack([np.ones((len(t), 1)), np.cos(w), -np.sin(w)])
    cond = np.linalg.cond(m)
    if not np.isfinite(cond) or cond > max_cond:
        raise MeasError(f"tones can't be told apart on these samples (condition {cond:.3g})")
    x, *_ = np.linalg.lstsq(m, v, rcond=None)
    k = len(f)
    a = (x[1:k + 1] + 1j * x[k + 1:]) * np.exp(-2j * np.pi * f * 0.5 * (t[0] + t[-1]))
    return float(x[0]), a


def held_samples(t, v, t_first, period, frac):
    """The decimated output: v read once an output period, at
    t_first + n period + frac period for n = 0, 1, ... while inside the
    record. vout is held through phase O, so a read in mid-O (frac 0.25 with
    O in the first half of the period) is exact. Returns (tk, vk)."""
    t, v = as_record(t, v)
    if not period > 0:
        raise MeasError(f"period must be positive, not {period}")
    if not 0 <= frac < 1:
        raise MeasError(f"frac must be in [0, 1), not {frac}")
    if t_first < t[0] or t_first > t[-1]:
        raise MeasError(f"first period at {t_first:.6g} s is outside the record "
                        f"[{t[0]:.6g}, {t[-1]:.6g}] s")
    n = int(np.floor((t[-1] - t_first) / period - frac + 1e-9)) + 1
    if n < 1:
        raise MeasError("no output period inside the record")
    tk = t_first + (np.arange(n) + frac) * period
    return tk, np.interp(tk, t, v)


def window_mean(t, v, t0, t1):
    """Mean of v over [t0, t1] in time: the integral divided by t1 - t0."""
    t, v = as_record(t, v)
    if not t1 > t0:
        raise MeasError(f"empty window [{t0:.6g}, {t1:.6g}] s")
    if t0 < t[0] or t1 > t[-1]:
        raise MeasError(f"window [{t0:.6g}, {t1:.6g}] s is outside the record "
                        f"[{t[0]:.6g}, {t[-1]:.6g}] s")
    inside = (t > t0) & (t < t1)
    tw = np.concatenate(([t0], t[inside], [t1]))
    vw = np.concatenate(([np.interp(t0, t, v)], v[inside], [np.interp(t1, t, v)]))
    return float(np.sum(0.5 * (vw[1:] + vw[:-1]) * np.diff(tw)) / (t1 - t0))


def whole_periods(t_start, t_end, period, n_periods=None):
    """(t0, t1): the whole output periods from t_start that fit before t_end,
    or exactly n_periods of them (raises if they don't fit)."""
    if not period > 0:
        raise MeasError(f"period must be positive, not {period}")
    avail = int(np.floor((t_end - t_start) / period + 1e-9))
    n = avail if n_periods is None else int(n_periods)
    if n < 1 or n > avail:
        raise MeasError(f"{n} whole periods from {t_start:.6g} s don't fit before {t_end:.6g} s "
                        f"({avail} do)")
    return t_start, t_start + n * period


def crossings(t, x, level, rising=True):
    """Times at which x crosses level (rising or falling), interpolated
    between samples. Raises MeasError if there is none."""
    t, x = as_record(t, x)
    a, b = x[:-1] - level, x[1:] - level
    idx = np.nonzero((a < 0) & (b >= 0) if rising else (a > 0) & (b <= 0))[0]
    if len(idx) == 0:
        raise MeasError(f"no {'rising' if rising else 'falling'} crossing of {level:g}")
    frac = a[idx] / (a[idx] - b[idx])
    return t[idx] + frac * (t[idx + 1] - t[idx])


def period_start(t, mux, level, after):
    """Start of the first output period after `after` (s): one slot before
    the first fall of the output-track phase, which tracks until the end of
    slot 0 (slots 9-15 and 0, or slot 0 alone in test mode)."""
    c = crossings(t, mux, level, rising=False) - MUX_FALL_SLOTS * T_SLOT
    c = c[c >= after]
    if len(c) == 0:
        raise MeasError(f"the output-track phase never falls after {after:.6g} s")
    return float(c[0])
