"""Figures read from the sampled ADC load (and from supply waveforms).

Every function raises `MeasureError` rather than return a number it could not
establish: no clock edge, a record too short, a window that is not a whole
number of tone periods, a level that never settles.
"""

from __future__ import annotations

from typing import NamedTuple

import numpy as np

__all__ = ["MeasureError", "samples_at_falling", "tone", "tone_drift", "Tone", "tones_ringing", "Ringing",
           "thd_db", "dc_gain_db", "DcGain", "power_mw", "settle_time"]


class MeasureError(Exception):
    """A figure that cannot be read from the given record."""


def _arrays(*xs):
    out = [np.asarray(x, float) for x in xs]
    for x in out:
        if not np.all(np.isfinite(x)):
            raise MeasureError("record holds values that are not finite")
    return out


def samples_at_falling(t, v, clk_t, clk_v, level: float, guard: float) -> np.ndarray:
    """v at (t_fall - guard) for each falling crossing t_fall of clk_v through level.

    t_fall is interpolated linearly between the two clock points around it; v is
    interpolated linearly on its own time axis.  Crossings whose sample time
    falls before the start of v's record are dropped.
    """
    t, v, clk_t, clk_v = _arrays(t, v, clk_t, clk_v)
    above = clk_v > level
    k = np.nonzero(above[:-1] & ~above[1:])[0]          # clk_v[k] > level >= clk_v[k+1]
    if len(k) == 0:
        raise MeasureError(f"clock never falls through {level} V")
    frac = (clk_v[k] - level) / (clk_v[k] - clk_v[k + 1])
    t_fall = clk_t[k] + frac * (clk_t[k + 1] - clk_t[k])
    ts = t_fall - guard
    ts = ts[(ts >= t[0]) & (ts <= t[-1])]
    if len(ts) == 0:
        raise MeasureError("no falling edge has its sample time inside the record")
    return np.interp(ts, t, v)


def _window(samples, fs: float, f: float, periods: int) -> tuple[np.ndarray, np.ndarray]:
    """The last `periods` whole tone periods, and their sample indices k (time k/fs)."""
    (x,) = _arrays(samples)
    if int(periods) != periods or periods < 1:
        raise MeasureError(f"periods={periods} is not a positive whole number")
    n_float = periods * fs / f
    n = int(round(n_float))
    if abs(n_float - n) > 1e-9 * n_float:
        raise MeasureError(f"{periods} periods of {f} Hz at {fs} Hz are {n_float:.6g} samples,"
                           " not a whole number")
    if len(x) < n:
        raise MeasureError(f"{len(x)} samples, {n} needed for {periods} periods")
    k = np.arange(len(x) - n, len(x))
    return x[-n:], k


class Tone(NamedTuple):
    amplitude: float   # A in x[k] = offset + A*cos(2*pi*f*k/fs + phase)
    phase: float       # rad, at sample index 0 of the samples given
    offset: float


def _fit(x, k, fs, f, nharm):
    """Least squares of offset + sum_h (a_h cos + b_h sin)(2*pi*h*f*k/fs)."""
    w = 2 * np.pi * f * k / fs
    cols = [np.ones_like(w)]
    for h in range(1, nharm + 1):
        cols += [np.cos(h * w), np.sin(h * w)]
    coef, *_ = np.linalg.lstsq(np.column_stack(cols), x, rcond=None)
    return coef[0], coef[1::2], coef[2::2]


def tone(samples, fs: float, f: float, periods: int) -> Tone:
    """Amplitude, phase and offset of the tone at f over the last whole periods.

    x[k] = offset + A*cos(2*pi*f*k/fs + phase), with a*cos + b*sin = A*cos(. + phase):
    A = hypot(a, b), phase = atan2(-b, a).
    """
    x, k = _window(samples, fs, f, periods)
    off, a, b = _fit(x, k, fs, f, 1)
    return Tone(float(np.hypot(a[0], b[0])), float(np.arctan2(-b[0], a[0])), float(off))


