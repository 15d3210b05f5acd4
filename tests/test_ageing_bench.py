"""The ageing bench's own functions: header rewrite, two-period comparison, window, gate-shift check; the
bound runs' device pick and supply."""

from pathlib import Path

import numpy as np
import pytest

from beglif import ageing_runs as runs
from beglif.ageing_runs import BenchError, window
from beglif.netlist import flatten
from beglif.raw import Raw
from beglif.stress import check_period
from benches import ageing, ageing_bound
from benches.ageing import damage_settle_mv, gate_shift_error, period_mismatch, source_prime, stress_header
from benches.ageing_bound import devices_under, flat_shifts, header_vdd

SS_HOT = """* ss_hot
.lib /k/models/cornerMOSlv.lib mos_ss
.lib /k/models/cornerMOShv.lib mos_ss
.lib /k/models/cornerRES.lib res_wcs
.lib /k/models/cornerCAP.lib cap_wcs
.lib /k/models/cornerHBT.lib hbt_wcs
.lib /k/models/cornerDIO.lib dio_ss
.include /k/models/sg13g2_bondpad.lib
.option seed=1
.temp 125
.param vdd=3.0
"""

T = 1e-6


# ---------------------------------------------------------------- header

def test_header_made_typical_at_stress_supply_and_temperature():
    out = stress_header(SS_HOT, 3.6, 125).splitlines()
    assert out == ["* ss_hot",
                   ".lib /k/models/cornerMOSlv.lib mos_tt",
                   ".lib /k/models/cornerMOShv.lib mos_tt",
                   ".lib /k/models/cornerRES.lib res_typ",
                   ".lib /k/models/cornerCAP.lib cap_typ",
                   ".lib /k/models/cornerHBT.lib hbt_typ",
                   ".lib /k/models/cornerDIO.lib dio_tt",
                   ".include /k/models/sg13g2_bondpad.lib",
                   ".option seed=1",
                   ".temp 125",
                   ".param vdd=3.6"]


def test_header_other_corners_and_mismatch_suffix():
    ff = SS_HOT.replace("mos_ss", "mos_ff_mismatch").replace("wcs", "bcs").replace("dio_ss", "dio_ff")
    ff = ff.replace(".temp 125", ".temp -40").replace("vdd=3.0", "vdd=3.6")
    out = stress_header(ff, 3.3, 27)
    assert "cornerMOShv.lib mos_tt_mismatch" in out and "res_typ" in out and "cap_typ" in out
    assert "bcs" not in out and "mos_ff" not in out and "dio_tt" in out
    assert ".temp 27\n" in out and ".param vdd=3.3\n" in out and "-40" not in out


@pytest.mark.parametrize("text", [
    SS_HOT.replace(".temp 125\n", ""),                              # no .temp
    SS_HOT.replace(".param vdd=3.0\n", ""),                         # no vdd
    SS_HOT + ".temp 27\n",                                          # two .temp
    SS_HOT.replace("res_wcs", "res_odd"),                           # a section it cannot map
    SS_HOT.replace("dio_ss", "dio_sf"),                             # no such diode corner
    SS_HOT.replace("mos_ss", "tt"),                                 # not a known family
    SS_HOT.replace(".param vdd=3.0", ".param vdd=3.0 vcm=1.5"),     # vdd line with more on it
])
def test_header_refuses_what_it_cannot_rewrite(text):
    with pytest.raises(BenchError):
        stress_header(text, 3.6, 125)


# ---------------------------------------------------------------- two periods

def _grid(t0, n_periods, pts, jitter=0.0, seed=1):
    rng = np.random.default_rng(seed)
    t = np.linspace(t0, t0 + n_periods * T, n_periods * pts + 1)
    t[1:-1] += jitter * (T / pts) * rng.uniform(-0.4, 0.4, len(t) - 2)
    return t


