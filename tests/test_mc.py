"""Known answers for the mismatch table (benches/mc.py) on run folders written here."""
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
from beglif.figures import FigureError
from benches import mc


def _run(out, bench, name, post, seed=None, ota="extracted by the project"):
    d = out / "spec" / bench / name
    d.mkdir(parents=True)
    if post is not None:
        (d / "post.log").write_text(post)
    if seed is not None:
        (d / "run.sp").write_text(f"* run at tt\n.lib x mos_tt_mismatch\n.option seed={seed} \n.temp 27\n")
    (d / "cells.spice").write_text(f"* The cells of bench {bench}\n* ota, {ota}\n* ota\n.subckt ota a b\n.ends\n")


def _startup(settle, dm, own=None, settle_own=17.5):
    own = dm if own is None else own
    return (f"settle_us = {settle}\nfinal_dm_v = {dm}\nfinal_cm_v = 1.65\nsettle_own_us = {settle_own}\n"
            f"own_final_v = {own}\n")


def _response(hi, lo, dc=-0.02, g20=-3.01):
    return (f"dc_gain_db = {dc}\ngain_20k_db = {g20}\ngain_100k_db = -27.9\npower_mw = 1.5\n"
            f"out_hi_v = {hi}\nout_lo_v = {lo}\n")


def test_offset_is_the_mean_of_the_two_dc_outputs():
    f = mc.bench_figures("response", _response(0.251, -0.247))
    assert f["offset_mv"] == pytest.approx(2.0)
    assert mc.bench_figures("response", _response(0.247, -0.251))["offset_mv"] == pytest.approx(-2.0)
    assert f["dc_gain_db"] == -0.02 and f["gain_20k_db"] == -3.01


@pytest.mark.parametrize("text", ["settle_us = 18.2\n", "settle_us = 18.2\nfinal_dm_v = abc\n",
                                  "settle_us = inf\nfinal_dm_v = 0.1\n", ""])
def test_a_missing_or_garbled_figure_fails(text):
    with pytest.raises(FigureError):
        mc.bench_figures("startup", text)


def test_seed_is_read_from_the_deck():
    assert mc.seed_of(".lib a b\n.option seed=4 \n") == 4
    with pytest.raises(mc.McError):
        mc.seed_of(".lib a b\n")


SETTLE, FINAL, OFFSET = (c for c in mc.COLUMNS
                          if (c.bench, c.name) in (("startup", "settle_us"), ("startup", "final_dm_v"),
                                                   ("response", "offset_mv")))


@pytest.mark.parametrize("values", [[18.0, 30.0], [30.0, 18.0]])
def test_worst_settle_is_the_longest_in_either_order(values):
    assert mc.worst(SETTLE, values) == 30.0


@pytest.mark.parametrize("values", [[0.0997, 0.0952], [0.0952, 0.0997], [0.1002, 0.1048], [0.1048, 0.1002]])
def test_worst_final_is_nearest_an_edge_in_either_order(values):
    assert mc.worst(FINAL, values) in (0.0952, 0.1048)


@pytest.mark.parametrize("values", [[1.0, -3.0], [-3.0, 1.0]])
def test_worst_offset_is_the_largest_magnitude_in_either_order(values):
    assert mc.worst(OFFSET, values) == -3.0


def _tree(out, settle2=30.0):
    _run(out, "startup", "tt", _startup(18.2, 0.0997))
    _run(out, "startup", "tt_sample_1", _startup(18.0, 0.0995), seed=1)
    _run(out, "startup", "tt_sample_2", _startup(settle2, 0.0990), seed=2)


def test_table_records_each_seed_and_marks_a_miss(tmp_path, capsys):
    _tree(tmp_path, settle2=55.0)
    assert mc.main([str(tmp_path), "--samples", "2", "--benches", "startup"]) == 0
    text = (tmp_path / "table.md").read_text()
    assert "| sample_1 | 1 | 18 | 0.0995 | 17.5 |" in text
    assert "| sample_2 | 2 | **55** | 0.099 | 17.5 |" in text
    assert "| worst sample | | 55 | 0.099 | 17.5 |" in text
    assert "| mean | | 36.5 | 0.09925 | 17.5 |" in text
    assert "| seeds within the row | | 1 of 2 | 2 of 2 | 2 of 2 |" in text
    assert "the OTA extracted" in text


def test_a_missing_run_fails_the_table(tmp_path):
    _tree(tmp_path)
    (tmp_path / "spec" / "startup" / "tt_sample_2" / "post.log").unlink()
    assert mc.main([str(tmp_path), "--samples", "2", "--benches", "startup"]) == 1
    assert "tt_sample_2" in (tmp_path / "table.md").read_text()


def test_a_bench_that_was_not_run_fails(tmp_path):
    _tree(tmp_path)
    assert mc.main([str(tmp_path), "--samples", "2", "--benches", "startup response"]) == 1


