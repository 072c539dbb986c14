"""Behavioural model of bagdec: the charge calculation of the phase table
(model/charge.py) with the circuit's own capacitances and OTAs.

What it holds, each from the circuit as simulated at one corner:

- every capacitor of cap_array at its value in the netlist (units and the
  wiring between its plates), so that ratio errors enter as they are drawn;
- the top-plate parasitics, Ct of X0 and Y0 included, which set the PCTSCs'
  K_eff = K^2 / (K + Ct);
- each OTA as vg = vos - g(vout) (model/ota.py), fitted from the OTA's DC
  sweep: finite gain, output nonlinearity and input offset.

Within a slot the network is solved by charge conservation on every
virtual ground and every floating plate, with vg on the OTA's
characteristic. Figures:

    T1(f)      V1 per vin, read at the end of E and referred to the input
               instant half an output period before, so that an ideal
               network gives H(z) itself
    peak       frequency and gain of the largest |T1|
    offset     V1 and V2 with the OTAs' offsets and the input at agnd; the
               DC charge balance gives V1 = -vos2 (1 + Y/A) and
               V2 = vos1 (1 + X/C), Y and X the capacitance that toggles at
               vg2 and vg1 in a period
    hd3        third harmonic of V1 at a given output swing, from the full
               characteristic
"""

import numpy as np

from . import charge, design, hz, ktc
from .ota import Ota

UNIT_FF = design.UNIT_FF
READ_LAG = 0.5 / hz.FS_OUT            # V1 read at the end of E, input instant at the end of O
PEAK_GRID_HZ = np.arange(150e3, 280e3 + 1, 10e3)
CURVE_HZ = np.concatenate((np.arange(10e3, 950e3 + 1, 10e3), np.arange(185e3, 236e3, 2.5e3), [hz.NOTCH_HZ]))
PAIRS = {"Y2": ("y2a", "y2b"), "Y3": ("y3a", "y3b"), "X2": ("x2a", "x2b"), "X3": ("x3a", "x3b")}


class Model:
    """bagdec at one corner.

    caps: {capacitor of cap_array (x0 ... dm): fF}; parasitic: {plate node
    (x0_t, ...): fF to agnd}; ota1, ota2: the two OTAs (Ota)."""

    def __init__(self, caps, parasitic=None, ota1=None, ota2=None, rows=None):
        self.caps_ff = dict(caps)
        self.parasitic_ff = dict(parasitic or {})
        self.ota1 = ota1 or Ota.linear()
        self.ota2 = ota2 or Ota.linear()
        self.rows = rows if rows is not None else charge.read_table()[0]["normal"]
        values = {k: v / UNIT_FF for k, v in self.caps_ff.items()}
        counts = dict.fromkeys(design.NODE1 + design.NODE2, 1.0)
        self._build = lambda o1, o2: charge.Network(
            counts, parasitic={n: c / UNIT_FF for n, c in self.parasitic_ff.items()},
            ota={"vg1": o1, "vg2": o2}, values=values)
        self.net = self._build(self.ota1, self.ota2)
        self.linear_net = self._build(self.ota1.linearised(), self.ota2.linearised())

    # ---- response
    def t1(self, f):
        """Complex V1 per vin at f (Hz), with the OTAs' gain at agnd."""
        g1, _ = charge.tone_response(self.linear_net, self.rows, f)
        return g1 * np.exp(2j * np.pi * f * READ_LAG)

    def curve(self, freqs=CURVE_HZ):
        freqs = np.unique(np.asarray(freqs, dtype=float))
        return freqs, np.array([self.t1(f) for f in freqs])

    def peak(self, grid=PEAK_GRID_HZ, iters=18):
        """(Hz, dB) of the gain peak: the best point of grid, refined by
        golden section."""
        mag = lambda f: np.array([abs(self.t1(x)) for x in np.atleast_1d(f)]) if np.ndim(f) else abs(self.t1(f))
        fp = hz.grid_peak(mag, grid, iters=iters)
        return fp, 20 * np.log10(abs(self.t1(fp)))

    # ---- offset
    def toggled_ff(self):
        """Capacitance (fF) that meets vg1 and vg2 from agnd once a period:
        X0..X3 and Y0..Y3, a pair counting its mean."""
        c = self.caps_ff

        def side(s):
            total = c[f"{s}0"] + c[f"{s}1"]
            for d in "23":
                total += 0.5 * (c[f"{s}{d}a"] + c[f"{s}{d}b"])
            return total
        return side("x"), side("y")

    def offset_gains(self):
        """(V2 per vos1, V1 per vos2) from the DC charge balance."""
        x, y = self.toggled_ff()
        return 1 + x / self.caps_ff["c"], -(1 + y / self.caps_ff["a"])

    def offset(self, periods=60, settle=40):
        """(V1, V2) in V, means over whole periods, with each OTA's offset and
        characteristic and the input at agnd."""
        r, _ = self.net.run(self.rows, lambda t: 0.0, periods)
        r = r[settle:]
        return float(r[:, 0].mean()), float(r[:, 1].mean())

    # ---- distortion
    def hd3(self, f, vpp=0.5, periods=90, settle=40):
        """HD3 of V1 (dBc) for a tone at f sized for vpp at V1, through the
        OTAs' whole characteristics. The reads are fitted with the
        fundamental, its second and third harmonic and their images about
        half the output rate (the pairs' halves alternate)."""
        amp = 0.5 * vpp / abs(self.t1(f))
        r, t = self.net.run(self.rows, lambda x: amp * np.cos(2 * np.pi * f * x), periods)
        return harmonics(t[settle:], r[settle:, 0], f)["hd3_dbc"]

    # ---- noise
    def ktc_noise(self, temp_c):
        """In-band kT/C at V1, 100 to 400 kHz (uVrms), and each capacitor's
        share, at the model's capacitances."""
        counts = dict.fromkeys(design.NODE1 + design.NODE2, 1.0)
        net = ktc.NoiseNetwork.from_netlist(counts, dict(self.caps_ff))
        return ktc.inband_noise(net, self.rows, temp_c)


