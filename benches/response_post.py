"""Figures of benches/response.sp: peak, response error, power and settling."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
import meas  # noqa: E402  (the project's root is not on the path of a script in benches/)

SETTLE = 20e-6


def main():
    t, (vsig, vout, pmux, idd), vdd = meas.read_run("resp.dat", 4)
    t0 = meas.period_start(t, pmux, vdd / 2, SETTLE)
    keep = t >= t0
    _, ain = meas.tone_fit(t[keep], vsig[keep], meas.TONES_HZ)
    fig = meas.response_figures(t, vout, ain, t0)
    fig["power_mw"] = meas.power_mw(t, np.full_like(t, vdd), idd, t0)
    ts, (v1, v2, pct, pad), _ = meas.read_run("settle.dat", 4)
    fig.update(meas.settling_figures(ts, v1, v2, pct, pad, vdd, t0))
    tones = [f"gain_db_{f / 1e3:g}k" for f in meas.TONES_HZ]
    meas.print_figures(fig, ["peak_freq_khz", "peak_gain_db", "resp_err_db",
                             "resp_phase_err_deg", "power_mw", "settle_pct", "settle_v1_e_pct",
                             "settle_v2_e_pct", "settle_v1_o_pct", "settle_v2_o_pct"] + tones)


if __name__ == "__main__":
    main()
