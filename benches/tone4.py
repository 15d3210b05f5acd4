"""Post script of the tone bench of the cascade beglif4: the gain of a 0.25 V peak differential tone at the
deck's freq, `python3 -m benches.tone4 freq=VALUE` (benches/deck.py passes the deck's argument on).

The tone is read from the ADC's 50 samples from 50 us, 2.5 time constants (21 us) of the slowest pole pair
after the start, beside the free ringing of both stages' pole pairs and the offset. The window holds a whole
number of the tone's periods.
"""
import os
import sys

import numpy as np

from beglif import measure, model
from beglif import post as pl

AMP = 0.25                       # peak differential input
F_DECK = 20e3                    # the deck's own freq
N_SAMPLES = 50                   # to the end of the deck's 100 us record


def reading(ts, out, freq: float) -> dict:
    """gain_db, offset_v and fit_residual_v from the ADC's sampling instants and samples."""
    periods = N_SAMPLES * pl.PERIOD * freq
    if round(periods) < 1 or abs(periods - round(periods)) > 1e-6:
        raise SystemExit(f"tone4: {N_SAMPLES} samples hold {periods:.4g} periods of {freq:g} Hz, "
                         "not a whole number")
    try:
        fit = pl.ringing_window(ts, out, pl.CASCADE_READ, N_SAMPLES, [freq], model.design_cascade().poles())
    except measure.MeasureError as e:
        raise SystemExit(f"tone4: {e}") from None
    a = fit.tones[0].amplitude
    if not a > 0:
        raise SystemExit(f"tone4: no tone at {freq:g} Hz")
    return {"gain_db": float(20 * np.log10(a / AMP)), "offset_v": fit.offset, "fit_residual_v": fit.rms_residual}


def figures(vdd: float, freq: float) -> dict:
    """The bench's figures from tone4.dat in the run folder."""
    t, v = pl.load("tone4.dat", ["adcp", "adcn", "phs"])
    try:
        ts, out = pl.sampled(t, v["adcp"] - v["adcn"], v["phs"], vdd)
    except measure.MeasureError as e:
        raise SystemExit(f"tone4: {e}") from None
    return reading(ts, out, freq)


def frequency(args: list[str]) -> float:
    """The deck's freq from the runner's `freq=VALUE`, else F_DECK; any other argument raises."""
    freq = F_DECK
    for arg in args:
        name, _, value = arg.partition("=")
        if name != "freq" or not value:
            raise SystemExit(f"tone4: unknown argument '{arg}' (only freq=VALUE)")
        try:
            freq = float(value)
        except ValueError:
            raise SystemExit(f"tone4: '{arg}' is not a number") from None
    return freq


if __name__ == "__main__":
    fig = figures(float(os.environ.get("SIGNOFF_VDD", "3.3")), frequency(sys.argv[1:]))
    print(f"gain_db = {fig['gain_db']:.4f}")
    print(f"offset_out_v = {fig['offset_v']:.6f}")
    print(f"fit_residual_uv = {fig['fit_residual_v'] * 1e6:.4g}")
