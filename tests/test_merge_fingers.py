"""layout/merge_fingers.py: parallel fingers become one instance, areas kept on their nets."""
import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
from layout import merge_fingers as mf

CASE = os.path.join(ROOT, "tests", "cases", "fingers.spice")


def _devices(lines):
    out = {}
    for line in lines:
        t = line.split()
        if len(t) > 5 and t[5].startswith("sg13_hv"):
            out[t[0]] = (t[1:5], dict(x.split("=", 1) for x in t[6:]))
    return out


def test_three_fingers_one_turned_round_merge_with_areas_on_their_nets():
    dev = _devices(mf.merge(open(CASE).read().splitlines()))
    nets, p = dev["X0"]
    assert nets == ["a", "g", "b", "vss"]
    assert p["w"] == "15u" and p["ng"] == "3" and p["l"] == "1u"
    # drain a: 1p + 4p (X1's source sits on a) + 1p; source b: 2p + 3p + 2p
    assert float(p["ad"]) == pytest.approx(6e-12) and float(p["as"]) == pytest.approx(7e-12)
    assert float(p["pd"]) == pytest.approx(18e-6) and float(p["ps"]) == pytest.approx(20e-6)
    assert p["pre_layout"] == "0"


def test_other_gate_stays_apart_and_the_dummies_go():
    lines = mf.merge(open(CASE).read().splitlines())
    dev = _devices(lines)
    assert sorted(dev) == ["X0", "X3"]
    assert dev["X3"][0] == ["a", "h", "b", "vss"] and dev["X3"][1]["ng"] == "1"
    assert "C0 a vss 1.5e-15" in lines and lines[-1] == ".ends fold"


def test_garbled_value_and_missing_subcircuit_fail(tmp_path):
    bad = tmp_path / "bad.spice"
    bad.write_text(open(CASE).read().replace("w=5u l=1u pre_layout=0\nX1", "w=5q l=1u pre_layout=0\nX1"))
    with pytest.raises(SystemExit, match="cannot read the value '5q'"):
        mf.main(str(bad), str(tmp_path / "out.spice"))
    empty = tmp_path / "empty.spice"
    empty.write_text("* nothing\n")
    r = subprocess.run([sys.executable, os.path.join(ROOT, "layout", "merge_fingers.py"), str(empty),
                        str(tmp_path / "o.spice")], capture_output=True, text=True)
    assert r.returncode != 0 and "holds no subcircuit" in r.stderr
