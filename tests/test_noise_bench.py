"""Known answers for the noise bench's checks (benches/noise.py): the kT/C floor of each integrator, the
probes, the covariance, the OTA's 1/f fit, the printed values it reads, and the frozen-phase .op check it
shares with the stability bench."""
import os
from types import SimpleNamespace

import numpy as np
import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
from beglif import frozen
from beglif.model import Biquad
from beglif.netlist import Leaf
from beglif.raw import Raw
from benches import noise

KT_300 = 1.380649e-23 * 300.15        # 27 C


PLAN = Biquad(CA=45, CB=21, C1=4, C6=4, C5=4, C4=4)
CAP = {name: 1e-12 for name in noise.CAPS}


def test_ktc_floor_of_each_integrator():
    """nA = (C1 v1 + C6 v6) / CA: each 1 pF branch adds 2 halves * (1/11.25)^2 kT/1pF, CA being 11.25 pF."""
    floor = noise.ktc_floor(CAP, PLAN, 27.0)
    assert floor["na"] == pytest.approx(2 * 2 * KT_300 * 1e-12 / (11.25e-12) ** 2, rel=1e-9)
    assert floor["nb"] == pytest.approx(2 * 2 * KT_300 * 1e-12 / (5.25e-12) ** 2, rel=1e-9)
    cold = noise.ktc_floor(CAP, PLAN, -40.0)
    assert cold["na"] == pytest.approx(floor["na"] * 233.15 / 300.15, rel=1e-9)


def _sampled(scale_a=1.0, scale_b=1.0):
    floor = noise.ktc_floor(CAP, PLAN, 27.0)
    return noise.model.SampledNoise(a1=scale_a * floor["na"] / 2, a2=scale_a * floor["na"] / 2,
                                    b1=scale_b * floor["nb"] / 2, b2=scale_b * floor["nb"] / 2,
                                    d=1e-9, cov_a2_d=0.0)


@pytest.mark.parametrize("ratio", [0.9, 0.5, 0.0])
def test_variance_below_ktc_fails(ratio):
    with pytest.raises(noise.NoiseError, match="nb: variance .* below kT/C"):
        noise.check_floor(_sampled(scale_b=ratio), noise.ktc_floor(CAP, PLAN, 27.0))


def test_variance_above_ktc_passes():
    noise.check_floor(_sampled(1.1, 1.1), noise.ktc_floor(CAP, PLAN, 27.0))


@pytest.mark.parametrize("low", ["na", "nb"])
def test_the_integrator_below_its_floor_is_named_in_either_order(low):
    sampled = _sampled(0.8, 1.5) if low == "na" else _sampled(1.5, 0.8)
    with pytest.raises(noise.NoiseError, match=f"^{low}:"):
        noise.check_floor(sampled, noise.ktc_floor(CAP, PLAN, 27.0))


def test_covariance_from_the_sum():
    """var(nA + d) = var nA + var d + 2 cov: a sum below the parts gives a negative covariance."""
    s2 = {"p1": {"na": 1e-10, "nb": 4e-10},
          "p2": {"na": 2e-10, "nb": 5e-10, "d": 9e-10, "nad": 9e-10}}
    got = noise.sampled_noise(s2)
    assert (got.a1, got.a2, got.b1, got.b2, got.d) == (1e-10, 2e-10, 4e-10, 5e-10, 9e-10)
    assert got.cov_a2_d == pytest.approx(-1e-10)
    s2["p2"]["nad"] = 13e-10
    assert noise.sampled_noise(s2).cov_a2_d == pytest.approx(1e-10)


def test_probe_reads_each_branch_half_p_less_half_n():
    lines = noise.probe_lines({"": PLAN})
    na = next(line for line in lines if line.startswith("BNA "))
    assert "0.08888888889*(v(xdut.xbq.k1bp)-v(xdut.xbq.k1ap)-v(xdut.xbq.k1bn)+v(xdut.xbq.k1an))" in na
    assert "(v(xdut.xbq.k6bp)-v(xdut.xbq.k6ap)-v(xdut.xbq.k6bn)+v(xdut.xbq.k6an))" in na
    nb = next(line for line in lines if line.startswith("BNB "))
    assert "0.1904761905*(v(xdut.xbq.k5bp)" in nb and "k4bp" in nb and "k1bp" not in nb
    assert lines[-2:] == ["BD d 0 V = v(adcp)-v(adcn)", "BNAD nad 0 V = v(na)+v(d)"]


STAGE_A = Biquad(CA=47, CB=19, C1=4, C6=4, C5=4, C4=5)
STAGE_B = Biquad(CA=17, CB=50, C1=2, C6=2, C5=7, C4=5)


