"""The cascade's model (beglif.model: Cascade, CascadeFilter, cascade_noise_density): hand-typed known answers,
and the charge equations of both stages written out in time (stage A on swapped phases, stage B sampling A's
output while A holds it)."""
import dataclasses

import numpy as np
import pytest

from beglif import model

FS = 1e6
A = model.Biquad(CA=47, CB=19, C1=4, C6=4, C5=4, C4=5)        # Q 0.5412
B = model.Biquad(CA=17, CB=50, C1=2, C6=2, C5=7, C4=5)        # Q 1.3066
PLAN = model.Cascade(A, B)
SWAPPED = model.Cascade(B, A)
B_HALF_Q = model.Cascade(A, model.Biquad(17, 50, 2, 2, 7, 10))   # stage B's damping doubled: Q about halved
POLE = 796e3                                                   # the prefilter's pole at typ
KT_C = 1.380649e-23 * 300.15 / 1e-12                           # kT/C of 1 pF at 27 C, V^2


def test_the_netlists_hold_the_plan():
    assert model.design_cascade() == PLAN


@pytest.mark.parametrize("f, db", [(1.0, 0.0), (10e3, 0.010), (20e3, -2.928), (100e3, -55.31)])
def test_cascade_gain_of_the_plate_counts(f, db):
    assert PLAN.gain_db(f) == pytest.approx(db, abs=0.005)


def test_a_stage_with_q_halved_is_caught():
    assert B_HALF_Q.gain_db(20e3) < -2.928 - 3.0
    assert model.Cascade(model.Biquad(47, 19, 4, 4, 4, 10), B).gain_db(20e3) < -2.928 - 3.0


def cascade_recurrence(a, b, n, x=None, src=None):
    """Both stages' charge equations in time, period by period: the clock's phase 1 (A's phase 2: A holds its
    output y_A + dA, which A's C6 and B's C1 read; B's OTA2 integrates), then phase 2 (A's phase 1: A's C1 samples
    x, A's OTA2 integrates; B holds, the ADC reads y_B + dB, B's C6 reads it). src: white samples added at each
    phase end, each named by what it is: dA, dB, the charges into each integrator that no other probe shares
    (eA1, eA2, fA1, fA2 of stage A's nA and nB at its phase ends 1 and 2; eB1 ... fB2 of stage B's). Returns the
    ADC's reading, one a period."""
    src = src or {}
    z = np.zeros(n)
    g = {k: src.get(k, z) for k in ("dA", "dB", "eA1", "eA2", "fA1", "fA2", "eB1", "eB2", "fB1", "fB2")}
    x = z if x is None else x
    k1a, k4a, k5a, k6a = a.k
    k1b, k4b, k5b, k6b = b.k
    ya = v1a = yb = v1b = 0.0
    na1a = nb2a = na1b = nb2b = 0.0        # the last phase end's charges, each entering its island next
    out = np.zeros(n)
    for m in range(n):
        # clock phase 1: stage A in its phase 2, stage B in its phase 1
        read_a = ya + g["dA"][m]
        na2a = -k6a * read_a + g["eA2"][m]
        v1a += -na1a + na2a
        nb2a_now = g["fA2"][m]
        nb1b = g["fB1"][m]
        yb = (yb + k5b * v1b + nb2b - nb1b) / (1 + k4b)
        na1b = -k1b * read_a + g["eB1"][m]
        # clock phase 2: stage A in its phase 1, stage B in its phase 2
        nb1a = g["fA1"][m]
        ya = (ya + k5a * v1a + nb2a - nb1a) / (1 + k4a)
        nb2a = nb2a_now
        na1a = -k1a * x[m] + g["eA1"][m]
        out[m] = yb + g["dB"][m]
        na2b = -k6b * out[m] + g["eB2"][m]
        v1b += -na1b + na2b
        nb2b = g["fB2"][m]
    return out


def amplitude(y, f):
    m = np.arange(len(y))
    return 2 * abs(np.mean(y * np.exp(-2j * np.pi * f / FS * m)))


@pytest.mark.parametrize("f", [2e3, 20e3, 70e3])
def test_the_charge_equations_give_ha_hb(f):
    n_settle, n = 3000, 10000
    x = np.sin(2 * np.pi * f / FS * np.arange(n_settle + n))
    y = cascade_recurrence(A, B, n_settle + n, x=x)[n_settle:]
    assert amplitude(y, f) == pytest.approx(np.abs(PLAN.h(f)), rel=2e-3)


def quiet(**kw):
    base = dict(a1=0.0, a2=0.0, b1=0.0, b2=0.0, d=0.0, cov_a2_d=0.0)
    base.update(kw)
    return model.SampledNoise(**base)