def test_periodic_signal_agrees_on_unequal_grids():
    t = _grid(100e-6, 2, 400, jitter=1.0)
    v = 1.65 + 0.3 * np.sin(2 * np.pi * t / T)
    # each period interpolated linearly on its own points: at most A*(2*pi/T)^2*h^2/8 each, h the longest step
    h = np.max(np.diff(t))
    bound = 2 * 0.3 * (2 * np.pi / T) ** 2 * h ** 2 / 8
    got = period_mismatch(t, v, 100e-6, T)
    assert got < bound
    assert got > 0.01 * bound                            # the grids do differ: not a trivial zero


def test_same_relative_points_give_exact_answers():
    t = _grid(100e-6, 2, 500)
    v = 1.65 + 0.3 * np.sin(2 * np.pi * t / T)
    assert period_mismatch(t, v, 100e-6, T) < 1e-12


def test_linear_drift_reads_slope_times_period():
    t = _grid(100e-6, 2, 500)
    v = 1.0 + 2e3 * (t - 100e-6) + 0.1 * np.sin(2 * np.pi * t / T) ** 2     # 2 mV per period
    assert period_mismatch(t, v, 100e-6, T) == pytest.approx(2e-3, rel=1e-6)
    assert period_mismatch(t, 2 * v, 100e-6, T) == pytest.approx(4e-3, rel=1e-6)


def test_step_in_second_period_reads_its_size_and_sign_free():
    t = _grid(100e-6, 2, 200)
    v = np.where(t > 101.3e-6, 0.7 + 1.5e-3, 0.7)
    assert period_mismatch(t, v, 100e-6, T) == pytest.approx(1.5e-3, rel=1e-9)
    assert period_mismatch(t, 1.4 - v, 100e-6, T) == pytest.approx(1.5e-3, rel=1e-9)


def test_record_shorter_than_two_periods_raises():
    t = _grid(100e-6, 2, 200)
    v = np.zeros_like(t)
    with pytest.raises(BenchError):
        period_mismatch(t[: len(t) - 5], v[: len(t) - 5], 100e-6, T)
    with pytest.raises(BenchError):
        period_mismatch(t, v, 99e-6, T)                  # window starts before the record
    with pytest.raises(BenchError):
        period_mismatch(t[::-1], v, 100e-6, T)           # time not rising


# ---------------------------------------------------------------- window of one period

def _raw(t, **v):
    names = ["time"] + list(v)
    data = {"time": np.asarray(t, float), **{k: np.asarray(x, float) for k, x in v.items()}}
    return Raw("Transient Analysis", names, ["time"] + ["voltage"] * len(v), data)


def test_window_is_exactly_the_last_period():
    t = np.concatenate([np.linspace(100e-6, 101e-6, 101), np.linspace(101e-6, 102e-6, 73)[1:]])
    raw = _raw(t, a=np.arange(len(t), dtype=float))
    last = window(raw, 101e-6, 102e-6)
    assert last.time[0] == 101e-6 and last.time[-1] == 102e-6 and len(last) == 73
    assert last["a"][0] == 100.0
    check_period(last, T)                                # spans one period


def test_window_without_a_point_at_its_start_raises():
    t = np.concatenate([np.linspace(100e-6, 100.995e-6, 100), np.linspace(101.004e-6, 102e-6, 80)])
    raw = _raw(t, a=np.zeros(len(t)))
    with pytest.raises(BenchError, match="breakpoint"):
        window(raw, 101e-6, 102e-6)


# ---------------------------------------------------------------- gate shift

def _clocked(t, edge_shift=0.0):
    ph = ((t - edge_shift) % T) / T
    return np.where(ph < 0.5, 3.0, 0.0)


def test_gate_shift_known_nmos_and_pmos():
    tf = np.linspace(0, 50e-6, 20001)
    ta = np.linspace(0, 50e-6, 17777)
    dv = 0.050
    # NMOS (p = +1): internal gate lower by dVth; aged clock edges 0.3 ns late
    vf = _clocked(tf) - 0.2
    va = _clocked(ta, 0.3e-9) - 0.2 - dv
    assert gate_shift_error(tf, vf, ta, va, 0, 50e-6, -dv) < 1e-9
    assert gate_shift_error(tf, vf, ta, va, 0, 50e-6, +dv) == pytest.approx(2 * dv, rel=1e-9)  # sign caught
    # PMOS (p = -1): internal gate higher by dVth
    va_p = _clocked(ta, 0.3e-9) - 0.2 + 0.012
    assert gate_shift_error(tf, vf, ta, va_p, 0, 50e-6, +0.012) < 1e-9
    assert gate_shift_error(tf, vf, ta, va_p, 0, 50e-6, +0.024) == pytest.approx(0.012, rel=1e-9)  # factor 2