def test_cascade_probes_read_each_stage_by_its_own_counts():
    """Stage A's nA on xbqa with K1 = 4/47, stage B's on xbqb with K1 = 2/17: the stages swapped would swap them."""
    lines = noise.probe_lines({"_a": STAGE_A, "_b": STAGE_B}, noise.TOPS["beglif4"])
    by_name = {line.split()[0]: line for line in lines}
    assert "0.08510638298*(v(xdut.xbqa.k1bp)-v(xdut.xbqa.k1ap)" in by_name["BNA_A"]
    assert "0.1176470588*(v(xdut.xbqb.k1bp)-v(xdut.xbqb.k1ap)" in by_name["BNA_B"]
    assert "0.2631578947*(v(xdut.xbqa.k4bp)" in by_name["BNB_A"] and "xbqb" not in by_name["BNB_A"]
    assert "0.1*(v(xdut.xbqb.k4bp)" in by_name["BNB_B"]
    assert by_name["BNA_AB"].endswith("V = v(na_a)+v(na_b)") and by_name["BNAD_B"].endswith("V = v(na_b)+v(d)")
    for probes in noise.TOPS["beglif4"].measured.values():
        assert set(probes) <= {line.split()[1] for line in lines}


def test_cascade_variances_take_stage_as_phases_swapped():
    """Stage A's phase 1 (its input sample) is the clock's phase 2; the covariances from the sums."""
    s2 = {"p1": {"na_a": 1e-10, "nb_a": 2e-10, "na_b": 3e-10, "nb_b": 4e-10, "na_ab": 3e-10},
          "p2": {"na_a": 5e-10, "nb_a": 6e-10, "na_b": 7e-10, "nb_b": 8e-10, "d": 9e-10, "nad_b": 12e-10}}
    got = noise.cascade_sampled_noise(s2)
    assert (got.a.a1, got.a.a2, got.a.b1, got.a.b2) == (5e-10, 1e-10, 6e-10, 2e-10)
    assert (got.b.a1, got.b.a2, got.b.b1, got.b.b2, got.b.d) == (3e-10, 7e-10, 4e-10, 8e-10, 9e-10)
    assert got.cov_a2a_a1b == pytest.approx(-0.5e-10) and got.b.cov_a2_d == pytest.approx(-2e-10)
    s2["p1"]["na_ab"] = 5e-10
    assert noise.cascade_sampled_noise(s2).cov_a2a_a1b == pytest.approx(0.5e-10)
    del s2["p1"]["na_ab"]
    with pytest.raises(KeyError):
        noise.cascade_sampled_noise(s2)


def test_an_unknown_top_fails():
    with pytest.raises(SystemExit, match="beglif4"):
        noise.main(["beglif8"])
    with pytest.raises(SystemExit):
        noise.main(["beglif4", "beglif"])


def test_the_adc_becomes_quiet_only_where_the_bench_takes_its_loads_once():
    bench = noise.rig.sources(clk_level="0")
    quiet = noise.quiet_adc(bench)
    assert "adcload" not in quiet and quiet.count("noisy=0") == 2
    with pytest.raises(noise.NoiseError, match="adc"):
        noise.quiet_adc(bench.replace(noise.ADC_LINE, ""))
    with pytest.raises(noise.NoiseError, match="adc"):
        noise.quiet_adc(bench + noise.ADC_LINE + "\n")


def _density(white, kf, f=None):
    f = np.logspace(1, 8, 71) if f is None else f
    return f, white + kf / f


def test_flicker_fit_has_a_known_answer():
    f, s = _density(25e-18, 3e-11)
    white, kf, misfit = noise.fit_flicker(f, s)
    assert white == pytest.approx(25e-18, rel=1e-6) and kf == pytest.approx(3e-11, rel=1e-6)
    assert misfit < 1e-9
    _, kf2, _ = noise.fit_flicker(*_density(25e-18, 6e-11))
    assert kf2 == pytest.approx(2 * kf, rel=1e-6)


def test_flicker_fit_refuses_bad_densities():
    f, s = _density(25e-18, 3e-11)
    with pytest.raises(noise.NoiseError, match="not positive"):
        noise.fit_flicker(f, np.where(f > 1e3, s, -s))
    with pytest.raises(noise.NoiseError, match="points"):
        noise.fit_flicker(f[:5], s[:5])
    with pytest.raises(noise.NoiseError):
        noise.fit_flicker(f, 25e-18 - 3e-14 * f)          # a density that rises: no white + Kf / f


