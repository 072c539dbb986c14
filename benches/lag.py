"""Lag bench: the sampling lag of every input branch over the input range."""

import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
import meas  # noqa: E402  (the project's root is not on the path of a script in benches/)
from meas import lag  # noqa: E402
from model import charge  # noqa: E402

LEVELS = (-0.2, 0.0, 0.2)              # V from agnd: the notch bench's 0.4 Vpp
SLOPE = 0.5e6                          # V/s, the 427 kHz tone's steepest at 0.2 V peak
PRE_SLOTS = 9                          # slots before the first cycle: X1 tracks from slot 9


def pwl(points):
    return "pwl(" + " ".join(f"{t:.6e} {v:.6f}" for t, v in points) + ")"


def phase_points(bits, vdd, t_stop):
    """(t, v) of one phase over the run: the table's slot values with 1 ns
    edges at the slot boundaries."""
    pts, last = [], None
    n = int(t_stop / lag.T_SLOT) + 2
    for k in range(n):
        b = bits[(k - PRE_SLOTS) % lag.SLOTS]
        t = k * lag.T_SLOT
        if last is None:
            pts.append((0.0, b * vdd))
        elif b != last:
            pts += [(t, last * vdd), (t + 1e-9, b * vdd)]
        last = b
    pts.append((n * lag.T_SLOT, last * vdd))
    return pts


def deck(header, netlist, vdd):
    """The input side of the top level as it stands (meas.lag.input_section)
    with vin through the 1 kOhm source. Each branch delivers into a 0 V
    source of its own at agnd in place of the amplifier's virtual ground, so
    that its charge can be told apart. Returns the deck and the windows
    over which each branch's charge is integrated."""
    cards, branches = lag.input_section(open(os.path.join(ROOT, "netlist", "bagdec.spice")).read())
    rows = charge.read_table()[0]["normal"]
    vin_pts, windows, t_stop = lag.schedule(LEVELS, SLOPE, lag.instants_from_table(rows), pre_slots=PRE_SLOTS)
    phases = sorted({c.split()[1][2:] for c in cards if c.lower().startswith("xd_")})
    out = [f"bagdec lag: sampling lag of the input branches, levels {LEVELS} V from agnd",
           f".include {header}", f".include {netlist}",
           f".include {ROOT}/netlist/bagdec.spice",
           "vdd vdd 0 {vdd}", "vss vss 0 0",
           "vag agsrc 0 {vdd/2}", "rag agsrc agnd 50",
           f"vsig vsig 0 {pwl([(t, vdd / 2 + v) for t, v in vin_pts])}",
           "rsrc vsig vin 1k"]
    out += [f"vp_{b} p_{b} 0 {pwl(phase_points([r[b] for r in rows], vdd, t_stop))}" for b in phases]
    out += [f"vvg_{b} vg_{b} agnd 0" for b in lag.BRANCH_NAMES]
    out += cards
    currents = " ".join(f"i(vvg_{b})" for b in lag.BRANCH_NAMES)
    # Tight tolerances, because ngspice's default chgtol (10 fC) is a tenth of
    # a branch's charge and a lag of 0.1 ns moves that charge by about 1e-4.
    out += [".options reltol=1e-4 chgtol=1e-17",
            ".control", "set num_threads=1", "set numdgt=12",
            f"save {currents}",
            f"tran 0.2n {t_stop:.6e} 0 10n",
            f"wrdata lag.dat {currents}",
            ".endc", ".end"]
    return "\n".join(out) + "\n", windows


def main():
    """Prints lag_spread_ns (the worst spread over the branches at one
    level), each branch's lag (mean over the levels), the least and largest
    lag, and writes lag.txt (every branch at every level)."""
    d = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    text, windows = deck(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], vdd)
    with open(os.path.join(d, "lag.sp"), "w") as fh:
        fh.write(text)
    with open(os.path.join(d, "lag.log"), "w") as log:
        r = subprocess.run(["ngspice", "-b", "lag.sp"], cwd=d, stdout=log, stderr=subprocess.STDOUT)
    log_text = open(os.path.join(d, "lag.log")).read()
    if r.returncode != 0 or "\nError" in log_text or "error:" in log_text.lower():
        sys.exit(f"lag: ngspice failed (exit {r.returncode}); see {d}/lag.log")

    t, i = meas.read_wrdata(os.path.join(d, "lag.dat"), len(lag.BRANCH_NAMES))
    charges = lag.branch_charges(t, dict(zip(lag.BRANCH_NAMES, i)), windows)
    levels, table = lag.lag_table(charges, SLOPE)
    worst, j, slow, fast = lag.spread(table)
    with open(os.path.join(d, "lag.txt"), "w") as fh:
        fh.write("# lag (ns) of each branch at each level (V from agnd)\n")
        fh.write("branch " + " ".join(f"{v:+.2f}" for v in levels) + "\n")
        for name, tau in sorted(table.items()):
            fh.write(f"{name:7s}" + " ".join(f"{x * 1e9:6.3f}" for x in tau) + "\n")
        fh.write(f"# worst spread {worst * 1e9:.3f} ns at {levels[j]:+.2f} V: {slow} slowest, {fast} fastest\n")
    fig = {"lag_spread_ns": worst * 1e9}
    for name, tau in sorted(table.items()):
        fig[f"lag_{name}_ns"] = 1e9 * float(tau.mean())
    every = [x for tau in table.values() for x in tau]
    fig["lag_min_ns"], fig["lag_max_ns"] = 1e9 * min(every), 1e9 * max(every)
    meas.print_figures(fig)


if __name__ == "__main__":
    main()
