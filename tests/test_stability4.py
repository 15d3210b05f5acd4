"""The stability bench on the fourth-order cascade beglif4 (benches/stability.py): its eight loops found on the
flat cascade (spice/, the schematic OTA), each break on its own OTA alone, a missing or garbled OTA stopping
the bench, the figure names against the cascade's rows; and the settling run of beglif.frozen (its window,
and the drift between two settle times).
"""
import copy
import tomllib
from pathlib import Path

import numpy as np
import pytest

from beglif import frozen, rig
from beglif.netlist import flatten
from beglif.raw import Raw
from benches import settle_drift as sd
from benches import stability as st

ROOT = Path(__file__).resolve().parents[1]
CELLS = [ROOT / "spice" / f"{c}.spice" for c in ("tgate", "clkgen", "ota", "bias", "prefilter")]
CASCADE = st.TOPS["beglif4"]


@pytest.fixture(scope="module")
def cascade():
    return flatten([*CELLS, *(ROOT / "spice" / f for f in CASCADE.files)], "beglif4")


def gates(flat) -> dict[str, str]:
    """Each MOS leaf's gate net, as the flat netlist writes it."""
    mos = {m.name for m in flat.mos}
    return {lf.name: lf.nets[1] for lf in flat.leaves if lf.name in mos}


# ---------------------------------------------------------------- the cascade's loops

EXPECTED = {
    # loop: (return nets of the break points, with their sign)
    "a1": [("xdut.xbqa.s1p", "xdut.brkp", 1), ("xdut.xbqa.s1n", "xdut.brkn", -1)],
    "a2": [("xdut.xbqa.s2p", "xdut.brkp", 1), ("xdut.xbqa.s2n", "xdut.brkn", -1)],
    "b1": [("xdut.xbqb.s1p", "xdut.brkp", 1), ("xdut.xbqb.s1n", "xdut.brkn", -1)],
    "b2": [("xdut.xbqb.s2p", "xdut.brkp", 1), ("xdut.xbqb.s2n", "xdut.brkn", -1)],
    "cm_a1": [("xdut.xbqa.xota1.cmc", "xdut.brkc", 1)],
    "cm_a2": [("xdut.xbqa.xota2.cmc", "xdut.brkc", 1)],
    "cm_b1": [("xdut.xbqb.xota1.cmc", "xdut.brkc", 1)],
    "cm_b2": [("xdut.xbqb.xota2.cmc", "xdut.brkc", 1)],
}


def test_the_cascade_has_four_otas_in_eight_loops():
    assert CASCADE.loops is st.LOOPS4 and CASCADE.chip == "chip4"
    otas = {ota for ota, _ in st.LOOPS4.values()}
    assert otas == {"xdut.xbqa.xota1", "xdut.xbqa.xota2", "xdut.xbqb.xota1", "xdut.xbqb.xota2"}
    for ota in otas:
        assert sorted(kind for o, kind in st.LOOPS4.values() if o == ota) == ["cm", "dm"]
    assert st.TOPS["beglif"].loops is st.LOOPS and st.TOPS["beglif"].chip == "chip"
    assert st.TOPS["beglif"].t_settle == frozen.T_SETTLE


@pytest.mark.parametrize("loop", list(EXPECTED))
def test_each_loop_breaks_its_own_ota_alone(cascade, loop):
    ota, kind = st.LOOPS4[loop]
    before = gates(cascade)
    cut, points = st.broken(cascade, loop, st.LOOPS4)
    assert points == EXPECTED[loop]
    assert st.cm_gate_fault(cascade, loop, st.LOOPS4) is None
    after = gates(cut)
    moved = {name for name in before if before[name] != after[name]}
    # the input pair (two devices) or the two CMFB sinks, all inside this OTA
    assert len(moved) == 2 and all(name.startswith(ota + ".") for name in moved)
    brk = {"dm": {"xdut.brkp", "xdut.brkn"}, "cm": {"xdut.brkc"}}[kind]
    assert {after[name] for name in moved} == brk
    # the gates moved are those that sat on the return nets, and the netlist given is left as it was
    assert {before[name] for name in moved} == {ret for ret, _, _ in points}
    assert gates(cascade) == before


