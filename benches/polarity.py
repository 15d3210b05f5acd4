"""Post script of the polarity bench: the differential output's DC level for a +0.1 V differential DC input.

The level is read from the ADC's samples at the end of phs over the window from 20 us to the record's end,
beside the free ringing of the design's pole pair (`beglif.measure.tones_ringing` with no tone), which
carries the settling from rest. The filter is non-inverting at a DC gain of 1: the level is about +0.1 V,
and an inverted filter reads about -0.1 V.
"""
import os

from beglif import measure, model
from beglif import post as pl

T_START = 20e-6
N_SAMPLES = 15                   # to the end of the deck's 35 us record


def reading(ts, out) -> dict:
    """out_v (the level) and fit_residual_v from the ADC's sampling instants and samples."""
    rec = pl.window(ts, out, T_START, T_START + N_SAMPLES * pl.PERIOD)
    if len(rec) != N_SAMPLES:
        raise SystemExit(f"polarity: expected {N_SAMPLES} samples from {T_START * 1e6:g} us, found {len(rec)}")
    try:
        fit = measure.tones_ringing(rec, pl.FS, [], model.design_biquad().poles())
    except measure.MeasureError as e:
        raise SystemExit(f"polarity: {e}") from None
    return {"out_v": fit.offset, "fit_residual_v": fit.rms_residual}


def figures(vdd: float) -> dict:
    """The bench's figures from polarity.dat in the run folder."""
    t, v = pl.load("polarity.dat", ["adcp", "adcn", "phs"])
    try:
        ts, out = pl.sampled(t, v["adcp"] - v["adcn"], v["phs"], vdd)
    except measure.MeasureError as e:
        raise SystemExit(f"polarity: {e}") from None
    return reading(ts, out)


if __name__ == "__main__":
    fig = figures(float(os.environ.get("SIGNOFF_VDD", "3.3")))
    print(f"out_v = {fig['out_v']:.5f}")
    print(f"fit_residual_uv = {fig['fit_residual_v'] * 1e6:.3g}")