def test_gate_shift_window_outside_record_raises():
    tf = np.linspace(0, 50e-6, 101)
    with pytest.raises(BenchError):
        gate_shift_error(tf, tf * 0, tf, tf * 0, 0, 60e-6, 0.0)


def test_source_prime_takes_the_diffusion_nearer_the_bulk():
    vd = np.array([1.0, 0.2, 3.0, 0.0])
    vs = np.array([0.5, 0.9, 2.0, 0.0])
    assert np.array_equal(source_prime(vd, vs, 0.0), [0.5, 0.2, 2.0, 0.0])     # NMOS, bulk at 0
    assert np.array_equal(source_prime(vd, vs, 3.3), [1.0, 0.9, 3.0, 0.0])     # PMOS, bulk at 3.3


def test_bench_constants_hold_40_samples_of_the_tone():
    n = (runs.TONE_T1 - runs.TONE_T0) * 1e6
    assert n == pytest.approx(40, abs=1e-9)
    assert runs.STRESS_T0 >= 100e-6


# ---------------------------------------------------------------- two periods with an edge time slack

def _edge_record(delay2, level2=0.0):
    """Two periods of a 3 V pulse with 300 ps edges (10 V/ns) at 100 ns and 600 ns; the second period's
    edges later by delay2, its flat top moved by level2."""
    t0 = 100e-6
    dense = np.arange(0, 600) * 1e-12                                # 1 ps points around each edge
    rel = np.union1d(np.linspace(0, T, 201), np.concatenate([dense + 99.9e-9, dense + 599.9e-9]))
    t = np.union1d(t0 + rel, t0 + T + rel)

    def wave(x, d, lvl):
        up = np.clip((x - 100e-9 - d) / 300e-12, 0, 1)
        down = np.clip((x - 600e-9 - d) / 300e-12, 0, 1)
        return (up - down) * (3.0 + lvl)
    v = np.where(t <= t0 + T, wave(t - t0, 0.0, 0.0), wave(t - t0 - T, delay2, level2))
    return t, v


def test_edge_within_slack_reads_zero_and_pointwise_reads_slope_times_delay():
    t, v = _edge_record(3e-12)
    assert period_mismatch(t, v, 100e-6, T, 10e-12) == 0.0
    assert period_mismatch(t, v, 100e-6, T) == pytest.approx(10e9 * 3e-12, rel=1e-6)     # 30 mV


def test_edge_beyond_slack_reads_the_excess():
    t, v = _edge_record(20e-12)
    assert period_mismatch(t, v, 100e-6, T, 10e-12) == pytest.approx(10e9 * 10e-12, rel=1e-6)  # 100 mV
    assert period_mismatch(t, v, 100e-6, T, 0.0) == pytest.approx(10e9 * 20e-12, rel=1e-6)


def test_level_change_is_read_in_full_despite_the_slack():
    t, v = _edge_record(0.0, level2=-1.5e-3)
    assert period_mismatch(t, v, 100e-6, T, 10e-12) == pytest.approx(1.5e-3, rel=1e-6)


def test_slack_out_of_range_raises():
    t, v = _edge_record(0.0)
    with pytest.raises(BenchError):
        period_mismatch(t, v, 100e-6, T, 0.02 * T)
    with pytest.raises(BenchError):
        period_mismatch(t, v, 100e-6, T, -1e-12)


# ---------------------------------------------------------------- decks

