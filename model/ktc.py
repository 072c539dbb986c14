"""kT/C noise of bagdec's switched capacitors at V1, in a band.

A switched capacitor keeps a random charge of variance kT C each time the
switches that held it across two nets open: once at the end of tracking
and once at the end of delivery, so two kT/C a switched capacitor. Each
such event is found in the phase table, injected as a charge into the
charge model of model/charge.py at its own slot boundary, and followed to
V1 as read at the end of E. The switch network repeats every 32 slots, so
the model is a linear map from one 32-slot cycle to the next, and an
event's transfer to the read sequence is solved in closed form at each
frequency (no truncated impulse response, so an undamped integrator
works too).

Every event happens once a cycle, that is once every two output periods,
so its charge is white at half the output rate's density. The time-averaged
spectrum of the read sequence is then

    S(f) = sum over events e of (kT C_e / 2) |G_e(f)|^2

and the power in the band f1 to f2 is (2 / fs_out) times its integral.

Capacitances are in fF (charges in fC), from the counts or from the
netlist's values. The noise charge is kT times the capacitor's own value;
its plates' parasitics change the transfers, and add noise only when
asked (plates=True).
"""

import numpy as np

from . import charge, design, hz
from .ota import Ota

K_BOLTZMANN = 1.380649e-23
ZERO_C = 273.15
BAND_HZ = (100e3, 400e3)
READS = (15, 31)          # V1 is read after these boundaries' switching (end of E)


class NoiseNetwork(charge.Network):
    """charge.Network built from its capacitors and switches, with the
    one-slot maps and the noise events of a phase table."""

    def __init__(self, caps, switches, parasitic=None):
        self.caps, self.switches, self.a0 = dict(caps), list(switches), np.inf
        self.ota = {"vg1": Ota.linear(), "vg2": Ota.linear()}
        self._near = {"v1": 0.0, "v2": 0.0}
        self.plates = sorted({n for t, b, _ in self.caps.values() for n in (t, b)
                              if n not in charge.NETS})
        self.par = {n: 1e-9 for n in self.plates}
        self.par.update(parasitic or {})
        self.state = self.plates + ["v1", "v2"]

    @classmethod
    def from_counts(cls, counts, unit_ff=design.UNIT_FF, parasitic=None):
        """bagdec with every capacitor at its units times unit_ff."""
        caps, switches = charge.circuit(counts)
        caps = {k: (t, b, n * unit_ff) for k, (t, b, n) in caps.items()}
        return cls(caps, switches, parasitic)

    @classmethod
    def from_netlist(cls, counts, caps_ff):
        """bagdec with the capacitances of meas.cap_array_caps (fF); the
        parasitics it finds on the top plates go on those plates."""
        caps, switches = charge.circuit(counts)
        missing = [k for k in caps if caps_ff.get(k, 0) <= 0]
        if missing:
            raise ValueError(f"no capacitance for {missing}")
        caps = {k: (t, b, float(caps_ff[k])) for k, (t, b, _) in caps.items()}
        par = {f"{k}_t": float(v) for k, v in caps_ff.get("parasitic", {}).items()
               if v > 0 and f"{k}_t" in {t for t, _, _ in caps.values()}}
        return cls(caps, switches, par)

    # state vector <-> node voltages
    def _volts(self, x):
        v = dict(zip(self.state, x))
        v.update(vin=0.0, agnd=0.0, vg1=0.0, vg2=0.0)
        return v

    def _vector(self, v):
        return np.array([v[n] for n in self.state])

    def step(self, old, new, x, extra=None):
        """State after one slot boundary with vin at agnd: the switches that
        open do so first, then those that close. extra adds charge to
        groups of the opened configuration ({group: fC})."""
        v = self._volts(x)
        both = {k: old.get(k, 0) and new.get(k, 0) for k in new}
        for i, bits in enumerate((both, new)):
            att = self.attach(bits)
            q = self.charges(att, v)
            if i == 0 and extra:
                for key, dq in extra.items():
                    if key not in q:
                        raise ValueError(f"no charge group {key} at this boundary")
                    q[key] += dq
            v = self.solve(att, q, 0.0)
        return self._vector(v)

    def slot_maps(self, rows):
        """M[s]: state after boundary s from the state before it."""
        n = len(self.state)
        maps = []
        for s in range(len(rows)):
            old, new = rows[s - 1], rows[s]
            maps.append(np.column_stack([self.step(old, new, np.eye(n)[j]) for j in range(n)]))
        return maps

    def held(self, att, cap):
        t, b, _ = self.caps[cap]
        return all(p in charge.NETS or att[p] is not None for p in (t, b))

    def events(self, rows):
        """Noise events [(capacitor, boundary, {group: charge per unit of
        the top plate's noise charge})]: at a boundary where the capacitor
        was held across two nets and one of its plates is left floating by
        the switches that open. A plate that floats takes its share, and a
        virtual ground that it leaves takes the opposite."""
        out = []
        for s in range(len(rows)):
            old, new = rows[s - 1], rows[s]
            before = self.attach(old)
            after = self.attach({k: old.get(k, 0) and new.get(k, 0) for k in new})
            for cap, (t, b, _) in self.caps.items():
                if not self.held(before, cap) or self.held(after, cap):
                    continue
                inject = {}
                for plate, sign in ((t, 1.0), (b, -1.0)):
                    if plate in charge.NETS or after[plate] is not None:
                        continue
                    inject[plate] = inject.get(plate, 0.0) + sign
                    if before[plate] in ("vg1", "vg2"):
                        inject[before[plate]] = inject.get(before[plate], 0.0) - sign
                out.append((cap, s, inject))
        return out


def _product(maps, first, last):
    """maps[last] ... maps[first] (identity when first > last)."""
    p = np.eye(maps[0].shape[0])
    for s in range(first, last + 1):
        p = maps[s] @ p
    return p


