"""Known answers for the step bench of the cascade (benches/step4.py) on synthetic records
(tests/cascade_records.py): the settled output, the start-up, the power, and the DC gain from two levels."""
import importlib
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from beglif import measure
from tests import cascade_records as cr

ROOT = Path(__file__).resolve().parents[1]
T_END = 105e-6                   # the deck's record (benches/step4.sp)
N = 105                          # its clock cycles


def _record(path, y, idd=0.8e-3, t_end=T_END):
    """Write step4.dat for the samples y, with a constant supply current idd into the IP at VDD."""
    t = cr.time_axis(t_end)
    cr.write(path, t, cr.adc(t, y) + [np.full_like(t, idd), np.full_like(t, cr.VDD)])


def _step(level=0.25, offset=3e-3, ring=(0.0, 0.0), poles=None):
    """The cascade's samples for a DC level from k = 0, plus an offset and free ringing of each pair."""
    poles = poles or cr.design_poles()
    return cr.filtered(lambda ts: np.full_like(ts, level), N, poles) + offset + cr.ringing(N, poles, ring)


@pytest.fixture
def step4(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    from benches import step4
    return importlib.reload(step4), tmp_path


def _figures(step4, d):
    from beglif import post as pl
    t, v = pl.load("step4.dat", ["adcp", "adcn", "phs", "idd", "vdd"], d)
    return step4.reading(t, v, cr.VDD)


def test_the_cascades_step_response_reads_its_level_and_its_own_start_up(step4):
    step4, d = step4
    y = _step(ring=(0.05, -0.08))
    _record(d / "step4.dat", y)
    fig = _figures(step4, d)
    assert fig["out_v"] == pytest.approx(0.253, abs=1e-6)
    # the last sample outside 1 % of the level; the start-up lies between it and the next one
    j = np.nonzero(np.abs(y - 0.253) > 0.01 * 0.253)[0][-1]
    ts = cr.instants(N)
    assert ts[j] * 1e6 < fig["startup_us"] <= ts[j + 1] * 1e6
    assert fig["settled"]


def test_a_sharp_step_settles_at_its_interpolated_crossing(step4):
    step4, d = step4
    y = np.where(np.arange(N) >= 40, 0.25, 0.0)
    _record(d / "step4.dat", y)
    # |error| falls from 0.25 at sample 39 to 0 at sample 40: 1 % is crossed 0.99 of the way
    assert _figures(step4, d)["startup_us"] == pytest.approx((39 + 0.9425 + 0.99), abs=1e-6)


@pytest.mark.parametrize("blip, counted", [(0.008, False), (0.013, True)])
def test_the_band_is_one_percent_of_the_settled_output(step4, blip, counted):
    step4, d = step4
    y = np.where(np.arange(N) >= 40, 0.25, 0.0)
    y[45] *= 1 + blip                                   # before the 50 us window: the level stays 0.25 V
    _record(d / "step4.dat", y)
    t = _figures(step4, d)["startup_us"]
    if counted:
        # |error| 0.013 at sample 45, 0 at 46: 1 % is crossed (0.013 - 0.01) / 0.013 of the way
        assert t == pytest.approx(45.9425 + 3 / 13, abs=1e-6)
    else:
        assert t == pytest.approx(40.9325, abs=1e-6)


def test_an_output_outside_the_band_at_the_end_has_not_settled(step4):
    step4, d = step4
    y = np.where(np.arange(N) >= 40, 0.25, 0.0)
    y[-1] = 0.25 * 1.05
    _record(d / "step4.dat", y)
    fig = _figures(step4, d)
    assert not fig["settled"] and fig["startup_us"] == pytest.approx(105.0)


def test_power_is_the_mean_of_vdd_times_the_current_into_the_ip(step4):
    step4, d = step4
    _record(d / "step4.dat", _step(), idd=0.8e-3)
    assert _figures(step4, d)["power_mw"] == pytest.approx(3.3 * 0.8, rel=1e-6)
    _record(d / "step4.dat", _step(), idd=1.6e-3)
    assert _figures(step4, d)["power_mw"] == pytest.approx(2 * 3.3 * 0.8, rel=1e-6)


def test_dc_gain_from_two_levels_in_either_order(step4):
    step4, _ = step4
    hi, lo = (0.25, 0.99 * 0.25 + 4e-3), (-0.25, -0.99 * 0.25 + 4e-3)       # gain 0.99, offset 4 mV
    for levels in ([hi, lo], [lo, hi]):
        gain = step4.dc_gain(levels)
        assert gain.db == pytest.approx(20 * np.log10(0.99), abs=1e-9) and gain.sign == 1
    assert step4.dc_gain([(0.25, 0.5 + 4e-3), (-0.25, -0.5 + 4e-3)]).db == pytest.approx(6.0206, abs=1e-4)


@pytest.mark.parametrize("levels", [[(0.25, -0.2475), (-0.25, 0.2475)],       # outputs swapped: inverted
                                    [(0.25, 0.2475), (0.25, 0.2475)],          # one level twice
                                    [(0.25, 0.2475)]])                          # one level
def test_dc_gain_refuses_an_inverted_or_undecided_pair(step4, levels):
    step4, _ = step4
    with pytest.raises(measure.MeasureError):
        step4.dc_gain(levels)


def _post(d, *args):
    env = dict(os.environ, SIGNOFF_DIR=str(d), SIGNOFF_VDD=str(cr.VDD))
    return subprocess.run([sys.executable, "-m", "benches.step4", *args], cwd=ROOT, env=env, capture_output=True,
                          text=True)


def test_post_script_prints_one_records_figures(tmp_path):
    _record(tmp_path / "step4.dat", _step(level=-0.25, offset=0.0))
    out = _post(tmp_path, "level=-0.25")
    assert out.returncode == 0, out.stderr
    assert [line.split(" = ")[0] for line in out.stdout.splitlines()] == ["out_v", "fit_residual_uv",
                                                                          "startup_us", "power_mw"]
    assert out.stdout.splitlines()[0] == "out_v = -0.250000"


def test_post_script_notes_a_record_that_never_settles(tmp_path):
    y = np.where(np.arange(N) >= 40, 0.25, 0.0)
    y[-1] = 0.3
    _record(tmp_path / "step4.dat", y)
    out = _post(tmp_path, "level=0.25")
    assert out.returncode == 0 and "startup_us = 105.00" in out.stdout
    assert re.search(r"^step4_note: .*lower bound", out.stdout, re.M)


@pytest.mark.parametrize("args", [[], ["level=x"], ["freq=1"], ["level=0.25", "level=-0.25"]])
def test_post_script_refuses_other_arguments(tmp_path, args):
    _record(tmp_path / "step4.dat", _step())
    out = _post(tmp_path, *args)
    # with no argument it is the bench itself, which needs signoff's folders and header
    assert out.returncode != 0 and out.stdout == ""


def test_missing_short_and_garbled_records_fail(tmp_path):
    assert _post(tmp_path, "level=0.25").returncode != 0                          # missing
    _record(tmp_path / "step4.dat", _step(), t_end=T_END - 10e-6)
    out = _post(tmp_path, "level=0.25")
    assert out.returncode != 0 and "expected 55 samples" in out.stderr           # short
    _record(tmp_path / "step4.dat", _step())
    lines = (tmp_path / "step4.dat").read_text().splitlines()
    lines[5000] = " ".join(["nan"] * 10)
    (tmp_path / "step4.dat").write_text("\n".join(lines) + "\n")
    assert _post(tmp_path, "level=0.25").returncode != 0                          # garbled


def _done(stdout, code=0):
    return subprocess.CompletedProcess([], code, stdout, "")


def _record_out(out_v, startup=85.0, power=2.6):
    return f"out_v = {out_v}\nfit_residual_uv = 1.0\nstartup_us = {startup}\npower_mw = {power}\n"


def test_bench_reads_the_gain_from_both_records_and_the_rest_from_the_positive_one(step4, monkeypatch, capsys):
    step4, _ = step4
    runs = {"hi": _done(_record_out(0.2505, 86.0, 2.61)), "lo": _done(_record_out(-0.2445, 90.0, 2.59))}
    monkeypatch.setattr(step4, "run_level", lambda run, name, level: runs[name])
    assert step4.bench() == 0
    out = capsys.readouterr().out
    assert "dc_gain_db = -0.0873" in out                      # (0.2505 + 0.2445) / 0.5 = 0.99
    assert "startup_us = 86.00" in out and "power_mw = 2.6100" in out and "startup_lo_us = 90.00" in out


@pytest.mark.parametrize("runs", [
    {"hi": _done(_record_out(-0.2445)), "lo": _done(_record_out(0.2505))},      # records swapped: inverted
    {"hi": _done(_record_out(0.2505)), "lo": _done("", 1)},                       # a record failed
    {"hi": _done(_record_out(0.2505)), "lo": _done("out_v = nan\n")},             # a garbled figure
    {"hi": _done(_record_out(0.2505) + _record_out(0.2505)), "lo": _done(_record_out(-0.2445))},   # twice
])
def test_bench_fails_on_an_inverted_failed_or_garbled_record(step4, monkeypatch, runs):
    step4, _ = step4
    monkeypatch.setattr(step4, "run_level", lambda run, name, level: runs[name])
    assert step4.bench() == 1


def test_the_deck_the_post_script_and_the_configuration_agree():
    from benches import step4
    deck = (ROOT / "benches" / "step4.sp").read_text()
    stop = re.search(r"^tran 5n (\S+)u 0 10n uic$", deck, re.M)
    assert float(stop.group(1)) * 1e-6 == pytest.approx(step4.T_RECORD)
    assert step4.T_RECORD == pytest.approx(50e-6 + step4.N_SAMPLES * 1e-6)
    assert re.search(r"^\.param level=0\.25$", deck, re.M) and re.search(r"^VSIG sig 0 dc \{level\}$", deck, re.M)
    assert sorted(step4.LEVELS.values()) == [-0.25, 0.25]
    config = (ROOT / "signoff" / "beglif4.toml").read_text()
    assert 'name = "step"\ncommand = "python3 -m benches.step4"' in config
