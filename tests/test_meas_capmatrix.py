"""meas.capmatrix: the array's capacitance matrix, figures and netlist parasitics."""

import numpy as np
import pytest

from meas import MeasError
from meas.capmatrix import FREQ_HZ, array_figures, netlist_parasitics, read_matrix, read_trims
from meas.testmode import CAPS, PORTS

UNIT = 61.6
UNITS = {k: n for k, n in zip(CAPS, (19, 9, 10, 10, 21, 21, 41, 12, 7, 7, 21, 21, 39, 41, 27, 22, 14, 14))}
IDX = {p: i for i, p in enumerate(PORTS)}
TRIMS = {"x0": 19.3, "y0": 138.1}


def base_matrix():
    """Ports' couplings (fF): each capacitor exactly its units, 5 fF from each
    plate to vss, 3 fF of each plate to the substrate, and the trims of X0
    and Y0 from their top plates to vss."""
    n = len(PORTS)
    c = np.zeros((n, n))

    def couple(a, b, ff):
        c[IDX[a], IDX[b]] += ff
        c[IDX[b], IDX[a]] += ff

    for k in CAPS:
        couple(f"{k}_t", f"{k}_b", UNITS[k] * UNIT)
        couple(f"{k}_t", "vss", 5.0)
        couple(f"{k}_b", "vss", 5.0)
    for k, ff in TRIMS.items():
        couple(f"{k}_t", "vss", ff)
    return c, couple


def full(c, to_sub=3.0):
    """The matrix as read_matrix gives it: each port's total on the diagonal."""
    return c + np.diag(c.sum(axis=1) + to_sub)


def write_rows(folder, c, to_sub=3.0, sign=1.0):
    """The deck's files: row_v_PORT with (f, re, im) of every source's current."""
    w = 2 * np.pi * FREQ_HZ
    for i, p in enumerate(PORTS):
        cur = c[i] * 1e-15 * w * sign
        total = c[i].sum() + to_sub
        cur[i] = -total * 1e-15 * w * sign
        cols = []
        for x in cur:
            cols += [f"{FREQ_HZ:.8e}", "0.0", f"{x:.12e}"]
        (folder / f"row_v_{p}").write_text(" ".join(cols) + "\n")


def test_matrix_known_answer(tmp_path):
    c, couple = base_matrix()
    couple("y1_t", "a_b", 0.2)
    write_rows(tmp_path, c)
    got, ground = read_matrix(tmp_path)
    assert got[IDX["x0_t"], IDX["x0_b"]] == pytest.approx(19 * UNIT, rel=1e-9)
    assert got[IDX["y1_t"], IDX["a_b"]] == pytest.approx(0.2, rel=1e-6)
    assert got[IDX["x0_t"], IDX["x0_t"]] == pytest.approx(19 * UNIT + 8.0 + TRIMS["x0"], rel=1e-9)
    assert ground[IDX["x0_t"]] == pytest.approx(3.0, rel=1e-6)


def test_swapped_sign_fails(tmp_path):
    c, _ = base_matrix()
    write_rows(tmp_path, c, sign=-1.0)
    with pytest.raises(MeasError):
        read_matrix(tmp_path)


def test_missing_garbled_and_wrong_source(tmp_path):
    c, _ = base_matrix()
    write_rows(tmp_path, c)
    (tmp_path / "row_v_y0_b").unlink()
    with pytest.raises(MeasError, match="no such file"):
        read_matrix(tmp_path)
    write_rows(tmp_path, c)
    (tmp_path / "row_v_a_t").write_text("1e6 0 nan-ish\n")
    with pytest.raises(MeasError):
        read_matrix(tmp_path)
    write_rows(tmp_path, c)
    # the run of b_t drove c_t: its row is c_t's
    (tmp_path / "row_v_b_t").write_text((tmp_path / "row_v_c_t").read_text())
    with pytest.raises(MeasError, match="symmetric"):
        read_matrix(tmp_path)


