"""Post script of the thd bench: THD and gain of a 1 Vpp differential 10 kHz tone; V1's peak swing per side."""
import os

import numpy as np

import postlib as pl
from beglif import measure

AMP = 0.5                        # peak differential input: 1 Vpp
F_TONE = 10e3
NHARM = 5                        # harmonics 2 to 5 in the THD
T_RECORD = 220e-6                # the deck's record length
PERIODS = 1                      # whole tone periods read, the last ones of the record
T_END = T_RECORD
T_START = T_END - PERIODS / F_TONE
N_SAMPLES = round(PERIODS * pl.FS / F_TONE)


def reading(t, v: dict, vdd: float) -> dict:
    """thd_db, gain_10k_db and v1_peak_swing_v from the deck's vectors on their time axis t.

    The swing is V1's largest excursion from VCM on either side over the window, on the transient."""
    ts, out = pl.sampled(t, v["adcp"] - v["adcn"], v["phs"], vdd)
    rec = pl.window(ts, out, T_START, T_END)
    if len(rec) != N_SAMPLES:
        raise SystemExit(f"thd: expected {N_SAMPLES} samples ({PERIODS} periods of {F_TONE:g} Hz) "
                         f"from {T_START * 1e6:g} us, found {len(rec)}")
    a1 = measure.tone(rec, pl.FS, F_TONE, periods=PERIODS).amplitude
    thd = measure.thd_db(rec, pl.FS, F_TONE, periods=PERIODS, nharm=NHARM)
    settled = (t >= T_START) & (t <= T_END)
    swing = max(np.max(np.abs(v["v1p"][settled] - v["vcm"][settled])),
                np.max(np.abs(v["v1n"][settled] - v["vcm"][settled])))
    return {"thd_db": thd, "gain_10k_db": float(20 * np.log10(a1 / AMP)), "v1_peak_swing_v": float(swing)}


def figures(vdd: float) -> dict:
    """The bench's figures from thd.dat in the run folder."""
    t, v = pl.load("thd.dat", ["adcp", "adcn", "phs", "v1p", "v1n", "vcm"])
    return reading(t, v, vdd)


if __name__ == "__main__":
    fig = figures(float(os.environ.get("SIGNOFF_VDD", "3.3")))
    print(f"thd_db = {fig['thd_db']:.3f}")
    print(f"gain_10k_db = {fig['gain_10k_db']:.4f}")
    print(f"v1_peak_swing_v = {fig['v1_peak_swing_v']:.4f}")
