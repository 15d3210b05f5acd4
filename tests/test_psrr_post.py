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


T_RECORD = 135e-6                # the deck's record (benches/psrr.sp)


def _record(path, amp=50e-6, offset=2e-3, slope=0.0, t_end=None, ring=0.0, phase=0.0):
    """Write psrr.dat: a differential output offset + slope*t + amp*sin(2 pi F t + phase), sampled by phs, plus
    the free ringing of the design's pole pair from t = 0 with peak `ring`."""
    from beglif import model
    t = np.arange(int(round((t_end or T_RECORD) / STEP)) + 1) * STEP
    p = model.design_biquad().poles()[0]
    n = t * 1e6                                                   # clock cycles, the ringing's time base
    d = offset + slope * t + amp * np.sin(2 * np.pi * F * t + phase) + ring * np.abs(p) ** n * np.cos(np.angle(p) * n)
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


def test_drifting_offset_stays_out_of_the_whole_period_reading(post):
    """A 10 uV ripple (80 dB) on a 5 mV offset that drifts by 1e-3 of itself a ripple period, with the pole
    pair ringing from the start: one whole period reads the tone within 0.1 dB; half a period, as the bench
    read it before (no drift term), does not."""
    psrr, d = post
    for phase in (0.0, np.pi / 2):                  # the drift leaks into the tone's sine part: try both
        _record(d / "psrr.dat", amp=10e-6, offset=5e-3, slope=5e-3 * 1e-3 / 100e-6, ring=5e-3, phase=phase)
        assert psrr.figures(VDD)["psrr_db"] == pytest.approx(80.0, abs=0.1)
        from beglif import post as pl
        t, v = pl.load("psrr.dat", ["adcp", "adcn", "phs"])
        ts, out = pl.sampled(t, v["adcp"] - v["adcn"], v["phs"], VDD)
        from beglif import supply
        half = supply.ripple_amplitude(ts, out, psrr.T_START, 50, drift=False)
        assert abs(20 * np.log10(0.1 / half) - 80.0) > 0.3, phase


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


def test_window_is_one_ripple_period_from_35_us_to_the_record_end(post):
    psrr, _ = post
    assert psrr.T_START == pytest.approx(35e-6)
    assert psrr.T_END == pytest.approx(T_RECORD)
    assert psrr.N_SAMPLES == 100
    deck = open(os.path.join(ROOT, "benches", "psrr.sp")).read()
    assert ".param tstop=135u" in deck and "tran 5n {tstop} 0 10n uic" in deck


def test_short_record_fails(post):
    psrr, d = post
    _record(d / "psrr.dat", t_end=130e-6)
    with pytest.raises(SystemExit, match="expected 100 samples"):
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


def test_common_mode_is_read_at_each_phase_end(tmp_path):
    """A record whose nets carry known common-mode ripples, sampled as the ADC samples (phs), beside a decay
    of the summing node's common mode as after the start-up: each phasor per volt of supply comes back."""
    from beglif import model
    from beglif.raw import Raw
    plates = model.design_biquad()
    t = np.arange(int(round(T_RECORD / STEP)) + 1) * STEP
    phs = np.where(np.arange(len(t)) % 200 < 100, VDD, 0.0)
    rip = np.sin(2 * np.pi * F * (t - 0.5e-6))                # the deck's ripple, 1 V peak here
    ripple = -1j * np.exp(-2j * np.pi * F * 0.5e-6)            # its phasor: Re(ripple exp(j w t))
    want = {"vcm": 0.434 * np.exp(-0.058j), "x1": 0.63 * np.exp(-0.2j), "x2": 0.44 * np.exp(-0.13j),
            "o1": 0.437 * np.exp(-0.134j), "o2": 0.436 * np.exp(-0.135j)}

    def wave(name, diff=0.0):
        return VDD / 2 + np.real(want[name] * ripple * np.exp(2j * np.pi * F * t)) + diff
    decay = 0.05 * 0.849 ** (t * 1e6)
    data = {"time": t, "v(phs)": phs, "v(vdd)": VDD + rip, "v(xdut.vcm)": wave("vcm"),
            "v(xdut.xbq.s1p)": wave("x1", 1e-5) + decay, "v(xdut.xbq.s1n)": wave("x1", -1e-5) + decay,
            "v(xdut.xbq.s2p)": wave("x2"), "v(xdut.xbq.s2n)": wave("x2"),
            "v(xdut.xbq.v1p)": wave("o1", 2e-3), "v(xdut.xbq.v1n)": wave("o1", -2e-3),
            "v(voutp)": wave("o2", 1e-3), "v(voutn)": wave("o2", -1e-3)}
    raw = Raw("Transient Analysis", list(data), ["time"] + ["voltage"] * (len(data) - 1), data)
    from benches import psrr
    cm = psrr.common_mode(raw, VDD, plates)
    for phase in ("p1", "p2"):
        for name, p in want.items():
            assert getattr(cm[phase], name) == pytest.approx(p, rel=2e-3), (phase, name)
        assert cm[phase].u == 0
    short = Raw("Transient Analysis", list(data), ["time"] + ["voltage"] * (len(data) - 1),
                {k: v[: len(t) * 8 // 10] for k, v in data.items()})
    with pytest.raises(SystemExit, match="expected 100 samples"):
        psrr.common_mode(short, VDD, plates)
    del data["v(xdut.xbq.s2n)"]
    partial = Raw("Transient Analysis", list(data), ["time"] + ["voltage"] * (len(data) - 1), data)
    with pytest.raises(SystemExit, match="psrr_cm.raw"):
        psrr.common_mode(partial, VDD, plates)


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


def test_deck_stops_where_the_model_freezes():
    """The deck's two stops are the post script's freeze times, late in phase 1 (clk high from k + 0.5 to
    k + 1.0 us) and late in phase 2, where the ripple, 0.1 sin(2 pi 10 kHz (t - 0.5 us)), is within 5 mV
    of 0."""
    import re
    from benches import psrr
    text = open(os.path.join(ROOT, "benches", "psrr.sp")).read()
    stops = [float(x) * 1e-6 for x in re.findall(r"^stop when time > (\S+)u$", text, re.MULTILINE)]
    assert stops == pytest.approx([psrr.FREEZE_P1, psrr.FREEZE_P2], abs=1e-12)
    assert (psrr.FREEZE_P1 * 1e6) % 1 == pytest.approx(0.97)
    assert (psrr.FREEZE_P2 * 1e6) % 1 == pytest.approx(0.47)
    for t in stops:
        assert abs(0.1 * np.sin(2 * np.pi * F * (t - 0.5e-6))) < 5e-3
    assert text.count("wrnodev state_p1.ic") == 1 and text.count("wrnodev state_p2.ic") == 1
