"""meas.cap_array_caps, expected_branch_gains, branch_gains, top_plate_ct."""

from pathlib import Path

import numpy as np
import pytest

from meas import (BRANCHES, P_OUT, MeasError, branch_gains, cap_array_caps, top_plate_ct,
                  expected_branch_gains)
from meas.testmode import spice_number

CASES = Path(__file__).resolve().parent / "cases"
UNIT_FF = (5.4 + 0.15) ** 2 * 2.0          # 61.605 fF


def test_unit_value():
    c = cap_array_caps(CASES / "cap_array_hier.spice")
    assert c["x1"] == pytest.approx(2 * UNIT_FF)
    # C: 4 units and one of 2.7 um x 5.4 um given in metres
    assert c["c"] == pytest.approx(4 * UNIT_FF + (2.7 + 0.15) * (5.4 + 0.15) * 2.0)
    assert c["e"] == pytest.approx(4 * UNIT_FF)          # 2 units and one with m=2
    assert c["x0"] == pytest.approx(3 * UNIT_FF)         # parasitic C not counted
    assert c["internal"] == pytest.approx(UNIT_FF)       # top plate on no port


def test_flat_counts_and_signed_gains():
    c = cap_array_caps(CASES / "cap_array_flat.spice")
    assert c["x0"] == pytest.approx(19 * UNIT_FF)
    assert c["vss"] == pytest.approx(24 * UNIT_FF)        # the dummy ring
    g = expected_branch_gains(c)
    want = {0: -19 / 27, 1: 9 / 27, 2: 10 / 27, 3: 21 / 27,
            4: 41 / 39, 5: -12 / 39, 6: -7 / 39, 7: -21 / 39}
    for b in range(8):
        assert g[b] == pytest.approx(want[b], rel=1e-12)


def test_pairs_count_their_mean():
    c = cap_array_caps(CASES / "cap_array_hier.spice")
    g = expected_branch_gains(c)
    cc = 4 * UNIT_FF + (2.7 + 0.15) * (5.4 + 0.15) * 2.0
    # X0 is a PCTSC: its top plate's parasitics count, K^2 / (K + Ct):
    # Cpar1 2.5 fF and, inside the pair Xp1, C1 0.2 fF
    k = 3 * UNIT_FF
    assert c["parasitic"]["x0"] == pytest.approx(2.7)
    assert g[0] == pytest.approx(-k * k / (k + 2.7) / cc)
    assert g[2] == pytest.approx(+2.5 * UNIT_FF / cc)    # x2a 2 units, x2b 3
    ky, py = c["y0"], c["parasitic"]["y0"]               # Y0 5 units, A 5 units
    assert ky == pytest.approx(c["a"]) and py > 0
    assert g[4] == pytest.approx(ky / (ky + py))
    assert g[7] == pytest.approx(-3 / 5)


def test_pctsc_counts_its_top_plate_parasitic_and_tsi_does_not():
    caps = {k: 10.0 for k in ("x0", "x1", "x2a", "x2b", "x3a", "x3b", "y0", "y1",
                              "y2a", "y2b", "y3a", "y3b", "a", "c")}
    caps["parasitic"] = {"x0": 1.0, "x1": 1.0, "y0": 0.5}
    g = expected_branch_gains(caps)
    assert g[0] == pytest.approx(-100 / 11 / 10)          # X0: K^2/(K + Ct) / C
    assert g[1] == pytest.approx(1.0)                     # X1, a TSI: K / C
    assert g[4] == pytest.approx(100 / 10.5 / 10)


def test_signs_follow_the_table():
    caps = {k: 1.0 for k in ("x0", "x1", "x2a", "x2b", "x3a", "x3b", "y0", "y1",
                             "y2a", "y2b", "y3a", "y3b", "a", "c")}
    g = expected_branch_gains(caps)
    assert [np.sign(g[b]) for b in range(8)] == [-1, 1, 1, 1, 1, -1, -1, -1]


@pytest.mark.parametrize("name, what", [
    ("cap_array_noends_bad.spice", "no .ends"),
    ("cap_array_port_bad.spice", "lacks ports"),
    ("cap_array_w_bad.spice", "not a number"),
    ("cap_array_missing_bad.spice", "no .subckt cap_array"),
    ("no_such.spice", "no such netlist"),
])
def test_garbled_netlists_raise(name, what):
    with pytest.raises(MeasError, match=what):
        cap_array_caps(CASES / name)


def test_netlist_text_and_missing_capacitor():
    text = (CASES / "cap_array_hier.spice").read_text()
    assert cap_array_caps(text)["x1"] == pytest.approx(2 * UNIT_FF)
    no_c = text.replace("Xodd c_t", "Xodd nowhere").replace("Xp", "Xq")
    no_c = "\n".join(l for l in no_c.splitlines() if not l.startswith("Xq") or " c_t " not in l)
    with pytest.raises(MeasError, match="C has no units"):
        expected_branch_gains(cap_array_caps(no_c))


