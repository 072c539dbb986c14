"""Generate the capacitor array cell, xschem/cap_array.sch and .sym, and its placement grid."""

import itertools
import json
import math
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
COUNTS = ROOT / "model" / "counts.json"
OUT_SCH = ROOT / "xschem" / "cap_array.sch"
OUT_SYM = ROOT / "xschem" / "cap_array.sym"
OUT_TRIMS = ROOT / "benches" / "cap_array_trims.spice"

# capacitors in port order, and their counts.json entries
# The halves of X2, X3, Y2 and Y3 each have the whole capacitor's count.
KEYS = ("x0", "x1", "x2a", "x2b", "x3a", "x3b",
        "y0", "y1", "y2a", "y2b", "y3a", "y3b",
        "a", "b", "c", "d", "e", "dm")
SOURCE = {"x0": "X0", "x1": "X1", "x2a": "X2", "x2b": "X2", "x3a": "X3", "x3b": "X3",
          "y0": "Y0", "y1": "Y1", "y2a": "Y2", "y2b": "Y2", "y3a": "Y3", "y3b": "Y3",
          "a": "A", "b": "B", "c": "C", "d": "D", "e": "E", "dm": "dummy_E"}
# The bottom plate of these meets the virtual ground, so Ct enters their transfer.
PCTSC = ("x0", "y0")
DUMMY = "dum"

UNIT_W_UM = 5.4            # capm side
RING = 1                   # rings of dummy units around the core
MAX_UNITS = 800            # dummies included
TRIM_MIN_UM, TRIM_MAX_UM = 2.0, 9.3     # trim sides the layout has room for
GRID_UM = 0.005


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


def read_trims(path=COUNTS):
    """{x0, y0: side in um} of the trim capacitors."""
    data = json.loads(pathlib.Path(path).read_text())
    sides = data.get("trim_side_um")
    if not isinstance(sides, dict):
        raise SystemExit(f"gen_cap_array: no trim_side_um in {path}")
    out = {}
    for k in PCTSC:
        side = sides.get(SOURCE[k])
        if not isinstance(side, (int, float)) or not TRIM_MIN_UM <= side <= TRIM_MAX_UM:
            raise SystemExit(f"gen_cap_array: bad trim side {SOURCE[k]} = {side!r} in {path}")
        out[k] = round(float(side), 2)
    return out


def core_side(n_active):
    """Smallest odd side whose square holds every active unit and leaves no
    lone dummy, which could make no triangle of three."""
    s = 1
    while s * s < n_active + 1 or s * s - n_active == 1:
        s += 2
    return s


def mirror(cells):
    return tuple((-i, -j) for i, j in cells)


def column_runs(cell, h):
    """Runs in each core column (a run: vertically adjacent cells of one key)."""
    out = []
    for j in range(-h, h + 1):
        keys = [cell[(i, j)] for i in range(-h, h + 1)]
        out.append(1 + sum(a != b for a, b in zip(keys, keys[1:])))
    return out


