"""Design calculation of bagdec's capacitor ratios and whole unit counts.

Loop: a T1 biquad with capacitive damping (F = 0), read at OTA1 (V1).
Design equations from IIR Switched-Capacitor Decimator Building Blocks with
Optimum Implementation, section IV-A: (13-b) for the loop with B = D = 1,
(16) for the input branches with a21 = a22 = a2/2, a31 = 0, a32 = a3. The
V2 swing is then scaled to the V1 swing (equal peak |T1| and |T2|), and V1
is H(z) itself (architecture, "Loop and capacitor ratios").

Charge polarity used throughout the project: a TSI branch from vin (or from
V1, for A) is positive, a PCTSC branch is negative, C (V2 to vg1 during E) is
inverting and E (V2 to vg1, unswitched) is a plain capacitor. With Z the
input-rate delay and z = Z^2 the output-rate delay,

    X(Z) = -X0 + X1 Z^-1 + X2 Z^-2 + X3 Z^-3      (into vg1, per D)
    Y(Z) = -Y0 + Y1 Z^-1 + Y2 Z^-2 + Y3 Z^-3      (into vg2, per B)
    B V2 (1 - z^-1) = A z^-1 V1 + Y vin
    D V1 (1 - z^-1) = -(C + E - E z^-1) V2 + X vin

which is equation (9-a) with F = 0.

Run as `python3 -m model.design --write model/counts.json` to regenerate the
committed unit counts.
"""

import argparse
import itertools
import json
import sys

import numpy as np

from . import hz

NODE1 = ("X0", "X1", "X2", "X3", "D", "C", "E")   # capacitors at vg1
NODE2 = ("Y0", "Y1", "Y2", "Y3", "A", "B")        # capacitors at vg2


def loop_ratios():
    """Unscaled design: loop (13-b) and branches (16), B = D = 1."""
    a, (b1, b2) = hz.polyphase()
    A = C = np.sqrt(1 + b1 + b2)
    E = (1 - b2) / A
    a21 = a22 = a[2] / 2
    a31, a32 = 0.0, a[3]
    Y = [(a[0] + a22) / C, -(a[1] + a32) / C, -(a21 + a[4]) / C, -(a31 + a[5]) / C]
    X = [E * Y[0] + a22, E * Y[1] - a32, E * Y[2] - a[4], E * Y[3] - a[5]]
    caps = dict(A=A, B=1.0, C=C, D=1.0, E=E)
    caps.update({f"X{i}": X[i] for i in range(4)})
    caps.update({f"Y{i}": Y[i] for i in range(4)})
    return caps


def transfer(f, caps):
    """(T1, T2): V1 and V2 per vin at frequencies f (Hz), from the z-domain
    equations above, for any set of capacitances (ratios or unit counts)."""
    Zi = np.exp(-2j * np.pi * np.asarray(f, dtype=float) / hz.FS_IN)
    zi = Zi ** 2
    X = -caps["X0"] + caps["X1"] * Zi + caps["X2"] * Zi ** 2 + caps["X3"] * Zi ** 3
    Y = -caps["Y0"] + caps["Y1"] * Zi + caps["Y2"] * Zi ** 2 + caps["Y3"] * Zi ** 3
    A, B, C, D, E = (caps[k] for k in "ABCDE")
    den = D * B * (1 - zi) ** 2 + A * zi * (C + E - E * zi)
    t1 = (B * (1 - zi) * X - (C + E - E * zi) * Y) / den
    t2 = (A * zi * t1 + Y) / (B * (1 - zi))
    return t1, t2


def scaled_ratios():
    """Ratios scaled for equal peak swing at V1 and V2, normalised to X1 = 1
    at vg1 and Y2 = 1 at vg2 (the architecture's table)."""
    c = loop_ratios()
    f = np.linspace(1e3, hz.FS_OUT - 1e3, 20000)
    t1, t2 = transfer(f, c)
    k = np.abs(t1).max() / np.abs(t2).max()       # V2' = k V2
    s = dict(c)
    s["A"], s["C"], s["E"] = c["A"] * k, c["C"] / k, c["E"] / k
    for i in range(4):
        s[f"Y{i}"] = c[f"Y{i}"] * k
    n1, n2 = s["X1"], s["Y2"]
    return {key: s[key] / (n1 if key in NODE1 else n2) for key in NODE1 + NODE2}


