"""Frequency response, peak and notch of the decimated output."""

import numpy as np

from model import hz

from .errors import MeasError
from .record import as_record, held_samples, tone_fit

P_OUT = 1.0 / hz.FS_OUT                                   # output period, s
TONES_HZ = (100e3, 189e3, 199e3, 209e3, 219e3, 229e3, 300e3)
ERR_TONES_HZ = (100e3, 209e3, 300e3)                      # resp_err_db
PEAK_TONES_HZ = (189e3, 199e3, 209e3, 219e3, 229e3)       # the peak's fit
PEAK_BAND_HZ = (185e3, 235e3)                             # its bounded search
PEAK_ORDER = 3                                            # cubic correction
FRAC_READ = 4.5 / 16                                      # mid slot 4, mid-O
F_PEAK_TONE = 209e3
F_NOTCH = hz.NOTCH_HZ
# alias bench: two tones in band and four between 480 and 960 kHz, which
# fold to 298, 253, 209 and 164 kHz; no output frequency lies within
# 18 kHz of another or of another's image about 240 kHz (480 kHz - f)
ALIAS_TONES_HZ = (146e3, 380e3, 662e3, 707e3, 751e3, 796e3)


def sin_phasor(amp, phase_deg=0.0, freq=None, td=0.0):
    """Complex amplitude (cos convention, as tone_fit gives) of ngspice's
    SIN(vo amp freq td 0 phase_deg): amp sin(2 pi freq (t - td) + phase)."""
    ph = np.deg2rad(phase_deg) - np.pi / 2
    if td:
        if freq is None:
            raise MeasError("sin_phasor with a delay td needs its frequency")
        ph = ph - 2 * np.pi * freq * td
    return amp * np.exp(1j * ph)


def default_lag(frac, period=P_OUT):
    """Lag of the read of y[n] after its latest input instant, in s."""
    return (0.5 + frac) * period


def _index(freqs, wanted):
    idx = []
    for w in wanted:
        hit = np.flatnonzero(np.isclose(freqs, w, rtol=0, atol=1.0))
        if len(hit) != 1:
            raise MeasError(f"tone {w / 1e3:g} kHz is not once among {np.asarray(freqs) / 1e3} kHz")
        idx.append(int(hit[0]))
    return idx


def response_gains(tk, yk, ain, freqs=TONES_HZ, lag=0.0):
    """Complex gain of each tone: the decimated samples (read times tk,
    values yk) fitted at times tk - lag, over the input's complex
    amplitudes ain (same order as freqs)."""
    freqs = np.asarray(freqs, dtype=float)
    ain = np.asarray(ain, dtype=complex)
    if ain.shape != freqs.shape:
        raise MeasError(f"{len(ain)} input amplitudes for {len(freqs)} tones")
    if np.any(np.abs(ain) == 0):
        raise MeasError("an input amplitude is zero")
    _, a = tone_fit(np.asarray(tk) - lag, yk, freqs)
    return a / ain


def peak_from_gains(freqs, gains, peak_tones=PEAK_TONES_HZ, band=PEAK_BAND_HZ,
                    order=PEAK_ORDER, num=hz.NUM, den=hz.DEN):
    """(peak_hz, peak_db, fit_resid): the peak of H(f) c(f), c the complex
    polynomial of `order` in f fitted to G/H at the peak tones, searched on
    a 1 Hz grid in `band` and refined by golden section inside it.
    fit_resid is the largest |G/H - c| at the tones (0 when order + 1 equals
    the number of tones)."""
    freqs = np.asarray(freqs, dtype=float)
    gains = np.asarray(gains, dtype=complex)
    idx = _index(freqs, peak_tones)
    if len(idx) < order + 1:
        raise MeasError(f"{len(idx)} tones can't fit a polynomial of order {order}")
    f0, fs = 0.5 * (band[0] + band[1]), 0.5 * (band[1] - band[0])
    fk = freqs[idx]
    ratio = gains[idx] / hz.response(fk, num, den)
    u = (fk - f0) / fs
    cr = np.polyfit(u, ratio.real, order)
    ci = np.polyfit(u, ratio.imag, order)

    def mag(f):
        uu = (np.asarray(f) - f0) / fs
        return np.abs(hz.response(f, num, den) * (np.polyval(cr, uu) + 1j * np.polyval(ci, uu)))

    resid = float(np.max(np.abs(np.polyval(cr, u) + 1j * np.polyval(ci, u) - ratio)))
    fp = hz.grid_peak(mag, np.arange(band[0], band[1] + 0.5, 1.0), iters=40)
    return float(fp), float(20 * np.log10(mag(fp))), resid


