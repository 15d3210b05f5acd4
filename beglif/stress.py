"""Threshold shift of each MOS from one simulated clock period of stress.

The law is a power law in time with exponential voltage acceleration, and a
time-varying stress is turned into an equivalent time at unit rate (damage
accumulation), in the form of "Modelling of reliability in the design and
verification of mixed-signal circuits" (dissertation, Ilmenau University of
Technology, 2019), sections 4.4 and 4.5:

    S'(t)  = the diffusion (drain or source) nearer the bulk potential
    V_G(t) = max(0, p * (V_G - V_S'))          p = +1 NMOS, -1 PMOS
    V_D(t) = |V_D - V_S|
    x(t)   = (gamma_g * V_G + gamma_d * V_D) / n
    I      = integral of exp(x) over one period
    t_eq   = (lifetime / period) * I
    dVth   = A * t_eq ** n,     A such that max(dVth) = dvth_max

For a constant stress, dVth = A * exp(gamma_g*V_G + gamma_d*V_D) * lifetime**n.

I takes x as linear between the simulator's time points and integrates each
segment exactly: over a step h from x0 to x1 the integral is
h * (e^x1 - e^x0) / (x1 - x0), and h * e^x0 when x1 = x0.

The coefficients n, gamma_g and gamma_d are this project's assumptions. That
dissertation (section 4.4) gives the forms of the degradation models, not values
for this kit, and no value below was read from it or fitted to this kit's
devices. Only the ratios of the shifts depend on them: the largest shift is set
to dvth_max. Recovery is left out, so each shift is an upper bound.
"""

from __future__ import annotations

from dataclasses import dataclass

import numpy as np

__all__ = ["StressError", "AgeingParams", "damage_integral", "log_damage_integral",
           "log_segment_integrals", "shifts", "worst", "check_period"]

YEAR_S = 365.25 * 24 * 3600.0
GLOBAL_NETS = {"0", "gnd"}


class StressError(Exception):
    """A stress record or device list the law cannot be applied to."""


@dataclass(frozen=True)
class AgeingParams:
    """Named parameters of the law. n, gamma_g and gamma_d are assumptions (see the module text)."""
    n: float = 0.25                  # time exponent, assumed
    gamma_g: float = 2.0             # 1/V, gate-field acceleration, assumed
    gamma_d: float = 1.0             # 1/V, drain-source acceleration, assumed
    lifetime_s: float = 10 * YEAR_S  # mission time
    dvth_max: float = 0.050          # V, shift given to the most stressed device
    period_s: float = 1e-6           # s, the stressed period (one clock cycle)


def _stress(vg, vd, vs, vb, polarity: int) -> tuple[np.ndarray, np.ndarray]:
    """V_G and V_D at each instant, with the source S' nearer the bulk."""
    if polarity not in (1, -1):
        raise StressError(f"polarity {polarity} is neither +1 nor -1")
    vg, vd, vs, vb = (np.asarray(x, float) for x in (vg, vd, vs, vb))
    s_eff = np.where(np.abs(vd - vb) < np.abs(vs - vb), vd, vs)
    v_g = np.maximum(0.0, polarity * (vg - s_eff))
    v_d = np.abs(vd - vs)
    return v_g, v_d


def log_segment_integrals(t, x) -> np.ndarray:
    """ln of the integral of exp(x) over each step of t, x linear within the step.

    Over a step h from x0 to x1, with m = max(x0, x1) and d = |x1 - x0|, the integral is
    h * e^m * (1 - e^-d) / d, computed as ln h + m + ln(-expm1(-d) / d): accurate as d -> 0
    (where it tends to ln h + x0) and free of overflow for any x.
    """
    t = np.asarray(t, float)
    x = np.asarray(x, float)
    h = np.diff(t)
    m = np.maximum(x[1:], x[:-1])
    d = np.abs(np.diff(x))
    safe = np.where(d > 0, d, 1.0)
    shape = np.where(d > 0, -np.expm1(-safe) / safe, 1.0)
    return np.log(h) + m + np.log(shape)


def log_damage_integral(t, vg, vd, vs, vb, polarity: int, params: AgeingParams = AgeingParams()) -> float:
    """ln I, each linear segment of the exponent integrated exactly (no overflow)."""
    t = np.asarray(t, float)
    if t.ndim != 1 or len(t) < 2 or np.any(np.diff(t) <= 0):
        raise StressError("time axis must rise strictly, with two points or more")
    v_g, v_d = _stress(vg, vd, vs, vb, polarity)
    x = (params.gamma_g * v_g + params.gamma_d * v_d) / params.n
    if x.shape != t.shape:
        raise StressError("voltages and time differ in length")
    if not np.all(np.isfinite(x)):
        raise StressError("stress voltages hold a value that is not a finite number")
    seg = log_segment_integrals(t, x)
    top = seg.max()
    return float(top + np.log(np.sum(np.exp(seg - top))))


def damage_integral(t, vg, vd, vs, vb, polarity: int, params: AgeingParams = AgeingParams()) -> float:
    """I = integral of exp((gamma_g*V_G + gamma_d*V_D)/n) dt over the record (V, s)."""
    return float(np.exp(log_damage_integral(t, vg, vd, vs, vb, polarity, params)))


def check_period(raw, period: float) -> None:
    """The record must span exactly one period (to 0.1 % of it), else raise."""
    t = raw.time
    if len(t) < 2:
        raise StressError("stress record has fewer than two time points")
    span = float(t[-1] - t[0])
    if abs(span - period) > 1e-3 * period:
        raise StressError(f"stress record spans {span:.6g} s, not one period of {period:.6g} s")


def _voltage(raw, net: str, device: str) -> np.ndarray:
    if net in GLOBAL_NETS:
        return np.zeros(len(raw.time))
    try:
        return raw[net]
    except KeyError:
        raise StressError(f"net '{net}' of {device} is not in the stress record") from None


def shifts(raw, mos_list, params: AgeingParams = AgeingParams()) -> dict[str, float]:
    """dVth of every MOS (V, positive = |Vth| up), the largest equal to dvth_max.

    ln dVth = ln A + n * (ln(lifetime/period) + ln I); A cancels in the ratio to the worst.
    """
    check_period(raw, params.period_s)
    t = raw.time
    if not mos_list:
        raise StressError("no MOS to stress")
    log_teq_n = {}
    for m in mos_list:
        v = [_voltage(raw, net, m.name) for net in (m.g, m.d, m.s, m.b)]
        log_i = log_damage_integral(t, *v, m.polarity, params)
        log_teq_n[m.name] = params.n * (np.log(params.lifetime_s / params.period_s) + log_i)
    if len(log_teq_n) != len(mos_list):
        raise StressError("two MOS share one name")
    top = max(log_teq_n.values())
    return {k: params.dvth_max * float(np.exp(v - top)) for k, v in log_teq_n.items()}


def worst(shift: dict[str, float]) -> tuple[str, float]:
    """The device with the largest shift, and that shift."""
    if not shift:
        raise StressError("no shifts")
    name = max(shift, key=lambda k: shift[k])
    return name, shift[name]
