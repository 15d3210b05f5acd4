"""Known answers for the OTA's device-by-device supply error (benches/ota_mismatch.py)."""

import pytest

from benches import ota_mismatch as om

OTA = """* test OTA
.subckt ota inp inn outp outn p1 p1b p2 p2b vcm vcmfb vbp vbpc vbnc vbn vdd vss
XMIP fn inp tail vss sg13_hv_nmos w=120u l=1.4u ng=8
XMPSN fn vbp vdd vdd sg13_hv_pmos w=120u l=1u ng=10
XSA1NN ran_b p1 vcm vss sg13_hv_nmos w=0.6u l=0.45u
.ends ota
"""


def test_devices_leave_out_the_switches_and_read_sizes():
    devs = om.devices(OTA)
    assert [(d.name, d.kind, d.gate, d.w, d.l) for d in devs] == [("XMIP", "n", "inp", 120, 1.4),
                                                                    ("XMPSN", "p", "vbp", 120, 1.0)]


def test_a_device_with_m_or_no_sizes_fails():
    with pytest.raises(om.MismatchError, match="m="):
        om.devices(OTA.replace("ng=10", "ng=10 m=2"))
    with pytest.raises(om.MismatchError, match="no w"):
        om.devices(OTA.replace("w=120u l=1u", "w=120e-6 l=1u"))
    with pytest.raises(om.MismatchError, match="no MOS"):
        om.devices("* empty\n")


def test_shifts_touch_one_device_only():
    pair = om.devices(OTA)[0]
    vt = om.shifted(OTA, pair, "vt").splitlines()
    assert "XMIP fn inp_shift tail vss sg13_hv_nmos w=120u l=1.4u ng=8" in vt
    assert "VSHIFT inp_shift inp dc -0.001" in vt                 # the gate 1 mV lower: Vt 1 mV higher
    assert "XMPSN fn vbp vdd vdd sg13_hv_pmos w=120u l=1u ng=10" in vt
    dl = om.shifted(OTA, pair, "dl")
    assert "l=1.403u" in dl and dl.count("l=1u") == 1


def test_kit_law_reads_sigmas_and_checks_the_form(tmp_path):
    (tmp_path / "sg13g2_moshv_mismatch.lib").write_text(
        ".param sg13g2_hv_nmos_delvto_mm  = 0.007\n.param sg13g2_hv_nmos_dl_mm = 3e-9\n"
        ".param sg13g2_hv_pmos_delvto_mm = 0.0045\n.param sg13g2_hv_pmos_dl_mm = 3e-9\n")
    law = "+ delvto='agauss(0, sg13g2_hv_{t}_delvto_mm/sqrt(m*l*w*1e12), (mm_ok != 1 ? 0 : 1))'\n"
    (tmp_path / "sg13g2_moshv_mod_mismatch.lib").write_text(law.format(t="nmos") + law.format(t="pmos"))
    k = om.kit_law(tmp_path)
    pair, source = om.devices(OTA)
    # 7 mV um / sqrt(120 um x 1.4 um) = 0.540 mV; 4.5 mV um / sqrt(120) = 0.411 mV
    assert om.sigmas(pair, k)["vt"] == pytest.approx(0.5401e-3, rel=1e-3)
    assert om.sigmas(source, k)["vt"] == pytest.approx(0.4108e-3, rel=1e-3)
    assert om.sigmas(pair, k)["dl"] == 3e-9
    (tmp_path / "sg13g2_moshv_mod_mismatch.lib").write_text(law.format(t="nmos").replace("sqrt(", "("))
    with pytest.raises(om.MismatchError, match="nmos"):
        om.kit_law(tmp_path)


def test_share_scales_the_change_to_one_sigma():
    # a 1 mV shift moves e by 20 uV/V (in quadrature); at sigma 0.5 mV the share is 10 uV/V, whatever the sign
    assert om.share(3e-6 + 20e-6j, 3e-6, 1e-3, 0.5e-3) == pytest.approx(10e-6)
    assert om.share(3e-6 - 20e-6j, 3e-6, 1e-3, 0.5e-3) == pytest.approx(10e-6)
    assert om.total([3e-6, 4e-6]) == pytest.approx(5e-6)
    assert om.total([]) == 0


@pytest.mark.parametrize("log", ["e_re = 1e-5\n", "e_re = 1e-5\ne_im = nan\n", ""])
def test_a_missing_or_garbled_error_fails(log):
    with pytest.raises(om.MismatchError):
        om.error_of(log)


def test_nominal_start_needs_its_operating_point(tmp_path):
    with pytest.raises(om.MismatchError, match="nominal operating point"):
        om.nodesets(tmp_path / "op.raw")
