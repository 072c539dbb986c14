"""Sampling lag of the input branches, from the charge each delivers."""

import re

import numpy as np

from .errors import MeasError
from .record import as_record

SLOTS = 32
T_SLOT = 1.0 / 7.68e6 / 2          # half a clock period, 65.1 ns

BRANCH_NAMES = ("x0", "x1", "x2a", "x2b", "x3a", "x3b", "y0", "y1", "y2a", "y2b", "y3a", "y3b")
PCTSC = ("x0", "y0")


def instants_from_table(rows):
    """{branch capacitor: [(instant slot, first delivery slot, last
    delivery slot)]} from the 32 rows of the phase table's normal mode
    ({bit: 0/1}). An instant is where the top-plate switch opens (te, or f
    for a PCTSC); its delivery is the next run of d (gd) slots, counted on
    from that cycle's start, so past 31 when it falls in the next cycle."""
    if len(rows) != SLOTS:
        raise MeasError(f"the phase table has {len(rows)} rows, not {SLOTS}")
    out = {}
    for k in BRANCH_NAMES:
        top, deliver = (f"{k}_f", f"{k}_gd") if k in PCTSC else (f"{k}_te", f"{k}_d")
        if top not in rows[0] or deliver not in rows[0]:
            raise MeasError(f"the phase table has no {top} or {deliver}")
        found = []
        for s in range(SLOTS):
            if rows[s - 1][top] and not rows[s][top]:
                d0 = next((d for d in range(s + 1, s + SLOTS) if rows[d % SLOTS][deliver]), None)
                if d0 is None:
                    raise MeasError(f"{k} samples at slot {s} but never delivers")
                d1 = d0
                while rows[(d1 + 1) % SLOTS][deliver]:
                    d1 += 1
                found.append((s, d0, d1))
        if not found:
            raise MeasError(f"{k} never samples: {top} never opens")
        out[k] = found
    return out


def branch_of(capacitor):
    """The branch a capacitor belongs to: x2a and x2b are the pair X2."""
    return capacitor.rstrip("ab")


# slope at each instant of a cycle
# Every branch samples once on each slope, a pair with its two halves (x2a at
# slot 8, x2b at slot 24). The halves are one circuit, so their charges can be
# set against each other.
SLOPE_AT = {0: 1, 8: 1, 16: -1, 24: -1}


def schedule(levels, slope, instants_of, t_ramp=2 * T_SLOT, t_after=20e-9, pre_slots=9):
    """The run's input and its measuring windows.

    One cycle a level, the ramps at slots 0, 8, 16, 24 rising, rising,
    falling, falling (SLOPE_AT). The run starts `pre_slots` slots before the
    first cycle, so that every capacitor has tracked a whole phase before
    its first instant. Around an instant t_k, vin is
    L + p s clip(t - t_k, -t_ramp, t_after) from 4 slots before to 4 slots
    after, and steps between instants halfway, where no switch moves.

    Returns (vin_points, windows, t_stop): vin_points [(t, v - agnd)];
    windows [(branch, capacitor, level, slope sign, t_from, t_to)] over
    which the capacitor's virtual-ground current is integrated (its
    delivery slots, plus 10 ns for the opening switch). Raises MeasError
    unless every branch gets one window on each slope at each level."""
    if len(levels) < 2 or len(set(levels)) != len(levels):
        raise MeasError(f"at least two distinct levels are needed, not {levels}")
    if not slope > 0:
        raise MeasError(f"slope must be positive, not {slope}")
    if not 0 < t_ramp <= 4 * T_SLOT - 5e-9 or not 0 <= t_after < 4 * T_SLOT - 5e-9:
        raise MeasError("ramps must fit within four slots of their instant")
    if pre_slots < 9:
        raise MeasError(f"{pre_slots} slots before the first cycle leaves the first instants untracked (9 at least)")
    instants = []                       # (time, slot, level, slope sign, cycle start)
    for i, lev in enumerate(levels):
        c0 = (pre_slots + SLOTS * i) * T_SLOT
        for slot, p in SLOPE_AT.items():
            instants.append((c0 + slot * T_SLOT, slot, lev, p, c0))
    pts = []
    for t_k, _, lev, p, _ in instants:
        a, b = t_k - 4 * T_SLOT, t_k + 4 * T_SLOT
        v0, v1 = lev - p * slope * t_ramp, lev + p * slope * t_after
        if not pts:
            pts.append((0.0, v0))
        pts.extend([(a + 1e-9, v0), (t_k - t_ramp, v0), (t_k + t_after, v1), (b, v1)])
    windows = []
    for t_k, slot, lev, p, c0 in instants:
        for k in instants_of:
            for s, d0, d1 in instants_of[k]:
                if s == slot:
                    windows.append((branch_of(k), k, lev, p, c0 + d0 * T_SLOT,
                                    c0 + (d1 + 1) * T_SLOT + 10e-9))
    for b in {branch_of(k) for k in instants_of}:
        for lev in levels:
            got = sorted(w[3] for w in windows if w[0] == b and w[2] == lev)
            if got != [-1, 1]:
                raise MeasError(f"{b} samples with slopes {got} at a level, not once on each")
    t_stop = max(w[5] for w in windows) + 5e-9
    return pts, windows, t_stop


