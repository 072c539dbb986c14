"""meas.read_wrdata: ngspice wrdata files, strict."""

from pathlib import Path

import numpy as np
import pytest

from meas import MeasError, read_wrdata

CASES = Path(__file__).resolve().parent / "cases"


def test_good_file():
    t, v = read_wrdata(CASES / "wr_good.txt", 2)
    assert t.shape == (20,) and v.shape == (2, 20)
    assert t[3] == pytest.approx(3e-9)
    assert v[0, 4] == pytest.approx(0.94)
    assert v[1, 10] == pytest.approx(-1e-3)


def test_wrong_vector_count():
    with pytest.raises(MeasError, match="columns"):
        read_wrdata(CASES / "wr_good.txt", 1)
    with pytest.raises(MeasError, match="columns"):
        read_wrdata(CASES / "wr_good.txt", 3)


@pytest.mark.parametrize("name, what", [
    ("wr_columns_bad.txt", "columns"),
    ("wr_text_bad.txt", "not a number"),
    ("wr_header_bad.txt", "not a number"),
    ("wr_short_bad.txt", "rows"),
    ("wr_empty_bad.txt", "rows"),
    ("wr_scale_bad.txt", "scale"),
    ("no_such_file.txt", "no such file"),
])
def test_bad_files(name, what):
    with pytest.raises(MeasError, match=what):
        read_wrdata(CASES / name, 2)


def test_min_rows():
    with pytest.raises(MeasError, match="rows"):
        read_wrdata(CASES / "wr_good.txt", 2, min_rows=21)
    t, _ = read_wrdata(CASES / "wr_good.txt", 2, min_rows=20)
    assert len(t) == 20


def test_backwards_scale(tmp_path):
    rows = [f"{x:.3e} 1.0" for x in (0.0, 1e-9, 3e-9, 2e-9, 4e-9)]
    p = tmp_path / "back.txt"
    p.write_text("\n".join(rows) + "\n")
    with pytest.raises(MeasError, match="backwards"):
        read_wrdata(p, 1, min_rows=2)


def test_nan(tmp_path):
    p = tmp_path / "nan.txt"
    p.write_text("0 1\n1e-9 nan\n2e-9 1\n")
    with pytest.raises(MeasError, match="finite"):
        read_wrdata(p, 1, min_rows=2)
    assert np.isfinite(read_wrdata(CASES / "wr_good.txt", 2)[1]).all()


def test_read_run_needs_the_run_folder(monkeypatch):
    from meas import read_run
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    with pytest.raises(MeasError):
        read_run("x.dat", 1)


def test_read_run_reads_the_bench_file(monkeypatch):
    from meas import read_run
    monkeypatch.setenv("SIGNOFF_DIR", str(CASES))
    monkeypatch.setenv("SIGNOFF_VDD", "1.62")
    t, v, vdd = read_run("wr_good.txt", 2)
    assert vdd == 1.62 and v.shape[0] == 2 and len(t) == v.shape[1]
