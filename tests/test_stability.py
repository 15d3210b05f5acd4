"""Known answers for the stability bench (benches/stability.py): Tian's loop gain, the phase margin,
the pick of the worse phase, the break points, and the frozen-phase .op check.

Loops are analytic, on the bench's own sweep (25 points a decade from 10 kHz to 2 GHz).
"""
import os

import numpy as np
import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
from beglif import frozen
from beglif.netlist import flatten
from beglif.raw import Raw
from benches import stability as st

CASE = os.path.join(ROOT, "tests", "cases", "ota_loops.spice")
DECADES = np.log10(st.AC_STOP / st.AC_START)
F = np.logspace(np.log10(st.AC_START), np.log10(st.AC_STOP), int(round(DECADES * st.AC_PER_DECADE)) + 1)


def one_pole(f, a0, p):
    return a0 / (1 + 1j * f / p)


def two_pole(f, a0, p1, p2):
    return a0 / ((1 + 1j * f / p1) * (1 + 1j * f / p2))


# ---------------------------------------------------------------- loop_gain (Tian)
#
# One side of the break: the return side is a source -T0 v(amp) behind zs, the amplifier side loads the
# break with zl. The loop's true gain is T = T0 zl / (zs + zl). With the bench's sources
#   voltage (v.brk from return to amplifier side, ac u):  v(amp) = -u / (1 + T0 + zs/zl), v(ret) = v(amp) + u
#   current (i.brk from ground into the amplifier side, ac u):  v = u / (1/zl + (1 + T0)/zs),
#                                       i(v.brk) = -(1 + T0) v / zs   (return -> amplifier)

def _raws(f, t0, zs, zl, points):
    vdata, idata = {}, {}
    for k, (ret, amp, u) in enumerate(points):
        v_amp = -u / (1 + t0 + zs / zl)
        vdata[f"v({ret})"], vdata[f"v({amp})"] = v_amp + u, v_amp
        vdata[f"v.xdut.vbrk{k}#branch"] = v_amp / zl
        v = u / (1 / zl + (1 + t0) / zs)
        idata[f"v({ret})"], idata[f"v({amp})"] = v, v
        idata[f"v.xdut.vbrk{k}#branch"] = -(1 + t0) * v / zs
    out = []
    for data in (vdata, idata):
        data = {"frequency": f.astype(complex), **{k: np.asarray(x, complex) for k, x in data.items()}}
        out.append(Raw("AC Analysis", list(data), ["frequency"] + ["voltage"] * (len(data) - 1), data,
                       complex=True))
    return out


@pytest.mark.parametrize("points", [
    [("xdut.xbq.xota1.cmc", "xdut.brkc", 1)],                                       # common-mode loop
    [("xdut.xbq.s1p", "xdut.brkp", 1), ("xdut.xbq.s1n", "xdut.brkn", -1)],           # differential loop
])
@pytest.mark.parametrize("zs, zl", [(1e3, 1e5), (1e4, 1e4), (1e-6, 1e12)])
def test_loop_gain_of_a_one_sided_loop(points, zs, zl):
    t0 = one_pole(F, 3000.0, 2e3)
    raw_v, raw_i = _raws(F, t0, zs, zl, points)
    t = st.loop_gain(raw_v, raw_i, points)
    np.testing.assert_allclose(t, t0 * zl / (zs + zl), rtol=1e-9)


def test_loop_gain_of_an_ideal_break_is_the_voltage_return_ratio():
    # zs -> 0, zl -> infinity: Tv = T, Ti grows without bound, and Tian's T is Tv
    points = [("xdut.xbq.xota1.cmc", "xdut.brkc", 1)]
    t0 = one_pole(F, 3000.0, 2e3)
    raw_v, raw_i = _raws(F, t0, 1e-9, 1e15, points)
    np.testing.assert_allclose(-raw_v["v(xdut.xbq.xota1.cmc)"] / raw_v["v(xdut.brkc)"], t0, rtol=1e-9)
    np.testing.assert_allclose(st.loop_gain(raw_v, raw_i, points), t0, rtol=1e-9)


# ---------------------------------------------------------------- phase_margin

def test_one_pole_loop_has_90_degrees():
    a0, p = 3000.0, 2e3
    pm, fc = st.phase_margin(F, one_pole(F, a0, p))
    root = np.sqrt(a0**2 - 1)                       # |T(fc)| = 1
    assert fc == pytest.approx(p * root, rel=2e-3)
    assert pm == pytest.approx(180 - np.degrees(np.arctan(root)), abs=0.05)
    assert pm == pytest.approx(90.0, abs=0.05)


