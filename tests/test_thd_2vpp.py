"""Known answers for the 2 Vpp headroom run: the thd deck and its post script at amp=1 (benches/thd.sp,
benches/thd.py), its record (benches/thd_2vpp.py) and its place outside CI.

Synthetic records are written as the deck writes them (wrdata: each vector beside its own time column): the
ADC's two inputs, phs (falling at k + 0.5 us), V1's two sides, VCM and the filter's two outputs.
"""
import glob
import importlib
import os
import re
import subprocess
import sys
import tomllib

import numpy as np
import pytest

from benches import deck

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")

VDD = 3.3
STEP = 5e-9
F = 10e3
T_END = 135e-6


def _record(path, a1=0.96, a2=0.0, a3=0.0, v1=(1.0, 1.0), out=(0.5, 0.5), early=0.0, t_end=T_END, vectors=8):
    """Write thd.dat: the ADC samples a1 sin + a2 sin(2.) + a3 sin(3.); V1 and the outputs swing
    v1 / 2 and out a side about VCM (their peaks, as given); `early` adds an excursion before the window."""
    t = np.arange(int(round(t_end / STEP)) + 1) * STEP
    w = 2 * np.pi * F * t
    d = a1 * np.sin(w) + a2 * np.sin(2 * w + 0.4) + a3 * np.sin(3 * w - 1.1)
    phs = np.where(np.arange(len(t)) % 200 < 100, VDD, 0.0)
    vcm = np.full_like(t, VDD / 2)
    bump = early * (t < 20e-6)
    cols = [vcm + d / 2, vcm - d / 2, phs, vcm + v1[0] / 2 * np.sin(w) + bump, vcm - v1[1] / 2 * np.sin(w), vcm,
            vcm + out[0] * np.sin(w) + bump, vcm - out[1] * np.sin(w)][:vectors]
    np.savetxt(path, np.column_stack([x for c in cols for x in (t, c)]))


@pytest.fixture
def post(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    from benches import thd_2vpp
    return importlib.reload(thd_2vpp), tmp_path


@pytest.fixture
def thd(tmp_path, monkeypatch):
    """The thd post script read for a 2 Vpp tone, as the runner calls it with amp=1."""
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    from benches import thd
    thd = importlib.reload(thd)
    return (lambda vdd: thd.figures(vdd, thd.amplitude(["amp=1"]))), tmp_path


def test_gain_is_read_against_a_2_vpp_input(thd):
    figures, d = thd
    a1, a2, a3 = 0.96, 0.96e-3, 0.48e-3
    _record(d / "thd.dat", a1=a1, a2=a2, a3=a3)
    fig = figures(VDD)
    assert fig["gain_10k_db"] == pytest.approx(-0.355, abs=1e-3)           # 20 log10(0.96 / 1.0)
    assert fig["thd_db"] == pytest.approx(-59.03, abs=0.01)                 # hypot(a2, a3) / a1


@pytest.mark.parametrize("v1, out, early", [((1.04, 1.0), (0.49, 0.47), 0.0), ((1.0, 1.04), (0.47, 0.49), 0.0),
                                            ((1.04, 1.0), (0.49, 0.47), 0.3)])
def test_swings_are_the_larger_side_in_the_window(thd, v1, out, early):
    figures, d = thd
    _record(d / "thd.dat", v1=v1, out=out, early=early)
    fig = figures(VDD)
    assert fig["v1_peak_swing_v"] == pytest.approx(0.52, abs=1e-4)
    assert fig["out_peak_swing_v"] == pytest.approx(0.49, abs=1e-4)


def test_short_missing_and_garbled_records_fail(thd):
    figures, d = thd
    with pytest.raises(SystemExit, match="missing"):
        figures(VDD)
    _record(d / "thd.dat", t_end=T_END - 10e-6)
    with pytest.raises(SystemExit, match="expected 100 samples"):
        figures(VDD)
    _record(d / "thd.dat", vectors=6)                                  # six vectors, not eight
    with pytest.raises(SystemExit, match="expected 16 columns"):
        figures(VDD)
    _record(d / "thd.dat")
    text = (d / "thd.dat").read_text().splitlines()
    text[100] = " ".join(["nan"] * 16)
    (d / "thd.dat").write_text("\n".join(text) + "\n")
    with pytest.raises(SystemExit, match="non-finite"):
        figures(VDD)


def test_script_prints_its_figures(tmp_path):
    _record(tmp_path / "thd.dat", a1=1.0, a2=2e-3)
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD=str(VDD))
    out = subprocess.run([sys.executable, "-m", "benches.thd", "amp=1"], cwd=ROOT, env=env,
                         capture_output=True, text=True, check=True).stdout
    assert [line.split(" = ")[0] for line in out.splitlines()] == list(
        ("thd_db", "gain_10k_db", "v1_peak_swing_v", "out_peak_swing_v"))
    assert out.splitlines()[0] == "thd_db = -53.979"


