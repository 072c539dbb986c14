"""meas.lag: the lag bench's schedule, charges, lags and netlist section."""

from pathlib import Path

import copy
import subprocess

import numpy as np
import pytest

from meas import MeasError, lag
from model import charge

ROOT = Path(__file__).resolve().parent.parent
LEVELS = (-0.2, 0.0, 0.2)
SLOPE = 0.5e6
# instant slot, first and last delivery slot
EXPECTED = {"x0": [(8, 10, 15), (24, 26, 31)], "x1": [(0, 1, 7), (16, 17, 23)],
            "x2a": [(8, 17, 23)], "x2b": [(24, 33, 39)], "x3a": [(16, 33, 39)], "x3b": [(0, 17, 23)]}
EXPECTED.update({"y" + k[1:]: v for k, v in EXPECTED.items()})


@pytest.fixture(scope="module")
def rows():
    subprocess.run(["make", "-s", "phases"], cwd=ROOT, check=True)
    return charge.read_table()[0]["normal"]


@pytest.fixture(scope="module")
def instants(rows):
    return lag.instants_from_table(rows)


# ---- instants and schedule ----

def test_instants_follow_the_phase_table(instants):
    assert instants == EXPECTED


def test_instants_refuse_a_branch_that_never_delivers(rows):
    bad = copy.deepcopy(rows)
    for r in bad:
        r["y2b_d"] = 0
    with pytest.raises(MeasError, match="y2b"):
        lag.instants_from_table(bad)
    with pytest.raises(MeasError, match="rows"):
        lag.instants_from_table(rows[:16])


def test_schedule_gives_each_branch_both_slopes_at_each_level(instants):
    pts, windows, t_stop = lag.schedule(LEVELS, SLOPE, instants)
    seen = {}
    for branch, cap, lev, p, a, b in windows:
        seen.setdefault(branch, []).append((lev, p))
        assert lag.branch_of(cap) == branch and a < b <= t_stop
    assert set(seen) == {"x0", "x1", "x2", "x3", "y0", "y1", "y2", "y3"}
    for branch, combos in seen.items():
        assert sorted(combos) == sorted((v, p) for v in LEVELS for p in (1, -1)), branch
    # the halves of a pair take one slope each
    x2 = {(cap, p) for branch, cap, lev, p, a, b in windows if branch == "x2"}
    assert x2 == {("x2a", 1), ("x2b", -1)}


def test_schedule_ramps_through_the_level_at_each_instant(instants):
    pts, windows, _ = lag.schedule(LEVELS, SLOPE, instants, pre_slots=16)
    t, v = np.array(pts).T
    assert np.all(np.diff(t) > 0)
    # the first cycle's instants (slots 0, 8, 16, 24 after the slots before it): rise, rise, fall, fall
    for j, p in enumerate((1, 1, -1, -1)):
        tk = (16 + 8 * j) * lag.T_SLOT
        assert np.interp(tk, t, v) == pytest.approx(-0.2, abs=1e-12)
        slope = (np.interp(tk + 5e-9, t, v) - np.interp(tk - 5e-9, t, v)) / 10e-9
        assert slope == pytest.approx(p * SLOPE, rel=1e-9)


def test_delivery_follows_its_instant(instants):
    _, windows, _ = lag.schedule(LEVELS, SLOPE, instants, pre_slots=16)
    # x2b samples at slot 24 and delivers in slots 33-39, the next cycle's 1-7
    first = [w for w in windows if w[1] == "x2b"][0]
    assert first[4] == pytest.approx((16 + 33) * lag.T_SLOT)
    # x0 delivers in slots 10-15 of its own period, after the flip slot
    first = [w for w in windows if w[1] == "x0"][0]
    assert first[4] == pytest.approx((16 + 10) * lag.T_SLOT)


def test_schedule_refuses_a_branch_on_one_slope(instants):
    # X1 sampling only at slot 0 would see the rising ramp alone
    one = dict(instants, x1=[instants["x1"][0]])
    with pytest.raises(MeasError, match="x1"):
        lag.schedule(LEVELS, SLOPE, one)


@pytest.mark.parametrize("levels, slope, pre_slots", [((0.1,), SLOPE, 16), ((0.1, 0.1), SLOPE, 16),
                                                 (LEVELS, 0.0, 16), (LEVELS, SLOPE, 4)])
def test_bad_schedules_fail(instants, levels, slope, pre_slots):
    with pytest.raises(MeasError):
        lag.schedule(levels, slope, instants, pre_slots=pre_slots)


# ---- charges ----

def test_window_charge_of_a_known_pulse():
    t = np.linspace(0, 100e-9, 1001)
    i = np.where((t >= 20e-9) & (t <= 60e-9), 2e-6, 0.0)
    assert lag.window_charge(t, i, 10e-9, 90e-9) == pytest.approx(2e-6 * 40e-9, rel=1e-2)
    assert lag.window_charge(t, i, 30e-9, 50e-9) == pytest.approx(2e-6 * 20e-9, rel=1e-9)
    with pytest.raises(MeasError, match="outside"):
        lag.window_charge(t, i, 50e-9, 120e-9)


