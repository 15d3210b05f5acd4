"""The model's H(z) against the biquad's design figures, with the plate counts read from the
biquad's netlist (design review R1)."""
from pathlib import Path

import numpy as np
import pytest

from beglif import model

ROOT = Path(__file__).resolve().parents[1]
FILES = [ROOT / "spice" / f for f in ("tgate.spice", "ota.spice", "biquad.spice")]


def test_plate_counts_are_the_plan():
    assert model.plate_counts(FILES) == model.Biquad(CA=45, CB=21, C1=4, C6=4, C5=4, C4=4)


def test_unit_plate_is_read_from_the_netlist():
    w, l = model.unit_plate(FILES)
    assert w == pytest.approx(12.86e-6, rel=1e-9) and l == pytest.approx(12.86e-6, rel=1e-9)


@pytest.mark.parametrize("f, db", [(1.0, 0.0), (10e3, -0.23), (20e3, -2.99), (100e3, -27.8)])
def test_response_of_the_netlist_within_0p05_db(f, db):
    assert model.plate_counts(FILES).gain_db(f) == pytest.approx(db, abs=0.05)


def test_one_k4_plate_less_moves_the_corner_gain():
    """K4 sets Q: 3 plates instead of 4 raise the 20 kHz gain by far more than 0.05 dB."""
    good = model.Biquad(45, 21, 4, 4, 4, 4).gain_db(20e3)
    low_k4 = model.Biquad(45, 21, 4, 4, 4, 3).gain_db(20e3)
    assert low_k4 - good > 1.0


def test_dc_gain_is_c1_over_c6():
    b = model.Biquad(45, 21, 8, 4, 4, 4)
    assert b.gain_db(1e-3) == pytest.approx(20 * np.log10(2), abs=1e-6)


def test_a_half_circuit_that_differs_raises(tmp_path):
    text = (ROOT / "spice" / "biquad.spice").read_text()
    bad = text.replace("XC4N k4bn k4an bq_cu4", "XC4N k4bn k4an bq_cu4x", 1)
    bad += "\n.subckt bq_cu4x top bot\nXU1 top bot cap_cmim w=12.86u l=12.86u\n.ends bq_cu4x\n"
    (tmp_path / "biquad.spice").write_text(bad)
    with pytest.raises(model.ModelError, match="C4"):
        model.plate_counts([FILES[0], FILES[1], tmp_path / "biquad.spice"])


def test_a_missing_netlist_raises(tmp_path):
    with pytest.raises(Exception):
        model.plate_counts([tmp_path / "nothing.spice"])


PLAN = model.Biquad(45, 21, 4, 4, 4, 4)


POLE = 796e3      # the prefilter's pole at typ: (1k + 3.0k) * 50 pF


def periodic_rc(r, c_pre, c_branch, fs=1e6, steps=50, periods=40):
    """The prefilter node's value at the end of phase 1, over the source's, by stepping the network in time
    (each step exact for its RC): in phase 1 the branch, reset to 0 in phase 2, shares its charge with c_pre
    at the phase's start, then both charge through r; in phase 2 c_pre alone recovers."""
    dt = 0.5 / fs / steps
    v = sampled = 0.0
    for _ in range(periods):
        v = v * c_pre / (c_pre + c_branch)
        for _ in range(steps):
            v += (1.0 - v) * -np.expm1(-dt / (r * (c_pre + c_branch)))
        sampled = v
        for _ in range(steps):
            v += (1.0 - v) * -np.expm1(-dt / (r * c_pre))
    return sampled