def test_seeds_that_differ_between_benches_fail(tmp_path):
    _tree(tmp_path)
    _run(tmp_path, "response", "tt", _response(0.25, -0.25))
    _run(tmp_path, "response", "tt_sample_1", _response(0.25, -0.25), seed=1)
    _run(tmp_path, "response", "tt_sample_2", _response(0.25, -0.25), seed=3)
    assert mc.main([str(tmp_path), "--samples", "2"]) == 1


def test_command_bench_runs_are_read_from_command_log_and_header(tmp_path):
    """benches/deck.py runs leave command.log (the figures) and header.spice (the seed)."""
    for bench, text in (("startup", _startup(19.5, 0.0964)), ("response", _response(0.251, -0.247))):
        for name, seed in (("tt", None), ("tt_sample_1", 1)):
            d = tmp_path / "spec" / bench / name
            d.mkdir(parents=True)
            (d / "command.log").write_text("startup_note: the run with a 10n maximum step stopped\n" + text)
            (d / "cells.spice").write_text("* ota, extracted by the project\n")
            if seed is not None:
                (d / "header.spice").write_text(f"* tt\n.lib x mos_tt_mismatch\n.option seed={seed} \n.temp 27\n")
    figures, seeds, errors = mc.collect(tmp_path, ["startup", "response"], 1)
    assert errors == []
    assert seeds == {"tt_sample_1": 1}
    assert figures["tt_sample_1"]["settle_us"] == 19.5 and figures["tt_sample_1"]["offset_mv"] == pytest.approx(2.0)


@pytest.mark.parametrize("offset_mv, expected", [(-12.0, 0.1), (12.0, 0.076)])
def test_final_less_offset_takes_the_response_run_of_the_same_seed(tmp_path, offset_mv, expected):
    # own final value 0.088 V; the offset from the response run's DC outputs (+-0.25 V) of the same seed:
    # -12 mV leaves 0.1 V (met), +12 mV leaves 0.076 V (missed; a sign error would read 0.1 and pass)
    for name, seed in (("tt", None), ("tt_sample_1", 1), ("tt_sample_2", 2)):
        _run(tmp_path, "startup", name, _startup(55.0, 0.0881, own=0.088), seed=seed)
        o = offset_mv * 1e-3 if name == "tt_sample_1" else 0.0
        _run(tmp_path, "response", name, _response(0.25 + o, -0.25 + o), seed=seed)
    figures, _, errors = mc.collect(tmp_path, ["startup", "response"], 2)
    assert errors == []
    assert figures["tt_sample_1"]["final_less_offset_v"] == pytest.approx(expected)
    assert figures["tt_sample_2"]["final_less_offset_v"] == pytest.approx(0.088)
    assert mc.main([str(tmp_path), "--samples", "2"]) == 0
    text = (tmp_path / "table.md").read_text()
    col = next(c for c in mc.COLUMNS if c.name == "final_less_offset_v")
    assert mc.met(col, expected) == (offset_mv < 0)


def test_stats_mean_and_sigma_known_answer():
    m, sd = mc.stats([50.0, 54.0, 58.0])
    assert m == pytest.approx(54.0) and sd == pytest.approx(4.0)
    with pytest.raises(mc.McError):
        mc.stats([50.0])


def test_psrr_runs_have_no_nominal_and_count_both_limits(tmp_path):
    # seeds at 44, 52 and 63 dB: 2 of 3 meet 45 dB, 1 of 3 meets 60 dB
    for k, db in enumerate((44.0, 63.0, 52.0), start=1):
        d = tmp_path / "spec" / "psrr" / f"ss_cold_sample_{20000 + k}"
        d.mkdir(parents=True)
        (d / "command.log").write_text(f"psrr_db = {db}\nripple_out_uv = 1.0\n")
        (d / "header.spice").write_text(f"* ss_cold sample {k}\n.option seed={20000 + k} \n")
        (d / "cells.spice").write_text("* ota, extracted by the project\n")
    assert mc.main([str(tmp_path), "--samples", "3", "--benches", "psrr", "--corner", "ss_cold", "--seed", "2"]) == 0
    text = (tmp_path / "table.md").read_text()
    assert "nominal (no mismatch)" not in text
    assert "| sample_20001 | 20001 | **44** |" in text and "| sample_20002 | 20002 | 63 |" in text
    assert "| worst sample | | 44 |" in text and "| mean | | 53 |" in text
    assert "| seeds within the row | | 2 of 3 |" in text
    assert "psrr_db: 1 of 3 seeds at or above 60 (psrr_stretch)." in text
    assert "--seed 2" in text
    assert "Command: `signoff sim signoff/beglif.toml psrr --corner ss_cold" in text


