"""Post script of the thd bench: THD and gain of a differential 10 kHz tone; V1's and the output's peak swing
per side. The tone's peak differential amplitude is the deck's parameter amp: 0.5 (1 Vpp), or as given,
`python3 -m benches.thd amp=1` for the 2 Vpp record (the deck runner passes it on)."""
import os
import sys

import numpy as np

from beglif import measure, model
from beglif import post as pl

AMP = 0.5                        # peak differential input: 1 Vpp, the deck's amp
F_TONE = 10e3
NHARM = 5                        # harmonics 2 to 5 in the THD
T_START = 35e-6                  # 2.5 time constants of the filter's pole pair after the start from rest
N_SAMPLES = round(pl.FS / F_TONE)    # one whole tone period, to the end of the deck's 135 us record
T_END = T_START + N_SAMPLES * pl.PERIOD
COLUMNS = ["adcp", "adcn", "phs", "v1p", "v1n", "vcm", "outp", "outn"]


def peak_swing(t, p, n, vcm) -> float:
    """The larger excursion of the two sides from VCM over the window, on the transient."""
    settled = (t >= T_START) & (t <= T_END)
    return float(max(np.max(np.abs(p[settled] - vcm[settled])), np.max(np.abs(n[settled] - vcm[settled]))))


def reading(t, v: dict, vdd: float, amp: float = AMP) -> dict:
    """thd_db, gain_10k_db, v1_peak_swing_v and out_peak_swing_v from the deck's vectors on their time axis t,
    for a tone of peak differential amplitude amp."""
    ts, out = pl.sampled(t, v["adcp"] - v["adcn"], v["phs"], vdd)
    rec = pl.window(ts, out, T_START, T_END)
    if len(rec) != N_SAMPLES:
        raise SystemExit(f"thd: expected {N_SAMPLES} samples (one period of {F_TONE:g} Hz) "
                         f"from {T_START * 1e6:g} us, found {len(rec)}")
    # the tone and its harmonics 2 to NHARM, fitted beside the free ringing of the biquad's pole pair
    fit = measure.tones_ringing(rec, pl.FS, [h * F_TONE for h in range(1, NHARM + 1)],
                                model.design_biquad().poles())
    a = np.array([tone.amplitude for tone in fit.tones])
    if not a[0] > 0:
        raise SystemExit("thd: no fundamental")
    thd = float(20 * np.log10(np.sqrt(np.sum(a[1:] ** 2)) / a[0]))
    return {"thd_db": thd, "gain_10k_db": float(20 * np.log10(a[0] / amp)),
            "v1_peak_swing_v": peak_swing(t, v["v1p"], v["v1n"], v["vcm"]),
            "out_peak_swing_v": peak_swing(t, v["outp"], v["outn"], v["vcm"])}


def figures(vdd: float, amp: float = AMP) -> dict:
    """The bench's figures from thd.dat in the run folder."""
    t, v = pl.load("thd.dat", COLUMNS)
    return reading(t, v, vdd, amp)


def amplitude(args: list[str]) -> float:
    """The deck's amp from the runner's `amp=VALUE`, else AMP; any other argument raises."""
    amp = AMP
    for arg in args:
        name, _, value = arg.partition("=")
        if name != "amp" or not value:
            raise SystemExit(f"thd: unknown argument '{arg}' (only amp=VALUE)")
        amp = float(value)
    return amp


if __name__ == "__main__":
    fig = figures(float(os.environ.get("SIGNOFF_VDD", "3.3")), amplitude(sys.argv[1:]))
    print(f"thd_db = {fig['thd_db']:.3f}")
    print(f"gain_10k_db = {fig['gain_10k_db']:.4f}")
    print(f"v1_peak_swing_v = {fig['v1_peak_swing_v']:.4f}")
    print(f"out_peak_swing_v = {fig['out_peak_swing_v']:.4f}")
