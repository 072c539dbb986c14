"""Test mode: each branch's signed DC gain, measured and expected."""

import re
import subprocess
from pathlib import Path

import numpy as np

from .dc import dc_step_gain
from .errors import MeasError
from .response import P_OUT

CAPS = ("x0", "x1", "x2a", "x2b", "x3a", "x3b", "y0", "y1", "y2a", "y2b",
        "y3a", "y3b", "a", "b", "c", "d", "e", "dm")
PORTS = tuple(p for k in CAPS for p in (f"{k}_t", f"{k}_b")) + ("vss",)
CELL = "cap_array"
UNIT = "sky130_fd_pr__cap_mim_m3_1"
EDGE_UM = 0.15            # added to W and L
CAP_FF_PER_UM2 = 2.0
TYPICAL_MIM = (CAP_FF_PER_UM2, EDGE_UM)

BRANCHES = {              # branch: (sign, capacitors averaged, divided by)
    0: (-1, ("x0",), "c"), 1: (+1, ("x1",), "c"),
    2: (+1, ("x2a", "x2b"), "c"), 3: (+1, ("x3a", "x3b"), "c"),
    4: (+1, ("y0",), "a"), 5: (-1, ("y1",), "a"),
    6: (-1, ("y2a", "y2b"), "a"), 7: (-1, ("y3a", "y3b"), "a"),
}

_SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
           "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}


def spice_number(text):
    """A SPICE number: 5.4, 5.4u, 1e-6, {5.4}, 2meg (units after the
    suffix ignored, as SPICE does). Raises MeasError otherwise."""
    s = text.strip().lower()
    if s.startswith("{") and s.endswith("}"):
        s = s[1:-1].strip()
    s = s.strip("'\"")
    m = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*", s)
    if not m:
        raise MeasError(f"not a number: {text!r}")
    return float(m.group(1)) * (_SUFFIX[m.group(2)] if m.group(2) else 1.0)


def _cards(text):
    """Logical lines of a netlist: continuations joined, comments dropped,
    lower case, `k = v` as `k=v`."""
    cards = []
    for raw in text.splitlines():
        line = raw.split(";")[0]
        line = re.sub(r"\s\$.*", "", line).rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not cards:
                raise MeasError("netlist starts with a continuation line")
            cards[-1] += " " + line.lstrip()[1:]
        else:
            cards.append(line.strip())
    out = []
    for c in cards:
        c = c.lower()
        c = re.sub(r"\s*=\s*", "=", c)
        c = re.sub(r"\{[^}]*\}", lambda m: m.group(0).replace(" ", ""), c)
        out.append(c)
    return out


def parse_subckts(text):
    """{name: (ports, instances)} of every .subckt in the netlist, where an
    instance is (name, nodes, master, params) for each X line; other
    devices are left out. Raises MeasError on an unclosed or nested
    .subckt, or an X line without a master."""
    subs, cur = {}, None
    for card in _cards(text):
        w = card.split()
        if w[0] == ".subckt":
            if cur is not None:
                raise MeasError(f".subckt {w[1] if len(w) > 1 else ''} inside .subckt {cur[0]}")
            if len(w) < 2:
                raise MeasError(".subckt without a name")
            ports = []
            for tok in w[2:]:
                if "=" in tok or tok == "params:":
                    break
                ports.append(tok)
            cur = (w[1], ports, [])
        elif w[0] == ".ends":
            if cur is None:
                raise MeasError(".ends without .subckt")
            subs[cur[0]] = (cur[1], cur[2])
            cur = None
        elif cur is not None and w[0].startswith("c") and len(w) >= 4:
            # a plain capacitor: name n1 n2 value
            cur[2].append((w[0], w[1:3], "__c__", {"value": w[3].replace("c=", "")}))
        elif cur is not None and w[0].startswith("x"):
            pos = [tok for tok in w[1:] if "=" not in tok]
            params = dict(tok.split("=", 1) for tok in w[1:] if "=" in tok)
            if len(pos) < 2:
                raise MeasError(f"instance without nodes or master: {card[:60]!r}")
            cur[2].append((w[0], pos[:-1], pos[-1], params))
    if cur is not None:
        raise MeasError(f".subckt {cur[0]} has no .ends")
    return subs


