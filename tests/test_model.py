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


def test_input_branch_transfer_is_h():
    f = np.array([1e3, 20e3, 100e3])
    assert np.allclose(model.branch_transfer(PLAN, "C1", f), np.abs(PLAN.h(f)))
    assert np.allclose(model.branch_transfer(PLAN, "C6", f), np.abs(PLAN.h(f)))      # K6 = K1


def test_damping_and_coupling_branches_vanish_at_dc():
    assert model.branch_transfer(PLAN, "C5", 1e-3) < 1e-6
    assert model.branch_transfer(PLAN, "C4", 1e-3) < 1e-6


def test_noise_of_the_input_branch_alone_has_a_known_answer():
    """kT/C of 1 pF at 27 C on the input branch of one half, white to 100 kHz through H: the integral of
    |H|^2 is the Butterworth noise bandwidth, about 1.11 fc."""
    s2 = 1.380649e-23 * 300.15 / 1e-12
    sig = {"C1": s2, "C6": 0.0, "C5": 0.0, "C4": 0.0}
    got = model.noise_uvrms(PLAN, sig, halves=1)
    f = np.logspace(1, 5, 20000)
    want = 1e6 * np.sqrt(s2 * 2 / 1e6 * np.trapezoid(np.abs(PLAN.h(f)) ** 2, f))
    assert got == pytest.approx(want, rel=1e-3)
    assert 13.0 < got < 14.2                                   # sqrt(4.14e-9 * 2e-6 * 22.5e3) = 13.6 uV
    assert model.noise_uvrms(PLAN, sig, halves=2) == pytest.approx(np.sqrt(2) * got, rel=1e-9)
    four = {k: 4 * v for k, v in sig.items()}
    assert model.noise_uvrms(PLAN, four, halves=1) == pytest.approx(2 * got, rel=1e-9)   # power adds


def test_noise_needs_every_branch():
    with pytest.raises(model.ModelError):
        model.noise_uvrms(PLAN, {"C1": 1e-9})
    with pytest.raises(model.ModelError):
        model.noise_uvrms(PLAN, {"C1": float("nan"), "C6": 0.0, "C5": 0.0, "C4": 0.0})
