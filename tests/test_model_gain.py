"""Finite OTA gain in the model against the loop's charge equations."""

import numpy as np
import pytest

from model import behaviour, charge, design, hz
from model.ota import Ota
from test_model import ideal_caps

T_OUT = 1.0 / hz.FS_OUT


def loop_v1(s, f, a0):
    """V1 at the end of E per vin, from the charge balance of each virtual
    ground at the two phase changes of a period, with vg = -v / a0.

    Unknowns of period n: V1 and V2 at the end of O(n) and of E(n). The X and
    Y branches bring the charge they sampled (PCTSC +K vin, TSI -K vin), C
    joins vg1 empty in E and A brings -A V1 from the end of E(n-1)."""
    g = 0.0 if np.isinf(a0) else 1.0 / a0
    z = np.exp(2j * np.pi * f * T_OUT)
    h = np.exp(1j * np.pi * f * T_OUT)          # end of E against end of O
    v_o, v_e, v_o1, v_e1, v_e2 = 1.0, h, 1 / z, h / z, h / z**2
    x_o = s["X1"] + s["X2"] + s["X3"]
    y_o = s["A"] + s["Y1"] + s["Y2"] + s["Y3"]
    d, e, c, b = s["D"], s["E"], s["C"], s["B"]

    # unknowns [v1 end of O, v2 end of O, v1 end of E, v2 end of E]
    m = np.zeros((4, 4), complex)
    r = np.zeros(4, complex)

    # vg1, E(n-1) to O(n)
    m[0] = [-(d + e + x_o) * g - d, -e, ((d + e) * g + d) / z, e / z]
    r[0] = -s["X1"] * v_e1 - s["X2"] * v_o1 - s["X3"] * v_e2
    # vg2, E(n-1) to O(n)
    m[1] = [0, -(b + y_o) * g - b, s["A"] / z, (b * g + b) / z]
    r[1] = -s["Y1"] * v_e1 - s["Y2"] * v_o1 - s["Y3"] * v_e2
    # vg1, O(n) to E(n)
    m[2] = [(d + e) * g + d, e, -(d + e + c + s["X0"]) * g - d, -(e + c)]
    r[2] = s["X0"] * v_o
    # vg2, O(n) to E(n)
    m[3] = [0, b * g + b, 0, -(b + s["Y0"]) * g - b]
    r[3] = s["Y0"] * v_o
    return np.linalg.solve(m, r)[2]


@pytest.fixture(scope="module")
def ratios():
    return design.scaled_ratios()


@pytest.fixture(scope="module")
def rows():
    return charge.read_table()[0]["normal"]


def test_loop_equations_give_h_with_ideal_otas(ratios):
    for f in (100e3, 208.6e3, 300e3):
        assert abs(abs(loop_v1(ratios, f, np.inf)) - abs(hz.response(f))) < 1e-9


@pytest.mark.parametrize("a0", [300.0, 3000.0])
def test_finite_gain_moves_the_peak_as_the_loop_equations_give(ratios, rows, a0):
    grid = np.linspace(200e3, 216e3, 17)
    ideal_db = 20 * np.log10(max(abs(loop_v1(ratios, f, np.inf)) for f in grid))
    want_db = 20 * np.log10(max(abs(loop_v1(ratios, f, a0)) for f in grid))
    o = Ota.linear(a0)
    m = behaviour.Model(ideal_caps(ratios), ota1=o, ota2=o, rows=rows)
    got_db = 20 * np.log10(max(abs(m.t1(f)) for f in grid))
    shift = want_db - ideal_db
    assert abs(shift) > 2e-3 * 300 / a0          # the gain's effect is there to see
    assert got_db - ideal_db == pytest.approx(shift, rel=1e-3, abs=1e-6)
