"""vos_mv of benches/offset.sp."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
import meas  # noqa: E402  (the project's root is not on the path of a script in benches/)

FROM = 10e-6


def main():
    t, (vout, agnd, pmux), vdd = meas.read_run("offset.dat", 3)
    t0 = meas.period_start(t, pmux, vdd / 2, FROM)
    meas.print_figures({"vos_mv": meas.offset_mv(t, vout, agnd, t0)})


if __name__ == "__main__":
    main()
