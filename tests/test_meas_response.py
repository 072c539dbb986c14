"""meas.response on held outputs made from H(z) itself."""

import numpy as np
import pytest

from meas import (P_OUT, TONES_HZ, MeasError, notch_rejection, peak_from_gains,
                  response_figures, sin_phasor)
from model import hz

AGND = 0.9
# unequal input amplitudes (peak volts), so that a tone order swap shows
AMPS = np.array([0.030, 0.012, 0.010, 0.008, 0.011, 0.014, 0.024])
PHASES = np.array([0.0, 40.0, 80.0, 120.0, 160.0, 200.0, 240.0])
AIN = sin_phasor(AMPS, PHASES)
T_FIRST = 20 * P_OUT


def grid(t_end, seed=3):
    rng = np.random.default_rng(seed)
    dt = rng.uniform(0.5e-9, 25e-9, int(t_end / 0.5e-9) + 10)
    t = np.concatenate(([0.0], np.cumsum(dt)))
    return t[t <= t_end]


def held_vout(t, freqs, ain, gains):
    """vout of a decimator with these complex gains per tone."""
    p = P_OUT
    m = np.floor((t - 0.75 * p) / p)                 # y[m] is on vout from 0.75 p
    tin = m * p + 0.5 * p                            # its input instant, end of O(m)
    y = sum(np.real(a * g * np.exp(2j * np.pi * f * tin))
            for f, a, g in zip(freqs, ain, gains))
    slot = p / 16
    spike = 0.005 * (np.mod(t, slot) < 2e-9)         # kick at every slot edge
    return AGND + y + spike


def run(gains, ain_circuit=AIN, ain_told=AIN, n_periods=80):
    t = grid(n_periods * P_OUT)
    v = held_vout(t, TONES_HZ, ain_circuit, gains)
    return response_figures(t, v, ain_told, T_FIRST)


def moved_poles(k):
    p = np.roots(hz.DEN)
    p = p[np.argmax(p.imag)]
    r, th = abs(p), np.angle(p) * k
    return np.real(np.poly([r * np.exp(1j * th), r * np.exp(-1j * th)]))


def test_ideal_h():
    r = run(hz.response(TONES_HZ))
    assert r["peak_freq_khz"] == pytest.approx(208.6, abs=0.2)
    assert r["peak_gain_db"] == pytest.approx(10.49, abs=0.01)
    assert r["resp_err_db"] < 1e-6
    assert r["resp_phase_err_deg"] < 1e-4
    assert r["gain_db_209k"] == pytest.approx(20 * np.log10(abs(hz.response(209e3))), abs=1e-6)


@pytest.mark.parametrize("k", [1.02, 0.98])
def test_poles_moved_2pct(k):
    den = moved_poles(k)
    r = run(hz.response(TONES_HZ, den=den))
    f_true, g_true = hz.peak(den=den)
    assert r["peak_freq_khz"] * 1e3 == pytest.approx(f_true, rel=1e-3)
    assert r["peak_gain_db"] == pytest.approx(g_true, abs=0.01)
    # the zeros stay, so the peak moves 1.7% when the poles move 2%
    assert abs(f_true / hz.peak()[0] - 1) == pytest.approx(0.0171, abs=0.001)


@pytest.mark.parametrize("k", [1.02, 0.98])
def test_response_stretched_2pct(k):
    # the whole response moved 2% in frequency: its peak moves 2%
    g = hz.response(np.asarray(TONES_HZ) / k)
    r = run(g)
    assert r["peak_freq_khz"] * 1e3 / hz.peak()[0] == pytest.approx(k, rel=1e-3)


def test_factor_two_in_gain():
    r = run(2 * hz.response(TONES_HZ))
    assert r["resp_err_db"] == pytest.approx(6.02, abs=0.01)
    assert r["peak_gain_db"] == pytest.approx(10.49 + 6.02, abs=0.02)
    assert r["peak_freq_khz"] == pytest.approx(208.6, abs=0.2)
    r = run(0.5 * hz.response(TONES_HZ))
    assert r["resp_err_db"] == pytest.approx(6.02, abs=0.01)


def test_swapped_sign_raises():
    with pytest.raises(MeasError, match="sign"):
        run(-hz.response(TONES_HZ))


def test_read_a_period_late_raises():
    t = grid(80 * P_OUT)
    v = held_vout(t, TONES_HZ, AIN, hz.response(TONES_HZ))
    with pytest.raises(MeasError, match="period off"):
        response_figures(t, v, AIN, T_FIRST, lag=(0.5 + 4.5 / 16 - 1) * P_OUT)


