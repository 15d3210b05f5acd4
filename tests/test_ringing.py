"""tones_ringing: tones read beside the filter's own ringing, on filters run through their exact H(z)."""

import math

import numpy as np
import pytest
from scipy.signal import lfilter

from beglif.measure import MeasureError, tone, tones_ringing
from beglif.model import Biquad

FS = 1e6
DESIGN = Biquad(CA=45, CB=21, C1=4, C6=4, C5=4, C4=4)
TAU = 11.47                       # samples: 1 / -ln|p| of the design's pole pair
START = math.ceil(2.5 * TAU)      # the window starts 2.5 time constants after the last disturbance


def run(k, x):
    """The Fleischer-Laker H(z) = K1 K5 z / ((1 + K4) z^2 + (K5 K6 - K4 - 2) z + 1) applied to x."""
    k1, k4, k5, k6 = k
    return lfilter([0, k1 * k5, 0], [1 + k4, k5 * k6 - k4 - 2, 1], x)


def true_db(k, f):
    k1, k4, k5, k6 = k
    z = np.exp(2j * np.pi * f / FS)
    return 20 * np.log10(abs(k1 * k5 * z / ((1 + k4) * z**2 + (k5 * k6 - k4 - 2) * z + 1)))


def two_tone(n, dc=0.25, amp=0.25):
    k = np.arange(n)
    return dc + amp * np.sin(2 * np.pi * 20e3 * k / FS + 0.3) + amp * np.sin(2 * np.pi * 100e3 * k / FS + 1.1)


def read_db(y, amp=0.25, n=30, start=START, **kw):
    fit = tones_ringing(y[start:start + n], FS, [20e3, 100e3], DESIGN.poles(), **kw)
    return [20 * np.log10(t.amplitude / amp) for t in fit.tones], fit


def test_design_filter_read_exactly_from_2_5_time_constants():
    y = run(DESIGN.k, two_tone(120))
    (g20, g100), fit = read_db(y)
    assert g20 == pytest.approx(true_db(DESIGN.k, 20e3), abs=1e-6)
    assert g100 == pytest.approx(true_db(DESIGN.k, 100e3), abs=1e-6)
    assert fit.offset == pytest.approx(0.25, abs=1e-7)          # DC gain 1: K1 = K6
    assert fit.poles[0] == pytest.approx(DESIGN.poles()[0], abs=1e-6)
    # a plain tone read over one period from the same start is 0.04 dB off: the ringing is there
    plain = 20 * np.log10(tone(y[START:START + 50], FS, 20e3, periods=1).amplitude / 0.25)
    assert abs(plain - true_db(DESIGN.k, 20e3)) > 0.02


@pytest.mark.parametrize("name, scale", [("K4 20 % low", (1, 0.8, 1, 1)), ("K4 20 % high", (1, 1.2, 1, 1)),
                                         ("w0 20 % low", (0.64, 0.8, 0.8, 0.8)),
                                         ("w0 20 % high", (1.44, 1.2, 1.2, 1.2))])
def test_filter_with_poles_20_percent_off_reads_its_own_true_gain(name, scale):
    k = tuple(a * s for a, s in zip(DESIGN.k, scale))
    y = run(k, two_tone(120))
    (g20, g100), fit = read_db(y)
    assert g20 == pytest.approx(true_db(k, 20e3), abs=0.02), name
    assert g100 == pytest.approx(true_db(k, 100e3), abs=0.02), name
    assert abs(true_db(k, 20e3) - true_db(DESIGN.k, 20e3)) > 0.1     # the wrong filter is visibly wrong
    k1, k4, k5, k6 = k
    own = max(np.roots([1 + k4, k5 * k6 - k4 - 2, 1]), key=lambda p: p.imag)
    assert fit.poles[0] == pytest.approx(own, abs=1e-4)


def test_after_a_dc_step_the_offset_is_the_new_level():
    x = two_tone(200)
    x[100:] -= 0.5                                                   # DC from +0.25 V to -0.25 V at k = 100
    y = run(DESIGN.k, x)
    hi = tones_ringing(y[START:100], FS, [20e3, 100e3], DESIGN.poles())
    lo = tones_ringing(y[100 + START:200], FS, [20e3, 100e3], DESIGN.poles())
    assert hi.offset == pytest.approx(0.25, abs=1e-7)
    assert lo.offset == pytest.approx(-0.25, abs=1e-7)
    assert lo.tones[0].amplitude == pytest.approx(hi.tones[0].amplitude, rel=1e-7)


def test_doubled_and_inverted_tones():
    (g1, _), f1 = read_db(run(DESIGN.k, two_tone(120)))
    (g2, _), _ = read_db(run(DESIGN.k, two_tone(120, amp=0.5)))
    assert g2 - g1 == pytest.approx(20 * math.log10(2), abs=1e-6)
    _, f3 = read_db(run(DESIGN.k, -two_tone(120)))
    assert f3.offset == pytest.approx(-f1.offset, abs=1e-7)
    assert abs(abs(f3.tones[0].phase - f1.tones[0].phase) - math.pi) == pytest.approx(0, abs=1e-6)


def test_small_noise_keeps_the_reading_within_0_02_db():
    rng = np.random.default_rng(7)
    y = run(DESIGN.k, two_tone(120)) + 20e-6 * rng.standard_normal(120)
    (g20, g100), _ = read_db(y)
    assert g20 == pytest.approx(true_db(DESIGN.k, 20e3), abs=0.02)
    assert g100 == pytest.approx(true_db(DESIGN.k, 100e3), abs=0.02)


def test_drift_is_fitted_apart_from_the_tone():
    k = np.arange(120)
    y = run(DESIGN.k, 1e-3 * np.sin(2 * np.pi * 10e3 * k / FS)) + 2e-3 + 1e-5 * k
    fit = tones_ringing(y[START:START + 60], FS, [10e3], DESIGN.poles(), drift=True)
    assert 20 * np.log10(fit.tones[0].amplitude / 1e-3) == pytest.approx(true_db(DESIGN.k, 10e3), abs=1e-3)


def test_garbled_or_impossible_inputs_raise():
    y = run(DESIGN.k, two_tone(120))
    bad = y.copy()
    bad[50] = np.nan
    with pytest.raises(MeasureError):
        tones_ringing(bad[START:START + 30], FS, [20e3, 100e3], DESIGN.poles())
    with pytest.raises(MeasureError, match="too short"):
        tones_ringing(y[START:START + 12], FS, [20e3, 100e3], DESIGN.poles())
    with pytest.raises(MeasureError, match="unit circle"):
        tones_ringing(y[START:START + 30], FS, [20e3], [1.01 + 0.05j])
    with pytest.raises(MeasureError, match="fs/2"):
        tones_ringing(y[START:START + 30], FS, [600e3], DESIGN.poles())
