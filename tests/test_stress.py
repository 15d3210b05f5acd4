"""Ageing law: closed forms for constant, ramped and pulsed stress on uniform and non-uniform grids, polarity,
source swap, worst pick."""

import math
from pathlib import Path

import numpy as np
import pytest

from beglif.netlist import Mos, flatten
from beglif.raw import Raw, read_raw, run_ngspice
from beglif.stress import (AgeingParams, StressError, check_period, damage_integral, log_damage_integral,
                           log_segment_integrals, shifts, worst)

P = AgeingParams()
T = 1e-6
t = np.linspace(0.0, T, 20001)


def raw_of(time, **nets):
    names = ["time"] + [f"v({k})" for k in nets]
    data = {"time": np.asarray(time, float)}
    data.update({f"v({k})": np.broadcast_to(np.asarray(v, float), np.shape(time)).copy()
                 for k, v in nets.items()})
    return Raw("Transient Analysis", names, ["time"] + ["voltage"] * len(nets), data)


def mos(name, pol, d, g, s, b):
    return Mos(name, pol, d, g, s, b, 1e-6, 1e-6, "sg13_hv_nmos" if pol > 0 else "sg13_hv_pmos", {})


def const(v):
    return np.full_like(t, v)


def test_constant_stress_closed_form():
    # a: V_G = 1.0, V_D = 2.0; b: V_G = 2.0, V_D = 0.5  ->  dVth_a / dVth_b = exp(2*(1-2) + 1*(2-0.5))
    raw = raw_of(t, ga=1.0, da=2.0, gb=2.0, db=0.5)
    devs = [mos("a", 1, "da", "ga", "0", "0"), mos("b", 1, "db", "gb", "0", "0")]
    s = shifts(raw, devs)
    assert s["b"] == pytest.approx(0.050, rel=1e-12)            # b is the worst
    assert s["a"] / s["b"] == pytest.approx(math.exp(-0.5), rel=1e-9)
    # the normalising constant is the closed form's A: A*exp(gg*VG + gd*VD)*lifetime**n
    a_const = s["b"] / (math.exp(2.0 * 2.0 + 1.0 * 0.5) * P.lifetime_s ** P.n)
    assert s["a"] == pytest.approx(a_const * math.exp(2.0 * 1.0 + 1.0 * 2.0) * P.lifetime_s ** P.n,
                                   rel=1e-9)


def ramp_integral(a):
    """Exact integral of exp(gamma_g * a * t/T / n) over one period."""
    k = P.gamma_g * a / P.n
    return T * (math.exp(k) - 1) / k


def test_ramp_doubled_amplitude_and_reversed_sign():
    zero = const(0.0)
    i1 = damage_integral(t, 0.5 * t / T, zero, zero, zero, +1, P)
    i2 = damage_integral(t, 1.0 * t / T, zero, zero, zero, +1, P)
    i_rev = damage_integral(t, -0.5 * t / T, zero, zero, zero, +1, P)
    assert i1 == pytest.approx(ramp_integral(0.5), rel=1e-6)    # (e^4 - 1)/4 periods
    assert i2 == pytest.approx(ramp_integral(1.0), rel=1e-6)    # (e^8 - 1)/8 periods
    assert i2 / i1 == pytest.approx((math.exp(8) - 1) / 8 / ((math.exp(4) - 1) / 4), rel=1e-6)
    assert i_rev == pytest.approx(T, rel=1e-12)                 # wrong polarity: V_G = 0, r = 1


def test_pmos_polarity():
    zero = const(0.0)
    down = -0.5 * t / T
    assert damage_integral(t, down, zero, zero, zero, -1, P) == pytest.approx(ramp_integral(0.5), rel=1e-6)
    assert damage_integral(t, -down, zero, zero, zero, -1, P) == pytest.approx(T, rel=1e-12)
    # PMOS with source and bulk at 3.3 V, gate at 1.3 V, drain at 1.0 V: V_G = 2.0, V_D = 2.3
    i = damage_integral(t, const(1.3), const(1.0), const(3.3), const(3.3), -1, P)
    assert i == pytest.approx(T * math.exp((2.0 * 2.0 + 1.0 * 2.3) / P.n), rel=1e-9)


