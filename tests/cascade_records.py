"""Synthetic records of the cascade beglif4 for the tests of its post scripts, written as the decks write them
(wrdata: each vector beside its own time column, 5 ns apart).

A filter is given by its z-plane poles, one of each conjugate pair: H(z) = G z^-2 / prod (1 - 2 r cos(theta)
z^-1 + r^2 z^-2), G for unit DC gain, as the design's two stages (each K1 K5 z / (...), K1 = K6). The ADC's
samples y[k] are that filter's output to the input sampled at the same instants; the differential output holds
y[k] for a clock period around the end of phs, near k + 0.95 us.
"""
import numpy as np
from scipy import signal

from beglif import model

VDD = 3.3
STEP = 5e-9                      # 200 points a clock period
FALL = 0.9475e-6                 # phs falls through VDD/2 at k + 0.9475 us (high to 0.945, low from 0.95)
SAMPLE = FALL - 5e-9             # the instant the ADC samples, beglif.post.GUARD before it


def design_poles() -> list[complex]:
    return list(model.design_cascade().poles())


def off_poles(scale: float) -> list[complex]:
    """The design's poles with each pair's decay rate and angle times scale."""
    return [np.exp(scale * np.log(abs(p)) + 1j * scale * np.angle(p)) for p in design_poles()]


def coefficients(poles) -> tuple[np.ndarray, np.ndarray]:
    """(b, a) in powers of z^-1 of the all-pole filter with these pole pairs and unit DC gain."""
    a = np.array([1.0])
    for p in poles:
        a = np.polymul(a, [1.0, -2 * p.real, abs(p) ** 2])
    return np.array([0.0, 0.0, np.sum(a)]), a


def gain(poles, f: float) -> float:
    """|H| at f of the filter with these pole pairs."""
    b, a = coefficients(poles)
    return float(abs(signal.freqz(b, a, worN=[f], fs=1e6)[1][0]))


def time_axis(t_end: float) -> np.ndarray:
    return np.arange(int(round(t_end / STEP)) + 1) * STEP


def instants(n: int) -> np.ndarray:
    """The ADC's sampling instants k + SAMPLE, k = 0 .. n-1."""
    return np.arange(n) * 1e-6 + SAMPLE


def filtered(u_at, n: int, poles) -> np.ndarray:
    """The filter's samples for the input u_at(instant) over n clock cycles."""
    b, a = coefficients(poles)
    return signal.lfilter(b, a, u_at(instants(n)))


def ringing(n: int, poles, peaks) -> np.ndarray:
    """Free ringing from k = 0: peak * |p|^k cos(theta k + 0.4) for each pole pair and its peak."""
    k = np.arange(n)
    return sum(pk * np.abs(p) ** k * np.cos(np.angle(p) * k + 0.4) for p, pk in zip(poles, peaks))


def held(t, y) -> np.ndarray:
    """The continuous differential output that holds y[k] for the clock period about its sampling instant
    (0 before)."""
    k = np.floor((t - (FALL - 0.5e-6)) / 1e-6).astype(int)
    return np.where(k >= 0, y[np.clip(k, 0, len(y) - 1)], 0.0)


def phs(t) -> np.ndarray:
    """High from k to k + 0.945 us, low from k + 0.95 us."""
    return np.where(np.round(t / STEP).astype(int) % 200 < 190, VDD, 0.0)


def write(path, t, vectors) -> None:
    """The wrdata table: each vector beside its own copy of t."""
    np.savetxt(path, np.column_stack([x for v in vectors for x in (t, v)]))


def adc(t, y) -> list[np.ndarray]:
    """The ADC's two inputs about VDD/2 and phs, for the samples y."""
    d = held(t, y)
    return [VDD / 2 + d / 2, VDD / 2 - d / 2, phs(t)]