def test_loading_is_the_sampled_value_of_the_periodic_rc():
    """4 kOhm, 50 pF, 1 pF: the node sampled at the end of phase 1 is 0.17 % low, not the average droop's
    0.4 % (fs C1 R)."""
    want = periodic_rc(4e3, 50e-12, 1e-12)
    assert model.sampled_loading(4e3, 50e-12, 1e-12) == pytest.approx(want, abs=1e-9)
    assert 1 - want == pytest.approx(1.70e-3, rel=0.01)
    doubled = model.sampled_loading(4e3, 50e-12, 2e-12)
    assert doubled == pytest.approx(periodic_rc(4e3, 50e-12, 2e-12), abs=1e-9)
    assert 1.8 < (1 - doubled) / (1 - want) < 2.1
    f = model.Filter(PLAN, prefilter_mag=1.0, r_source=4e3, c_unit=0.25e-12, prefilter_pole=POLE, a0=1e12)
    c_pre = 1 / (2 * np.pi * 4e3 * POLE)
    assert f.loading == pytest.approx(periodic_rc(4e3, c_pre, 1e-12), abs=1e-9)


def test_loading_of_a_slow_network_is_the_average_droop():
    """With tau far above the period the node barely moves in a period: 1 - fs C1 R."""
    got = model.sampled_loading(4e3, 1e-9, 1e-12)
    assert 1 - got == pytest.approx(1e6 * 1e-12 * 4e3, rel=0.02)
    assert model.sampled_loading(0.0, 50e-12, 1e-12) == 1.0


@pytest.mark.parametrize("bad", [dict(r=-1.0), dict(c_pre=float("nan")), dict(c_branch=-1e-12)])
def test_loading_refuses_what_is_not_a_network(bad):
    args = dict(r=4e3, c_pre=50e-12, c_branch=1e-12)
    args.update(bad)
    with pytest.raises(model.ModelError):
        model.sampled_loading(**args)


def test_filter_gain_adds_each_factor_in_db():
    ideal = PLAN.gain_db(20e3)
    f = model.Filter(PLAN, prefilter_mag=0.5, r_source=0.0, c_unit=0.25e-12, prefilter_pole=POLE, a0=1e12)
    assert f.gain_db(20e3) == pytest.approx(ideal - 6.0206, abs=1e-3)    # half the prefilter: -6.02 dB
    g = model.Filter(PLAN, prefilter_mag=1.0, r_source=4e3, c_unit=0.25e-12, prefilter_pole=POLE, a0=1e12)
    assert g.gain_db(20e3) == pytest.approx(ideal + 20 * np.log10(g.loading), abs=1e-9)
    assert g.gain_db(20e3) - ideal == pytest.approx(-0.0148, abs=5e-4)


def test_finite_gain_lowers_the_gain_and_vanishes_with_a0():
    low = model.Filter(PLAN, 1.0, 0.0, 0.25e-12, POLE, a0=1e3).gain_db(20e3)
    high = model.Filter(PLAN, 1.0, 0.0, 0.25e-12, POLE, a0=1e9).gain_db(20e3)
    assert low < high and high == pytest.approx(PLAN.gain_db(20e3), abs=1e-5)
    k1, k4, k5, k6 = PLAN.k
    assert low - high == pytest.approx(20 * np.log10(1 - (2 + k1 + k4 + k5 + k6) / 1e3), abs=1e-6)


def charge_recurrence(plates, n, x=None, e1=None, e2=None):
    """The filter's charge equations in time, written out period by period (phase 1, then phase 2), with
    an input x and slow input offsets e1, e2 of the OTAs (the same at both phase ends of a period).
    Returns y(m), the differential output the ADC reads in phase 2 of each period."""
    k1, k4, k5, k6 = plates.k
    x = np.zeros(n) if x is None else x
    e1 = np.zeros(n) if e1 is None else e1
    e2 = np.zeros(n) if e2 is None else e2
    v1b = vo2a = 0.0                      # V1 at the end of phase 2, Vo2 at the end of phase 1
    s1b_prev = s2a_prev = 0.0
    y = np.zeros(n)
    for m in range(n):
        # phase 1: OTA1 holds (CA alone on its island), OTA2 integrates C5 (from V1) and C4
        v1_ph1 = v1b + e1[m] - s1b_prev
        vo2a = (vo2a - s2a_prev + (1 + k5 + k4) * e2[m] - k5 * v1_ph1) / (1 + k4)
        # phase 2: OTA2 holds (CB alone), the ADC and C6 read the output; OTA1 integrates C1 and C6
        y[m] = -vo2a                      # CB alone holds it: e2 is the same at both phase ends
        v1b = v1b + k1 * x[m] - k6 * y[m] + (1 + k1 + k6) * e1[m] - s1b_prev
        s1b_prev, s2a_prev = e1[m], e2[m]
    return y


