"""Design calculation of bagdec's capacitor ratios and whole unit counts."""

import argparse
import functools
import importlib.util
import json
import os
import re
import sys

import numpy as np

from . import hz, mim

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TOP_NETLIST = os.path.join(ROOT, "netlist", "bagdec.spice")
BRANCH_NETLIST = os.path.join(ROOT, "netlist", "branches.spice")
ARRAY_EXTRACTED = os.path.join(ROOT, "model", "array_extracted.json")
PCTSC = ("X0", "Y0")

# The kit's MIM corners besides typical: cap high at ss_cold and ss_hot,
# cap low at ff_hot.
MIM_CORNERS = ("high", "low")

# Off tg at node a, both nodes at agnd, tt: c0 + cn wn + cp wp (fF, um),
# from benches/switch_cap.sp.
SWITCH_C0_FF, SWITCH_CN_FF_UM, SWITCH_CP_FF_UM = 0.029, 0.472, 0.256


def _gen_cap_array():
    spec = importlib.util.spec_from_file_location(
        "gen_cap_array", os.path.join(ROOT, "scripts", "gen_cap_array.py"))
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


GEN = _gen_cap_array()
UNIT_FF = (GEN.UNIT_W_UM + 0.15) ** 2 * 2.0      # 61.6 fF, the unit's MIM alone at typical


def array_counts(counts, dummy=None):
    """Units of each capacitor of the array (x0, x1, x2a, ..., dm), the
    dummy's given or else balancing the units alone."""
    full = dict(counts, dummy_E=balance_dummy(counts) if dummy is None else dummy)
    return {k: full[GEN.SOURCE[k]] for k in GEN.KEYS}


def read_extracted(extracted=ARRAY_EXTRACTED):
    """{X0, Y0: fF} of the extracted array's own top-plate parasitic (every
    capacitance on K_t but K's own plates), or None without the file
    (scripts/array_parasitics.py writes it)."""
    if not extracted or not os.path.exists(extracted):
        return None
    with open(extracted) as fh:
        data = json.load(fh)
    try:
        out = {k: float(data["caps"][k.lower()]["top_ff"]) for k in PCTSC}
    except (KeyError, TypeError, ValueError) as e:
        raise ValueError(f"{extracted}: no top_ff for x0 and y0 ({e})") from None
    if not all(v >= 0 for v in out.values()):
        raise ValueError(f"{extracted}: negative top-plate capacitance {out}")
    return out


def read_unit(extracted=ARRAY_EXTRACTED):
    """fF of one unit as extracted at typical: each capacitor's c_ff (its MIM
    and the metal between its plates) over its units, for the whole array."""
    if not extracted or not os.path.exists(extracted):
        raise ValueError(f"{extracted}: no extracted array; run make array-parasitics")
    with open(extracted) as fh:
        data = json.load(fh)
    try:
        caps = data["caps"]
        c = sum(float(caps[k]["c_ff"]) for k in GEN.KEYS)
        n = sum(int(caps[k]["units"]) for k in GEN.KEYS)
    except (KeyError, TypeError, ValueError) as e:
        raise ValueError(f"{extracted}: no c_ff and units for every capacitor ({e})") from None
    unit = c / n if n > 0 else 0.0
    if not 0.9 * UNIT_FF < unit < 1.2 * UNIT_FF:
        raise ValueError(f"{extracted}: a unit of {unit:.4g} fF against {UNIT_FF:.4g} fF of MIM")
    return unit


@functools.lru_cache(maxsize=None)
def kit_terms(cap):
    return mim.terms(cap)


def trim_at(trim_ff, cap):
    """fF at the kit's corner cap of a square trim that is trim_ff at
    typical: its side is kept and the corner moves both ca and the edge."""
    ca, dw = kit_terms("nom")
    side = np.sqrt(np.asarray(trim_ff, dtype=float) / ca) - dw
    return mim.square(side, kit_terms(cap))


