"""benches/logic.sh, testbench and reset test, on the RTL and on broken copies of it."""

import os
import re
import shutil
import subprocess

import pytest


def rtl_copy(tmp_path, old=None, new=None):
    folder = tmp_path / "rtl"
    shutil.copytree("rtl", folder)
    if old is not None:
        path = folder / "phasegen.sv"
        text = path.read_text()
        assert text.count(old) == 1
        path.write_text(text.replace(old, new))
    return folder


def run(mode, tmp_path, rtl):
    return subprocess.run(["benches/logic.sh", mode, str(rtl)], capture_output=True, text=True,
                          env={**os.environ, "SIGNOFF_DIR": str(tmp_path)})


def figure(out, name):
    found = re.findall(rf"^{name} = (\d+)$", out, re.M)
    assert len(found) == 1
    return int(found[0])


def test_reset_clean(tmp_path):
    result = run("reset", tmp_path, rtl_copy(tmp_path))
    assert result.returncode == 0
    assert figure(result.stdout, "unknown_outputs") == 0


def test_reset_catches_a_register_left_out(tmp_path):
    # the falling-edge half of ph kept through reset: every phase unknown, osel known
    rtl = rtl_copy(tmp_path, "      n_q <= '0;", "      n_q <= n_q;")
    result = run("reset", tmp_path, rtl)
    assert result.returncode == 0
    assert figure(result.stdout, "unknown_outputs") == 47
    assert "UNKNOWN x0_f:" in result.stdout and "UNKNOWN osel" not in result.stdout


def test_bench_catches_a_raw_mode_at_the_falling_edge(tmp_path):
    # tm and bsel taken straight at the falling edge, not as registered
    rtl = rtl_copy(tmp_path, "wanted({tick, 1'b1}, tm_q, bsel_q)", "wanted({tick, 1'b1}, tm, bsel)")
    result = run("bench", tmp_path, rtl)
    assert result.returncode == 0
    assert figure(result.stdout, "failures") > 0
    assert "FAIL change after a falling edge" in result.stdout


@pytest.mark.parametrize("mode", ["bench", "reset"])
def test_broken_build_fails(tmp_path, mode):
    rtl = rtl_copy(tmp_path)
    (rtl / "phasegen.sv").unlink()
    result = run(mode, tmp_path, rtl)
    assert result.returncode != 0
    assert not re.search(r"^(failures|unknown_outputs) = ", result.stdout, re.M)
