"""Known answers for the psrr bench's post script (benches/psrr.py) on synthetic records.

The record is written as the deck writes it (wrdata: each vector beside its own time column): the ADC's
two inputs around VCM and phs, which falls at k + 0.5 us as in the transistor runs.
"""
import importlib
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")

from beglif import measure  # noqa: E402

VDD = 3.3
STEP = 5e-9                      # 200 points a clock period
F = 10e3


T_RECORD = 85e-6                 # the deck's record (benches/psrr.sp)


def _record(path, amp=50e-6, offset=2e-3, slope=0.0, t_end=None, ring=0.0):
    """Write psrr.dat: a differential output offset + slope*t + amp*sin(2 pi F t), sampled by phs, plus the
    free ringing of the design's pole pair from t = 0 with peak `ring`."""
    from beglif import model
    t = np.arange(int(round((t_end or T_RECORD) / STEP)) + 1) * STEP
    p = model.design_biquad().poles()[0]
    n = t * 1e6                                                   # clock cycles, the ringing's time base
    d = offset + slope * t + amp * np.sin(2 * np.pi * F * t) + ring * np.abs(p) ** n * np.cos(np.angle(p) * n)
    phs = np.where(np.arange(len(t)) % 200 < 100, VDD, 0.0)
    vectors = [VDD / 2 + d / 2, VDD / 2 - d / 2, phs]
    np.savetxt(path, np.column_stack([x for c in vectors for x in (t, c)]))


@pytest.fixture
def post(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    from benches import psrr
    return importlib.reload(psrr), tmp_path


def test_known_ripple_reads_its_rejection(post):
    psrr, d = post
    _record(d / "psrr.dat", amp=50e-6)
    fig = psrr.figures(VDD)
    assert fig["ripple_out_v"] == pytest.approx(50e-6, rel=1e-3)
    assert fig["psrr_db"] == pytest.approx(20 * np.log10(0.1 / 50e-6), abs=0.01)     # 66.02 dB
    assert fig["psrr_db"] == pytest.approx(66.02, abs=0.01)     # 60.0 if read peak to peak


def test_doubled_ripple_reads_6_02_db_less(post):
    psrr, d = post
    _record(d / "psrr.dat", amp=50e-6)
    high = psrr.figures(VDD)["psrr_db"]
    _record(d / "psrr.dat", amp=100e-6)
    assert high - psrr.figures(VDD)["psrr_db"] == pytest.approx(6.0206, abs=1e-3)


def test_settling_offset_stays_out_of_the_tone(post):
    psrr, d = post
    # an offset settling as the filter rings, 5 mV at the start (as a mismatch sample's offset settles)
    _record(d / "psrr.dat", amp=50e-6, ring=5e-3)
    fig = psrr.figures(VDD)
    assert fig["psrr_db"] == pytest.approx(66.02, abs=0.02)
    # a tone read without the ringing over the same window takes part of it
    from beglif import post as pl
    t, v = pl.load("psrr.dat", ["adcp", "adcn", "phs"])
    ts, out = pl.sampled(t, v["adcp"] - v["adcn"], v["phs"], VDD)
    rec = pl.window(ts, out, psrr.T_START, psrr.T_END)
    k = np.arange(len(rec))
    w = 2 * np.pi * F * k / 1e6
    coef, *_ = np.linalg.lstsq(np.column_stack([np.ones_like(w), np.cos(w), np.sin(w)]), rec, rcond=None)
    assert abs(20 * np.log10(0.1 / np.hypot(coef[1], coef[2])) - 66.02) > 1.0


def test_window_is_50_samples_from_35_us_to_the_record_end(post):
    psrr, _ = post
    assert psrr.T_START == pytest.approx(35e-6)
    assert psrr.T_END == pytest.approx(T_RECORD)
    assert psrr.N_SAMPLES == 50


def test_short_record_fails(post):
    psrr, d = post
    _record(d / "psrr.dat", t_end=80e-6)
    with pytest.raises(SystemExit, match="expected 50 samples"):
        psrr.figures(VDD)


def test_missing_and_garbled_records_fail(post):
    psrr, d = post
    with pytest.raises(SystemExit, match="missing"):
        psrr.figures(VDD)
    t = np.arange(17001) * STEP
    np.savetxt(d / "psrr.dat", np.column_stack([t, t, t, t]))         # two vectors, not three
    with pytest.raises(SystemExit, match="expected 6 columns"):
        psrr.figures(VDD)
    _record(d / "psrr.dat")
    text = (d / "psrr.dat").read_text().splitlines()
    text[5000] = " ".join(["nan"] * 6)
    (d / "psrr.dat").write_text("\n".join(text) + "\n")
    with pytest.raises(SystemExit, match="non-finite"):
        psrr.figures(VDD)
    (d / "psrr.dat").write_text("0 1 2\n3 4\n")
    with pytest.raises((SystemExit, ValueError)):
        psrr.figures(VDD)


def test_script_prints_its_figures(tmp_path):
    _record(tmp_path / "psrr.dat", amp=50e-6)
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD=str(VDD))
    env.pop("SIGNOFF_HEADER", None)
    env.pop("SIGNOFF_NETLIST", None)
    run = subprocess.run([sys.executable, "-m", "benches.psrr"], cwd=ROOT, env=env,
                         capture_output=True, text=True)
    assert run.stdout.splitlines() == ["psrr_db = 66.021", "ripple_out_uv = 50.000"]
    # without the corner the model's part can't run: the script fails
    assert run.returncode != 0 and "SIGNOFF_HEADER" in run.stderr