def test_ratio_error_and_its_worst_in_both_orders():
    for big, small in (("x1", "y2a"), ("y2a", "x1")):
        c, couple = base_matrix()
        couple(f"{big}_t", f"{big}_b", UNITS[big] * UNIT * 0.001)      # +0.1%
        couple(f"{small}_t", f"{small}_b", -UNITS[small] * UNIT * 0.0004)
        f = array_figures(full(c), UNITS, TRIMS)
        mean = (sum(UNITS.values()) * UNIT + UNITS[big] * UNIT * 0.001
                - UNITS[small] * UNIT * 0.0004) / sum(UNITS.values())
        assert f[f"{big}_ratio_pct"] == pytest.approx(100 * (UNIT * 1.001 / mean - 1), rel=1e-6)
        assert f[f"{big}_ratio_pct"] > 0.09
        assert f[f"{small}_ratio_pct"] < -0.03
        assert f["ratio_err_pct"] == pytest.approx(abs(f[f"{big}_ratio_pct"]))


def test_signal_coupling_and_its_worst_in_both_orders():
    for first, second in ((0.2, 0.1), (0.1, 0.2)):
        c, couple = base_matrix()
        couple("y1_t", "a_b", first)
        couple("x3a_t", "c_b", second)
        f = array_figures(full(c), UNITS, TRIMS)
        assert f["y1_top_sig_ff"] == pytest.approx(first)
        assert f["x3a_top_sig_ff"] == pytest.approx(second)
        assert f["signal_ff"] == pytest.approx(0.2)
        assert f["top_top_ff"] == pytest.approx(0.0)
        assert f["b_top_sig_ff"] == pytest.approx(0.0)


def test_top_to_top_is_a_signal_too():
    # a floating top plate follows vin: D's top (vg1) takes both of these
    for first, second in ((0.12, 0.05), (0.05, 0.12)):
        c, couple = base_matrix()
        couple("d_t", "e_t", first)
        couple("d_t", "x1_b", 0.06)
        couple("b_t", "y0_t", second)
        f = array_figures(full(c), UNITS, TRIMS)
        assert f["d_top_top_ff"] == pytest.approx(first)
        assert f["d_top_bot_ff"] == pytest.approx(0.06)
        assert f["d_top_sig_ff"] == pytest.approx(first + 0.06)
        assert f["y0_top_sig_ff"] == pytest.approx(second)
        assert f["top_top_ff"] == pytest.approx(max(first, second))
        assert f["signal_ff"] == pytest.approx(max(first + 0.06, second))


def test_pctsc_bottom_counts_as_signal_victim():
    c, couple = base_matrix()
    couple("y0_b", "x1_b", 0.3)
    couple("a_b", "x1_b", 0.9)                      # between TSI bottoms: no victim
    f = array_figures(full(c), UNITS, TRIMS)
    assert f["signal_ff"] == pytest.approx(0.3)
    c, couple = base_matrix()
    couple("x0_b", "c_t", 0.2)                      # another top plate as well
    couple("x0_b", "a_b", 0.1)
    f = array_figures(full(c), UNITS, TRIMS)
    assert f["x0_bot_sig_ff"] == pytest.approx(0.3)
    assert f["signal_ff"] == pytest.approx(0.3)


def test_pctsc_ct_leaves_the_trim_out():
    c, couple = base_matrix()
    couple("y0_t", "a_t", 20.0)
    f = array_figures(full(c), UNITS, TRIMS)
    assert f["x0_top_ff"] == pytest.approx(8.0)
    assert f["y0_top_ff"] == pytest.approx(28.0)
    assert f["x0_trim_ff"] == pytest.approx(19.3)
    assert f["pctsc_ct_pct"] == pytest.approx(100 * 28.0 / (41 * UNIT))
    # a trim that reads twice its value leaves its excess on the wiring
    f = array_figures(full(c), UNITS, dict(TRIMS, x0=9.65))
    assert f["x0_top_ff"] == pytest.approx(8.0 + 9.65)
    # nor is a trim a unit: the ratios hold
    assert f["ratio_err_pct"] == pytest.approx(0.0, abs=1e-9)
    with pytest.raises(MeasError, match="no trim"):
        array_figures(full(c), UNITS, {"x0": 19.3})


def write_trims(folder, ff, sign=1.0):
    w = 2 * np.pi * FREQ_HZ
    cols = []
    for x in ff:
        cols += [f"{FREQ_HZ:.8e}", "0.0", f"{-x * 1e-15 * w * sign:.12e}"]
    (folder / "trims").write_text(" ".join(cols) + "\n")


