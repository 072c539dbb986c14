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
    rows = check(gen.read_counts())
    # X0 (19 units, odd) holds the whole middle column of the core; Y0 the two beside it
    mid = len(rows) // 2
    core = rows[1:-1]
    assert all(r[mid] == "x0" for r in core)
    assert all(r[mid - 1] == "y0" and r[mid + 1] == "y0" for r in core)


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
