"""Known answers for the response bench's post script (benches/response.py) on synthetic records.

The record is written as the deck writes it (wrdata: each vector beside its own time column): a
differential output with a DC level of +0.25 V times g_dc until 65 us and -0.25 V times g_dc after,
plus the 20 kHz and 100 kHz tones at known gains and, where asked, the ringing of the design's pole pair
after the start and after the step, sampled by the end of phs.
"""
import importlib
import os

import numpy as np
import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")

VDD = 3.3
STEP = 5e-9                      # 200 points a clock period


T_STEP, T_END = 65e-6, 117e-6    # the deck's DC step and record (benches/response.sp)


def _ringing(t, t0, peak):
    """The free ringing of the design's pole pair from t0, on the clock cycles' time base."""
    from beglif import model
    p = model.design_biquad().poles()[0]
    n = np.maximum(t - t0, 0) * 1e6
    return np.where(t >= t0, peak * np.abs(p) ** n * np.cos(np.angle(p) * n + 0.4), 0.0)


def _record(path, g_dc=0.98, g20=0.7071, g100=0.04, mix=0.0, t_end=T_END, idd=0.46e-3, ring=0.0):
    """Write response.dat; mix adds a 20 kHz term whose sign follows the DC level (a second-order product),
    ring the pole pair's ringing from the start and from the DC step, each of that peak."""
    n = np.arange(int(round(t_end / STEP)) + 1)
    t = n * STEP
    level = np.where(t < T_STEP, 0.25, -0.25)
    s20 = np.sin(2 * np.pi * 20e3 * t)
    d = (g_dc * level + 0.25 * g20 * s20 + 0.25 * g100 * np.sin(2 * np.pi * 100e3 * t + 0.3)
         + mix * np.sign(level) * s20 + _ringing(t, 0.0, ring) + _ringing(t, T_STEP, ring))
    phs = np.where(n % 200 < 190, VDD, 0.0)                 # falls at k + 0.95 us
    cols = [VDD / 2 + d / 2, VDD / 2 - d / 2, phs, np.full_like(t, idd), np.full_like(t, VDD)]
    table = np.column_stack([x for c in cols for x in (t, c)])
    np.savetxt(path, table)


@pytest.fixture
def post(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    from benches import response
    return importlib.reload(response), tmp_path


def test_known_gains_and_power(post):
    response, d = post
    _record(d / "response.dat")
    fig = response.figures(VDD)
    assert fig["dc_gain_db"] == pytest.approx(20 * np.log10(0.98), abs=1e-4)
    assert fig["gain_20k_db"] == pytest.approx(20 * np.log10(0.7071), abs=1e-3)
    assert fig["gain_100k_db"] == pytest.approx(20 * np.log10(0.04), abs=1e-2)
    assert fig["power_mw"] == pytest.approx(3.3 * 0.46, rel=1e-3)
    assert fig["out_hi_v"] == pytest.approx(0.245, abs=1e-4)
    assert fig["out_lo_v"] == pytest.approx(-0.245, abs=1e-4)


def test_ringing_after_the_start_and_the_step_stays_out_of_the_figures(post):
    response, d = post
    _record(d / "response.dat", ring=0.3)
    fig = response.figures(VDD)
    assert fig["dc_gain_db"] == pytest.approx(20 * np.log10(0.98), abs=1e-4)
    assert fig["gain_20k_db"] == pytest.approx(20 * np.log10(0.7071), abs=1e-3)
    assert fig["gain_100k_db"] == pytest.approx(20 * np.log10(0.04), abs=1e-2)


def test_doubled_tone_reads_6_02_db_more(post):
    response, d = post
    _record(d / "response.dat", g20=0.5)
    low = response.figures(VDD)["gain_20k_db"]
    _record(d / "response.dat", g20=1.0)
    assert response.figures(VDD)["gain_20k_db"] - low == pytest.approx(6.0206, abs=1e-3)


def test_level_dependent_mixing_drops_out_of_the_tone_gain(post):
    response, d = post
    _record(d / "response.dat", mix=0.01)          # +0.01 V in one window, -0.01 V in the other
    assert response.figures(VDD)["gain_20k_db"] == pytest.approx(20 * np.log10(0.7071), abs=1e-3)


def test_inverted_filter_fails(post):
    response, d = post
    _record(d / "response.dat", g_dc=-0.98)
    with pytest.raises(SystemExit, match="inverted"):
        response.figures(VDD)


def test_short_record_fails(post):
    response, d = post
    _record(d / "response.dat", t_end=T_END - 10e-6)
    with pytest.raises(SystemExit, match="40 samples"):
        response.figures(VDD)


def test_missing_and_garbled_records_fail(post):
    response, d = post
    with pytest.raises(SystemExit, match="missing"):
        response.figures(VDD)
    (d / "response.dat").write_text("0 1 2\n3 4\n")
    with pytest.raises((SystemExit, ValueError)):
        response.figures(VDD)


def test_the_deck_and_the_post_script_agree_on_the_step_and_the_windows():
    import re
    from benches import response
    deck = open(os.path.join(ROOT, "benches", "response.sp")).read()
    step = re.search(r"^VSIGDC sigdc 0 PWL\(0 0\.25 (\S+)u 0\.25 (\S+)u -0\.25\)$", deck, re.M)
    stop = re.search(r"^tran 5n (\S+)u 0 10n uic$", deck, re.M)
    assert float(step.group(1)) * 1e-6 == pytest.approx(response.T_STEP)
    assert float(stop.group(1)) * 1e-6 == pytest.approx(response.T_LO + response.N_WINDOW * 1e-6)
    assert response.T_HI + response.N_WINDOW * 1e-6 <= response.T_STEP
    assert response.T_LO - (float(step.group(2)) * 1e-6) >= 11.5e-6 - 0.2e-6     # 2.5 time constants
