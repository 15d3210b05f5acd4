"""Known answers for the thd bench's post script (benches/thd.py) on synthetic records.

The record is written as the deck writes it (wrdata: each vector beside its own time column): the ADC's
two inputs around VCM, phs (falling at k + 0.5 us), V1's two sides and VCM.
"""
import importlib
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")

VDD = 3.3
STEP = 5e-9
F = 10e3


T_END = 135e-6                   # the deck's record (benches/thd.sp)


def _record(path, a1=0.48, a2=0.0, a3=0.0, v1=(0.50, 0.50), out=(0.24, 0.24), early=0.0, t_end=T_END):
    """Write thd.dat: the ADC's samples a1 sin + a2 sin(2.) + a3 sin(3.), V1 +-v1 sin and the filter's outputs
    +-out sin around VCM; `early` adds an excursion of V1 and of the positive output before the window."""
    t = np.arange(int(round(t_end / STEP)) + 1) * STEP
    w = 2 * np.pi * F * t
    d = a1 * np.sin(w) + a2 * np.sin(2 * w + 0.4) + a3 * np.sin(3 * w - 1.1)
    phs = np.where(np.arange(len(t)) % 200 < 100, VDD, 0.0)
    vcm = np.full_like(t, VDD / 2)
    bump = early * (t < 20e-6)
    vectors = [vcm + d / 2, vcm - d / 2, phs, vcm + v1[0] * np.sin(w) + bump, vcm - v1[1] * np.sin(w), vcm,
               vcm + out[0] * np.sin(w) + bump, vcm - out[1] * np.sin(w)]
    np.savetxt(path, np.column_stack([x for c in vectors for x in (t, c)]))


@pytest.fixture
def post(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    from benches import thd
    return importlib.reload(thd), tmp_path


def test_known_harmonics_give_their_thd_and_gain(post):
    thd, d = post
    a1, a2, a3 = 0.48, 0.48e-3, 0.24e-3
    _record(d / "thd.dat", a1=a1, a2=a2, a3=a3)
    fig = thd.figures(VDD)
    assert fig["thd_db"] == pytest.approx(20 * np.log10(np.hypot(a2, a3) / a1), abs=0.01)    # -59.03 dB
    assert fig["thd_db"] == pytest.approx(-59.03, abs=0.01)
    assert fig["gain_10k_db"] == pytest.approx(20 * np.log10(a1 / 0.5), abs=1e-3)            # -0.355 dB


@pytest.mark.parametrize("a2, a3", [(1e-3, 0.0), (0.0, 1e-3)])
def test_second_and_third_harmonic_each_count(post, a2, a3):
    thd, d = post
    _record(d / "thd.dat", a1=0.5, a2=a2, a3=a3)
    assert thd.figures(VDD)["thd_db"] == pytest.approx(20 * np.log10(1e-3 / 0.5), abs=0.01)   # -53.98 dB
    _record(d / "thd.dat", a1=0.5, a2=2 * a2, a3=2 * a3)
    assert thd.figures(VDD)["thd_db"] == pytest.approx(20 * np.log10(2e-3 / 0.5), abs=0.01)


@pytest.mark.parametrize("v1, early", [((0.52, 0.50), 0.0), ((0.50, 0.52), 0.0), ((0.52, 0.50), 1.0)])
def test_v1_swing_is_the_larger_side_in_the_window(post, v1, early):
    thd, d = post
    _record(d / "thd.dat", v1=v1, early=early)
    assert thd.figures(VDD)["v1_peak_swing_v"] == pytest.approx(0.52, abs=1e-4)


def test_window_is_one_period_from_35_us_to_the_record_end(post):
    thd, _ = post
    assert thd.T_START == pytest.approx(35e-6)
    assert thd.T_END == pytest.approx(T_END)
    assert thd.N_SAMPLES == 100


def test_ringing_of_the_pole_pair_stays_out_of_the_thd(post):
    thd, d = post
    from beglif import model
    p = model.design_biquad().poles()[0]
    _record(d / "thd.dat", a1=0.48, a2=0.48e-4)                   # -80 dB of second harmonic
    t, v = np.loadtxt(d / "thd.dat")[:, 0], np.loadtxt(d / "thd.dat")
    n = t * 1e6
    ring = 0.2 * np.abs(p) ** n * np.cos(np.angle(p) * n)          # 0.2 V at the start, 1.3 mV at 35 us
    v[:, 1] += ring / 2
    v[:, 3] -= ring / 2
    np.savetxt(d / "thd.dat", v)
    fig = thd.figures(VDD)
    assert fig["thd_db"] == pytest.approx(-80.0, abs=0.1)
    assert fig["gain_10k_db"] == pytest.approx(20 * np.log10(0.48 / 0.5), abs=1e-4)


def test_short_record_fails(post):
    thd, d = post
    _record(d / "thd.dat", t_end=T_END - 10e-6)
    with pytest.raises(SystemExit, match="expected 100 samples"):
        thd.figures(VDD)


def test_missing_and_garbled_records_fail(post):
    thd, d = post
    with pytest.raises(SystemExit, match="missing"):
        thd.figures(VDD)
    t = np.arange(1000) * STEP
    np.savetxt(d / "thd.dat", np.column_stack([t] * 12))            # six vectors, not eight
    with pytest.raises(SystemExit, match="expected 16 columns"):
        thd.figures(VDD)
    _record(d / "thd.dat")
    text = (d / "thd.dat").read_text().splitlines()
    text[100] = " ".join(["nan"] * 16)
    (d / "thd.dat").write_text("\n".join(text) + "\n")
    with pytest.raises(SystemExit, match="non-finite"):
        thd.figures(VDD)


def test_script_prints_its_figures(tmp_path):
    _record(tmp_path / "thd.dat", a1=0.5, a2=1e-3)
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD=str(VDD))
    out = subprocess.run([sys.executable, "-m", "benches.thd"], cwd=ROOT, env=env,
                         capture_output=True, text=True, check=True).stdout
    assert [line.split(" = ")[0] for line in out.splitlines()] == ["thd_db", "gain_10k_db", "v1_peak_swing_v",
                                                                   "out_peak_swing_v"]
    assert out.splitlines()[0] == "thd_db = -53.979"


@pytest.mark.parametrize("args", [["amp=x"], ["vdd=1"], ["amp"]])
def test_script_refuses_arguments_other_than_a_number_for_amp(tmp_path, args):
    _record(tmp_path / "thd.dat", a1=0.5)
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD=str(VDD))
    run = subprocess.run([sys.executable, "-m", "benches.thd", *args], cwd=ROOT, env=env, capture_output=True,
                         text=True)
    assert run.returncode != 0 and run.stdout == ""