def figures(caps):
    """Peak frequency (Hz), peak gain (dB), and rejection at the notch
    (dB below the peak) of T1 for a set of capacitances."""
    mag = lambda x: np.abs(transfer(x, caps)[0])
    fp = hz.grid_peak(mag, np.linspace(150e3, 280e3, 1301), iters=50)
    gp = 20 * np.log10(mag(fp))
    gn = 20 * np.log10(mag(hz.NOTCH_HZ))
    return fp, gp, gp - gn


def search_counts(n1, n2):
    """Whole unit counts with X1 = n1 units at vg1 and Y2 = n2 at vg2.

    Every other capacitor takes its rounded count or one unit either side
    (3^11 sets, searched exhaustively and deterministically). Of the sets
    whose peak lies within 0.2% and 0.05 dB of H(z)'s, the one with the
    deepest rejection at the notch is kept; ties go to fewer units.
    """
    r = scaled_ratios()
    f0, g0 = hz.peak()
    base = {k: int(round(r[k] * (n1 if k in NODE1 else n2))) for k in r}
    base["X1"], base["Y2"] = n1, n2
    keys = [k for k in NODE1 + NODE2 if k not in ("X1", "Y2")]
    steps = np.array(list(itertools.product((-1, 0, 1), repeat=len(keys))))
    f = np.concatenate([np.linspace(195e3, 222e3, 541), [hz.NOTCH_HZ]])
    best = None
    for s in range(0, len(steps), 20000):
        st = steps[s:s + 20000]
        caps = {k: np.full((len(st), 1), float(base[k])) for k in base}
        for j, k in enumerate(keys):
            caps[k] = caps[k] + st[:, j:j + 1]
        t1 = np.abs(transfer(f, caps)[0])
        g = 20 * np.log10(t1[:, :-1])
        fp = f[np.argmax(g, axis=1)]
        gp = g.max(axis=1)
        rej = gp - 20 * np.log10(t1[:, -1])
        units = st.sum(axis=1)
        ok = (np.abs(fp / f0 - 1) < 0.002) & (np.abs(gp - g0) < 0.05)
        for i in np.nonzero(ok)[0]:
            key = (round(float(rej[i]), 6), -int(units[i]))
            if best is None or key > best[0]:
                best = (key, st[i])
    if best is None:
        raise ValueError(f"no whole counts near n1={n1}, n2={n2} meet the peak targets")
    counts = dict(base)
    for j, k in enumerate(keys):
        counts[k] += int(best[1][j])
    return counts


def balance_dummy(counts):
    """Units of the dummy that samples vin at the end of E, so that vin sees
    the same capacitance at both kinds of instant (design review R7).

    End of O: X0, Y0, X2 (one of its pair), Y2 (one of its pair).
    End of E: X1, Y1, X3 (one of its pair), Y3 (one of its pair), dummy.
    """
    o = counts["X0"] + counts["Y0"] + counts["X2"] + counts["Y2"]
    e = counts["X1"] + counts["Y1"] + counts["X3"] + counts["Y3"]
    if e > o:
        raise ValueError("end of E carries more capacitance than end of O; move the dummy")
    return o - e


def total_units(counts):
    """Units drawn: X2, X3, Y2, Y3 are pairs; plus the balance dummy."""
    pairs = sum(counts[k] for k in ("X2", "X3", "Y2", "Y3"))
    return sum(counts.values()) + pairs + balance_dummy(counts)


def main(argv=None):
    p = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    p.add_argument("--n1", type=int, default=9, help="units of X1 at vg1")
    p.add_argument("--n2", type=int, default=7, help="units of Y2 at vg2")
    p.add_argument("--write", metavar="JSON", help="write the counts file")
    a = p.parse_args(argv)
    counts = search_counts(a.n1, a.n2)
    fp, gp, rej = figures(counts)
    f0, g0 = hz.peak()
    out = {
        "generated_by": "python3 -m model.design --n1 %d --n2 %d --write" % (a.n1, a.n2),
        "note": "generated file: unit counts of every capacitor, from the design calculation",
        "counts": counts,
        "dummy_E": balance_dummy(counts),
        "total_units": total_units(counts),
        "ideal": {"peak_hz": round(fp, 1), "peak_db": round(gp, 4), "notch_rej_db": round(rej, 2)},
        "target": {"peak_hz": round(f0, 1), "peak_db": round(g0, 4)},
    }
    text = json.dumps(out, indent=1) + "\n"
    if a.write:
        with open(a.write, "w") as fh:
            fh.write(text)
    sys.stdout.write(text)


if __name__ == "__main__":
    main()
