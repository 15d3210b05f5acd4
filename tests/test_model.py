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


def test_loading_is_fs_c1_r():
    f = model.Filter(PLAN, prefilter_mag=1.0, r_source=4e3, c_unit=0.25e-12, a0=1e12)
    assert f.loading == pytest.approx(1 - 1e6 * 1e-12 * 4e3)             # 0.996: 4 plates of 0.25 pF
    doubled = model.Filter(PLAN, prefilter_mag=1.0, r_source=8e3, c_unit=0.25e-12, a0=1e12)
    assert 1 - doubled.loading == pytest.approx(2 * (1 - f.loading))


def test_filter_gain_adds_each_factor_in_db():
    ideal = PLAN.gain_db(20e3)
    f = model.Filter(PLAN, prefilter_mag=0.5, r_source=0.0, c_unit=0.25e-12, a0=1e12)
    assert f.gain_db(20e3) == pytest.approx(ideal - 6.0206, abs=1e-3)    # half the prefilter: -6.02 dB
    g = model.Filter(PLAN, prefilter_mag=1.0, r_source=4e3, c_unit=0.25e-12, a0=1e12)
    assert g.gain_db(20e3) == pytest.approx(ideal + 20 * np.log10(0.996), abs=1e-6)


def test_finite_gain_lowers_the_gain_and_vanishes_with_a0():
    low = model.Filter(PLAN, 1.0, 0.0, 0.25e-12, a0=1e3).gain_db(20e3)
    high = model.Filter(PLAN, 1.0, 0.0, 0.25e-12, a0=1e9).gain_db(20e3)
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
    filt = model.Filter(PLAN, 1.0, 0.0, 0.25e-12, a0=1e9)
    want = 20 / np.log(10) * s * np.sqrt(1 / 4 + 1 / 4) / np.sqrt(2)
    assert model.mismatch_sigma_db(filt, 1e-3, s) == pytest.approx(want, rel=1e-3)
    bigger = model.Filter(model.Biquad(45, 21, 8, 8, 4, 4), 1.0, 0.0, 0.25e-12, a0=1e9)
    assert model.mismatch_sigma_db(bigger, 1e-3, s) == pytest.approx(want / np.sqrt(2), rel=1e-3)


def test_corner_gain_spread_is_led_by_k4():
    """The 20 kHz gain moves 0.09 dB for 1 % of K4: one 4-plate branch's draw dominates."""
    s = 0.01 / 12.86
    filt = model.Filter(PLAN, 1.0, 0.0, 0.25e-12, a0=1e9)
    sigma = model.mismatch_sigma_db(filt, 20e3, s)
    k4_alone = 0.09 / 0.01 * s / 2 / np.sqrt(2)
    assert k4_alone < sigma < 3 * k4_alone


def test_settling_error_is_exponential_in_gbw():
    fast = model.Filter(PLAN, 1.0, 0.0, 0.25e-12, a0=1e9, gbw=100e6)
    assert fast.settling == pytest.approx(1.0, abs=1e-12)
    slow = model.Filter(PLAN, 1.0, 0.0, 0.25e-12, a0=1e9, gbw=2e6, t_settle=0.45e-6)
    k1, k4, k5, k6 = PLAN.k
    want = np.exp(-2 * np.pi * 2e6 * 0.45e-6 / (1 + k1 + k6)) + np.exp(-2 * np.pi * 2e6 * 0.45e-6 / (1 + k4 + k5))
    assert 1 - slow.settling == pytest.approx(want, rel=1e-9)


def test_prefilter_pole():
    assert model.prefilter(0.0, 500e3) == pytest.approx(1.0)
    assert model.prefilter(500e3, 500e3) == pytest.approx(1 / np.sqrt(2))
    assert model.prefilter(20e3, 500e3) == pytest.approx(1 / np.sqrt(1 + 0.04 ** 2))
