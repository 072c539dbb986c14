#!/usr/bin/env python3
"""Widths of the input branches' tracking switches, for equal sampling lags."""

import json
import os
import re
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from model import design  # noqa: E402

RUN = os.path.join(ROOT, "build", "size_branches")
WP_TOP = 0.84                                   # um, the minimum: the top switch only sees agnd
V_PEAK = 0.05                                   # V above agnd, where the bottom switch peaks
TOP_W = np.round(np.arange(0.84, 8.0, 0.04), 2)
BOTTOM_W = np.round(np.concatenate([np.arange(2, 12, 0.1), np.arange(12, 48, 0.5)]), 2)
BRANCHES = ("x0", "x1", "x2a", "x3a", "y0", "y1", "y2a", "y3a", "dm")

# the sign-off's corners: process, resistors and capacitors, vdd, temperature
CORNERS = {"ss_cold": ("ss", "high", "high", 1.62, -40), "ss_hot": ("ss", "high", "high", 1.62, 125),
           "tt": ("tt", "nom", "typical", 1.8, 27), "ff_hot": ("ff", "low", "low", 1.98, 125)}
DECK = """bagdec: tg on-resistance and off capacitance at {corner}, for the branch widths
.param vdd={vdd}
.temp {temp}
.param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1
.include {kit}/continuous/parameters_fet_{proc}.spice
.include {kit}/continuous/parameters_res_{rc}.spice
.include {kit}/continuous/parameters_cap_{rc}.spice
.include {kit}/continuous/models_global.spice
.include {kit}/continuous/models_fet.spice
.include {kit}/continuous/models_capacitors.spice
.include {kit}/corners/{proc}.spice
.include {kit}/corners/{proc}/specialized_cells.spice
.include {kit}/rescap/res_{rescap}__cap_{rescap}.spice
.include {root}/netlist/tg.spice
vdd vdd 0 {{vdd}}
ven en 0 {{vdd}}
venb enb 0 0
vag ag 0 {{vdd/2}}
vx s ag 0
{switches}
* a unit capacitor; an off top switch and an off bottom switch at node a
xk k 0 sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4
vk k 0 dc 0 ac 1
xct ct ag 0 vdd vdd 0 tg wn=4 wp={wp_top}
vct ct 0 dc {{vdd/2}} ac 1
xcb cb ag 0 vdd vdd 0 tg wn=8 wp=16
vcb cb 0 dc {{vdd/2}} ac 1
.control
set num_threads=1
set numdgt=8
dc vx -0.25 0.25 0.01
wrdata ron.dat {currents}
ac lin 1 1e6 1e6
let unit_ff = -imag(i(vk))/(2*pi*1e6)*1e15
let top_ff_um = -imag(i(vct))/(2*pi*1e6)*1e15/4
let bottom_ff_um = -imag(i(vcb))/(2*pi*1e6)*1e15/8
echo "unit_ff = $&unit_ff"
echo "top_ff_um = $&top_ff_um"
echo "bottom_ff_um = $&bottom_ff_um"
.endc
.end
"""


