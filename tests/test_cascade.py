"""The cascade's plate counts (spice/stages.py, spice/biquad4a.spice, spice/biquad4b.spice): poles, gain, swing."""
import importlib.util
from pathlib import Path

import numpy as np
import pytest

from beglif import model

ROOT = Path(__file__).resolve().parents[1]
FS, F0 = 1e6, 20e3


def stages_module():
    spec = importlib.util.spec_from_file_location("stages", ROOT / "spice" / "stages.py")
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


def target_pole(q: float) -> complex:
    """The bilinear transform of w0^2 / (s^2 + s w0/q + w0^2), prewarped at F0: its upper z-plane pole."""
    wa, c = 2 * FS * np.tan(np.pi * F0 / FS), 2 * FS
    den = np.array([c * c, -2 * c * c, c * c]) + wa / q * np.array([c, 0, -c]) + wa * wa * np.array([1, 2, 1])
    return max(np.roots(den), key=lambda r: r.imag)


def f0_q(p: complex) -> tuple[float, float]:
    s = np.log(p) * FS
    return abs(s) / (2 * np.pi), abs(s) / (-2 * s.real)


def test_generated_files_are_the_generators_output():
    mod = stages_module()
    for name, counts in mod.STAGES.items():
        assert (ROOT / "spice" / f"{name}.spice").read_text() == mod.stage(name, counts)


@pytest.mark.parametrize("stage, q", [("a", 0.5412), ("b", 1.3066)])
def test_each_pole_within_half_a_percent(stage, q):
    bq = getattr(model.design_cascade(), stage)
    f_got, q_got = f0_q(bq.poles()[0])
    f_want, q_want = f0_q(target_pole(q))
    assert abs(f_got / f_want - 1) < 0.005 and abs(q_got / q_want - 1) < 0.005


def test_stage_order_and_q_are_caught():
    """A stage's Q halved or the stages swapped in the counts moves a pole out of its 0.5 %."""
    c = model.design_cascade()
    f_a, q_a = f0_q(c.poles()[0])
    assert abs(q_a / f0_q(target_pole(1.3066))[1] - 1) > 0.3          # stage A is the low-Q one
    halved = model.Biquad(c.b.CA, c.b.CB, c.b.C1, c.b.C6, c.b.C5, 2 * c.b.C4)   # damping doubled: Q about halved
    assert abs(f0_q(halved.poles()[0])[1] / f0_q(target_pole(1.3066))[1] - 1) > 0.3


def test_gains_and_swing():
    c = model.design_cascade()
    g = c.gain_db([1.0, 20e3, 100e3])
    assert abs(g[0]) < 1e-6 and -3.1 < g[1] < -2.9 and g[2] < -55
    # each integrator's output peaks within VCM +-0.5 V at 1 Vpp (0.25 V a side): at most twice the input
    f = np.linspace(10.0, 60e3, 6000)
    for bq, before in ((c.a, 1.0), (c.b, c.a.h(f))):
        k1, k4, k5, k6 = bq.k
        z = np.exp(2j * np.pi * f / FS)
        v1 = np.abs(before * bq.h(f) * (1 + k4 - 1 / z) / k5)
        assert v1.max() < 2.0 and np.abs(before * bq.h(f)).max() < 1.01
    assert c.a.C1 >= 4 and c.a.C1 == c.a.C6 and c.b.C1 == c.b.C6
