"""Post script of the thd bench: THD and gain of a differential 10 kHz tone; V1's and the output's peak swing
per side. The tone's peak differential amplitude is the deck's parameter amp: 0.5 (1 Vpp), or as given,
`python3 -m benches.thd amp=1` for the 2 Vpp record (the deck runner passes it on)."""
import os
import sys

import numpy as np

from beglif import measure
from beglif import post as pl

AMP = 0.5                        # peak differential input: 1 Vpp, the deck's amp
F_TONE = 10e3
NHARM = 5                        # harmonics 2 to 5 in the THD
T_RECORD = 220e-6                # the deck's record length
PERIODS = 1                      # whole tone periods read, the last ones of the record
T_END = T_RECORD
T_START = T_END - PERIODS / F_TONE
N_SAMPLES = round(PERIODS * pl.FS / F_TONE)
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
        raise SystemExit(f"thd: expected {N_SAMPLES} samples ({PERIODS} periods of {F_TONE:g} Hz) "
                         f"from {T_START * 1e6:g} us, found {len(rec)}")
    a1 = measure.tone(rec, pl.FS, F_TONE, periods=PERIODS).amplitude
    thd = measure.thd_db(rec, pl.FS, F_TONE, periods=PERIODS, nharm=NHARM)
    return {"thd_db": thd, "gain_10k_db": float(20 * np.log10(a1 / amp)),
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
