"""scripts/gen_bench_params.py: counts and switch widths for the block benches."""

import importlib.util
import json
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("gen_bench_params", ROOT / "scripts" / "gen_bench_params.py")
gen = importlib.util.module_from_spec(spec)
spec.loader.exec_module(gen)

TOP = """.subckt bagdec vin vout
xbx0  x0_t  x0_b  vin agnd vg1 s_x0_f s_x0_f_b
+ s_x0_gf s_x0_gf_b vdd vss pctsc wnf=2.4 wpf=0.84 wnv=13.98 wpv=27.96 wng=7.2 wpg=14.4
{tsi}
xloop vg1 v1 vg2 v2 loop
+ wna=31.2 wpa=62.4 wnc=21.6 wpc=43.2
.ends bagdec
"""


def top(**over):
    lines = []
    for inst, (suffix, keys) in gen.SWITCHES.items():
        if inst in ("xbx0",):
            continue
        if keys == gen.PCTSC:
            lines.append(f"{inst} a b pctsc wnf=5.0 wpf=0.84 wnv=29.7 wpv=59.4 wng=15.6 wpg=31.2")
        elif keys == gen.TSI:
            lines.append(f"{inst} a b tsi wnt={over.get(inst, '2.76')} wpt=0.84 wnl=7.68 wpl=15.36"
                         " wnd=1.8 wpd=3.6")
        else:
            lines.append(f"{inst} a b tg wn=7.02 wp=14.04")
    return TOP.format(tsi="\n".join(lines))


def test_committed_include_is_current():
    r = subprocess.run([sys.executable, str(ROOT / "scripts" / "gen_bench_params.py"), "--check"],
                       capture_output=True, text=True)
    assert r.returncode == 0, r.stderr


def test_widths_and_counts_read():
    w = gen.width_params(top(xbx1="2.2"))
    assert w["wnv_x0"] == 13.98 and w["wnf_x0"] == 2.4 and w["wpf_y0"] == 0.84
    assert w["wnt_x1"] == 2.2 and w["wpd_x1"] == 3.6 and w["wn_dmv"] == 7.02
    assert w["wn_a"] == 31.2 and w["wp_c"] == 43.2
    doc = json.loads((ROOT / "model" / "counts.json").read_text())
    c = gen.counts_params(doc)
    assert c["nx1"] == doc["counts"]["X1"] and c["ndm"] == doc["dummy_E"]


def test_garbled_input_fails():
    with pytest.raises(ValueError, match="no instance xbx2a"):
        gen.width_params(top().replace("xbx2a", "xbx2q"))
    with pytest.raises(ValueError, match="not a number"):
        gen.width_params(top(xbx3a="4.2u"))
    with pytest.raises(ValueError, match="no wpc="):
        gen.width_params(top().replace(" wpc=43.2", ""))
    with pytest.raises(ValueError, match=".subckt bagdec"):
        gen.width_params("* nothing here\n")
    with pytest.raises(ValueError, match="count of X1"):
        gen.counts_params({"counts": {"X0": 19}, "dummy_E": 14})
