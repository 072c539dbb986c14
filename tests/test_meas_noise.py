"""meas.noise: band power of a .noise density, folded by a sampler, and the log checks."""

from pathlib import Path

import numpy as np
import pytest

from meas import MeasError
from meas import noise as mnoise

CASES = Path(__file__).resolve().parent / "cases"
FS = 960e3
BAND = (100e3, 400e3)
S0 = (50e-9) ** 2          # V^2/Hz
FC = 2e6


def lorentzian(f):
    """One-sided density (V/sqrt(Hz)) of white noise through one pole at FC."""
    return np.sqrt(S0 / (1 + (f / FC) ** 2))


def grid(lo=10e3, hi=1e11, per_decade=50):
    return np.logspace(np.log10(lo), np.log10(hi), int(per_decade * np.log10(hi / lo)) + 1)


def test_band_known_answer():
    f = grid()
    got = mnoise.band_power(f, lorentzian(f), BAND)
    want = S0 * FC * (np.arctan(BAND[1] / FC) - np.arctan(BAND[0] / FC))
    assert got == pytest.approx(want, rel=1e-4)


def test_folded_known_answer():
    # sum over k of 1/(1 + ((f - k fs)/fc)^2) = pi a sinh(2 pi a) / (cosh(2 pi a) - cos(2 pi f/fs)), a = fc/fs
    f = grid()
    got = mnoise.band_power(f, lorentzian(f), BAND, fs=FS)
    a = FC / FS
    x = np.linspace(*BAND, 20001)
    folded = S0 * np.pi * a * np.sinh(2 * np.pi * a) / (np.cosh(2 * np.pi * a) - np.cos(2 * np.pi * x / FS))
    want = np.trapezoid(folded, x)
    assert got == pytest.approx(want, rel=2e-3)
    # the images hold most of it: white to 2 MHz, read at 960 kHz
    assert got > 5 * mnoise.band_power(f, lorentzian(f), BAND)


def test_white_density_folds_by_its_bandwidth():
    # a pole far above fs: the samples are white, S0 pi/2 fc spread over fs/2
    f = grid(hi=1e12)
    fc = 100e6
    d = np.sqrt(S0 / (1 + (f / fc) ** 2))
    got = mnoise.band_power(f, d, BAND, fs=FS)
    want = S0 * np.pi / 2 * fc * (BAND[1] - BAND[0]) / (FS / 2)
    assert got == pytest.approx(want, rel=5e-3)


def test_sweep_must_cover_the_band_and_the_fall():
    f = grid()
    with pytest.raises(MeasError):
        mnoise.band_power(f[f > 200e3], lorentzian(f[f > 200e3]), BAND)
    with pytest.raises(MeasError):
        mnoise.band_power(f[f < 300e3], lorentzian(f[f < 300e3]), BAND)
    top = f <= 20e6                        # the pole's tail is cut off
    with pytest.raises(MeasError):
        mnoise.band_power(f[top], lorentzian(f[top]), BAND, fs=FS)
    with pytest.raises(MeasError):
        mnoise.band_power(f, lorentzian(f), (100e3, 600e3), fs=FS)
    with pytest.raises(MeasError):
        mnoise.band_power(f, lorentzian(f), (400e3, 100e3))
    with pytest.raises(MeasError):
        mnoise.band_power(f[::-1], lorentzian(f[::-1]), BAND)


def test_read_density(tmp_path):
    f = grid(hi=1e9, per_decade=10)
    p = tmp_path / "noise.dat"
    p.write_text("".join(f" {x:.8e}  {y:.8e}\n" for x, y in zip(f, lorentzian(f))))
    rf, rd = mnoise.read_density(p)
    assert np.allclose(rf, f) and np.allclose(rd, lorentzian(f), rtol=1e-7)
    for name in ("noise_density_nan_bad.dat", "noise_density_zero_bad.dat",
                 "noise_density_columns_bad.dat", "no_such_file.dat"):
        with pytest.raises(MeasError):
            mnoise.read_density(CASES / name)


def test_log_checks():
    good = (CASES / "noise_log_good.txt").read_text()
    mnoise.check_log(good)
    assert mnoise.read_figure(good, "op_dv1_v") == pytest.approx(-2.87904e-5)
    assert mnoise.read_figure(good, "mim_unit_ff") == pytest.approx(61.6048)
    for name in ("noise_log_klu_bad.txt", "noise_log_op_bad.txt"):
        with pytest.raises(MeasError):
            mnoise.check_log((CASES / name).read_text())
    with pytest.raises(MeasError):
        mnoise.read_figure((CASES / "noise_log_garbled_bad.txt").read_text(), "op_dv2_v")
    with pytest.raises(MeasError):
        mnoise.read_figure(good, "ota_uvrms")
    with pytest.raises(MeasError):
        mnoise.read_figure(good + "op_dv1_v = 1e-3\n", "op_dv1_v")