def _unit_ff(params, where, mim=TYPICAL_MIM):
    for key in ("w", "l"):
        if key not in params:
            raise MeasError(f"{where}: unit without {key.upper()}")
    try:
        w, l = (spice_number(params[k]) for k in ("w", "l"))
        m = spice_number(params.get("m", "1"))
    except MeasError as e:
        raise MeasError(f"{where}: {e}") from None
    w, l = (x * 1e6 if 0 < x < 1e-3 else x for x in (w, l))
    if not (w > 0 and l > 0):
        raise MeasError(f"{where}: W, L must be positive, not {w}, {l}")
    if m < 1 or m != int(m):
        raise MeasError(f"{where}: multiplier m={m} is not a whole number")
    ca, dw = mim
    return int(m) * (w + dw) * (l + dw) * ca


def cap_array_caps(netlist, mim=TYPICAL_MIM):
    """Capacitance (fF) of each capacitor of cap_array, from a netlist (its
    text, or a path), each MIM as ca (W + dw) (L + dw) with mim = (ca in
    fF/um2, dw in um), the kit's typical by default. Returns {K: fF} for K in CAPS (0.0 where no unit
    joins K_t and K_b), "vss" and "internal" (units whose top plate is on
    vss or on a net that is no port), and "parasitic", {K: fF} of the rest
    on K_t (a trim included). Raises MeasError on a netlist without
    cap_array, without its ports, or with a broken unit."""
    if isinstance(netlist, Path) or (isinstance(netlist, str) and "\n" not in netlist
                                     and len(netlist) < 4096):
        p = Path(netlist)
        if not p.is_file():
            raise MeasError(f"{p}: no such netlist")
        netlist = p.read_text()
    subs = parse_subckts(netlist)
    if CELL not in subs:
        raise MeasError(f"no .subckt {CELL} in the netlist")
    ports, _ = subs[CELL]
    missing = [p for p in PORTS if p not in ports]
    if missing:
        raise MeasError(f"{CELL} lacks ports {missing[:6]}{'...' if len(missing) > 6 else ''}")
    caps = {k: 0.0 for k in CAPS}
    caps["vss"] = caps["internal"] = 0.0
    par = {k: 0.0 for k in CAPS}
    top = {f"{k}_t": k for k in CAPS}
    count = [0]

    def walk(name, netmap, path, depth):
        if depth > 20:
            raise MeasError(f"subcircuits nest too deep at {path}")
        sports, insts = subs[name]
        for iname, nodes, master, params in insts:
            where = f"{path}.{iname}"
            if master == "__c__":
                try:
                    ff = spice_number(params["value"]) * 1e15
                except MeasError as e:
                    raise MeasError(f"{where}: {e}") from None
                nets = [netmap.get(n, f"{path}.{n}") for n in nodes]
                k = top.get(nets[0]) or top.get(nets[1])
                if k and set(nets) == {f"{k}_t", f"{k}_b"}:
                    # wiring between a capacitor's own plates is part of it
                    caps[k] += ff
                    continue
                for net in nets:
                    if net in top:
                        par[top[net]] += ff
                continue
            if master == UNIT:
                if len(nodes) != 2:
                    raise MeasError(f"{where}: {UNIT} with {len(nodes)} nodes, not 2")
                c0, c1 = (netmap.get(n, f"{path}.{n}") for n in nodes)
                ff = _unit_ff(params, where, mim)
                count[0] += 1
                if c0 in top and c1 != f"{top[c0]}_b":
                    par[top[c0]] += ff
                elif c0 in top:
                    caps[top[c0]] += ff
                elif c0 == "vss":
                    caps["vss"] += ff
                else:
                    caps["internal"] += ff
            elif master in subs:
                cports = subs[master][0]
                if len(cports) != len(nodes):
                    raise MeasError(f"{where}: {len(nodes)} nodes for {master}'s {len(cports)} ports")
                walk(master, {cp: netmap.get(n, f"{path}.{n}") for cp, n in zip(cports, nodes)},
                     where, depth + 1)

    walk(CELL, {p: p for p in ports}, CELL, 0)
    if count[0] == 0:
        raise MeasError(f"no {UNIT} unit in {CELL}")
    caps["parasitic"] = par
    return caps


PCTSC = ("x0", "y0")


