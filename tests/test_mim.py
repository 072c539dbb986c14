"""The kit's MIM terms (model/mim.py) against the values in its files."""

import pytest

from model import mim

HEADER = """* ss_cold
.param MC_MM_SWITCH=0
.param corner_factor=1
.include {kit}/continuous/parameters_fet_ss.spice
.include {kit}/continuous/parameters_cap_{cap}.spice
.include {kit}/continuous/models_capacitors.spice
.temp -40
"""


@pytest.mark.parametrize("cap, ca, dw", [("nom", 2.0, 0.15), ("high", 2.23, 0.245), ("low", 1.78, 0.055)])
def test_kit_terms(cap, ca, dw):
    assert mim.terms(cap) == pytest.approx((ca, dw))


def test_unit_and_trims_at_cap_high():
    nom, high = mim.terms("nom"), mim.terms("high")
    assert mim.square(5.4, nom) == pytest.approx(61.605)
    assert mim.square(5.4, high) / mim.square(5.4, nom) == pytest.approx(1.1535, abs=1e-4)
    assert mim.square(2.32, high) / mim.square(2.32, nom) == pytest.approx(1.2024, abs=1e-4)
    assert mim.capacitance(2.0, 8.0, nom) == pytest.approx(2.0 * 2.15 * 8.15)


def test_header_terms(tmp_path):
    h = tmp_path / "header.spice"
    h.write_text(HEADER.format(kit=mim.KIT, cap="high"))
    assert mim.header_terms(str(h)) == pytest.approx((2.23, 0.245))
    h.write_text(HEADER.format(kit=mim.KIT, cap="low").replace("corner_factor=1", "corner_factor=0"))
    assert mim.header_terms(str(h)) == pytest.approx((2.0, 0.15))


@pytest.mark.parametrize("edit, what", [
    (lambda t: t.replace("parameters_cap_high", "parameters_res_high"), "0 parameters_cap files"),
    (lambda t: t + t.splitlines()[4] + "\n", "2 parameters_cap files"),
    (lambda t: t.replace(".param corner_factor=1\n", ""), "corner_factor"),
    (lambda t: t.replace("models_capacitors", "models_resistors"), "models_capacitors"),
])
def test_header_without_one_mim_corner_fails(tmp_path, edit, what):
    h = tmp_path / "header.spice"
    h.write_text(edit(HEADER.format(kit=mim.KIT, cap="high")))
    with pytest.raises(mim.KitError, match=what):
        mim.header_terms(str(h))


def test_garbled_kit_files_fail(tmp_path):
    p = tmp_path / "parameters_cap_high.spice"
    p.write_text(".param sw_cap_mim_ca = {2e-15+corner_factor*2.3e-16}\n")
    with pytest.raises(mim.KitError, match="sw_cap_mim_dw"):
        mim.read_terms(str(p))
    p.write_text(".param sw_cap_mim_ca = {2e-13+corner_factor*0}\n.param sw_cap_mim_dw = {1.5e-07+corner_factor*0}\n")
    with pytest.raises(mim.KitError, match="out of range"):
        mim.read_terms(str(p))
    with pytest.raises(mim.KitError, match="no such file"):
        mim.read_terms(str(tmp_path / "none.spice"))
    with pytest.raises(mim.KitError, match="no MIM corner"):
        mim.terms("typical")


def test_a_model_of_another_form_is_refused(tmp_path):
    text = open(mim.MODEL).read()
    p = tmp_path / "models_capacitors.spice"
    p.write_text(text.replace("{w+sw_cap_mim_dw*1e6}", "{w+2*sw_cap_mim_dw*1e6}", 1))
    with pytest.raises(mim.KitError, match="not ca"):
        mim.check_model(str(p))
    p.write_text(text.replace("sky130_fd_pr__cap_mim_m3_1", "other_cap"))
    with pytest.raises(mim.KitError, match="no .subckt"):
        mim.check_model(str(p))
