"""Design calculation and ideal charge calculation against H(z)."""

import copy
import json
import os
import subprocess

import numpy as np
import pytest

from model import charge, design, hz

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


@pytest.fixture(scope="module")
def counts_file():
    with open(os.path.join(ROOT, "model", "counts.json")) as fh:
        return json.load(fh)


@pytest.fixture(scope="module")
def counts(counts_file):
    return counts_file["counts"]


@pytest.fixture(scope="module")
def ct(counts_file):
    return {k: v["total"] for k, v in counts_file["ct_ff"].items()}


@pytest.fixture(scope="module")
def unit(counts_file):
    return counts_file["unit_ff"]


@pytest.fixture(scope="module")
def table():
    subprocess.run(["make", "-s", "phases"], cwd=ROOT, check=True)
    return charge.read_table()


def test_h_facts():
    fp, gp = hz.peak()
    assert abs(fp - 208.6e3) < 0.2e3
    assert abs(gp - 10.493) < 0.005
    assert 20 * np.log10(abs(hz.response(hz.NOTCH_HZ))) < -60
    # gain at 420 / 425 / 430 kHz
    g = 20 * np.log10(np.abs(hz.response([420e3, 425e3, 430e3])))
    assert np.allclose(g, [-24.5, -35.4, -32.3], atol=0.05)
    r, f0, q = hz.pole_facts()
    assert abs(r - 0.7903) < 1e-4 and abs(f0 - 224.3e3) < 0.1e3 and abs(q - 1.559) < 1e-3


def test_polyphase_matches_reference():
    a, b = hz.polyphase()
    assert np.allclose(b, [-0.224145, 0.390064], atol=1e-6)
    assert np.allclose(a, [1, -0.131113, 0.337049, -0.207562, -0.373823, -0.624551], atol=1e-6)
    # the polyphase form is the same function
    f = np.array([50e3, 209e3, 427e3, 700e3])
    Zi = np.exp(-2j * np.pi * f / hz.FS_IN)
    hb = np.polyval(a[::-1], Zi) / (1 + b[0] * Zi ** 2 + b[1] * Zi ** 4)
    assert np.allclose(hb, hz.response(f), rtol=1e-9)


def test_ratios_match_architecture_table():
    r = design.scaled_ratios()
    plan = dict(X0=2.0269, X1=1, X2=1.2508, X3=2.4725, D=2.5992, C=3.0480, E=1.5945,
                Y0=5.6918, Y1=1.6497, Y2=1, Y3=3.0422, A=5.6791, B=5.7121)
    for k, v in plan.items():
        assert abs(r[k] - v) < 2e-4, k


def test_ratios_give_h():
    c = design.loop_ratios()
    f = np.array([100e3, 209e3, 300e3, 427e3])
    t1, _ = design.transfer(f, c)
    assert np.allclose(t1, hz.response(f), rtol=1e-9, atol=1e-12)
    # scaled ratios still give V1 = H(z) and equal peak swing at V1 and V2
    s = design.scaled_ratios()
    t1s, t2s = design.transfer(np.linspace(1e3, 479e3, 4000), s)
    assert np.allclose(np.abs(t1s), np.abs(hz.response(np.linspace(1e3, 479e3, 4000))), rtol=1e-6)
    assert abs(np.abs(t1s).max() / np.abs(t2s).max() - 1) < 1e-3


def test_counts_meet_targets_with_ct(counts, counts_file, ct, unit):
    """The PCTSCs deliver K^2/(K + Ct): the counts meet the targets with the
    Ct that they were searched with."""
    fp, gp, rej = design.figures(design.effective(counts, ct, unit))
    f0, g0 = hz.peak()
    assert abs(fp / f0 - 1) < 0.002
    assert abs(gp - g0) < 0.05
    assert rej >= 55
    wiring = counts_file["dummy_wiring_units"]
    assert design.total_units(counts, wiring) == counts_file["total_units"] <= 800
    assert counts_file["total_units"] % 2 == 0
    assert counts_file["dummy_E"] >= 0


