"""Post script of the psrr bench: differential supply rejection of a 100 mV peak 10 kHz ripple on VDD."""
import os

import numpy as np

import postlib as pl
from beglif import measure

RIPPLE = 0.1                     # peak ripple on VDD
F_RIPPLE = 10e3
T_RECORD = 160e-6                # the deck's record length
PERIODS = 1                      # whole ripple periods read, the last ones of the record
T_END = T_RECORD
T_START = T_END - PERIODS / F_RIPPLE
N_SAMPLES = round(PERIODS * pl.FS / F_RIPPLE)


def reading(ts, out) -> dict:
    """psrr_db and the output ripple (V peak) from the ADC's samples of the differential output.

    The tone is fitted with an offset and a linear term, so that the slow settling of the offset stays
    out of it."""
    rec = pl.window(ts, out, T_START, T_END)
    if len(rec) != N_SAMPLES:
        raise SystemExit(f"psrr: expected {N_SAMPLES} samples ({PERIODS} periods of {F_RIPPLE:g} Hz) "
                         f"from {T_START * 1e6:g} us, found {len(rec)}")
    a = measure.tone_drift(rec, pl.FS, F_RIPPLE, periods=PERIODS).amplitude
    if not a > 0:
        raise SystemExit("psrr: no ripple at the output")
    return {"psrr_db": float(20 * np.log10(RIPPLE / a)), "ripple_out_v": a}


def figures(vdd: float) -> dict:
    """The bench's figures from psrr.dat in the run folder."""
    t, v = pl.load("psrr.dat", ["adcp", "adcn", "phs"])
    ts, out = pl.sampled(t, v["adcp"] - v["adcn"], v["phs"], vdd)
    return reading(ts, out)


if __name__ == "__main__":
    fig = figures(float(os.environ.get("SIGNOFF_VDD", "3.3")))
    print(f"psrr_db = {fig['psrr_db']:.3f}")
    print(f"ripple_out_uv = {fig['ripple_out_v'] * 1e6:.3f}")
