"""layout/balance.py: the halves of each matched pair, found by their nets, within 2 %."""
import os
import subprocess
import sys

import pytest

from layout import balance as bl

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASE = os.path.join(ROOT, "tests", "cases", "balance.spice")
# one half 2.1 % and 1.9 % above the other, and below it
LIMIT_CASES = [(1.021, True), (1.019, False), (1 / 1.021, True), (1 / 1.019, False)]


def lines(*edits):
    text = open(CASE).read()
    for old, new in edits:
        assert old in text, old
        text = text.replace(old, new)
    return text.splitlines()


def test_known_answers():
    devices, caps = bl.read(lines())
    # drain on d in one finger and on s in the other; the dummy on fn is no part of the pair
    assert bl.drain(devices, "sg13_hv_nmos", "fn", "tail")[:3] == pytest.approx((5e-12, 22e-6, 2))
    assert bl.drain(devices, "sg13_hv_nmos", "fp", "tail")[:3] == pytest.approx((5e-12, 22e-6, 2))
    assert bl.drain(devices, "sg13_hv_nmos", "fp", "tail")[3] == "inn"
    assert bl.drain(devices, "sg13_hv_pmos", "fn", "vdd")[:3] == pytest.approx((12e-12, 60e-6, 2))
    # found by drain and source: the tail cascode shares the NMOS cascodes' gate, not their nets
    assert bl.drain(devices, "sg13_hv_nmos", "outp", "sp")[:3] == pytest.approx((3.4e-12, 20.68e-6, 1))
    assert bl.drain(devices, "sg13_hv_nmos", "outp", "sp")[3] == "vbnc"
    assert bl.drain(devices, "sg13_hv_nmos", "sp", "vss")[:3] == pytest.approx((0.95e-12, 5.38e-6, 1))
    assert caps["fn"] == pytest.approx(10e-15) and caps["fp"] == pytest.approx(10e-15)
    assert caps["rap_t"] == pytest.approx(10e-15) and caps["inp"] == pytest.approx(5e-15)
    out, bad = bl.check(lines())
    assert bad == []
    assert any(row.startswith("input pair") and "inp: fn" in row and "5.00 p" in row and "0.00 %" in row
               for row in out)
    assert bl.diff(1.021, 1.0) == pytest.approx(2.1) and bl.diff(1.0, 1.021) == pytest.approx(2.1)


@pytest.mark.parametrize("factor, fails", LIMIT_CASES)
def test_drain_area_limit_either_half(factor, fails):
    # B's fold source against A's 12 p, larger and smaller
    _, bad = bl.check(lines(("ad=12p pd=60u", f"ad={12 * factor:.6f}p pd=60u")))
    assert bool(bad) == fails
    if fails:
        assert bad[0].startswith("fold sources: drain area")


@pytest.mark.parametrize("factor, fails", LIMIT_CASES)
def test_capacitance_limit_either_net(factor, fails):
    for old, new in (("Cw7 outn vss 2e-14", f"Cw7 outn vss {20 * factor:.6f}f"),
                     ("Cw8 outp vss 2e-14", f"Cw8 outp vss {20 * factor:.6f}f")):
        _, bad = bl.check(lines((old, new)))
        assert bool(bad) == fails
        if fails:
            assert bad[0].startswith("outn / outp")


def test_perimeter_limit():
    _, bad = bl.check(lines(("ad=12p pd=60u", "ad=12p pd=61.3u")))
    assert bad and "drain perimeter" in bad[0]


def test_missing_device_or_net_fails():
    _, bad = bl.check(lines(("X9 outp vbpc fp vdd", "X9 outp vbpc fx vdd")))
    assert bad == ["PMOS cascodes: no device between outp and fp"]
    _, bad = bl.check(lines(("Cw18 rbp_b vss 1e-14\n", "")))
    assert bad == ["no capacitor on rbp_b"]


def test_garbled_netlist_fails(tmp_path):
    with pytest.raises(bl.BalanceError, match="cannot read the value '3.4q'"):
        bl.check(lines(("fn vdd sg13_hv_pmos ad=3.4p", "fn vdd sg13_hv_pmos ad=3.4q")))
    with pytest.raises(bl.BalanceError, match="X13 has no ad"):
        bl.check(lines(("ad=0.95p pd=5.38u as=1.7p", "pd=5.38u as=1.7p")))
    with pytest.raises(bl.BalanceError, match="capacitor with 2 fields"):
        bl.check(lines(("Cw9 sn vss 5e-15", "Cw9 sn vss")))
    with pytest.raises(bl.BalanceError, match="no subcircuit"):
        bl.check(["* nothing"])
    bad = tmp_path / "bad.spice"
    bad.write_text("\n".join(lines(("Cw3 fp vdd 1e-15", "Cw3 fp vdd 1e-15x"))))
    r = subprocess.run([sys.executable, os.path.join(ROOT, "layout", "balance.py"), str(bad)],
                       capture_output=True, text=True)
    assert r.returncode == 1 and "cannot read the value '1e-15x'" in r.stdout


def test_command_prints_table_and_fails_on_imbalance(tmp_path):
    r = subprocess.run([sys.executable, os.path.join(ROOT, "layout", "balance.py"), CASE],
                       capture_output=True, text=True)
    assert r.returncode == 0 and "balance: pass" in r.stdout and "CMFB sinks" in r.stdout
    off = tmp_path / "off.spice"
    off.write_text("\n".join(lines(("Cw5 inp vss 3e-15", "Cw5 inp vss 3.2e-15"))))
    r = subprocess.run([sys.executable, os.path.join(ROOT, "layout", "balance.py"), str(off)],
                       capture_output=True, text=True)
    assert r.returncode == 1 and "FAIL inp / inn" in r.stdout and "balance: FAIL" in r.stdout
    r = subprocess.run([sys.executable, os.path.join(ROOT, "layout", "balance.py"), str(tmp_path / "none")],
                       capture_output=True, text=True)
    assert r.returncode == 1 and "FAIL" in r.stdout