def unit_at(unit_ff, cap):
    """fF of the unit at the kit's corner cap: its MIM moves, the metal
    between its plates does not."""
    return unit_ff + mim.square(GEN.UNIT_W_UM, kit_terms(cap)) - mim.square(GEN.UNIT_W_UM, kit_terms("nom"))


def at_corner(wiring_ff, trim_ff, unit_ff, cap):
    """({X0, Y0: Ct in fF}, unit in fF) at the kit's MIM corner cap, for
    trims and unit given at typical. The wiring stays."""
    ct = {k: np.asarray(wiring_ff[k], dtype=float) + trim_at(trim_ff[k], cap) for k in PCTSC}
    return ct, unit_at(unit_ff, cap)


# Bottom plates on vin just before each kind of instant; the halves of a
# pair take turns.
VIN_AT_O = (("x0",), ("y0",), ("x2a", "x2b"), ("y2a", "y2b"))
VIN_AT_E = (("x1",), ("y1",), ("x3a", "x3b"), ("y3a", "y3b"), ("dm",))


def vin_wiring(extracted=ARRAY_EXTRACTED):
    """(fF, fF) of the extracted bottom-plate wiring on vin just before the
    end of O and of E, the dummy's included."""
    if not extracted or not os.path.exists(extracted):
        raise ValueError(f"{extracted}: no extracted array; run make array-parasitics")
    with open(extracted) as fh:
        data = json.load(fh)
    try:
        bot = {k: float(data["caps"][k]["bot_ff"]) for k in GEN.KEYS}
    except (KeyError, TypeError, ValueError) as e:
        raise ValueError(f"{extracted}: no bot_ff for every capacitor ({e})") from None
    side = lambda groups: sum(float(np.mean([bot[k] for k in g])) for g in groups)
    return side(VIN_AT_O), side(VIN_AT_E)


def dummy_wiring_units(unit_ff, extracted=ARRAY_EXTRACTED):
    """Units (not whole) that the balance dummy takes on, or gives up where
    negative, so that vin sees the same capacitance at both kinds of
    instant with the bottom-plate wiring as extracted."""
    at_o, at_e = vin_wiring(extracted)
    return (at_o - at_e) / unit_ff


def array_top_plate(counts, extracted=ARRAY_EXTRACTED):
    """{X0, Y0: fF} of the array's own top-plate parasitic, from the
    extracted array (make array-parasitics), and the file it came from.
    The counts and the drawn array are a fixed point: after the counts
    change, the array is drawn and extracted again and the search rerun."""
    fixed = read_extracted(extracted)
    if fixed is None:
        raise ValueError(f"{extracted}: no extracted array; run make array-parasitics")
    return fixed, os.path.relpath(extracted, ROOT)


def _cards(path):
    cards = []
    for line in open(path):
        line = line.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and cards:
            cards[-1] += " " + line.lstrip()[1:]
        else:
            cards.append(line)
    return cards


def f_copies(netlist=BRANCH_NETLIST):
    """Number of tg copies that make the PCTSC's top-plate switch: the
    instances of .subckt pctsc between its top and agnd."""
    inside, n = False, 0
    for c in _cards(netlist):
        w = c.lower().split()
        if w[0] == ".subckt":
            inside = len(w) > 1 and w[1] == "pctsc"
        elif w[0] == ".ends":
            inside = False
        elif inside and w[0].startswith("x") and w[1:3] == ["top", "agnd"] and "tg" in w:
            n += 1
    if n < 1:
        raise ValueError(f"{netlist}: .subckt pctsc has no switch from top to agnd")
    return n


def top_level_parts(netlist=TOP_NETLIST):
    """{X0, Y0: (route length um, f switch wn, wp of one copy)} from the top level."""
    cards = _cards(netlist)
    out = {}
    for k in PCTSC:
        cap = k.lower()
        route = [c for c in cards if re.match(rf"xrt_{cap}\s+{cap}_t\s+vss\s+wire_m4\b", c, re.I)]
        branch = [c for c in cards if re.match(rf"xb{cap}\s", c, re.I)]
        if len(route) != 1 or len(branch) != 1:
            raise ValueError(f"{netlist}: need one metal 4 route xrt_{cap} and one branch xb{cap}")
        par = dict(re.findall(r"(\w+)\s*=\s*([\d.]+)", route[0] + " " + branch[0]))
        try:
            out[k] = (float(par["len"]), float(par["wnf"]), float(par["wpf"]))
        except KeyError as e:
            raise ValueError(f"{netlist}: {cap} lacks {e}") from None
    return out