def test_density_file_missing_or_garbled_fails(tmp_path):
    with pytest.raises(noise.NoiseError):
        noise.read_density(tmp_path / "none.dat")
    bad = tmp_path / "bad.dat"
    bad.write_text("1 2\n3 x\n")
    with pytest.raises(noise.NoiseError):
        noise.read_density(bad)
    short = tmp_path / "short.dat"
    short.write_text("1 2\n3 4\n")
    with pytest.raises(noise.NoiseError, match="10 rows"):
        noise.read_density(short)


LOG = """Doing analysis at TEMP = 27.000000
c_C1 = 1.00053E-12
c_C6 = 1.00053E-12
c_C5 = 1.00053E-12
c_C4 = 1.00053E-12
s2_na = 1.29387E-10
s2_nb = 6.15834E-10
"""


def test_printed_values_are_read():
    assert noise.printed(LOG, "s2", ("na", "nb")) == {"na": 1.29387e-10, "nb": 6.15834e-10}
    assert noise.printed(LOG, "c", noise.CAPS)["C4"] == pytest.approx(1.00053e-12)


@pytest.mark.parametrize("log, match", [
    (LOG.replace("s2_nb = 6.15834E-10\n", ""), "'s2_nb' was not printed"),
    (LOG.replace("6.15834E-10", "nan"), "s2_nb' printed as nan"),
    (LOG.replace("6.15834E-10", "-6.15834E-10"), "not a positive number"),
    (LOG.replace("6.15834E-10", "0"), "not a positive number"),
    (LOG.replace("6.15834E-10", "1.0x"), "not a number"),
    ("", "was not printed"),
])
def test_missing_or_garbled_values_fail(log, match):
    with pytest.raises(noise.NoiseError, match=match):
        noise.printed(log, "s2", ("na", "nb"))


def _op(values):
    data = {"v-sweep": np.zeros(1), **{f"v({n})": np.array([v]) for n, v in values.items()}}
    return Raw("Operating Point", list(data), ["voltage"] * len(data), data)


def test_op_beyond_20_mv_fails_and_within_passes():
    held = {"xdut.xbq.xota1.tail": 0.40, "xdut.vcm": 1.65}
    assert frozen.op_check(_op({**held, "xdut.vcm": 1.669}), held, "noise p1") == pytest.approx(0.019)
    with pytest.raises(frozen.OpError, match="21.0 mV at xdut.vcm"):
        frozen.op_check(_op({**held, "xdut.vcm": 1.671}), held, "noise p1")
    with pytest.raises(frozen.OpError, match="21.0 mV at xdut.vcm"):
        frozen.op_check(_op({**held, "xdut.vcm": 1.629}), held, "noise p1")


def _flat(counts, stage="xbq"):
    """A flat netlist with `counts[branch]` plates on each branch of half p, and a stray plate elsewhere."""
    leaves = [Leaf(f"xdut.{stage}.x{name.lower()}p.xu{k}", [f"xdut.{stage}.{top}", f"xdut.{stage}.{bot}"],
                   "cap_cmim", {})
              for name, (top, bot) in noise.CAPS.items() for k in range(counts[name])]
    leaves.append(Leaf(f"xdut.{stage}.xc1n.xu1", [f"xdut.{stage}.k1bn", f"xdut.{stage}.k1an"], "cap_cmim", {}))
    return SimpleNamespace(instance="xdut", leaves=leaves)


def test_branch_plates_are_the_models_count():
    plates = Biquad(CA=45, CB=21, C1=4, C6=4, C5=4, C4=4)
    names = noise.branch_plates(_flat({"C1": 4, "C6": 4, "C5": 4, "C4": 4}), plates)
    assert names["C1"] == [f"xdut.xbq.xc1p.xu{k}" for k in range(4)]
    with pytest.raises(noise.NoiseError, match="C6: 3 plates"):
        noise.branch_plates(_flat({"C1": 4, "C6": 3, "C5": 4, "C4": 4}), plates)


def test_branch_plates_of_each_stage():
    """Stage A's counts found under xbqa; stage B's counts (C1 of 2 plates) do not match them."""
    flat = _flat({"C1": 4, "C6": 4, "C5": 4, "C4": 5}, stage="xbqa")
    names = noise.branch_plates(flat, STAGE_A, "xbqa")
    assert names["C4"] == [f"xdut.xbqa.xc4p.xu{k}" for k in range(5)]
    with pytest.raises(noise.NoiseError, match="C1: 4 plates"):
        noise.branch_plates(flat, STAGE_B, "xbqa")
    with pytest.raises(noise.NoiseError, match="C1: 0 plates"):
        noise.branch_plates(flat, STAGE_A, "xbqb")