def window_charge(t, i, t_from, t_to):
    """Integral of i(t) from t_from to t_to (trapezoids, ends interpolated)."""
    t, i = as_record(t, i)
    if not t[0] <= t_from < t_to <= t[-1]:
        raise MeasError(f"window [{t_from:.6g}, {t_to:.6g}] s is outside the record "
                        f"[{t[0]:.6g}, {t[-1]:.6g}] s")
    k = (t > t_from) & (t < t_to)
    tt = np.concatenate(([t_from], t[k], [t_to]))
    ii = np.concatenate(([np.interp(t_from, t, i)], i[k], [np.interp(t_to, t, i)]))
    return float(np.sum(0.5 * (ii[1:] + ii[:-1]) * np.diff(tt)))


def branch_charges(t, currents, windows):
    """{branch: {(level, slope sign): charge}} from the virtual-ground
    currents {capacitor: i(t)} and the schedule's windows."""
    out = {}
    for branch, cap, lev, p, a, b in windows:
        if cap not in currents:
            raise MeasError(f"no current recorded for {cap}")
        q = out.setdefault(branch, {})
        if (lev, p) in q:
            raise MeasError(f"{branch}: two windows at level {lev}, slope {p:+d}")
        q[(lev, p)] = window_charge(t, currents[cap], a, b)
    return out


def lags(charges, slope):
    """Lag of one branch at each level from its charges {(level, p): Q}.

    vin passes the level L with slope p s (p = +1 rising, -1 falling) at
    the instant, so a branch with lag tau holds vin(t - tau) and delivers
    Q = g (L - p s tau) + q0, g being its signed charge gain and q0 its
    charge injection. The two slopes' mean gives g (slope over the levels)
    and q0, their difference the lag: tau = (Q(-1) - Q(+1)) / (2 s g).

    Returns (levels, tau, gain, offset): tau (s) at each level, gain the
    least-squares slope of the two ramps' mean charge against the level,
    offset its charge injection at each level. Raises MeasError when a level
    lacks a slope, fewer than two levels are given, or the gain is nil."""
    if not slope > 0:
        raise MeasError(f"slope must be positive, not {slope}")
    levels = sorted({lev for lev, _ in charges})
    if len(levels) < 2:
        raise MeasError(f"{len(levels)} level(s): at least two are needed")
    for lev in levels:
        for p in (1, -1):
            if (lev, p) not in charges:
                raise MeasError(f"level {lev:+g} V has no {'rising' if p > 0 else 'falling'} ramp")
            if not np.isfinite(charges[(lev, p)]):
                raise MeasError(f"charge at level {lev:+g} V is not finite")
    x = np.array(levels)
    mean = np.array([0.5 * (charges[(v, 1)] + charges[(v, -1)]) for v in levels])
    diff = np.array([charges[(v, -1)] - charges[(v, 1)] for v in levels])
    gain, _ = np.polyfit(x, mean, 1)
    scale = np.max(np.abs(mean)) + np.max(np.abs(diff))
    if not scale > 0 or abs(gain) * (x.max() - x.min()) < 1e-6 * scale:
        raise MeasError("the charge does not follow the level: no gain to scale the lag by")
    tau = diff / (2 * slope * gain)
    return x, tau, float(gain), mean - gain * x


def lag_table(charges, slope):
    """{branch: tau at each level} and the levels, for every branch of
    `charges`; every branch must have the same levels."""
    table, levels = {}, None
    for name in charges:
        x, tau, _, _ = lags(charges[name], slope)
        if levels is None:
            levels = x
        elif not np.array_equal(levels, x):
            raise MeasError(f"{name}: levels {list(x)} differ from {list(levels)}")
        table[name] = tau
    if not table:
        raise MeasError("no branch")
    return levels, table