def test_source_is_the_diffusion_nearer_the_bulk():
    # gate 1.5 V, diffusions 0.2 V and 2.0 V, bulk 0: S' = 0.2 V -> V_G = 1.3, V_D = 1.8
    expect = T * math.exp((2.0 * 1.3 + 1.0 * 1.8) / P.n)
    nominal = damage_integral(t, const(1.5), const(2.0), const(0.2), const(0.0), +1, P)
    swapped = damage_integral(t, const(1.5), const(0.2), const(2.0), const(0.0), +1, P)
    assert nominal == pytest.approx(expect, rel=1e-9)
    assert swapped == pytest.approx(expect, rel=1e-9)
    # without the rule the swapped device would read V_G = max(0, 1.5 - 2.0) = 0
    assert swapped > 1e4 * T * math.exp(1.0 * 1.8 / P.n)      # exp(2*1.3/0.25) = 3.3e4


@pytest.mark.parametrize("order", [("x", "y"), ("y", "x")])
def test_worst_in_both_orders(order):
    raw = raw_of(t, gx=1.2, gy=1.4, d=1.0)
    devs = {"x": mos("x", 1, "d", "gx", "0", "0"), "y": mos("y", 1, "d", "gy", "0", "0")}
    s = shifts(raw, [devs[k] for k in order])
    name, dv = worst(s)
    assert (name, dv) == ("y", pytest.approx(0.050))
    assert s["x"] == pytest.approx(0.050 * math.exp(2.0 * (1.2 - 1.4)), rel=1e-9)
    assert worst(dict(reversed(list(s.items())))) == (name, dv)


@pytest.mark.parametrize("span", [0.9e-6, 0.998e-6, 1.002e-6, 2e-6])
def test_record_not_one_period_raises(span):
    tt = np.linspace(5e-6, 5e-6 + span, 101)
    raw = raw_of(tt, g=1.0)
    with pytest.raises(StressError):
        check_period(raw, 1e-6)
    with pytest.raises(StressError):
        shifts(raw, [mos("m", 1, "g", "g", "0", "0")])


def test_record_of_one_period_at_late_start_passes():
    tt = np.linspace(100e-6, 101e-6, 101)
    check_period(raw_of(tt, g=1.0), 1e-6)


def test_device_missing_from_record_raises():
    raw = raw_of(t, g=1.0, d=2.0)
    with pytest.raises(StressError, match="xdut.nowhere"):
        shifts(raw, [mos("m1", 1, "d", "g", "0", "0"), mos("m2", 1, "d", "xdut.nowhere", "0", "0")])


def test_parameters_are_named_with_defaults():
    assert (P.n, P.gamma_g, P.gamma_d, P.dvth_max, P.period_s) == (0.25, 2.0, 1.0, 0.050, 1e-6)
    assert P.lifetime_s == pytest.approx(10 * 365.25 * 86400)
    # a changed exponent changes the ratio as the closed form says: exp(gg*dVG) is n-free
    q = AgeingParams(n=0.5)
    raw = raw_of(t, ga=1.0, gb=1.5, d=1.0)
    s = shifts(raw, [mos("a", 1, "d", "ga", "0", "0"), mos("b", 1, "d", "gb", "0", "0")], q)
    assert s["a"] / s["b"] == pytest.approx(math.exp(-1.0), rel=1e-9)