def test_branch_charges_from_their_windows():
    t = np.linspace(0, 1e-6, 1001)
    currents = {"x2a": np.full_like(t, 1e-6), "x2b": np.full_like(t, -2e-6)}
    windows = [("x2", "x2a", 0.0, 1, 1e-7, 2e-7), ("x2", "x2b", 0.0, -1, 5e-7, 7e-7)]
    q = lag.branch_charges(t, currents, windows)
    assert q["x2"][(0.0, 1)] == pytest.approx(1e-13) and q["x2"][(0.0, -1)] == pytest.approx(-4e-13)
    with pytest.raises(MeasError, match="no current"):
        lag.branch_charges(t, {"x0": np.zeros_like(t)}, [("x1", "x1", 0.0, 1, 1e-7, 2e-7)])
    with pytest.raises(MeasError, match="two windows"):
        lag.branch_charges(t, currents, windows + [windows[0]])


# ---- lags ----

def charges_for(tau, gain=-700e-15, q0=3e-15, levels=LEVELS, slope=SLOPE):
    return {(v, p): gain * (v - p * slope * tau[k]) + q0 + 1e-15 * v ** 2
            for k, v in enumerate(levels) for p in (1, -1)}


def test_lags_recover_a_known_lag():
    tau = [9e-9, 10e-9, 11.5e-9]
    x, got, gain, offset = lag.lags(charges_for(tau), SLOPE)
    assert np.allclose(got, tau, rtol=2e-3)
    assert gain == pytest.approx(-700e-15, rel=1e-3)
    # a sampler of the other sign (a PCTSC) gives the same lag
    x, got, gain, _ = lag.lags(charges_for(tau, gain=+1300e-15, q0=-5e-15), SLOPE)
    assert np.allclose(got, tau, rtol=2e-3) and gain > 0


def test_lags_catch_swapped_slopes_and_a_wrong_slope():
    tau = [9e-9, 10e-9, 11e-9]
    q = charges_for(tau)
    swapped = {(v, -p): c for (v, p), c in q.items()}
    assert np.allclose(lag.lags(swapped, SLOPE)[1], [-x for x in tau], rtol=2e-3)
    assert np.allclose(lag.lags(q, 2 * SLOPE)[1], [x / 2 for x in tau], rtol=2e-3)


def test_lags_refuse_bad_input():
    q = charges_for([9e-9, 10e-9, 11e-9])
    del q[(0.0, -1)]
    with pytest.raises(MeasError, match="falling"):
        lag.lags(q, SLOPE)
    with pytest.raises(MeasError, match="two"):
        lag.lags({(0.1, 1): 1e-15, (0.1, -1): 2e-15}, SLOPE)
    flat = {(v, p): 1e-15 for v in LEVELS for p in (1, -1)}
    with pytest.raises(MeasError, match="gain"):
        lag.lags(flat, SLOPE)
    q = charges_for([9e-9, 10e-9, 11e-9])
    q[(0.2, 1)] = float("nan")
    with pytest.raises(MeasError, match="finite"):
        lag.lags(q, SLOPE)


def test_spread_picks_the_worst_level_in_either_order():
    a, b = np.array([10e-9, 10.2e-9, 9.0e-9]), np.array([10.1e-9, 9.7e-9, 9.1e-9])
    for table in ({"a": a, "b": b}, {"b": b, "a": a}):
        s, j, slow, fast = lag.spread(table)
        assert s == pytest.approx(0.5e-9) and j == 1 and slow == "a" and fast == "b"
    with pytest.raises(MeasError):
        lag.spread({"a": a})


def test_lag_table_refuses_unequal_levels():
    q1 = charges_for([9e-9, 10e-9, 11e-9])
    q2 = charges_for([9e-9, 10e-9], levels=(-0.2, 0.2))
    with pytest.raises(MeasError, match="differ"):
        lag.lag_table({"x0": q1, "x1": q2}, SLOPE)


# ---- the bench's circuit from the top level ----

def test_input_section_of_the_top_level():
    cards, branches = lag.input_section((ROOT / "netlist" / "bagdec.spice").read_text())
    assert set(branches) == set(lag.BRANCH_NAMES)
    text = "\n".join(cards)
    for b in lag.BRANCH_NAMES:
        line = [c for c in cards if c.split()[0].lower() == f"xb{b}"][0]
        assert line.split()[5] == f"vg_{b}"
    assert " vg1 " not in text and " vg2 " not in text
    assert any(c.lower().startswith("xcap ") for c in cards)
    assert any(c.lower().startswith("xd_x0_f ") for c in cards)
    assert not any(c.lower().startswith(("xloop", "xout", "xd_a_", "xd_c_", "xd_mux")) for c in cards)


def test_input_section_refuses_unequal_halves():
    text = (ROOT / "netlist" / "bagdec.spice").read_text()
    lines = text.splitlines()
    i = [n for n, l in enumerate(lines) if l.startswith("xby3b")][0]
    lines[i + 1] = lines[i + 1].replace("wnl=", "wnl=1")
    with pytest.raises(MeasError, match="Y3"):
        lag.input_section("\n".join(lines))


def test_input_section_refuses_a_missing_driver_or_array():
    text = (ROOT / "netlist" / "bagdec.spice").read_text()
    no_driver = "\n".join(l for l in text.splitlines() if not l.startswith("xd_y1_te"))
    with pytest.raises(MeasError, match="y1_te"):
        lag.input_section(no_driver)
    no_array = text.replace("\nxcap ", "\nxnot ")
    with pytest.raises(MeasError, match="array"):
        lag.input_section(no_array)
    with pytest.raises(MeasError, match="subckt"):
        lag.input_section(text.replace(".ends bagdec", ""))