@pytest.mark.parametrize("p2", [3e6, 8e6, 20e6])
def test_two_pole_loop_reads_its_closed_form_margin(p2):
    a0, p1 = 3000.0, 2e3
    # |T|^2 = 1: (1 + u/p1^2)(1 + u/p2^2) = a0^2 with u = fc^2
    qa, qb, qc = 1 / (p1 * p2) ** 2, 1 / p1**2 + 1 / p2**2, 1 - a0**2
    fc = np.sqrt((-qb + np.sqrt(qb**2 - 4 * qa * qc)) / (2 * qa))
    pm_exact = 180 - np.degrees(np.arctan(fc / p1) + np.arctan(fc / p2))
    pm, f_unity = st.phase_margin(F, two_pole(F, a0, p1, p2))
    assert f_unity == pytest.approx(fc, rel=2e-3)
    assert pm == pytest.approx(pm_exact, abs=0.1)


def test_two_pole_margin_is_the_known_57_7_degrees():
    # 3000 / ((1 + s/p1)(1 + s/p2)), p1 = 2 kHz, p2 = 8 MHz: fc = 5.068 MHz, 180 - 89.977 - 32.356 deg
    pm, fc = st.phase_margin(F, two_pole(F, 3000.0, 2e3, 8e6))
    assert fc == pytest.approx(5.0684e6, rel=2e-3)
    assert pm == pytest.approx(57.666, abs=0.1)


def test_wrong_sign_loop_fails():
    t = -one_pole(F, 3000.0, 2e3)                  # positive feedback: reads about 270 deg if accepted
    with pytest.raises(st.LoopError, match="not negative feedback"):
        st.phase_margin(F, t)


def test_loop_past_minus_180_at_the_sweep_start_fails():
    t = 1e6 / (1 + 1j * F / 1e3) ** 3              # -252 deg at 10 kHz: principal +108 deg
    with pytest.raises(st.LoopError, match="not negative feedback"):
        st.phase_margin(F, t)


def test_loop_with_no_crossing_fails():
    t = one_pole(F, 3000.0, 2e3)
    band = F <= 1e6                                 # |T| = 6 at 1 MHz
    with pytest.raises(st.LoopError, match="never falls"):
        st.phase_margin(F[band], t[band])


def test_loop_below_unity_at_the_sweep_start_fails():
    with pytest.raises(st.LoopError, match="sweep start"):
        st.phase_margin(F, one_pole(F, 0.5, 2e3))


def test_unstable_loop_fails():
    # three poles: arg T passes -180 deg before |T| falls through 1
    t = 3000.0 / ((1 + 1j * F / 2e3) * (1 + 1j * F / 1e6) ** 2)
    with pytest.raises(st.LoopError, match="outside 0 to 180"):
        st.phase_margin(F, t)


def _resonant(f):
    """A one-pole loop with a resonance past its first crossing: |T| falls through 1, rises, falls again."""
    w = 1j * np.asarray(f) / 30e6
    return one_pole(f, 3000.0, 2e3) * (w**2 + w / 0.5 + 1) / (w**2 + w / 3.0 + 1)


def test_worst_crossing_is_taken_not_the_first():
    from scipy.optimize import brentq
    # the crossings and their margins, found on a fine grid: 110.4 deg at 6.59 MHz, 126.5 deg at
    # 25.2 MHz, 68.8 deg at 32.5 MHz
    fine = np.logspace(np.log10(F[0]), np.log10(F[-1]), 200_000)
    lm = np.log(np.abs(_resonant(fine)))
    ks = np.nonzero((lm[:-1] >= 0) != (lm[1:] >= 0))[0]
    assert len(ks) == 3
    roots = [brentq(lambda x: np.log(np.abs(_resonant(x))), fine[k], fine[k + 1]) for k in ks]
    phase = np.degrees(np.unwrap(np.angle(_resonant(fine))))
    margins = [180 + np.interp(r, fine, phase) for r in roots]
    assert margins[0] - margins[2] > 40 and margins[1] > margins[0]
    # on the bench's grid of 25 points a decade the resonance reads within 1 deg
    pm, fc = st.phase_margin(F, _resonant(F))
    assert pm == pytest.approx(margins[2], abs=1.0)
    assert fc == pytest.approx(roots[2], rel=0.01)


# ---------------------------------------------------------------- worse of the two phases

@pytest.mark.parametrize("order", [("p1", "p2"), ("p2", "p1")])
def test_worse_phase_picks_the_lower_margin_in_both_orders(order):
    for low, high in (("p1", "p2"), ("p2", "p1")):
        values = {low: (71.5, 3e6), high: (96.0, 1e6)}
        margins = {ph: values[ph] for ph in order}
        assert st.worse_phase(margins) == (low, 71.5, 3e6)