def test_spice_numbers():
    assert spice_number("5.4") == 5.4
    assert spice_number("5.4u") == pytest.approx(5.4e-6)
    assert spice_number("{5.4}") == 5.4
    assert spice_number("2meg") == 2e6
    assert spice_number("1e-6") == 1e-6
    for bad in ("five", "5.4.1", "", "{w}"):
        with pytest.raises(MeasError):
            spice_number(bad)


# ---- measured against expected ----

def step_record(gain, dvin=0.1, t_step=30 * P_OUT, n=80, seed=11):
    rng = np.random.default_rng(seed)
    dt = rng.uniform(0.5e-9, 25e-9, int(n * P_OUT / 0.5e-9) + 10)
    t = np.concatenate(([0.0], np.cumsum(dt)))
    edges = np.arange(0.0, n * P_OUT, P_OUT / 4)
    t = np.unique(np.concatenate((t, edges, edges + 2e-9)))
    t = t[t <= n * P_OUT]
    x = np.clip(t - t_step, 0, None)
    # clocked ripple, zero mean over each period, 2 ns edges on grid points
    ripple = np.interp(np.mod(t, P_OUT), [0, 2e-9, 0.25 * P_OUT, 0.25 * P_OUT + 2e-9, P_OUT],
                       [-0.01 / 3, 0.01, 0.01, -0.01 / 3, -0.01 / 3])
    return t, 0.9 + 0.002 + gain * dvin * (1 - np.exp(-x / 1e-6)) + ripple


WIN = dict(dvin=0.1, before=(10 * P_OUT, 20), after=(55 * P_OUT, 24))


@pytest.mark.parametrize("branch", range(8))
def test_branch_gain_each_branch(branch):
    exp = expected_branch_gains(cap_array_caps(CASES / "cap_array_flat.spice"))[branch]
    t, v = step_record(exp * 1.003)
    r = branch_gains(branch, CASES / "cap_array_flat.spice", t, v, **WIN)
    assert r["branch_gain_expected"] == pytest.approx(exp)
    assert r["branch_gain_measured"] == pytest.approx(exp * 1.003, rel=1e-5)
    assert r["branch_err_pct"] == pytest.approx(0.3, abs=1e-3)


@pytest.mark.parametrize("branch", [0, 4])
def test_pctsc_wired_as_tsi_reads_200pct(branch):
    exp = expected_branch_gains(cap_array_caps(CASES / "cap_array_flat.spice"))[branch]
    t, v = step_record(-exp)                   # the sign flipped
    r = branch_gains(branch, CASES / "cap_array_flat.spice", t, v, **WIN)
    assert r["branch_err_pct"] == pytest.approx(200.0, abs=0.01)


def test_factor_two_and_bad_inputs():
    exp = expected_branch_gains(cap_array_caps(CASES / "cap_array_flat.spice"))[1]
    t, v = step_record(2 * exp)
    r = branch_gains(1, CASES / "cap_array_flat.spice", t, v, **WIN)
    assert r["branch_err_pct"] == pytest.approx(100.0, abs=0.01)
    with pytest.raises(MeasError, match="branch"):
        branch_gains(8, CASES / "cap_array_flat.spice", t, v, **WIN)
    with pytest.raises(MeasError, match="lacks ports"):
        branch_gains(1, CASES / "cap_array_port_bad.spice", t, v, **WIN)
    assert set(BRANCHES) == set(range(8))


# ---- Ct of a top-plate net, measured by ngspice ----

def junction_circuit(extra=""):
    """A capacitor of 1 pF whose top-plate net also carries 2 fF of wire
    and a reverse-biased junction (cjo 5 fF, vj 1 V, m 0.5 at 0.9 V:
    3.627 fF), both plates internal to a subcircuit as in the top level."""
    return [".subckt top a", "ck t b 1p", "cw t 0 2f", "dj 0 t dj", "rb b a 1k", "rt t a 1g",
            ".model dj d cjo=5f vj=1 m=0.5", extra, ".ends", "x1 n top", "vn n 0 0.9"]


def test_top_plate_ct_counts_a_junction_and_not_the_capacitor(tmp_path):
    got = top_plate_ct(tmp_path, junction_circuit(), {"x0": ("x1.t", "x1.b")}, 0.9)
    assert got["x0"] == pytest.approx(2.0 + 5.0 / np.sqrt(1.9), rel=1e-3)


def test_top_plate_ct_one_net_at_a_time(tmp_path):
    # a second capacitor with 7 fF on its top plate and 1 fF between the tops
    extra = "ck2 t2 b2 2p\ncw2 t2 0 7f\ncc t t2 1f\nrb2 b2 a 1k\nrt2 t2 a 1g"
    got = top_plate_ct(tmp_path, junction_circuit(extra),
                       {"x0": ("x1.t", "x1.b"), "y0": ("x1.t2", "x1.b2")}, 0.9)
    assert got["x0"] == pytest.approx(3.0 + 5.0 / np.sqrt(1.9), rel=1e-3)
    assert got["y0"] == pytest.approx(8.0, rel=1e-3)


