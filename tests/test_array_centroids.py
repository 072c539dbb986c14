"""Capacitor centroids of the drawn array, from the unit centres that make layout writes."""

import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))
import array_centroids as ac  # noqa: E402
import gen_cap_array as gen  # noqa: E402

HOLD_UM = 0.5


def offsets(units):
    return {k: math.hypot(dx, dy) for k, (dx, dy) in ac.centroids(units).items()}


def test_drawn_centroids_on_the_centre():
    units = ac.read_centres()
    counts = gen.read_counts()
    side = len(gen.placement(counts))
    assert len(units) == side * side
    found = ac.unit_counts(units)
    assert set(found) == set(gen.KEYS) | {gen.DUMMY}
    for k in gen.KEYS:
        assert found[k] == counts[k], k
    far = {k: d for k, d in offsets(units).items() if d > HOLD_UM}
    assert not far, f"centroids farther than {HOLD_UM} um from the centre: {far}"


def test_known_answer():
    got = ac.centroids(ac.read_centres(CASES / "unit_centres_known.txt"))
    want = {"a": (8 / 3, 10 / 3), "b": (0.0, 0.0), "c": (-2.0, 0.0)}
    assert set(got) == set(want)
    for k, (dx, dy) in want.items():
        assert got[k] == pytest.approx((dx, dy), abs=1e-9), k


def test_own_rows_drawing_fails_the_hold():
    units = ac.read_centres(CASES / "unit_centres_own_rows.txt")
    assert max(offsets(units).values()) > HOLD_UM
    c = ac.centroids(units)
    apart = math.hypot(c["x3a"][0] - c["x3b"][0], c["x3a"][1] - c["x3b"][1])
    assert apart == pytest.approx(2.97, abs=0.01)


@pytest.mark.parametrize("name", ["unit_centres_garbled_bad.txt", "unit_centres_fields_bad.txt"])
def test_garbled_file_fails(name):
    with pytest.raises(SystemExit, match="not 'key x y'"):
        ac.read_centres(CASES / name)


def test_missing_or_empty_file_fails(tmp_path):
    with pytest.raises(SystemExit, match="make layout"):
        ac.read_centres(tmp_path / "unit_centres.txt")
    empty = tmp_path / "empty.txt"
    empty.write_text("# header only\n")
    with pytest.raises(SystemExit, match="no units"):
        ac.read_centres(empty)
