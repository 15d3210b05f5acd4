"""Known answers for the crossings script (benches/crossings.py): its readings, its decks and its judging."""
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
from benches import crossings as cx

MODELS = Path("/kit/models")
SS_HOT_M20 = next(c for c in cx.CROSSINGS if c.name == "ss_hot_iref_m20")
FF_HOT = next(c for c in cx.CROSSINGS if c.name == "ff_hot_3v0")


def test_deck_at_a_crossing_takes_the_header_and_iref():
    deck = ("Title line\n.lib cornerMOShv.lib mos_tt\n.lib cornerRES.lib res_typ\n.temp 27\n.param vdd=3.3\n"
            ".param vod=0\n.include ../spice/ota.spice\nIref iref 0 10u\n.end\n")
    text = cx.at_crossing(deck, SS_HOT_M20, MODELS, ROOT / "benches", iref=True)
    lines = text.splitlines()
    assert lines[0] == "Title line"
    assert [ln for ln in lines if ln.startswith(".lib")] == [
        ".lib /kit/models/cornerMOShv.lib mos_ss", ".lib /kit/models/cornerRES.lib res_wcs",
        ".lib /kit/models/cornerCAP.lib cap_wcs"]
    assert [ln for ln in lines if ln.startswith((".temp", ".param"))] == [".temp 125", ".param vdd=3", ".param vod=0"]
    assert f".include {ROOT / 'spice' / 'ota.spice'}" in lines
    assert "Iref iref 0 8e-06" in lines and "Iref iref 0 10u" not in lines


def test_deck_without_its_iref_line_fails():
    with pytest.raises(cx.CrossingError, match="Iref"):
        cx.at_crossing("Title\nIref iref 0 12u\n.end\n", SS_HOT_M20, MODELS, ROOT / "benches", iref=True)


def test_every_block_deck_goes_to_a_crossing():
    for bench in cx.BENCHES:
        text = bench.text(FF_HOT, MODELS)
        libs = [ln.split()[-1] for ln in text.splitlines() if ln.lower().startswith(".lib")]
        assert libs == ["mos_ff", "res_bcs", "cap_bcs"] and "mos_ff" in text and "res_bcs" in text and ".temp 125" in text
        assert ".param vdd=3\n" in text and "mos_tt" not in text and ".include ../" not in text


def test_runs_carry_iref_only_on_the_ota_benches():
    todo = cx.runs(cx.CROSSINGS)
    iref_runs = [(c.name, b.name) for c, b in todo if c.iref != cx.IREF]
    assert len(iref_runs) == 8 and {b for _, b in iref_runs} == {"ota_ac", "ota_settle"}
    assert {c.iref for c, _ in todo} == {8e-6, 10e-6, 12e-6}
    assert len(todo) == 6 * 5 + 8


CLK = {"gap_12_ns": 9.0, "gap_21_ns": 6.0, "span_12_ns": 15.0, "span_21_ns": 24.0, "dly_1_ns": 5.0,
       "dly_1b_ns": 4.0, "dly_2_ns": 6.0, "dly_2b_ns": 7.0, "phs_rise_after_p2_ns": 0.6,
       "phs_fall_before_p2_ns": 9.0, "skew_max_ns": 0.1, "i_vdd_ua": 10.0}


def _swapped(d, a, b):
    e = dict(d)
    e[a], e[b] = d[b], d[a]
    return e


@pytest.mark.parametrize("raw", [CLK, _swapped(_swapped(_swapped(CLK, "gap_12_ns", "gap_21_ns"), "span_12_ns",
                                                                "span_21_ns"), "dly_1b_ns", "dly_2b_ns")])
def test_clkgen_picks_the_worst_edge_in_either_order(raw):
    f = cx.clkgen_figures(raw)
    assert f["gap_min_ns"] == pytest.approx(6.0)
    assert f["span_max_ns"] == pytest.approx(24.0)
    assert f["dly_min_ns"] == pytest.approx(4.0)
    assert f["phs_inside_ns"] == pytest.approx(0.6)
    assert f["i_vdd_ua"] == pytest.approx(10.0)


def test_clkgen_budgets_catch_a_short_gap_and_a_wide_span():
    clk = next(b for b in cx.BENCHES if b.name == "clkgen")
    assert cx.judge(clk, cx.clkgen_figures(CLK)) == []
    bad = dict(CLK, gap_21_ns=4.9, span_12_ns=25.1)
    assert [b.figure for b, _ in cx.judge(clk, cx.clkgen_figures(bad))] == ["gap_min_ns", "span_max_ns"]


