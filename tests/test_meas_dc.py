"""meas.offset_mv, dc_step_gain, power_mw: known answers on uneven steps."""

import numpy as np
import pytest

from meas import P_OUT, MeasError, dc_step_gain, offset_mv, power_mw

AGND = 0.9


R = 2e-9                                   # edges of the clocked ripple


def grid(t_end, seed=7, step=P_OUT / 16):
    """Uneven time steps, with a point at every corner of the piecewise-
    linear ripples below, as ngspice puts its breakpoints."""
    rng = np.random.default_rng(seed)
    dt = rng.uniform(0.5e-9, 25e-9, int(t_end / 0.5e-9) + 10)
    t = np.concatenate(([0.0], np.cumsum(dt)))
    edges = np.arange(0.0, t_end, step)
    corners = [edges, edges + R, edges + 0.1 * step, edges + 0.1 * step + R]
    t = np.unique(np.concatenate([t] + corners))
    return t[t <= t_end]


def ripple(t, h=0.020):
    """A clocked ripple of zero mean over each output period, but not over
    part of one: h in the first quarter, -h/3 in the rest, 2 ns edges."""
    x = np.mod(t, P_OUT)
    return np.interp(x, [0, R, 0.25 * P_OUT, 0.25 * P_OUT + R, P_OUT],
                     [-h / 3, h, h, -h / 3, -h / 3])


@pytest.mark.parametrize("vos", [0.005, -0.005, 0.0123])
def test_offset_known_answer(vos):
    t = grid(30 * P_OUT)
    v = AGND + vos + ripple(t)
    assert offset_mv(t, v, AGND, 5 * P_OUT) == pytest.approx(abs(vos) * 1e3, abs=1e-6)
    assert offset_mv(t, v, AGND, 5 * P_OUT, n_periods=10) == pytest.approx(abs(vos) * 1e3, abs=2e-3)


def test_offset_whole_periods_matter():
    t = grid(30 * P_OUT)
    v = AGND + 0.005 + ripple(t)
    # a window of 10.25 periods, the ripple's positive quarter counted once
    # more: what a mean over part of a period would read
    from meas import window_mean
    part = (window_mean(t, v, 5 * P_OUT, 15.25 * P_OUT) - AGND) * 1e3
    assert abs(part - 5.0) > 0.4
    assert offset_mv(t, v, AGND, 5 * P_OUT, t_end=15.25 * P_OUT) == pytest.approx(5.0, abs=2e-3)


def test_offset_agnd_trace():
    t = grid(30 * P_OUT)
    ag = AGND + 0.002 * np.sin(2 * np.pi * t / P_OUT)     # agnd wobbles, mean 0.9 per period
    v = ag + 0.004 + ripple(t)
    assert offset_mv(t, v, ag, 5 * P_OUT) == pytest.approx(4.0, abs=2e-3)
    assert offset_mv(t, v, AGND + 0.001, 5 * P_OUT) == pytest.approx(3.0, abs=2e-3)


def test_offset_bad_windows():
    t = grid(30 * P_OUT)
    v = AGND + ripple(t)
    with pytest.raises(MeasError):
        offset_mv(t, v, AGND, 29.5 * P_OUT)                # no whole period left
    with pytest.raises(MeasError):
        offset_mv(t, v, AGND, 5 * P_OUT, n_periods=40)
    with pytest.raises(MeasError):
        offset_mv(t, v[:-1], AGND, 5 * P_OUT)


def settle_step(t, t_step, gain, dvin, tau=1e-6):
    x = np.clip(t - t_step, 0, None)
    return AGND + 0.003 + gain * dvin * (1 - np.exp(-x / tau)) + ripple(t)


@pytest.mark.parametrize("gain, dvin", [(-0.7037, 0.1), (0.3333, 0.1), (1.0513, -0.05),
                                        (-0.5385, -0.08)])
def test_dc_step_gain_signed(gain, dvin):
    t = grid(80 * P_OUT)
    v = settle_step(t, 30 * P_OUT, gain, dvin)
    g = dc_step_gain(t, v, dvin, (10 * P_OUT, 20), (55 * P_OUT, 24))
    assert g == pytest.approx(gain, rel=1e-4)


def test_dc_step_gain_bad():
    t = grid(80 * P_OUT)
    v = settle_step(t, 30 * P_OUT, 0.5, 0.1)
    with pytest.raises(MeasError, match="zero"):
        dc_step_gain(t, v, 0.0, (10 * P_OUT, 20), (55 * P_OUT, 24))
    with pytest.raises(MeasError, match="overlaps"):
        dc_step_gain(t, v, 0.1, (10 * P_OUT, 50), (55 * P_OUT, 24))
    with pytest.raises(MeasError):
        dc_step_gain(t, v, 0.1, (10 * P_OUT, 20), (55 * P_OUT, 26))   # past the end


def supply(t, i_mean):
    """ngspice's i(vdd): negative while delivering, with a spike of zero
    mean at every slot edge."""
    slot = P_OUT / 16
    x = np.mod(t, slot)
    h = 0.5e-3
    spikes = np.interp(x, [0, R, 0.1 * slot, 0.1 * slot + R, slot],
                       [h / 9, -h, -h, h / 9, h / 9])
    return -i_mean + spikes


def test_power_known_answer():
    t = grid(30 * P_OUT)
    v = np.full_like(t, 1.8)
    assert power_mw(t, v, supply(t, 0.3e-3), 5 * P_OUT) == pytest.approx(0.54, abs=1e-4)
    v2 = np.full_like(t, 1.62)
    assert power_mw(t, v2, supply(t, 0.3e-3), 5 * P_OUT) == pytest.approx(0.486, abs=1e-4)


def test_power_two_supplies_sum():
    t = grid(30 * P_OUT)
    v = np.vstack([np.full_like(t, 1.8), np.full_like(t, 0.9)])
    i = np.vstack([supply(t, 0.3e-3), supply(t, 0.1e-3)])
    assert power_mw(t, v, i, 5 * P_OUT) == pytest.approx(0.54 + 0.09, abs=1e-4)


def test_power_wrong_sign_raises():
    t = grid(30 * P_OUT)
    v = np.full_like(t, 1.8)
    with pytest.raises(MeasError, match="absorbs"):
        power_mw(t, v, -supply(t, 0.3e-3), 5 * P_OUT)
    with pytest.raises(MeasError, match="shape"):
        power_mw(t, v, supply(t, 0.3e-3)[:-1], 5 * P_OUT)