# metal to substrate, aF/um2 of area and aF/um of fringe (sky130A.tech), as
# the top level's wire_m3 and wire_m4 loads
ROUTE_AF = {"m3": (12.37, 40.99), "m4": (8.42, 36.68)}


def route_ff(length_um, layer):
    """A route of the top level, 0.3 um wide, to substrate (fF)."""
    area, fringe = ROUTE_AF[layer]
    return (length_um * 0.3 * area + 2 * (length_um + 0.3) * fringe) * 1e-3


def wire_m4_ff(length_um):
    return route_ff(length_um, "m4")


def _ct_parts(array, parts, copies):
    out = {}
    for k in PCTSC:
        length, wn, wp = parts[k]
        p = {"array": array[k], "route": wire_m4_ff(length),
             "switch": copies * (SWITCH_C0_FF + SWITCH_CN_FF_UM * wn + SWITCH_CP_FF_UM * wp)}
        p["total"] = p["array"] + p["route"] + p["switch"]
        out[k] = p
    return out


def top_plate_parasitics(counts, extracted=ARRAY_EXTRACTED, netlist=TOP_NETLIST,
                         branches=BRANCH_NETLIST):
    """Ct of X0 and Y0 (fF) with its parts, {K: {array, route, switch,
    total}}, and the array part's source.

    A PCTSC delivers K vin K/(K + Ct), Ct being the capacitance on its
    floating top plate besides K: the array's top-plate wiring (as
    extracted, or the generator's estimate), the route to the switch and
    the f switch's junctions and overlaps, from the top level's netlist."""
    array, source = array_top_plate(counts, extracted)
    return _ct_parts(array, top_level_parts(netlist), f_copies(branches)), source


def wiring_function(extracted=ARRAY_EXTRACTED, netlist=TOP_NETLIST, branches=BRANCH_NETLIST):
    """The PCTSCs' top-plate wiring {X0, Y0: fF} (all of Ct but the trim) as
    a function of candidate counts (arrays), for the search."""
    parts, copies = top_level_parts(netlist), f_copies(branches)

    def ct(caps):
        out = _ct_parts(array_top_plate(caps, extracted)[0], parts, copies)
        return {k: out[k]["total"] for k in PCTSC}
    return ct


def effective(counts, ct_ff, unit_ff):
    """Counts with each PCTSC as its K_eff = K^2 / (K + Ct), in units of
    unit_ff."""
    c = dict(counts)
    for k in PCTSC:
        units = np.asarray(c[k], dtype=float)
        c[k] = units ** 2 / (units + np.asarray(ct_ff[k], dtype=float) / unit_ff)
    return c


# A PCTSC's top plate carries a trim capacitor to vss besides its wiring,
# a square MIM drawn in the array. Its value puts the notch's zero on the
# unit circle at 427.0 kHz. It follows the units over the MIM corners,
# though not exactly (its edge is a larger share of it), and the wiring
# does not follow them at all.
TRIM_MIN_FF, TRIM_MAX_FF = 9.2, 180.0             # sides 2.0 and 9.3 um
TRIM_GRID_UM = 0.01


