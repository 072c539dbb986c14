#!/usr/bin/env python3
"""Each capacitor's centroid in the drawn array, from the unit centres that make layout writes."""

import argparse
import pathlib
import sys

from gen_cap_array import DUMMY, KEYS

ROOT = pathlib.Path(__file__).resolve().parent.parent
CENTRES = ROOT / "build" / "layout" / "unit_centres.txt"


def read_centres(path=CENTRES):
    """[(key, x, y)] of every unit, in um."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise SystemExit(f"array_centroids: no {path}; run `make layout`")
    units = []
    for n, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split()
        try:
            if len(fields) != 3:
                raise ValueError
            units.append((fields[0], float(fields[1]), float(fields[2])))
        except ValueError:
            raise SystemExit(f"array_centroids: {path}:{n}: not 'key x y': {line!r}") from None
    if not units:
        raise SystemExit(f"array_centroids: no units in {path}")
    return units


def centroids(units):
    """{key: (dx, dy)} of each capacitor's centroid from the array's centre
    (the middle of the outermost unit centres), in um; dummies left out."""
    xs = [x for _, x, _ in units]
    ys = [y for _, _, y in units]
    x0 = (min(xs) + max(xs)) / 2
    y0 = (min(ys) + max(ys)) / 2
    acc = {}
    for k, x, y in units:
        if k == DUMMY:
            continue
        a = acc.setdefault(k, [0.0, 0.0, 0])
        a[0] += x - x0
        a[1] += y - y0
        a[2] += 1
    return {k: (a[0] / a[2], a[1] / a[2]) for k, a in acc.items()}


def unit_counts(units):
    counts = {}
    for k, _, _ in units:
        counts[k] = counts.get(k, 0) + 1
    return counts


def main(argv=None):
    p = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    p.add_argument("centres", nargs="?", default=str(CENTRES))
    a = p.parse_args(argv)
    units = read_centres(a.centres)
    counts = unit_counts(units)
    print("| capacitor | units | x (um) | y (um) |")
    print("|---|---|---|---|")
    found = centroids(units)
    for k in sorted(found, key=lambda k: KEYS.index(k) if k in KEYS else len(KEYS)):
        dx, dy = found[k]
        # round first, so that a rounding error prints as 0.000 and not -0.000
        print(f"| {k} | {counts[k]} | {round(dx, 3) + 0.0:+.3f} | {round(dy, 3) + 0.0:+.3f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