def test_notch_with_ct_off_by_half(counts, counts_file, unit):
    """The wiring part of Ct (array, route, switch; the trim is a drawn MIM
    of known value) at 0.5x and 1.5x of its extracted value, both PCTSCs
    together: the rejection must stay well above 35 dB."""
    parts = counts_file["ct_ff"]
    for scale in (0.5, 1.5):
        ct = {k: parts[k]["trim"] + scale * (parts[k]["total"] - parts[k]["trim"]) for k in design.PCTSC}
        rej = design.figures(design.effective(counts, ct, unit))[2]
        assert rej >= 50, scale


@pytest.mark.parametrize("cap", ("nom",) + design.MIM_CORNERS)
def test_counts_hold_the_band(counts, counts_file, unit, cap):
    """At typical and at the kit's two MIM corners (units and trims each at
    its own area and edge, the wiring fixed), T1 stays within 0.2 dB
    (typical) or 0.3 dB (corners) of H(z) over the whole input band, the
    peak within 0.2% and 0.05 dB, and the notch deep; and counts.json
    reports these figures."""
    fig = design.corner_figures(counts, counts_file["ct_ff"], unit)[cap]
    f0, g0 = hz.peak()
    assert fig["band_db"] <= (0.2 if cap == "nom" else 0.3)
    assert abs(fig["peak_hz"] / f0 - 1) < 0.002 and abs(fig["peak_db"] - g0) < 0.05
    assert fig["notch_rej_db"] >= (80 if cap == "nom" else 60)
    told = counts_file["with_ct"] if cap == "nom" else counts_file["mim_corners"][f"cap_{cap}"]
    # the file's Ct is rounded to 0.01 fF, which moves a near-exact null
    for q, tol in (("band_db", 0.001), ("band_deg", 0.01), ("notch_rej_db", 0.5 if cap == "nom" else 0.05)):
        assert told[q] == pytest.approx(fig[q], abs=tol), q
    # the same on a 1 kHz grid of every input frequency, 0 to 960 kHz
    wiring = {k: counts_file["ct_ff"][k]["total"] - counts_file["ct_ff"][k]["trim"] for k in design.PCTSC}
    trim = {k: counts_file["ct_ff"][k]["trim"] for k in design.PCTSC}
    ct, u = design.at_corner(wiring, trim, unit, cap)
    f = np.arange(0, 960e3 + 1, 1e3)
    h = hz.response(f)
    held = np.abs(h) >= np.abs(h).max() / 10
    assert 25e3 <= f[held][0] <= 27e3 and f[held][-1] == 960e3
    t1 = design.transfer(f[held], design.effective(counts, ct, u))[0]
    assert np.abs(20 * np.log10(np.abs(t1 / h[held]))).max() == pytest.approx(fig["band_db"], abs=1e-3)


def test_band_error_of_the_counts_before_the_band_search():
    """The counts searched on the peak, notch and two tones alone (with the
    extracted unit) fall 2.8 dB short of H(z) near 740 kHz, where the
    mirrored poles of the polyphase loop sit, and the notch is 66 dB at
    typical, 58.9 dB at cap high and 73 dB at cap low."""
    old = dict(X0=19, X1=9, X2=9, X3=22, D=22, C=27, E=14, Y0=42, Y1=10, Y2=7, Y3=21, A=39, B=41)
    parts = {"X0": {"trim": 12.2, "total": 39.68}, "Y0": {"trim": 121.37, "total": 183.1}}
    fig = design.corner_figures(old, parts, 63.282)
    assert fig["nom"]["band_db"] == pytest.approx(2.86, abs=0.01)
    assert fig["nom"]["notch_rej_db"] == pytest.approx(66.06, abs=0.05)
    assert fig["high"]["notch_rej_db"] == pytest.approx(58.87, abs=0.05)
    assert fig["low"]["notch_rej_db"] == pytest.approx(73.12, abs=0.05)
    t1 = design.transfer(751e3, design.effective(old, {k: parts[k]["total"] for k in parts}, 63.282))[0]
    assert 20 * np.log10(abs(t1 / hz.response(751e3))) == pytest.approx(-2.78, abs=0.01)


