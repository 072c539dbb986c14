"""Model bench: the behavioural model from this corner's block runs, against
one transistor run of the whole circuit at the model's peak.

1. The OTA's open-loop DC sweep in its transfer configuration (the deck of
   benches/ota.sp through $SIGNOFF_HEADER and $SIGNOFF_NETLIST), fitted as
   vg = vos - g(vout) (model/ota.py). Both OTAs share the cell and the bias
   block, so one sweep serves both.
2. The capacitances of cap_array from $SIGNOFF_NETLIST, each MIM at the
   kit's terms of the corner that $SIGNOFF_HEADER includes (model/mim.py),
   and the Ct of X0 and Y0 measured on the same netlist (benches/testmode.py,
   top_plate_cts).
3. The model (model/behaviour.py): its response, peak, offset and HD3 at
   0.5 Vpp output. The curve is written to model_response.csv.
4. The whole circuit (benches/stimulus.spice) with one tone at the model's
   peak frequency, 36 us; the tone's gain is fitted on vout after 14 us
   (the loop decays by 1e-3 in 15 us).

Prints peak_gain_err_db (|model - transistors| at that tone), hd3_dbc and
the figures behind them.
"""

import importlib.util
import os
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
import meas  # noqa: E402  (the project's root is not on the path of a script in benches/)
from model import behaviour, mim, ota  # noqa: E402

T_END = 36e-6
T_SETTLE = 14e-6
TONE_V = 0.03
HD3_VPP = 0.5


def ngspice(run_dir, name):
    with open(os.path.join(run_dir, f"{name}.log"), "w") as log:
        r = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=run_dir, stdout=log, stderr=subprocess.STDOUT)
    check(run_dir, name, r.returncode)


def check(run_dir, name, code):
    text = open(os.path.join(run_dir, f"{name}.log")).read()
    if code != 0 or "\nError" in text or "error:" in text.lower():
        sys.exit(f"model: ngspice failed on {name}.sp (exit {code}); see {run_dir}/{name}.log")


def sweep_deck(header, netlist):
    """benches/ota.sp with the sign-off's header and netlist in place of its
    own supply parameter."""
    lines = open(os.path.join(ROOT, "benches", "ota.sp")).read().splitlines()
    body = [ln for ln in lines[1:] if not ln.lower().startswith(".param vdd")]
    return "\n".join(["bagdec model: ota DC sweep", f".include {header}", f".include {netlist}"] + body) + "\n"


def tone_deck(header, netlist, f):
    with open(os.path.join(ROOT, "benches", "stimulus.spice")) as fh:
        stimulus = fh.read().replace("$ROOT", ROOT)
    return f"""bagdec model: one tone at the model's peak
.include {header}
.include {netlist}
.param tm=0 bsel=0
{stimulus}
vsig vsig 0 sin({{vdd/2}} {TONE_V} {f:.3f})
.control
set num_threads=1
save v(vsig) v(vout) v(xfix.p_mux)
tran 2n {T_END} 0 20n
wrdata tone.dat v(vsig) v(vout) v(xfix.p_mux)
.endc
.end
"""


def top_plate_cts(run_dir, header, netlist, vdd):
    spec = importlib.util.spec_from_file_location("testmode_bench", os.path.join(ROOT, "benches", "testmode.py"))
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod.top_plate_cts(run_dir, header, netlist, vdd)


def main():
    d = os.environ["SIGNOFF_DIR"]
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])

    # OTA sweep and its fit
    with open(os.path.join(d, "sweep.sp"), "w") as fh:
        fh.write(sweep_deck(header, netlist))
    ngspice(d, "sweep")
    try:
        amp, resid = ota.fit(*ota.read_sweep(os.path.join(d, "ota.dat")))
    except ota.SweepError as e:
        sys.exit(f"model: {e}")

    # capacitances at this corner and the model's peak
    try:
        terms = mim.header_terms(header)
    except mim.KitError as e:
        sys.exit(f"model: {e}")
    ct = top_plate_cts(d, header, netlist, vdd)
    with open(netlist) as fh:
        m = behaviour.from_netlist(fh.read(), ct, amp, amp, mim=terms)
    fp, gp = m.peak()

    # the transistor run, while the model computes the rest
    with open(os.path.join(d, "tone.sp"), "w") as fh:
        fh.write(tone_deck(header, netlist, fp))
    log = open(os.path.join(d, "tone.log"), "w")
    proc = subprocess.Popen(["ngspice", "-b", "tone.sp"], cwd=d, stdout=log, stderr=subprocess.STDOUT)
    freqs, t1 = m.curve()
    hd3 = m.hd3(fp, HD3_VPP)
    v1_off, v2_off = m.offset()
    gain2, gain1 = m.offset_gains()
    ktc_uv, _ = m.ktc_noise(float(os.environ["SIGNOFF_TEMP"]))
    code = proc.wait()
    log.close()
    check(d, "tone", code)

    with open(os.path.join(d, "model_response.csv"), "w") as fh:
        fh.write("# bagdec model: V1 per vin, magnitude (written by benches/model.py)\n")
        fh.write("freq_khz,gain_db\n")
        for f, g in zip(freqs, t1):
            fh.write(f"{f / 1e3:.1f},{20 * np.log10(abs(g)):.4f}\n")

    # the transistors' gain at the model's peak
    t, (vsig, vout, pmux), vdd = meas.read_run("tone.dat", 3)
    t0 = meas.period_start(t, pmux, vdd / 2, T_SETTLE)
    keep = t >= t0
    _, ain = meas.tone_fit(t[keep], vsig[keep], [fp])
    tk, yk = meas.held_samples(t, vout, t0, meas.P_OUT, meas.FRAC_READ)
    g = meas.response_gains(tk, yk, ain, [fp], meas.default_lag(meas.FRAC_READ))[0]
    tran_db = 20 * np.log10(abs(g))

    fig = {
        "peak_gain_err_db": abs(gp - tran_db),
        "hd3_dbc": hd3,
        "model_peak_freq_khz": fp / 1e3,
        "model_peak_gain_db": gp,
        "tran_gain_db": tran_db,
        "tran_phase_err_deg": float(np.degrees(np.angle(g / m.t1(fp)))),
        "ota_gain_db": 20 * np.log10(amp.gain),
        "ota_vos_uv": amp.vos * 1e6,
        "ota_fit_resid_uv": resid * 1e6,
        "offset_gain_v1": abs(gain1),
        "offset_v1_mv": v1_off * 1e3,
        "offset_v2_mv": v2_off * 1e3,
        "ct_x0_ff": ct["x0"],
        "ct_y0_ff": ct["y0"],
        "mim_ff_um2": terms[0],
        "mim_dw_um": terms[1],
        "ktc_uvrms": ktc_uv,
    }
    meas.print_figures(fig)


if __name__ == "__main__":
    main()