def test_deck_is_the_thd_deck_with_the_tone_doubled():
    text = open(os.path.join(ROOT, "benches", "thd.sp")).read()
    one, two = (deck.deck_text(text, "h", "c", ROOT, params) for params in ({}, {"amp": "1"}))
    assert one.count(".param amp=0.5\n") == 1 and one.count("? 0.5*sin(") == 1 and "{amp}" not in one
    assert two == one.replace(".param amp=0.5\n", ".param amp=1\n").replace("? 0.5*sin(", "? 1*sin(")
    with pytest.raises(deck.DeckError, match="param vod"):
        deck.deck_text(text, "h", "c", ROOT, {"vod": "1"})


SIM_SAYS = "Not a sign-off. Schematic of tgate, clkgen, bias, prefilter; runs in build/thd_2vpp/spec\n"
LOG = "thd_db = -71.234\ngain_10k_db = -0.2531\nv1_peak_swing_v = 0.5214\nout_peak_swing_v = 0.4903\n"


def _fake_run(log, returncode=0, says=SIM_SAYS):
    def run(out):
        if log is not None:
            folder = out / "spec" / "thd_2vpp" / "tt"
            folder.mkdir(parents=True)
            (folder / "command.log").write_text(log)
        return returncode, says, 600.0, 330.0
    return run


def _main(mod, tmp_path, run):
    doc = tmp_path / "thd_2vpp.md"
    code = mod.main([str(tmp_path / "run"), str(doc)], run=run, state=lambda: "working tree of commit abc1234, clean")
    return code, " ".join(doc.read_text().split())


def test_record_of_a_passing_run(post, tmp_path):
    mod, _ = post
    code, text = _main(mod, tmp_path, _fake_run(LOG))
    assert code == 0
    assert "**THD passes: -71.2 dB is below -60 dB.**" in text
    assert "| -0.253 dB |" in text and "| 0.521 V |" in text and "| 0.490 V |" in text
    assert ("V1 swings 0.521 V a side, beyond the planned 0.5 V, and the output 0.490 V, within it. THD still "
            "stays below -60 dB with the swing past the planned range.") in text
    assert "**extracted OTA**" in text and "(tgate, clkgen, bias, prefilter:" in text
    assert "--corner tt -j 1 --out" in text and "commit abc1234" in text
    assert "10.0 CPU-minutes" in text and "5.5 minutes of wall time" in text


def test_record_of_a_thd_above_the_bar_says_so_and_passes_the_target(post, tmp_path):
    mod, _ = post
    code, text = _main(mod, tmp_path, _fake_run(LOG.replace("-71.234", "-55.5")))
    assert code == 0
    assert "**THD fails: -55.5 dB is not below -60 dB.**" in text
    assert "THD does not stay below -60 dB with the swing past the planned range." in text
    assert "passes" not in text and "still stays" not in text