def test_trims_known_answer_and_bad_files(tmp_path):
    write_trims(tmp_path, (19.34, 138.11))
    assert read_trims(tmp_path) == pytest.approx({"x0": 19.34, "y0": 138.11})
    write_trims(tmp_path, (19.34, 138.11), sign=-1.0)
    with pytest.raises(MeasError, match="not a capacitance"):
        read_trims(tmp_path)
    (tmp_path / "trims").write_text("1e6 0 -1e-7\n")
    with pytest.raises(MeasError, match="columns"):
        read_trims(tmp_path)
    (tmp_path / "trims").write_text("1e6 0 x 1e6 0 -1e-7\n")
    with pytest.raises(MeasError, match="not a number"):
        read_trims(tmp_path)
    (tmp_path / "trims").unlink()
    with pytest.raises(MeasError, match="no such file"):
        read_trims(tmp_path)


def test_figures_refuse_a_capacitor_without_units():
    c, _ = base_matrix()
    with pytest.raises(MeasError):
        array_figures(full(c), dict(UNITS, e=0), TRIMS)
    c[IDX["e_t"], IDX["e_b"]] = c[IDX["e_b"], IDX["e_t"]] = 0.0
    with pytest.raises(MeasError):
        array_figures(full(c), UNITS, TRIMS)


def netlist(extra=""):
    ports = " ".join(PORTS)
    lines = [f".subckt cap_array {ports}"]
    n = 0
    for k in CAPS:
        for _ in range(2 if k != "x0" else 3):
            lines.append(f"X{n} {k}_t {k}_b sky130_fd_pr__cap_mim_m3_1 l=5.4 w=5.4")
            n += 1
    lines.append(f"X{n} vss vss sky130_fd_pr__cap_mim_m3_1 l=5.4 w=5.4")
    lines += ["C1 x0_t x0_b 1.5f", "C2 x0_t untied_substrate 4f", "C3 x0_t y0_t 2.0e-15",
              "C4 x0_b a_b 0.5f", "C5 vss x0_b 3f", extra,
              "Rsubstrate untied_substrate 0 1m", ".ends cap_array"]
    return "\n".join(lines) + "\n"


def test_netlist_parasitics_known_answer():
    p = netlist()
    out = netlist_parasitics(p)
    unit = (5.4 + 0.15) ** 2 * 2.0
    x0 = out["x0"]
    assert x0["units"] == 3
    assert x0["mim_ff"] == pytest.approx(3 * unit)
    assert x0["c_ff"] == pytest.approx(3 * unit + 1.5)
    assert x0["top_ff"] == pytest.approx(6.0)
    assert x0["top_signal_ff"] == pytest.approx(2.0)
    assert x0["bot_ff"] == pytest.approx(3.5)
    assert x0["bot_signal_ff"] == pytest.approx(0.5)
    assert out["y0"]["top_signal_ff"] == pytest.approx(2.0)
    assert x0["top_top_ff"] == pytest.approx(2.0)
    assert out["a"]["bot_signal_ff"] == pytest.approx(0.5)
    assert x0["trim_ff"] == 0.0


def test_netlist_parasitics_takes_the_trim_apart():
    trim = "X90 x0_t vss sky130_fd_pr__cap_mim_m3_1 l=2.96 w=2.96\nC9 x0_t vss 1.25f"
    x0 = netlist_parasitics(netlist(trim))["x0"]
    assert x0["trim_ff"] == pytest.approx(2.0 * 3.11 ** 2)
    assert x0["units"] == 3
    assert x0["top_ff"] == pytest.approx(6.0 + 1.25)
    assert x0["top_signal_ff"] == pytest.approx(2.0)


def test_netlist_parasitics_refuses_broken_netlists():
    with pytest.raises(MeasError, match="no port"):
        netlist_parasitics(netlist("C9 x1_t net_1_2_m4 0.1f"))
    with pytest.raises(MeasError, match="one capacitor"):
        netlist_parasitics(netlist("X99 x1_t a_b sky130_fd_pr__cap_mim_m3_1 l=5.4 w=5.4"))
    with pytest.raises(MeasError, match="only a PCTSC"):
        netlist_parasitics(netlist("X99 x1_t vss sky130_fd_pr__cap_mim_m3_1 l=3 w=3"))
    with pytest.raises(MeasError):
        netlist_parasitics(netlist().replace("cap_array", "other"))
    with pytest.raises(MeasError, match="no units"):
        netlist_parasitics("\n".join(line for line in netlist().splitlines()
                                     if not line.startswith("X") or " e_t " not in line))