def simulate(corner):
    """R_on (Ohm) at agnd for each top width and at agnd + V_PEAK for each
    bottom width, and the unit's and the off switches' capacitances (fF,
    fF/um of wn)."""
    proc, rc, rescap, vdd, temp = CORNERS[corner]
    os.makedirs(RUN, exist_ok=True)
    lines, n = [], 0
    for w, wp in [(w, WP_TOP) for w in TOP_W] + [(w, 2 * w) for w in BOTTOM_W]:
        lines += [f"x{n} a{n} b{n} en enb vdd 0 tg wn={w} wp={wp}", f"va{n} a{n} s 5m", f"vb{n} b{n} s -5m"]
        n += 1
    currents = " ".join(f"0.01/abs(i(va{k}))" for k in range(n))
    with open(os.path.join(RUN, "ron.sp"), "w") as fh:
        fh.write(DECK.format(kit=os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "combined"),
                             corner=corner, proc=proc, rc=rc, rescap=rescap, vdd=vdd, temp=temp,
                             root=ROOT, switches="\n".join(lines), currents=currents, wp_top=WP_TOP))
    with open(os.path.join(RUN, ".spiceinit"), "w") as fh:
        fh.write("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    r = subprocess.run(["ngspice", "-b", "ron.sp"], cwd=RUN, capture_output=True, text=True)
    log = r.stdout + r.stderr
    figs = dict(re.findall(r"^(unit_ff|top_ff_um|bottom_ff_um) = (\S+)$", log, re.M))
    if r.returncode != 0 or not {"unit_ff", "top_ff_um", "bottom_ff_um"} <= set(figs):
        sys.exit(f"size_branches: ngspice failed (exit {r.returncode}):\n{log[-2000:]}")
    d = np.loadtxt(os.path.join(RUN, "ron.dat"))
    v, ron = d[:, 0], d[:, 1::2]
    if ron.shape[1] != n:
        sys.exit(f"size_branches: {ron.shape[1]} curves, {n} expected")
    top = ron[np.argmin(abs(v)), :len(TOP_W)]
    bottom = ron[np.argmin(abs(v - V_PEAK)), len(TOP_W):]
    for w in (4, 8, 16):
        i = len(TOP_W) + int(np.argmin(abs(BOTTOM_W - w)))
        at = [ron[np.argmin(abs(v - x)), i] * w / 1e3 for x in (-0.2, 0, V_PEAK, 0.2)]
        print(f"# bottom switch wn {w} um: R_on * wn at agnd -0.2 / 0 / +{V_PEAK} / +0.2 V "
              + " / ".join(f"{x:.2f}" for x in at) + " kOhm um")
    return top, bottom, {k: float(x) for k, x in figs.items()}


def solve(widths, ron, load_ff, target_ns):
    """The width whose R_on (its own, interpolated in log width) times its
    load gives the target; load_ff is a function of the width."""
    tau = np.array([r * load_ff(w) * 1e-6 for w, r in zip(widths, ron)])
    if not tau[-1] < target_ns < tau[0]:
        sys.exit(f"size_branches: {target_ns} ns lies outside {tau[-1]:.2f} to {tau[0]:.2f} ns")
    return float(np.exp(np.interp(-target_ns, -tau, np.log(widths))))


def copies(master):
    """Copies of the top switch in a branch subcircuit of netlist/branches.spice."""
    text = open(design.BRANCH_NETLIST).read()
    body = re.search(rf"\.subckt {master}\b(.*?)\.ends", text, re.S)
    if not body:
        sys.exit(f"size_branches: no .subckt {master}")
    return len(re.findall(r"^x\w+ top agnd ", body.group(1), re.M))


def main(argv):
    corner = "ss_cold"
    if argv[:1] == ["--corner"]:
        corner, argv = argv[1], argv[2:]
        if corner not in CORNERS:
            sys.exit(f"size_branches: no corner {corner}; {', '.join(CORNERS)}")
    t_top, t_bottom = (float(a) for a in argv) if argv else (2.7, 1.2)
    top, bottom, c = simulate(corner)
    doc = json.load(open(os.path.join(ROOT, "model", "counts.json")))
    units = design.array_counts(doc["counts"], doc["dummy_E"])
    extracted = json.load(open(design.ARRAY_EXTRACTED))["caps"]
    wires = {}
    for b, e in extracted.items():
        if e["units"] != units[b]:
            sys.exit(f"size_branches: the extracted array has {e['units']} units of {b}, "
                     f"the counts {units[b]}; run make array-parasitics")
        # a PCTSC's trim is on its top plate too
        wires[f"{b}_t"], wires[f"{b}_b"] = e["top_ff"] + e.get("trim_ff", 0.0), e["bot_ff"]
    masters, route = {}, {}
    for card in design._cards(design.TOP_NETLIST):
        m = re.match(r"xb([xy]\d[ab]?)\s.*\b(tsi3|tsi|pctsc)\b", card)
        if m:
            masters[m.group(1)] = m.group(2)
        m = re.match(r"xr([tb])_(\w+)\s+\S+\s+vss\s+wire_m([34])\s+len=([\d.]+)", card)
        if m:
            route[f"{m.group(2)}_{m.group(1)}"] = design.route_ff(float(m.group(4)), f"m{m.group(3)}")
    print(f"# {corner}: unit {c['unit_ff']:.2f} fF; off top switch {c['top_ff_um']:.3f} fF/um of wn, "
          f"bottom {c['bottom_ff_um']:.3f} fF/um; top {t_top} ns, bottom {t_bottom} ns")
    print("branch units copies top_wn bottom_wn delivery_wn")
    for b in BRANCHES:
        n = units[b]
        k = n * c["unit_ff"]
        pctsc = b in ("x0", "y0")
        wd = (0.4 if pctsc else 0.2) * n
        nt = copies(masters[b]) if b != "dm" else 0
        fixed_t = wires[f"{b}_t"] + route.get(f"{b}_t", 0.0) + (0 if pctsc else c["bottom_ff_um"] * wd)
        fixed_b = wires[f"{b}_b"] + route[f"{b}_b"] + c["bottom_ff_um"] * wd * (2 if pctsc else 1)
        wt = solve(TOP_W, top / nt, lambda w: k + fixed_t + nt * c["top_ff_um"] * w, t_top) if nt else 0.0
        wb = solve(BOTTOM_W, bottom, lambda w: k + fixed_b + c["bottom_ff_um"] * w, t_bottom)
        print(f"{b:6s} {n:5d} {nt:6d} {wt:6.2f} {wb:9.2f} {wd:11.2f}")
    for w in (2, 4, 6, 8):
        i = int(np.argmin(abs(TOP_W - w)))
        print(f"# top switch wn {TOP_W[i]:.2f} um: R_on * wn at agnd {top[i] * TOP_W[i] / 1e3:.1f} kOhm um")


if __name__ == "__main__":
    main(sys.argv[1:])