def test_runs_of_both_netlists_fail(tmp_path):
    _tree(tmp_path)
    cells = tmp_path / "spec" / "startup" / "tt_sample_2" / "cells.spice"
    cells.write_text("* ota\n.subckt ota a b\n.ends\n")
    assert mc.main([str(tmp_path), "--samples", "2", "--benches", "startup"]) == 1


def test_schematic_runs_need_the_flag_and_name_it(tmp_path):
    for name, seed in (("tt", None), ("tt_sample_1", 1), ("tt_sample_2", 2)):
        _run(tmp_path, "startup", name, _startup(18.0, 0.0995), seed=seed, ota="ota")
    assert mc.main([str(tmp_path), "--samples", "2", "--benches", "startup"]) == 1
    assert mc.main([str(tmp_path), "--samples", "2", "--benches", "startup", "--schematic"]) == 0
    text = (tmp_path / "table.md").read_text()
    assert "--samples 2 --schematic -j 2" in text and "transistors, schematic" in text


def _offset(d, offset_mv, e1_uv, e2_uv, share_mv):
    d.mkdir(parents=True)
    (d / "command.log").write_text(
        f"offset_mv = {offset_mv}\nfit_residual_uv = 0.4\nota1_offset_uv = {e1_uv}\nota1_fit_residual_uv = 0.1\n"
        f"ota2_offset_uv = {e2_uv}\nota2_fit_residual_uv = 0.1\nota1_share_mv = {share_mv}\n"
        f"rest_mv = {offset_mv - share_mv}\n")
    seed = int(d.name.rsplit("_", 1)[1])
    (d / "header.spice").write_text(f"* ss_cold sample {seed}\n.option seed={seed} \n")
    (d / "cells.spice").write_text("* ota, extracted by the project\n")


def _offset_tree(out, corner="ss_cold"):
    # offsets 1, -3 and 5 mV: mean 1, sigma 4, 3 sigma 12
    for k, (o, e1, e2) in enumerate(((1.0, 400.0, -20.0), (-3.0, -1600.0, 35.0), (5.0, 2300.0, 10.0)), start=1):
        _offset(out / "spec" / "offset" / f"{corner}_sample_{20000 + k}", o, e1, e2, 2 * e1 * 1e-3)


def test_offset_table_gives_mean_sigma_and_3_sigma(tmp_path):
    _offset_tree(tmp_path)
    assert mc.main([str(tmp_path), "--samples", "3", "--benches", "offset", "--corner", "ss_cold", "--seed", "2"]) == 0
    text = (tmp_path / "table.md").read_text()
    assert "| run | seed | offset_mv | ota1_offset_uv | ota2_offset_uv | ota1_share_mv | rest_mv |" in text
    assert "nominal (no mismatch)" not in text
    assert "| sample_20002 | 20002 | -3 | -1600 | 35 | -3.2 | 0.2 |" in text
    assert "| worst sample | | 5 | 2300 | 35 | 4.6 | 0.4 |" in text
    assert "| mean | | 1 | 366.7 | 8.333 | 0.7333 | 0.2667 |" in text
    assert "| sigma | | 4 | 1950 | 27.54 | 3.9 |" in text
    assert "| 3 sigma | | 12 | 5851 | 82.61 | 11.7 |" in text
    # the offset bench stands in the records configuration, not in signoff/
    assert "Command: `signoff sim benches/records.toml offset --corner ss_cold --samples 3 --seed 2 -j 2" in text


def test_a_missing_offset_run_fails_the_target(tmp_path):
    _offset_tree(tmp_path)
    (tmp_path / "spec" / "offset" / "ss_cold_sample_20003" / "command.log").unlink()
    assert mc.main([str(tmp_path), "--samples", "3", "--benches", "offset", "--corner", "ss_cold", "--seed", "2"]) == 1
    text = (tmp_path / "table.md").read_text()
    assert "offset ss_cold_sample_20003" in text and "| sample_20003 |  | failed |" in text
    # a garbled figure fails it too
    log = tmp_path / "spec" / "offset" / "ss_cold_sample_20002" / "command.log"
    log.write_text(log.read_text().replace("ota2_offset_uv = 35.0", "ota2_offset_uv = nan"))
    assert mc.main([str(tmp_path), "--samples", "3", "--benches", "offset", "--corner", "ss_cold", "--seed", "2"]) == 1
    assert "ss_cold_sample_20002" in (tmp_path / "table.md").read_text().split("could not be read")[1]


def test_benches_of_two_configurations_fail(tmp_path):
    assert mc.config_of(["offset"]) == "benches/records.toml"
    assert mc.config_of(["startup", "response"]) == "signoff/beglif.toml"
    with pytest.raises(mc.McError):
        mc.config_of(["psrr", "offset"])
    assert mc.main([str(tmp_path), "--samples", "3", "--benches", "psrr offset", "--corner", "ss_cold"]) == 1