def test_clkgen_deck_gets_its_cells_and_the_crossings_models(tmp_path):
    clk = next(b for b in cx.BENCHES if b.name == "clkgen")
    text = clk.text(cx.CROSSINGS[0], tmp_path)
    assert text.count("spice/tgate.spice") == 1 and text.count("spice/clkgen.spice") == 1
    assert text.splitlines()[0].startswith("Beglif clkgen") and f"{tmp_path}/cornerMOShv.lib" in text


def test_judge_needs_every_budgeted_figure():
    with pytest.raises(cx.CrossingError, match="gbw|dc_gain"):
        cx.judge(next(b for b in cx.BENCHES if b.name == "ota_ac"), {"gbw_mhz": 30.0})


def test_prefilter_reads_kohm_and_khz_and_catches_a_reversed_leg():
    f = cx.prefilter_figures({"f_pole_hz": 7.96e5, "rleg_ohm": 3.0e3, "droop_20k_db": 0.003})
    assert f == {"f_pole_khz": pytest.approx(796.0), "r_in_kohm": pytest.approx(4.0), "droop_20k_db": 0.003}
    with pytest.raises(cx.CrossingError, match="sign"):
        cx.prefilter_figures({"f_pole_hz": 7.96e5, "rleg_ohm": -3.0e3, "droop_20k_db": 0.003})


@pytest.mark.parametrize("value, met", [(299.9, False), (300.0, True), (999.9, True), (1000.1, False),
                                        (float("nan"), False)])
def test_a_two_sided_budget(value, met):
    assert cx.Budget("f_pole_khz", 300.0, 1000.0, "").met(value) is met


OTA_AC = next(b for b in cx.BENCHES if b.name == "ota_ac")
OTA_FIG = {"dc_gain_db": 76.0, "dc_gain_swing_db": 75.0, "gbw_mhz": 33.0, "pm_deg": 85.0, "i_ota_ua": 245.0,
           "i_bias_ua": 48.0}


@pytest.mark.parametrize("iref, missed", [(12e-6, []), (10e-6, ["i_ota_ua"]), (8e-6, ["i_ota_ua", "i_bias_ua"])])
def test_current_budgets_scale_with_iref(iref, missed):
    # 245 uA against 230 uA x iref/10 uA: 276 at 12 uA (met), 230 at 10 uA and 184 at 8 uA (missed); the bias's
    # 48 uA against 50 x iref/10 uA: 40 at 8 uA (missed). The gain budgets do not scale.
    assert [b.figure for b, _ in cx.judge(OTA_AC, OTA_FIG, iref)] == missed


def test_scaled_budget_text_names_the_crossings_limit():
    b = next(b for b in OTA_AC.budgets if b.figure == "i_ota_ua")
    assert b.text(12e-6) == "<= 276" and b.text() == "<= 230 at 10 uA, x iref/10 uA"
    assert b.limits(8e-6) == (None, pytest.approx(184.0))
    gain = next(b for b in OTA_AC.budgets if b.figure == "dc_gain_db")
    assert gain.limits(12e-6) == (70.0, None)


def test_each_run_says_when_it_starts_and_ends(tmp_path, monkeypatch, capsys):
    tgate = next(b for b in cx.BENCHES if b.name == "tgate")

    def ngspice(text, folder, name, timeout_s):
        assert "started" in capsys.readouterr().out.splitlines()[-1]     # said before the run
        return "ron_max = 1500\nron_vcm = 1200\n"

    monkeypatch.setattr(cx, "run_ngspice", ngspice)
    result = cx.simulate(cx.CROSSINGS[0], tgate, tmp_path, MODELS)
    assert result.figures == {"ron_max_kohm": 1.5, "ron_vcm_kohm": 1.2}
    assert capsys.readouterr().out.split()[2:] == ["tt", "tgate", "ended", "(figures", "read)", "after", "0", "s"]

    monkeypatch.setattr(cx, "run_ngspice", lambda *a, **k: "ron_vcm = 1200\n")
    assert cx.simulate(cx.CROSSINGS[0], tgate, tmp_path, MODELS).error
    assert "tt tgate ended (failed)" in capsys.readouterr().out
