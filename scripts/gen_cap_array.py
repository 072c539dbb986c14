#!/usr/bin/env python3
"""Generate the capacitor array cell: xschem/cap_array.sch and .sym.

Every unit is its own sky130_fd_pr__cap_mim_m3_1 instance, W = L = 5.4 um
(c0 the top plate, capm; c1 the bottom plate, metal 3), so that mismatch is
drawn per unit. The unit counts come from model/counts.json; the ports are
those of doc/design.md, "Capacitor array": K_t and K_b for each capacitor K
of KEYS (in that order, t before b), then vss.

The units sit on a placement grid meant for the common-centroid layout in
Magic: a square core of odd side holding every active unit, with a ring of
dummy units around it (plates on vss). Each capacitor is placed in
point-symmetric pairs about the core's centre; an odd count adds one
triangle of three units whose centroid is the centre, and the capacitor
whose count is odd next to it gets the mirrored triangle, so every
capacitor's centroid is the core's centre exactly. The remaining core
cells are dummies. `placement()` returns the grid (rows of capacitor keys,
"dum" for a dummy) and `--grid` prints it; instance names carry their
capacitor, row and column (Cx0_r03c07), so the layout can read them too.

Inside the cell: the estimated wire loads of each plate net to vss, plain
capacitors (the kit has no device for wiring). See WIRE below.

usage: python3 scripts/gen_cap_array.py [--grid]
"""

import json
import math
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
COUNTS = ROOT / "model" / "counts.json"
OUT_SCH = ROOT / "xschem" / "cap_array.sch"
OUT_SYM = ROOT / "xschem" / "cap_array.sym"

# Capacitors of the array, in port order, and the counts.json entry of each.
# X2, X3, Y2, Y3 are pairs: both halves have the count of that capacitor.
KEYS = ("x0", "x1", "x2a", "x2b", "x3a", "x3b",
        "y0", "y1", "y2a", "y2b", "y3a", "y3b",
        "a", "b", "c", "d", "e", "dm")
SOURCE = {"x0": "X0", "x1": "X1", "x2a": "X2", "x2b": "X2", "x3a": "X3", "x3b": "X3",
          "y0": "Y0", "y1": "Y1", "y2a": "Y2", "y2b": "Y2", "y3a": "Y3", "y3b": "Y3",
          "a": "A", "b": "B", "c": "C", "d": "D", "e": "E", "dm": "dummy_E"}

# ---- the unit and the grid (data for the layout) ----
UNIT_W_UM = 5.4            # capm side
MET3_ENC_UM = 0.14         # metal 3 enclosure of capm (bottom plate side 5.68 um)
PITCH_UM = 8.0             # unit pitch, both axes: 2.32 um between bottom plates for routing
RING = 1                   # rings of dummy units around the core
MAX_UNITS = 800            # budget of units, dummies included (architecture)

# ---- estimated wire loads to vss (kit layer capacitances) ----
# From the kit's Magic tech file (sky130A.tech, extract style ngspice,
# nominal): metal 3 to substrate 12.37 aF/um2 area, 40.99 aF/um fringe;
# metal 4 to substrate 8.42 aF/um2, 36.68 aF/um. Routing: each unit has a
# strap one pitch long, 0.3 um wide, and each net a trunk one array side
# long, 0.3 um wide; bottom plates are reached in metal 3, top plates
# (capm, through via 3) in metal 4. Capm over its own bottom plate is in the
# kit's MIM model; metal 3 under it, to the substrate, is not.
#   bottom plate, a unit: metal 3 of 5.68 x 5.68 um:
#     32.26 um2 * 12.37 aF + 22.72 um * 40.99 aF = 0.399 + 0.931 = 1.330 fF
#   strap, metal 3, 8 x 0.3 um:
#     2.40 um2 * 12.37 aF + 16.6 um * 40.99 aF = 0.030 + 0.680 = 0.710 fF
#   so the bottom plate net: 2.04 fF a unit
#   strap, metal 4, 8 x 0.3 um (the top plate net, a unit):
#     2.40 um2 * 8.42 aF + 16.6 um * 36.68 aF = 0.020 + 0.609 = 0.629 fF
#   trunk of side L = (core + 2 rings) * 8 um, 0.3 um wide (168 um for 21 units):
#     metal 3: 0.3 L * 12.37 aF + 2 (L + 0.3) * 40.99 aF = 14.4 fF at 168 um
#     metal 4: 0.3 L * 8.42 aF + 2 (L + 0.3) * 36.68 aF = 12.8 fF at 168 um
# Coupling between nets (metal 4 over metal 3, neighbouring straps) is left
# to the extraction of the drawn array.
WIRE = {
    "m3_area_af_um2": 12.37, "m3_fringe_af_um": 40.99,
    "m4_area_af_um2": 8.42, "m4_fringe_af_um": 36.68,
    "wire_w_um": 0.3,
}


