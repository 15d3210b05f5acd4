"""Beglif's model of the filter: the Fleischer-Laker biquad's H(z) with the capacitors read from the
simulated netlist.

    V1(n+1/2)        = V1(n-1/2) + K1 Vin(n) + K6 Vo2(n)          (OTA1 integrates on phase 2)
    (1+K4) Vo2(n+1)  = Vo2(n) - K5 V1(n+1/2)                        (OTA2 integrates on phase 1)
    out              = -Vo2                                           (output pins crossed)

    H(z) = K1 K5 z / [(1 + K4) z^2 + (K5 K6 - K4 - 2) z + 1],   z = exp(j 2 pi f / fs)

with K1 = C1/CA, K6 = C6/CA, K5 = C5/CB, K4 = C4/CB. The capacitors are counted in unit plates of the
biquad's netlist. Around H(z): the prefilter, the source loading and the OTAs' finite gain and settling
(`Filter`), the spread from the unit plates' mismatch (`mismatch_sigma_db`), the noise of every phase
(`noise_uvrms`), each OTA's slow input errors and 1/f noise through `offset_transfer`, and the supply's
paths to the output through mismatch (`supply_coupling`). The fourth-order cascade beglif4 is two such biquads,
stage A on swapped phases and stage B sampling A's output while A holds it: H_A(z) H_B(z) (`Cascade`), its
loading, finite gain and settling (`CascadeFilter`) and its noise (`cascade_noise_uvrms`).
"""
from __future__ import annotations

import dataclasses
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .netlist import flatten

FS = 1e6
SPICE = Path(__file__).resolve().parent.parent / "spice"

# each capacitor of the biquad by the nets of its plates (top plate, bottom plate), as in spice/biquad.spice
BRANCHES = {
    "CA": ("s1n", "v1p"),
    "CB": ("s2n", "outn"),
    "C1": ("k1bp", "k1ap"),
    "C6": ("k6bp", "k6ap"),
    "C5": ("k5bp", "k5ap"),
    "C4": ("k4bp", "k4ap"),
}


class ModelError(Exception):
    """The netlist does not hold the biquad the model describes."""


@dataclass(frozen=True)
class Biquad:
    """Capacitor counts in unit plates (one half circuit; the other must be its mirror)."""
    CA: int
    CB: int
    C1: int
    C6: int
    C5: int
    C4: int

    @property
    def k(self) -> tuple[float, float, float, float]:
        """(K1, K4, K5, K6)."""
        return self.C1 / self.CA, self.C4 / self.CB, self.C5 / self.CB, self.C6 / self.CA

    def h(self, f, fs: float = FS) -> np.ndarray:
        """H(exp(j 2 pi f / fs)), differential output over differential input."""
        k1, k4, k5, k6 = self.k
        z = np.exp(2j * np.pi * np.asarray(f, dtype=float) / fs)
        return k1 * k5 * z / ((1 + k4) * z**2 + (k5 * k6 - k4 - 2) * z + 1)

    def gain_db(self, f, fs: float = FS) -> np.ndarray:
        return 20 * np.log10(np.abs(self.h(f, fs)))

    def poles(self) -> tuple[complex, ...]:
        """The z-plane poles of H(z), the roots of (1 + K4) z^2 + (K5 K6 - K4 - 2) z + 1, one of each
        conjugate pair (angle >= 0)."""
        k1, k4, k5, k6 = self.k
        roots = np.roots([1 + k4, k5 * k6 - k4 - 2, 1])
        return tuple(sorted({complex(r.real, abs(r.imag)) for r in roots}, key=abs))


def plate_counts(files, top: str = "biquad") -> Biquad:
    """Count the unit cap_cmim plates of each branch in the biquad's netlist (both halves must agree)."""
    return _plates(files, top)[0]


def design_biquad() -> Biquad:
    """The plate counts of spice/biquad.spice, flattened with the schematic's tgate and ota."""
    return plate_counts([SPICE / "tgate.spice", SPICE / "ota.spice", SPICE / "biquad.spice"])


