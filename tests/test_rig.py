"""benches/rig.py: a block deck put at the corner keeps its circuit and drops its own model lines."""
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))

import rig  # noqa: E402

HEAD = ".include header.spice\n.include cells.spice"


def test_block_deck_at_the_corner_drops_its_own_models_and_cells():
    text = rig.at_corner("ota_supply.sp", HEAD)
    lines = text.splitlines()
    assert lines[0].startswith("* Beglif OTA supply sensitivity") and lines[1:3] == HEAD.splitlines()
    low = [line.strip().lower() for line in lines[3:]]
    assert not any(line.startswith((".lib", ".temp", ".include", ".param vdd")) for line in low)
    assert ".param acs=1" in low and "print e1_re e1_im e2_re e2_im" in low and low[-1] == ".end"


def test_control_replaces_the_decks_own():
    text = rig.at_corner("ota_ac.sp", HEAD, control=".control\nop\n.endc\n.end")
    assert text.count(".control") == 1 and "meas ac dc_gain_db" not in text
    assert text.rstrip().endswith(".control\nop\n.endc\n.end")
    assert "X1 inp inn outp outn" in text