def probes_of(source: str, a=A, b=B) -> model.CascadeSampledNoise:
    """What the bench's probes read for one unit-variance source of cascade_recurrence: the variances of nA and
    nB of each stage at its phase ends, B's d and the two covariances."""
    k1a, k4a, k5a, k6a = a.k
    k1b, k4b, k5b, k6b = b.k
    sa, sb, c = {}, {}, 0.0
    if source == "dA":                      # A's output as A's C6 and B's C1 read it
        sa, sb, c = dict(a2=k6a**2), dict(a1=k1b**2), k6a * k1b
    elif source == "dB":                    # B's output as the ADC and B's C6 read it
        sb = dict(a2=k6b**2, d=1.0, cov_a2_d=-k6b)
    else:
        stage, phase = source[1], source[2]
        key = {"e": "a", "f": "b"}[source[0]] + phase
        (sa if stage == "A" else sb)[key] = 1.0
    return model.CascadeSampledNoise(quiet(**sa), quiet(**sb), c)


SOURCES = ["dA", "dB", "eA1", "eA2", "fA1", "fA2", "eB1", "eB2", "fB1", "fB2"]


@pytest.mark.parametrize("source", SOURCES)
def test_each_source_reaches_the_output_as_the_model_says(source):
    """A unit impulse of one source through the charge equations: |DFT|^2 of the output is the model's one-sided
    density times fs / 2 at every bin (a white source of unit variance has density 2 / fs)."""
    n = 4096
    imp = np.zeros(n)
    imp[0] = 1.0
    y = cascade_recurrence(A, B, n, src={source: imp})
    f = np.arange(1, n // 2) * FS / n
    got = np.abs(np.fft.rfft(y)[1:n // 2]) ** 2
    dens = model.cascade_noise_density(PLAN, probes_of(source), f)
    want = sum(dens.values()) * FS / 2
    assert got == pytest.approx(want, rel=1e-6, abs=1e-9 * want.max())


def test_a_wrong_covariance_sign_is_caught():
    """A's output noise that A's C6 takes back is high-passed by A's loop: with the covariance's sign flipped
    it is boosted instead."""
    good = probes_of("dA")
    flipped = dataclasses.replace(good, cov_a2a_a1b=-good.cov_a2a_a1b)
    f = np.array([200.0, 1e3])
    low = sum(model.cascade_noise_density(PLAN, good, f).values())
    high = sum(model.cascade_noise_density(PLAN, flipped, f).values())
    assert np.all(high > 100 * low)
    assert high[0] == pytest.approx(2 / FS * 4, rel=1e-3)        # twice A's output at low frequencies


def test_input_ktc_through_the_cascade_has_a_known_answer():
    """kT/C of 1 pF at 27 C on stage A's input branch, both halves: K1^2 2 kT/C into A's OTA1, reaching the output
    as an input sample does, H_A H_B / K1. Over 10 Hz - 100 kHz: sqrt(4 kT/C / fs * 1.026 fc) = 18.4 uV, the
    fourth-order Butterworth's noise bandwidth 1.026 fc."""
    k1a = A.k[0]
    s = model.CascadeSampledNoise(quiet(a1=2 * k1a**2 * KT_C), quiet(), 0.0)
    got = model.cascade_noise_uvrms(PLAN, s)
    assert got["total"] == pytest.approx(18.4, abs=0.2)
    assert got["a_integrator1"] == pytest.approx(got["total"], rel=1e-9)
    assert model.cascade_noise_uvrms(SWAPPED, dataclasses.replace(s, a=quiet(a1=2 * B.k[0] ** 2 * KT_C)))[
        "total"] == pytest.approx(18.4, abs=0.2)     # the product alone does not see the order ...
    swapped = model.cascade_noise_uvrms(SWAPPED, model.CascadeSampledNoise(quiet(), quiet(b1=KT_C), 0.0))
    plan = model.cascade_noise_uvrms(PLAN, model.CascadeSampledNoise(quiet(), quiet(b1=KT_C), 0.0))
    assert abs(swapped["total"] / plan["total"] - 1) > 0.2     # ... stage B's damping branch does


def test_stage_b_alone_is_the_biquads_model():
    s = model.CascadeSampledNoise(quiet(), quiet(a2=2e-10, b1=3e-10, b2=1e-10, d=4e-9, cov_a2_d=-2e-10), 0.0)
    got = model.cascade_noise_uvrms(PLAN, s)
    alone = model.noise_uvrms(B, s.b)
    assert got["total"] == pytest.approx(alone["total"], rel=1e-12)
    assert got["b_ota2_hold"] == pytest.approx(alone["ota2_hold"], rel=1e-12)


def test_flicker_of_both_ota1_integrates_to_a_known_answer():
    """Each OTA1's Kf / f reaches the output twice at low frequencies (stage B passes A's at 0 dB): 8 Kf ln(100)
    from 10 Hz to 1 kHz, the OTA2s' corrected."""
    kf = 1e-12
    got = model.cascade_noise_uvrms(PLAN, model.CascadeSampledNoise(quiet(), quiet(), 0.0), flicker=(kf, kf),
                                    band=(10.0, 1e3))
    ota1 = np.hypot(got["a_ota1_flicker"], got["b_ota1_flicker"])
    assert ota1 == pytest.approx(1e6 * np.sqrt(8 * kf * np.log(100)), rel=5e-3)
    assert np.hypot(got["a_ota2_flicker"], got["b_ota2_flicker"]) < 0.1 * ota1


@pytest.mark.parametrize("bad", [dict(a=quiet(a1=-1e-12)), dict(b=quiet(d=float("nan"))),
                                 dict(cov_a2a_a1b=float("nan")),
                                 dict(a=quiet(a2=1e-12), b=quiet(a1=1e-12), cov_a2a_a1b=2e-12)])
def test_cascade_noise_refuses_what_is_not_a_variance(bad):
    args = dict(a=quiet(), b=quiet(), cov_a2a_a1b=0.0)
    args.update(bad)
    with pytest.raises(model.ModelError):
        model.cascade_noise_uvrms(PLAN, model.CascadeSampledNoise(**args))
    with pytest.raises(model.ModelError):
        model.cascade_noise_uvrms(PLAN, model.CascadeSampledNoise(quiet(), quiet(), 0.0), flicker=(-1.0, 0.0))


# ---- the cascade's gain factors

def cascade_filter(stages=PLAN, **kw):
    args = dict(prefilter_mag=1.0, r_source=4e3, c_unit=0.25e-12, prefilter_pole=POLE, a0=1e12)
    args.update(kw)
    return model.CascadeFilter(stages, **args)


def test_input_loading_is_stage_as_c1_on_the_prefilter():
    """Stage A's 4 plates (1 pF) on 4 kOhm and the prefilter's 50 pF: 0.17 % low; stage B's 2 plates would
    give half."""
    assert 1 - cascade_filter().loading == pytest.approx(1.70e-3, rel=0.01)
    assert 1 - cascade_filter(SWAPPED).loading == pytest.approx(0.84e-3, rel=0.02)


def test_hold_loads_are_the_next_branch_and_the_adc():
    """Stage A's OTA2 holds onto its C6 (4 plates) and B's C1 (2): 1.5 pF; stage B's onto its C6 (2) and the
    ADC's 2 pF: 2.5 pF."""
    assert cascade_filter().hold_load == pytest.approx({"a": 1.5e-12, "b": 2.5e-12}, rel=1e-12)
    assert cascade_filter(SWAPPED).hold_load["b"] == pytest.approx(3.0e-12, rel=1e-12)


def test_hold_settling_follows_the_load():
    """GBW 1 MHz with 3 pF, 0.45 us: onto 1.5 pF exp(-5.655) = 3.50e-3, onto 2.5 pF exp(-3.393) = 3.36e-2."""
    filt = cascade_filter(gbw=1e6)
    assert 1 - filt.hold["a"] == pytest.approx(3.50e-3, rel=2e-3)
    assert 1 - filt.hold["b"] == pytest.approx(3.36e-2, rel=2e-3)
    assert cascade_filter(gbw=100e6).hold == pytest.approx({"a": 1.0, "b": 1.0}, abs=1e-12)


def test_finite_gain_of_each_stage():
    """A0 = 1000: stage A (1 + 8/47) + (1 + 9/19) = 2.6439e-3, stage B (1 + 4/17) + (1 + 12/50) = 2.4753e-3."""
    fg = cascade_filter(a0=1e3).finite_gain
    assert 1 - fg["a"] == pytest.approx(2.6439e-3, rel=1e-4)
    assert 1 - fg["b"] == pytest.approx(2.4753e-3, rel=1e-4)


def test_gain_adds_each_factor_in_db():
    filt = cascade_filter(prefilter_mag=0.5, r_source=0.0, a0=1e3, gbw=1e6)
    want = (-2.928 - 6.0206 + 20 * np.log10((1 - 2.6439e-3) * (1 - 2.4753e-3))
            + 20 * np.log10(filt.settling["a"] * filt.settling["b"]) + 20 * np.log10((1 - 3.50e-3) * (1 - 3.36e-2)))
    assert filt.gain_db(20e3) == pytest.approx(want, abs=2e-3)
    assert cascade_filter(r_source=0.0).gain_db(20e3) == pytest.approx(-2.928, abs=2e-3)


@pytest.mark.parametrize("bad", [dict(a0=float("nan")), dict(a0=-1e3), dict(c_unit=0.0), dict(prefilter_pole=0.0),
                                 dict(prefilter_mag=float("nan")), dict(prefilter_mag=0.0), dict(gbw=None),
                                 dict(r_source=-1.0), dict(t_settle=0.0), dict(c_adc=float("nan"))])
def test_a_missing_or_garbled_parameter_fails(bad):
    with pytest.raises(model.ModelError):
        cascade_filter(**bad)
    with pytest.raises(model.ModelError):
        model.CascadeFilter(A, 1.0, 4e3, 0.25e-12, POLE, 1e4)          # a biquad is not a cascade