@dataclass(frozen=True)
class Cascade:
    """The fourth-order cascade beglif4: stage A, then stage B, each a Biquad of its own plate counts.

    Stage A runs on swapped phases and stage B samples A's output while A holds it, so the cascade is
    H_A(z) H_B(z) times a pure delay; the gains below are magnitudes and leave the delay out."""
    a: Biquad
    b: Biquad

    def h(self, f, fs: float = FS) -> np.ndarray:
        return self.a.h(f, fs) * self.b.h(f, fs)

    def gain_db(self, f, fs: float = FS) -> np.ndarray:
        return 20 * np.log10(np.abs(self.h(f, fs)))

    def poles(self) -> tuple[complex, ...]:
        """Both stages' z-plane poles, one of each conjugate pair, stage A's first."""
        return self.a.poles() + self.b.poles()


def design_cascade() -> Cascade:
    """The plate counts of spice/biquad4a.spice and spice/biquad4b.spice (spice/stages.py)."""
    cells = [SPICE / "tgate.spice", SPICE / "ota.spice"]
    return Cascade(plate_counts(cells + [SPICE / "biquad4a.spice"], top="biquad4a"),
                   plate_counts(cells + [SPICE / "biquad4b.spice"], top="biquad4b"))


def unit_plate(files, top: str = "biquad") -> tuple[float, float]:
    """(w, l) in metres of the one unit plate that every branch of the biquad's netlist is built of."""
    return _plates(files, top)[1]


def _plates(files, top: str) -> tuple[Biquad, tuple[float, float]]:
    flat = flatten(files, top, instance="xbq")
    caps = [leaf for leaf in flat.leaves if leaf.model == "cap_cmim"]
    used = []

    def count(top_net: str, bot_net: str) -> int:
        want = (flat_name(flat, top_net), flat_name(flat, bot_net))
        found = [c for c in caps if (c.nets[0], c.nets[1]) == want]
        used.extend(found)
        return len(found)

    counts = {}
    for name, (top_net, bot_net) in BRANCHES.items():
        n_p = count(top_net, bot_net)
        n_n = count(mirror(top_net), mirror(bot_net))
        if n_p == 0 or n_p != n_n:
            raise ModelError(f"{name}: {n_p} plates on one half, {n_n} on the other")
        counts[name] = n_p
    sizes = {(round(c.params["w"] * 1e9), round(c.params["l"] * 1e9)) for c in used}
    if len(sizes) != 1:
        raise ModelError(f"the biquad's plates are not all one unit: {sorted(sizes)} nm")
    w_nm, l_nm = sizes.pop()
    return Biquad(**counts), (w_nm * 1e-9, l_nm * 1e-9)


def mirror(net: str) -> str:
    """The same net of the other half circuit (p <-> n in its last letter)."""
    swap = {"p": "n", "n": "p"}
    if net in ("outp", "outn"):
        return "out" + swap[net[-1]]
    return net[:-1] + swap[net[-1]]


def flat_name(flat, net: str) -> str:
    """A biquad net's flat name: ports keep their own, inner nets carry the instance path."""
    return net if net in flat.connections else f"{flat.instance}.{net}"


def prefilter(f, pole: float) -> np.ndarray:
    """|P(f)| of the prefilter, one real pole (each leg Rs + Rpre into Cpre across and to vss)."""
    return 1.0 / np.abs(1.0 + 1j * np.asarray(f, dtype=float) / pole)


def sampled_loading(r: float, c_pre: float, c_branch: float, fs: float = FS) -> float:
    """The input branch's value sampled from the prefilter node, over the source's value, for a slow input:
    the periodic steady state of the node driven through R = Rs + Rpre (the argument r),

        L = 1 - a1 (1 - r) / (1 - a1 a2 r),   a1 = exp(-T1 / tau1), a2 = exp(-T2 / tau2),
        r = c_pre / (c_pre + c_branch),   tau1 = R (c_pre + c_branch),   tau2 = R c_pre,

    T1 = T2 half a period. The datasheet's design notes derive it ("Input loading").
    """
    for name, x in (("r", r), ("c_pre", c_pre), ("c_branch", c_branch), ("fs", fs)):
        if not (np.isfinite(x) and x >= 0):
            raise ModelError(f"{name} = {x} is not a value of the input network")
    if r == 0 or c_branch == 0:
        return 1.0
    half = 0.5 / fs
    a1 = np.exp(-half / (r * (c_pre + c_branch)))
    a2 = np.exp(-half / (r * c_pre)) if c_pre > 0 else 0.0
    ratio = c_pre / (c_pre + c_branch)
    return float(1.0 - a1 * (1 - ratio) / (1 - a1 * a2 * ratio))


