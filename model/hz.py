"""The target transfer function H(z) and its optimum polyphase form."""

import numpy as np

FS_IN = 1.92e6          # input sampling rate, Hz
M = 2                   # decimation factor
FS_OUT = FS_IN / M      # output rate, Hz

# coefficients, ascending powers of z^-1
NUM = np.polymul([1.0, -1.0], [1.0, -0.344887, 1.0])
DEN = np.array([1.0, -1.213774, 0.624551])

NOTCH_HZ = 427.0e3


def response(f, num=NUM, den=DEN, fs=FS_IN):
    """Complex H at frequencies f (Hz), coefficients ascending in z^-1."""
    zi = np.exp(-2j * np.pi * np.asarray(f, dtype=float) / fs)
    return np.polyval(np.asarray(num)[::-1], zi) / np.polyval(np.asarray(den)[::-1], zi)


def polyphase(num=NUM, den=DEN):
    """Modified numerator and denominator of equation (8) for M = 2.

    Returns (abar, bbar): abar ascending in z^-1 (six terms here), and the
    denominator 1 + bbar[0] z^-2 + bbar[1] z^-4.
    """
    dm = np.asarray(den) * np.array([(-1.0) ** k for k in range(len(den))])
    nbar = np.polymul(num, dm)
    dbar = np.polymul(den, dm)
    if np.max(np.abs(dbar[1::2])) > 1e-12:
        raise ValueError("denominator of the polyphase form has odd powers")
    return nbar, np.array([dbar[2], dbar[4]])


def grid_peak(mag, grid, iters=60):
    """Frequency of the largest mag(f): the best point of a grid, refined by
    golden-section search between its neighbours. mag takes an array of
    frequencies and a scalar one."""
    grid = np.asarray(grid, dtype=float)
    i = int(np.argmax(mag(grid)))
    a, b = grid[max(i - 1, 0)], grid[min(i + 1, len(grid) - 1)]
    gr = (np.sqrt(5) - 1) / 2
    for _ in range(iters):
        c, d = b - gr * (b - a), a + gr * (b - a)
        if mag(c) > mag(d):
            b = d
        else:
            a = c
    return 0.5 * (a + b)


def peak(num=NUM, den=DEN, fs=FS_IN, lo=150e3, hi=280e3):
    """Frequency (Hz) and gain (dB) of the gain peak."""
    mag = lambda f: np.abs(response(f, num, den, fs))
    fp = grid_peak(mag, np.linspace(lo, hi, 2601))
    return fp, 20 * np.log10(mag(fp))


def pole_facts(den=DEN, fs=FS_IN):
    """Pole radius, frequency (Hz) and Q (impulse-invariant mapping)."""
    p = np.roots(den)  # 1 + d1 z^-1 + d2 z^-2 has the roots of z^2 + d1 z + d2
    p = p[np.argmax(p.imag)]
    r, th = abs(p), np.angle(p)
    sigma = -np.log(r) * fs
    wd = th * fs
    w0 = np.hypot(sigma, wd)
    return r, w0 / (2 * np.pi), w0 / (2 * sigma)
