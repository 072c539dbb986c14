"""Noise bench: in-band output noise, an estimate from .noise plus kT/C.

The switched network of benches/stability.sp, frozen in slot 12 (E, the
configuration in which V1 is read), runs a .noise at vout, which holds V1
through the output switch, with the DC-only feedback paths of that deck;
an OTA output more than 50 mV from agnd at the operating point fails the
run. The output switch opens at the end of E and samples V1 there, so the
whole density folds into the output band (meas.noise.band_power with
fs = 960 kHz). The switched capacitors' kT/C comes from the charge model
at this corner's temperature, with the capacitances of $SIGNOFF_NETLIST
(model.ktc).

Prints inband_uvrms (the two terms added as powers), ota_uvrms (folded),
ota_ct_uvrms (the continuous-time band alone, for comparison), ktc_uvrms
and each capacitor's ktc_K_uvrms, ktc_plates_uvrms (kT/C with the top
plates' parasitics counted, for comparison), and the operating-point
offsets.
"""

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
SWEEP = "dec 50 10k 10g"
DENSITY_FILE = "noise_vout.dat"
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
    return f"""bagdec noise: vout of the switched network frozen in E
.include {header}
.include {netlist}
.include {ROOT}/netlist/branches.spice
.include {ROOT}/netlist/outsh.spice
.include {ROOT}/benches/params.spice
.options sparse

{frozen_network()}

vdd vdd 0 {{vdd}}
vagnd agnd 0 {{vdd/2}}
xe n1 n1 n2 n2 v1 v2 agnd vdd 0 frozen s=12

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
let dv1 = v(v1) - v(agnd)
let dv2 = v(v2) - v(agnd)
echo "op_dv1_v = $&dv1"
echo "op_dv2_v = $&dv2"
if abs(dv1) > {OP_LIMIT_V} or abs(dv2) > {OP_LIMIT_V}
  echo "error: an OTA output is more than {OP_LIMIT_V} V from agnd at the operating point"
else
  alter vmim ac = 1
  ac lin 1 1meg 1meg
  let cmim = -imag(i(vmim))/(2*pi*1e6)*1e15
  echo "mim_unit_ff = $&cmim"
  alter vmim ac = 0
  noise v(xe.vout) vnin {SWEEP}
  setplot noise1
  wrdata {DENSITY_FILE} onoise_spectrum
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
    try:
        if r.returncode != 0:
            raise meas.MeasError(f"ngspice exit {r.returncode}")
        mnoise.check_log(text)
        fig = {k: mnoise.read_figure(text, k) for k in ("op_dv1_v", "op_dv2_v", "mim_unit_ff")}
        f, density = mnoise.read_density(os.path.join(d, DENSITY_FILE))
        ota = mnoise.band_power(f, density, ktc.BAND_HZ, fs=hz.FS_OUT)
        ota_ct = mnoise.band_power(f, density, ktc.BAND_HZ)
    except meas.MeasError as e:
        sys.exit(f"noise: {e}; see {d}/noise.log")

    with open(os.path.join(ROOT, "model", "counts.json")) as fh:
        counts = json.load(fh)["counts"]
    with open(netlist) as fh:
        caps = meas.cap_array_caps(fh.read())
    fig["mim_scale"] = fig["mim_unit_ff"] / design.UNIT_FF
    if not 0.7 < fig["mim_scale"] < 1.3:
        sys.exit(f"noise: a MIM unit of {fig['mim_unit_ff']:.4g} fF against {design.UNIT_FF:.4g} fF "
                 f"at typical; see {d}/noise.log")
    caps.update({k: caps[k] * fig["mim_scale"] for k in meas.CAPS})
    charge_table = charge.read_table()[0]["normal"]
    net = ktc.NoiseNetwork.from_netlist(counts, caps)
    ktc_uv, shares = ktc.inband_noise(net, charge_table, temp)
    ktc_plates_uv, _ = ktc.inband_noise(net, charge_table, temp, plates=True)

    fig["ota_uvrms"] = ota ** 0.5 * 1e6
    fig["ota_ct_uvrms"] = ota_ct ** 0.5 * 1e6
    fig["ktc_uvrms"] = ktc_uv
    fig["ktc_plates_uvrms"] = ktc_plates_uv
    fig["inband_uvrms"] = (ota * 1e12 + ktc_uv ** 2) ** 0.5
    for k in sorted(shares):
        fig[f"ktc_{k}_uvrms"] = shares[k]
    meas.print_figures(fig)


if __name__ == "__main__":
    main()