def test_stress_deck_marks_the_window_and_saves_from_before_it():
    deck = ageing.stress_deck(Path("h.spice"), Path("c.spice"), Path("f.spice"), ".save v(x)\n")
    t0 = runs.STRESS_T0
    assert f"VMARK mark 0 PULSE(0 1 {t0:.9g} 1n 1n 0.5u 1u)" in deck        # edges at t0 and t0 + 1 us
    assert f"tran 2n {t0 + 2e-6:.9g} {t0 - ageing.STRESS_PRESAVE:.9g} 10n" in deck
    # a corner every 2 ns from 5 us before the saved periods to the end: 3501 corners, alternately 0 and 1
    marks = deck.split("VSTEP stepmark 0 PWL(0 0\n")[1].split(")")[0].split()
    times = [float(x) for x in marks if x != "+"][0::2]
    assert len(times) == 3501 and times[0] == pytest.approx(t0 - 5e-6, abs=1e-15)
    assert max(np.diff(times)) == pytest.approx(2e-9, rel=1e-6) and times[-1] == pytest.approx(t0 + 2e-6)
    assert "set num_threads=1" in deck and ".save v(x)" in deck
    assert "VSP sp cm dc 0.25" in deck and "VSN sn cm dc -0.25" in deck     # +0.5 V differential


def test_tone_deck_amplitude_and_length():
    deck = runs.tone_deck("aged", Path("h.spice"), Path("c.spice"), Path("f.spice"), ["v(adcp)"])
    assert "SIN(0 0.125 20000)" in deck and "SIN(0 -0.125 20000)" in deck   # 0.25 V peak differential
    stop = float(deck.split("tran 5n ")[1].split()[0])
    assert stop > runs.TONE_T1 and "write aged.raw" in deck and "set num_threads=1" in deck


# ---------------------------------------------------------------- settling judged on the damage

def _period_record(t0, vg):
    """One period of a constant stress on an NMOS: gate at vg, drain 1.0 V, source and bulk at 0."""
    t = t0 + np.linspace(0, T, 201)
    one = np.ones_like(t)
    return Raw("Transient Analysis", ["time", "v(g)", "v(d)"], ["time", "voltage", "voltage"],
               {"time": t, "v(g)": vg * one, "v(d)": 1.0 * one})


class _Mos:
    def __init__(self, name, g="g", d="d", s="0", b="0", polarity=1):
        self.name, self.g, self.d, self.s, self.b, self.polarity = name, g, d, s, b, polarity


def test_damage_settle_reads_a_constant_gate_step_in_millivolts():
    from beglif.stress import AgeingParams
    p = AgeingParams()
    a, b = _period_record(100e-6, 1.200), _period_record(101e-6, 1.202)
    mv, dev = damage_settle_mv(a, b, [_Mos("m1")], p)
    assert mv == pytest.approx(2.0, rel=1e-6) and dev == "m1"          # 2 mV of gate stress reads 2 mV
    assert damage_settle_mv(b, a, [_Mos("m1")], p)[0] == pytest.approx(2.0, rel=1e-6)   # either order


def test_damage_settle_picks_the_worst_device_in_both_orders():
    from beglif.stress import AgeingParams
    p = AgeingParams()
    t0, t1 = 100e-6, 101e-6
    def rec(t0, vg1, vg2):
        t = t0 + np.linspace(0, T, 201)
        one = np.ones_like(t)
        return Raw("Transient Analysis", ["time", "v(g)", "v(g2)", "v(d)"], ["time"] + ["voltage"] * 3,
                   {"time": t, "v(g)": vg1 * one, "v(g2)": vg2 * one, "v(d)": one})
    a, b = rec(t0, 1.2, 1.2), rec(t1, 1.201, 1.205)                   # 1 mV on m1, 5 mV on m2
    m1, m2 = _Mos("m1"), _Mos("m2", g="g2")
    assert damage_settle_mv(a, b, [m1, m2], p) == (pytest.approx(5.0, rel=1e-6), "m2")
    assert damage_settle_mv(a, b, [m2, m1], p) == (pytest.approx(5.0, rel=1e-6), "m2")


