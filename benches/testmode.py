"""Test-mode bench: one branch's signed DC gain against its capacitor ratio."""

import os
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
import meas  # noqa: E402  (the project's root is not on the path of a script in benches/)

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
T_STEP = 25e-6
T_END = 50e-6
DV = 0.2
N_AVG = 4


def deck(branch, header, netlist):
    # The shared stimulus is inlined with $ROOT filled in, because the sign-off
    # substitutes the project's path in decks only.
    with open(os.path.join(ROOT, "benches", "stimulus.spice")) as fh:
        stimulus = fh.read().replace("$ROOT", ROOT)
    return f"""bagdec test mode, branch {branch}
.include {header}
.include {netlist}
.param tm=1 bsel={branch}
{stimulus}
vsig vsig 0 pwl(0 {{vdd/2-{DV / 2}}} {T_STEP} {{vdd/2-{DV / 2}}} {T_STEP + 1e-9} {{vdd/2+{DV / 2}}})
.control
set num_threads=1
save v(vout) v(xfix.p_mux)
tran 2n {T_END} 0 20n
wrdata testmode.dat v(vout) v(xfix.p_mux)
.endc
.end
"""


def bagdec_ports(path=os.path.join(ROOT, "netlist", "bagdec.spice")):
    """Port names of the top level's .subckt line, in order."""
    cards = meas.lag.logical_lines(open(path).read())
    for c in cards:
        w = c.split()
        if w[0].lower() == ".subckt" and len(w) > 1 and w[1].lower() == "bagdec":
            return [t for t in w[2:] if "=" not in t]
    sys.exit(f"testmode: no .subckt bagdec in {path}")


def top_plate_cts(run_dir, header, netlist, vdd):
    """Ct of x0 and y0 (fF) on the simulated netlist, in the flip slot: top
    plate floating (f open), bottom plate on agnd (gf closed), every other
    switch open, the amplifiers biased."""
    flip = {"p_x0_gf", "p_y0_gf"}
    nodes = []
    for p in bagdec_ports():
        if p in ("vin", "vout", "agnd", "ibias", "vdd"):
            nodes.append(p)
        elif p == "vss":
            nodes.append("0")
        else:
            nodes.append("pon" if p in flip else "0")
    circuit = [f".include {header}", f".include {netlist}",
               f".include {ROOT}/netlist/bagdec.spice",
               "vdd vdd 0 {vdd}", "vpon pon 0 {vdd}", "vag agnd 0 {vdd/2}", "vvin vin 0 {vdd/2}",
               "ib vdd ibias 10u",
               "xdut " + " ".join(nodes) + " bagdec",
               ".nodeset v(xdut.v1)={vdd/2} v(xdut.v2)={vdd/2} v(xdut.vg1)={vdd/2} v(xdut.vg2)={vdd/2}"]
    return meas.top_plate_ct(run_dir, circuit, {"x0": ("xdut.x0_t", "xdut.x0_b"),
                                                "y0": ("xdut.y0_t", "xdut.y0_b")}, vdd / 2)


def main():
    # `signoff sim --at branch=4` passes "4.0", a configuration's list "4"
    text = os.environ["SIGNOFF_BRANCH"]
    try:
        value = float(text)
    except ValueError:
        sys.exit(f"testmode: branch {text!r} is not a number")
    branch = int(value)
    if branch != value or branch not in meas.BRANCHES:
        sys.exit(f"testmode: branch {text} is not 0-7")
    d = os.environ["SIGNOFF_DIR"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    # only a PCTSC's gain depends on Ct
    ct = None
    if meas.BRANCHES[branch][1][0] in ("x0", "y0"):
        ct = top_plate_cts(d, os.environ["SIGNOFF_HEADER"], netlist, float(os.environ["SIGNOFF_VDD"]))
    with open(os.path.join(d, "testmode.sp"), "w") as fh:
        fh.write(deck(branch, os.environ["SIGNOFF_HEADER"], netlist))
    with open(os.path.join(d, "testmode.log"), "w") as log:
        r = subprocess.run(["ngspice", "-b", "testmode.sp"], cwd=d, stdout=log, stderr=subprocess.STDOUT)
    text = open(os.path.join(d, "testmode.log")).read()
    if r.returncode != 0 or "\nError" in text or "error:" in text.lower():
        sys.exit(f"testmode: ngspice failed (exit {r.returncode}); see {d}/testmode.log")
    t, (vout, pmux), vdd = meas.read_run("testmode.dat", 2)
    P = meas.P_OUT
    tb = meas.period_start(t, pmux, vdd / 2, T_STEP - (N_AVG + 1) * P)
    ta = meas.period_start(t, pmux, vdd / 2, T_END - (N_AVG + 1) * P)
    with open(netlist) as fh:
        fig = meas.branch_gains(branch, fh.read(), t, vout, DV, (tb, N_AVG), (ta, N_AVG), ct=ct)
    names = ["branch_err_pct", "branch_gain_measured", "branch_gain_expected", "ripple_pct"]
    if ct is not None:
        fig["ct_x0_ff"], fig["ct_y0_ff"] = ct["x0"], ct["y0"]
        names += ["ct_x0_ff", "ct_y0_ff"]
    slot = P / 16
    means = [meas.window_mean(t, vout, ta + k * slot, ta + (k + 1) * slot) for k in range(16 * N_AVG)]
    step = abs(fig["branch_gain_measured"] * DV)
    fig["ripple_pct"] = 100 * (max(means) - min(means)) / step
    meas.print_figures(fig, names)


if __name__ == "__main__":
    main()
