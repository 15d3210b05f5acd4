"""Known answers for the tone bench of the cascade (benches/tone4.py) on synthetic records
(tests/cascade_records.py): a filter's own response to the deck's tone from 2.2 us, with an offset and the
free ringing of its pole pairs from the start, read from 50 us."""
import importlib
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from beglif import model
from tests import cascade_records as cr

ROOT = Path(__file__).resolve().parents[1]
T_END = 100e-6                   # the deck's record (benches/tone4.sp)
N = 100
T_TONE = 2.2e-6                  # the deck's tone starts here


def _samples(f, poles, amp=0.25, offset=-4e-3, ring=(0.1, -0.2)):
    """The filter's samples for the deck's tone, plus an offset and each pair's ringing from k = 0."""
    def tone(ts):
        return np.where(ts > T_TONE, amp * np.sin(2 * np.pi * f * (ts - T_TONE)), 0.0)
    return cr.filtered(tone, N, poles) + offset + cr.ringing(N, poles, ring)


def _record(path, y, t_end=T_END):
    t = cr.time_axis(t_end)
    cr.write(path, t, cr.adc(t, y))


@pytest.fixture
def tone4(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    from benches import tone4
    return importlib.reload(tone4), tmp_path


@pytest.mark.parametrize("f", [20e3, 100e3])
def test_the_cascades_own_response_reads_its_gain(tone4, f):
    tone4, d = tone4
    poles = cr.design_poles()
    _record(d / "tone4.dat", _samples(f, poles))
    want = 20 * np.log10(cr.gain(poles, f))                    # -2.928 dB at 20 kHz, -55.314 dB at 100 kHz
    assert want == pytest.approx(float(model.design_cascade().gain_db(f)), abs=1e-6)
    fig = tone4.figures(cr.VDD, f)
    assert fig["gain_db"] == pytest.approx(want, abs=0.01)
    assert fig["offset_v"] == pytest.approx(-4e-3, abs=1e-6)


@pytest.mark.parametrize("scale", [0.8, 1.2])
@pytest.mark.parametrize("f", [20e3, 100e3])
def test_a_wrong_filter_reads_its_own_true_gain(tone4, f, scale):
    tone4, d = tone4
    poles = cr.off_poles(scale)                                # both pairs' decay and angle 20 % off
    _record(d / "tone4.dat", _samples(f, poles))
    want = 20 * np.log10(cr.gain(poles, f))
    assert abs(want - 20 * np.log10(cr.gain(cr.design_poles(), f))) > 0.5       # a filter far from the design
    assert tone4.figures(cr.VDD, f)["gain_db"] == pytest.approx(want, abs=0.02)


def test_a_doubled_tone_reads_6_02_db_more(tone4):
    tone4, d = tone4
    poles = cr.design_poles()
    _record(d / "tone4.dat", _samples(20e3, poles, amp=0.25))
    low = tone4.figures(cr.VDD, 20e3)["gain_db"]
    _record(d / "tone4.dat", _samples(20e3, poles, amp=0.5))
    assert tone4.figures(cr.VDD, 20e3)["gain_db"] - low == pytest.approx(6.0206, abs=1e-3)


def test_a_window_that_is_not_whole_periods_fails(tone4):
    tone4, d = tone4
    _record(d / "tone4.dat", _samples(30e3, cr.design_poles()))
    with pytest.raises(SystemExit, match="not a whole number"):
        tone4.figures(cr.VDD, 30e3)


def test_short_missing_and_garbled_records_fail(tone4):
    tone4, d = tone4
    with pytest.raises(SystemExit, match="missing"):
        tone4.figures(cr.VDD, 20e3)
    _record(d / "tone4.dat", _samples(20e3, cr.design_poles()), t_end=T_END - 5e-6)
    with pytest.raises(SystemExit, match="expected 50 samples"):
        tone4.figures(cr.VDD, 20e3)
    _record(d / "tone4.dat", _samples(20e3, cr.design_poles()))
    lines = (d / "tone4.dat").read_text().splitlines()
    lines[300] = lines[300].rsplit(" ", 1)[0]                  # a value cut off
    (d / "tone4.dat").write_text("\n".join(lines) + "\n")
    with pytest.raises((SystemExit, ValueError)):
        tone4.figures(cr.VDD, 20e3)


def _script(d, *args):
    env = dict(os.environ, SIGNOFF_DIR=str(d), SIGNOFF_VDD=str(cr.VDD))
    return subprocess.run([sys.executable, "-m", "benches.tone4", *args], cwd=ROOT, env=env, capture_output=True,
                          text=True)


def test_script_prints_the_gain_at_the_decks_frequency(tmp_path):
    _record(tmp_path / "tone4.dat", _samples(100e3, cr.design_poles()))
    out = _script(tmp_path, "freq=100e3")
    assert out.returncode == 0, out.stderr
    assert [line.split(" = ")[0] for line in out.stdout.splitlines()] == ["gain_db", "offset_out_v",
                                                                          "fit_residual_uv"]
    assert float(out.stdout.splitlines()[0].split(" = ")[1]) == pytest.approx(-55.31, abs=0.02)


@pytest.mark.parametrize("args", [["freq=x"], ["amp=1"], ["freq"]])
def test_script_refuses_arguments_other_than_a_number_for_freq(tmp_path, args):
    _record(tmp_path / "tone4.dat", _samples(20e3, cr.design_poles()))
    out = _script(tmp_path, *args)
    assert out.returncode != 0 and out.stdout == ""


def test_the_deck_the_post_script_and_the_configuration_agree():
    from benches import tone4
    deck = (ROOT / "benches" / "tone4.sp").read_text()
    assert float(re.search(r"^\.param freq=(\S+)$", deck, re.M).group(1)) == tone4.F_DECK
    stop = re.search(r"^tran 5n (\S+)u 0 10n uic$", deck, re.M)
    assert float(stop.group(1)) * 1e-6 == pytest.approx(50e-6 + tone4.N_SAMPLES * 1e-6)
    assert "time > 2.2u ? 0.25*sin(2*pi*{freq}*(time-2.2u))" in deck and tone4.AMP == 0.25
    config = (ROOT / "signoff" / "beglif4.toml").read_text()
    for name, f in (("tone20k", "20e3"), ("tone100k", "100e3")):
        assert f'name = "{name}"\ncommand = "python3 -m benches.deck tone4 freq={f}"' in config


def test_one_pole_pair_fitted_misreads_the_wrong_filter():
    """Why every pair is fitted: stage B's pair alone reads the 20 % slow filter 0.03 dB off."""
    from beglif import post as pl
    poles = cr.off_poles(0.8)
    y = _samples(20e3, poles)
    want = 20 * np.log10(cr.gain(poles, 20e3))
    alone = pl.ringing_window(cr.instants(N), y, 50e-6, 50, [20e3], cr.design_poles()[1:])
    assert abs(20 * np.log10(alone.tones[0].amplitude / 0.25) - want) > 0.02
