"""beglif.rig: the harness around the IP, taken by part; a block deck put at the corner keeps its circuit and
drops its own model lines."""
import re

import pytest

from beglif import rig

HEAD = ".include header.spice\n.include cells.spice"


def test_block_deck_at_the_corner_drops_its_own_models_and_cells():
    text = rig.at_corner("ota_ac.sp", HEAD)
    lines = text.splitlines()
    assert lines[0].startswith("* Beglif OTA open-loop AC") and lines[1:3] == HEAD.splitlines()
    low = [line.strip().lower() for line in lines[3:]]
    assert not any(line.startswith((".lib", ".temp", ".include", ".param vdd")) for line in low)
    assert ".param vod=0" in low and "meas ac dc_gain_db" in " ".join(low) and low[-1] == ".end"


def test_control_replaces_the_decks_own():
    text = rig.at_corner("ota_ac.sp", HEAD, control=".control\nop\n.endc\n.end")
    assert text.count(".control") == 1 and "meas ac dc_gain_db" not in text
    assert text.rstrip().endswith(".control\nop\n.endc\n.end")
    assert "X1 inp inn outp outn" in text


def _parts(text):
    return re.findall(r"^\.lib\s+\S*benches/harness\.spice\s+(\w+)\s*$", text, re.M)


def test_every_part_the_benches_take_is_in_the_harness_once():
    harness = rig.HARNESS.read_text()
    defined = re.findall(r"^\.lib\s+(\w+)\s*$", harness, re.M)
    assert defined == re.findall(r"^\.endl\s+(\w+)\s*$", harness, re.M) and len(set(defined)) == len(defined)
    assert not re.search(r"^[^*.\s]", harness.split(".lib ", 1)[0], re.M)     # no line outside a part
    running, frozen = rig.sources(), rig.sources(clk_level="3.3")
    assert _parts(running) == ["cells", "supplies", "clock", "logic", "chip", "adc"]
    assert _parts(frozen) == ["cells", "supplies", "logic", "chip", "adc"] and "VCLK clks 0 3.3" in frozen
    for name in ("response", "thd", "psrr", "startup"):
        taken = _parts((rig.BENCHES / f"{name}.sp").read_text())
        assert taken[0] == "cells" and taken[-2:] == ["chip", "adc"] and set(taken) <= set(defined), name


def test_the_fixture_is_inlined_in_place():
    text = rig.at_corner("ota_ac.sp", HEAD)
    order = ["Iref iref 0 10u", "Rref iref 0 10meg", "Xb iref", "Vp1 p1", "X1 inp inn", "Lfbp outn fbp",
             "Vfbn inn fbn", "Vacn acn", "Cacp acp inp", "Lcm cmd x1.cmc", "CLn outn 0 3p", ".control"]
    at = [text.index("\n" + line) for line in order]
    assert at == sorted(at) and "$ROOT" not in text and not re.search(r"^\.include .*benches/", text, re.M)


def test_a_missing_fixture_file_fails():
    with pytest.raises(rig.RigError, match="nothing.spice"):
        rig.inline_fixtures("* title\n.include $ROOT/benches/ota_fixture/nothing.spice\n.end\n")


def test_both_ota_decks_take_the_fixture_and_copy_none_of_it():
    parts = sorted(p.name for p in (rig.BENCHES / "ota_fixture").glob("*.spice"))
    assert parts == ["bias.spice", "feedback.spice", "load.spice"]
    shared = {line for p in parts for line in (rig.BENCHES / "ota_fixture" / p).read_text().splitlines()
              if line.strip() and not line.startswith("*")}
    for deck in ("ota_ac.sp", "ota_mismatch.sp"):
        text = (rig.BENCHES / deck).read_text()
        taken = re.findall(r"^\.include \$ROOT/benches/ota_fixture/(\S+)$", text, re.M)
        assert taken == ["bias.spice", "feedback.spice", "load.spice"], deck
        assert not shared & set(text.splitlines()), deck