def amplitude(y, f, fs=1e6):
    m = np.arange(len(y))
    return 2 * abs(np.mean(y * np.exp(-2j * np.pi * f / fs * m)))


@pytest.mark.parametrize("f", [1e3, 20e3, 137e3])
def test_the_charge_equations_give_h(f):
    n_settle, n = 4000, 10000
    x = np.sin(2 * np.pi * f / 1e6 * np.arange(n_settle + n))
    y = charge_recurrence(PLAN, n_settle + n, x=x)[n_settle:]
    assert amplitude(y, f) == pytest.approx(np.abs(PLAN.h(f)), rel=2e-3)


@pytest.mark.parametrize("ota, f", [(1, 2e3), (1, 60e3), (2, 2e3), (2, 60e3), (2, 310e3)])
def test_offset_transfer_follows_the_charge_equations(ota, f):
    n_settle, n = 4000, 10000
    e = np.sin(2 * np.pi * f / 1e6 * np.arange(n_settle + n))
    y = charge_recurrence(PLAN, n_settle + n, **{f"e{ota}": e})[n_settle:]
    assert amplitude(y, f) == pytest.approx(abs(model.offset_transfer(PLAN, ota, f)), rel=2e-3)


def test_offsets_at_dc():
    """OTA1's offset reaches the output as (K1 + K6) / K6 = 2 times itself; OTA2's is corrected."""
    assert abs(model.offset_transfer(PLAN, 1, 1e-3)) == pytest.approx(2.0, rel=1e-6)
    assert abs(model.offset_transfer(PLAN, 2, 1e-3)) < 1e-6
    y = charge_recurrence(PLAN, 3000, e1=np.full(3000, 1e-3))
    assert y[-1] == pytest.approx(2e-3, rel=1e-6)
    assert abs(charge_recurrence(PLAN, 3000, e2=np.full(3000, 1e-3))[-1]) < 1e-9


KT_C = 1.380649e-23 * 300.15 / 1e-12      # kT/C of 1 pF at 27 C, V^2


def quiet(**kw):
    base = dict(a1=0.0, a2=0.0, b1=0.0, b2=0.0, d=0.0, cov_a2_d=0.0)
    base.update(kw)
    return model.SampledNoise(**base)


def test_noise_of_the_input_branch_has_a_known_answer():
    """kT/C of 1 pF at 27 C sampled onto C1 in each half: K1^2 * 2 kT/C differential, white to 100 kHz
    through H / K1: the integral of |H|^2 is the Butterworth noise bandwidth, about 1.11 fc."""
    k1 = PLAN.k[0]
    got = model.noise_uvrms(PLAN, quiet(a1=2 * k1**2 * KT_C))
    f = np.logspace(1, 5, 20000)
    want = 1e6 * np.sqrt(2 * KT_C * 2 / 1e6 * np.trapezoid(np.abs(PLAN.h(f)) ** 2, f))
    assert got["total"] == pytest.approx(want, rel=1e-3)
    assert 19.0 < got["total"] < 20.0                          # sqrt(2 * 4.14e-9 * 2e-6 * 22.5e3) = 19.3 uV
    assert got["integrator1"] == pytest.approx(got["total"], rel=1e-9)
    double = model.noise_uvrms(PLAN, quiet(a1=k1**2 * KT_C, a2=k1**2 * KT_C))
    assert double["total"] == pytest.approx(got["total"], rel=1e-9)   # phases add in power
    four = model.noise_uvrms(PLAN, quiet(a1=8 * k1**2 * KT_C))
    assert four["total"] == pytest.approx(2 * got["total"], rel=1e-9)


