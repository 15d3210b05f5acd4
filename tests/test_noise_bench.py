"""Known answers for the noise bench's checks (benches/noise.py): the kT/C floor of each branch, the
printed variances and capacitances it reads, and the frozen-phase .op check it shares with the
stability bench."""
import os
import sys
from types import SimpleNamespace

import numpy as np
import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path[:0] = [ROOT, os.path.join(ROOT, "benches")]

import noise  # noqa: E402
from beglif.model import Biquad  # noqa: E402
from beglif.netlist import Leaf  # noqa: E402
from beglif.raw import Raw  # noqa: E402

KT_300 = 1.380649e-23 * 300.15        # 27 C


def test_ktc_of_one_picofarad_at_27_and_minus_40_c():
    floor = noise.ktc({"C1": 1e-12, "C4": 0.5e-12}, 27.0)
    assert floor["C1"] == pytest.approx(4.1440e-9, rel=1e-4)            # 64.37 uV rms
    assert floor["C4"] == pytest.approx(2 * floor["C1"], rel=1e-12)
    assert noise.ktc({"C1": 1e-12}, -40.0)["C1"] == pytest.approx(1.380649e-23 * 233.15 / 1e-12, rel=1e-9)


def _floor():
    return {name: KT_300 / 1e-12 for name in noise.CAPS}


@pytest.mark.parametrize("ratio", [0.9, 0.5, 0.0])
def test_variance_below_ktc_fails(ratio):
    sigma2 = {name: 2.0 * s for name, s in _floor().items()}
    sigma2["C5"] = ratio * _floor()["C5"]
    with pytest.raises(noise.NoiseError, match="C5: variance .* below kT/C"):
        noise.check_floor(sigma2, _floor())


def test_variance_above_ktc_passes():
    noise.check_floor({name: 1.1 * s for name, s in _floor().items()}, _floor())


@pytest.mark.parametrize("low", ["C1", "C4"])
def test_the_branch_below_its_floor_is_named_in_either_order(low):
    sigma2 = {name: 1.5 * s for name, s in _floor().items()}
    sigma2[low] = 0.8 * _floor()[low]
    with pytest.raises(noise.NoiseError, match=f"^{low}:"):
        noise.check_floor(sigma2, _floor())


def test_missing_branch_fails_the_floor():
    sigma2 = {name: 2.0 * s for name, s in _floor().items() if name != "C6"}
    with pytest.raises(noise.NoiseError, match="C6"):
        noise.check_floor(sigma2, _floor())


LOG = """Doing analysis at TEMP = 27.000000
c_C1 = 1.00053E-12
c_C6 = 1.00053E-12
c_C5 = 1.00053E-12
c_C4 = 1.00053E-12
s2_C1 = 4.10227E-09
s2_C6 = 4.09472E-09
s2_C5 = 1.00942E-08
s2_C4 = 3.69384E-09
"""


def test_printed_values_are_read():
    s2 = noise.printed(LOG, "s2")
    assert s2 == {"C1": 4.10227e-9, "C6": 4.09472e-9, "C5": 1.00942e-8, "C4": 3.69384e-9}
    assert noise.printed(LOG, "c")["C4"] == pytest.approx(1.00053e-12)


@pytest.mark.parametrize("log, match", [
    (LOG.replace("s2_C5 = 1.00942E-08\n", ""), "s2_C5 was not printed"),
    (LOG.replace("1.00942E-08", "nan"), "not a positive number"),
    (LOG.replace("1.00942E-08", "-1.00942E-08"), "not a positive number"),
    (LOG.replace("1.00942E-08", "0"), "not a positive number"),
    (LOG.replace("1.00942E-08", "1.0x"), "not a number"),
    ("", "was not printed"),
])
def test_missing_or_garbled_values_fail(log, match):
    with pytest.raises(noise.NoiseError, match=match):
        noise.printed(log, "s2")


def _op(values):
    data = {"v-sweep": np.zeros(1), **{f"v({n})": np.array([v]) for n, v in values.items()}}
    return Raw("Operating Point", list(data), ["voltage"] * len(data), data)


def test_op_beyond_20_mv_fails_and_within_passes():
    held = {"xdut.xbq.xota1.tail": 0.40, "xdut.vcm": 1.65}
    assert noise.st.op_check(_op({**held, "xdut.vcm": 1.669}), held, "noise p1") == pytest.approx(0.019)
    with pytest.raises(noise.st.OpError, match="21.0 mV at xdut.vcm"):
        noise.st.op_check(_op({**held, "xdut.vcm": 1.671}), held, "noise p1")
    with pytest.raises(noise.st.OpError, match="21.0 mV at xdut.vcm"):
        noise.st.op_check(_op({**held, "xdut.vcm": 1.629}), held, "noise p1")


def _flat(counts):
    """A flat netlist with `counts[branch]` plates on each branch of half p, and a stray plate elsewhere."""
    leaves = [Leaf(f"xdut.xbq.x{name.lower()}p.xu{k}", [f"xdut.xbq.{top}", f"xdut.xbq.{bot}"], "cap_cmim", {})
              for name, (top, bot) in noise.CAPS.items() for k in range(counts[name])]
    leaves.append(Leaf("xdut.xbq.xc1n.xu1", ["xdut.xbq.k1bn", "xdut.xbq.k1an"], "cap_cmim", {}))
    return SimpleNamespace(instance="xdut", leaves=leaves)


def test_branch_plates_are_the_models_count():
    plates = Biquad(CA=45, CB=21, C1=4, C6=4, C5=4, C4=4)
    names = noise.branch_plates(_flat({"C1": 4, "C6": 4, "C5": 4, "C4": 4}), plates)
    assert names["C1"] == [f"xdut.xbq.xc1p.xu{k}" for k in range(4)]
    with pytest.raises(noise.NoiseError, match="C6: 3 plates"):
        noise.branch_plates(_flat({"C1": 4, "C6": 3, "C5": 4, "C4": 4}), plates)
