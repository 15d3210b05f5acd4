"""Post script of the response bench: DC gain, gains at 20 kHz and 100 kHz, power (schematic, transistors)."""
import os

import numpy as np

from beglif import measure
from beglif import post as pl

AMP = 0.25                       # peak differential amplitude of each tone, and the DC levels
T_STEP = 110e-6                  # the deck's DC step from +AMP to -AMP; the record ends 130 us after it


def figures(vdd: float) -> dict:
    """The bench's figures from response.dat in the run folder."""
    t, v = pl.load("response.dat", ["adcp", "adcn", "phs", "idd", "vdd"])
    ts, out = pl.sampled(t, v["adcp"] - v["adcn"], v["phs"], vdd)

    # two windows of 50 samples: one 20 kHz period and five 100 kHz periods each, 60 us after the start
    # (DC +0.25 V) and 80 us after the DC step (DC -0.25 V)
    hi = pl.window(ts, out, T_STEP - 50e-6, T_STEP)
    lo = pl.window(ts, out, T_STEP + 80e-6, T_STEP + 130e-6)
    if len(hi) != 50 or len(lo) != 50:
        raise SystemExit(f"response: expected 50 samples per window, found {len(hi)} and {len(lo)}")
    # DC: over whole periods of both tones the window mean is the DC level alone
    gain_dc = measure.dc_gain_db(hi, lo, AMP, -AMP)
    if gain_dc.sign != 1:
        raise SystemExit("response: the DC gain is inverted; the filter is specified non-inverting")

    # tones: the mean amplitude of the two windows; a second-order term that mixes the DC level into the
    # tone changes sign with the level and drops out of the mean
    a20 = 0.5 * sum(measure.tone(w, pl.FS, 20e3, periods=1).amplitude for w in (hi, lo))
    a100 = 0.5 * sum(measure.tone(w, pl.FS, 100e3, periods=5).amplitude for w in (hi, lo))

    # power: the IP's own supply over the last 20 clock periods before the DC step
    first = t <= T_STEP
    p_mw = measure.power_mw(t[first], v["vdd"][first], v["idd"][first], pl.PERIOD, 20)   # ammeter: into the IP
    return {"dc_gain_db": gain_dc.db, "gain_20k_db": 20 * np.log10(a20 / AMP),
            "gain_100k_db": 20 * np.log10(a100 / AMP), "power_mw": p_mw,
            "out_hi_v": float(hi.mean()), "out_lo_v": float(lo.mean())}


if __name__ == "__main__":
    fig = figures(float(os.environ.get("SIGNOFF_VDD", "3.3")))
    for name in ("dc_gain_db", "gain_20k_db", "gain_100k_db", "power_mw"):
        print(f"{name} = {fig[name]:.4f}")
    for name in ("out_hi_v", "out_lo_v"):
        print(f"{name} = {fig[name]:.5f}")