def test_h_meets_its_own_band():
    db, deg = design.band_errors(design.loop_ratios())
    assert db < 1e-9 and deg < 1e-7
    f = design.BAND_HZ
    assert f[0] == 26e3 and f[-1] == 960e3
    assert {390e3, 473e3} <= set(f) and not {391e3, 472e3} & set(f)


def test_the_calculation_takes_the_extracted_unit_and_the_kit_edge(counts_file, unit):
    """One unit is the extraction's c_ff over its units (MIM and the metal
    between the plates); at a MIM corner the units and trims each take the
    kit's ca (W + dw)^2 at their own side, the metal between the plates
    stays, and so does the wiring."""
    with open(design.ARRAY_EXTRACTED) as fh:
        caps = json.load(fh)["caps"]
    assert unit == pytest.approx(sum(c["c_ff"] for c in caps.values()) / sum(c["units"] for c in caps.values()),
                                 abs=1e-3)
    assert design.read_unit() == pytest.approx(unit, abs=1e-3)
    assert 62.5 < unit < 64.5 and unit - design.UNIT_FF > 1.0
    # the kit's terms: 2.0, 2.23, 1.78 fF/um2 on W + 0.15, 0.245, 0.055 um
    assert design.kit_terms("nom") == pytest.approx((2.0, 0.15))
    assert design.kit_terms("high") == pytest.approx((2.23, 0.245))
    assert design.kit_terms("low") == pytest.approx((1.78, 0.055))
    # at cap high a 5.4 um unit's MIM is x1.154, a 2.32 um trim x1.202, a 7.64 um one x1.142
    for side, ratio in ((2.32, 1.2024), (7.64, 1.1424)):
        typ = design.trim_ff_of(side)
        assert design.trim_at(typ, "high") / typ == pytest.approx(ratio, abs=1e-4)
    mim = design.trim_ff_of(5.4)
    assert design.unit_at(unit, "high") - unit == pytest.approx(mim * 0.1535, abs=0.01)
    assert design.unit_at(unit, "low") - unit == pytest.approx(mim * -0.1402, abs=0.01)
    # the counts file's figures at each corner are on these values
    fig = design.corner_figures(counts_file["counts"], counts_file["ct_ff"], unit)
    for cap in ("nom",) + design.MIM_CORNERS:
        assert fig[cap]["unit_ff"] == pytest.approx(design.unit_at(unit, cap))
        for k in design.PCTSC:
            p = counts_file["ct_ff"][k]
            assert fig[cap]["ct_ff"][k] == pytest.approx(p["total"] - p["trim"] + design.trim_at(p["trim"], cap))
    # a typical unit of bare MIM would leave the trims 20 dB short of a null
    off = design.corner_figures(counts_file["counts"], counts_file["ct_ff"], design.UNIT_FF)["nom"]
    assert off["notch_rej_db"] < fig["nom"]["notch_rej_db"] - 20


def test_extracted_unit_refuses_a_garbled_file(tmp_path):
    p = tmp_path / "array_extracted.json"
    p.write_text(json.dumps({"caps": {"x0": {"c_ff": 1200.0}}}))
    with pytest.raises(ValueError, match="c_ff and units"):
        design.read_unit(str(p))
    caps = {k: {"c_ff": 2 * 63.0 * n, "units": n} for k, n in zip(design.GEN.KEYS, range(1, 19))}
    p.write_text(json.dumps({"caps": caps}))
    with pytest.raises(ValueError, match="a unit of 126"):
        design.read_unit(str(p))
    with pytest.raises(ValueError, match="array-parasitics"):
        design.read_unit(str(tmp_path / "none.json"))


