"""The capacitor array's own figures, from a capacitance matrix or the extracted netlist."""

from pathlib import Path

import numpy as np

from .errors import MeasError
from .testmode import CAPS, PCTSC, PORTS

FREQ_HZ = 1e6
TRIM_FILE = "trims"


def _imag_currents(path, n, freq):
    """Imaginary parts of the n source currents in one wrdata row of
    (f, re, im) each, checked for its shape, numbers and frequency."""
    if not path.is_file():
        raise MeasError(f"{path}: no such file")
    rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(rows) != 1 or len(rows[0]) != 3 * n:
        raise MeasError(f"{path}: expected one row of {3 * n} columns")
    try:
        a = np.array([float(w) for w in rows[0]]).reshape(n, 3)
    except ValueError:
        raise MeasError(f"{path}: not a number in {' '.join(rows[0])[:60]!r}") from None
    if not np.all(np.isfinite(a)):
        raise MeasError(f"{path}: a value is not finite")
    if not np.allclose(a[:, 0], freq, rtol=1e-6):
        raise MeasError(f"{path}: frequency {a[0, 0]:g} Hz, not {freq:g}")
    return a[:, 2]


def read_matrix(folder, ports=PORTS, freq=FREQ_HZ):
    """The capacitance matrix (fF) of the bench's runs in folder: row_v_<port>
    for each port, each holding one row of (f, re, im) for every port's
    source in the order of ports. Returns (C, to_ground): C[i][j] the
    coupling of ports i and j (C[i][i] the total on port i), to_ground[i]
    what is left of C[i][i] past the other ports. Raises MeasError on a
    missing or garbled file, another frequency, or a matrix that is not
    symmetric within 1% (a run that drove the wrong source)."""
    folder = Path(folder)
    n = len(ports)
    c = np.zeros((n, n))
    for i, p in enumerate(ports):
        im = _imag_currents(folder / f"row_v_{p}", n, freq) / (2 * np.pi * freq) * 1e15
        c[i] = im
        c[i, i] = -im[i]
    off = c - np.diag(np.diag(c))
    scale = max(np.abs(off).max(), 1e-6)
    if np.abs(off - off.T).max() > 0.01 * scale + 1e-3:
        raise MeasError("the matrix is not symmetric: a run drove the wrong port")
    if np.any(np.diag(c) <= 0):
        raise MeasError("a port has no capacitance: its source is not on the cell")
    to_ground = np.diag(c) - off.sum(axis=1)
    return c, to_ground


def read_trims(folder, pctsc=PCTSC, freq=FREQ_HZ):
    """{K: fF} of each PCTSC's trim measured alone: the bench's file trims,
    one row of (f, re, im) of each trim's source current in the order of
    pctsc. Raises MeasError on a missing or garbled file, another frequency,
    or a trim that is not a positive capacitance."""
    path = Path(folder) / TRIM_FILE
    # the source drives the trim, so its current is -j w C
    ff = -_imag_currents(path, len(pctsc), freq) / (2 * np.pi * freq) * 1e15
    if not np.all(ff > 0):
        raise MeasError(f"{path}: a trim reads {ff.min():g} fF, not a capacitance")
    return {k: float(v) for k, v in zip(pctsc, ff)}


def array_figures(c, units, trims, ports=PORTS, caps=CAPS, pctsc=PCTSC):
    """The array's figures ({name: value}, fF and %) from the matrix of read_matrix, the unit
    count of each capacitor ({K: units}) and the trims ({K: fF}, one for
    each PCTSC, as read_trims gives them). Raises MeasError on a capacitor
    without units, a port missing from ports, a PCTSC without its trim, or
    a plate pair with no capacitance between them."""
    idx = {p: i for i, p in enumerate(ports)}
    for k in caps:
        if f"{k}_t" not in idx or f"{k}_b" not in idx:
            raise MeasError(f"no ports for capacitor {k}")
        if units.get(k, 0) < 1:
            raise MeasError(f"capacitor {k} has no units")
    missing = [k for k in pctsc if k in caps and k not in trims]
    if missing:
        raise MeasError(f"no trim for {missing}")
    value = {k: c[idx[f"{k}_t"], idx[f"{k}_b"]] for k in caps}
    if min(value.values()) <= 0:
        raise MeasError("a capacitor reads no capacitance between its plates")
    mean_unit = sum(value.values()) / sum(units[k] for k in caps)
    fig = {}
    for k in caps:
        t, b = idx[f"{k}_t"], idx[f"{k}_b"]
        tops = [idx[f"{q}_t"] for q in caps if q != k]
        bots = [idx[f"{q}_b"] for q in caps if q != k]
        trim = trims[k] if k in pctsc else 0.0
        fig[f"{k}_c_ff"] = value[k]
        fig[f"{k}_ratio_pct"] = 100 * (value[k] / units[k] / mean_unit - 1)
        fig[f"{k}_top_ff"] = c[t, t] - value[k] - trim
        if k in pctsc:
            fig[f"{k}_trim_ff"] = trim
        fig[f"{k}_top_top_ff"] = c[t, tops].sum()
        fig[f"{k}_top_bot_ff"] = c[t, bots].sum()
        fig[f"{k}_top_sig_ff"] = fig[f"{k}_top_top_ff"] + fig[f"{k}_top_bot_ff"]
        fig[f"{k}_bot_sig_ff"] = c[b, tops].sum() + c[b, bots].sum()
    fig["ratio_err_pct"] = max(abs(fig[f"{k}_ratio_pct"]) for k in caps)
    fig["signal_ff"] = max([fig[f"{k}_top_sig_ff"] for k in caps]
                           + [fig[f"{k}_bot_sig_ff"] for k in caps if k in pctsc])
    fig["top_top_ff"] = max(fig[f"{k}_top_top_ff"] for k in caps)
    fig["pctsc_ct_pct"] = max(100 * fig[f"{k}_top_ff"] / value[k] for k in caps if k in pctsc)
    return fig


