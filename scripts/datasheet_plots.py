#!/usr/bin/env python3
"""Draw the datasheet's curves from a sign-off run's folder."""

import argparse
import csv
import glob
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from model import hz  # noqa: E402

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")
ALIAS_CORNERS = ("tt", "ss_cold")
COLORS = {"tt": "k", "ss_cold": "tab:blue", "ss_hot": "tab:red", "ff_hot": "tab:orange"}
MODEL_CSV = "model_response.csv"


def printed(path):
    """The "name = value" lines of a run's log."""
    if not os.path.isfile(path):
        sys.exit(f"datasheet_plots: {path} is missing")
    out = {}
    for line in open(path):
        m = re.match(r"^\s*([A-Za-z_][\w]*)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if m:
            out[m.group(1)] = float(m.group(2))
    return out


def model_curve(path):
    if not os.path.isfile(path):
        sys.exit(f"datasheet_plots: {path} is missing")
    with open(path) as fh:
        rows = list(csv.DictReader(line for line in fh if not line.startswith("#")))
    if not rows:
        sys.exit(f"datasheet_plots: {path} is empty")
    return (np.array([float(r["freq_khz"]) for r in rows]) * 1e3,
            np.array([float(r["gain_db"]) for r in rows]))


def response_plot(run, out):
    fig, (ax, zoom) = plt.subplots(1, 2, figsize=(8.0, 3.6), dpi=100, gridspec_kw={"width_ratios": [2, 1]})
    f = np.linspace(20e3, 960e3, 9401)
    h_db = 20 * np.log10(np.abs(hz.response(f)))
    for a in (ax, zoom):
        a.plot(f / 1e3, h_db, color="0.6", lw=3, label="H(z)")
    for c in CORNERS:
        fm, gm = model_curve(os.path.join(run, "spec", "model", c, MODEL_CSV))
        tones = printed(os.path.join(run, "spec", "response", c, "post.log"))
        ft = sorted((float(k[8:-1]), v) for k, v in tones.items() if re.fullmatch(r"gain_db_[\d.]+k", k))
        if not ft:
            sys.exit(f"datasheet_plots: no tone gains in the response run at {c}")
        m = printed(os.path.join(run, "spec", "model", c, "command.log"))
        notch = printed(os.path.join(run, "spec", "notch", c, "post.log"))
        for a in (ax, zoom):
            a.plot(fm / 1e3, gm, color=COLORS[c], lw=1, label=f"model, {c}")
            a.plot([x for x, _ in ft], [y for _, y in ft], "o", mfc="none", color=COLORS[c], ms=5)
            a.plot(m["model_peak_freq_khz"], m["tran_gain_db"], "s", color=COLORS[c], ms=5)
        ax.plot(hz.NOTCH_HZ / 1e3, notch["gain_notch_db"], "v", color=COLORS[c], ms=5)
        if c in ALIAS_CORNERS:
            errs = printed(os.path.join(run, "spec", "alias", c, "post.log"))
            fa = sorted((float(k[13:-1]) * 1e3, v) for k, v in errs.items()
                        if re.fullmatch(r"alias_err_db_[\d.]+k", k))
            if not fa:
                sys.exit(f"datasheet_plots: no tone errors in the alias run at {c}")
            ax.plot([x / 1e3 for x, _ in fa],
                    [20 * np.log10(abs(hz.response(x))) + e for x, e in fa], "D", mfc="none",
                    color=COLORS[c], ms=5)
    ax.axvline(480, color="0.8", lw=1, ls=":")
    ax.set_xlim(20, 960)
    ax.set_ylim(-70, 15)
    zoom.set_xlim(180, 240)
    zoom.set_ylim(9.6, 10.8)
    for a in (ax, zoom):
        a.set_xlabel("frequency (kHz)")
        a.grid(True, color="0.9")
    ax.set_ylabel("gain (dB)")
    ax.legend(fontsize=7, loc="lower left")
    ax.set_title("model (lines); transistors: tones o, above 480 kHz and in band D, model's peak s, 427 kHz v",
                 fontsize=7)
    zoom.set_title("the peak", fontsize=8)
    fig.tight_layout()
    fig.savefig(out)


def notch_plot(run, out):
    values = os.path.join(run, "spec", "values.csv")
    if not os.path.isfile(values):
        sys.exit(f"datasheet_plots: {values} is missing")
    draws = {c: [] for c in CORNERS}
    with open(values) as fh:
        for r in csv.DictReader(fh):
            if r["row"] != "notch_rej_mc":
                continue
            corner = re.split(r"[^a-z_]", r["where"])[0]
            draws[corner].append(float(r["value"]))
    if not all(draws.values()):
        sys.exit("datasheet_plots: values.csv lacks notch_rej_mc draws at some corner")
    fig, ax = plt.subplots(figsize=(6.4, 3.0), dpi=100)
    for i, c in enumerate(CORNERS):
        y = np.array(draws[c])
        ax.plot(np.full(len(y), i) + np.linspace(-0.15, 0.15, len(y)), y, "o", color=COLORS[c], ms=5)
    ax.axhline(35, color="tab:red", lw=1, ls="--")
    ax.text(3.4, 36, "limit 35 dB", fontsize=7, color="tab:red", ha="right")
    ax.set_xticks(range(len(CORNERS)), CORNERS)
    ax.set_ylabel("notch rejection (dB)")
    ax.set_ylim(30, 75)
    ax.grid(True, axis="y", color="0.9")
    ax.set_title("Gain at 427.0 kHz below the peak, each mismatch draw", fontsize=9)
    fig.tight_layout()
    fig.savefig(out)


def main():
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("run", nargs="?", default=os.path.join(ROOT, "build", "signoff", "bagdec"))
    ap.add_argument("--out", default=os.path.join(ROOT, "doc"))
    a = ap.parse_args()
    response_plot(a.run, os.path.join(a.out, "response.png"))
    notch_plot(a.run, os.path.join(a.out, "notch_spread.png"))


if __name__ == "__main__":
    main()