def pour(fixed, pairs, order, h):
    """Fill the free cells in point-symmetric pairs: the upper half of the
    middle column, then columns -1, -2, ... alternately down and up, each
    key taking pairs[key] consecutive cells (and their mirrors). Cells left
    over are marked "?" (still to be given to triangles)."""
    seq = [(i, 0) for i in range(-1, -h - 1, -1)]
    for n, j in enumerate(range(-1, -h - 1, -1)):
        rows = range(-h, h + 1) if n % 2 == 0 else range(h, -h - 1, -1)
        seq += [(i, j) for i in rows]
    seq = [p for p in seq if p not in fixed]
    cell = dict(fixed)
    pos = 0
    for k in order:
        for _ in range(pairs[k]):
            if pos == len(seq):
                raise SystemExit("gen_cap_array: core too small")
            p = seq[pos]
            pos += 1
            cell[p] = cell[(-p[0], -p[1])] = k
    for p in seq[pos:]:
        cell[p] = cell[(-p[0], -p[1])] = "?"
    return cell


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
    items = {k: counts[k] for k in KEYS}
    items[DUMMY] = s * s - n_active

    # the centre: a run of the first odd capacitor, PCTSC first
    odd = [k for k in PCTSC if items[k] % 2]
    odd += sorted((k for k in items if items[k] % 2 and k not in PCTSC), key=lambda k: (-items[k], k))
    owner = odd[0]
    run0 = min(items[owner], s)
    fixed = {(i, 0): owner for i in range(-(run0 // 2), run0 // 2 + 1)}
    left = dict(items)
    left[owner] -= run0
    for k in odd[1:]:
        left[k] -= 3
    if min(left.values()) < 0:
        raise SystemExit("gen_cap_array: a capacitor too small for its triangle")

    # pour order, without the PCTSC, which are placed first
    order = [k for k in KEYS if k not in PCTSC and k != owner]
    order += [DUMMY] if owner != DUMMY else []
    order += [owner] if owner not in order else []
    pairs = {k: left[k] // 2 for k in items}
    reserved = -(-sum(pairs[k] for k in PCTSC) // s)

    # PCTSC columns
    # A PCTSC owner's units beyond the middle column start at the north end of
    # the column east of it, whose top side faces the middle, so the layout can
    # join them across that channel. The other PCTSC takes whole columns west
    # of the middle and its leftover starts at the north end of the next
    # column west. Mirrors go to the south end of the opposite column, whose
    # bottom side faces a longer run of their own, so the layout joins them
    # across that channel in the gap above the dummy ring.
    def place(k, seq):
        seq = [p for p in seq if p not in fixed and mirror((p,))[0] not in fixed]
        if len(seq) < pairs[k]:
            raise SystemExit("gen_cap_array: core too small")
        for p in seq[:pairs[k]]:
            fixed[p] = fixed[mirror((p,))[0]] = k
        pairs[k] = 0

    if owner in PCTSC:
        place(owner, [(i, -1) for i in range(h, -h - 1, -1)])
    for k in PCTSC:
        if k != owner:
            place(k, [(i, j) for j in range(-1, -h - 1, -1) for i in range(-h, h + 1)])

    # triangles near the column ends or the middle row
    # Greedy, each pair taking the candidate that leaves the fewest runs.
    rows = sorted({h, h - 1, -h, 1 - h, 0, 1, -1, 2, -2})
    cells = [(i, j) for i in rows for j in range(-h, h + 1) if abs(j) > reserved]
    allowed = set(cells)
    candidates = []
    for a, b in itertools.combinations(cells, 2):
        c = (-a[0] - b[0], -a[1] - b[1])
        if c in allowed and c > b and not {a, b, c} & set(mirror((a, b, c))):
            candidates.append((a, b, c))
    # PCTSC triangle, two cells stacked and one at the south end
    # This shape keeps its top plate to two short tracks.
    shaped = [((a, j), (a + 1, j), (-2 * a - 1, -2 * j))
              for a in range(-h, h) for j in range(-h, h + 1)
              if abs(2 * a + 1) <= h and reserved < abs(j) and abs(2 * j) <= h]
    for m in range(1, len(odd), 2):
        best = None
        for tri in (shaped if odd[m] in PCTSC else candidates):
            both = tri + mirror(tri)
            if any(p in fixed for p in both):
                continue
            trial = dict(fixed)
            trial.update({p: odd[m] for p in tri})
            trial.update({p: odd[m + 1] for p in mirror(tri)})
            runs = column_runs(pour(trial, pairs, order, h), h)
            exposure = h - tri[1][0] + h - tri[2][0] if odd[m] in PCTSC else 0
            key = (exposure, max(abs(j) for _, j in tri), sum(runs), max(runs), tri)
            if best is None or key < best[0]:
                best = (key, tri)
        if best is None:
            raise SystemExit("gen_cap_array: no room for the triangles")
        fixed.update({p: odd[m] for p in best[1]})
        fixed.update({p: odd[m + 1] for p in mirror(best[1])})
    cell = pour(fixed, pairs, order, h)
    assert "?" not in cell.values()

    grid = []
    for r in range(side):
        row = []
        for c in range(side):
            i, j = r - RING - h, c - RING - h
            row.append(cell[(i, j)] if abs(i) <= h and abs(j) <= h else DUMMY)
        grid.append(row)
    return grid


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


def channel_widths(rows, needs):
    """Channel widths between neighbouring columns, each at least its need,
    that put every capacitor's centroid on the array's centre in x as drawn.

    Mirror channels are made equal, which is enough for every point-symmetric
    pair of cells. A triangle is not point-symmetric: its three columns
    balance only on equal pitches, so the few channel sums that it spans are
    widened to balance (the narrowest such widths, a linear programme;
    equal widths at the largest need always satisfy it). Of the arrays that
    narrow, the one with the narrowest channels next to the middle is kept,
    because the PCTSC routes cross those."""
    import numpy as np
    from scipy.optimize import linprog

    side = len(rows)
    n = side - 1
    if len(needs) != n or any(not w > 0 for w in needs):
        raise SystemExit(f"gen_cap_array: {n} channel widths wanted, got {list(needs)}")
    # x of column c without the plates: the sum of the channels west of it
    # The plates add a term in c alone, which the grid's exact centroid cancels.
    eq, rhs = [], []
    for k in KEYS:
        cols = [c for row in rows for c, key in enumerate(row) if key == k]
        eq.append([sum(c > ch for c in cols) - len(cols) / 2 for ch in range(n)])
        rhs.append(0.0)
    for ch in range(n // 2):
        row = [0.0] * n
        row[ch], row[n - 1 - ch] = 1.0, -1.0
        eq.append(row)
        rhs.append(0.0)
    bounds = [(w, None) for w in needs]
    res = linprog(np.ones(n), A_eq=np.array(eq), b_eq=np.array(rhs), bounds=bounds, method="highs")
    if res.status != 0:
        raise SystemExit(f"gen_cap_array: no channel widths: {res.message}")

    # the same total, weighted towards the middle
    middle = (n - 1) / 2
    weights = np.array([1 / (1 + abs(ch - middle)) for ch in range(n)])
    res = linprog(weights, A_eq=np.array(eq), b_eq=np.array(rhs), A_ub=np.ones((1, n)),
                  b_ub=[res.fun + 1e-6 * n], bounds=bounds, method="highs")
    if res.status != 0:
        raise SystemExit(f"gen_cap_array: no channel widths: {res.message}")
    # up to Magic's 5 nm grid, mirror channels alike
    return [math.ceil(max(res.x[ch], res.x[n - 1 - ch]) / GRID_UM - 1e-6) * GRID_UM
            for ch in range(n)]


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


def write_sch(path, counts, rows, trims):
    side = len(rows)
    out = [HEAD, "G {}", "K {}", "V {}", "S {}", "E {}"]
    nid = [0]

    def lab(x, y, net, flip=0):
        nid[0] += 1
        out.append(f"C {{devices/lab_pin.sym}} {x} {y} 0 {flip} {{name=l{nid[0]} sig_type=std_logic lab={net}}}")

    n_dum = sum(r.count(DUMMY) for r in rows)
    txt = ("cap_array: generated by scripts/gen_cap_array.py from model/counts.json; do not edit.\n"
           f"{side} x {side} units of sky130_fd_pr__cap_mim_m3_1, W = L = {UNIT_W_UM} um "
           f"(c0 top plate, c1 bottom plate): {sum(counts.values())} active, "
           f"{n_dum} dummies (plates on vss).\n"
           "Instances are drawn where layout/cap_array.tcl puts them (row r, column c): "
           "each capacitor's centroid is the centre.\n"
           "Ctrim_x0, Ctrim_y0: trims from each PCTSC top plate to vss, drawn beside its south port.\n"
           "No wire loads here: the wiring's capacitance comes from the extracted layout.")
    out.append(f"T {{{txt}}} 0 -300 0 0 0.4 0.4 {{}}")

    dx, dy = 120, 120
    for r, row in enumerate(rows):
        for c, k in enumerate(row):
            x, y = c * dx, r * dy
            top, bot = ("vss", "vss") if k == DUMMY else (f"{k}_t", f"{k}_b")
            out.append(f"C {{sky130_fd_pr/cap_mim_m3_1.sym}} {x} {y} 0 0 "
                       f"{{name=C{k}_r{r:02d}c{c:02d} model=cap_mim_m3_1 W={UNIT_W_UM} L={UNIT_W_UM} MF=1 spiceprefix=X}}")
            lab(x, y - 30, top)
            lab(x, y + 30, bot)

    # trims, below the grid
    yt = side * dy + 60
    for i, k in enumerate(PCTSC):
        x = i * 2 * dx
        w = f"{trims[k]:g}"
        out.append(f"C {{sky130_fd_pr/cap_mim_m3_1.sym}} {x} {yt} 0 0 "
                   f"{{name=Ctrim_{k} model=cap_mim_m3_1 W={w} L={w} MF=1 spiceprefix=X}}")
        lab(x, yt - 30, f"{k}_t")
        lab(x, yt + 30, "vss")

    # ports, in the symbol's order
    yp = side * dy + 180
    for i, k in enumerate(KEYS):
        for j, p in enumerate(("t", "b")):
            out.append(f"C {{devices/iopin.sym}} {(2 * i + j) * dx} {yp} 0 0 {{name=p_{k}_{p} lab={k}_{p}}}")
    out.append(f"C {{devices/iopin.sym}} {2 * len(KEYS) * dx} {yp} 0 0 {{name=p_vss lab=vss}}")
    path.write_text("\n".join(out) + "\n")


def write_trims(path, trims):
    lines = ["* trim sides (um) for benches/cap_array.sp: generated by scripts/gen_cap_array.py",
             "* from model/counts.json; do not edit.",
             ".param " + " ".join(f"trim_{k}={trims[k]:g}" for k in PCTSC)]
    path.write_text("\n".join(lines) + "\n")


def main(argv):
    counts = read_counts()
    trims = read_trims()
    if "--trims" in argv:
        for k in PCTSC:
            print(f"{k} {trims[k]:.2f}")
        return 0
    rows = placement(counts)
    if "--channels" in argv:
        needs = [float(w) for w in argv[argv.index("--channels") + 1:]]
        print(" ".join(f"{w:.3f}" for w in channel_widths(rows, needs)))
        return 0
    if "--grid" in argv:
        w = max(len(k) for k in KEYS + (DUMMY,))
        for row in rows:
            print(" ".join(k.rjust(w) for k in row))
        for k, (di, dj) in sorted(centroid_error(rows).items()):
            print(f"# {k}: {counts[k]} units, centroid offset ({di:+.3f}, {dj:+.3f}) cells")
        return 0
    write_sym(OUT_SYM)
    write_sch(OUT_SCH, counts, rows, trims)
    write_trims(OUT_TRIMS, trims)
    n = len(rows)
    print(f"{OUT_SCH.relative_to(ROOT)}: {n} x {n} = {n * n} units, "
          f"{sum(counts.values())} active, {sum(r.count(DUMMY) for r in rows)} dummies, "
          + ", ".join(f"trim {k} {trims[k]:g} um" for k in PCTSC))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
