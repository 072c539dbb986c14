#!/usr/bin/env python3
"""Writes the OTA sweeps of tests/test_model.py into tests/cases/, in the
form of the sweep's wrdata file (vout and vg against the servo's setting):

  ota_sweep_good.txt          vg = 30 uV - (1e-4 v + 2e-3 v^3), -0.4 to 0.4 V
  ota_sweep_text_bad.txt      a value that is not a number
  ota_sweep_columns_bad.txt   a row with three columns
  ota_sweep_short_bad.txt     ten points
  ota_sweep_stuck_bad.txt     the output stuck near the rail (no swing)

Run from the project's root: python3 tests/cases/gen_model_cases.py
"""

from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
VOS, G1, G3 = 30e-6, 1e-4, 2e-3


def rows(vt, vout, vg):
    return [f"{s: .8e} {o: .8e} {s: .8e} {g: .8e}" for s, o, g in zip(vt, vout, vg)]


def main():
    vt = np.round(np.arange(-0.4, 0.4001, 0.01), 6)
    vout = vt
    vg = VOS - (G1 * vout + G3 * vout ** 3)
    good = rows(vt, vout, vg)
    (HERE / "ota_sweep_good.txt").write_text("\n".join(good) + "\n")
    text = list(good)
    text[20] = text[20].replace(text[20].split()[3], "nan0x")
    (HERE / "ota_sweep_text_bad.txt").write_text("\n".join(text) + "\n")
    cols = list(good)
    cols[5] = " ".join(cols[5].split()[:3])
    (HERE / "ota_sweep_columns_bad.txt").write_text("\n".join(cols) + "\n")
    (HERE / "ota_sweep_short_bad.txt").write_text("\n".join(good[:10]) + "\n")
    stuck = np.full_like(vt, 0.85)
    (HERE / "ota_sweep_stuck_bad.txt").write_text("\n".join(rows(vt, stuck, vt - stuck)) + "\n")


if __name__ == "__main__":
    main()