def tone_drift(samples, fs: float, f: float, periods: int) -> Tone:
    """As `tone`, with a linear drift fitted beside the offset, so that a slow drift stays out of the tone.

    x[k] = offset + slope*(k - kmid) + A*cos(2*pi*f*k/fs + phase), kmid the window's middle index:
    the offset returned is the drift line's mean over the window.
    """
    x, k = _window(samples, fs, f, periods)
    w = 2 * np.pi * f * k / fs
    ramp = k - 0.5 * (k[0] + k[-1])
    cols = np.column_stack([np.ones_like(w), ramp, np.cos(w), np.sin(w)])
    (off, _, a, b), *_ = np.linalg.lstsq(cols, x, rcond=None)
    return Tone(float(np.hypot(a, b)), float(np.arctan2(-b, a)), float(off))


class Ringing(NamedTuple):
    offset: float                 # mean of the fitted offset (and drift line) over the window
    tones: tuple[Tone, ...]       # one for each frequency asked for, phase at the window's first sample
    poles: tuple[complex, ...]    # the poles the ringing was fitted at, one of each conjugate pair
    rms_residual: float           # what the fit leaves, V rms


def _pole_basis(k, poles):
    """Columns r^k cos(theta k), r^k sin(theta k) for each complex pole, r^k for a real one."""
    cols = []
    for p in poles:
        r, th = abs(p), np.angle(p)
        env = r ** k
        cols += [env * np.cos(th * k), env * np.sin(th * k)] if th != 0 else [env]
    return cols


def tones_ringing(samples, fs: float, freqs, poles, drift: bool = False, spread: float = 0.5) -> Ringing:
    """Offset and tones read beside the free ringing of the filter's own poles.

    x[k] = offset [+ slope (k - kmid)] + sum_f A_f cos(2 pi f k/fs + phi_f)
           + sum_p |p|^k (c_p cos(theta_p k) + d_p sin(theta_p k)),   k = 0 at the window's first sample.

    `poles` are the design's z-plane poles, one of each conjugate pair (angle in [0, pi)). Each starts
    the search and moves within +-spread of its decay rate -ln|p| and of its angle, so a filter whose
    poles lie off the design's has its ringing fitted at its own poles and not read into its tones.
    With spread = 0 the ringing is fitted at the poles given (found on another window of the same run). The
    linear part is solved exactly for each trial of the poles (variable projection). A window shorter
    than twice the number of unknowns, a pole outside the unit circle or a tone outside (0, fs/2) raises.
    """
    from scipy.optimize import least_squares

    (x,) = _arrays(samples)
    freqs = [float(f) for f in freqs]
    poles = [complex(p) for p in poles]
    for p in poles:
        if not 0 < abs(p) < 1 or not 0 <= np.angle(p) < np.pi:
            raise MeasureError(f"pole {p:.6g} is not inside the unit circle on the upper half plane")
    if not 0 <= spread < 1:
        raise MeasureError(f"spread {spread} is not between 0 and 1")
    for f in freqs:
        if not 0 < f < fs / 2:
            raise MeasureError(f"tone at {f} Hz is not between 0 and fs/2")
    k = np.arange(len(x), dtype=float)
    fixed = [np.ones_like(k)] + ([k - 0.5 * k[-1]] if drift else [])
    for f in freqs:
        w = 2 * np.pi * f * k / fs
        fixed += [np.cos(w), np.sin(w)]
    n_unknown = len(fixed) + sum(2 if np.angle(p) != 0 else 1 for p in poles) + 2 * len(poles)
    if len(x) < 2 * n_unknown:
        raise MeasureError(f"{len(x)} samples for {n_unknown} unknowns: the window is too short")

    sigma0 = np.array([-np.log(abs(p)) for p in poles])
    theta0 = np.array([np.angle(p) for p in poles])

    def trial(q):
        n = len(poles)
        trial_poles = [np.exp(-s + 1j * t) for s, t in zip(q[:n], q[n:])]
        basis = np.column_stack(fixed + _pole_basis(k, trial_poles))
        coef, *_ = np.linalg.lstsq(basis, x, rcond=None)
        return trial_poles, coef, x - basis @ coef

    if poles and spread > 0:
        lo = np.concatenate([(1 - spread) * sigma0, (1 - spread) * theta0])
        hi = np.concatenate([(1 + spread) * sigma0, (1 + spread) * theta0 + (theta0 == 0) * 1e-12])
        q0 = np.concatenate([sigma0, theta0])
        q = least_squares(lambda q: trial(q)[2], q0, bounds=(lo, hi), x_scale=np.abs(q0) + 1e-12,
                          ftol=1e-15, xtol=1e-12, gtol=1e-15, max_nfev=500).x
    else:
        q = np.concatenate([sigma0, theta0])
    fitted, coef, res = trial(q)
    n0 = 2 if drift else 1
    tones = []
    for i in range(len(freqs)):
        a, b = coef[n0 + 2 * i], coef[n0 + 2 * i + 1]
        tones.append(Tone(float(np.hypot(a, b)), float(np.arctan2(-b, a)), float(coef[0])))
    return Ringing(float(coef[0]), tuple(tones), tuple(complex(p) for p in fitted),
                   float(np.sqrt(np.mean(res ** 2))))