def test_trims_null_the_notch(counts, unit):
    wiring = {"X0": 20.0, "Y0": 45.0}
    trim = design.trims(counts, wiring, unit)
    ct = {k: wiring[k] + trim[k] for k in design.PCTSC}
    assert design.figures(design.effective(counts, ct, unit))[2] > 120
    # the two trims exchanged leave a shallow notch
    swapped = {"X0": wiring["X0"] + trim["Y0"], "Y0": wiring["Y0"] + trim["X0"]}
    assert design.figures(design.effective(counts, swapped, unit))[2] < 60


def test_trim_takes_up_the_wiring(counts, unit):
    """More wiring on one top plate needs as much less trim there, and no
    change on the other."""
    a = design.trims(counts, {"X0": 20.0, "Y0": 45.0}, unit)
    b = design.trims(counts, {"X0": 25.0, "Y0": 45.0}, unit)
    assert b["X0"] == pytest.approx(a["X0"] - 5.0, abs=1e-9)
    assert b["Y0"] == pytest.approx(a["Y0"], abs=1e-9)


def test_trim_side():
    assert design.trim_ff_of(2.0) == pytest.approx(9.245)
    assert design.trim_side(design.trim_ff_of(3.0)) == 3.0
    assert design.trim_side(50.0) == pytest.approx(4.85, abs=0.006)


def test_counts_file_is_current(counts_file, counts):
    """The committed counts and Ct are what the design calculation gives
    from the top level's switches and routes today."""
    got, parts, sides, source, unit, dummy_wiring = design.design_counts(9, 7)
    assert got == counts
    assert counts_file["dummy_wiring_units"] == pytest.approx(dummy_wiring, abs=6e-4)
    assert counts_file["dummy_E"] == design.balance_dummy(counts, dummy_wiring)
    assert counts_file["unit_ff"] == pytest.approx(unit, abs=6e-4)
    assert sides == counts_file["trim_side_um"]
    for k in design.PCTSC:
        for q, v in parts[k].items():
            assert counts_file["ct_ff"][k][q] == pytest.approx(v, abs=0.006), (k, q)
    assert counts_file["ct_source"] == source


def test_dummy_balances_vin_with_the_bottom_wiring(counts_file, unit):
    """vin carries the same capacitance just before both kinds of instant,
    units and extracted bottom-plate wiring together, to within a unit."""
    with open(design.ARRAY_EXTRACTED) as fh:
        caps = json.load(fh)["caps"]
    assert caps["dm"]["units"] == counts_file["dummy_E"]
    side = lambda groups: sum(np.mean([caps[k]["c_ff"] + caps[k]["bot_ff"] for k in g]) for g in groups)
    assert abs(side(design.VIN_AT_O) - side(design.VIN_AT_E)) <= unit
    # on the units alone the dummy would be wrong by the wiring
    assert counts_file["dummy_E"] - design.balance_dummy(counts_file["counts"]) == pytest.approx(
        counts_file["dummy_wiring_units"], abs=1.0)


def test_balance_dummy_keeps_the_units_even(tmp_path):
    c = dict(X0=21, X1=9, X2=11, X3=21, D=23, C=29, E=15, Y0=40, Y1=11, Y2=7, Y3=19, A=39, B=41)
    assert design.balance_dummy(c) == 19 and design.total_units(c) == 363
    # the other counts draw 344 units, so the dummy takes the even count
    # nearest the balance: 19 - 6.1 = 12.9 gives 12, and 356 units
    assert design.balance_dummy(c, -6.1) == 12 and design.total_units(c, -6.1) == 356
    assert design.balance_dummy(c, -4.9) == 14 and design.balance_dummy(c, -8.2) == 10
    with pytest.raises(ValueError, match="move the dummy"):
        design.balance_dummy(c, -22.0)
    p = tmp_path / "array_extracted.json"
    p.write_text(json.dumps({"caps": {k: {"bot_ff": 100.0} for k in design.GEN.KEYS if k != "dm"}}))
    with pytest.raises(ValueError, match="bot_ff"):
        design.vin_wiring(str(p))
    p.write_text(json.dumps({"caps": {k: {"bot_ff": 100.0 if k != "dm" else 126.0} for k in design.GEN.KEYS}}))
    assert design.dummy_wiring_units(63.0, str(p)) == pytest.approx(-2.0)


