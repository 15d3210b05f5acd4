"""Known answers for the psrr bench of the cascade (benches/psrr4.py) on synthetic records
(tests/cascade_records.py): an output offset with a linear drift, a 10 kHz ripple of known peak and the free
ringing of both pole pairs from the start, read over one ripple period from 50 us."""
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
T_END = 150e-6                   # the deck's record (benches/psrr4.sp)
N = 150
F = 10e3


def _record(path, amp=20e-6, offset=5e-3, slope=0.0, ring=(0.02, 0.05), poles=None, t_end=T_END):
    """Write psrr4.dat: offset + slope * t + amp sin(2 pi F t + 0.7) at the ADC's instants, plus each pair's
    ringing from k = 0."""
    poles = poles or cr.design_poles()
    ts = cr.instants(N)
    y = offset + slope * ts + amp * np.sin(2 * np.pi * F * ts + 0.7) + cr.ringing(N, poles, ring)
    t = cr.time_axis(t_end)
    cr.write(path, t, cr.adc(t, y))


@pytest.fixture
def psrr4(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    from benches import psrr4
    return importlib.reload(psrr4), tmp_path


def test_known_ripple_reads_its_rejection(psrr4):
    psrr4, d = psrr4
    _record(d / "psrr4.dat", amp=100e-6)
    fig = psrr4.figures(cr.VDD)
    assert fig["psrr_db"] == pytest.approx(60.0, abs=0.01)                    # 0.1 V / 100 uV
    assert fig["ripple_out_v"] == pytest.approx(100e-6, rel=1e-3)


def test_half_the_ripple_reads_6_02_db_more(psrr4):
    psrr4, d = psrr4
    _record(d / "psrr4.dat", amp=20e-6)
    full = psrr4.figures(cr.VDD)["psrr_db"]
    _record(d / "psrr4.dat", amp=10e-6)
    assert psrr4.figures(cr.VDD)["psrr_db"] - full == pytest.approx(6.0206, abs=0.01)
    assert full == pytest.approx(73.98, abs=0.01)


@pytest.mark.parametrize("slope", [2.0, -2.0])
def test_a_drifting_offset_stays_out_of_the_ripple(psrr4, slope):
    psrr4, d = psrr4
    _record(d / "psrr4.dat", amp=20e-6, slope=slope)                       # 2 V/s: 200 uV over the window
    assert psrr4.figures(cr.VDD)["psrr_db"] == pytest.approx(73.98, abs=0.05)


@pytest.mark.parametrize("scale", [0.8, 1.0, 1.2])
def test_ringing_of_both_pairs_stays_out_of_the_ripple(psrr4, scale):
    psrr4, d = psrr4
    _record(d / "psrr4.dat", amp=20e-6, ring=(0.05, 0.1), poles=cr.off_poles(scale))   # 3 to 20 mV left at 50 us
    assert psrr4.figures(cr.VDD)["psrr_db"] == pytest.approx(73.98, abs=0.05)


def test_short_missing_and_garbled_records_fail(psrr4):
    psrr4, d = psrr4
    with pytest.raises(SystemExit, match="missing"):
        psrr4.figures(cr.VDD)
    _record(d / "psrr4.dat", t_end=T_END - 20e-6)
    with pytest.raises(SystemExit, match="expected 100 samples"):
        psrr4.figures(cr.VDD)
    (d / "psrr4.dat").write_text("0 1 2 3 4 5\n1 2 3 x 5 6\n")
    with pytest.raises((SystemExit, ValueError)):
        psrr4.figures(cr.VDD)


def test_script_prints_its_figures_and_the_deck_agrees(tmp_path):
    _record(tmp_path / "psrr4.dat", amp=100e-6)
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD=str(cr.VDD))
    out = subprocess.run([sys.executable, "-m", "benches.psrr4"], cwd=ROOT, env=env, capture_output=True,
                         text=True)
    assert out.returncode == 0, out.stderr
    assert out.stdout.splitlines()[:2] == ["psrr_db = 60.000", "ripple_out_uv = 100.000"]
    deck = (ROOT / "benches" / "psrr4.sp").read_text()
    assert re.search(r"^tran 5n 150u 0 10n uic$", deck, re.M)
    assert "0.1*sin(2*pi*10e3*(time-0.5u))" in deck
    config = (ROOT / "signoff" / "beglif4.toml").read_text()
    assert 'name = "psrr"\ncommand = "python3 -m benches.deck psrr4"' in config
