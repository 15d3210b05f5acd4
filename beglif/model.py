"""Beglif's model of the filter: the Fleischer-Laker biquad's H(z) with the capacitors read from the
simulated netlist.

    V1(n+1/2)        = V1(n-1/2) + K1 Vin(n) + K6 Vo2(n)          (OTA1 integrates on phase 2)
    (1+K4) Vo2(n+1)  = Vo2(n) - K5 V1(n+1/2)                        (OTA2 integrates on phase 1)
    out              = -Vo2                                           (output pins crossed)

    H(z) = K1 K5 z / [(1 + K4) z^2 + (K5 K6 - K4 - 2) z + 1],   z = exp(j 2 pi f / fs)

with K1 = C1/CA, K6 = C6/CA, K5 = C5/CB, K4 = C4/CB. The capacitors are counted in unit plates of the
biquad's netlist. Finite OTA gain, source loading, noise and supply coupling are not modelled yet.
"""
from __future__ import annotations

from dataclasses import dataclass

import numpy as np

from .netlist import flatten

FS = 1e6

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


def plate_counts(files, top: str = "biquad") -> Biquad:
    """Count the unit cap_cmim plates of each branch in the biquad's netlist (both halves must agree)."""
    return _plates(files, top)[0]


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


@dataclass(frozen=True)
class Filter:
    """The whole filter at one frequency: the biquad's H(z), the prefilter, the source loading and the
    OTAs' finite gain.

        gain(f) = |H(z)| * |P(f)| * (1 - fs C1 R) * (1 - eps_A)

    |P(f)| is the prefilter's transfer from the source at that frequency (a block simulation);
    1 - fs C1 R the input branch's load on the source: each period it takes the charge C1 v through
    R = Rs + Rpre, an average current fs C1 v; eps_A = [(1 + K1 + K6) + (1 + K4 + K5)] / A0, the
    first-order charge-transfer error of the two integrators at a DC gain A0 (about 4e-4 at 76 dB).
    """
    plates: Biquad
    prefilter_mag: float     # |P(f)| at the frequency the figure is taken at
    r_source: float          # Rs + Rpre, ohm
    c_unit: float            # one plate at the corner, F
    a0: float                # OTA DC gain, V/V
    fs: float = FS

    @property
    def loading(self) -> float:
        return 1.0 - self.fs * self.plates.C1 * self.c_unit * self.r_source

    @property
    def finite_gain(self) -> float:
        k1, k4, k5, k6 = self.plates.k
        return 1.0 - ((1 + k1 + k6) + (1 + k4 + k5)) / self.a0

    def gain_db(self, f) -> np.ndarray:
        mag = np.abs(self.plates.h(f, self.fs)) * self.prefilter_mag * self.loading * self.finite_gain
        return 20 * np.log10(mag)


# ---------------------------------------------------------------- noise (an estimate from .noise)
#
# A voltage e_k sampled onto branch k's capacitor enters the recurrences where that branch's signal does:
#     V1(n+1/2) = V1(n-1/2) + K1 (Vin + e1) + K6 (Vo2 + e6)
#     (1+K4) Vo2(n+1) = Vo2(n) - K5 (V1 + e5) - K4 e4
# which give, with D(z) = (1+K4) z^2 + (K5 K6 - K4 - 2) z + 1:
#     e1 -> out: K1 K5 z / D    e6 -> out: K6 K5 z / D    e5 -> out: K5 (z - 1) / D    e4 -> out: K4 (z - 1) / D
# Each sample of variance s2 (one per phase) is white at the clock rate: one-sided density 2 s2 / fs.

NOISE_BRANCHES = ("C1", "C6", "C5", "C4")


def branch_transfer(plates: Biquad, branch: str, f, fs: float = FS) -> np.ndarray:
    """|e_k -> differential output| at f for a voltage sampled onto one branch's capacitor."""
    k1, k4, k5, k6 = plates.k
    z = np.exp(2j * np.pi * np.asarray(f, dtype=float) / fs)
    d = (1 + k4) * z**2 + (k5 * k6 - k4 - 2) * z + 1
    num = {"C1": k1 * k5 * z, "C6": k6 * k5 * z, "C5": k5 * (z - 1), "C4": k4 * (z - 1)}[branch]
    return np.abs(num / d)


def noise_uvrms(plates: Biquad, sigma2: dict[str, float], f_lo: float = 10.0, f_hi: float = 100e3,
                fs: float = FS, halves: int = 2) -> float:
    """Integrated output noise (uV rms) from the variance sampled onto each branch capacitor.

    sigma2[branch] is the sum over both phases of the variance across that branch's capacitor in one
    half circuit; both halves are alike and independent, so their powers add.
    """
    missing = [b for b in NOISE_BRANCHES if b not in sigma2]
    if missing:
        raise ModelError(f"no sampled variance for {missing}")
    f = np.logspace(np.log10(f_lo), np.log10(f_hi), 2000)
    total = 0.0
    for b in NOISE_BRANCHES:
        if not sigma2[b] >= 0:
            raise ModelError(f"{b}: variance {sigma2[b]} is not a variance")
        total += halves * sigma2[b] * 2 / fs * np.trapezoid(branch_transfer(plates, b, f, fs) ** 2, f)
    return float(1e6 * np.sqrt(total))