def test_worse_phase_of_nothing_fails():
    with pytest.raises(st.LoopError):
        st.worse_phase({})


# ---------------------------------------------------------------- break points

def test_common_mode_break_moves_every_gate_on_cmc():
    flat = flatten([CASE], "beglif")
    cut, points = st.broken(flat, "cm1")
    assert points == [("xdut.xbq.xota1.cmc", "xdut.brkc", 1)]
    gates = {leaf.name: leaf.nets[1] for leaf in cut.leaves}
    assert gates["xdut.xbq.xota1.xmsn"] == gates["xdut.xbq.xota1.xmsp"] == "xdut.brkc"
    assert gates["xdut.xbq.xota2.xmsn"] == "xdut.xbq.xota2.cmc"          # the other OTA is untouched
    assert {leaf.name: leaf.nets[1] for leaf in flat.leaves}["xdut.xbq.xota1.xmsn"] == "xdut.xbq.xota1.cmc"


def test_differential_break_drives_the_pair_with_opposite_signs():
    cut, points = st.broken(flatten([CASE], "beglif"), "ota2")
    assert points == [("xdut.xbq.v1n", "xdut.brkp", 1), ("xdut.xbq.v1p", "xdut.brkn", -1)]


def test_no_gate_on_the_cmfb_net_fails():
    """Sinks on another net (the planted fault cmfb_open): the loop is reported broken, and the break
    still finds the sinks, so the bench prints a failing figure instead of stopping."""
    flat = flatten([CASE], "beglif_open")
    why = st.cm_gate_fault(flat, "cm1")
    assert why is not None and "not on the CMFB node xdut.xbq.xota1.cmc" in why
    _, points = st.broken(flat, "cm1")
    assert points == [("vbn", "xdut.brkc", 1)]


def test_sound_cm_loop_has_no_gate_fault():
    flat = flatten([CASE], "beglif")
    assert st.cm_gate_fault(flat, "cm1") is None
    assert st.cm_gate_fault(flat, "ota1") is None


@pytest.mark.parametrize("gone", ["xota1.xmsp", "xota1.xmsn"])
def test_a_sink_missing_from_the_netlist_stops_the_bench(gone):
    flat = flatten([CASE], "beglif")
    flat.mos = [m for m in flat.mos if not m.name.endswith(gone)]
    with pytest.raises(SystemExit, match="CMFB sinks of xdut.xbq.xota1 are not in the netlist"):
        st.cm_gate_fault(flat, "cm1")


def test_pair_missing_from_the_netlist_stops_the_bench():
    flat = flatten([CASE], "beglif")
    flat.mos = [m for m in flat.mos if not m.name.endswith("xota2.xmin")]
    with pytest.raises(SystemExit, match="input pair of xdut.xbq.xota2"):
        st.broken(flat, "ota2")


def test_extracted_ota_breaks_every_finger_found_by_its_nets():
    """Renamed devices, fingers, source and drain either way round, a shorted dummy on the bulk."""
    flat = flatten([CASE], "beglif_ext")
    assert st.cm_gate_fault(flat, "cm1") is None
    cut, points = st.broken(flat, "cm1")
    assert points == [("xdut.xbq.xota1.cmc", "xdut.brkc", 1)]
    gates = {leaf.name: leaf.nets[1] for leaf in cut.leaves}
    assert [n for n in ("x7", "x8", "x9") if gates[f"xdut.xbq.xota1.{n}"] == "xdut.brkc"] == ["x7", "x8", "x9"]
    assert gates["xdut.xbq.xota1.x10"] == "vss" and gates["xdut.xbq.xota1.x5"] == "vbn"
    cut, points = st.broken(flat, "ota1")
    assert points == [("xdut.xbq.s1p", "xdut.brkp", 1), ("xdut.xbq.s1n", "xdut.brkn", -1)]
    gates = {leaf.name: leaf.nets[1] for leaf in cut.leaves}
    assert gates["xdut.xbq.xota1.x0"] == gates["xdut.xbq.xota1.x1"] == "xdut.brkp"
    assert gates["xdut.xbq.xota1.x2"] == gates["xdut.xbq.xota1.x3"] == "xdut.brkn"


# ---------------------------------------------------------------- frozen-phase .op against the transient

def _op(values):
    data = {"v-sweep": np.zeros(1), **{f"v({n})": np.array([v]) for n, v in values.items()}}
    return Raw("Operating Point", list(data), ["voltage"] * len(data), data)


