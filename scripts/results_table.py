#!/usr/bin/env python3
"""Print the results table of the datasheet and README from a sign-off run's values.csv."""

import argparse
import csv
import os
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")


def rows_of(config):
    """[[spec]] rows of a configuration and of the files it includes, in order."""
    with open(config, "rb") as fh:
        data = tomllib.load(fh)
    rows = []
    inc = data.get("include", [])
    for path in [inc] if isinstance(inc, str) else inc:
        rows += rows_of(os.path.join(ROOT, path))
    return rows + data.get("spec", [])


def limit_text(row):
    lo, hi = row.get("min"), row.get("max")
    if lo is not None and hi is not None:
        return f"{lo:g} to {hi:g}"
    return f"at least {lo:g}" if lo is not None else f"at most {hi:g}"


def worst(row, values):
    """The value nearest its limit (the largest margin used)."""
    lo, hi = row.get("min"), row.get("max")

    def margin(v):
        m = []
        if lo is not None:
            m.append(v - lo)
        if hi is not None:
            m.append(hi - v)
        return min(m)
    return min(values, key=margin)


def main():
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("values", nargs="?", default=os.path.join(ROOT, "build", "signoff", "bagdec", "spec", "values.csv"))
    ap.add_argument("--config", default=os.path.join(ROOT, "signoff", "bagdec.toml"))
    a = ap.parse_args()
    if not os.path.isfile(a.values):
        sys.exit(f"results_table: {a.values} is missing")
    found = {}
    with open(a.values) as fh:
        for r in csv.DictReader(fh):
            corner = r["where"].split()[0].split("/")[0]
            found.setdefault(r["row"], {}).setdefault(corner, []).append(float(r["value"]))
    print("| row | limit | unit | " + " | ".join(CORNERS) + " |")
    print("|---|---|---|" + "---|" * len(CORNERS))
    for row in rows_of(a.config):
        by_corner = found.get(row["name"])
        if not by_corner:
            continue
        cells = []
        for c in CORNERS:
            v = by_corner.get(c)
            if not v:
                cells.append("")
            else:
                text = f"{worst(row, v):.4g}"
                cells.append(text + (f" ({len(v)})" if len(v) > 1 else ""))
        name = row["name"] + (" (stretch)" if row.get("stretch") else "")
        print(f"| {name} | {limit_text(row)} | {row.get('unit', '')} | " + " | ".join(cells) + " |")


if __name__ == "__main__":
    main()
