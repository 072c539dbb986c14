#!/usr/bin/env python3
"""Write model/array_extracted.json from the array's extracted netlist."""

import argparse
import json
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from meas import capmatrix  # noqa: E402

KEYS = ("units", "c_ff", "mim_ff", "wiring_tb_ff", "trim_ff", "top_ff", "top_top_ff", "top_signal_ff",
        "bot_ff", "bot_signal_ff")


def main(argv=None):
    p = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    p.add_argument("netlist", nargs="?", default=str(ROOT / "build" / "extracted" / "cap_array.spice"))
    p.add_argument("--write", metavar="JSON", help="write the file (else print it)")
    a = p.parse_args(argv)
    path = pathlib.Path(a.netlist)
    if not path.is_file():
        raise SystemExit(f"array_parasitics: no {path}; run `signoff extract signoff/cap_array.toml`")
    caps = capmatrix.netlist_parasitics(path.read_text())
    out = {
        "generated_by": "python3 scripts/array_parasitics.py --write model/array_extracted.json",
        "note": ("generated file: capacitances of the drawn array from its Magic extraction "
                 "(layout/cap_array.tcl, one set of typical layer capacitances), in fF; mim_ff "
                 "at the kit's typical 2 fF/um2 on (W + 0.15 um)(L + 0.15 um); c_ff adds the "
                 "wiring between the two plates; trim_ff is the trim MIM from K_t to vss (X0, Y0) "
                 "at the same typical value; top_ff is all else on K_t (the wiring part of Ct for "
                 "X0, Y0), its signal part all but vss and the substrate, top_top_ff the part of "
                 "that to other top plates; bot_ff the same on K_b"),
        "caps": {k: {key: (v[key] if key == "units" else round(v[key], 3)) for key in KEYS}
                 for k, v in caps.items()},
    }
    text = json.dumps(out, indent=1) + "\n"
    if a.write:
        pathlib.Path(a.write).write_text(text)
    else:
        sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