def test_the_differential_break_moves_the_p_gate_to_brkp(cascade):
    cut, _ = st.broken(cascade, "b1", st.LOOPS4)
    g = gates(cut)
    assert g["xdut.xbqb.xota1.xmip"] == "xdut.brkp" and g["xdut.xbqb.xota1.xmin"] == "xdut.brkn"
    assert g["xdut.xbqa.xota1.xmip"] == "xdut.xbqa.s1p"                    # stage A's OTA1 untouched


@pytest.mark.parametrize("ota", ["xdut.xbqa.xota1", "xdut.xbqa.xota2", "xdut.xbqb.xota1", "xdut.xbqb.xota2"])
def test_a_missing_ota_stops_the_bench(cascade, ota):
    flat = copy.deepcopy(cascade)
    flat.mos = [m for m in flat.mos if not m.name.startswith(ota + ".")]
    for loop, (o, kind) in st.LOOPS4.items():
        if o == ota:
            with pytest.raises(SystemExit, match=f"of {ota} are not in the netlist"):
                st.broken(flat, loop, st.LOOPS4)
        else:
            st.broken(flat, loop, st.LOOPS4)                                   # the other OTAs are found


def test_a_garbled_pair_stops_the_bench(cascade):
    flat = copy.deepcopy(cascade)
    pair = next(m for m in flat.mos if m.name == "xdut.xbqb.xota2.xmin")
    pair.s = pair.d = "xdut.xbqb.xota2.tailx"                               # off the tail
    with pytest.raises(SystemExit, match="input pair of xdut.xbqb.xota2"):
        st.broken(flat, "b2", st.LOOPS4)


def test_a_sink_off_the_cmfb_node_is_a_failing_loop(cascade):
    flat = copy.deepcopy(cascade)
    sink = next(m for m in flat.mos if m.name == "xdut.xbqa.xota2.xmsp")
    sink.g = "xdut.vbn"
    why = st.cm_gate_fault(flat, "cm_a2", st.LOOPS4)
    assert why is not None and "xdut.xbqa.xota2.xmsp on xdut.vbn" in why
    assert st.cm_gate_fault(flat, "cm_a1", st.LOOPS4) is None


def test_the_figures_are_the_rows_of_the_cascade():
    rows = tomllib.loads((ROOT / "signoff" / "beglif4.limits.toml").read_text())["spec"]
    wanted = {r["figure"] for r in rows if r["figure"].startswith("stability.pm_")}
    printed = {f"stability.pm_{loop}_{ph}_deg" for loop, (_, kind) in st.LOOPS4.items() if kind == "dm"
               for ph in frozen.PHASES}
    printed |= {f"stability.pm_{loop}_deg" for loop, (_, kind) in st.LOOPS4.items() if kind == "cm"}
    assert wanted == printed and len(wanted) == 12


@pytest.mark.parametrize("argv", [["beglif5"], ["beglif4", "beglif"], [""]])
def test_an_unknown_top_is_refused(argv, capsys):
    assert st.main(argv) == 2
    assert "usage" in capsys.readouterr().err


@pytest.mark.parametrize("argv", [["beglif4", "40", "30"], ["beglif4", "30"], ["thirty", "40"]])
def test_settle_drift_refuses_bad_times(argv, capsys):
    assert sd.main(list(argv)) == 2
    assert "usage" in capsys.readouterr().err


# ---------------------------------------------------------------- the settling run

def _settle(monkeypatch, times, chip="chip"):
    """settled_at with ngspice replaced: every net reads v = t (s) plus 1 V on net b, so each value is its
    own sample time. Returns the values and the deck's tran line."""
    decks = []

    def fake_run(deck_for_step, folder, name):
        decks.append(deck_for_step("1n"))
        return "", "1n", []

    t = np.linspace(0, 60e-6, 600_001)
    raw = Raw("Transient Analysis", ["time", "v(a)", "v(b)"], ["time", "voltage", "voltage"],
              {"time": t, "v(a)": t, "v(b)": t + 1.0})
    monkeypatch.setattr(frozen, "run_transient", fake_run)
    monkeypatch.setattr(frozen, "read_raw", lambda path: raw)
    monkeypatch.setattr(frozen, "dut_nets", lambda flat: ["a", "b"])
    values = frozen.settled_at(Path("."), "* head", None, 3.3, times, chip)
    tran = [line for line in decks[0].splitlines() if line.startswith("tran ")]
    return values, tran, decks[0]