def test_damping_branch_noise_vanishes_at_dc():
    dens = model.noise_density(PLAN, quiet(b1=KT_C), np.array([1e-2, 20e3]))
    assert dens["integrator2"][0] < 1e-12 * dens["integrator2"][1]


def test_output_noise_that_c6_samples_is_corrected_at_low_frequency():
    """d alone is white at the output; with C6 sampling it (cov = -K6 d) it is high-passed: 1 - K6 K5 z / D."""
    k1, k4, k5, k6 = PLAN.k
    f = np.array([100.0, 20e3, 100e3])
    alone = model.noise_density(PLAN, quiet(d=KT_C), f)["ota2_hold"]
    assert alone == pytest.approx(2 / 1e6 * KT_C * np.ones(3), rel=1e-9)
    sampled = quiet(d=KT_C, a2=k6**2 * KT_C, cov_a2_d=-k6 * KT_C)
    dens = model.noise_density(PLAN, sampled, f)
    z = np.exp(2j * np.pi * f / 1e6)
    want = 2 / 1e6 * KT_C * np.abs(1 - k6 * k5 * z / ((1 + k4) * z**2 + (k5 * k6 - k4 - 2) * z + 1)) ** 2
    assert dens["ota2_hold"] == pytest.approx(want, rel=1e-9)
    assert dens["ota2_hold"][0] < 1e-3 * alone[0]
    assert dens["integrator1"] == pytest.approx(np.zeros(3), abs=1e-30)   # all of nA2 is C6's copy of d
    flipped = model.noise_density(PLAN, quiet(d=KT_C, a2=k6**2 * KT_C, cov_a2_d=k6 * KT_C), f)
    assert flipped["ota2_hold"][0] > 3 * alone[0]                          # a wrong sign doubles it


def test_flicker_of_ota1_integrates_to_a_known_answer():
    """Kf / f through |Y/E1| = 2 at low frequencies: 4 Kf ln(f2 / f1) from 10 Hz to 1 kHz."""
    kf = 1e-12
    got = model.noise_uvrms(PLAN, quiet(), flicker=(kf, 0.0), band=(10.0, 1e3))
    assert got["ota1_flicker"] == pytest.approx(1e6 * np.sqrt(4 * kf * np.log(100)), rel=2e-3)
    assert got["ota2_flicker"] == 0.0
    ota2 = model.noise_uvrms(PLAN, quiet(), flicker=(0.0, kf), band=(10.0, 1e3))
    assert ota2["total"] < 0.05 * got["total"]


@pytest.mark.parametrize("bad", [dict(a1=-1e-12), dict(d=float("nan")), dict(a2=1e-12, d=1e-12, cov_a2_d=2e-12)])
def test_noise_refuses_what_is_not_a_variance(bad):
    with pytest.raises(model.ModelError):
        model.noise_uvrms(PLAN, quiet(**bad))
    with pytest.raises(model.ModelError):
        model.noise_uvrms(PLAN, quiet(), flicker=(-1.0, 0.0))


# ---- capacitor mismatch

KIT_LAW = """.subckt cap_cmim PLUS MINUS
.param l=7u
.param w=7u
.param mm_ok=1
.param cap_carea_mm='agauss(1, 0.01, (mm_ok != 1 ? 0 : 1))'
  C1 1 MINUS cmim_core l=l/sf w=w/sf scale='(1+(cap_carea_mm-1)/sqrt(l*w*1e12))'
.ends cap_cmim
"""


