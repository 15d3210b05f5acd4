"""Known answers for the thd bench of the cascade (benches/thd4.py) on synthetic records
(tests/cascade_records.py): the cascade's own response to the deck's 10 kHz tone from 0.5 us, with harmonics
added at its output, the free ringing of both pole pairs from the start, and each integrator's two sides."""
import importlib
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from tests import cascade_records as cr

ROOT = Path(__file__).resolve().parents[1]
T_END = 150e-6                   # the deck's record (benches/thd4.sp)
N = 150
F = 10e3


def _record(path, a2=0.0, a3=0.0, amp=0.5, ring=(0.1, 0.2), poles=None, swings=None, early=0.0, t_end=T_END):
    """Write thd4.dat: the filter's samples of the deck's tone plus harmonics a2, a3 (V peak) and each pair's
    ringing; each integrator's sides +-swing sin about VCM (`early` adds an excursion to stage A's V1 before
    the window)."""
    poles = poles or cr.design_poles()
    ts = cr.instants(N)
    w = 2 * np.pi * F * ts
    y = (cr.filtered(lambda s: np.where(s > 0.5e-6, amp * np.sin(2 * np.pi * F * (s - 0.5e-6)), 0.0), N, poles)
         + a2 * np.sin(2 * w + 0.4) + a3 * np.sin(3 * w - 1.1) + cr.ringing(N, poles, ring))
    t = cr.time_axis(t_end)
    vcm = np.full_like(t, cr.VDD / 2)
    s = np.sin(2 * np.pi * F * t)
    swings = swings or {"v1a": (0.3, 0.3), "outa": (0.25, 0.25), "v1b": (0.35, 0.35), "out": (0.25, 0.25)}
    sides = []
    for name in ("v1a", "outa", "v1b", "out"):
        p, n = swings[name]
        sides += [vcm + p * s + (early * (t < 20e-6) if name == "v1a" else 0), vcm - n * s]
    cr.write(path, t, cr.adc(t, y) + [vcm] + sides)


