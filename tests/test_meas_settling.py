"""meas.settling: settling fraction of V1 and V2 at the end of their phases."""

import numpy as np
import pytest

from meas import MeasError
from meas.settling import LEAD, WINDOW, settling_figures, settling_fraction

T_PHASE = 16 / 7.68e6 / 2      # one phase, 8 slots
VDD = 1.8


def record(n_periods=12, tau1=100e-9, tau2=60e-9, drift=0.0, seed=3):
    """Alternating E and O phases of T_PHASE, E first; V1 and V2 move to a new
    level at each phase boundary as one exponential; phase_e is high in the
    second to eighth slot of E and phase_o in those of O, with 1 ns edges."""
    rng = np.random.default_rng(seed)
    n = 2 * n_periods
    bounds = np.arange(n + 1) * T_PHASE
    dt = rng.uniform(0.2e-9, 3e-9, int(bounds[-1] / 0.2e-9) + 10)
    t = np.concatenate(([0.0], np.cumsum(dt)))
    t = t[t <= bounds[-1]]
    t = np.union1d(t, np.concatenate([bounds, bounds - 1e-9, bounds - 0.5e-9]))
    t = t[(t >= 0) & (t <= bounds[-1])]
    levels = rng.uniform(-0.1, 0.1, (2, n))
    v = np.zeros((2, len(t)))
    for j, tau in enumerate((tau1, tau2)):
        start = 0.0
        for k in range(n):
            inside = (t >= bounds[k]) & (t < bounds[k + 1]) if k < n - 1 else (t >= bounds[k])
            target = levels[j, k]
            v[j, inside] = target - (target - start) * np.exp(-(t[inside] - bounds[k]) / tau)
            start = target - (target - start) * np.exp(-T_PHASE / tau)
    v += 0.9 + drift * t
    slot = T_PHASE / 8

    def phase(first):
        x = np.zeros_like(t)
        for k in range(first, n, 2):
            up, down = bounds[k] + slot, bounds[k + 1]
            x = np.maximum(x, np.interp(t, [up - 1e-9, up, down - 0.5e-9, down + 0.5e-9], [0, VDD, VDD, 0],
                                        left=0, right=0))
        return x

    return t, v[0], v[1], phase(0), phase(1)


def expected(tau, w=WINDOW, lead=LEAD):
    """Motion in the last w over the step, for an exponential that starts at
    the phase boundary and is read lead before the next (the 1 ns before the
    first boundary of a phase adds a share of the previous tail, negligible)."""
    span = T_PHASE - lead
    return np.exp(-(span - w) / tau) * (1 - np.exp(-w / tau)) / (1 - np.exp(-span / tau))


def test_known_exponential():
    t, v1, v2, pe, po = record(tau1=100e-9, tau2=60e-9)
    fig = settling_figures(t, v1, v2, pe, po, VDD, after=1e-6)
    for node, tau in (("v1", 100e-9), ("v2", 60e-9)):
        for ph in "eo":
            assert fig[f"settle_{node}_{ph}_pct"] == pytest.approx(100 * expected(tau), rel=0.01)
    assert fig["settle_pct"] == pytest.approx(100 * expected(100e-9), rel=0.01)


def test_time_constant_doubled_is_told_apart():
    t, v1, v2, pe, po = record(tau1=50e-9, tau2=100e-9)
    fig = settling_figures(t, v1, v2, pe, po, VDD, after=1e-6)
    slow, fast = fig["settle_v2_e_pct"], fig["settle_v1_e_pct"]
    assert slow == pytest.approx(100 * expected(100e-9), rel=0.01)
    assert fast == pytest.approx(100 * expected(50e-9), rel=0.01)
    assert slow / fast > 50


def test_drift_is_not_settling():
    t, v1, v2, pe, po = record(tau1=100e-9, tau2=60e-9, drift=250.0)   # 0.25 mV a microsecond
    fig = settling_figures(t, v1, v2, pe, po, VDD, after=1e-6)
    assert fig["settle_v1_o_pct"] == pytest.approx(100 * expected(100e-9), rel=0.01)
    assert fig["settle_v2_e_pct"] == pytest.approx(100 * expected(60e-9), rel=0.01)
    ends = np.arange(3, 20, 2) * T_PHASE - LEAD
    a, b, n = settling_fraction(t, v1, ends, ends - T_PHASE)
    assert n == len(ends)
    assert b == pytest.approx(250.0 * WINDOW, rel=0.02)


def test_worst_in_both_orders():
    for tau1, tau2 in ((120e-9, 50e-9), (50e-9, 120e-9)):
        t, v1, v2, pe, po = record(tau1=tau1, tau2=tau2)
        fig = settling_figures(t, v1, v2, pe, po, VDD, after=1e-6)
        assert fig["settle_pct"] == pytest.approx(100 * expected(max(tau1, tau2)), rel=0.01)
        slow = "v1" if tau1 > tau2 else "v2"
        assert fig["settle_pct"] == max(fig[f"settle_{slow}_e_pct"], fig[f"settle_{slow}_o_pct"])


def test_bad_input():
    t, v1, v2, pe, po = record()
    bad = v1.copy()
    bad[100] = np.nan
    with pytest.raises(MeasError, match="finite"):
        settling_figures(t, bad, v2, pe, po, VDD, after=1e-6)
    with pytest.raises(MeasError, match="phases"):
        settling_figures(t, v1, v2, pe, po, VDD, after=t[-1] - 4 * T_PHASE)
    with pytest.raises(MeasError, match="falling crossing"):
        settling_figures(t, v1, v2, np.zeros_like(t), po, VDD, after=1e-6)
    with pytest.raises(MeasError, match="one length"):
        settling_figures(t, v1[:-1], v2, pe, po, VDD, after=1e-6)
    ends = np.arange(3, 20, 2) * T_PHASE - LEAD
    with pytest.raises(MeasError, match="shorter"):
        settling_fraction(t, v1, ends, ends - T_PHASE, window=T_PHASE)
    with pytest.raises(MeasError, match="outside"):
        settling_fraction(t, v1, ends + 20 * T_PHASE, ends + 19 * T_PHASE)
    with pytest.raises(MeasError, match="told apart"):
        settling_figures(t, np.full_like(v1, 0.9), v2, pe, po, VDD, after=1e-6)