def finite_gain(plates: Biquad, a0: float) -> float:
    """1 - eps_A of the biquad's two integrators at an OTA DC gain a0: eps_A = [(1 + K1 + K6) + (1 + K4 + K5)] / a0."""
    k1, k4, k5, k6 = plates.k
    return 1.0 - ((1 + k1 + k6) + (1 + k4 + k5)) / a0


def settling(plates: Biquad, gbw: float, t: float) -> float:
    """1 - eps_s of the biquad's two integrators, each settling for t at the OTA's unity-gain frequency gbw (Hz)
    times its feedback factor: eps_s = exp(-2 pi gbw t / (1 + K1 + K6)) + exp(-2 pi gbw t / (1 + K4 + K5))."""
    k1, k4, k5, k6 = plates.k
    eps = sum(np.exp(-2 * np.pi * gbw * t / (1 + a + b)) for a, b in ((k1, k6), (k4, k5)))
    return 1.0 - float(eps)


@dataclass(frozen=True)
class Filter:
    """The whole filter: the biquad's H(z), the prefilter, the source loading and the OTAs' finite gain
    and settling,

        gain(f) = |H(z)| * |P(f)| * L * (1 - eps_A) * (1 - eps_s)

    with L from `sampled_loading`, eps_A = [(1 + K1 + K6) + (1 + K4 + K5)] / A0 and eps_s = exp(-2 pi GBW beta t)
    summed over the two integrators. The datasheet's design notes give each term ("Finite gain and settling").
    """
    plates: Biquad
    prefilter_mag: float | np.ndarray  # |P(f)| at the figure's frequency (or each of them)
    r_source: float          # Rs + Rpre, ohm
    c_unit: float            # one plate at the corner, F
    prefilter_pole: float    # the prefilter's -3 dB frequency with the source, Hz
    a0: float                # OTA DC gain, V/V
    gbw: float = np.inf      # OTA unity-gain frequency, Hz
    t_settle: float = 0.45e-6
    fs: float = FS

    @property
    def loading(self) -> float:
        if not self.prefilter_pole > 0:
            raise ModelError(f"prefilter pole {self.prefilter_pole} Hz is not a frequency")
        c_pre = 1.0 / (2 * np.pi * self.r_source * self.prefilter_pole) if self.r_source > 0 else 0.0
        return sampled_loading(self.r_source, c_pre, self.plates.C1 * self.c_unit, self.fs)

    @property
    def finite_gain(self) -> float:
        return finite_gain(self.plates, self.a0)

    @property
    def settling(self) -> float:
        return settling(self.plates, self.gbw, self.t_settle)

    def gain_db(self, f) -> np.ndarray:
        mag = (np.abs(self.plates.h(f, self.fs)) * self.prefilter_mag * self.loading * self.finite_gain
               * self.settling)
        return 20 * np.log10(mag)


# The OTA bench's load, 3 pF a side (benches/ota_fixture/load.spice): its GBW is read there.
C_OTA_BENCH = 3e-12
# The ADC's sampling capacitor a side (benches/harness.spice, adcload).
C_ADC = 2e-12


def hold_settling(gbw: float, c_load: float, t: float, c_bench: float = C_OTA_BENCH) -> float:
    """1 - eps_h of an OTA2 that holds its output (feedback factor 1) onto c_load (F) for t: a single-stage OTA's
    unity-gain frequency gm / C moves from the bench's gbw at c_bench to gbw c_bench / c_load, and
    eps_h = exp(-2 pi gbw (c_bench / c_load) t)."""
    return 1.0 - float(np.exp(-2 * np.pi * gbw * c_bench / c_load * t))