HELD = {"xdut.xbq.xota1.tail": 0.40, "xdut.bias.vbn": 0.85,
        "voutp": 1.65, "xdut.xbq.s1p": 1.65, "xdut.xclk.x1.mid": 2.0}     # last three: not checked


def test_op_within_20_mv_passes_and_unchecked_nets_are_ignored():
    op = _op({**HELD, "xdut.xbq.xota1.tail": 0.415, "voutp": 0.2, "xdut.xbq.s1p": 0.0,
              "xdut.xclk.x1.mid": 0.0})
    assert frozen.op_check(op, HELD, "p1 ota1") == pytest.approx(0.015, abs=1e-12)


@pytest.mark.parametrize("off", [{"xdut.xbq.xota1.tail": 0.425, "xdut.bias.vbn": 0.855},
                                 {"xdut.xbq.xota1.tail": 0.405, "xdut.bias.vbn": 0.875}])
def test_op_beyond_20_mv_fails_at_the_worse_net(off):
    op = _op({**HELD, **off})
    bad = max(off, key=lambda n: abs(off[n] - HELD[n]))
    with pytest.raises(frozen.OpError, match=f"25.0 mV at {bad}") as e:
        frozen.op_check(op, HELD, "p2 cm1")
    assert e.value.error_v == pytest.approx(0.025, abs=1e-12)


def test_op_with_a_missing_or_nan_net_fails():
    with pytest.raises(frozen.OpError, match="missing") as e:
        frozen.op_check(_op({"xdut.xbq.xota1.tail": 0.40}), HELD, "p1 ota1")
    assert e.value.error_v is None
    with pytest.raises(frozen.OpError, match="not finite"):
        frozen.op_check(_op({**HELD, "xdut.bias.vbn": float("nan")}), HELD, "p1 ota1")
    with pytest.raises(frozen.OpError, match="no checked net"):
        frozen.op_check(_op(HELD), {"voutp": 1.65}, "p1 ota1")


def test_garbled_sweep_fails():
    t = one_pole(F, 3000.0, 2e3)
    with pytest.raises(st.LoopError, match="not finite"):
        st.phase_margin(F, np.where(F > 1e6, np.nan, t))
    with pytest.raises(st.LoopError, match="equal"):
        st.phase_margin(F[:-1], t)
    with pytest.raises(st.LoopError, match="rising"):
        st.phase_margin(F[::-1], t)


# ---------------------------------------------------------------- the filter's state written by wrnodev

STATE = """* Intermediate Transient Solution
* Circuit: * beglif psrr
* Recorded at simulation time: 4.9971e-05
.ic v(vdd) = 3.30333
.ic v(xdut.xbq.xota1.tail) = 0.656177
.ic v(xdut.xbq.s1p) = 1.21034
.ic v(voutp) = 1.6502
"""


def test_state_file_reads_each_net_at_its_time():
    got = frozen.state_values(STATE, ["voutp", "xdut.xbq.s1p", "xdut.xbq.xota1.tail"], 49.97e-6, 49.99e-6)
    assert got == {"voutp": 1.6502, "xdut.xbq.s1p": 1.21034, "xdut.xbq.xota1.tail": 0.656177}
    assert list(got) == ["voutp", "xdut.xbq.s1p", "xdut.xbq.xota1.tail"]


@pytest.mark.parametrize("t_from, t_to", [(49.98e-6, 50.0e-6), (49.90e-6, 49.96e-6), (50.47e-6, 50.49e-6)])
def test_state_file_recorded_at_another_time_fails(t_from, t_to):
    with pytest.raises(frozen.OpError, match="outside"):
        frozen.state_values(STATE, ["voutp"], t_from, t_to)


@pytest.mark.parametrize("text, says", [
    (STATE.replace("* Recorded at simulation time: 4.9971e-05\n", ""), "no simulation time"),
    (STATE + "* Recorded at simulation time: 5.0471e-05\n", "second time"),
    (STATE + ".ic v(voutp) = 1.6\n", "twice"),
    (STATE + ".ic v(voutn) = nan\n", "voutn = nan"),
    (STATE + ".ic voutn = 1.6\n", "unread"),
    (STATE.replace("= 0.656177", "= 0,656"), "unread"),
    ("", "no simulation time"),
    (STATE.replace("4.9971e-05", "4.99.71e-05"), "unread"),
])
def test_garbled_state_file_fails(text, says):
    with pytest.raises(frozen.OpError, match=says):
        frozen.state_values(text, ["voutp"], 49.97e-6, 49.99e-6)


def test_state_file_missing_a_net_fails():
    with pytest.raises(frozen.OpError, match="1 nets missing, e.g. voutn"):
        frozen.state_values(STATE, ["voutp", "voutn"], 49.97e-6, 49.99e-6)
