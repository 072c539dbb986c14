"""Ideal charge-conservation calculation of bagdec from the RTL's phase table.

The phase table is not written here: it is read from the phase generator's
own outputs, which `make phases` prints by simulating rtl/phasegen.sv
(tb/phase_dump.sv, Icarus), and the field names from the packed struct in
rtl/phasegen_pkg.sv. The circuit is the branch and loop topology of the
project (design document, "Capacitor array" and "Branches"): every capacitor
with its two plates, every switch with the phase bit that closes it.

Ideal elements: switches are perfect; an OTA holds its inverting input at
agnd (or at -V/A0 with a finite gain A0); a plate node that no closed switch
reaches keeps its charge. Voltages are taken with agnd = 0. At each slot
boundary the switches that open do so first, then those that close
(break-before-make), and charge is conserved across both steps on every
virtual-ground net and every floating node. Within a slot the circuit is
linear and its charges constant, so it is solved at the slot's end with the
input's value there.

The project's model (model/behaviour.py) builds on it: each OTA may carry a
finite gain, a nonlinear output characteristic and an input offset
(model/ota.py), each capacitor its own value, and each plate its parasitic.
With a nonlinear OTA each solve is a Newton iteration on V1 and V2.
"""

import os
import re

import numpy as np

from . import design, hz
from .ota import Ota

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PKG = os.path.join(ROOT, "rtl", "phasegen_pkg.sv")
TABLE = os.path.join(ROOT, "build", "phases", "table.txt")

SLOTS = 16                        # slots per output period
T_SLOT = 1.0 / hz.FS_OUT / SLOTS  # 65.1 ns
NETS = ("vin", "agnd", "vg1", "vg2", "v1", "v2")
OUTPUT = {"vg1": "v1", "vg2": "v2"}
NEWTON_TOL_V = 1e-13
NEWTON_MAX = 30


def field_names(path=PKG):
    """Field names of ph_t, MSB first, read from the package source."""
    text = open(path).read()
    m = re.search(r"typedef\s+struct\s+packed\s*\{(.*?)\}\s*ph_t\s*;", text, re.S)
    if not m:
        raise ValueError(f"{path}: no 'typedef struct packed {{...}} ph_t;'")
    body = re.sub(r"//[^\n]*", "", m.group(1))
    names = re.findall(r"logic\s+(\w+)\s*;", body)
    if not names:
        raise ValueError(f"{path}: ph_t has no fields")
    return names


def read_table(path=TABLE, names=None):
    """{mode: [dict(bit -> 0/1) for slot 0..31]} and {mode: osel per slot}
    from the phase dump. The dump's first cycle after reset is skipped by
    the dump itself; each mode prints 64 slots, of which the last 32 are
    kept, and they must equal the first 32 (the table repeats)."""
    names = names or field_names()
    rows, osel = {}, {}
    with open(path) as fh:
        for ln, line in enumerate(fh, 1):
            if line.startswith("#") or not line.strip():
                continue
            parts = line.split()
            if len(parts) != 4 or len(parts[2]) != len(names) or set(parts[2] + parts[3]) - set("01"):
                raise ValueError(f"{path}:{ln}: unreadable line {line.rstrip()!r}")
            mode, slot = parts[0], int(parts[1])
            rows.setdefault(mode, []).append((slot, parts[2], int(parts[3])))
    table = {}
    for mode, lst in rows.items():
        if len(lst) != 64 or [s for s, _, _ in lst] != list(range(32)) * 2:
            raise ValueError(f"{path}: mode {mode} does not print slots 0-31 twice")
        if [b for _, b, _ in lst[:32]] != [b for _, b, _ in lst[32:]]:
            raise ValueError(f"{path}: mode {mode} does not repeat every 32 slots")
        table[mode] = [dict(zip(names, map(int, b))) for _, b, _ in lst[32:]]
        osel[mode] = [o for _, _, o in lst[32:]]
    if "normal" not in table:
        raise ValueError(f"{path}: no normal-mode rows")
    return table, osel