@dataclass(frozen=True)
class CascadeFilter:
    """The whole cascade beglif4: the prefilter, stage A's input loading, and each stage's H(z) with its OTAs'
    finite gain and settling, and its OTA2's settling in the hold onto the load that reads it,

        gain(f) = |H_A(z) H_B(z)| * |P(f)| * L * prod over stages (1 - eps_A) (1 - eps_s) (1 - eps_h)

    L from `sampled_loading` with stage A's C1 on the prefilter node; eps_A and eps_s of each stage as in `Filter`
    (`finite_gain`, `settling`); eps_h from `hold_settling` with the hold loads of `hold_load`: stage A's OTA2
    holds onto its own C6 and stage B's C1, which samples it on p1d; stage B's OTA2 onto its C6 and the ADC."""
    stages: Cascade
    prefilter_mag: float | np.ndarray  # |P(f)| at the figure's frequency (or each of them)
    r_source: float          # Rs + Rpre, ohm
    c_unit: float            # one plate at the corner, F
    prefilter_pole: float    # the prefilter's -3 dB frequency with the source, Hz
    a0: float                # OTA DC gain, V/V
    gbw: float = np.inf      # OTA unity-gain frequency with the bench's load, Hz
    t_settle: float = 0.45e-6
    c_adc: float = C_ADC
    fs: float = FS

    def __post_init__(self) -> None:
        if not isinstance(self.stages, Cascade):
            raise ModelError(f"stages {self.stages!r} is not a Cascade")
        mag = np.asarray(self.prefilter_mag, dtype=float)
        if not (np.all(np.isfinite(mag)) and np.all(mag > 0)):
            raise ModelError(f"prefilter transfer {self.prefilter_mag} is not a magnitude")
        for name in ("r_source", "c_unit", "prefilter_pole", "a0", "gbw", "t_settle", "c_adc", "fs"):
            x = getattr(self, name)
            if not isinstance(x, (int, float, np.floating, np.integer)) or np.isnan(x) or x < 0:
                raise ModelError(f"{name} = {x!r} is not a value of the cascade")
        for name in ("c_unit", "prefilter_pole", "a0", "gbw", "t_settle", "c_adc", "fs"):
            if not getattr(self, name) > 0:
                raise ModelError(f"{name} = {getattr(self, name)!r} must be above zero")

    @property
    def loading(self) -> float:
        """L of stage A's input branch (C1 of stage A) on the prefilter node."""
        c_pre = 1.0 / (2 * np.pi * self.r_source * self.prefilter_pole) if self.r_source > 0 else 0.0
        return sampled_loading(self.r_source, c_pre, self.stages.a.C1 * self.c_unit, self.fs)

    @property
    def hold_load(self) -> dict[str, float]:
        """The capacitance (F, a side) that each stage's OTA2 drives while it holds: 'a' its C6 and stage B's C1,
        'b' its C6 and the ADC."""
        a, b = self.stages.a, self.stages.b
        return {"a": (a.C6 + b.C1) * self.c_unit, "b": b.C6 * self.c_unit + self.c_adc}

    @property
    def finite_gain(self) -> dict[str, float]:
        return {"a": finite_gain(self.stages.a, self.a0), "b": finite_gain(self.stages.b, self.a0)}

    @property
    def settling(self) -> dict[str, float]:
        return {"a": settling(self.stages.a, self.gbw, self.t_settle),
                "b": settling(self.stages.b, self.gbw, self.t_settle)}

    @property
    def hold(self) -> dict[str, float]:
        return {s: hold_settling(self.gbw, c, self.t_settle) for s, c in self.hold_load.items()}

    def factors_db(self) -> dict[str, float]:
        """Each factor of the gain but H(z) and P(f), in dB: loading, finite_gain_a, ..., hold_b."""
        out = {"loading": 20 * np.log10(self.loading)}
        for name in ("finite_gain", "settling", "hold"):
            for s, x in getattr(self, name).items():
                out[f"{name}_{s}"] = 20 * np.log10(x)
        return out

    def gain_db(self, f) -> np.ndarray:
        return (self.stages.gain_db(f, self.fs) + 20 * np.log10(self.prefilter_mag)
                + sum(self.factors_db().values()))