def thd_db(samples, fs: float, f: float, periods: int, nharm: int = 5) -> float:
    """20*log10(sqrt(sum_{h=2..nharm} A_h^2) / A_1) over the last whole periods."""
    if nharm < 2:
        raise MeasureError("nharm must be 2 or more")
    if nharm * f >= fs / 2:
        raise MeasureError(f"harmonic {nharm} of {f} Hz is at or above fs/2")
    x, k = _window(samples, fs, f, periods)
    _, a, b = _fit(x, k, fs, f, nharm)
    amp = np.hypot(a, b)
    if amp[0] <= 0:
        raise MeasureError("no fundamental")
    return float(20 * np.log10(np.sqrt(np.sum(amp[1:] ** 2)) / amp[0]))


class DcGain(NamedTuple):
    db: float    # 20*log10(|gain|)
    sign: int    # +1 non-inverting, -1 inverting


def dc_gain_db(out_hi, out_lo, in_hi, in_lo) -> DcGain:
    """(mean(out_hi) - mean(out_lo)) / (mean(in_hi) - mean(in_lo)) as (dB of |g|, sign).

    The sign is returned apart, never folded into the dB figure: an inverting
    response reads DcGain(db≈0, sign=-1) and a comparison of the tuple with a
    number fails loudly instead of passing.  Zero output step raises.
    """
    oh, ol, ih, il = (float(np.mean(x)) for x in _arrays(out_hi, out_lo, in_hi, in_lo))
    din = ih - il
    dout = oh - ol
    if din == 0:
        raise MeasureError("input levels are equal")
    if dout == 0:
        raise MeasureError("output levels are equal: no response")
    g = dout / din
    return DcGain(float(20 * np.log10(abs(g))), 1 if g > 0 else -1)


def power_mw(t, vdd_v, idd_a, period: float, n_periods: int) -> float:
    """Mean of v*i (mW) over the last n_periods whole periods (trapezoid on t).

    idd_a is the current INTO the circuit's supply pin (ngspice's branch current of
    the supply source is the negative of it).  A negative mean raises.
    """
    t, v, i = _arrays(t, vdd_v, idd_a)
    if int(n_periods) != n_periods or n_periods < 1:
        raise MeasureError("n_periods must be a positive whole number")
    span = n_periods * period
    t1 = t[-1]
    t0 = t1 - span
    if t0 < t[0] - 1e-9 * span:
        raise MeasureError(f"record of {t1 - t[0]:.6g} s is shorter than {n_periods} periods")
    p = v * i
    keep = t > t0
    tw = np.concatenate(([t0], t[keep]))
    pw = np.concatenate(([np.interp(t0, t, p)], p[keep]))
    mean = float(np.trapezoid(pw, tw) / span)
    if mean < 0:
        raise MeasureError(f"mean power {mean:.4g} W is negative: current sign?")
    return 1e3 * mean


def settle_time(t, v, final: float, tol: float, t0: float) -> float:
    """First time >= t0 from which |v - final| <= tol to the end of the record.

    The time is absolute (subtract t0 for a settling time), interpolated linearly
    between the last point outside the band and the first one inside.
    """
    t, v = _arrays(t, v)
    sel = t >= t0
    if not np.any(sel):
        raise MeasureError(f"record ends before t0 = {t0}")
    tt, e = t[sel], np.abs(v[sel] - final)
    out = np.nonzero(e > tol)[0]
    if len(out) == 0:
        return float(tt[0])
    j = out[-1]
    if j == len(tt) - 1:
        raise MeasureError("never settles: last point outside the band")
    frac = (e[j] - tol) / (e[j] - e[j + 1])
    return float(tt[j] + frac * (tt[j + 1] - tt[j]))
