"""meas.response on held outputs made from H(z) itself."""

import numpy as np
import pytest

from meas import (ALIAS_TONES_HZ, P_OUT, TONES_HZ, MeasError, alias_figures, folded_hz,
                  notch_rejection, peak_from_gains, response_figures, sin_phasor)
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


# ---- tones in band and above fs/2 ----

ALIAS = np.asarray(ALIAS_TONES_HZ)
AIN_ALIAS = sin_phasor(np.array([0.013, 0.009, 0.011, 0.015, 0.012, 0.010]),
                       np.array([0.0, 70.0, 140.0, 210.0, 280.0, 350.0]))
T_INPUT = P_OUT / 2


def run_alias(gains, ain=AIN_ALIAS, n_periods=52, **kw):
    t = grid(n_periods * P_OUT, seed=7)
    v = held_vout(t, ALIAS, ain, gains)
    return alias_figures(t, v, ain, T_FIRST, **kw)


def test_alias_tones_fold_apart():
    assert np.allclose(np.sort(folded_hz(ALIAS)), [146e3, 164e3, 209e3, 253e3, 298e3, 380e3])


def test_alias_known_answer():
    r = run_alias(hz.response(ALIAS))
    assert r["alias_err_db"] < 1e-6
    assert r["alias_phase_err_deg"] < 1e-4


def test_alias_factor_two():
    assert run_alias(2 * hz.response(ALIAS))["alias_err_db"] == pytest.approx(6.0206, abs=1e-4)
    assert run_alias(0.5 * hz.response(ALIAS))["alias_err_db"] == pytest.approx(6.0206, abs=1e-4)


def test_alias_gain_of_the_fold_is_wrong():
    # 751 kHz given the magnitude H has at its output frequency, 209 kHz
    g = hz.response(ALIAS)
    g[ALIAS == 751e3] *= abs(hz.response(209e3)) / abs(hz.response(751e3))
    r = run_alias(g)
    want = 20 * np.log10(abs(hz.response(209e3)) / abs(hz.response(751e3)))
    assert r["alias_err_db_751k"] == pytest.approx(want, abs=1e-4)
    assert r["alias_err_db"] == pytest.approx(want, abs=1e-4) and want > 6


@pytest.mark.parametrize("errs, worst", [
    ({707e3: 0.3, 751e3: -0.45}, 0.45),
    ({707e3: -0.45, 751e3: 0.3}, 0.45),
    ({146e3: 0.2, 796e3: -0.1}, 0.2),
    ({146e3: -0.1, 796e3: 0.2}, 0.2),
])
def test_alias_worst_either_order(errs, worst):
    g = hz.response(ALIAS) * np.array([10 ** (errs.get(f, 0.0) / 20) for f in ALIAS])
    r = run_alias(g)
    assert r["alias_err_db"] == pytest.approx(worst, abs=1e-6)
    for f, e in errs.items():
        assert r[f"alias_err_db_{f / 1e3:g}k"] == pytest.approx(e, abs=1e-6)


def test_alias_tone_one_input_sample_late_raises():
    # 751 kHz one input sample late: 360 * 751 / 1920 = 140.8 deg
    g = hz.response(ALIAS) * np.where(ALIAS == 751e3, np.exp(-2j * np.pi * ALIAS * T_INPUT), 1)
    with pytest.raises(MeasError, match="sample off"):
        run_alias(g)
    # the in-band 146 kHz one input sample late is 27.4 deg, under the guard but printed
    g = hz.response(ALIAS) * np.where(ALIAS == 146e3, np.exp(-2j * np.pi * ALIAS * T_INPUT), 1)
    r = run_alias(g)
    assert r["alias_phase_err_deg_146k"] == pytest.approx(-360 * 146e3 * T_INPUT, abs=1e-3)


def test_alias_read_one_period_late_raises():
    with pytest.raises(MeasError, match="sample off"):
        run_alias(hz.response(ALIAS), lag=(0.5 + 4.5 / 16 - 1) * P_OUT)


def test_alias_garbled_record_raises():
    t = grid(52 * P_OUT, seed=7)
    v = held_vout(t, ALIAS, AIN_ALIAS, hz.response(ALIAS))
    bad = v.copy()
    bad[len(bad) // 2] = np.nan
    with pytest.raises(MeasError, match="finite"):
        alias_figures(t, bad, AIN_ALIAS, T_FIRST)
    with pytest.raises(MeasError, match="backwards"):
        alias_figures(t[::-1], v, AIN_ALIAS, T_FIRST)
    with pytest.raises(MeasError, match="told apart|samples"):
        run_alias(hz.response(ALIAS), n_periods=26)
    with pytest.raises(MeasError, match="amplitudes"):
        alias_figures(t, v, AIN_ALIAS[:5], T_FIRST)


def test_alias_tones_on_one_fold_raise():
    freqs = np.array([209e3, 751e3])
    t = grid(52 * P_OUT, seed=7)
    v = held_vout(t, freqs, AIN_ALIAS[:2], hz.response(freqs))
    with pytest.raises(MeasError, match="fold"):
        alias_figures(t, v, AIN_ALIAS[:2], T_FIRST, freqs=freqs)
