"""notch_rej_db of benches/notch.sp."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
import meas  # noqa: E402  (the project's root is not on the path of a script in benches/)

T_SWITCH = 4 / 209e3          # the deck's tsw
SETTLE_PEAK = 10e-6
SETTLE_NOTCH = 15e-6


def main():
    t, (vsig, vout, pmux), vdd = meas.read_run("notch.dat", 3)
    tp = meas.period_start(t, pmux, vdd / 2, SETTLE_PEAK)
    tn = meas.period_start(t, pmux, vdd / 2, T_SWITCH + SETTLE_NOTCH)
    # The peak segment ends one period before the switch, because the held
    # output of period n follows the input up to the end of E(n-1).
    seg_peak = (tp, T_SWITCH - meas.P_OUT)
    seg_notch = (tn, t[-1] - meas.P_OUT)
    kp = (t >= tp) & (t <= T_SWITCH)
    kn = t >= tn
    _, ap = meas.tone_fit(t[kp], vsig[kp], [209e3])
    _, an = meas.tone_fit(t[kn], vsig[kn], [427e3])
    fig = meas.notch_rejection(t, vout, seg_peak, seg_notch, ap[0], an[0])
    meas.print_figures(fig, ["notch_rej_db", "gain_peak_db", "gain_notch_db"])


if __name__ == "__main__":
    main()
