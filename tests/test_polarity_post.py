"""Known answers for the polarity bench's post script (benches/polarity.py) on synthetic records written as the
deck writes them (wrdata: each vector beside its own time column), phs falling at k + 0.5 us."""
import importlib
import os
import re

import numpy as np
import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
VDD = 3.3
STEP = 5e-9
T_RECORD = 35e-6                 # the deck's record (benches/polarity.sp)


def _record(path, level=0.1, ring=0.0, t_end=T_RECORD):
    """polarity.dat: a differential output `level` plus the design pole pair's ringing from t = 0 (peak ring)."""
    from beglif import model
    t = np.arange(int(round(t_end / STEP)) + 1) * STEP
    p = model.design_biquad().poles()[0]
    n = t * 1e6
    d = level + ring * np.abs(p) ** n * np.cos(np.angle(p) * n)
    phs = np.where(np.arange(len(t)) % 200 < 100, VDD, 0.0)
    vectors = [VDD / 2 + d / 2, VDD / 2 - d / 2, phs]
    np.savetxt(path, np.column_stack([x for c in vectors for x in (t, c)]))


@pytest.fixture
def post(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    from benches import polarity
    return importlib.reload(polarity), tmp_path


def test_level_is_read_beside_the_ringing(post):
    polarity, d = post
    _record(d / "polarity.dat", level=0.0997, ring=0.2)
    fig = polarity.figures(VDD)
    assert fig["out_v"] == pytest.approx(0.0997, abs=2e-6)
    # the plain mean of the same window takes part of the ringing: 0.2 V decays to about 0.3 mV by 20 us
    from beglif import post as pl
    t, v = pl.load("polarity.dat", ["adcp", "adcn", "phs"])
    ts, out = pl.sampled(t, v["adcp"] - v["adcn"], v["phs"], VDD)
    mean = np.mean(pl.window(ts, out, polarity.T_START, polarity.T_START + polarity.N_SAMPLES * pl.PERIOD))
    assert abs(mean - 0.0997) > 2e-5


@pytest.mark.parametrize("level", [0.1, -0.1, 0.05])
def test_an_inverted_or_halved_filter_reads_its_own_level(post, level):
    polarity, d = post
    _record(d / "polarity.dat", level=level, ring=-0.1)
    assert polarity.figures(VDD)["out_v"] == pytest.approx(level, abs=2e-6)


def test_window_and_deck_agree(post):
    polarity, _ = post
    deck = open(os.path.join(ROOT, "benches", "polarity.sp")).read()
    stop = float(re.search(r"^tran 5n (\S+)u 0 10n uic$", deck, re.M).group(1)) * 1e-6
    assert polarity.T_START + polarity.N_SAMPLES * 1e-6 == pytest.approx(stop)
    assert "VSP sp cm dc 0.05" in deck and "VSN sn cm dc -0.05" in deck


def test_short_missing_and_garbled_records_fail(post):
    polarity, d = post
    with pytest.raises(SystemExit, match="missing"):
        polarity.figures(VDD)
    _record(d / "polarity.dat", t_end=30e-6)
    with pytest.raises(SystemExit, match="expected 15 samples"):
        polarity.figures(VDD)
    _record(d / "polarity.dat")
    text = (d / "polarity.dat").read_text().splitlines()
    text[4000] = " ".join(["nan"] * 6)
    (d / "polarity.dat").write_text("\n".join(text) + "\n")
    with pytest.raises(SystemExit, match="non-finite"):
        polarity.figures(VDD)