def wire_w(length_um, area, fringe):
    """Capacitance (fF) to substrate of a wire of the given length, 0.3 um wide."""
    w = WIRE["wire_w_um"]
    return (length_um * w * area + 2 * (length_um + w) * fringe) * 1e-3


def wire_loads(counts, side_units):
    """{net: fF} of the estimated load of every plate net to vss."""
    plate = UNIT_W_UM + 2 * MET3_ENC_UM
    m3a, m3f = WIRE["m3_area_af_um2"], WIRE["m3_fringe_af_um"]
    m4a, m4f = WIRE["m4_area_af_um2"], WIRE["m4_fringe_af_um"]
    c_plate = (plate * plate * m3a + 4 * plate * m3f) * 1e-3
    c_strap_b = wire_w(PITCH_UM, m3a, m3f)
    c_strap_t = wire_w(PITCH_UM, m4a, m4f)
    trunk = side_units * PITCH_UM
    c_trunk_b = wire_w(trunk, m3a, m3f)
    c_trunk_t = wire_w(trunk, m4a, m4f)
    loads = {}
    for k in KEYS:
        n = counts[k]
        loads[f"{k}_b"] = n * (c_plate + c_strap_b) + c_trunk_b
        loads[f"{k}_t"] = n * c_strap_t + c_trunk_t
    return loads


def read_counts(path=COUNTS):
    data = json.loads(pathlib.Path(path).read_text())
    c = data["counts"]
    counts = {}
    for k in KEYS:
        src = SOURCE[k]
        n = data[src] if src == "dummy_E" else c[src]
        if not isinstance(n, int) or n < 1:
            raise SystemExit(f"gen_cap_array: bad count {src} = {n!r} in {path}")
        counts[k] = n
    return counts


def core_side(n_active):
    """Smallest odd side whose square holds every active unit and the centre."""
    s = 1
    while s * s < n_active + 1:
        s += 2
    return s


def triangles(h):
    """Candidate triangles (a, b, c) with a + b + c = 0, cells within +-h of
    the centre, none on it, ordered from the most compact outwards."""
    cells = [(i, j) for i in range(-h, h + 1) for j in range(-h, h + 1) if (i, j) != (0, 0)]
    cells.sort(key=lambda p: (p[0] ** 2 + p[1] ** 2, p))
    out = []
    for ia, a in enumerate(cells):
        for b in cells[ia + 1:]:
            c = (-a[0] - b[0], -a[1] - b[1])
            if c == (0, 0) or max(abs(c[0]), abs(c[1])) > h or c in (a, b):
                continue
            tri = (a, b, c)
            mir = tuple((-p[0], -p[1]) for p in tri)
            if set(tri) & set(mir):
                continue
            out.append(tri)
    out.sort(key=lambda t: (sum(p[0] ** 2 + p[1] ** 2 for p in t), t))
    return out