def test_real_stress_record_of_a_flat_netlist(tmp_path):
    """DC input: each device's shift follows exp(gg*V_G + gd*V_D) with V read from the record."""
    flat = flatten([Path(__file__).parent / "cases" / "two_level.spice"], "chain",
                   connections=["a", "y", "vdd", "0"])
    (tmp_path / "flat.spice").write_text(flat.spice())
    deck = f"""* stress record: one period from 2 us, a breakpoint at its start
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include flat.spice
.option method=gear reltol=1e-4
.temp 125
vdd vdd 0 3.6
va a 0 0
xdut a y vdd 0 chain
vbrk brk 0 pulse(0 1 2u 1n 1n 1 10)
rbrk brk 0 1meg
{flat.save_lines()}
.control
set num_threads=1
tran 1n 3u 2u 2n
write stress.raw
.endc
.end
"""
    run_ngspice(deck, tmp_path, "stress")
    raw = read_raw(tmp_path / "stress.raw")
    check_period(raw, 1e-6)
    s = shifts(raw, flat.mos)
    m, y, vdd = raw["xdut.m"].mean(), raw["y"].mean(), 3.6
    assert 3.0 < m < 3.6 and y < 0.1                     # first inverter high, second low
    law = {"xdut.x1.xmn": (0.0, m), "xdut.x1.xmp": (vdd, vdd - m),
           "xdut.x2.xmn": (m, y), "xdut.x2.xmp": (vdd - m, vdd - y)}
    expo = {k: 2.0 * vg + 1.0 * vd for k, (vg, vd) in law.items()}
    top = max(expo, key=expo.get)
    assert worst(s) == (top, pytest.approx(0.050))
    for k in law:
        assert s[k] == pytest.approx(0.050 * math.exp(expo[k] - expo[top]), rel=1e-3), k


# ---------------------------------------------------------------- exact segments on non-uniform grids

TIGHT = 1e-9      # relative tolerance of the known answers below


def _trapezoid(tt, x):
    """The trapezoid over the simulator points: a wrong answer kept here only to size the tolerance."""
    r = np.exp(np.asarray(x, float))
    return float(np.sum(np.diff(tt) * (r[1:] + r[:-1]) / 2))


def _ignores_spacing(tt, x):
    """The trapezoid with every step taken as the mean step: the uniform-grid bug."""
    r = np.exp(np.asarray(x, float))
    return float((tt[-1] - tt[0]) / (len(tt) - 1) * np.sum((r[1:] + r[:-1]) / 2))


def _nmos_gate(tt, vg, vd=0.0):
    zero = np.zeros_like(tt)
    return damage_integral(tt, vg, zero + vd, zero, zero, +1, P)


def test_one_steep_step_is_exact_and_the_trapezoid_misses_it():
    # one step of 0.72 V of gate stress: x goes 0 -> 5.76, integral h (e^5.76 - 1) / 5.76 = 54.9 h
    h = 2e-9
    tt = np.array([0.0, h])
    x1 = P.gamma_g * 0.72 / P.n
    exact = h * math.expm1(x1) / x1
    assert _nmos_gate(tt, np.array([0.0, 0.72])) == pytest.approx(exact, rel=TIGHT)
    assert _nmos_gate(tt, np.array([0.72, 0.0])) == pytest.approx(exact, rel=TIGHT)    # falling alike
    # the old trapezoid reads h (e^5.76 + 1) / 2, 2.9 times the answer: outside the tolerance
    trap = _trapezoid(tt, [0.0, x1])
    assert trap / exact == pytest.approx(2.90, abs=0.01)
    assert abs(trap / exact - 1) > 1e6 * TIGHT


def test_segment_integral_at_and_near_equal_ends():
    h = 1e-9
    tt = np.array([0.0, h])
    assert math.exp(log_segment_integrals(tt, [3.0, 3.0])[0]) == pytest.approx(h * math.exp(3.0), rel=1e-15)
    for d in (1e-12, 1e-8, 1e-4):
        series = h * math.exp(3.0) * (1 + d / 2 + d * d / 6 + d ** 3 / 24)
        assert math.exp(log_segment_integrals(tt, [3.0, 3.0 + d])[0]) == pytest.approx(series, rel=1e-14)
        assert math.exp(log_segment_integrals(tt, [3.0 + d, 3.0])[0]) == pytest.approx(series, rel=1e-14)


def test_huge_exponent_does_not_overflow():
    # 200 V of gate stress: x = 1600, e^x overflows a double; ln I stays exact
    tt = np.array([0.0, 0.4e-6, 1e-6])
    zero = np.zeros(3)
    log_i = log_damage_integral(tt, np.array([200.0, 200.0, 200.5]), zero, zero, zero, +1, P)
    d = P.gamma_g * 0.5 / P.n
    expect = math.log(0.4e-6 * math.exp(0.0) + 0.6e-6 * math.expm1(d) / d) + 1600.0
    assert log_i == pytest.approx(expect, rel=1e-14)