# ---------------------------------------------------------------- capacitor mismatch
#
# The kit draws each cap_cmim plate's capacitance as C (1 + s g / sqrt(A)), g a unit normal, A the plate's
# area in um^2 (`cmim_sigma`). A branch of N plates has sigma(C)/C = s / sqrt(N A). The differential
# output averages the two half circuits, whose draws are independent: each half's spread is divided by
# sqrt(2). The gain at f moves by d gain_dB / d ln C_k for branch k, summed in power over the branches.

MISMATCH_BRANCHES = ("CA", "CB", "C1", "C6", "C5", "C4")


def cmim_sigma(kit_lib) -> float:
    """s of the kit's cap_cmim mismatch law, read from its mismatch model file (capacitors' mismatch
    library): the plate scale must be (1 + (g - 1) / sqrt(l * w * 1e12)) with g = agauss(1, s, ...)."""
    text = Path(kit_lib).read_text()
    sub = re.search(r"^\.subckt\s+cap_cmim\b(.*?)^\.ends", text, re.M | re.S | re.I)
    if not sub:
        raise ModelError("no cap_cmim subcircuit in the kit's mismatch file")
    body = sub.group(1)
    draw = re.search(r"\.param\s+cap_carea_mm\s*=\s*'agauss\(\s*1\s*,\s*([0-9.eE+-]+)\s*,", body)
    law = re.search(r"scale='\(1\+\(cap_carea_mm-1\)/sqrt\(l\*w\*1e12\)\)'", body.replace(" ", ""))
    if not draw or not law:
        raise ModelError("the kit's cap_cmim mismatch is not the law the model reads (agauss over sqrt(area))")
    return float(draw.group(1))


def mismatch_sigma_db(filt: "Filter", f, sigma_unit: float, halves: int = 2, step: float = 1e-4) -> float:
    """1-sigma spread (dB) of the filter's gain at f from the plates' mismatch; sigma_unit is sigma(C)/C of
    one unit plate."""
    base = float(filt.plates.gain_db(f, filt.fs))
    var = 0.0
    for name in MISMATCH_BRANCHES:
        n = getattr(filt.plates, name)
        bumped = _scaled(filt.plates, name, 1 + step)
        slope = (float(bumped.gain_db(f, filt.fs)) - base) / step
        var += (slope * sigma_unit / np.sqrt(n)) ** 2
    return float(np.sqrt(var / halves))


@dataclass(frozen=True)
class _Scaled(Biquad):
    """A Biquad whose one branch is scaled by a real factor (for sensitivities)."""
    scale: tuple = ()

    @property
    def k(self):
        c = {n: float(getattr(self, n)) for n in MISMATCH_BRANCHES}
        for name, x in self.scale:
            c[name] *= x
        return c["C1"] / c["CA"], c["C4"] / c["CB"], c["C5"] / c["CB"], c["C6"] / c["CA"]


def _scaled(b: Biquad, name: str, factor: float) -> Biquad:
    return _Scaled(b.CA, b.CB, b.C1, b.C6, b.C5, b.C4, scale=((name, factor),))


# ---------------------------------------------------------------- noise (an estimate from .noise)
#
# The phase ends leave white samples, each of one-sided density 2 s2 / fs: nA = (C1 v1 + C6 v6) / CA into OTA1
# (to the output through K5 z / D), nB = (C5 v5 + C4 v4) / CB into OTA2 ((z - 1) / D), and d, OTA2's output as
# the ADC samples it (1 + rho K5 z / D, rho = cov(nA2, d) / var d). Each OTA's 1/f noise is a slow input offset
# (`offset_transfer`). The datasheet's design notes derive them ("Noise of the phase ends").

NOISE_BAND = (10.0, 100e3)


@dataclass(frozen=True)
class SampledNoise:
    """Variances (V^2, differential) that the phase ends leave: nA and nB at the end of phase 1 and 2, d the
    output as the ADC samples it in phase 2, and cov(nA2, d)."""
    a1: float
    a2: float
    b1: float
    b2: float
    d: float
    cov_a2_d: float

    def check(self) -> None:
        for name in ("a1", "a2", "b1", "b2", "d"):
            v = getattr(self, name)
            if not (np.isfinite(v) and v >= 0):
                raise ModelError(f"sampled noise {name} = {v} is not a variance")
        c = self.cov_a2_d
        if not np.isfinite(c) or c * c > self.a2 * self.d * (1 + 1e-6):
            raise ModelError(f"cov(nA2, d) = {c} exceeds sqrt(var nA2 var d) = {np.sqrt(self.a2 * self.d)}")


