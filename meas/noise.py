"""Output noise from ngspice's .noise: a density integrated over a band, and
folded into it by a sampler."""

import re
from pathlib import Path

import numpy as np

from .errors import MeasError
from .wrdata import read_wrdata

TAIL_SHARE = 0.01
SPARSE_LINE = "Using SPARSE 1.3 as Direct Linear Solver"


def as_density(f, density):
    """f, density as float arrays, f increasing and positive, density
    positive and finite; raises MeasError."""
    f = np.asarray(f, dtype=float)
    d = np.asarray(density, dtype=float)
    if f.ndim != 1 or d.shape != f.shape or len(f) < 10:
        raise MeasError(f"a density needs one value for each of at least 10 frequencies, not {d.shape} on {f.shape}")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(d))):
        raise MeasError("a frequency or density is not finite")
    if f[0] <= 0 or np.any(np.diff(f) <= 0):
        raise MeasError("frequencies must be positive and increasing")
    if np.any(d <= 0):
        raise MeasError("a noise density is zero or negative")
    return f, d


class _Integral:
    """Integral of the density (V^2/Hz) from the sweep's bottom to x, exact
    for the log-log interpolant (a power law on each segment); the density
    is zero above the sweep."""

    def __init__(self, f, d):
        self.f, self.s = f, d ** 2
        self.p = np.diff(np.log(self.s)) / np.diff(np.log(f))
        self.cum = np.concatenate([[0.0], np.cumsum(self._part(np.arange(len(f) - 1), f[1:]))])

    def _part(self, i, x):
        fa, sa, q = self.f[i], self.s[i], self.p[i] + 1
        r = x / fa
        flat = np.abs(q) < 1e-9
        return np.where(flat, sa * fa * np.log(r), sa * fa / np.where(flat, 1.0, q) * (r ** q - 1))

    def __call__(self, x):
        x = np.asarray(x, dtype=float)
        if np.any(x < self.f[0] * (1 - 1e-9)):
            raise MeasError(f"density needed at {x.min():.4g} Hz, below the sweep's {self.f[0]:.4g} Hz")
        x = np.clip(x, self.f[0], self.f[-1])
        i = np.clip(np.searchsorted(self.f, x, side="right") - 1, 0, len(self.f) - 2)
        return self.cum[i] + self._part(i, x)


def _check_tail(integral):
    whole = integral.cum[-1]
    tail = whole - integral(integral.f[-1] / 10)
    if tail > TAIL_SHARE * whole:
        raise MeasError(f"the sweep's top decade holds {100 * tail / whole:.2g}% of the noise: sweep higher")


def band_power(f, density, band, fs=None):
    """Power (V^2) in the band (f1, f2) of the continuous-time density
    (one-sided, V/sqrt(Hz)), or, with fs, of its samples at fs (every alias
    folded in). With fs, raises MeasError if the sweep's top decade holds
    over TAIL_SHARE of the whole, because the density above it counts as zero."""
    f, d = as_density(f, density)
    f1, f2 = band
    if not 0 < f1 < f2:
        raise MeasError(f"band {band} Hz must be increasing and positive")
    if f1 < f[0] or f2 > f[-1]:
        raise MeasError(f"band {f1:g} to {f2:g} Hz is outside the sweep, {f[0]:g} to {f[-1]:g} Hz")
    integral = _Integral(f, d)
    direct = float(integral(f2) - integral(f1))
    if fs is None:
        return direct
    if not f2 <= fs / 2:
        raise MeasError(f"band top {f2:g} Hz is above half the sampling rate {fs:g} Hz")
    _check_tail(integral)

    # images of the band: k fs - f2 to k fs - f1 and k fs + f1 to k fs + f2
    k = np.arange(1, int(np.ceil((f[-1] + f2) / fs)) + 1) * fs
    images = integral(k - f1) - integral(k - f2) + integral(k + f2) - integral(k + f1)
    return direct + float(images.sum())


def read_density(path):
    """(f, V/sqrt(Hz)) from `wrdata FILE onoise_spectrum`."""
    f, d = read_wrdata(path, 1)
    return as_density(f, d[0])


def check_log(text, where="ngspice"):
    """Raise MeasError unless the log says that the sparse solver ran (KLU
    gives wrong .noise) and holds no error line."""
    if SPARSE_LINE not in text:
        raise MeasError(f"{where}: no line {SPARSE_LINE!r}; .noise needs .options sparse")
    bad = re.search(r"^.*\berror\b.*$", text, re.I | re.M)
    if bad:
        raise MeasError(f"{where}: {bad.group(0).strip()[:120]}")


def read_figure(text, name, where="ngspice"):
    """The one value printed as "name = number" in a log."""
    m = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.M)
    if len(m) != 1:
        raise MeasError(f"{where}: {len(m)} lines {name} = ..., one expected")
    try:
        return float(m[0])
    except ValueError:
        raise MeasError(f"{where}: {name} is not a number: {m[0]!r}") from None


def read_path(path):
    path = Path(path)
    if not path.is_file():
        raise MeasError(f"{path}: no such file")
    return path.read_text()
