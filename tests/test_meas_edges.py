"""crossings() and period_start() on a known square wave."""

import numpy as np
import pytest

from meas import MeasError, crossings, period_start


def square(t, period, high_from, high_to):
    ph = np.mod(t, period) / period
    return np.where((ph >= high_from) & (ph < high_to), 1.8, 0.0)


def test_crossings_known_answer():
    t = np.linspace(0, 10e-6, 100001)
    x = square(t, 1e-6, 0.75, 1.0)            # high in the last quarter
    fall = crossings(t, x, 0.9, rising=False)
    rise = crossings(t, x, 0.9, rising=True)
    assert np.allclose(fall, np.arange(1, 11) * 1e-6, atol=2e-10)
    assert np.allclose(rise, np.arange(0, 10) * 1e-6 + 0.75e-6, atol=2e-10)


def test_period_start_is_a_slot_before_the_fall():
    # mux of the table: high in slots 9-15 and 0 of a 16-slot period
    slot = 1 / 7.68e6 / 2
    period = 16 * slot
    t = np.linspace(0, 10e-6, 200001)
    x = square(t - slot, period, 8 / 16, 1.0)
    want = 4 * period                          # slot 0 of the fourth period
    assert abs(period_start(t, x, 0.9, 3.2e-6) - want) < 1e-10
    # the fall itself is a slot late, the rise less a slot 8 slots early
    assert abs(period_start(t, x, 0.9, 3.2e-6) - (want + slot)) > 0.5 * slot
    assert abs(period_start(t, x, 0.9, 3.2e-6) - (want - 8 * slot)) > 0.5 * slot


def test_no_edge_raises():
    t = np.linspace(0, 1e-6, 101)
    with pytest.raises(MeasError):
        crossings(t, np.zeros_like(t), 0.9)
    x = square(np.linspace(0, 3e-6, 3001), 1e-6, 0.75, 1.0)
    with pytest.raises(MeasError):
        period_start(np.linspace(0, 3e-6, 3001), x, 0.9, 5e-6)