def test_damage_settle_missing_net_raises():
    from beglif.stress import AgeingParams
    a, b = _period_record(100e-6, 1.2), _period_record(101e-6, 1.2)
    with pytest.raises(BenchError):
        damage_settle_mv(a, b, [_Mos("m1", g="nowhere")], AgeingParams())


def test_tone_deck_max_step_changes_only_the_tran_line():
    args = ("fresh_half", Path("h.spice"), Path("c.spice"), Path("f.spice"), ["v(adcp)"])
    base, half = runs.tone_deck(*args), runs.tone_deck(*args, max_step="5n")
    assert " 0 10n uic" in base and " 0 5n uic" in half
    assert [a for a, b in zip(base.splitlines(), half.splitlines()) if a != b] == \
        [ln for ln in base.splitlines() if ln.startswith("tran ")]


# ---------------------------------------------------------------- bound cases (benches/ageing_bound.py)

FLAT_NAMES = ["xdut.xbq.xota1.xmip", "xdut.xbq.xota10.xmip", "xdut.xbq.xota2.xmt", "xdut.xbq.xs1ap.xn",
              "xdut.xbias.xm1", "xdut.xclk.xinv1.xp", "xdut.xbq.xota2.xsb1.xn", "xdut.xbq.xota1x.xm"]


@pytest.mark.parametrize("names", [FLAT_NAMES, FLAT_NAMES[::-1]])
def test_ota_devices_are_exactly_those_under_the_ota_instances(names):
    got = devices_under(names, ageing_bound.OTA_INSTANCES)
    want = {"xdut.xbq.xota1.xmip", "xdut.xbq.xota2.xmt", "xdut.xbq.xota2.xsb1.xn"}
    assert set(got) == want and len(got) == 3                # not xota10 nor xota1x, whose names only begin alike
    assert got == [n for n in names if n in want]            # in the order given


def test_device_pick_from_the_real_netlist():
    files = [Path(ageing.__file__).resolve().parents[1] / "spice" / f"{c}.spice"
             for c in ("tgate", "clkgen", "ota", "bias", "prefilter", "biquad", "beglif")]
    flat = flatten(files, "beglif", connections=runs.PORTS_IN_BENCH)
    names = [m.name for m in flat.mos]
    ota = devices_under(names, ageing_bound.OTA_INSTANCES)
    assert len(ota) == 72                                    # 36 MOS in each OTA (spice/ota.spice)
    assert all(n.startswith(("xdut.xbq.xota1.", "xdut.xbq.xota2.")) for n in ota)
    assert sum(n.startswith("xdut.xbq.xota1.") for n in ota) == 36
    assert devices_under(names, ageing_bound.BIAS_INSTANCES)


@pytest.mark.parametrize("instances", [("xdut.xbq.xota1", "xdut.xbq.xota3"), ("xdut.xbq.xota",), ()])
def test_unmatched_instance_raises(instances):
    with pytest.raises(BenchError):
        devices_under(FLAT_NAMES, instances)


def test_flat_shifts_every_device_or_the_chosen_only():
    every = flat_shifts(FLAT_NAMES, 0.05)
    assert list(every) == FLAT_NAMES and set(every.values()) == {0.05}
    some = flat_shifts(FLAT_NAMES, 0.05, ["xdut.xbias.xm1", "xdut.xbq.xota1.xmip"])
    assert [k for k, v in some.items() if v == 0.05] == ["xdut.xbq.xota1.xmip", "xdut.xbias.xm1"]
    assert sum(v == 0.0 for v in some.values()) == len(FLAT_NAMES) - 2
    with pytest.raises(BenchError):
        flat_shifts(FLAT_NAMES, 0.05, ["xdut.nowhere.xm1"])


def test_header_vdd_reads_the_one_supply_line():
    assert header_vdd(SS_HOT) == 3.0
    assert header_vdd(SS_HOT.replace("vdd=3.0", "vdd = 3.6")) == 3.6
    for bad in (SS_HOT.replace(".param vdd=3.0\n", ""), SS_HOT + ".param vdd=3.3\n",
                SS_HOT.replace("vdd=3.0", "vdd={3.0}")):
        with pytest.raises(BenchError):
            header_vdd(bad)
