"""Figures of benches/cap_array.sp: each capacitor against its unit count, and the stray capacitance on its plates."""

import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import meas  # noqa: E402
from meas import capmatrix  # noqa: E402
from gen_cap_array import read_counts  # noqa: E402

WORST = ("ratio_err_pct", "signal_ff", "top_top_ff", "pctsc_ct_pct")


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise meas.MeasError("SIGNOFF_DIR is not set")
    c, _ = capmatrix.read_matrix(folder)
    fig = capmatrix.array_figures(c, read_counts(), capmatrix.read_trims(folder))
    # below 1e-5 fF a coupling is the solver's rounding, printed as 0
    fig = {k: (0.0 if abs(v) < 1e-5 else v) for k, v in fig.items()}
    meas.print_figures(fig, WORST + tuple(k for k in fig if k not in WORST))


if __name__ == "__main__":
    main()