def expected_branch_gains(caps):
    """{branch: signed gain} from capacitances {K: value} (any unit). If
    caps holds "parasitic" ({K: value} on each top plate), a PCTSC counts
    K_eff = K^2 / (K + Ct)."""
    par = caps.get("parasitic", {})
    out = {}
    for b, (sign, ks, den) in BRANCHES.items():
        if caps.get(den, 0) <= 0:
            raise MeasError(f"capacitor {den.upper()} has no units in {CELL}")
        for k in ks:
            if caps.get(k, 0) <= 0:
                raise MeasError(f"capacitor {k.upper()} has no units in {CELL}")
        vals = [caps[k] ** 2 / (caps[k] + par.get(k, 0.0)) if k in PCTSC else caps[k] for k in ks]
        out[b] = sign * float(np.mean(vals)) / caps[den]
    return out


def top_plate_ct(run_dir, circuit, nodes, level, freq=1e6):
    """Capacitance (fF) of each named top-plate net besides its capacitor,
    measured by ngspice on the circuit as it is simulated.

    circuit: deck lines (includes, sources, the instance), which must hold
    every plate in the state whose Ct is wanted; nodes: {name: (top net,
    bottom net)}, hierarchical names as ngspice spells them (xdut.x0_t).
    Both plates of each capacitor are driven at DC `level` and with one AC
    volt, one capacitor at a time, so its own current cancels and the top
    source's current is j w Ct. Writes ct.sp and ct.log in run_dir.
    Raises MeasError when ngspice fails or a figure is missing or not
    positive."""
    run_dir = Path(run_dir)
    names = list(nodes)
    if not names:
        raise MeasError("no top plate to measure")
    lines = ["bagdec: top-plate capacitance besides the capacitor", *circuit]
    for k in names:
        top, bot = nodes[k]
        lines += [f"vct_{k} {top} 0 dc {level} ac 0", f"vcb_{k} {bot} 0 dc {level} ac 0"]
    lines += [".control", "set num_threads=1", "op"]
    for k in names:
        on = [f"alter vct_{k} ac = 1", f"alter vcb_{k} ac = 1"]
        off = [f"alter vct_{k} ac = 0", f"alter vcb_{k} ac = 0"]
        lines += on + [f"ac lin 1 {freq:g} {freq:g}",
                       f"let ct = -imag(i(vct_{k}))/(2*pi*{freq:g})*1e15",
                       f'echo "ct_{k} = $&ct"'] + off
    lines += [".endc", ".end"]
    (run_dir / "ct.sp").write_text("\n".join(lines) + "\n")
    with open(run_dir / "ct.log", "w") as log:
        r = subprocess.run(["ngspice", "-b", "ct.sp"], cwd=run_dir, stdout=log, stderr=subprocess.STDOUT)
    text = (run_dir / "ct.log").read_text()
    if r.returncode != 0 or re.search(r"^\s*error", text, re.I | re.M):
        raise MeasError(f"ngspice failed on the top-plate capacitance (exit {r.returncode}); see {run_dir}/ct.log")
    out = {}
    for k in names:
        m = re.findall(rf"^ct_{k} = (\S+)\s*$", text, re.M)
        if len(m) != 1:
            raise MeasError(f"no single figure ct_{k} in {run_dir}/ct.log")
        try:
            out[k] = float(m[0])
        except ValueError:
            raise MeasError(f"ct_{k} is not a number: {m[0]!r}") from None
        if not out[k] > 0:
            raise MeasError(f"ct_{k} = {out[k]} fF is not positive: the bottom plate is not driven like the top")
    return out


def branch_gains(branch, netlist, t, v, dvin, before, after, period=P_OUT, ct=None):
    """One test-mode branch (0-7): the measured signed DC gain from a step
    of the input by dvin (dc_step_gain: before and after are (t_start,
    n_periods) windows of whole output periods), the expected one from
    the netlist's cap_array with the PCTSCs' Ct from ct ({x0, y0: fF},
    measured by top_plate_ct; without it, the plain capacitors on the top
    plates), and branch_err_pct = 100 |measured - expected| / |expected|.
    Returns a dict of the three."""
    if branch not in BRANCHES:
        raise MeasError(f"branch must be 0-7, not {branch}")
    caps = cap_array_caps(netlist)
    if ct is not None:
        missing = [k for k in PCTSC if k not in ct]
        if missing:
            raise MeasError(f"no top-plate capacitance for {missing}")
        caps["parasitic"] = dict(caps["parasitic"], **{k: float(ct[k]) for k in PCTSC})
    expected = expected_branch_gains(caps)[branch]
    measured = dc_step_gain(t, v, dvin, before, after, period)
    return {
        "branch_gain_measured": float(measured),
        "branch_gain_expected": float(expected),
        "branch_err_pct": float(100 * abs(measured - expected) / abs(expected)),
    }
