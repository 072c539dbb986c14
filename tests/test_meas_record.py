"""meas.tone_fit, held_samples, window_mean, whole_periods."""

import numpy as np
import pytest

from meas import MeasError, held_samples, tone_fit, whole_periods, window_mean


def uneven_grid(t_end, seed=1, dt_lo=1e-9, dt_hi=20e-9):
    rng = np.random.default_rng(seed)
    dt = rng.uniform(dt_lo, dt_hi, int(2 * t_end / dt_lo) + 10)
    t = np.concatenate(([0.0], np.cumsum(dt)))
    return t[t <= t_end]


def test_tone_fit_known_answer():
    t = uneven_grid(30e-6)
    f = [100e3, 209e3, 300e3]
    a = [0.02 * np.exp(0.3j), 0.05 * np.exp(-2.0j), 0.011 * np.exp(2.9j)]
    v = 0.9 + sum(np.real(ak * np.exp(2j * np.pi * fk * t)) for fk, ak in zip(f, a))
    dc, got = tone_fit(t, v, f)
    assert dc == pytest.approx(0.9, abs=1e-12)
    assert np.allclose(got, a, rtol=0, atol=1e-12)


def test_tone_fit_cos_convention_and_sign():
    t = np.linspace(0, 20e-6, 400)
    _, a = tone_fit(t, -np.sin(2 * np.pi * 100e3 * t), [100e3])
    # -sin(wt) = cos(wt + pi/2)
    assert a[0] == pytest.approx(1j, abs=1e-12)
    _, b = tone_fit(t, 2 * np.cos(2 * np.pi * 100e3 * t), [100e3])
    assert b[0] == pytest.approx(2.0, abs=1e-12)


def test_tone_fit_bad_input():
    t = np.linspace(0, 10e-6, 100)
    v = np.cos(2 * np.pi * 1e5 * t)
    with pytest.raises(MeasError, match="samples"):
        tone_fit(t[:9], v[:9], [1e5, 2e5])
    with pytest.raises(MeasError, match="distinct"):
        tone_fit(t, v, [1e5, 1e5])
    with pytest.raises(MeasError, match="distinct and positive"):
        tone_fit(t, v, [-1e5])
    with pytest.raises(MeasError, match="told apart"):
        tone_fit(t, v, [1e5, 1.0001e5])
    with pytest.raises(MeasError, match="one length"):
        tone_fit(t, v[:-1], [1e5])
    vv = v.copy()
    vv[5] = np.nan
    with pytest.raises(MeasError, match="finite"):
        tone_fit(t, vv, [1e5])


def test_held_samples_reads_each_period():
    p = 1e-6
    t = uneven_grid(20e-6)
    n = np.floor(t / p)
    v = 0.1 * n                        # period n holds 0.1 n
    tk, vk = held_samples(t, v, 3 * p, p, 0.25)
    assert tk[0] == pytest.approx(3.25e-6)
    assert np.allclose(vk, 0.1 * (3 + np.arange(len(tk))), atol=1e-12)
    assert tk[-1] <= t[-1] and tk[-1] + p > t[-1]


def test_held_samples_bad_input():
    t = np.linspace(0, 10e-6, 100)
    v = np.zeros_like(t)
    for kw, what in [(dict(period=0.0), "period"), (dict(frac=1.0), "frac"),
                     (dict(t_first=11e-6), "outside"), (dict(t_first=-1e-6), "outside")]:
        a = dict(t_first=1e-6, period=1e-6, frac=0.25)
        a.update(kw)
        with pytest.raises(MeasError, match=what):
            held_samples(t, v, **a)


def test_window_mean_weighs_time():
    # dense samples where v is high: a plain sample mean would read high
    t = np.concatenate((np.linspace(0, 0.5, 1001), np.linspace(0.5, 1, 11)[1:]))
    v = np.where(t < 0.5, 1.0, 0.0)
    v[t == 0.5] = 1.0
    m = window_mean(t, v, 0.0, 1.0)
    assert m == pytest.approx(0.5 + 0.5 * 0.05 / 1, abs=1e-9)   # one ramp of 0.05
    assert np.mean(v) > 0.9
    with pytest.raises(MeasError, match="outside"):
        window_mean(t, v, 0.0, 1.5)
    with pytest.raises(MeasError, match="empty"):
        window_mean(t, v, 0.5, 0.5)


def test_whole_periods():
    assert whole_periods(1.0, 4.5, 1.0) == (1.0, 4.0)
    assert whole_periods(1.0, 4.5, 1.0, 2) == (1.0, 3.0)
    with pytest.raises(MeasError, match="don't fit"):
        whole_periods(1.0, 4.5, 1.0, 4)
    with pytest.raises(MeasError, match="don't fit"):
        whole_periods(1.0, 1.5, 1.0)
