"""The behavioural model (model/ota.py, model/behaviour.py) against known
answers: H(z) from exact ratios, the DC offset balance, HD3 from a cubic,
and the OTA sweep's reader and fit."""

import os

import numpy as np
import pytest

from model import behaviour, charge, design, hz
from model.ota import Ota, SweepError, fit, read_sweep

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")


@pytest.fixture(scope="module")
def rows():
    return charge.read_table()[0]["normal"]


def ideal_caps(ratios):
    """The design's exact (non-integer) ratios as array capacitances, pairs
    equal, the dummy at its balance value."""
    full = dict(ratios, dummy_E=design.balance_dummy(ratios))
    return {k: full[design.GEN.SOURCE[k]] * design.UNIT_FF for k in design.GEN.KEYS}


@pytest.fixture(scope="module")
def ideal(rows):
    return behaviour.Model(ideal_caps(design.scaled_ratios()), rows=rows)


# ---- response

@pytest.mark.parametrize("f", [100e3, 208.6e3, 300e3])
def test_exact_ratios_give_h(ideal, f):
    assert abs(ideal.t1(f) - hz.response(f)) < 1e-6


def test_a_ratio_error_moves_the_response(rows):
    caps = ideal_caps(design.scaled_ratios())
    caps["d"] *= 1.01
    m = behaviour.Model(caps, rows=rows)
    assert abs(m.t1(300e3) - hz.response(300e3)) > 1e-3


# ---- offset

def test_offset_of_ota2_follows_the_dc_balance(rows):
    caps = ideal_caps(design.scaled_ratios())
    caps["y1"] *= 1.1
    m = behaviour.Model(caps, ota2=Ota.linear(vos=1e-3), rows=rows)
    v1, v2 = m.offset()
    y = caps["y0"] + caps["y1"] + caps["y2a"] / 2 + caps["y2b"] / 2 + caps["y3a"] / 2 + caps["y3b"] / 2
    assert v1 == pytest.approx(-1e-3 * (1 + y / caps["a"]), rel=1e-6)
    assert m.offset_gains()[1] == pytest.approx(-(1 + y / caps["a"]))


def test_offset_of_ota1_lands_on_v2(rows):
    caps = ideal_caps(design.scaled_ratios())
    m = behaviour.Model(caps, ota1=Ota.linear(vos=-2e-3), rows=rows)
    v1, v2 = m.offset()
    x = caps["x0"] + caps["x1"] + caps["x2a"] + caps["x3a"]
    assert v2 == pytest.approx(-2e-3 * (1 + x / caps["c"]), rel=1e-6)
    assert abs(v1) < 1e-9


# ---- distortion

def test_harmonics_of_a_known_signal():
    t = np.arange(40) / hz.FS_OUT
    f = 208e3
    v = 0.2 + np.cos(2 * np.pi * f * t + 0.3) + 1e-3 * np.cos(6 * np.pi * f * t - 1.0)
    v += 0.05 * (-1.0) ** np.arange(40) * np.cos(2 * np.pi * f * t)
    h = behaviour.harmonics(t, v, f)
    assert h["h1"] == pytest.approx(1.0, rel=1e-9)
    assert h["hd3_dbc"] == pytest.approx(-60.0, abs=1e-6)


def test_hd3_of_a_cubic(rows):
    """A cubic far above the linear term's effect: HD3 grows 12.04 dB for a
    doubled swing and 20 dB for ten times the coefficient; the sign of the
    coefficient does not change it, and a linear OTA gives none."""
    caps = ideal_caps(design.scaled_ratios())
    otas = {g3: Ota([1e-4, 0.0, g3]) for g3 in (1e-4, 1e-3, -1e-3)}
    hd = {g3: behaviour.Model(caps, ota1=o, ota2=o, rows=rows).hd3(208e3, 0.5, periods=70) for g3, o in otas.items()}
    assert hd[1e-3] - hd[1e-4] == pytest.approx(20.0, abs=0.05)
    assert hd[-1e-3] == pytest.approx(hd[1e-3], abs=0.05)
    m = behaviour.Model(caps, ota1=otas[1e-3], ota2=otas[1e-3], rows=rows)
    assert m.hd3(208e3, 1.0, periods=70) - hd[1e-3] == pytest.approx(12.04, abs=0.05)
    lin = behaviour.Model(caps, ota1=Ota.linear(1e4), ota2=Ota.linear(1e4), rows=rows)
    assert lin.hd3(208e3, 0.5, periods=70) < -150


# ---- the OTA sweep

def test_fit_recovers_the_sweep():
    amp, resid = fit(*read_sweep(os.path.join(CASES, "ota_sweep_good.txt")))
    assert amp.gain == pytest.approx(1e4, rel=1e-6)
    assert amp.vos == pytest.approx(30e-6, abs=1e-12)
    assert amp.coeffs[2] == pytest.approx(2e-3, rel=1e-6)
    assert resid < 1e-12
    assert amp.vg(0.1) == pytest.approx(30e-6 - 1e-5 - 2e-6)


@pytest.mark.parametrize("name", ["ota_sweep_text_bad.txt", "ota_sweep_columns_bad.txt",
                                  "ota_sweep_short_bad.txt", "no_such_sweep.txt"])
def test_a_garbled_sweep_fails(name):
    with pytest.raises(SweepError):
        read_sweep(os.path.join(CASES, name))


def test_a_stuck_output_fails():
    with pytest.raises(SweepError, match="did not follow"):
        fit(*read_sweep(os.path.join(CASES, "ota_sweep_stuck_bad.txt")))


def test_a_non_inverting_slope_fails():
    v = np.linspace(-0.4, 0.4, 81)
    with pytest.raises(SweepError, match="not an inverting"):
        fit(v, 1e-4 * v)


def test_model_takes_the_corner_capacitances(rows):
    """from_netlist with the kit's cap-high terms: every MIM at 2.23 fF/um2
    on W + 0.245 um, the measured Ct as given."""
    text = open(os.path.join(CASES, "cap_array_flat.spice")).read()
    ct = {"x0": 40.0, "y0": 180.0}
    typical = behaviour.from_netlist(text, ct, Ota.linear(), Ota.linear(), rows=rows)
    high = behaviour.from_netlist(text, ct, Ota.linear(), Ota.linear(), rows=rows, mim=(2.23, 0.245))
    unit = 2.23 * (5.4 + 0.245) ** 2
    assert high.caps_ff["x0"] == pytest.approx(19 * unit)
    assert high.caps_ff["a"] / typical.caps_ff["a"] == pytest.approx(unit / design.UNIT_FF)
    assert high.parasitic_ff["x0_t"] == typical.parasitic_ff["x0_t"] == 40.0
    # the same Ct on larger units is a smaller share of K: the gain moves
    assert abs(high.t1(208e3) / typical.t1(208e3) - 1) > 1e-3
