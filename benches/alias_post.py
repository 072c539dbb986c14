"""Figures of benches/alias.sp: each tone's gain against H(z) at its input frequency."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
import meas  # noqa: E402  (the project's root is not on the path of a script in benches/)

SETTLE = 20e-6


def main():
    t, (vsig, vout, pmux), vdd = meas.read_run("alias.dat", 3)
    t0 = meas.period_start(t, pmux, vdd / 2, SETTLE)
    keep = t >= t0
    _, ain = meas.tone_fit(t[keep], vsig[keep], meas.ALIAS_TONES_HZ)
    fig = meas.alias_figures(t, vout, ain, t0)
    meas.print_figures(fig)


if __name__ == "__main__":
    main()