def _held_gains(t, v, ain, t_first, period, frac, lag, freqs):
    """Complex gain of each tone from vout read once an output period."""
    t, v = as_record(t, v)
    if frac is None:
        frac = FRAC_READ
    if lag is None:
        lag = default_lag(frac, period)
    tk, yk = held_samples(t, v, t_first, period, frac)
    return response_gains(tk, yk, ain, freqs, lag)


def folded_hz(freqs, period=P_OUT):
    """Output frequency of each input tone after decimation (0 to fs/2)."""
    f = np.mod(np.asarray(freqs, dtype=float), 1.0 / period)
    return np.minimum(f, 1.0 / period - f)


def response_figures(t, v, ain, t_first, period=P_OUT, frac=None, lag=None,
                     freqs=TONES_HZ, max_phase_err_deg=30.0):
    """Figures of a multi-tone run, from vout(t) (any DC, agnd included).

    ain: the input's complex amplitudes, in the order of freqs (see
    sin_phasor); t_first: the start of an output period (slot 0) after the
    settling, from which vout is read at `frac` of each period (default
    FRAC_READ); lag: default (0.5 + frac) periods.
    Returns a dict:
      peak_freq_khz, peak_gain_db   peak of H times the fitted correction
      resp_err_db                   worst |20 log10 |G/H|| at 100, 209, 300 kHz
      resp_phase_err_deg            worst |arg(G/H)| at the same tones
      gain_db_<f>k, phase_err_deg_<f>k   each tone
      peak_fit_resid                largest misfit of the correction at its tones
    Raises MeasError when resp_phase_err_deg exceeds max_phase_err_deg: an
    output of the wrong sign, or a read a period off, gives a |G| that may
    look right."""
    freqs = np.asarray(freqs, dtype=float)
    g = _held_gains(t, v, ain, t_first, period, frac, lag, freqs)
    ratio = g / hz.response(freqs)
    out = {}
    for f, r, gk in zip(freqs, ratio, g):
        out[f"gain_db_{f / 1e3:g}k"] = float(20 * np.log10(abs(gk)))
        out[f"phase_err_deg_{f / 1e3:g}k"] = float(np.degrees(np.angle(r)))
    idx = _index(freqs, ERR_TONES_HZ)
    err_db = np.abs(20 * np.log10(np.abs(ratio[idx])))
    err_ph = np.abs(np.degrees(np.angle(ratio[idx])))
    out["resp_err_db"] = float(err_db.max())
    out["resp_phase_err_deg"] = float(err_ph.max())
    if out["resp_phase_err_deg"] > max_phase_err_deg:
        raise MeasError(f"phase of G/H off by up to {out['resp_phase_err_deg']:.1f} deg at "
                        f"100/209/300 kHz: output of the wrong sign, or read a period off?")
    fp, gp, resid = peak_from_gains(freqs, g)
    out["peak_freq_khz"] = fp / 1e3
    out["peak_gain_db"] = gp
    out["peak_fit_resid"] = resid
    return out