def _zd(plates: Biquad, f, fs: float):
    k1, k4, k5, k6 = plates.k
    z = np.exp(2j * np.pi * np.asarray(f, dtype=float) / fs)
    return z, (1 + k4) * z**2 + (k5 * k6 - k4 - 2) * z + 1


def offset_transfer(plates: Biquad, ota: int, f, fs: float = FS) -> np.ndarray:
    """Y / E at f for a slow input offset E of OTA1 or OTA2 (complex; Y the differential output)."""
    k1, k4, k5, k6 = plates.k
    z, d = _zd(plates, f, fs)
    if ota == 1:
        return k5 * z * (z + k1 + k6 - 1) / d
    if ota == 2:
        return -(z - 1) * ((1 + k4 + k5) * z - 1) / d
    raise ModelError(f"no OTA {ota}")


def noise_density(plates: Biquad, sampled: SampledNoise, f, flicker=(0.0, 0.0), fs: float = FS) -> dict:
    """One-sided output density (V^2/Hz) of each part at f. flicker = (K1f, K2f): each OTA's 1/f
    input-referred density is Kf / f (V^2, differential)."""
    sampled.check()
    k1, k4, k5, k6 = plates.k
    z, d = _zd(plates, f, fs)
    h_a, h_b = k5 * z / d, (z - 1) / d
    rho = sampled.cov_a2_d / sampled.d if sampled.d > 0 else 0.0
    white = 2.0 / fs
    f = np.asarray(f, dtype=float)
    return {
        "integrator1": white * (sampled.a1 + sampled.a2 - rho**2 * sampled.d) * np.abs(h_a) ** 2,
        "integrator2": white * (sampled.b1 + sampled.b2) * np.abs(h_b) ** 2,
        "ota2_hold": white * sampled.d * np.abs(1 + rho * h_a) ** 2,
        "ota1_flicker": flicker[0] / f * np.abs(offset_transfer(plates, 1, f, fs)) ** 2,
        "ota2_flicker": flicker[1] / f * np.abs(offset_transfer(plates, 2, f, fs)) ** 2,
    }


def noise_uvrms(plates: Biquad, sampled: SampledNoise, flicker=(0.0, 0.0), band=NOISE_BAND,
                fs: float = FS) -> dict:
    """Integrated output noise (uV rms) of each part and their total over the band."""
    for kf in flicker:
        if not (np.isfinite(kf) and kf >= 0):
            raise ModelError(f"1/f coefficient {kf} is not a density")
    f = np.logspace(np.log10(band[0]), np.log10(band[1]), 4000)
    parts = {name: float(np.trapezoid(s, f)) for name, s in noise_density(plates, sampled, f, flicker, fs).items()}
    out = {name: 1e6 * np.sqrt(v) for name, v in parts.items()}
    out["total"] = 1e6 * np.sqrt(sum(parts.values()))
    return out


# The cascade: stage A is the biquad above whose output stage B's C1 reads in place of the ADC. At the end of
# the clock's phase 1 (A's phase 2) B's C1 and A's C6 both hold A's output. B's input sample, nA1 of B, is then
# A's d referred to A's output (v1 of B is VCM less A's output): d_A = -nA1_B / K1_B, and
# cov(nA2_A, d_A) = -cov(nA2_A, nA1_B) / K1_B. Stage A's parts reach the output through |H_B|^2.