def test_top_plate_ct_fails_on_a_bad_circuit(tmp_path):
    bad = [l.replace("dj 0 t dj", "dj 0 t nomodel") for l in junction_circuit()]
    with pytest.raises(MeasError, match="ngspice"):
        top_plate_ct(tmp_path, bad, {"x0": ("x1.t", "x1.b")}, 0.9)
    # top and bottom given the other way round: the capacitor's own current
    # cancels all the same, but the bottom's parasitic is read, and it is nil
    with pytest.raises(MeasError, match="positive"):
        top_plate_ct(tmp_path, [l for l in junction_circuit() if not l.startswith(("cw", "dj"))],
                     {"x0": ("x1.b", "x1.t")}, 0.9)
    with pytest.raises(MeasError):
        top_plate_ct(tmp_path, junction_circuit(), {}, 0.9)


def test_branch_gain_takes_the_measured_ct():
    caps = cap_array_caps(CASES / "cap_array_flat.spice")
    k, c = caps["x0"], caps["c"]
    t, v = step_record(-k * k / (k + 30.0) / c)
    r = branch_gains(0, CASES / "cap_array_flat.spice", t, v, **WIN, ct={"x0": 30.0, "y0": 45.0})
    assert r["branch_err_pct"] == pytest.approx(0.0, abs=1e-3)
    # the same record judged without the 30 fF reads 30 / 1170 = 2.5% off
    r0 = branch_gains(0, CASES / "cap_array_flat.spice", t, v, **WIN)
    assert r0["branch_err_pct"] == pytest.approx(100 * 30.0 / (k + 30.0), rel=1e-3)
    with pytest.raises(MeasError, match="y0"):
        branch_gains(0, CASES / "cap_array_flat.spice", t, v, **WIN, ct={"x0": 30.0})


def test_wiring_between_own_plates_adds_to_the_capacitor():
    text = (CASES / "cap_array_flat.spice").read_text()
    cut = text.index(".ends")
    extra = "Cw1 x1_t x1_b 1.68f\nCw2 y0_b y0_t 3.0f\nCw3 x1_t y0_b 0.5f\n"
    c = cap_array_caps(text[:cut] + extra + text[cut:])
    assert c["x1"] == pytest.approx(9 * UNIT_FF + 1.68)
    assert c["y0"] == pytest.approx(41 * UNIT_FF + 3.0)
    # a coupling to another capacitor's plate stays a parasitic of the top plate
    assert c["parasitic"]["x1"] == pytest.approx(0.5)
    assert c["parasitic"]["y0"] == pytest.approx(0.0)


def test_trim_to_vss_is_a_parasitic_of_the_top_plate():
    text = (CASES / "cap_array_flat.spice").read_text()
    cut = text.index(".ends")
    trim = "XCtrim_x0 x0_t vss sky130_fd_pr__cap_mim_m3_1 W=2.96 L=2.96 MF=1 m=1\n"
    c = cap_array_caps(text[:cut] + trim + text[cut:])
    k, cc = 19 * UNIT_FF, 27 * UNIT_FF
    trim_ff = (2.96 + 0.15) ** 2 * 2.0                  # 19.344 fF
    assert c["x0"] == pytest.approx(k)
    assert c["parasitic"]["x0"] == pytest.approx(trim_ff)
    assert c["vss"] == pytest.approx(24 * UNIT_FF)
    assert expected_branch_gains(c)[0] == pytest.approx(-k * k / (k + trim_ff) / cc)
    # drawn the other way round, its top plate is on vss: no part of X0
    flipped = trim.replace("x0_t vss", "vss x0_t")
    c = cap_array_caps(text[:cut] + flipped + text[cut:])
    assert c["x0"] == pytest.approx(k)
    assert c["parasitic"]["x0"] == pytest.approx(0.0)
    assert c["vss"] == pytest.approx(24 * UNIT_FF + trim_ff)


def test_units_and_trim_at_a_mim_corner():
    """At the kit's cap high (2.23 fF/um2 on W + 0.245 um) the 5.4 um unit is
    71.06 fF and a 2.96 um trim 23.26 fF; the metal between plates stays."""
    text = (CASES / "cap_array_flat.spice").read_text()
    cut = text.index(".ends")
    extra = ("XCtrim_x0 x0_t vss sky130_fd_pr__cap_mim_m3_1 W=2.96 L=2.96 MF=1 m=1\n"
             "Cw1 x1_t x1_b 1.68f\n")
    c = cap_array_caps(text[:cut] + extra + text[cut:], mim=(2.23, 0.245))
    unit = 2.23 * (5.4 + 0.245) ** 2
    assert unit == pytest.approx(71.061, abs=1e-3)
    assert c["x0"] == pytest.approx(19 * unit)
    assert c["x1"] == pytest.approx(9 * unit + 1.68)
    assert c["parasitic"]["x0"] == pytest.approx(2.23 * (2.96 + 0.245) ** 2)
    typical = cap_array_caps(text[:cut] + extra + text[cut:])
    assert c["parasitic"]["x0"] / typical["parasitic"]["x0"] > c["x0"] / typical["x0"] + 0.03