def circuit(counts):
    """Capacitors {name: (top node, bottom node, units)} and switches
    [(bit, plate node, net)], as the design document gives them."""
    c = counts
    caps, sw = {}, []

    def tsi(k, units, vg):
        caps[k] = (f"{k}_t", f"{k}_b", units)
        sw.extend([(f"{k}_te", f"{k}_t", "agnd"), (f"{k}_tl", f"{k}_b", "vin"),
                   (f"{k}_d", f"{k}_b", "agnd"), (f"{k}_d", f"{k}_t", vg)])

    def pctsc(k, units, vg):
        caps[k] = (f"{k}_t", f"{k}_b", units)
        sw.extend([(f"{k}_f", f"{k}_t", "agnd"), (f"{k}_gv", f"{k}_b", "vin"),
                   (f"{k}_gf", f"{k}_b", "agnd"), (f"{k}_gd", f"{k}_b", vg)])

    for s, vg in (("x", "vg1"), ("y", "vg2")):
        S = s.upper()
        pctsc(f"{s}0", c[f"{S}0"], vg)
        tsi(f"{s}1", c[f"{S}1"], vg)
        for h in "ab":
            tsi(f"{s}2{h}", c[f"{S}2"], vg)
            tsi(f"{s}3{h}", c[f"{S}3"], vg)
    # A: samples V1 in E, delivers into vg2 in O (a TSI whose source is v1)
    caps["a"] = ("a_t", "a_b", c["A"])
    sw.extend([("a_te", "a_t", "agnd"), ("a_tl", "a_b", "v1"),
               ("a_d", "a_b", "agnd"), ("a_d", "a_t", "vg2")])
    # C: V2 to vg1 in E, both plates on agnd in O
    caps["c"] = ("c_t", "c_b", c["C"])
    sw.extend([("c_t", "c_t", "vg1"), ("c_b", "c_b", "v2"),
               ("c_g", "c_t", "agnd"), ("c_g", "c_b", "agnd")])
    # wired capacitors
    caps["d"] = ("vg1", "v1", c["D"])
    caps["e"] = ("vg1", "v2", c["E"])
    caps["b"] = ("vg2", "v2", c["B"])
    caps["dm"] = ("agnd", "dm_b", design.balance_dummy(c))
    sw.extend([("dm_v", "dm_b", "vin"), ("dm_g", "dm_b", "agnd")])
    return caps, sw