GROUND = ("vss", "0", "untied_substrate")


def netlist_parasitics(netlist, caps=CAPS, ports=PORTS, ground=GROUND, pctsc=PCTSC):
    """Capacitances (fF) of each capacitor's plates in the extracted netlist
    of cap_array (its text): {K: {units, mim_ff, wiring_tb_ff, c_ff, trim_ff,
    top_ff, top_top_ff, top_signal_ff, bot_ff, bot_signal_ff}}. mim_ff is
    the units at the kit's typical 2 fF/um2 on (W + 0.15 um)(L + 0.15 um);
    wiring_tb_ff the extracted capacitance between K_t and K_b, which c_ff
    adds to it. A MIM from K_t to vss is K's trim (trim_ff, the same
    typical value; only X0 and Y0 have one), which top_ff leaves out: top_ff is the wiring on K_t,
    its signal part that to nets other than vss and the substrate, and
    top_top_ff the part of that to other top plates. Raises MeasError on a
    netlist without cap_array, a unit or capacitor on a net that is no port
    (an unconnected piece), a MIM between two capacitors' plates, or a
    capacitor without units."""
    from .testmode import _unit_ff, parse_subckts, spice_number

    subs = parse_subckts(netlist)
    if "cap_array" not in subs:
        raise MeasError("no .subckt cap_array in the netlist")
    sports, insts = subs["cap_array"]
    missing = [p for p in ports if p not in sports]
    if missing:
        raise MeasError(f"cap_array lacks ports {missing[:6]}")
    known = set(ports) | set(ground)
    out = {k: dict(units=0, mim_ff=0.0, wiring_tb_ff=0.0, trim_ff=0.0, top_ff=0.0, top_top_ff=0.0,
                   top_signal_ff=0.0, bot_ff=0.0, bot_signal_ff=0.0) for k in caps}
    plate = {f"{k}_{p}": (k, p) for k in caps for p in "tb"}
    for name, nodes, master, params in insts:
        for n in nodes:
            if n not in known:
                raise MeasError(f"{name}: net {n} is no port of cap_array")
        if master == "__c__":
            try:
                ff = spice_number(params["value"]) * 1e15
            except MeasError as e:
                raise MeasError(f"{name}: {e}") from None
            a, b = nodes
            for mine, other in ((a, b), (b, a)):
                if mine not in plate:
                    continue
                k, p = plate[mine]
                if other == f"{k}_{'b' if p == 't' else 't'}":
                    if p == "t":
                        out[k]["wiring_tb_ff"] += ff
                    continue
                key = "top" if p == "t" else "bot"
                out[k][f"{key}_ff"] += ff
                if other not in ground:
                    out[k][f"{key}_signal_ff"] += ff
                if p == "t" and plate.get(other, ("", ""))[1] == "t":
                    out[k]["top_top_ff"] += ff
        elif master == "sky130_fd_pr__cap_mim_m3_1":
            t, b = nodes
            if t in ground and b in ground:
                continue
            if t in plate and plate[t][1] == "t" and b in ground:
                if plate[t][0] not in pctsc:
                    raise MeasError(f"{name}: a MIM from {t} to {b}, but only a PCTSC has a trim")
                out[plate[t][0]]["trim_ff"] += _unit_ff(params, name)
                continue
            if t not in plate or plate[t][1] != "t" or b != f"{plate[t][0]}_b":
                raise MeasError(f"{name}: a unit between {t} and {b}, not one capacitor's plates")
            k = plate[t][0]
            out[k]["units"] += 1
            out[k]["mim_ff"] += _unit_ff(params, name)
    for k, v in out.items():
        if v["units"] == 0:
            raise MeasError(f"capacitor {k} has no units in the netlist")
        v["c_ff"] = v["mim_ff"] + v["wiring_tb_ff"]
    return out
