"""Figures of benches/response.sp: peak_freq_khz, peak_gain_db, resp_err_db
(meas.response_figures, design review R5) and power_mw (supply power of
the decimator, i(vdd); the bench's next stage has its own supply).

Reads $SIGNOFF_DIR/resp.dat: v(vsig), v(vout), v(xfix.p_mux), i(vdd). The
input's complex amplitudes are fitted on the source itself, so the deck's
tone table is the only one. The output is read from the first output
period that starts after 20 us of settling.

From settle.dat (V1, V2, p_c_t that ends E, p_a_d that ends O) it prints
the settling of V1 and V2 at the end of E and of O over the same periods
(meas.settling_figures): settle_pct and its four parts.
"""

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
    meas.print_figures(fig, ["peak_freq_khz", "peak_gain_db", "resp_err_db",
                             "resp_phase_err_deg", "power_mw", "settle_pct", "settle_v1_e_pct",
                             "settle_v2_e_pct", "settle_v1_o_pct", "settle_v2_o_pct"])


if __name__ == "__main__":
    main()