def spread(table):
    """Worst spread of the lags over the branches at one level: (spread,
    level index, slowest branch, fastest branch)."""
    names = list(table)
    m = np.array([table[n] for n in names])
    if m.ndim != 2 or m.shape[0] < 2:
        raise MeasError("a spread needs two branches or more")
    s = m.max(axis=0) - m.min(axis=0)
    j = int(np.argmax(s))
    return float(s[j]), j, names[int(np.argmax(m[:, j]))], names[int(np.argmin(m[:, j]))]


# ---- bench circuit from the top level

def logical_lines(text):
    """Cards of a SPICE text: continuations joined, comment lines dropped,
    case and spacing kept."""
    cards = []
    for raw in text.splitlines():
        s = raw.rstrip()
        if not s.strip() or s.lstrip().startswith("*"):
            continue
        if s.lstrip().startswith("+"):
            if not cards:
                raise MeasError("netlist starts with a continuation line")
            cards[-1] += " " + s.lstrip()[1:].strip()
        else:
            cards.append(s.strip())
    return cards


def input_section(text, cell="bagdec"):
    """The input branches of the top level, as cards to place in a bench:
    the phase drivers of the branches and the dummy, the capacitor array,
    the branch instances, the dummy's switches, the plate routes and the
    agnd decoupling. The virtual ground of each branch instance (its fifth
    node) becomes vg_<capacitor>, and the array's loop plates go to agnd.

    Returns (cards, branches): branches maps a capacitor (x0, x2a, ...) to
    its master and parameters. Raises MeasError on a missing cell, branch
    or driver, or on the halves of a pair that differ."""
    cards = logical_lines(text)
    body, inside = [], False
    for c in cards:
        w = c.split()
        if w[0].lower() == ".subckt" and len(w) > 1 and w[1].lower() == cell:
            inside = True
            continue
        if inside and w[0].lower() == ".ends":
            break
        if inside:
            body.append(c)
    else:
        raise MeasError(f"no complete .subckt {cell} in the netlist")
    keep, branches, drivers, needed = [], {}, set(), set()
    loop_plates = {"a_t", "a_b", "c_t", "c_b", "vg1", "v1", "vg2", "v2"}
    for c in body:
        w = c.split()
        name = w[0].lower()
        if re.fullmatch(r"xb[xy]\d[ab]?", name):
            nodes = [t for t in w[1:] if "=" not in t]
            if len(nodes) < 6 or nodes[4].lower() not in ("vg1", "vg2"):
                raise MeasError(f"{w[0]}: its fifth node is not vg1 or vg2")
            cap = name[2:]
            nodes_at = [i for i, t in enumerate(w) if "=" not in t]
            w[nodes_at[5]] = f"vg_{cap}"
            # a half's master and widths, to compare with its twin's
            branches[cap] = " ".join(t for t in w[nodes_at[-1]:])
            needed.update(t.lower()[2:] for t in w if t.lower().startswith("s_") and not t.lower().endswith("_b"))
            keep.append(" ".join(w))
        elif re.fullmatch(r"xd_(x|y|dm)\w*", name):
            drivers.add(name[3:])
            keep.append(c)
        elif name.startswith("xdm"):
            needed.update(t.lower()[2:] for t in w if t.lower().startswith("s_dm") and not t.lower().endswith("_b"))
            keep.append(c)
        elif name == "xcap" or name.startswith("xr"):
            keep.append(" ".join("agnd" if t.lower() in loop_plates else t for t in w))
        elif name.startswith("xdc"):
            keep.append(c)
    want = set(BRANCH_NAMES)
    if set(branches) != want:
        raise MeasError(f"branch instances {sorted(branches)} are not {sorted(want)}")
    for k in BRANCH_NAMES:
        if k.endswith("a"):
            ends = [branches[h] for h in (k, k[:-1] + "b")]
            if ends[0] != ends[1]:
                raise MeasError(f"the halves of {k[:-1].upper()} differ: {ends[0]} and {ends[1]}")
    if not any(c.split()[0].lower() == "xcap" for c in keep):
        raise MeasError(f"no capacitor array (xcap) in {cell}")
    missing = needed - drivers
    if missing:
        raise MeasError(f"no phase driver for {sorted(missing)}")
    return keep, branches