class Network:
    """The switched-capacitor network, solved slot by slot."""

    def __init__(self, counts, a0=np.inf, parasitic=None, ota=None, values=None):
        self.caps, self.switches = circuit(counts)
        # values: {capacitor: units} in place of the counts (x2a, dm, ...)
        for name, c in (values or {}).items():
            if name not in self.caps:
                raise ValueError(f"no capacitor {name} in the circuit")
            t, b, _ = self.caps[name]
            self.caps[name] = (t, b, float(c))
        self.a0 = a0
        if ota is None:
            ota = Ota.linear(a0)
        self.ota = ota if isinstance(ota, dict) else {"vg1": ota, "vg2": ota}
        self._near = {"v1": 0.0, "v2": 0.0}
        plates = set()
        for t, b, _ in self.caps.values():
            plates.update(n for n in (t, b) if n not in NETS)
        self.plates = sorted(plates)
        # plate node -> capacitance to agnd (units); a capacitor held with
        # both plates open needs one, so every plate has at least 1e-9 units
        self.par = {n: 1e-9 for n in self.plates}
        self.par.update(parasitic or {})

    def attach(self, bits):
        """Net that each plate node is on, or None; a node on two nets is a short."""
        on = {}
        for bit, node, net in self.switches:
            if bits.get(bit, 0):
                if node in on and on[node] != net:
                    raise ValueError(f"short: {node} on {on[node]} and {net}")
                on[node] = net
        return {n: on.get(n) for n in self.plates}

    def _volt(self, node, att, x, vin, idx):
        """Voltage of a node as (constant, coefficients on the unknowns)."""
        a = np.zeros(len(idx))
        net = node if node in NETS else att[node]
        if net is None:
            a[idx[node]] = 1.0
            return 0.0, a
        if net == "vin":
            return vin, a
        if net == "agnd":
            return 0.0, a
        if net in ("v1", "v2"):
            a[idx[net]] = 1.0
            return 0.0, a
        # virtual ground: vg = k - s V, the OTA's tangent near the last V
        k, slope = self.ota[net].tangent(self._near[OUTPUT[net]])
        a[idx[OUTPUT[net]]] = -slope
        return k, a

    def _groups(self, att):
        """Charge groups: each virtual-ground net and each floating node, with
        the capacitor plates (cap, side) on it."""
        g = {"vg1": [], "vg2": []}
        for name, (t, b, _) in self.caps.items():
            for side, node in (("t", t), ("b", b)):
                net = node if node in NETS else att[node]
                key = net if net in ("vg1", "vg2") else (node if net is None else None)
                if key is not None:
                    g.setdefault(key, []).append((name, side))
        return g

    def _par_nodes(self, key, att):
        """Nodes whose parasitic belongs to a charge group: a floating node's
        own, or on a virtual ground the net's and every plate switched onto
        it. A plate's parasitic carries its charge into the virtual ground
        that it joins, so it must stay in that group."""
        if key in ("vg1", "vg2"):
            return [n for n in [key] + [p for p in self.plates if att[p] == key] if n in self.par]
        return [key] if key in self.par else []

    def charges(self, att, v):
        """Charge of each group of configuration att at node voltages v."""
        out = {}
        for key, plates in self._groups(att).items():
            q = 0.0
            for name, side in plates:
                t, b, c = self.caps[name]
                mine, other = (t, b) if side == "t" else (b, t)
                q += c * (v[mine] - v[other])
            for node in self._par_nodes(key, att):
                q += self.par[node] * v[node]
            out[key] = q
        return out

    def solve(self, att, q, vin):
        """Node voltages of configuration att holding group charges q. A
        nonlinear OTA is solved by Newton steps on its tangent."""
        linear = all(o.is_linear for o in self.ota.values())
        for _ in range(NEWTON_MAX):
            v = self._solve_tangent(att, q, vin)
            step = max(abs(v["v1"] - self._near["v1"]), abs(v["v2"] - self._near["v2"]))
            self._near = {"v1": v["v1"], "v2": v["v2"]}
            if linear or step < NEWTON_TOL_V:
                return v
        raise ValueError(f"the charge solve did not converge (last step {step:.3g} V)")

    def _solve_tangent(self, att, q, vin):
        floating = [n for n in self.plates if att[n] is None]
        unknowns = ["v1", "v2"] + floating
        idx = {n: i for i, n in enumerate(unknowns)}
        groups = self._groups(att)
        rows, rhs = [], []
        for key, plates in groups.items():
            a = np.zeros(len(unknowns))
            k = 0.0
            for name, side in plates:
                t, b, c = self.caps[name]
                mine, other = (t, b) if side == "t" else (b, t)
                k1, a1 = self._volt(mine, att, None, vin, idx)
                k2, a2 = self._volt(other, att, None, vin, idx)
                a += c * (a1 - a2)
                k += c * (k1 - k2)
            for node in self._par_nodes(key, att):
                k1, a1 = self._volt(node, att, None, vin, idx)
                a += self.par[node] * a1
                k += self.par[node] * k1
            rows.append(a)
            rhs.append(q.get(key, 0.0) - k)
        x = np.linalg.solve(np.array(rows), np.array(rhs))
        v = {"vin": vin, "agnd": 0.0, "v1": x[0], "v2": x[1]}
        for n in self.plates:
            v[n] = x[idx[n]] if att[n] is None else None
        for net, out in OUTPUT.items():
            k, slope = self.ota[net].tangent(self._near[out])
            v[net] = k - slope * v[out]
        for n in self.plates:
            if v[n] is None:
                v[n] = v[att[n]]
        return v

    def run(self, rows, vin, periods, trace=None):
        """Simulate `periods` output periods; rows is the 32-slot table, vin a
        function of time (s). Returns V1 and V2 at the end of every E and
        the times of those reads. A list given as trace receives (time, V1,
        V2) at the end of every slot."""
        n_slots = len(rows)
        v = {n: 0.0 for n in self.plates + list(NETS)}
        att = self.attach(rows[-1])
        q = self.charges(att, v)
        reads, t_read = [], []
        for s in range(periods * SLOTS):
            t = s * T_SLOT                              # boundary at the start of slot s
            new = rows[s % n_slots]
            if s > 0:
                v = self.solve(att, q, vin(t))          # old configuration at the boundary
                if trace is not None:
                    trace.append((t, v["v1"], v["v2"]))
            if s % SLOTS == 0 and s > 0:
                reads.append((v["v1"], v["v2"]))
                t_read.append(t)
            old_bits = rows[(s - 1) % n_slots]
            both = {k: old_bits.get(k, 0) and new.get(k, 0) for k in new}
            for step in (both, new):                    # opens first, then closes
                att2 = self.attach(step)
                q = self.charges(att2, v)
                att = att2
                v = self.solve(att, q, vin(t))
        return np.array(reads), np.array(t_read)