def test_ramp_on_a_cubic_grid():
    # V_G = a t/T on t_k = T (k/40)^3: points crowd the start, where the stress is least
    tt = T * (np.arange(41) / 40.0) ** 3
    for a in (0.5, 1.0):
        x = P.gamma_g * a * tt / T / P.n
        exact = ramp_integral(a)
        assert _nmos_gate(tt, a * tt / T) == pytest.approx(exact, rel=TIGHT)
        assert abs(_trapezoid(tt, x) / exact - 1) > 1e6 * TIGHT         # 0.5 % and 2.5 % high
        assert abs(_ignores_spacing(tt, x) / exact - 1) > 0.5             # 0.46 and 0.38 times
    i1, i2 = _nmos_gate(tt, 0.5 * tt / T), _nmos_gate(tt, 1.0 * tt / T)
    assert i2 / i1 == pytest.approx((math.exp(8) - 1) / 8 / ((math.exp(4) - 1) / 4), rel=TIGHT)


def pulse_grid():
    """A 10 ns gate pulse from 400 ns in 2 ns steps (2 ns edges, 6 ns top), 100 ns steps elsewhere."""
    ns = 1e-9
    tt = np.concatenate([np.arange(0, 400, 100), np.arange(400, 411, 2), np.arange(500, 1001, 100)]) * ns
    top = 1.5
    vg = np.where((tt > 401 * ns) & (tt < 409 * ns), top, 0.0)
    return tt, vg, top


def test_gate_pulse_in_a_period_on_a_coarse_grid():
    tt, vg, top = pulse_grid()
    xg, xd = P.gamma_g * top / P.n, P.gamma_d * 1.0 / P.n        # 12 and 4
    # 990 ns at the drain stress alone, 6 ns at the top, two 2 ns edges of (e^12 - 1) / 12
    exact = math.exp(xd) * ((T - 10e-9) + 6e-9 * math.exp(xg) + 2 * 2e-9 * math.expm1(xg) / xg)
    assert _nmos_gate(tt, vg, vd=1.0) == pytest.approx(exact, rel=TIGHT)
    x = (P.gamma_g * vg + P.gamma_d * 1.0) / P.n
    assert _trapezoid(tt, x) / exact == pytest.approx(1.26, abs=0.01)          # the edges read 6 times high
    assert _ignores_spacing(tt, x) / exact == pytest.approx(42.1, abs=0.1)     # 2 ns steps read as 67 ns
    # the pulse doubled in height, or of the wrong sign, is caught
    assert _nmos_gate(tt, 2 * vg, vd=1.0) > 1e4 * exact
    assert _nmos_gate(tt, -vg, vd=1.0) == pytest.approx(T * math.exp(xd), rel=TIGHT)


def test_pulse_worst_pick_against_a_steady_gate_in_both_orders():
    # the pulsed device's integral equals a steady gate of ln(I/T)*n/gamma_g - V_D*gamma_d/gamma_g volts
    tt, vg, _ = pulse_grid()
    i_pulse = _nmos_gate(tt, vg, vd=1.0)
    v_eq = (math.log(i_pulse / T) * P.n - P.gamma_d * 1.0) / P.gamma_g
    for dv, winner in ((+0.01, "s"), (-0.01, "p")):
        raw = raw_of(tt, gp=vg, gs=v_eq + dv, d=1.0)
        devs = {"p": mos("p", 1, "d", "gp", "0", "0"), "s": mos("s", 1, "d", "gs", "0", "0")}
        for order in (("p", "s"), ("s", "p")):
            s = shifts(raw, [devs[k] for k in order])
            assert worst(s) == (winner, pytest.approx(0.050))
            loser = "p" if winner == "s" else "s"
            assert s[loser] == pytest.approx(0.050 * math.exp(-P.gamma_g * 0.01), rel=1e-9)


def test_garbled_stress_voltage_raises():
    tt = np.linspace(0, T, 11)
    vg = np.full(11, 1.0)
    vg[4] = np.nan
    with pytest.raises(StressError):
        _nmos_gate(tt, vg)