def placement(counts=None):
    """The placement grid: a list of rows (top first) of capacitor keys, "dum"
    for a dummy. Core cells are taken as (i, j) offsets from the centre."""
    if counts is None:
        counts = read_counts()
    n_active = sum(counts.values())
    s = core_side(n_active)
    h = s // 2
    side = s + 2 * RING
    if side * side > MAX_UNITS:
        raise SystemExit(f"gen_cap_array: {side * side} units exceed {MAX_UNITS}")
    cell = {}                                   # (i, j) -> key

    # odd counts: a triangle each, mirrored between two capacitors
    odd = [k for k in KEYS if counts[k] % 2]
    if len(odd) % 2:
        raise SystemExit("gen_cap_array: an odd number of odd counts (total is odd)")
    odd.sort(key=lambda k: counts[k])           # the smallest get the most compact triangles
    tris = triangles(h)
    used = set()
    for m in range(0, len(odd), 2):
        for tri in tris:
            mir = tuple((-p[0], -p[1]) for p in tri)
            if not (set(tri) | set(mir)) & used:
                break
        else:
            raise SystemExit("gen_cap_array: no room for the triangles")
        for p in tri:
            cell[p] = odd[m]
        for p in mir:
            cell[p] = odd[m + 1]
        used |= set(tri) | set(mir)
    cell[(0, 0)] = "dum"

    # pairs: the free half of the core in serpentine order, capacitors
    # interleaved by their share of the pairs (largest deficit first)
    need = {k: (counts[k] - (3 if counts[k] % 2 else 0)) // 2 for k in KEYS}
    half = []
    for r, i in enumerate(range(-h, 1)):
        js = list(range(-h, h + 1)) if i < 0 else list(range(1, h + 1))
        if r % 2:
            js.reverse()
        half += [(i, j) for j in js if (i, j) not in cell]
    n_fill = len(half) - sum(need.values())
    if n_fill < 0:
        raise SystemExit("gen_cap_array: core too small")
    need["dum"] = n_fill
    total = len(half)
    done = {k: 0 for k in need}
    for step, p in enumerate(half, 1):
        k = max(need, key=lambda q: (need[q] * step / total - done[q], need[q]))
        done[k] += 1
        cell[p] = k
        cell[(-p[0], -p[1])] = k
    assert all(done[k] == need[k] for k in need), (done, need)

    rows = []
    for r in range(side):
        row = []
        for c in range(side):
            i, j = r - RING - h, c - RING - h
            row.append(cell.get((i, j), "dum") if abs(i) <= h and abs(j) <= h else "dum")
        rows.append(row)
    return rows


def centroid_error(rows):
    """{key: (di, dj)} centroid of each capacitor from the core's centre, in cells."""
    side = len(rows)
    mid = (side - 1) / 2
    acc = {}
    for r, row in enumerate(rows):
        for c, k in enumerate(row):
            if k == "dum":
                continue
            a = acc.setdefault(k, [0, 0, 0])
            a[0] += r - mid
            a[1] += c - mid
            a[2] += 1
    return {k: (a[0] / a[2], a[1] / a[2]) for k, a in acc.items()}


# ---- xschem output ----
HEAD = "v {xschem version=3.4.5 file_version=1.2}"


def write_sym(path):
    n = len(KEYS)
    top, bot = -20 * n - 20, 20 * n + 40
    out = [HEAD, "G {}", "K {type=subcircuit", 'format="@name @pinlist @symname"',
           'template="name=x1"', "}", "V {}", "S {}", "E {}",
           f"L 4 -80 {top} 80 {top} {{}}", f"L 4 -80 {bot} 80 {bot} {{}}",
           f"L 4 -80 {top} -80 {bot} {{}}", f"L 4 80 {top} 80 {bot} {{}}"]
    for i, k in enumerate(KEYS):
        y = top + 40 + 40 * i
        out.append(f"L 4 -100 {y} -80 {y} {{}}")
        out.append(f"B 5 -102.5 {y - 2.5} -97.5 {y + 2.5} {{name={k}_t dir=inout}}")
        out.append(f"T {{{k}_t}} -75 {y - 6} 0 0 0.15 0.15 {{}}")
        out.append(f"L 4 80 {y} 100 {y} {{}}")
        out.append(f"B 5 97.5 {y - 2.5} 102.5 {y + 2.5} {{name={k}_b dir=inout}}")
        out.append(f"T {{{k}_b}} 75 {y - 6} 0 1 0.15 0.15 {{}}")
    out.append(f"L 4 0 {bot} 0 {bot + 20} {{}}")
    out.append(f"B 5 -2.5 {bot + 17.5} 2.5 {bot + 22.5} {{name=vss dir=inout}}")
    out.append(f"T {{vss}} 4 {bot - 16} 0 0 0.15 0.15 {{}}")
    out.append(f"T {{@symname}} -60 {top - 30} 0 0 0.25 0.25 {{}}")
    out.append(f"T {{@name}} -60 {top - 55} 0 0 0.2 0.2 {{}}")
    out.append(f"T {{generated by scripts/gen_cap_array.py}} -75 {bot - 30} 0 0 0.12 0.12 {{}}")
    path.write_text("\n".join(out) + "\n")


def write_sch(path, counts, rows, loads):
    side = len(rows)
    out = [HEAD, "G {}", "K {}", "V {}", "S {}", "E {}"]
    nid = [0]

    def lab(x, y, net, flip=0):
        nid[0] += 1
        out.append(f"C {{devices/lab_pin.sym}} {x} {y} 0 {flip} {{name=l{nid[0]} sig_type=std_logic lab={net}}}")

    tot = {k: counts[k] for k in KEYS}
    n_dum = sum(r.count("dum") for r in rows)
    txt = ("cap_array: generated by scripts/gen_cap_array.py from model/counts.json; do not edit.\n"
           f"{side} x {side} units of sky130_fd_pr__cap_mim_m3_1, W = L = {UNIT_W_UM} um "
           f"(c0 top plate, c1 bottom plate), pitch {PITCH_UM} um: "
           f"{sum(tot.values())} active, {n_dum} dummies (plates on vss).\n"
           "Instances are drawn where the layout puts them (row r, column c): "
           "each capacitor's centroid is the centre.")
    out.append(f"T {{{txt}}} 0 -420 0 0 0.4 0.4 {{}}")
    arith = ("Estimated wire loads to vss (kit layer capacitances, sky130A.tech, nominal):\n"
             "bottom plate: metal 3 5.68 x 5.68 um: 32.26 um2 * 12.37 aF + 22.72 um * 40.99 aF = 1.330 fF a unit,\n"
             "  plus a metal 3 strap 8 x 0.3 um: 0.030 + 0.680 = 0.710 fF a unit;\n"
             "top plate: a metal 4 strap 8 x 0.3 um: 2.40 um2 * 8.42 aF + 16.6 um * 36.68 aF = 0.629 fF a unit;\n"
             f"each net a trunk of {side * PITCH_UM:g} um, 0.3 um wide: metal 3 "
             f"{wire_w(side * PITCH_UM, WIRE['m3_area_af_um2'], WIRE['m3_fringe_af_um']):.1f} fF (bottom), metal 4 "
             f"{wire_w(side * PITCH_UM, WIRE['m4_area_af_um2'], WIRE['m4_fringe_af_um']):.1f} fF (top).\n"
             "Capm over its bottom plate is in the kit's MIM model; metal 3 to substrate is not.")
    out.append(f"T {{{arith}}} 0 -300 0 0 0.3 0.3 {{}}")

    dx, dy = 120, 120
    x0, y0 = 0, 0
    for r, row in enumerate(rows):
        for c, k in enumerate(row):
            x, y = x0 + c * dx, y0 + r * dy
            name = f"C{k}_r{r:02d}c{c:02d}"
            top, bot = ("vss", "vss") if k == "dum" else (f"{k}_t", f"{k}_b")
            out.append(f"C {{sky130_fd_pr/cap_mim_m3_1.sym}} {x} {y} 0 0 "
                       f"{{name={name} model=cap_mim_m3_1 W={UNIT_W_UM} L={UNIT_W_UM} MF=1 spiceprefix=X}}")
            lab(x, y - 30, top)
            lab(x, y + 30, bot)

    # wire loads, below the array
    yw = y0 + side * dy + 120
    for i, k in enumerate(KEYS):
        for j, p in enumerate(("t", "b")):
            net = f"{k}_{p}"
            x = x0 + (2 * i + j) * dx
            nid[0] += 1
            out.append(f"C {{devices/capa.sym}} {x} {yw} 0 0 "
                       f"{{name=Cw_{net} m=1 value={loads[net]:.2f}f}}")
            lab(x, yw - 30, net)
            lab(x, yw + 30, "vss")
    out.append(f"T {{wire load estimates, per plate net (see above)}} {x0} {yw - 90} 0 0 0.3 0.3 {{}}")

    # ports, in the symbol's order
    yp = yw + 200
    for i, k in enumerate(KEYS):
        for j, p in enumerate(("t", "b")):
            out.append(f"C {{devices/iopin.sym}} {x0 + (2 * i + j) * dx} {yp} 0 0 {{name=p_{k}_{p} lab={k}_{p}}}")
    out.append(f"C {{devices/iopin.sym}} {x0 + 2 * len(KEYS) * dx} {yp} 0 0 {{name=p_vss lab=vss}}")
    path.write_text("\n".join(out) + "\n")


def main(argv):
    counts = read_counts()
    rows = placement(counts)
    if "--grid" in argv:
        w = max(len(k) for k in KEYS + ("dum",))
        for row in rows:
            print(" ".join(k.rjust(w) for k in row))
        for k, (di, dj) in sorted(centroid_error(rows).items()):
            print(f"# {k}: {counts[k]} units, centroid offset ({di:+.3f}, {dj:+.3f}) cells")
        return 0
    loads = wire_loads(counts, len(rows))
    write_sym(OUT_SYM)
    write_sch(OUT_SCH, counts, rows, loads)
    n = len(rows)
    print(f"{OUT_SCH.relative_to(ROOT)}: {n} x {n} = {n * n} units, "
          f"{sum(counts.values())} active, {sum(r.count('dum') for r in rows)} dummies")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
