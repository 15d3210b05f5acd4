"""Known answers for the offset bench's post script (benches/offset.py) on synthetic records.

The record is written as the deck writes it (wrdata: each vector beside its own time column): the ADC's two
inputs, phs (high from k to k + 0.5 us, falling as phase 2 ends), and the summing nodes of both OTAs.
Phase 1 runs from k + 0.5 to k + 1 us.
"""
import importlib
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]

from beglif import model  # noqa: E402
from beglif.figures import read_figures  # noqa: E402

VDD = 3.3
VCM = VDD / 2
STEP = 5e-9                      # 200 points a clock period
T_RECORD = 50e-6                 # the deck's record (benches/offset.sp)


def _ringing(t, peak):
    """The free ringing of the design's pole pair from t = 0 with the given peak."""
    p = model.design_biquad().poles()[0]
    n = t * 1e6
    return peak * np.abs(p) ** n * np.cos(np.angle(p) * n)


def _record(path, offset=3e-3, e1=1.2e-3, e2=-0.4e-3, e1_p1=None, e2_p2=None, ring=5e-3, t_end=T_RECORD,
            swap_out=False):
    """Write offset.dat: the differential output offset + ringing; E1 = v(s1n) - v(s1p) at e1 (plus a tenth
    of the ringing) in phase 2 and e1_p1 in phase 1; E2 = v(s2n) - v(s2p) at e2 in phase 1 and e2_p2 in
    phase 2 (each the same in both phases where not given)."""
    t = np.arange(int(round(t_end / STEP)) + 1) * STEP
    phase2 = np.arange(len(t)) % 200 < 100
    d = offset + _ringing(t, ring)
    if swap_out:
        d = -d
    s1 = np.where(phase2, e1, e1 if e1_p1 is None else e1_p1) + _ringing(t, ring / 10)
    s2 = np.where(phase2, e2 if e2_p2 is None else e2_p2, e2) + _ringing(t, -ring / 20)
    vectors = [VCM + d / 2, VCM - d / 2, np.where(phase2, VDD, 0.0),
               VCM - s1 / 2, VCM + s1 / 2, VCM - s2 / 2, VCM + s2 / 2]
    np.savetxt(path, np.column_stack([x for c in vectors for x in (t, c)]))