def test_swapped_tone_order_caught():
    # the deck applies the amplitudes in the reverse order of the list
    with pytest.raises(MeasError):
        run(hz.response(TONES_HZ), ain_circuit=AIN[::-1])
    # same phases, only the amplitudes swapped: the gain error shows
    swapped = sin_phasor(AMPS[::-1], PHASES)
    r = run(hz.response(TONES_HZ), ain_circuit=swapped)
    assert r["resp_err_db"] == pytest.approx(20 * np.log10(0.030 / 0.024), abs=1e-3)
    assert r["resp_err_db"] > 1.0


@pytest.mark.parametrize("errs, worst", [
    ({100e3: 0.5, 300e3: -1.2}, 1.2),
    ({100e3: -1.2, 300e3: 0.5}, 1.2),
    ({100e3: 0.3, 209e3: -0.8, 300e3: 0.1}, 0.8),
    ({100e3: 0.1, 209e3: 0.8, 300e3: -0.3}, 0.8),
])
def test_worst_of_three_either_order(errs, worst):
    g = hz.response(TONES_HZ) * np.array([10 ** (errs.get(f, 0.0) / 20) for f in TONES_HZ])
    assert run(g)["resp_err_db"] == pytest.approx(worst, abs=1e-6)


def test_errors_at_other_tones_not_in_resp_err():
    g = hz.response(TONES_HZ) * np.array([1.0, 1.5, 1, 1, 1, 1, 1])     # 189 kHz
    assert run(g)["resp_err_db"] < 1e-6


def test_short_or_bad_record_raises():
    g = hz.response(TONES_HZ)
    with pytest.raises(MeasError, match="told apart|samples"):
        run(g, n_periods=35)                      # 15 periods after T_FIRST
    with pytest.raises(MeasError, match="amplitudes"):
        run(g, ain_told=AIN[:6])
    with pytest.raises(MeasError, match="not once"):
        peak_from_gains(np.array(TONES_HZ[:-2]), g[:-2][::-1][:5])


def test_peak_from_gains_direct():
    fp, gp, resid = peak_from_gains(TONES_HZ, hz.response(TONES_HZ))
    f0, g0 = hz.peak()
    assert fp == pytest.approx(f0, abs=1.0) and gp == pytest.approx(g0, abs=1e-6)
    assert resid < 1e-9


# ---- notch ----

F_P, F_N = 209e3, hz.NOTCH_HZ
A_P, A_N = 0.05, 0.08


def two_segments(first, second, n1=60, n2=80):
    """first tone for n1 periods, then the second alone; each with H's gain."""
    t = grid((n1 + n2) * P_OUT, seed=5)
    v = np.full_like(t, AGND)
    split = n1 * P_OUT
    for (f, a), sel in ((first, t < split), (second, t >= split)):
        v[sel] = held_vout(t[sel], [f], [a], [hz.response(f)])[:] if np.any(sel) else v[sel]
    return t, v


def test_notch_known_answer():
    t, v = two_segments((F_P, A_P), (F_N, A_N))
    r = notch_rejection(t, v, (10 * P_OUT, 58 * P_OUT), (80 * P_OUT, 139 * P_OUT), A_P, A_N)
    want = 20 * np.log10(abs(hz.response(F_P)) / abs(hz.response(F_N)))
    assert r["notch_rej_db"] == pytest.approx(want, abs=0.01)
    assert r["gain_peak_db"] == pytest.approx(20 * np.log10(abs(hz.response(F_P))), abs=1e-4)
    # amplitudes told the wrong way round: 20 log10(0.08/0.05) twice
    r2 = notch_rejection(t, v, (10 * P_OUT, 58 * P_OUT), (80 * P_OUT, 139 * P_OUT), A_N, A_P)
    assert r2["notch_rej_db"] == pytest.approx(want - 40 * np.log10(A_N / A_P), abs=0.01)


def test_notch_segments_swapped_fails_the_row():
    t, v = two_segments((F_N, A_N), (F_P, A_P))
    r = notch_rejection(t, v, (10 * P_OUT, 58 * P_OUT), (80 * P_OUT, 139 * P_OUT), A_P, A_N)
    assert r["notch_rej_db"] < 0


def test_notch_bad_segments():
    t, v = two_segments((F_P, A_P), (F_N, A_N))
    with pytest.raises(MeasError, match="empty"):
        notch_rejection(t, v, (10 * P_OUT, 10 * P_OUT), (80 * P_OUT, 139 * P_OUT), A_P, A_N)
    with pytest.raises(MeasError, match="after the record"):
        notch_rejection(t, v, (10 * P_OUT, 58 * P_OUT), (80 * P_OUT, 150 * P_OUT), A_P, A_N)
    with pytest.raises(MeasError, match="zero"):
        notch_rejection(t, v, (10 * P_OUT, 58 * P_OUT), (80 * P_OUT, 139 * P_OUT), A_P, 0.0)