def event_gains(net, rows, freqs):
    """{(capacitor, boundary): complex G(f) from one unit of charge at that
    event to the V1 read sequence (output-rate z)} at each frequency."""
    if len(rows) != 2 * charge.SLOTS:
        raise ValueError(f"a phase table of {2 * charge.SLOTS} slots is needed, not {len(rows)}")
    maps = net.slot_maps(rows)
    n = len(net.state)
    c = np.zeros(n)
    c[net.state.index("v1")] = 1.0
    cycle = _product(maps, 0, len(rows) - 1)
    half = _product(maps, 0, READS[0])
    zi = np.exp(-2j * np.pi * np.asarray(freqs, dtype=float) / hz.FS_OUT)

    keys, after, first = [], [], []
    for cap, s, inject in net.events(rows):
        b = net.step(rows[s - 1], rows[s], np.zeros(n), inject)
        keys.append((cap, s))
        after.append(_product(maps, s + 1, len(rows) - 1) @ b)     # after boundary 31
        first.append(c @ _product(maps, s + 1, READS[0]) @ b if s <= READS[0] else 0.0)
    if not keys:
        raise ValueError("no noise event in the phase table")
    u, first = np.column_stack(after), np.array(first)

    # reads: boundary 15 of this cycle (if after the event), then the
    # reads of every later cycle through (I - cycle z^-2)^-1
    g = np.empty((len(zi), len(keys)), dtype=complex)
    for i, z1 in enumerate(zi):
        w = np.linalg.solve(np.eye(n) - cycle * z1 ** 2, u)
        g[i] = first * z1 + z1 ** 2 * (c @ w) + z1 ** 3 * (c @ half @ w)
    return {k: g[:, j] for j, k in enumerate(keys)}


def event_noise(net, rows, variance, band=BAND_HZ, points=601):
    """Noise at V1 in the band (uVrms) from a charge of variance(cap,
    boundary, inject) fC^2 at every event, in all and for each capacitor.

    Returns (total_uvrms, {capacitor: uVrms}); the shares add as squares."""
    f1, f2 = band
    if not 0 < f1 < f2 <= hz.FS_OUT / 2:
        raise ValueError(f"band {band} Hz is not inside 0 to {hz.FS_OUT / 2:g} Hz")
    freqs = np.linspace(f1, f2, points)
    injects = {(cap, s): inject for cap, s, inject in net.events(rows)}
    power = {}
    for (cap, s), g in event_gains(net, rows, freqs).items():
        density = variance(cap, s, injects[(cap, s)]) / 2 * np.abs(g) ** 2    # once every two reads
        power[cap] = power.get(cap, 0.0) + 2 / hz.FS_OUT * np.trapezoid(density, freqs)
    shares = {k: float(np.sqrt(p) * 1e6) for k, p in power.items()}
    return float(np.sqrt(sum(power.values())) * 1e6), shares


def inband_noise(net, rows, temp_c=27.0, band=BAND_HZ, points=601, plates=False):
    """kT/C noise at V1 in the band (uVrms), in all and for each capacitor.
    With plates, the noise charge also counts the parasitic of the plate
    that floats (the top plate where both do): kT (C + Cp), the whole
    capacitance of the node that the opening switch leaves."""
    if not temp_c > -ZERO_C:
        raise ValueError(f"temperature {temp_c} C is below absolute zero")
    kt = K_BOLTZMANN * (temp_c + ZERO_C)

    def variance(cap, s, inject):
        t, b, c_ff = net.caps[cap]
        if plates:
            c_ff += net.par.get(t if t in inject else b, 0.0)
        return kt * c_ff * 1e15                             # kT C in fC^2, C in fF

    return event_noise(net, rows, variance, band, points)


def phase_ended(s):
    """O or E: the phase whose configuration the switches opening at
    boundary s end."""
    return "O" if (s - 1) % charge.SLOTS < charge.SLOTS // 2 else "E"


def sampled_noise(net, rows, vg_var, band=BAND_HZ, points=601):
    """The virtual grounds' own noise, frozen into the loop when capacitors
    leave one: each capacitor K takes K e from it, e being the virtual
    ground's noise at that instant, shared by every capacitor that leaves
    the same net at the same boundary, so their charges add coherently.
    vg_var: {(net, phase): V^2}, the whole noise of vg1 and vg2 in O and
    in E.

    Returns (total_uvrms, {(net, boundary): uVrms})."""
    missing = [(n, p) for n in ("vg1", "vg2") for p in "OE" if (n, p) not in vg_var]
    if missing:
        raise ValueError(f"no virtual-ground noise for {missing}")
    f1, f2 = band
    if not 0 < f1 < f2 <= hz.FS_OUT / 2:
        raise ValueError(f"band {band} Hz is not inside 0 to {hz.FS_OUT / 2:g} Hz")
    freqs = np.linspace(f1, f2, points)
    gains = event_gains(net, rows, freqs)
    groups = {}
    for cap, s, inject in net.events(rows):
        for vg in ("vg1", "vg2"):
            if vg in inject:
                # the plate facing vg carries +K e, the vg group -K e
                g = -inject[vg] * net.caps[cap][2] * gains[(cap, s)]
                groups[(vg, s)] = groups.get((vg, s), 0.0) + g
    power = {}
    for (vg, s), g in groups.items():
        density = vg_var[(vg, phase_ended(s))] / 2 * np.abs(g) ** 2      # once every two reads
        power[(vg, s)] = 2 / hz.FS_OUT * np.trapezoid(density, freqs)
    shares = {k: float(np.sqrt(p) * 1e6) for k, p in power.items()}
    return float(np.sqrt(sum(power.values())) * 1e6), shares