@pytest.fixture
def post(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    from benches import offset
    return importlib.reload(offset), tmp_path


def test_known_offsets_read_beside_the_ringing(post):
    offset, d = post
    _record(d / "offset.dat")
    fig = offset.figures(VDD, model.design_biquad())
    assert fig["offset_v"] == pytest.approx(3e-3, abs=3e-6)
    assert fig["ota1_offset_v"] == pytest.approx(1.2e-3, abs=1e-6)
    assert fig["ota2_offset_v"] == pytest.approx(-0.4e-3, abs=1e-6)
    # OTA1's share is (C1 + C6) / C6 = 2 times its offset; OTA2's is 0 at DC
    assert fig["ota1_share_v"] == pytest.approx(2.4e-3, abs=2e-6)
    assert fig["ota2_share_v"] == 0.0
    assert fig["rest_v"] == pytest.approx(0.6e-3, abs=4e-6)
    assert max(fig["residual_v"].values()) < 1e-7


def test_ringing_left_out_moves_the_reading(post):
    # the window's plain mean takes part of the 5 mV ringing: the fit beside it is what reads 3 mV
    offset, d = post
    _record(d / "offset.dat")
    from beglif import post as pl
    t, v = pl.load("offset.dat", offset.COLUMNS)
    ts, out = pl.sampled(t, v["adcp"] - v["adcn"], v["phs"], VDD)
    mean = np.mean(pl.window(ts, out, offset.T_START, offset.T_END))
    assert abs(mean - 3e-3) > 3e-6


def test_share_follows_the_plate_counts(post):
    # C6 = 8 plates: (C1 + C6) / C6 = 1.5
    offset, d = post
    _record(d / "offset.dat")
    plates = model.Biquad(CA=45, CB=21, C1=4, C6=8, C5=4, C4=4)
    fig = offset.figures(VDD, plates)
    assert fig["ota1_share_v"] == pytest.approx(1.8e-3, abs=2e-6)
    assert fig["rest_v"] == pytest.approx(1.2e-3, abs=4e-6)


def test_swapped_signs_read_the_negative(post):
    offset, d = post
    _record(d / "offset.dat", swap_out=True)
    assert offset.figures(VDD, model.design_biquad())["offset_v"] == pytest.approx(-3e-3, abs=3e-6)
    _record(d / "offset.dat", e1=-1.2e-3, e2=0.4e-3)
    fig = offset.figures(VDD, model.design_biquad())
    assert fig["ota1_offset_v"] == pytest.approx(-1.2e-3, abs=1e-6)
    assert fig["ota2_offset_v"] == pytest.approx(0.4e-3, abs=1e-6)
    assert fig["ota1_share_v"] == pytest.approx(-2.4e-3, abs=2e-6)


def test_each_ota_is_read_at_the_end_of_its_own_integrating_phase(post, monkeypatch):
    # E1 is 1.2 mV in phase 2 and -0.7 mV in phase 1; E2 is -0.4 mV in phase 1 and 0.9 mV in phase 2
    offset, d = post
    _record(d / "offset.dat", e1_p1=-0.7e-3, e2_p2=0.9e-3)
    fig = offset.figures(VDD, model.design_biquad())
    assert fig["ota1_offset_v"] == pytest.approx(1.2e-3, abs=1e-6)
    assert fig["ota2_offset_v"] == pytest.approx(-0.4e-3, abs=1e-6)
    # read at the end of phs as OTA1 is, OTA2's nodes give their phase-2 value
    monkeypatch.setattr(offset, "PHASE1", 0.0)
    assert offset.figures(VDD, model.design_biquad())["ota2_offset_v"] == pytest.approx(0.9e-3, abs=1e-6)


def test_window_is_25_samples_from_25_us_to_the_record_end(post):
    offset, _ = post
    assert offset.T_START == pytest.approx(25e-6)
    assert offset.T_END == pytest.approx(T_RECORD)
    text = (ROOT / "benches" / "offset.sp").read_text()
    assert re.search(r"^tran 5n 50u 0 10n uic$", text, re.M)
    written = re.search(r"^wrdata offset\.dat (.*)$", text, re.M).group(1).split()
    assert [re.sub(r"^v\((xdut\.xbq\.)?|\)$", "", w) for w in written] == offset.COLUMNS


def test_short_record_fails(post):
    offset, d = post
    _record(d / "offset.dat", t_end=45e-6)
    with pytest.raises(SystemExit, match="expected 25 samples"):
        offset.figures(VDD, model.design_biquad())


def test_missing_and_garbled_records_fail(post):
    offset, d = post
    with pytest.raises(SystemExit, match="missing"):
        offset.figures(VDD, model.design_biquad())
    t = np.arange(10001) * STEP
    np.savetxt(d / "offset.dat", np.column_stack([t] * 6))         # three vectors, not seven
    with pytest.raises(SystemExit, match="expected 14 columns"):
        offset.figures(VDD, model.design_biquad())
    _record(d / "offset.dat")
    text = (d / "offset.dat").read_text().splitlines()
    text[7000] = " ".join(["nan"] * 14)
    (d / "offset.dat").write_text("\n".join(text) + "\n")
    with pytest.raises(SystemExit, match="non-finite"):
        offset.figures(VDD, model.design_biquad())
    (d / "offset.dat").write_text("0 1 2\n3 4\n")
    with pytest.raises((SystemExit, ValueError)):
        offset.figures(VDD, model.design_biquad())


def test_script_prints_its_figures_and_needs_the_cells(tmp_path):
    _record(tmp_path / "offset.dat")
    cells = tmp_path / "cells.spice"
    cells.write_text((ROOT / "spice" / "tgate.spice").read_text() + (ROOT / "spice" / "ota.spice").read_text())
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD=str(VDD), SIGNOFF_NETLIST=str(cells))
    run = subprocess.run([sys.executable, "-m", "benches.offset"], cwd=ROOT, env=env, capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    fig = read_figures(run.stdout, ["offset_mv", "ota1_offset_uv", "ota2_offset_uv", "ota1_share_mv", "rest_mv",
                                    "fit_residual_uv", "ota1_fit_residual_uv", "ota2_fit_residual_uv"])
    assert fig["offset_mv"] == pytest.approx(3.0, abs=0.003)
    assert fig["ota1_offset_uv"] == pytest.approx(1200, abs=1)
    assert fig["ota2_offset_uv"] == pytest.approx(-400, abs=1)
    assert fig["ota1_share_mv"] == pytest.approx(2.4, abs=0.002)
    assert fig["rest_mv"] == pytest.approx(0.6, abs=0.004)
    del env["SIGNOFF_NETLIST"]
    run = subprocess.run([sys.executable, "-m", "benches.offset"], cwd=ROOT, env=env, capture_output=True, text=True)
    assert run.returncode != 0 and "SIGNOFF_NETLIST" in run.stderr
