"""Post script of the psrr bench of the cascade beglif4: differential supply rejection of a 100 mV peak 10 kHz
ripple on VDD, the input at VCM.

The output ripple is read from the ADC's samples over one whole ripple period (100 samples) from 50 us, 2.5
time constants (21 us) of the slowest pole pair after the start, as beglif's psrr bench reads it
(beglif.supply.ripple_amplitude): the tone beside an offset with a linear drift and the free ringing of both
stages' pole pairs. psrr_db = 20 log10(0.1 V / the output ripple's peak).
"""
import os

import numpy as np

from beglif import measure, model
from beglif import post as pl

RIPPLE = 0.1                     # peak ripple on VDD in the deck
F_RIPPLE = 10e3
N_SAMPLES = 100                  # one ripple period, to the end of the deck's 150 us record


def reading(ts, out) -> dict:
    """psrr_db and the output ripple (V peak) from the ADC's sampling instants and samples."""
    try:
        fit = pl.ringing_window(ts, out, pl.CASCADE_READ, N_SAMPLES, [F_RIPPLE], model.design_cascade().poles(),
                                drift=True)
    except measure.MeasureError as e:
        raise SystemExit(f"psrr4: {e}") from None
    a = fit.tones[0].amplitude
    if not a > 0:
        raise SystemExit("psrr4: no ripple at the output")
    return {"psrr_db": float(20 * np.log10(RIPPLE / a)), "ripple_out_v": a, "offset_v": fit.offset}


def figures(vdd: float) -> dict:
    """The bench's figures from psrr4.dat in the run folder."""
    t, v = pl.load("psrr4.dat", ["adcp", "adcn", "phs"])
    try:
        ts, out = pl.sampled(t, v["adcp"] - v["adcn"], v["phs"], vdd)
    except measure.MeasureError as e:
        raise SystemExit(f"psrr4: {e}") from None
    return reading(ts, out)


if __name__ == "__main__":
    fig = figures(float(os.environ.get("SIGNOFF_VDD", "3.3")))
    print(f"psrr_db = {fig['psrr_db']:.3f}")
    print(f"ripple_out_uv = {fig['ripple_out_v'] * 1e6:.3f}")
    print(f"offset_out_v = {fig['offset_v']:.6f}")
