"""scripts/gen_cap_array.py: the placement shared by the schematic and the layout."""

import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import gen_cap_array as gen  # noqa: E402


def check(counts):
    rows = gen.placement(counts)
    side = len(rows)
    s = gen.core_side(sum(counts.values()))
    assert side == s + 2 * gen.RING
    assert all(k == gen.DUMMY for k in rows[0] + rows[-1])
    assert all(r[0] == gen.DUMMY and r[-1] == gen.DUMMY for r in rows)
    flat = [k for r in rows for k in r]
    for k, n in counts.items():
        assert flat.count(k) == n, k
    assert flat.count(gen.DUMMY) == side * side - sum(counts.values())
    for k, (di, dj) in gen.centroid_error(rows).items():
        assert abs(di) < 1e-12 and abs(dj) < 1e-12, k
    return rows


def test_committed_counts():
    counts = gen.read_counts()
    rows = check(counts)
    # the first odd PCTSC takes a run centred in the middle column, as long
    # as the core allows; the other holds the columns beside it, top to
    # bottom, but for the first one's units that the middle column can't hold
    mid = len(rows) // 2
    core = [r[1:-1] for r in rows[1:-1]]
    s = len(core)
    owner = next(k for k in gen.PCTSC if counts[k] % 2)
    other = next(k for k in gen.PCTSC if k != owner)
    run = min(counts[owner], s) // 2
    assert all(rows[mid + i][mid] == owner for i in range(-run, run + 1))
    assert counts[other] >= 2 * s
    beside = [r[j] for r in core for j in (s // 2 - 1, s // 2 + 1)]
    assert all(k in (owner, other) for k in beside)
    assert beside.count(owner) == max(counts[owner] - s, 0)


def test_trims_in_the_schematic():
    trims = gen.read_trims()
    assert set(trims) == set(gen.PCTSC)
    text = gen.OUT_SCH.read_text()
    for k, side in trims.items():
        line = next(l for l in text.splitlines() if f"name=Ctrim_{k} " in l)
        assert f"W={side:g} L={side:g}" in line
    assert f"trim_x0={trims['x0']:g}" in gen.OUT_TRIMS.read_text()


def test_bad_trims_fail(tmp_path):
    data = json.loads((ROOT / "model" / "counts.json").read_text())
    p = tmp_path / "counts.json"
    data["trim_side_um"]["Y0"] = 20.0
    p.write_text(json.dumps(data))
    with pytest.raises(SystemExit, match="trim"):
        gen.read_trims(p)
    del data["trim_side_um"]
    p.write_text(json.dumps(data))
    with pytest.raises(SystemExit, match="trim_side_um"):
        gen.read_trims(p)


@pytest.mark.parametrize("change", [{"x0": 20, "y0": 42}, {"x0": 18, "dm": 15}, {"x1": 8, "e": 13},
                                    {"y0": 40, "x0": 21}])
def test_other_counts_keep_exact_centroids(change):
    counts = dict(gen.read_counts())
    counts.update(change)
    check(counts)


def test_bad_counts_file_fails(tmp_path):
    data = json.loads((ROOT / "model" / "counts.json").read_text())
    data["counts"]["X1"] = 0
    p = tmp_path / "counts.json"
    p.write_text(json.dumps(data))
    with pytest.raises(SystemExit):
        gen.read_counts(p)
    p.write_text("{")
    with pytest.raises(ValueError):
        gen.read_counts(p)


def drawn_x_offsets(rows, widths, plate=3.64):
    """{key: x centroid from the array's centre} with the given channel widths."""
    xs = [0.0]
    for w in widths:
        xs.append(xs[-1] + 2 * plate + w)
    mid = (xs[0] + xs[-1]) / 2
    acc = {}
    for row in rows:
        for c, k in enumerate(row):
            acc.setdefault(k, []).append(xs[c] - mid)
    return {k: sum(v) / len(v) for k, v in acc.items() if k != gen.DUMMY}


def test_channel_widths_balance_the_drawn_centroids():
    rows = gen.placement(gen.read_counts())
    n = len(rows) - 1
    needs = [6.0 + (3 * ch) % 11 for ch in range(n)]
    widths = gen.channel_widths(rows, needs)
    assert all(w >= need - 1e-9 for w, need in zip(widths, needs))
    assert widths == widths[::-1]
    assert max(abs(d) for d in drawn_x_offsets(rows, widths).values()) < 0.01
    # mirror channels alike are not enough: the triangles are not point-symmetric
    mirrored = [max(needs[ch], needs[n - 1 - ch]) for ch in range(n)]
    assert max(abs(d) for d in drawn_x_offsets(rows, mirrored).values()) > 0.1
    assert sum(widths) > sum(mirrored)


def test_middle_channels_stay_narrow():
    # the PCTSC routes cross the channels beside the middle column
    rows = gen.placement(gen.read_counts())
    n = len(rows) - 1
    # one wide channel: the balance could as well widen the middle ones
    needs = [10.0] * n
    needs[n // 2 - 4] = 30.0
    widths = gen.channel_widths(rows, needs)
    assert widths[n // 2 - 1] == pytest.approx(10.0, abs=1e-9)
    assert widths[n // 2] == pytest.approx(10.0, abs=1e-9)
    assert max(abs(d) for d in drawn_x_offsets(rows, widths).values()) < 0.01


def test_equal_channels_stay():
    rows = gen.placement(gen.read_counts())
    widths = gen.channel_widths(rows, [10.0] * (len(rows) - 1))
    assert widths == pytest.approx([10.0] * (len(rows) - 1), abs=1e-9)


def test_bad_channel_needs_fail():
    rows = gen.placement(gen.read_counts())
    with pytest.raises(SystemExit, match="channel widths"):
        gen.channel_widths(rows, [10.0] * 3)
    with pytest.raises(SystemExit, match="channel widths"):
        gen.channel_widths(rows, [10.0] * (len(rows) - 2) + [0.0])