def trims(caps, wiring_ff, unit_ff):
    """{X0, Y0: fF} of trim capacitor that nulls T1 at the notch exactly,
    for counts (scalars or arrays of candidates) whose PCTSC top plates
    already carry wiring_ff, at a unit of unit_ff. The numerator is linear
    in X0_eff and Y0_eff: N = N0 - X0_eff B (1 - z^-1) + Y0_eff (C + E -
    E z^-1), a complex equation in two real unknowns."""
    Zi = np.exp(-2j * np.pi * hz.NOTCH_HZ / hz.FS_IN)
    zi = Zi ** 2
    c = {k: np.asarray(v, dtype=float) for k, v in caps.items()}
    xr = c["X1"] * Zi + c["X2"] * Zi ** 2 + c["X3"] * Zi ** 3
    yr = c["Y1"] * Zi + c["Y2"] * Zi ** 2 + c["Y3"] * Zi ** 3
    a = c["B"] * (1 - zi)
    b = c["C"] + c["E"] - c["E"] * zi
    n0 = a * xr - b * yr
    # x a - y b = n0
    det = -a.real * b.imag + b.real * a.imag
    x = (-n0.real * b.imag + b.real * n0.imag) / det
    y = (a.real * n0.imag - a.imag * n0.real) / det
    out = {}
    for k, eff in (("X0", x), ("Y0", y)):
        ct_units = c[k] ** 2 / eff - c[k]
        out[k] = ct_units * unit_ff - np.asarray(wiring_ff[k], dtype=float)
    return out


def trim_side(trim_ff):
    """Side (um) of the square MIM of a trim, on the drawing grid."""
    ca, dw = kit_terms("nom")
    return round(round((np.sqrt(trim_ff / ca) - dw) / TRIM_GRID_UM) * TRIM_GRID_UM, 2)


