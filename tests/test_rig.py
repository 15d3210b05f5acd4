"""beglif.rig: the harness around the IP, taken by part; a block deck put at the corner keeps its circuit and
drops its own model lines."""
import re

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
