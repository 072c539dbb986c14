"""Noise bench: in-band output noise, an estimate from .noise plus kT/C."""

import json
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
import meas  # noqa: E402  (the project's root is not on the path of a script in benches/)
from meas import noise as mnoise  # noqa: E402
from model import charge, design, hz, ktc  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
STABILITY = os.path.join(ROOT, "benches", "stability.sp")
SWEEP_HZ = (10e3, 10e9)
SWEEP = f"dec 50 {SWEEP_HZ[0]:g} {SWEEP_HZ[1]:g}"
# A plate follows its virtual ground through its switch, whose time
# constant (1 to 3 ns) sets a pole of 50 to 160 MHz, so vg's noise is
# counted to 1 GHz; from there to 10 GHz it would add 10 to 15% of its power.
VG_TOP_HZ = 1e9
# .noise outputs and their files: the read, and each virtual ground in E and O
OUTPUTS = {"xe.vout": "vout", "n1e": "vg1_e", "n2e": "vg2_e", "n1o": "vg1_o", "n2o": "vg2_o"}
OP_LIMIT_V = 0.05
UNIT_UM = design.GEN.UNIT_W_UM


def frozen_network(path=STABILITY):
    """The frozen-slot subcircuit of the stability deck, from its .func win
    line to .ends frozen, so that both benches load the OTAs alike."""
    text = open(path).read()
    m = re.search(r"^\.func win.*?^\.ends frozen[ \t]*$", text, re.S | re.M)
    if not m:
        sys.exit(f"noise: no '.func win' ... '.ends frozen' in {path}")
    return m.group(0)


def deck(header, netlist):
    # each .noise makes two plots, the density (noise1, noise3, ...) and its total
    runs = "\n".join(f"  noise v({node}) vnin {SWEEP}\n  setplot noise{2 * i + 1}\n"
                      f"  wrdata {name}.dat onoise_spectrum"
                      for i, (node, name) in enumerate(OUTPUTS.items()))
    return f"""bagdec noise: the switched network frozen in E and in O
.include {header}
.include {netlist}
.include {ROOT}/netlist/branches.spice
.include {ROOT}/netlist/outsh.spice
.include {ROOT}/benches/params.spice
.options sparse

{frozen_network()}

vdd vdd 0 {{vdd}}
vagnd agnd 0 {{vdd/2}}
xe n1e n1e n2e n2e v1e v2e agnd vdd 0 frozen s=12
xo n1o n1o n2o n2o v1o v2o agnd vdd 0 frozen s=4

* input of .noise: with vagnd there the analysis stops (too many iterations)
vnin nin 0 dc 0 ac 1
rnin nin 0 1k

* one array unit alone: the corner moves the MIM's capacitance, which the
* netlist's W and L don't show
vmim mim 0 dc 0 ac 0
xmim mim 0 sky130_fd_pr__cap_mim_m3_1 W={UNIT_UM} L={UNIT_UM}

.control
set num_threads=1
op
let bad = 0
foreach k e o
  foreach j 1 2
    let dv = v(v{{$j}}{{$k}}) - v(agnd)
    echo "op_dv{{$j}}{{$k}}_v = $&dv"
    if abs(dv) > {OP_LIMIT_V}
      echo "error: copy {{$k}}: OTA{{$j}} output $&dv V from agnd at the operating point"
      let bad = 1
    end
  end
end
if bad = 0
  alter vmim ac = 1
  ac lin 1 1meg 1meg
  let cmim = -imag(i(vmim))/(2*pi*1e6)*1e15
  echo "mim_unit_ff = $&cmim"
  alter vmim ac = 0
{runs}
end
.endc
.end
"""


def main():
    d = os.environ["SIGNOFF_DIR"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    temp = float(os.environ["SIGNOFF_TEMP"])
    with open(os.path.join(d, "noise.sp"), "w") as fh:
        fh.write(deck(os.environ["SIGNOFF_HEADER"], netlist))
    with open(os.path.join(d, "noise.log"), "w") as log:
        r = subprocess.run(["ngspice", "-b", "noise.sp"], cwd=d, stdout=log, stderr=subprocess.STDOUT)
    text = open(os.path.join(d, "noise.log")).read()
    names = [f"op_dv{j}{k}_v" for k in "eo" for j in (1, 2)] + ["mim_unit_ff"]
    try:
        if r.returncode != 0:
            raise meas.MeasError(f"ngspice exit {r.returncode}")
        mnoise.check_log(text)
        fig = {k: mnoise.read_figure(text, k) for k in names}
        density = {name: mnoise.read_density(os.path.join(d, f"{name}.dat")) for name in OUTPUTS.values()}
        ota = mnoise.band_power(*density["vout"], ktc.BAND_HZ, fs=hz.FS_OUT)
        ota_ct = mnoise.band_power(*density["vout"], ktc.BAND_HZ)
        vg_var = {(f"vg{j}", p): mnoise.band_power(*density[f"vg{j}_{p.lower()}"], (SWEEP_HZ[0], VG_TOP_HZ))
                  for j in (1, 2) for p in "OE"}
    except meas.MeasError as e:
        sys.exit(f"noise: {e}; see {d}/noise.log")

    # capacitances at this corner
    fig["mim_scale"] = fig["mim_unit_ff"] / design.UNIT_FF
    if not 0.7 < fig["mim_scale"] < 1.3:
        sys.exit(f"noise: a MIM unit of {fig['mim_unit_ff']:.4g} fF against {design.UNIT_FF:.4g} fF "
                 f"at typical; see {d}/noise.log")
    with open(os.path.join(ROOT, "model", "counts.json")) as fh:
        counts = json.load(fh)["counts"]
    with open(netlist) as fh:
        caps = meas.cap_array_caps(fh.read())
    caps.update({k: caps[k] * fig["mim_scale"] for k in meas.CAPS})

    # charge model
    table = charge.read_table()[0]["normal"]
    net = ktc.NoiseNetwork.from_netlist(counts, caps)
    ktc_uv, shares = ktc.inband_noise(net, table, temp)
    ktc_plates_uv, _ = ktc.inband_noise(net, table, temp, plates=True)
    sampled_uv, _ = ktc.sampled_noise(net, table, vg_var)


    # figures
    for (vg, p), var in vg_var.items():
        fig[f"{vg}_{p.lower()}_uvrms"] = var ** 0.5 * 1e6
    fig["ota_read_uvrms"] = ota ** 0.5 * 1e6
    fig["ota_ct_uvrms"] = ota_ct ** 0.5 * 1e6
    fig["ota_sampled_uvrms"] = sampled_uv
    fig["ota_uvrms"] = (ota * 1e12 + sampled_uv ** 2) ** 0.5
    fig["ktc_uvrms"] = ktc_uv
    fig["ktc_plates_uvrms"] = ktc_plates_uv
    fig["inband_uvrms"] = (fig["ota_uvrms"] ** 2 + ktc_uv ** 2) ** 0.5
    for k in sorted(shares):
        fig[f"ktc_{k}_uvrms"] = shares[k]
    meas.print_figures(fig)


if __name__ == "__main__":
    main()