def test_beglif_settles_for_30_us_read_late_in_each_phase(monkeypatch):
    values, tran, _ = _settle(monkeypatch, (frozen.T_SETTLE,))
    assert tran == [f"tran 5n {30e-6 + 1.47e-6 + 0.02e-6} {30e-6 + 0.97e-6 - 0.05e-6} 1n uic"]
    assert values[30e-6]["p1"]["a"] == pytest.approx(30.97e-6, abs=1e-12)
    assert values[30e-6]["p2"]["a"] == pytest.approx(31.47e-6, abs=1e-12)
    assert values[30e-6]["p2"]["b"] == pytest.approx(1 + 31.47e-6, abs=1e-12)


def test_settled_values_is_settled_at_one_time(monkeypatch):
    calls = []
    monkeypatch.setattr(frozen, "settled_at", lambda *a, **k: calls.append((a, k)) or {35e-6: "x"})
    assert frozen.settled_values(Path("."), "* head", None, 3.3, chip="chip4", t_settle=35e-6) == "x"
    assert calls[0][0][4] == (35e-6,) and calls[0][0][5] == "chip4"


@pytest.mark.parametrize("times", [(30e-6, 40e-6), (40e-6, 30e-6)])
def test_two_settle_times_on_one_run(monkeypatch, times):
    values, tran, deck = _settle(monkeypatch, times, chip="chip4")
    assert tran == [f"tran 5n {40e-6 + 1.47e-6 + 0.02e-6} {30e-6 + 0.97e-6 - 0.05e-6} 1n uic"]
    assert deck.splitlines().count(rig.harness("chip4")) == 1 and rig.harness("chip") not in deck.splitlines()
    assert values[40e-6]["p1"]["a"] == pytest.approx(40.97e-6, abs=1e-12)
    assert values[30e-6]["p2"]["a"] == pytest.approx(31.47e-6, abs=1e-12)


# ---------------------------------------------------------------- drift between two settle times

EARLY = {"p1": {"a": 1.000, "b": 2.000}, "p2": {"a": 1.100, "b": 2.100}}


@pytest.mark.parametrize("where", [("p1", "a"), ("p1", "b"), ("p2", "a"), ("p2", "b")])
@pytest.mark.parametrize("sign", [1, -1])
def test_drift_is_the_largest_move_at_its_net(where, sign):
    late = {ph: {n: v + sign * 0.0004 for n, v in nets.items()} for ph, nets in EARLY.items()}
    late[where[0]][where[1]] = EARLY[where[0]][where[1]] + sign * 0.0021
    d, ph, net = frozen.settle_drift(EARLY, late)
    assert d == pytest.approx(0.0021, abs=1e-12) and (ph, net) == where
    assert frozen.settle_drift(late, EARLY) == (pytest.approx(0.0021, abs=1e-12), *where)


@pytest.mark.parametrize("late, says", [
    ({"p1": EARLY["p1"]}, "phases"),
    ({"p1": EARLY["p1"], "p2": {"a": 1.1}}, "nets differ"),
    ({"p1": EARLY["p1"], "p2": {"a": 1.1, "b": 2.1, "c": 0.0}}, "nets differ"),
    ({"p1": EARLY["p1"], "p2": {"a": 1.1, "b": float("nan")}}, "not finite"),
])
def test_drift_with_a_missing_or_garbled_value_fails(late, says):
    with pytest.raises(frozen.OpError, match=says):
        frozen.settle_drift(EARLY, late)
    with pytest.raises(frozen.OpError):
        frozen.settle_drift({}, {})
