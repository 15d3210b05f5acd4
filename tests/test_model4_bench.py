"""Known answers for the cascade's model bench (benches/model4.py): the 20 kHz reading of the ADC's samples beside
both stages' ringing, the poles' f0 and Q, and the tone deck's parts."""
import numpy as np
import pytest

from beglif import model
from benches import model4

FS = 1e6
POLES = model.design_cascade().poles()


def record(gain_db, poles=POLES, ringing=(0.02, -0.015), t_from=40e-6, n=80):
    """ADC samples (instants, values) of a 20 kHz tone at gain_db from 0.25 V peak, with each pole pair's free
    ringing, from t_from."""
    ts = t_from + np.arange(n) / FS
    k = np.arange(n)
    amp = model4.AMP * 10 ** (gain_db / 20)
    x = amp * np.cos(2 * np.pi * model4.F * ts + 0.7) + 0.003
    for p, c in zip(poles, ringing):
        x = x + c * abs(p) ** k * np.cos(np.angle(p) * k + 0.3)
    return ts, x


@pytest.mark.parametrize("gain_db", [-2.93, -3.5, 3.09])
def test_the_gain_is_read_beside_both_pairs(gain_db):
    g, fitted, residual = model4.window_gain(*record(gain_db), POLES)
    assert g == pytest.approx(gain_db, abs=1e-4)
    assert residual < 1e-9
    assert len(fitted) == 2


def test_a_doubled_tone_reads_6_db_more():
    g1, _, _ = model4.window_gain(*record(-2.93), POLES)
    g2, _, _ = model4.window_gain(*record(-2.93 + 6.0206), POLES)
    assert g2 - g1 == pytest.approx(6.0206, abs=1e-4)


def test_poles_20_percent_off_read_their_own_filters_gain():
    """Ringing at poles 20 % off the design's (design review X5): the fit finds them, the tone stays."""
    off = [np.exp(1.2 * np.log(abs(p)) + 1j * 0.8 * np.angle(p)) for p in POLES]
    g, fitted, _ = model4.window_gain(*record(-2.5, poles=off), POLES)
    assert g == pytest.approx(-2.5, abs=0.02)


def test_a_short_or_missing_window_fails():
    ts, x = record(-2.93)
    with pytest.raises(SystemExit, match="expected 50 ADC samples"):
        model4.window_gain(ts[:-35], x[:-35], POLES)
    with pytest.raises(SystemExit, match="found 0"):
        model4.window_gain(ts + 1e-3, x, POLES)


def test_f0_and_q_of_a_pole():
    for f0, q in ((20e3, 0.5412), (20e3, 1.3066), (7e3, 3.0)):
        w0 = 2 * np.pi * f0
        s = complex(-w0 / (2 * q), w0 * np.sqrt(1 - 1 / (4 * q * q)))
        got = model4.f0_q(np.exp(s / FS))
        assert got == pytest.approx((f0, q), rel=1e-9)
    fa, qa = model4.f0_q(POLES[0])
    fb, qb = model4.f0_q(POLES[1])
    assert qa == pytest.approx(0.5412, rel=0.01) and qb == pytest.approx(1.3066, rel=0.01)


def test_the_tone_deck_holds_the_cascade():
    deck = model4.tone_deck(".include h\n.include c")
    assert "harness.spice chip4" in deck and "harness.spice chip\n" not in deck
    for f in ("biquad4a.spice", "biquad4b.spice", "beglif4.spice"):
        assert deck.count(f) == 1
    assert "SIN(0 0.125 20000)" in deck and "SIN(0 -0.125 20000)" in deck
    assert "set num_threads=1" in deck