def test_the_kits_mismatch_law_is_read(tmp_path):
    lib = tmp_path / "caps.lib"
    lib.write_text(KIT_LAW)
    assert model.cmim_sigma(lib) == pytest.approx(0.01)
    lib.write_text(KIT_LAW.replace("0.01", "0.02"))
    assert model.cmim_sigma(lib) == pytest.approx(0.02)


@pytest.mark.parametrize("edit", [("sqrt(l*w*1e12)", "(l*w*1e12)"), ("agauss(1, 0.01", "gauss(1, 0.01"),
                                  (".subckt cap_cmim", ".subckt cap_other")])
def test_another_mismatch_law_is_refused(tmp_path, edit):
    lib = tmp_path / "caps.lib"
    lib.write_text(KIT_LAW.replace(*edit))
    with pytest.raises(model.ModelError):
        model.cmim_sigma(lib)


def test_dc_gain_spread_is_c1_over_c6():
    """DC gain = C1 / C6: sigma = s sqrt(1/N1 + 1/N6) / sqrt(2 halves), in dB."""
    s = 0.01 / 12.86
    filt = model.Filter(PLAN, 1.0, 0.0, 0.25e-12, POLE, a0=1e9)
    want = 20 / np.log(10) * s * np.sqrt(1 / 4 + 1 / 4) / np.sqrt(2)
    assert model.mismatch_sigma_db(filt, 1e-3, s) == pytest.approx(want, rel=1e-3)
    bigger = model.Filter(model.Biquad(45, 21, 8, 8, 4, 4), 1.0, 0.0, 0.25e-12, POLE, a0=1e9)
    assert model.mismatch_sigma_db(bigger, 1e-3, s) == pytest.approx(want / np.sqrt(2), rel=1e-3)


def test_corner_gain_spread_is_led_by_k4():
    """The 20 kHz gain moves 0.09 dB for 1 % of K4: one 4-plate branch's draw dominates."""
    s = 0.01 / 12.86
    filt = model.Filter(PLAN, 1.0, 0.0, 0.25e-12, POLE, a0=1e9)
    sigma = model.mismatch_sigma_db(filt, 20e3, s)
    k4_alone = 0.09 / 0.01 * s / 2 / np.sqrt(2)
    assert k4_alone < sigma < 3 * k4_alone


def test_settling_error_is_exponential_in_gbw():
    fast = model.Filter(PLAN, 1.0, 0.0, 0.25e-12, POLE, a0=1e9, gbw=100e6)
    assert fast.settling == pytest.approx(1.0, abs=1e-12)
    slow = model.Filter(PLAN, 1.0, 0.0, 0.25e-12, POLE, a0=1e9, gbw=2e6, t_settle=0.45e-6)
    k1, k4, k5, k6 = PLAN.k
    want = np.exp(-2 * np.pi * 2e6 * 0.45e-6 / (1 + k1 + k6)) + np.exp(-2 * np.pi * 2e6 * 0.45e-6 / (1 + k4 + k5))
    assert 1 - slow.settling == pytest.approx(want, rel=1e-9)


def test_prefilter_pole():
    assert model.prefilter(0.0, 500e3) == pytest.approx(1.0)
    assert model.prefilter(500e3, 500e3) == pytest.approx(1 / np.sqrt(2))
    assert model.prefilter(20e3, 500e3) == pytest.approx(1 / np.sqrt(1 + 0.04 ** 2))


# ---- supply coupling