def trim_ff_of(side_um):
    return mim.square(side_um, kit_terms("nom"))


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
    at vg1 and Y2 = 1 at vg2."""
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
    with np.errstate(divide="ignore"):          # an exact null is an infinite rejection
        gn = 20 * np.log10(mag(hz.NOTCH_HZ))
    return fp, gp, gp - gn


def _drawn(caps, dummy_wiring=None):
    """Dummy units and all units drawn, for counts that may be arrays.

    Without dummy_wiring the dummy balances the units alone. With it, the
    dummy is the whole count nearest the balance that leaves an even number
    of units drawn (the array's common centroid places odd counts in pairs
    of triangles), so within a unit of it."""
    balance = caps["X0"] + caps["Y0"] + caps["X2"] + caps["Y2"] - caps["X1"] - caps["Y1"] - caps["X3"] - caps["Y3"]
    others = sum(caps[k] for k in NODE1 + NODE2) + caps["X2"] + caps["X3"] + caps["Y2"] + caps["Y3"]
    if dummy_wiring is None:
        dummy = balance
    else:
        parity = np.mod(others, 2)
        dummy = 2 * np.floor((balance + dummy_wiring - parity) / 2 + 0.5) + parity
    return dummy, others + dummy


# The band that the count search holds to H(z). The loop runs at the input
# rate, so every input up to 960 kHz reaches the output (480 to 960 kHz
# folded), and is held wherever |H| is within 20 dB of its peak.
BAND_FLOOR_DB = 20.0
BAND_TOL_DB = {"nom": 0.2, "high": 0.3, "low": 0.3}


def band_hz(step=1e3):
    f = np.arange(0.0, hz.FS_OUT + 0.5 * step, step)
    with np.errstate(divide="ignore"):          # H has a zero at DC
        g = 20 * np.log10(np.abs(hz.response(f)))
    return f[g >= hz.peak()[1] - BAND_FLOOR_DB]


BAND_HZ = band_hz()


def band_errors(caps, f=BAND_HZ):
    """Largest |T1/H| in dB and largest phase of T1/H in degrees over the
    frequencies f, for capacitances (arrays of candidates give arrays)."""
    r = transfer(f, caps)[0] / hz.response(f)
    return np.abs(20 * np.log10(np.abs(r))).max(axis=-1), np.abs(np.degrees(np.angle(r))).max(axis=-1)


def search_table(n1, n2, wiring_ff=None, unit_ff=UNIT_FF, dummy_wiring=None, span=2, chunk=100000):
    """Every set of whole unit counts near the scaled ratios, with X1 = n1
    units at vg1 and Y2 = n2 at vg2, that meets the targets with its trims,
    and its figures. wiring_ff gives the PCTSCs' top-plate wiring: {X0, Y0:
    fF}, a function of the candidate counts (arrays) returning that, or
    none for no wiring; unit_ff is the unit with the metal between its
    plates; dummy_wiring is `dummy_wiring_units` (none balances the units
    alone).

    Every other capacitor takes its rounded count (for a PCTSC, the count
    whose K_eff is the ratio with a mid-range trim) or up to `span` units
    either side (5^11 sets with span 2, searched exhaustively and
    deterministically). Each set gets the trims that null the notch at
    typical (`trims`). A set is kept if both trims can be drawn, the
    balance dummy is not negative, its drawn units are even in number
    (`_drawn`), its peak lies within 0.2% and 0.05 dB of H(z)'s,
    and T1 lies within BAND_TOL_DB of H(z) over the band at typical and at
    both MIM corners (the wiring fixed, the trims and units at the kit's
    corner). A first pass judges a few frequencies of the band at typical.

    Returns (base counts, keys searched, array of candidate indices, dict
    of figure arrays: units, band_db and band_deg per MIM corner and the
    notch rejection at each MIM corner)."""
    wiring_of = wiring_ff if callable(wiring_ff) else (lambda caps: wiring_ff or {k: 0.0 for k in PCTSC})
    r = scaled_ratios()
    f0, g0 = hz.peak()
    ideal = {k: r[k] * (n1 if k in NODE1 else n2) for k in r}
    w0 = wiring_of({k: np.array([float(round(v))]) for k, v in ideal.items()})
    for k in PCTSC:
        # K^2 / (K + ct) = ideal: the PCTSC's count sits above its ratio
        ct = (float(np.asarray(w0[k]).ravel()[0]) + 0.5 * (TRIM_MIN_FF + TRIM_MAX_FF)) / unit_ff
        ideal[k] = 0.5 * (ideal[k] + np.sqrt(ideal[k] ** 2 + 4 * ideal[k] * ct))
    base = {k: int(round(v)) for k, v in ideal.items()}
    base["X1"], base["Y2"] = n1, n2
    keys = [k for k in NODE1 + NODE2 if k not in ("X1", "Y2")]
    m = 2 * span + 1
    coarse = np.array([f0, 100e3, 300e3, 30e3, 380e3, 500e3, 660e3, 700e3, 736e3, 751e3, 800e3, 960e3])
    h_coarse = hz.response(coarse)
    fine = np.linspace(195e3, 222e3, 541)

    def sets(idx):
        caps = {k: np.full((len(idx), 1), float(base[k])) for k in base}
        for j, k in enumerate(keys):
            caps[k] = caps[k] + ((idx // m ** j) % m - span)[:, None]
        return caps

    def trimmed(caps):
        wiring = wiring_of(caps)
        trim = trims(caps, wiring, unit_ff)
        fits = np.ones(len(caps["X0"]), dtype=bool)
        for k in PCTSC:
            fits &= (trim[k][:, 0] >= TRIM_MIN_FF) & (trim[k][:, 0] <= TRIM_MAX_FF)
        return wiring, trim, fits

    # first pass: trims that can be drawn, and the band at a few frequencies
    keep = []
    for s0 in range(0, m ** len(keys), chunk):
        idx = np.arange(s0, min(s0 + chunk, m ** len(keys)))
        caps = sets(idx)
        dummy, drawn = _drawn(caps, dummy_wiring)
        wiring, trim, fits = trimmed(caps)
        ok = fits & (dummy[:, 0] >= 0) & (np.round(drawn[:, 0]).astype(int) % 2 == 0)
        if not ok.any():
            continue
        idx = idx[ok]
        caps = sets(idx)
        wiring, trim, _ = trimmed(caps)
        g = transfer(coarse, effective(caps, {k: wiring[k] + trim[k] for k in PCTSC}, unit_ff))[0] / h_coarse
        keep.append(idx[np.all(np.abs(20 * np.log10(np.abs(g))) <= BAND_TOL_DB["nom"], axis=1)])
    keep = np.concatenate(keep) if keep else np.array([], dtype=int)

    # the peak, the whole band and the notch at the MIM corners
    found, figs = [], {}
    for s0 in range(0, len(keep), 5000):
        idx = keep[s0:s0 + 5000]
        caps = sets(idx)
        wiring, trim, _ = trimmed(caps)
        eff = effective(caps, {k: wiring[k] + trim[k] for k in PCTSC}, unit_ff)
        g = 20 * np.log10(np.abs(transfer(fine, eff)[0]))
        fp, gp = fine[np.argmax(g, axis=1)], g.max(axis=1)
        ok = (np.abs(fp / f0 - 1) < 0.002) & (np.abs(gp - g0) < 0.05)
        row = {"units": _drawn(caps, dummy_wiring)[1][:, 0]}
        row["band_db_nom"], row["band_deg_nom"] = band_errors(eff)
        ok &= row["band_db_nom"] <= BAND_TOL_DB["nom"]
        for cap in MIM_CORNERS:
            ct, unit = at_corner(wiring, trim, unit_ff, cap)
            eff = effective(caps, ct, unit)
            row[f"band_db_{cap}"], row[f"band_deg_{cap}"] = band_errors(eff)
            ok &= row[f"band_db_{cap}"] <= BAND_TOL_DB[cap]
            t1 = np.abs(transfer(hz.NOTCH_HZ, eff)[0][:, 0])
            with np.errstate(divide="ignore"):
                row[f"notch_db_{cap}"] = gp - 20 * np.log10(t1)
        found.append(idx[ok])
        for q, v in row.items():
            figs.setdefault(q, []).append(v[ok])
    idx = np.concatenate(found) if found else np.array([], dtype=int)
    figs = {q: np.concatenate(v) for q, v in figs.items()}
    return base, keys, idx, figs


def search_counts(n1, n2, wiring_ff=None, unit_ff=UNIT_FF, dummy_wiring=None, span=2):
    """The set of `search_table` whose shallower notch at the two MIM
    corners is deepest; ties go to fewer units."""
    base, keys, idx, figs = search_table(n1, n2, wiring_ff, unit_ff, dummy_wiring, span)
    if not len(idx):
        raise ValueError(f"no whole counts near n1={n1}, n2={n2} meet the peak and band targets "
                         "with a trim that can be drawn")
    rej = np.minimum(*(figs[f"notch_db_{cap}"] for cap in MIM_CORNERS))
    order = np.lexsort((-idx, figs["units"], -np.round(rej, 6)))
    i = idx[order[0]]
    m = 2 * span + 1
    counts = dict(base)
    for j, k in enumerate(keys):
        counts[k] += int((i // m ** j) % m - span)
    return counts


def balance_dummy(counts, dummy_wiring=None):
    """Units of the dummy that samples vin at the end of E, so that vin sees
    the same capacitance at both kinds of instant: the units alone, or with
    dummy_wiring (`dummy_wiring_units`) the bottom-plate wiring too, to
    within a unit that keeps the units drawn even.

    End of O: X0, Y0, X2 (one of its pair), Y2 (one of its pair).
    End of E: X1, Y1, X3 (one of its pair), Y3 (one of its pair), dummy.
    """
    dummy = int(round(float(_drawn({k: float(v) for k, v in counts.items()}, dummy_wiring)[0])))
    if dummy < 0:
        raise ValueError("end of E carries more capacitance than end of O; move the dummy")
    return dummy


def total_units(counts, dummy_wiring=None):
    """Units drawn: X2, X3, Y2, Y3 are pairs; plus the balance dummy."""
    pairs = sum(counts[k] for k in ("X2", "X3", "Y2", "Y3"))
    return sum(counts.values()) + pairs + balance_dummy(counts, dummy_wiring)


def design_counts(n1, n2, extracted=ARRAY_EXTRACTED, netlist=TOP_NETLIST):
    """Counts searched with each candidate's own wiring and the extracted
    unit, and the trims drawn for them. Returns (counts, Ct parts with the
    trim, trim sides in um, Ct source, unit in fF, dummy's wiring units)."""
    unit = read_unit(extracted)
    dummy_wiring = dummy_wiring_units(unit, extracted)
    counts = search_counts(n1, n2, wiring_function(extracted, netlist), unit, dummy_wiring)
    parts, source = top_plate_parasitics(counts, extracted, netlist)
    wiring = {k: parts[k]["total"] for k in PCTSC}
    ideal = trims({k: float(v) for k, v in counts.items()}, wiring, unit)
    sides = {k: trim_side(float(ideal[k])) for k in PCTSC}
    for k in PCTSC:
        parts[k]["trim"] = trim_ff_of(sides[k])
        parts[k]["total"] = wiring[k] + parts[k]["trim"]
    parts = {k: {q: float(v) for q, v in p.items()} for k, p in parts.items()}
    return counts, parts, sides, source, unit, dummy_wiring


def corner_figures(counts, parts, unit_ff):
    """{nom, high, low: figures} of counts whose PCTSCs carry Ct parts
    ({X0, Y0: {trim, total, ...}} in fF at typical) on a unit of unit_ff
    at typical, at the kit's typical MIM and its two corners: peak
    frequency and gain, notch rejection, and the largest magnitude and
    phase error against H(z) over the band."""
    wiring = {k: parts[k]["total"] - parts[k]["trim"] for k in PCTSC}
    trim = {k: parts[k]["trim"] for k in PCTSC}
    out = {}
    for cap in ("nom",) + MIM_CORNERS:
        ct, unit = at_corner(wiring, trim, unit_ff, cap)
        eff = effective(counts, ct, unit)
        fp, gp, rej = figures(eff)
        db, deg = band_errors(eff)
        out[cap] = {"peak_hz": float(fp), "peak_db": float(gp), "notch_rej_db": float(rej),
                    "band_db": float(db), "band_deg": float(deg), "unit_ff": float(unit),
                    "ct_ff": {k: float(ct[k]) for k in PCTSC}}
    return out


def main(argv=None):
    p = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    p.add_argument("--n1", type=int, default=9, help="units of X1 at vg1")
    p.add_argument("--n2", type=int, default=7, help="units of Y2 at vg2")
    p.add_argument("--write", metavar="JSON", help="write the counts file")
    a = p.parse_args(argv)
    counts, parts, sides, source, unit, dummy_wiring = design_counts(a.n1, a.n2)
    fig = corner_figures(counts, parts, unit)
    f0, g0 = hz.peak()
    rounding = {"peak_hz": 1, "peak_db": 4, "notch_rej_db": 2, "band_db": 3, "band_deg": 2, "unit_ff": 2}

    def tidy(d):
        out = {q: round(v, rounding[q]) for q, v in d.items() if q in rounding}
        out["ct_ff"] = {k: round(v, 2) for k, v in d["ct_ff"].items()}
        return out
    out = {
        "generated_by": "python3 -m model.design --n1 %d --n2 %d --write" % (a.n1, a.n2),
        "note": ("generated file: unit counts of every capacitor and the PCTSC trims, from the design "
                 "calculation; band_db and band_deg are the largest error of V1 against H(z) wherever "
                 "|H| is within 20 dB of its peak, 0 to 960 kHz"),
        "counts": counts,
        "dummy_E": balance_dummy(counts, dummy_wiring),
        "dummy_wiring_units": round(dummy_wiring, 3),
        "total_units": total_units(counts, dummy_wiring),
        "unit_ff": round(unit, 3),
        "trim_side_um": sides,
        "ct_ff": {k: {q: round(v, 2) for q, v in parts[k].items()} for k in PCTSC},
        "ct_source": source,
        "with_ct": tidy(fig["nom"]),
        "mim_corners": {f"cap_{cap}": tidy(fig[cap]) for cap in MIM_CORNERS},
        "target": {"peak_hz": round(f0, 1), "peak_db": round(g0, 4),
                   "band_db": {"typical": BAND_TOL_DB["nom"], "mim_corners": BAND_TOL_DB["high"]}},
    }
    text = json.dumps(out, indent=1) + "\n"
    if a.write:
        with open(a.write, "w") as fh:
            fh.write(text)
    sys.stdout.write(text)


if __name__ == "__main__":
    main()