@pytest.fixture
def thd4(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    from benches import thd4
    return importlib.reload(thd4), tmp_path


def test_known_harmonics_give_their_thd_and_the_cascades_gain(thd4):
    thd4, d = thd4
    a1 = 0.5 * cr.gain(cr.design_poles(), F)                   # 0.4994 V: -0.0104 dB at 10 kHz
    _record(d / "thd4.dat", a2=a1 * 1e-3, a3=a1 * 0.5e-3)
    fig = thd4.figures(cr.VDD)
    assert fig["thd_db"] == pytest.approx(20 * np.log10(np.hypot(1e-3, 0.5e-3)), abs=0.01)     # -59.03 dB
    assert fig["gain_10k_db"] == pytest.approx(20 * np.log10(a1 / 0.5), abs=0.001)


@pytest.mark.parametrize("a2, a3", [(1e-3, 0.0), (0.0, 1e-3)])
def test_second_and_third_harmonic_each_count(thd4, a2, a3):
    thd4, d = thd4
    a1 = 0.5 * cr.gain(cr.design_poles(), F)
    _record(d / "thd4.dat", a2=a2, a3=a3)
    assert thd4.figures(cr.VDD)["thd_db"] == pytest.approx(20 * np.log10(1e-3 / a1), abs=0.01)
    _record(d / "thd4.dat", a2=2 * a2, a3=2 * a3)
    assert thd4.figures(cr.VDD)["thd_db"] == pytest.approx(20 * np.log10(2e-3 / a1), abs=0.01)


def test_ringing_of_both_pole_pairs_stays_out_of_an_80_db_harmonic(thd4):
    thd4, d = thd4
    a1 = 0.5 * cr.gain(cr.design_poles(), F)
    _record(d / "thd4.dat", a2=a1 * 1e-4, ring=(0.3, 0.3))     # 45 mV of ringing left at 50 us
    fig = thd4.figures(cr.VDD)
    assert fig["thd_db"] == pytest.approx(-80.0, abs=0.01)
    assert fig["gain_10k_db"] == pytest.approx(20 * np.log10(a1 / 0.5), abs=1e-4)


@pytest.mark.parametrize("scale", [0.8, 1.2])
def test_a_wrong_filter_reads_its_own_gain_and_thd(thd4, scale):
    """Both pairs' decay and angle 20 % off: the gain within 0.02 dB; a -60 dB harmonic within 0.2 dB (the 20 %
    slow filter reads 0.17 dB low)."""
    thd4, d = thd4
    poles = cr.off_poles(scale)
    a1 = 0.5 * cr.gain(poles, F)
    _record(d / "thd4.dat", a2=a1 * 1e-3, poles=poles, ring=(0.3, 0.3))
    fig = thd4.figures(cr.VDD)
    assert fig["thd_db"] == pytest.approx(-60.0, abs=0.2)
    assert fig["gain_10k_db"] == pytest.approx(20 * np.log10(a1 / 0.5), abs=0.02)


@pytest.mark.parametrize("swing, early", [((0.52, 0.50), 0.0), ((0.50, 0.52), 0.0), ((0.52, 0.50), 1.0)])
def test_each_swing_is_the_larger_side_in_the_window(thd4, swing, early):
    thd4, d = thd4
    swings = {"v1a": swing, "outa": swing[::-1], "v1b": (0.4, 0.4), "out": (0.25, 0.26)}
    _record(d / "thd4.dat", swings=swings, early=early)
    fig = thd4.figures(cr.VDD)
    assert fig["v1a_peak_swing_v"] == pytest.approx(0.52, abs=1e-4)
    assert fig["outa_peak_swing_v"] == pytest.approx(0.52, abs=1e-4)
    assert fig["v1b_peak_swing_v"] == pytest.approx(0.40, abs=1e-4)
    assert fig["out_peak_swing_v"] == pytest.approx(0.26, abs=1e-4)


def test_window_is_one_period_from_50_us_to_the_record_end(thd4):
    thd4, _ = thd4
    assert thd4.T_START == pytest.approx(50e-6) and thd4.T_END == pytest.approx(T_END) and thd4.N_SAMPLES == 100
    deck = (ROOT / "benches" / "thd4.sp").read_text()
    assert re.search(r"^tran 5n 150u 0 10n uic$", deck, re.M) and re.search(r"^\.param amp=0\.5$", deck, re.M)
    assert re.search(r"^\.option method=gear reltol=1e-4 ", deck, re.M)


def test_short_missing_and_garbled_records_fail(thd4):
    thd4, d = thd4
    with pytest.raises(SystemExit, match="missing"):
        thd4.figures(cr.VDD)
    _record(d / "thd4.dat", t_end=T_END - 10e-6)
    with pytest.raises(SystemExit, match="expected 100 samples"):
        thd4.figures(cr.VDD)
    t = np.arange(1000) * cr.STEP
    np.savetxt(d / "thd4.dat", np.column_stack([t] * 16))     # eight vectors, not twelve
    with pytest.raises(SystemExit, match="expected 24 columns"):
        thd4.figures(cr.VDD)


def _script(d, *args):
    env = dict(os.environ, SIGNOFF_DIR=str(d), SIGNOFF_VDD=str(cr.VDD))
    return subprocess.run([sys.executable, "-m", "benches.thd4", *args], cwd=ROOT, env=env, capture_output=True,
                          text=True)


def test_script_prints_its_figures(tmp_path):
    _record(tmp_path / "thd4.dat", a2=1e-3)
    out = _script(tmp_path)
    assert out.returncode == 0, out.stderr
    assert [line.split(" = ")[0] for line in out.stdout.splitlines()] == [
        "thd_db", "gain_10k_db", "v1a_peak_swing_v", "outa_peak_swing_v", "v1b_peak_swing_v", "out_peak_swing_v"]
    assert out.stdout.splitlines()[0] == "thd_db = -53.990"


@pytest.mark.parametrize("args", [["amp=x"], ["freq=1"], ["amp"]])
def test_script_refuses_arguments_other_than_a_number_for_amp(tmp_path, args):
    _record(tmp_path / "thd4.dat")
    out = _script(tmp_path, *args)
    assert out.returncode != 0 and out.stdout == ""
