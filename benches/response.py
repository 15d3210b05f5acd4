"""Post script of the response bench: DC gain, gains at 20 kHz and 100 kHz, power (schematic, transistors)."""
import os

import numpy as np

from beglif import measure, model
from beglif import post as pl

AMP = 0.25                       # peak differential amplitude of each tone, and the DC levels
T_STEP = 65e-6                   # the deck's DC step from +AMP to -AMP
T_HI = 25e-6                     # first window: after the start-up, to the step
T_LO = T_STEP + 12e-6            # second window: 2.5 time constants (11.5 us) after the step, to the record's end
N_WINDOW = 40                    # samples a window


def figures(vdd: float) -> dict:
    """The bench's figures from response.dat in the run folder."""
    t, v = pl.load("response.dat", ["adcp", "adcn", "phs", "idd", "vdd"])
    ts, out = pl.sampled(t, v["adcp"] - v["adcn"], v["phs"], vdd)

    # two windows of 40 samples after the start-up and after the DC step; each is read as its DC level
    # and both tones beside the free ringing of the biquad's pole pair (the search starts at the design's)
    hi = pl.window(ts, out, T_HI, T_HI + N_WINDOW * pl.PERIOD)
    lo = pl.window(ts, out, T_LO, T_LO + N_WINDOW * pl.PERIOD)
    if len(hi) != N_WINDOW or len(lo) != N_WINDOW:
        raise SystemExit(f"response: expected {N_WINDOW} samples per window, found {len(hi)} and {len(lo)}")
    poles = model.design_biquad().poles()
    fit_hi, fit_lo = (measure.tones_ringing(w, pl.FS, [20e3, 100e3], poles) for w in (hi, lo))
    gain_dc = measure.dc_gain_db([fit_hi.offset], [fit_lo.offset], AMP, -AMP)
    if gain_dc.sign != 1:
        raise SystemExit("response: the DC gain is inverted; the filter is specified non-inverting")

    # tones: the mean amplitude of the two windows; a second-order term that mixes the DC level into the
    # tone changes sign with the level and drops out of the mean
    a20 = 0.5 * (fit_hi.tones[0].amplitude + fit_lo.tones[0].amplitude)
    a100 = 0.5 * (fit_hi.tones[1].amplitude + fit_lo.tones[1].amplitude)

    # power: the IP's own supply over the last 20 clock periods before the DC step
    first = t <= T_STEP
    p_mw = measure.power_mw(t[first], v["vdd"][first], v["idd"][first], pl.PERIOD, 20)   # ammeter: into the IP
    return {"dc_gain_db": gain_dc.db, "gain_20k_db": 20 * np.log10(a20 / AMP),
            "gain_100k_db": 20 * np.log10(a100 / AMP), "power_mw": p_mw,
            "out_hi_v": fit_hi.offset, "out_lo_v": fit_lo.offset}


if __name__ == "__main__":
    fig = figures(float(os.environ.get("SIGNOFF_VDD", "3.3")))
    for name in ("dc_gain_db", "gain_20k_db", "gain_100k_db", "power_mw"):
        print(f"{name} = {fig[name]:.4f}")
    for name in ("out_hi_v", "out_lo_v"):
        print(f"{name} = {fig[name]:.5f}")