def test_search_needs_the_extracted_array(tmp_path, counts):
    with pytest.raises(ValueError, match="array-parasitics"):
        design.array_top_plate(counts, extracted=str(tmp_path / "none.json"))


def test_search_without_wiring_meets_the_targets():
    """With no wiring at all the search still finds drawable trims. Over
    the MIM corners the null then moves only with the trims' edge, which is
    a larger share of a trim than of a unit."""
    c = design.search_counts(9, 7, None)
    trim = design.trims(c, {k: 0.0 for k in design.PCTSC}, design.UNIT_FF)
    assert all(design.TRIM_MIN_FF <= trim[k] <= design.TRIM_MAX_FF for k in design.PCTSC)
    parts = {k: {"trim": float(trim[k]), "total": float(trim[k])} for k in design.PCTSC}
    fig = design.corner_figures(c, parts, design.UNIT_FF)
    assert fig["nom"]["notch_rej_db"] > 120
    for cap in design.MIM_CORNERS:
        assert 80 < fig[cap]["notch_rej_db"] < 120, cap
        assert fig[cap]["band_db"] <= 0.3


def test_k_eff():
    c = design.effective({"X0": 19, "Y0": 41, "X1": 9}, {"X0": 63.0, "Y0": 0.0}, 63.0)
    assert c["X0"] == pytest.approx(19 * 19 / 20)
    assert c["Y0"] == pytest.approx(41) and c["X1"] == 9


def test_ct_parts_from_the_top_level(counts):
    parts = design.top_level_parts()
    assert set(parts) == {"X0", "Y0"}
    for length, wn, wp in parts.values():
        assert 0 < length <= 100 and wn >= 0.84 and wp >= 0.84
    # 30 um of 0.3 um metal 4: 0.0758 fF of area, 2.223 fF of fringe
    assert design.wire_m4_ff(30) == pytest.approx(2.299, abs=1e-3)


def test_ct_reads_the_extracted_array(tmp_path, counts):
    p = tmp_path / "array_extracted.json"
    p.write_text(json.dumps({"caps": {"x0": {"top_ff": 20.0}, "y0": {"top_ff": 33.0},
                                      "x1": {"top_ff": 18.0}}}))
    parts, source = design.top_plate_parasitics(counts, extracted=str(p))
    ours, _ = design.top_plate_parasitics(counts)
    assert parts["X0"]["array"] == 20.0 and parts["Y0"]["array"] == 33.0
    assert source.endswith("array_extracted.json")
    for k in design.PCTSC:
        assert parts[k]["total"] - parts[k]["array"] == pytest.approx(ours[k]["total"] - ours[k]["array"])
    p.write_text(json.dumps({"caps": {"x0": {"top_ff": 20.0}}}))
    with pytest.raises(ValueError, match="y0"):
        design.top_plate_parasitics(counts, extracted=str(p))


