"""Known answers for the startup bench's post script (benches/startup.py) on synthetic records.

The record is written as the deck writes it (wrdata: each vector beside its own time column): the ADC's
two inputs and phs (falling at k + 0.5 us); the supply ramp ends at 10 us, the record at 90 us.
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


def _exp(t, t0, tau):
    """1 - exp(-(t - t0)/tau) from t0, 0 before."""
    return np.where(t > t0, 1 - np.exp(-np.clip(t - t0, 0, None) / tau), 0.0)


T_END = 65e-6                    # the deck's record (benches/startup.sp)


def _record(path, dm=None, cm=None, t_end=T_END):
    """Write startup.dat from dm(t) and cm(t) (defaults: 0.1 V and VCM from the start)."""
    t = np.arange(int(round(t_end / STEP)) + 1) * STEP
    d = dm(t) if dm else np.full_like(t, 0.1)
    c = cm(t) if cm else np.full_like(t, VDD / 2)
    phs = np.where(np.arange(len(t)) % 200 < 100, VDD, 0.0)
    vectors = [c + d / 2, c - d / 2, phs]
    np.savetxt(path, np.column_stack([x for col in vectors for x in (t, col)]))


@pytest.fixture
def post(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    from benches import startup
    return importlib.reload(startup), tmp_path


def test_clean_exponential_settles_at_its_known_time(post):
    startup, d = post
    # 0.1 V (1 - exp(-(t - 12 us)/5 us)): within 5 mV from 12 us + 5 us ln 20 = 26.98 us
    _record(d / "startup.dat", dm=lambda t: 0.1 * _exp(t, 12e-6, 5e-6))
    fig = startup.figures(VDD)
    assert fig["settled"]
    assert fig["settle_us"] == pytest.approx(2 + 5 * np.log(20), abs=1.0)        # 16.98 us, one sample
    # the last sample, 5 ns before phs falls at 64.5 us
    assert fig["final_dm_v"] == pytest.approx(0.1 * (1 - np.exp(-(64.495e-6 - 12e-6) / 5e-6)), abs=1e-8)
    assert fig["final_cm_v"] == pytest.approx(VDD / 2, abs=1e-6)


@pytest.mark.parametrize("dm_tau, cm_tau, expected_us", [
    (5e-6, 4e-6, 2 + 5 * np.log(20)),          # the differential output is the later: 16.98 us
    (2e-6, 10e-6, 10 * np.log(4)),             # the common mode is the later: 0.2 V to 50 mV, 13.86 us
])
def test_the_later_of_the_two_bands_sets_the_time(post, dm_tau, cm_tau, expected_us):
    startup, d = post
    _record(d / "startup.dat", dm=lambda t: 0.1 * _exp(t, 12e-6, dm_tau),
            cm=lambda t: VDD / 2 + 0.2 * (1 - _exp(t, 10e-6, cm_tau)))
    assert startup.figures(VDD)["settle_us"] == pytest.approx(expected_us, abs=1.0)


@pytest.mark.parametrize("dm, cm", [
    (lambda t: 0.0 * t, None),                                 # stuck at 0 V
    (lambda t: -0.1 + 0.0 * t, None),                          # settled at -0.1 V (inverted)
    (None, lambda t: VDD / 2 + 0.06 + 0.0 * t),                # common mode 60 mV off
])
def test_wrong_outputs_fail_the_50_us_row(post, dm, cm):
    startup, d = post
    _record(d / "startup.dat", dm=dm, cm=cm)
    fig = startup.figures(VDD)
    assert not fig["settled"]
    assert fig["settle_us"] == pytest.approx(55.0)              # the record past the ramp, a lower bound
    assert fig["settle_us"] > 50


@pytest.mark.parametrize("offset", [+0.012, -0.012])
def test_an_offset_misses_the_nominal_value_but_settles_to_its_own(post, offset):
    startup, d = post
    # (0.1 V + offset) (1 - exp(-(t - 12 us)/5 us)): 12 mV beyond the 5 mV band of 0.1 V for good, within
    # 5 mV of its own final value from 12 us + 5 us ln(0.112/0.005) = 27.55 us (0.088: 26.91 us)
    final = 0.1 + offset
    _record(d / "startup.dat", dm=lambda t: final * _exp(t, 12e-6, 5e-6))
    fig = startup.figures(VDD)
    assert not fig["settled"] and fig["settle_us"] == pytest.approx(55.0)
    assert fig["settled_own"]
    assert fig["own_final_v"] == pytest.approx(final, abs=2e-5)      # 8 us of tail left: 8 uV
    assert fig["settle_own_us"] == pytest.approx(2 + 5 * np.log(abs(final) / 0.005), abs=1.0)


def test_own_final_value_is_the_mean_of_the_last_samples(post):
    startup, d = post
    # a 2 mV ramp over the last five samples (60 to 65 us): their mean, 1 mV above the start of the ramp
    _record(d / "startup.dat", dm=lambda t: 0.1 + np.clip(t - 60e-6, 0, 5e-6) / 5e-6 * 2e-3)
    fig = startup.figures(VDD)
    assert fig["own_final_v"] == pytest.approx(0.1 + np.mean((np.arange(5) + 0.495) / 5 * 2e-3), abs=2e-6)
    assert fig["own_final_v"] - 0.1 < 1.5e-3                    # not the last sample, 1.8 mV


def test_an_inverted_output_settles_to_its_own_value_and_still_fails_the_row(post):
    startup, d = post
    _record(d / "startup.dat", dm=lambda t: -0.1 * _exp(t, 12e-6, 5e-6))
    fig = startup.figures(VDD)
    assert fig["settled_own"] and fig["own_final_v"] == pytest.approx(-0.1, abs=2e-5)
    assert not fig["settled"] and fig["settle_us"] > 50


def test_window_follows_the_record(post):
    startup, _ = post
    assert startup.T_RECORD == T_END
    assert startup.N_SAMPLES == round((startup.T_RECORD - startup.T_RAMP) * 1e6) == 55


def test_short_record_fails(post):
    startup, d = post
    _record(d / "startup.dat", t_end=60e-6)
    with pytest.raises(SystemExit, match="expected 55 samples"):
        startup.figures(VDD)


def test_missing_and_garbled_records_fail(post):
    startup, d = post
    with pytest.raises(SystemExit, match="missing"):
        startup.figures(VDD)
    t = np.arange(1000) * STEP
    np.savetxt(d / "startup.dat", np.column_stack([t] * 4))        # two vectors, not three
    with pytest.raises(SystemExit, match="expected 6 columns"):
        startup.figures(VDD)
    _record(d / "startup.dat")
    text = (d / "startup.dat").read_text().splitlines()
    text[100] = " ".join(["nan"] * 6)
    (d / "startup.dat").write_text("\n".join(text) + "\n")
    with pytest.raises(SystemExit, match="non-finite"):
        startup.figures(VDD)


@pytest.mark.parametrize("stuck", [False, True])
def test_script_prints_its_figures(tmp_path, stuck):
    _record(tmp_path / "startup.dat", dm=(lambda t: 0.0 * t) if stuck else None)
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD=str(VDD))
    out = subprocess.run([sys.executable, "-m", "benches.startup"], cwd=ROOT, env=env,
                         capture_output=True, text=True, check=True).stdout.splitlines()
    names = [line.split(" = ")[0].split(":")[0] for line in out]
    assert names == (["settle_us", "startup_note", "final_dm_v", "final_cm_v", "settle_own_us", "own_final_v"]
                     if stuck else ["settle_us", "final_dm_v", "final_cm_v", "settle_own_us", "own_final_v"])
    # settled throughout: the first sample past the ramp
    assert out[0] == ("settle_us = 55.00" if stuck else "settle_us = 0.49")
