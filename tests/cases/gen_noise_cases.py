#!/usr/bin/env python3
"""Writes the file inputs of tests/test_meas_noise.py into tests/cases/.

Run from the project's root: python3 tests/cases/gen_noise_cases.py
"""

from pathlib import Path

HERE = Path(__file__).resolve().parent

LOG = """Circuit: bagdec noise: vout of the switched network frozen in e
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000

Using SPARSE 1.3 as Direct Linear Solver

No. of Data Rows : 1
op_dv1_v = -2.87904E-05
op_dv2_v = -2.87904E-05
mim_unit_ff = 6.160480e+01
 Reference value :  1.00000e+04
No. of Data Rows : 501
"""


def density(change):
    f = [1e4 * 10 ** (k / 5) for k in range(12)]
    rows = [f"{x:.8e}  {2e-7 / (1 + k):.8e}" for k, x in enumerate(f)]
    k, text = change
    rows[k] = f"{f[k]:.8e}  {text}"
    return "\n".join(rows) + "\n"


def main():
    lines = LOG.splitlines(keepends=True)
    files = {
        "noise_log_good.txt": LOG,
        "noise_log_klu_bad.txt": "".join(x for x in lines if "SPARSE" not in x),
        "noise_log_op_bad.txt": "".join(
            "error: an OTA output is more than 0.05 V from agnd at the operating point\n"
            if x.startswith("mim_unit_ff") else x for x in lines),
        "noise_log_garbled_bad.txt": LOG.replace("op_dv2_v = -2.87904E-05", "op_dv2_v = -2.8790E-05V"),
        "noise_density_nan_bad.dat": density((5, "nan")),
        "noise_density_zero_bad.dat": density((7, "0.00000000e+00")),
        "noise_density_columns_bad.dat": density((3, "2.1e-07  3.0e-07")),
    }
    for name, text in files.items():
        (HERE / name).write_text(text)


if __name__ == "__main__":
    main()