def harmonics(t, v, f, orders=3):
    """Amplitudes of the first `orders` harmonics of f in the reads v at
    times t, each fitted with its image about half the output rate, and
    hd2_dbc, hd3_dbc against the fundamental."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    n = np.arange(len(t))
    alt = (-1.0) ** n
    cols = [np.ones_like(t), alt]
    for k in range(1, orders + 1):
        w = 2 * np.pi * k * f * t
        for base in (np.ones_like(t), alt):
            cols += [base * np.cos(w), base * np.sin(w)]
    m = np.column_stack(cols)
    if len(t) < 2 * m.shape[1]:
        raise ValueError(f"{len(t)} reads for {m.shape[1]} unknowns")
    x = np.linalg.lstsq(m, v, rcond=None)[0]
    amps = [float(np.hypot(x[2 + 4 * (k - 1)], x[3 + 4 * (k - 1)])) for k in range(1, orders + 1)]
    out = {f"h{k}": a for k, a in enumerate(amps, 1)}
    with np.errstate(divide="ignore"):
        for k in range(2, orders + 1):
            out[f"hd{k}_dbc"] = float(20 * np.log10(amps[k - 1] / amps[0]))
    return out


def from_netlist(netlist, ct_ff, ota1, ota2, rows=None, mim=None):
    """Model of a netlist's cap_array (meas.cap_array_caps: each capacitor
    with the wiring between its plates, and the rest of its top plate), the
    PCTSCs' Ct as measured on the simulated netlist (ct_ff: {x0, y0: fF})
    and the two OTAs. mim is the kit's (ca fF/um2, dw um) at the corner
    simulated (model/mim.py); none takes typical."""
    import meas

    caps = meas.cap_array_caps(netlist, mim or meas.testmode.TYPICAL_MIM)
    values = {k: caps[k] for k in meas.CAPS}
    missing = [k for k, v in values.items() if not v > 0]
    if missing:
        raise ValueError(f"no capacitance for {missing} in the netlist")
    # D, E and B have their top plates wired to a virtual ground, the dummy's to agnd
    wired = {"d": "vg1", "e": "vg1", "b": "vg2", "dm": None}
    parasitic = {}
    for k, v in caps["parasitic"].items():
        node = wired.get(k, f"{k}_t")
        if node is not None and v > 0:
            parasitic[node] = parasitic.get(node, 0.0) + v
    for k in ("x0", "y0"):
        if not ct_ff.get(k, 0) > 0:
            raise ValueError(f"no top-plate capacitance for {k}")
        parasitic[f"{k}_t"] = float(ct_ff[k])
    return Model(values, parasitic, ota1, ota2, rows)