@dataclass(frozen=True)
class CascadeSampledNoise:
    """Variances (V^2, differential) that the cascade's phase ends leave, each stage in its own phases (stage A's
    phase 1 is the clock's phase 2): `a` and `b` as `SampledNoise`, where a.d and a.cov_a2_d are not read (stage
    B's C1 reads A's output: b.a1 and cov_a2a_a1b give them), and cov_a2a_a1b = cov(nA2 of A, nA1 of B)."""
    a: SampledNoise
    b: SampledNoise
    cov_a2a_a1b: float

    def stages(self, cascade: Cascade) -> tuple[SampledNoise, SampledNoise]:
        """(stage A's, stage B's) SampledNoise for `noise_density`: A's d is B's input sample referred to A's
        output, and B's own input sample is left out of B."""
        for s in (self.a, self.b):
            s.check()
        c = self.cov_a2a_a1b
        if not np.isfinite(c) or c * c > self.a.a2 * self.b.a1 * (1 + 1e-6):
            raise ModelError(f"cov(nA2 of A, nA1 of B) = {c} exceeds the product of their deviations")
        k1b = cascade.b.k[0]
        a = dataclasses.replace(self.a, d=self.b.a1 / k1b**2, cov_a2_d=-c / k1b)
        b = dataclasses.replace(self.b, a1=0.0)
        return a, b


def cascade_noise_density(cascade: Cascade, sampled: CascadeSampledNoise, f, flicker=(0.0, 0.0),
                          fs: float = FS) -> dict:
    """One-sided output density (V^2/Hz) of each part at f: stage A's parts of `noise_density` (its output as
    stage B samples it, 'a_ota2_hold', among them) times |H_B|^2, then stage B's own (b_...). flicker as in
    `noise_density`, the same for the four OTAs."""
    a, b = sampled.stages(cascade)
    hb2 = np.abs(cascade.b.h(f, fs)) ** 2
    parts = {f"a_{name}": s * hb2 for name, s in noise_density(cascade.a, a, f, flicker, fs).items()}
    parts.update({f"b_{name}": s for name, s in noise_density(cascade.b, b, f, flicker, fs).items()})
    return parts


def cascade_noise_uvrms(cascade: Cascade, sampled: CascadeSampledNoise, flicker=(0.0, 0.0), band=NOISE_BAND,
                        fs: float = FS) -> dict:
    """Integrated output noise (uV rms) of each part of `cascade_noise_density` and their total over the band."""
    for kf in flicker:
        if not (np.isfinite(kf) and kf >= 0):
            raise ModelError(f"1/f coefficient {kf} is not a density")
    f = np.logspace(np.log10(band[0]), np.log10(band[1]), 4000)
    parts = {name: float(np.trapezoid(s, f))
             for name, s in cascade_noise_density(cascade, sampled, f, flicker, fs).items()}
    out = {name: 1e6 * np.sqrt(v) for name, v in parts.items()}
    out["total"] = 1e6 * np.sqrt(sum(parts.values()))
    return out


# ---------------------------------------------------------------- supply coupling
#
# The supply reaches the differential output only through mismatch, as slow charges at the phase ends: each
# OTA's input-referred error per volt of supply at the end of each phase (`phase_transfer`), and the plates'
# mismatch against the common-mode ripple on them, X into OTA1 and W into OTA2 (`capacitor_coupling`). A sample
# at the end of phase 1 carries z^(-1/2). The clock edges are left out. The datasheet's design notes derive
# the paths ("Supply paths").

PHASES = ("p1", "p2")


def phase_transfer(plates: Biquad, ota: int, phase: str, f, fs: float = FS) -> np.ndarray:
    """Y / E at f for a slow error E (the phasor of its waveform) of OTA1 or OTA2 sampled at the end of phase 1
    ('p1') or phase 2 ('p2') alone."""
    k1, k4, k5, k6 = plates.k
    z, d = _zd(plates, f, fs)
    half = np.exp(-1j * np.pi * np.asarray(f, dtype=float) / fs)
    terms = {(1, "p1"): k5 * z * (z - 1) * half, (1, "p2"): k5 * (k1 + k6) * z,
             (2, "p1"): -k5 * z * (z - 1) * half, (2, "p2"): -(z - 1) * ((1 + k4) * z - 1)}
    if (ota, phase) not in terms:
        raise ModelError(f"no OTA {ota} at phase {phase!r}")
    return terms[(ota, phase)] / d