def two_halves(caps, f, vcm=0j, u=0j, o1=0j, o2=0j, errors=None, n=3000, fs=1e6):
    """The biquad's charge equations written for each half circuit with its own capacitors (caps[h][name],
    h = 'p', 'n') and absolute voltages, period by period: phase 1 (OTA1 holds, OTA2 integrates), then phase 2
    (OTA2 holds, the ADC reads, OTA1 integrates). VCM, the input's common mode u and each OTA's output
    common mode (held by its CMFB) are the waveforms Re(P exp(j w t)) given by their phasors; each OTA keeps
    its inputs apart by its error at that phase end (errors[(ota, phase)], a phasor), and their common mode
    is whatever the charges leave. Phase 1 ends half a period before phase 2. Returns the phasors of the
    output Y (voutp - voutn, at the end of phase 2), of OTA1's inputs' common mode at the end of phase 2 and of
    OTA2's at the end of phase 1."""
    errors = errors or {}
    w, period = 2 * np.pi * f, 1 / fs
    q1 = {"p": 0j, "n": 0j}          # CA's charge, OTA1's island in its hold
    q2 = {"p": 0j, "n": 0j}          # CB's charge
    y_out, x1_out, x2_out = [], [], []

    def solve(a, b, cm, e):
        """V_h = a_h S_h - b_h with S_h = s +- e/2 and V_p + V_n = 2 cm: the inputs' common mode s."""
        return (2 * cm + b["p"] + b["n"] - (a["p"] - a["n"]) * e / 2) / (a["p"] + a["n"])

    for m in range(n):
        ra, rb = np.exp(1j * w * (m * period - period / 2)), np.exp(1j * w * m * period)
        # phase 1: OTA1 holds on CA alone
        e = errors.get((1, "p1"), 0) * ra
        s = solve({"p": 1, "n": 1}, {h: q1[h] / caps[h]["CA"] for h in "pn"}, o1 * ra, e)
        v1 = {h: s + (e / 2 if h == "p" else -e / 2) - q1[h] / caps[h]["CA"] for h in "pn"}
        # OTA2 integrates C5 (from V1) and C4 (from its own output), both at VCM on both plates in phase 2
        e = errors.get((2, "p1"), 0) * ra
        a = {h: 1 + caps[h]["C5"] / (caps[h]["CB"] + caps[h]["C4"]) for h in "pn"}
        b = {h: (q2[h] + caps[h]["C5"] * v1[h]) / (caps[h]["CB"] + caps[h]["C4"]) for h in "pn"}
        s2 = solve(a, b, o2 * ra, e)
        s2h = {"p": s2 + e / 2, "n": s2 - e / 2}
        vo2 = {h: a[h] * s2h[h] - b[h] for h in "pn"}
        q2 = {h: caps[h]["CB"] * (s2h[h] - vo2[h]) for h in "pn"}
        x2_out.append(s2 / ra)
        # C1 takes VCM less the input on its top plate
        c1 = {h: caps[h]["C1"] * (vcm - u) * ra for h in "pn"}
        # phase 2: OTA2 holds on CB alone; the ADC reads; half p's output is OTA2's outp pin, port outn
        e = errors.get((2, "p2"), 0) * rb
        s = solve({"p": 1, "n": 1}, {h: q2[h] / caps[h]["CB"] for h in "pn"}, o2 * rb, e)
        vo2 = {h: s + (e / 2 if h == "p" else -e / 2) - q2[h] / caps[h]["CB"] for h in "pn"}
        y_out.append((vo2["n"] - vo2["p"]) / rb)
        port = {"p": vo2["n"], "n": vo2["p"]}          # C6 of half p takes port outp
        # OTA1 integrates C1 (its bottom plate to VCM) and C6 (from the port)
        e = errors.get((1, "p2"), 0) * rb
        a = {h: 1 + (caps[h]["C1"] + caps[h]["C6"]) / caps[h]["CA"] for h in "pn"}
        b = {h: (q1[h] + c1[h] + caps[h]["C1"] * vcm * rb + caps[h]["C6"] * port[h]) / caps[h]["CA"] for h in "pn"}
        s1 = solve(a, b, o1 * rb, e)
        s1h = {"p": s1 + e / 2, "n": s1 - e / 2}
        q1 = {h: caps[h]["CA"] * (s1h[h] - (a[h] * s1h[h] - b[h])) for h in "pn"}
        x1_out.append(s1 / rb)
    tail = slice(n // 2, None)
    return np.mean(y_out[tail]), np.mean(x1_out[tail]), np.mean(x2_out[tail])


NOMINAL = {"CA": 45.0, "CB": 21.0, "C1": 4.0, "C6": 4.0, "C5": 4.0, "C4": 4.0}
MATCHED = {"p": dict(NOMINAL), "n": dict(NOMINAL)}
# the common mode of the tt run, seed 1: VCM loaded to 0.43 V/V, the outputs 5 degrees behind it
RUN_CM = dict(vcm=0.434 * np.exp(-0.058j), u=0.02j, o1=0.437 * np.exp(-0.134j), o2=0.436 * np.exp(-0.135j))


@pytest.mark.parametrize("key", [(1, "p1"), (1, "p2"), (2, "p1"), (2, "p2")])
@pytest.mark.parametrize("f", [10e3, 60e3])
def test_each_phase_ends_error_follows_the_charge_equations(key, f):
    y, _, _ = two_halves(MATCHED, f, errors={key: 1e-3 * np.exp(0.4j)})
    assert y == pytest.approx(1e-3 * np.exp(0.4j) * model.phase_transfer(PLAN, *key, f), rel=1e-9)


def test_errors_alike_at_both_phase_ends_are_the_offset_at_low_frequencies():
    for ota in (1, 2):
        both = sum(model.phase_transfer(PLAN, ota, ph, 10.0) for ph in model.PHASES)
        assert both == pytest.approx(model.offset_transfer(PLAN, ota, 10.0), abs=1e-4)
    assert abs(model.phase_transfer(PLAN, 1, "p2", 1e-3)) == pytest.approx(2.0, rel=1e-6)
    assert abs(model.phase_transfer(PLAN, 1, "p1", 1e-3)) < 1e-6          # only the integrating phase's
    with pytest.raises(model.ModelError):
        model.phase_transfer(PLAN, 1, "p3", 10e3)


def mismatched(d):
    """Each branch's halves (1 + D/2, 1 - D/2) times its plate count."""
    return {h: {k: NOMINAL[k] * (1 + s * d[k] / 2) for k in NOMINAL} for h, s in (("p", 1), ("n", -1))}


D_SEED = {"CA": -3.4e-5, "CB": 2.7e-4, "C1": -3.5e-4, "C6": 3.9e-4, "C5": -8.1e-4, "C4": 5.9e-4}


def run_cm(x1, x2):
    c = model.CommonMode(x1=x1, x2=x2, **RUN_CM)
    return {"p1": c, "p2": c}


@pytest.mark.parametrize("f", [10e3, 37e3])
def test_capacitor_mismatch_against_the_common_mode_follows_each_halfs_charges(f):
    y, x1, x2 = two_halves(mismatched(D_SEED), f, **RUN_CM)
    assert abs(two_halves(MATCHED, f, **RUN_CM)[0]) < 1e-12
    got = model.capacitor_coupling(PLAN, model.plate_mismatch(
        {k: (mismatched(D_SEED)["p"][k], mismatched(D_SEED)["n"][k]) for k in NOMINAL}), run_cm(x1, x2), f)
    assert got == pytest.approx(y, rel=2e-3)
    if f == 10e3:
        # the summing node's common mode lags VCM through CA: about 0.62 V/V, 12 degrees behind, as in the run
        assert abs(x1) == pytest.approx(0.62, abs=0.02) and -14 < np.degrees(np.angle(x1)) < -9
        assert 20 * np.log10(abs(got)) == pytest.approx(-76.6, abs=1.0)


def test_capacitor_terms_scale_and_turn_with_the_mismatch():
    cm = run_cm(0.63 * np.exp(-0.2j), 0.44 * np.exp(-0.13j))
    base = model.capacitor_coupling(PLAN, D_SEED, cm, 10e3)
    doubled = model.capacitor_coupling(PLAN, {k: 2 * v for k, v in D_SEED.items()}, cm, 10e3)
    swapped = model.capacitor_coupling(PLAN, {k: -v for k, v in D_SEED.items()}, cm, 10e3)
    assert doubled == pytest.approx(2 * base, rel=1e-12) and swapped == pytest.approx(-base, rel=1e-12)
    # C1 alone against VCM with a quiet input and the summing node at 1.5 VCM: (2 v - o2 - x1) = v / 2
    only_c1 = {k: (1e-3 if k == "C1" else 0.0) for k in D_SEED}
    c = model.CommonMode(vcm=0.5, x1=0.75, x2=0.5, o1=0.5, o2=0.5)
    got = model.capacitor_coupling(PLAN, only_c1, {"p1": c, "p2": c}, 1e-3)
    assert got == pytest.approx(-1e-3 * 0.25, rel=1e-4)


def test_capacitor_coupling_refuses_missing_or_garbled_input():
    cm = run_cm(0.63, 0.44)
    with pytest.raises(model.ModelError):
        model.capacitor_coupling(PLAN, {k: v for k, v in D_SEED.items() if k != "C6"}, cm, 10e3)
    with pytest.raises(model.ModelError):
        model.capacitor_coupling(PLAN, D_SEED, {"p2": cm["p2"]}, 10e3)
    with pytest.raises(model.ModelError):
        model.capacitor_coupling(PLAN, D_SEED, run_cm(float("nan"), 0.44), 10e3)
    with pytest.raises(model.ModelError):
        model.plate_mismatch({k: (4.0, 4.0) for k in NOMINAL if k != "CB"})
    with pytest.raises(model.ModelError):
        model.plate_mismatch({k: (4.0, -4.0) for k in NOMINAL})
    assert model.plate_mismatch({k: (4.002, 3.998) for k in NOMINAL})["C1"] == pytest.approx(1e-3)


def test_supply_rejection_adds_the_paths_as_phasors():
    """OTA1's integrating-phase error reaches the output twice at low frequencies; errors of opposite sign in
    the two OTAs do not add as if alike."""
    one = {(1, "p2"): 1e-3, (1, "p1"): 0.0, (2, "p1"): 0.0, (2, "p2"): 0.0}
    parts = model.supply_coupling(PLAN, one, 10.0)
    assert model.supply_rejection_db(parts) == pytest.approx(-20 * np.log10(2e-3), abs=1e-3)
    two = model.supply_coupling(PLAN, {k: 2 * v for k, v in one.items()}, 10.0)
    assert model.supply_rejection_db(parts) - model.supply_rejection_db(two) == pytest.approx(6.0206, abs=1e-3)
    alike = {(k, ph): 1e-3 for k in (1, 2) for ph in model.PHASES}
    apart = {(k, ph): (1e-3 if k == 1 else -1e-3) for k in (1, 2) for ph in model.PHASES}
    a, b = (model.supply_rejection_db(model.supply_coupling(PLAN, e, 10e3)) for e in (alike, apart))
    assert abs(a - b) > 1.0
    with_caps = model.supply_coupling(PLAN, alike, 10e3, D_SEED, run_cm(0.63, 0.44))
    assert set(with_caps) == {"ota1", "ota2", "capacitors"}
    with pytest.raises(model.ModelError):
        model.supply_rejection_db(model.supply_coupling(PLAN, {k: 0.0 for k in one}, 10e3))
    with pytest.raises(model.ModelError):
        model.supply_coupling(PLAN, {k: v for k, v in one.items() if k != (2, "p2")}, 10e3)
    with pytest.raises(model.ModelError):
        model.supply_coupling(PLAN, dict(one, **{}) | {(1, "p1"): float("nan")}, 10e3)
    with pytest.raises(model.ModelError):
        model.supply_coupling(PLAN, one, 10e3, D_SEED)                 # mismatch without the common mode