def tone_gain(net, rows, f, periods=80, settle=30):
    """Complex gain of V1 (read at the end of E) per vin at frequency f, with
    the read time as the phase reference."""
    r, t = net.run(rows, lambda x: np.cos(2 * np.pi * f * x), periods)
    r, t = r[settle:], t[settle:]
    m = np.column_stack([np.exp(2j * np.pi * f * t), np.exp(-2j * np.pi * f * t), np.ones_like(t)])
    c1 = np.linalg.lstsq(m, r[:, 0].astype(complex), rcond=None)[0]
    c2 = np.linalg.lstsq(m, r[:, 1].astype(complex), rcond=None)[0]
    return 2 * c1[0], 2 * c2[0]


def dc_gains(net, rows, periods=60, settle=40, v=0.1):
    """DC gains at V1 and V2 (mean over whole periods) for a DC input v."""
    r, _ = net.run(rows, lambda x: v, periods)
    r = r[settle:]
    return r[:, 0].mean() / v, r[:, 1].mean() / v


def expected_test_gains(counts):
    """Signed test-mode DC gains (architecture, test-mode table): X branches
    read at V2 (-X0/C, +X1/C, +X2/C, +X3/C), Y branches at V1 (+Y0/A,
    -Y1/A, -Y2/A, -Y3/A)."""
    c = counts
    x = [-c["X0"] / c["C"], c["X1"] / c["C"], c["X2"] / c["C"], c["X3"] / c["C"]]
    y = [c["Y0"] / c["A"], -c["Y1"] / c["A"], -c["Y2"] / c["A"], -c["Y3"] / c["A"]]
    return x + y


def tone_response(net, rows, f, periods=50, last=8):
    """Complex gains of V1 and V2 (read at the end of E) per vin at f, from
    the network driven by exp(j 2 pi f t) until its start has died away.

    The table repeats every two output periods and the halves of a pair
    (X2a, X2b) may differ, so the read also carries an image at f less
    half the output rate; the last reads are fitted with both. The OTAs
    must be linear here."""
    if not all(o.is_linear for o in net.ota.values()):
        raise ValueError("tone_response needs linear OTAs: use Ota.linearised()")
    r, t = net.run(rows, lambda x: np.exp(2j * np.pi * f * x), periods)
    r, t = r[-last:], t[-last:]
    tone = np.exp(2j * np.pi * f * t)
    m = np.column_stack([tone, tone * (-1.0) ** np.arange(last)])
    g1 = np.linalg.lstsq(m, r[:, 0], rcond=None)[0][0]
    g2 = np.linalg.lstsq(m, r[:, 1], rcond=None)[0][0]
    return g1, g2