@dataclass(frozen=True)
class CommonMode:
    """Common-mode ripple at one phase end per volt of supply ripple (complex): VCM, each OTA's inputs (x1,
    x2) and outputs (o1, o2), and the filter's input (u)."""
    vcm: complex
    x1: complex
    x2: complex
    o1: complex
    o2: complex
    u: complex = 0j

    def check(self) -> None:
        for name in ("vcm", "x1", "x2", "o1", "o2", "u"):
            if not np.isfinite(complex(getattr(self, name))):
                raise ModelError(f"common mode {name} = {getattr(self, name)} is not a number")


def plate_mismatch(halves: dict[str, tuple[float, float]]) -> dict[str, float]:
    """D_k = (C_k,p - C_k,n) / C_k of each branch from its two halves' capacitances (any unit)."""
    out = {}
    for name in MISMATCH_BRANCHES:
        if name not in halves:
            raise ModelError(f"no capacitance of branch {name}")
        cp, cn = halves[name]
        if not (np.isfinite(cp) and np.isfinite(cn) and cp > 0 and cn > 0):
            raise ModelError(f"{name}: halves {cp}, {cn} are not capacitances")
        out[name] = float((cp - cn) / ((cp + cn) / 2))
    return out


def capacitor_coupling(plates: Biquad, mismatch: dict[str, float], cm: dict[str, CommonMode], f,
                       fs: float = FS) -> complex:
    """Y / Vdd at f from the plates' mismatch (`plate_mismatch`) against the common-mode ripple at the end of
    phase 1 and phase 2 (cm['p1'], cm['p2'])."""
    for name in MISMATCH_BRANCHES:
        if not np.isfinite(mismatch.get(name, np.nan)):
            raise ModelError(f"no mismatch of branch {name}")
    for ph in PHASES:
        if ph not in cm:
            raise ModelError(f"no common mode at phase {ph}")
        cm[ph].check()
    d = mismatch
    a, b = cm["p1"], cm["p2"]
    z, den = _zd(plates, f, fs)
    half = np.exp(-1j * np.pi * float(f) / fs)
    k1, k4, k5, k6 = plates.k
    x = (d["C1"] * (b.x1 - b.vcm - half * (a.vcm - a.u)) + plates.C6 / plates.C1 * d["C6"] * (b.x1 - b.o2)
         + plates.CA / plates.C1 * d["CA"] * (1 - 1 / z) * (b.x1 - b.o1))
    w = -half * (d["C5"] * (a.x2 - a.o1) + plates.C4 / plates.C5 * d["C4"] * (a.x2 - a.o2)
                 + plates.CB / plates.C5 * d["CB"] * (1 - 1 / z) * (a.x2 - a.o2))
    return complex(k1 * k5 * z / den * x + k5 * z * (z - 1) / den * w)


def supply_coupling(plates: Biquad, errors: dict[tuple[int, str], complex], f, mismatch=None, cm=None,
                    fs: float = FS) -> dict[str, complex]:
    """Y / Vdd at f of each path: 'ota1' and 'ota2' from each OTA's error per volt of supply at each phase end
    (errors[(ota, 'p1' or 'p2')]), and 'capacitors' (`capacitor_coupling`) when the mismatch and common mode
    are given."""
    parts = {}
    for ota in (1, 2):
        y = 0j
        for ph in PHASES:
            if (ota, ph) not in errors:
                raise ModelError(f"no supply error of OTA{ota} at phase {ph}")
            e = complex(errors[(ota, ph)])
            if not np.isfinite(e):
                raise ModelError(f"supply error {e} of OTA{ota} at phase {ph} is not a number")
            y += e * complex(phase_transfer(plates, ota, ph, f, fs))
        parts[f"ota{ota}"] = y
    if (mismatch is None) != (cm is None):
        raise ModelError("the capacitors' path needs both their mismatch and the common mode")
    if mismatch is not None:
        parts["capacitors"] = capacitor_coupling(plates, mismatch, cm, f, fs)
    return parts


def supply_rejection_db(parts: dict[str, complex]) -> float:
    """Differential supply rejection (dB) of the paths together."""
    y = sum(parts.values())
    if not abs(y) > 0:
        raise ModelError("no supply error reaches the output: is there no mismatch?")
    return float(-20 * np.log10(abs(y)))