def notch_rejection(t, v, seg_peak, seg_notch, a_peak, a_notch, period=P_OUT,
                    frac=None, f_peak=F_PEAK_TONE, f_notch=F_NOTCH):
    """Rejection at the notch from one run: f_peak alone in one segment of
    the run, then f_notch alone in another.

    seg_peak, seg_notch: (t_first, t_end), t_first the start of an output
    period after that segment's settling; the gain of each tone (with a DC
    term) is fitted on the output read in its own segment, over its input
    amplitude (a_peak, a_notch: peak volts, or complex). Returns a dict:
    notch_rej_db (peak-tone gain over notch gain, dB), gain_peak_db,
    gain_notch_db."""
    t, v = as_record(t, v)
    if frac is None:
        frac = FRAC_READ
    res = {}
    for name, (t0, t1), f, a in (("peak", seg_peak, f_peak, a_peak),
                                 ("notch", seg_notch, f_notch, a_notch)):
        if not t1 > t0:
            raise MeasError(f"{name} segment [{t0:.6g}, {t1:.6g}] s is empty")
        if abs(a) == 0:
            raise MeasError(f"{name} input amplitude is zero")
        if t1 > t[-1]:
            raise MeasError(f"{name} segment ends at {t1:.6g} s, after the record ({t[-1]:.6g} s)")
        tk, yk = held_samples(t, v, t0, period, frac)
        keep = tk <= t1
        _, amp = tone_fit(tk[keep], yk[keep], [f])
        res[name] = abs(amp[0]) / abs(a)
    if res["notch"] == 0 or res["peak"] == 0:
        raise MeasError("no output at the peak tone or at the notch tone")
    return {
        "notch_rej_db": float(20 * np.log10(res["peak"] / res["notch"])),
        "gain_peak_db": float(20 * np.log10(res["peak"])),
        "gain_notch_db": float(20 * np.log10(res["notch"])),
    }


def alias_figures(t, v, ain, t_first, period=P_OUT, frac=None, lag=None,
                  freqs=ALIAS_TONES_HZ, min_spacing_hz=5e3, max_phase_err_deg=30.0):
    """Gain of tones in band and above fs/2 against H(z) at their input
    frequency, from vout read once an output period (as response_figures).

    Each input tone must fold to its own output frequency, at least
    min_spacing_hz from every other. Returns a dict:
      alias_err_db                  worst |20 log10 |G/H|| over the tones
      alias_phase_err_deg           worst |arg(G/H)|
      alias_err_db_<f>k, alias_phase_err_deg_<f>k   each tone (signed)
    Raises MeasError when alias_phase_err_deg exceeds max_phase_err_deg: a
    read one sample late turns every tone's phase by 360 f T degrees."""
    freqs = np.asarray(freqs, dtype=float)
    fo = np.sort(folded_hz(freqs, period))
    if len(freqs) < 2 or np.min(np.diff(fo)) < min_spacing_hz:
        raise MeasError(f"tones {freqs / 1e3} kHz fold to {fo / 1e3} kHz: two within "
                        f"{min_spacing_hz / 1e3:g} kHz can't be told apart")
    g = _held_gains(t, v, ain, t_first, period, frac, lag, freqs)
    ratio = g / hz.response(freqs)
    err_db = 20 * np.log10(np.abs(ratio))
    err_ph = np.degrees(np.angle(ratio))
    out = {"alias_err_db": float(np.max(np.abs(err_db))),
           "alias_phase_err_deg": float(np.max(np.abs(err_ph)))}
    for f, e, p in zip(freqs, err_db, err_ph):
        out[f"alias_err_db_{f / 1e3:g}k"] = float(e)
        out[f"alias_phase_err_deg_{f / 1e3:g}k"] = float(p)
    if out["alias_phase_err_deg"] > max_phase_err_deg:
        raise MeasError(f"phase of G/H off by up to {out['alias_phase_err_deg']:.1f} deg: "
                        f"output of the wrong sign, or read a sample off?")
    return out