def test_ct_agrees_with_the_simulated_netlist(tmp_path, counts_file):
    """The route, switch and trim parts of the Ct that the counts allow for
    are what ngspice finds on the top-plate nets of the whole netlist at
    typical (the test-mode bench's own measurement), to 1%. The schematic
    array adds no wiring there; that part comes from the extraction."""
    import sys
    sys.path.insert(0, os.path.join(ROOT, "benches"))
    import testmode
    (tmp_path / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    header = tmp_path / "header.spice"
    header.write_text(f".lib {os.environ['PDK_ROOT']}/sky130A/libs.tech/combined/sky130.lib.spice tt\n"
                      ".temp 27\n.param vdd=1.8\n")
    cells = tmp_path / "cells.spice"
    cells.write_text("".join(open(os.path.join(ROOT, "netlist", f"{c}.spice")).read()
                             for c in ("tg", "phdrv", "cap_array", "ota", "bias")))
    got = testmode.top_plate_cts(tmp_path, str(header), str(cells), 1.8)
    for k in design.PCTSC:
        parts = counts_file["ct_ff"][k]
        assert got[k.lower()] == pytest.approx(parts["route"] + parts["switch"] + parts["trim"], rel=0.01), k


def test_ct_refuses_a_top_level_without_its_route(tmp_path):
    text = open(design.TOP_NETLIST).read()
    p = tmp_path / "bagdec.spice"
    p.write_text("\n".join(l for l in text.splitlines() if not l.startswith("xrt_y0")))
    with pytest.raises(ValueError, match="xrt_y0"):
        design.top_level_parts(str(p))


def test_a_wrong_count_moves_the_figures(counts):
    bad = dict(counts)
    bad["C"] += 3                      # about 11% on C moves the poles
    fp, _, _ = design.figures(bad)
    assert abs(fp / hz.peak()[0] - 1) > 0.002


def test_phase_table_reads(table):
    rows, osel = table
    assert set(rows) == {"normal"} | {f"test{b}" for b in range(8)}
    assert all(len(r) == 32 for r in rows.values())
    assert osel["test0"][0] == 1 and osel["test4"][0] == 0 and osel["normal"][0] == 0


def test_garbled_table_fails(tmp_path):
    p = tmp_path / "t.txt"
    p.write_text("normal 0 0101 0\n")
    with pytest.raises(ValueError):
        charge.read_table(str(p))


def test_charge_model_gives_h(counts, table, ct, unit):
    """The phase table's charge calculation, with Ct on the PCTSCs' floating
    top plates, gives the counts' own response with K_eff = K^2/(K + Ct)."""
    rows, _ = table
    net = charge.Network(counts, parasitic={f"{k.lower()}_t": ct[k] / unit for k in design.PCTSC})
    for f in (100e3, 209e3, 300e3, 751e3):
        g1, _ = charge.tone_gain(net, rows["normal"], f)
        # one input period of flat delay: the read at the end of E follows
        # the newest input instant by 1/1.92 MHz
        expect = design.transfer(f, design.effective(counts, ct, unit))[0] * np.exp(-2j * np.pi * f / hz.FS_IN)
        assert abs(g1 / expect - 1) < 1e-6, f
        # and within the band's 0.2 dB of H(z) itself
        assert abs(20 * np.log10(abs(g1) / abs(hz.response(f)))) < design.BAND_TOL_DB["nom"]


def test_charge_model_ignores_a_tsi_top_plate_parasitic(counts, table, ct, unit):
    """A TSI's top plate floats for a slot before its bottom plate opens, so
    its parasitic's charge follows vin for that slot; bottom-plate sampling
    must still deliver the charge of the top switch's instant, so the
    parasitic's charge must go into the virtual ground with the plate.
    Dropping it took the notch of the extracted array from 98 to 43 dB."""
    rows, _ = table
    pctsc = {f"{k.lower()}_t": ct[k] / unit for k in design.PCTSC}
    clean = charge.Network(counts, parasitic=pctsc)
    loaded = charge.Network(counts, parasitic=dict(pctsc, x1_t=3.0, y3a_t=4.0, a_t=3.5))
    for f in (209e3, hz.NOTCH_HZ, 751e3):
        g_clean, _ = charge.tone_gain(clean, rows["normal"], f)
        g_loaded, _ = charge.tone_gain(loaded, rows["normal"], f)
        assert abs(g_loaded - g_clean) < 1e-6 * abs(charge.tone_gain(clean, rows["normal"], 209e3)[0]), f


def test_charge_model_branch_signs(counts, table):
    rows, osel = table
    net = charge.Network(counts)
    expect = charge.expected_test_gains(counts)
    assert [np.sign(e) for e in expect] == [-1, 1, 1, 1, 1, -1, -1, -1]
    for b in range(8):
        g1, g2 = charge.dc_gains(net, rows[f"test{b}"])
        got = g2 if b < 4 else g1          # X branches read at V2, Y at V1
        assert osel[f"test{b}"][0] == (1 if b < 4 else 0)
        assert abs(got / expect[b] - 1) < 1e-6, b


def test_charge_model_catches_a_pctsc_wired_as_tsi(counts, table):
    rows, _ = table
    net = charge.Network(counts)
    # X0's capacitor switched as a TSI on the PCTSC's phases: top on agnd and
    # bottom on vin while gv is high, then bottom on agnd and top on vg1
    net.switches = [s for s in net.switches if not s[0].startswith("x0_")] + [
        ("x0_gv", "x0_t", "agnd"), ("x0_gv", "x0_b", "vin"),
        ("x0_gd", "x0_b", "agnd"), ("x0_gd", "x0_t", "vg1")]
    g1, g2 = charge.dc_gains(net, rows["test0"])
    expect = charge.expected_test_gains(counts)[0]
    assert np.sign(g2) == -np.sign(expect)          # the sign has flipped
    assert abs(g2 / expect - 1) > 1.9               # about 200% off


def test_charge_model_catches_a_swapped_slot(counts, table):
    rows, _ = table
    bad = copy.deepcopy(rows["normal"])
    # the X3 pair delivers one period early (a and b exchange delivery periods)
    for r in bad:
        r["x3a_d"], r["x3b_d"] = r["x3b_d"], r["x3a_d"]
    net = charge.Network(counts)
    g, _ = charge.tone_gain(net, bad, 209e3)
    assert abs(20 * np.log10(abs(g) / abs(hz.response(209e3)))) > 0.5


def test_short_is_found(counts, table):
    rows, _ = table
    bad = copy.deepcopy(rows["normal"])
    bad[3]["x1_te"] = 1                 # x1 top on agnd while x1_d holds it on vg1
    net = charge.Network(counts)
    with pytest.raises(ValueError, match="short"):
        net.run(bad, lambda t: 0.0, 1)


def test_test_mode_y0_moves_v1_within_a_period(counts, table):
    """With only Y0 switching, V1 is not a steady level (A delivers in O,
    Y0 in E), but it settles to +Y0/A by slot 12, where the output tracks."""
    rows, _ = table
    net = charge.Network(counts)
    tr = []
    net.run(rows["test4"], lambda t: 0.1, 40, trace=tr)
    v1 = np.array([x[1] for x in tr[-16:]]) / 0.1    # slot ends 0..15 of the last period
    g = counts["Y0"] / counts["A"]
    assert abs(v1[5] - g) > 0.3 * g                 # in O it sits far from the final value
    assert np.allclose(v1[11:], g, rtol=1e-6)       # slots 12-15: settled


def test_no_vin_or_agnd_switch_closes_in_the_slot_before_an_instant(counts, table):
    """Nothing reconnects to vin or agnd in the slot before an instant."""
    rows, _ = table
    r = rows["normal"]
    net = charge.Network(counts)
    to_fixed = {b for b, _, n in net.switches if n in ("vin", "agnd")}
    for s in range(32):
        if (s + 1) % 8 != 0:             # slots 7, 15, 23, 31 lie before an instant
            continue
        rising = {b for b in to_fixed if r[s][b] and not r[s - 1][b]}
        assert not rising, (s, rising)


def test_vin_sees_equal_capacitance_at_both_instants(counts, table):
    """vin carries the same capacitance just before both kinds of instant."""
    rows, _ = table
    r = rows["normal"]
    net = charge.Network(counts)
    seen = []
    for s in (7, 15, 23, 31):           # the last slot before each instant
        att = net.attach(r[s])
        c = sum(u for name, (t, b, u) in net.caps.items()
                if att.get(t) == "vin" or att.get(b) == "vin")
        seen.append(c)
    assert len(set(seen)) == 1, seen