SUPPLY_LOG = """Doing analysis at TEMP = 27.000000
e1_re = 6.292705e-05
e1_im = -1.88914e-07
e2_re = 1.511316e-05
e2_im = 2.998777e-08
"""


def test_supply_errors_are_read():
    from benches import psrr
    e1, e2 = psrr.supply_errors(SUPPLY_LOG)
    assert e1 == complex(6.292705e-05, -1.88914e-07) and e2 == complex(1.511316e-05, 2.998777e-08)


@pytest.mark.parametrize("log", [SUPPLY_LOG.replace("e2_im = 2.998777e-08\n", ""),
                                 SUPPLY_LOG.replace("6.292705e-05", "6.29x"), ""])
def test_supply_log_missing_or_garbled_fails(log):
    from benches import psrr
    with pytest.raises(SystemExit):
        psrr.supply_errors(log)


def test_supply_rejection_known_answer():
    """OTA1's error reaches the output twice at low frequencies (its offset gain); OTA2's is corrected."""
    from beglif import model
    plan = model.Biquad(45, 21, 4, 4, 4, 4)
    assert model.supply_rejection_db(plan, 1e-3, 0.0, 10.0) == pytest.approx(-20 * np.log10(2e-3), abs=1e-3)
    assert model.supply_rejection_db(plan, 2e-3, 0.0, 10.0) == pytest.approx(
        model.supply_rejection_db(plan, 1e-3, 0.0, 10.0) - 6.0206, abs=1e-3)
    assert model.supply_rejection_db(plan, 0.0, 1e-3, 100.0) > model.supply_rejection_db(plan, 1e-3, 0.0, 100.0) + 20
    # errors of opposite sign in the two OTAs do not add as if alike
    alike = model.supply_rejection_db(plan, 1e-3, 1e-3, 10e3)
    apart = model.supply_rejection_db(plan, 1e-3, -1e-3, 10e3)
    assert alike != pytest.approx(apart, abs=1e-3)
    with pytest.raises(model.ModelError):
        model.supply_rejection_db(plan, 0.0, 0.0, 10e3)
    with pytest.raises(model.ModelError):
        model.supply_rejection_db(plan, float("nan"), 0.0, 10e3)


def test_tone_drift_known_answer():
    k = np.arange(100)
    x = 0.3 + 2e-4 * (k - 49.5) + 1e-3 * np.cos(2 * np.pi * F * k / 1e6 + 0.7)
    fit = measure.tone_drift(x, 1e6, F, periods=1)
    assert fit.amplitude == pytest.approx(1e-3, rel=1e-9)
    assert fit.phase == pytest.approx(0.7, abs=1e-9)
    assert fit.offset == pytest.approx(0.3, abs=1e-12)
    with pytest.raises(measure.MeasureError):
        measure.tone_drift(x[:99], 1e6, F, periods=1)
    with pytest.raises(measure.MeasureError):
        measure.tone_drift(np.where(k == 5, np.nan, x), 1e6, F, periods=1)
