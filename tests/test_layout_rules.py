"""LU.b and wide-metal spacing, measured by layout/rules.py on small GDS cases."""

import importlib.util
import math
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("layout_rules", ROOT / "layout" / "rules.py")
rules = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(rules)

# A 1 um x 1 um substrate tie at the origin
TIE = [("Activ", (0, 0, 1, 1)), ("pSD", (-0.2, -0.2, 1.2, 1.2))]


def gds(tmp_path, shapes, name="case.gds", top="TOP"):
    """Write [(layer name, (x0, y0, x1, y1) um)] into one top cell, in the order given."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(top)
    for layer, box in shapes:
        cell.shapes(layout.layer(*rules.LAYERS[layer])).insert(db.DBox(*box))
    path = tmp_path / name
    layout.write(str(path))
    return path


def result(path, rule):
    return {r[0]: r[1:] for r in rules.run(path)}[rule]


def number(text, before):
    """The number in text just ahead of `before`."""
    return float(text.split(before)[0].split()[-1])


def pair(layer, width, space, run, x=0.0):
    """Two lines `width` wide side by side, `space` apart over `run`."""
    return [(layer, (x, 0, x + width, run)), (layer, (x + width + space, 0, x + 2 * width + space, run))]


# LU.b

def test_nplus_15um_from_the_tie_passes_25um_fails(tmp_path):
    ok, summary, bad = result(gds(tmp_path, TIE + [("Activ", (16, 0, 17, 1))]), "LU.b")
    assert ok and number(summary, "um") == pytest.approx(16.0, abs=0.1)   # its far edge
    ok, summary, bad = result(gds(tmp_path, TIE + [("Activ", (26, 0, 27, 1))]), "LU.b")
    assert not ok and len(bad) == 1
    assert "(26,0;27,1)" in bad[0] and number(bad[0], "um from") == pytest.approx(26.0, abs=0.1)


def test_lu_b_distance_is_euclidean_to_the_far_corner(tmp_path):
    # The far corner (13, 13) to the tie corner (1, 1): 12 * sqrt(2), not 12 (square) or 24 (Manhattan).
    ok, summary, _ = result(gds(tmp_path, TIE + [("Activ", (12, 12, 13, 13))]), "LU.b")
    assert ok and number(summary, "um") == pytest.approx(12 * math.sqrt(2), abs=0.1)


def test_long_nplus_strip_fails_by_its_far_end(tmp_path):
    # Its near end is 5 um from the tie, its far end 35 um: any portion must be within 20 um.
    ok, _, bad = result(gds(tmp_path, TIE + [("Activ", (-35, 0, -5, 1))]), "LU.b")
    assert not ok and number(bad[0], "um from") == pytest.approx(35.0, abs=0.1)


@pytest.mark.parametrize("far_first", [True, False])
def test_lu_b_order_does_not_matter(tmp_path, far_first):
    near, far = ("Activ", (11, 0, 12, 1)), ("Activ", (0, 30, 1, 31))
    shapes = [far, near] + TIE if far_first else TIE + [near, far]
    ok, summary, bad = result(gds(tmp_path, shapes), "LU.b")
    assert not ok and len(bad) == 1 and "(0,30;1,31)" in bad[0]
    assert number(summary, "um") == pytest.approx(30.0, abs=0.1)
    # Both within 20 um, the worst picked whichever comes first
    shapes = [("Activ", (16, 0, 17, 1)), near] if far_first else [near, ("Activ", (16, 0, 17, 1))]
    ok, summary, _ = result(gds(tmp_path, shapes + TIE), "LU.b")
    assert ok and number(summary, "um") == pytest.approx(16.0, abs=0.1)


def test_nwell_active_is_neither_nplus_nor_tie(tmp_path):
    in_nwell = [("Activ", (40, 0, 41, 1)), ("NWell", (38, -2, 43, 3))]
    ok, summary, _ = result(gds(tmp_path, TIE + in_nwell), "LU.b")
    assert ok and summary.startswith("0 N+")
    tie_in_nwell = [("NWell", (-2, -2, 3, 3)), ("Activ", (10, 0, 11, 1))]
    ok, summary, _ = result(gds(tmp_path, TIE + tie_in_nwell), "LU.b")
    assert not ok and "no substrate tie" in summary


def test_lu_b_fails_without_activ_or_without_a_tie(tmp_path):
    ok, summary, _ = result(gds(tmp_path, pair("Metal2", 0.5, 0.3, 2)), "LU.b")
    assert not ok and "no Activ" in summary
    ok, summary, _ = result(gds(tmp_path, [("Activ", (0, 0, 1, 1))]), "LU.b")
    assert not ok and "no substrate tie" in summary


# Wide-metal spacing

def test_wide_metal2_pair_at_0_22_fails_at_0_25_passes(tmp_path):
    ok, summary, bad = result(gds(tmp_path, pair("Metal2", 0.5, 0.22, 2)), "M2.e")
    assert not ok and len(bad) == 1 and number(bad[0], "um at") == pytest.approx(0.22, abs=0.005)
    ok, summary, _ = result(gds(tmp_path, pair("Metal2", 0.5, 0.25, 2)), "M2.e")
    assert ok and number(summary, "um") == pytest.approx(0.25, abs=0.005)


def test_wide_beside_narrow_fails(tmp_path):
    shapes = [("Metal3", (0, 0, 0.5, 2)), ("Metal3", (0.72, 0, 0.97, 2))]
    ok, _, bad = result(gds(tmp_path, shapes), "M3.e")
    assert not ok and len(bad) == 1


def test_short_run_and_narrow_lines_are_not_this_rule(tmp_path):
    assert result(gds(tmp_path, pair("Metal2", 0.5, 0.22, 0.8)), "M2.e")[0]    # run 0.8 um
    assert result(gds(tmp_path, pair("Metal2", 0.25, 0.21, 5)), "M2.e")[0]    # 0.25 um wide
    assert result(gds(tmp_path, pair("Metal1", 0.3, 0.2, 5)), "M1.e")[0]      # exactly 0.3 um
    assert not result(gds(tmp_path, pair("Metal1", 0.35, 0.2, 5)), "M1.e")[0]


def test_very_wide_pair_needs_0_6(tmp_path):
    res = {r[0]: r[1:] for r in rules.run(gds(tmp_path, pair("Metal4", 12, 0.3, 12)))}
    assert res["M4.e"][0] and not res["M4.f"][0]
    assert number(res["M4.f"][2][0], "um at") == pytest.approx(0.3, abs=0.005)
    assert result(gds(tmp_path, pair("Metal4", 12, 0.65, 12)), "M4.f")[0]
    assert result(gds(tmp_path, pair("Metal4", 12, 0.3, 9)), "M4.f")[0]       # run 9 um


def test_topmetal2_wide_rule_and_inductor(tmp_path):
    assert not result(gds(tmp_path, pair("TopMetal2", 6, 4, 60)), "TM2.bR")[0]
    assert result(gds(tmp_path, pair("TopMetal2", 6, 5.5, 60)), "TM2.bR")[0]
    assert result(gds(tmp_path, pair("TopMetal2", 6, 4, 60) + [("IND", (-1, -1, 18, 61))]), "TM2.bR")[0]


@pytest.mark.parametrize("bad_first", [True, False])
def test_wide_space_order_does_not_matter(tmp_path, bad_first):
    bad, good = pair("Metal5", 0.5, 0.22, 2), pair("Metal5", 0.5, 0.3, 2, x=5)
    ok, _, found = result(gds(tmp_path, bad + good if bad_first else good + bad), "M5.e")
    assert not ok and len(found) == 1 and number(found[0], "um at") == pytest.approx(0.22, abs=0.005)
    # Both pass; the closest is picked whichever comes first
    near = pair("Metal5", 0.5, 0.25, 2, x=10)
    ok, summary, _ = result(gds(tmp_path, near + good if bad_first else good + near), "M5.e")
    assert ok and number(summary, "um") == pytest.approx(0.25, abs=0.005)


def test_no_metal_at_all_fails_every_spacing_rule(tmp_path):
    res = rules.run(gds(tmp_path, TIE + [("Activ", (5, 0, 6, 1))]))
    assert res[0][:2] == ("LU.b", True)
    assert all(not ok and "no metal" in summary for _, ok, summary, _ in res[1:])


# Input

def test_missing_or_garbled_gds_fails(tmp_path, capsys):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"not a stream" * 20)
    for path in (tmp_path / "missing.gds", garbled):
        with pytest.raises(rules.RuleError, match="cannot read"):
            rules.run(path)
        assert rules.main([str(path)]) != 0
        assert "FAIL: cannot read" in capsys.readouterr().out


def test_top_cell_must_be_single_or_named(tmp_path):
    path = gds(tmp_path, TIE + pair("Metal2", 0.5, 0.3, 2))
    layout = db.Layout()
    layout.read(str(path))
    layout.create_cell("OTHER")
    layout.write(str(path))
    with pytest.raises(rules.RuleError, match="2 top cells"):
        rules.run(path)
    with pytest.raises(rules.RuleError, match="no cell nokit"):
        rules.run(path, "nokit")
    assert all(ok for _, ok, _, _ in rules.run(path, "TOP"))


def test_cli_prints_a_line_per_rule(tmp_path):
    path = gds(tmp_path, TIE + [("Activ", (5, 0, 6, 1))] + pair("Metal2", 0.5, 0.22, 2))
    out = subprocess.run([sys.executable, str(ROOT / "layout" / "rules.py"), str(path)],
                         capture_output=True, text=True)
    lines = out.stdout.splitlines()
    assert out.returncode == 1
    assert lines[0].startswith("rule LU.b: pass (1 N+ regions, worst distance 5.0")
    assert "rule M2.e: FAIL" in out.stdout and "rule M1.e: pass (no Metal1)" in out.stdout
    assert sum(line.startswith("rule ") for line in lines) == 1 + len(rules.WIDE)
