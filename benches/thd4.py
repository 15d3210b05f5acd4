"""Post script of the thd bench of the cascade beglif4: THD and gain of a differential 10 kHz tone of peak amp
(the deck's, 0.5 V: 1 Vpp; `python3 -m benches.thd4 amp=VALUE` for another); each integrator's peak swing a side.

THD of harmonics 2 to 5 and the gain come from the ADC's samples over one 10 kHz period (100 samples) from 50
us, 2.5 time constants (21 us) of the slowest pole pair after the start, fitted beside both stages' pole pairs.
The swings are the larger side's excursion from VCM on the transient over that period: stage A's V1 and output,
stage B's V1 and output.
"""
import os
import sys

import numpy as np

from beglif import measure, model
from beglif import post as pl

AMP = 0.5                        # the deck's amp: 1 Vpp differential
F_TONE = 10e3
NHARM = 5                        # harmonics 2 to 5 in the THD
N_SAMPLES = round(pl.FS / F_TONE)    # one whole period, to the end of the deck's 150 us record
T_START = pl.CASCADE_READ
T_END = T_START + N_SAMPLES * pl.PERIOD
COLUMNS = ["adcp", "adcn", "phs", "vcm", "v1ap", "v1an", "ap", "an", "v1bp", "v1bn", "outp", "outn"]
# each swing figure: the columns of its two sides
SWINGS = {"v1a": ("v1ap", "v1an"), "outa": ("ap", "an"), "v1b": ("v1bp", "v1bn"), "out": ("outp", "outn")}


def peak_swing(t, p, n, vcm) -> float:
    """The larger excursion of the two sides from VCM over the window, on the transient."""
    sel = (t >= T_START) & (t <= T_END)
    return float(max(np.max(np.abs(p[sel] - vcm[sel])), np.max(np.abs(n[sel] - vcm[sel]))))


def reading(t, v: dict, vdd: float, amp: float = AMP) -> dict:
    """thd_db, gain_10k_db and each NAME_peak_swing_v of SWINGS from the deck's vectors on their time axis t."""
    try:
        ts, out = pl.sampled(t, v["adcp"] - v["adcn"], v["phs"], vdd)
        fit = pl.ringing_window(ts, out, T_START, N_SAMPLES, [h * F_TONE for h in range(1, NHARM + 1)],
                                model.design_cascade().poles())
    except measure.MeasureError as e:
        raise SystemExit(f"thd4: {e}") from None
    a = np.array([tone.amplitude for tone in fit.tones])
    if not a[0] > 0:
        raise SystemExit("thd4: no fundamental")
    fig = {"thd_db": float(20 * np.log10(np.sqrt(np.sum(a[1:] ** 2)) / a[0])),
           "gain_10k_db": float(20 * np.log10(a[0] / amp))}
    for name, (p, n) in SWINGS.items():
        fig[f"{name}_peak_swing_v"] = peak_swing(t, v[p], v[n], v["vcm"])
    return fig


def figures(vdd: float, amp: float = AMP) -> dict:
    """The bench's figures from thd4.dat in the run folder."""
    t, v = pl.load("thd4.dat", COLUMNS)
    return reading(t, v, vdd, amp)


def amplitude(args: list[str]) -> float:
    """The deck's amp from the runner's `amp=VALUE`, else AMP; any other argument raises."""
    amp = AMP
    for arg in args:
        name, _, value = arg.partition("=")
        if name != "amp" or not value:
            raise SystemExit(f"thd4: unknown argument '{arg}' (only amp=VALUE)")
        try:
            amp = float(value)
        except ValueError:
            raise SystemExit(f"thd4: '{arg}' is not a number") from None
    return amp


if __name__ == "__main__":
    fig = figures(float(os.environ.get("SIGNOFF_VDD", "3.3")), amplitude(sys.argv[1:]))
    print(f"thd_db = {fig['thd_db']:.3f}")
    print(f"gain_10k_db = {fig['gain_10k_db']:.4f}")
    for name in SWINGS:
        print(f"{name}_peak_swing_v = {fig[name + '_peak_swing_v']:.4f}")