def test_record_starts_by_saying_it_is_generated_and_what_it_shows(post, tmp_path):
    mod, _ = post
    _, text = _main(mod, tmp_path, _fake_run(LOG))
    head = text.split("| figure |")[0]
    assert head.startswith("# Headroom: THD of a 2 Vpp differential tone Generated by `benches/thd_2vpp.py` "
                           f"(`python3 -m benches.thd_2vpp {tmp_path / 'run'} {tmp_path / 'thd_2vpp.md'}`, "
                           "run by `make thd-2vpp`)")
    assert "THD against -60 dB" in head and "planned linear range of 0.5 V a side" in head


@pytest.mark.parametrize("v1, out, said, past", [
    ("0.4990", "0.4903", "V1 swings 0.499 V a side, within the planned 0.5 V, and the output 0.490 V, within it.", False),
    ("0.4903", "0.5214", "V1 swings 0.490 V a side, within the planned 0.5 V, and the output 0.521 V, beyond it.", True),
])
def test_record_judges_each_swing_on_its_own(post, tmp_path, v1, out, said, past):
    mod, _ = post
    log = LOG.replace("v1_peak_swing_v = 0.5214", f"v1_peak_swing_v = {v1}").replace(
        "out_peak_swing_v = 0.4903", f"out_peak_swing_v = {out}")
    code, text = _main(mod, tmp_path, _fake_run(log))
    assert code == 0 and said in text
    assert ("THD still stays below -60 dB with the swing past the planned range." in text) == past


def test_the_script_says_when_the_run_starts_and_ends(post, tmp_path, capsys):
    mod, _ = post
    said = []

    def run(out):
        said.append(capsys.readouterr().out)               # what it printed before the run
        return _fake_run(LOG)(out)

    _main(mod, tmp_path, run)
    after = capsys.readouterr().out
    assert "started `signoff sim benches/records.toml thd_2vpp --corner tt -j 1 --out" in said[0]
    assert "the run ended (exit 0) after 5.5 minutes" in after and "ended" not in said[0]


def test_record_names_a_schematic_ota(post, tmp_path):
    mod, _ = post
    says = SIM_SAYS.replace("Schematic of tgate,", "Schematic of tgate, ota,")
    code, text = _main(mod, tmp_path, _fake_run(LOG, says=says))
    assert code == 0 and "**schematic OTA**" in text and "extracted OTA" not in text


@pytest.mark.parametrize("log, returncode, says, why", [
    (None, 0, SIM_SAYS, "is missing"),
    (LOG, 1, SIM_SAYS, "signoff sim exited 1"),
    (LOG.replace("out_peak_swing_v = 0.4903\n", ""), 0, SIM_SAYS, "'out_peak_swing_v' was not printed"),
    (LOG.replace("-71.234", "nan"), 0, SIM_SAYS, "'thd_db' printed as nan"),
    (LOG.replace("-71.234", "-7l.2"), 0, SIM_SAYS, "not a number"),
    (LOG, 0, "", "did not say which cells"),
])
def test_a_failed_run_is_recorded_and_fails_the_target(post, tmp_path, log, returncode, says, why):
    mod, _ = post
    code, text = _main(mod, tmp_path, _fake_run(log, returncode, says))
    assert code == 1
    assert "**The run failed: " in text and why in text and "It gave no figures." in text
    assert "THD passes" not in text


def test_the_bench_stands_outside_every_ci_configuration():
    with open(os.path.join(ROOT, "benches", "records.toml"), "rb") as f:
        records = tomllib.load(f)
    bench = {b["name"]: b for b in records["bench"]}["thd_2vpp"]
    assert bench["command"] == "python3 -m benches.deck thd amp=1"
    for path in glob.glob(os.path.join(ROOT, "signoff", "*.toml")):
        assert not re.search(r"thd_2vpp|records\.toml", open(path).read()), path
