"""Post script of the offset bench: the differential output offset with the input at VCM, and each OTA's
input-referred offset on the filter's own mismatch draws.

Each level is read over the window's samples beside the free ringing of the design's pole pair
(`beglif.measure.tones_ringing` with no tone), which carries the settling from rest:
  - the output offset from the ADC's samples at the end of phs;
  - OTA1's offset E1 = v(s1n) - v(s1p) at the end of phase 2, where it integrates (the same instants);
  - OTA2's offset E2 = v(s2n) - v(s2p) at the end of phase 1, half a clock period earlier.
At DC the output carries offset_transfer(plates, 1, 0) E1 = ((C1 + C6) / C6) E1 from OTA1 and nothing
from OTA2, whose error the outer loop corrects; rest_mv is the output offset less both shares: the
switches' charge and the capacitors.
"""
import os
import sys
from pathlib import Path

import numpy as np

from beglif import measure, model
from beglif import post as pl

ROOT = Path(__file__).resolve().parent.parent

T_START = 25e-6                  # after the start from rest; the pole pair still rings, and is fitted beside
N_SAMPLES = 25                   # to the end of the deck's 50 us record
T_END = T_START + N_SAMPLES * pl.PERIOD
PHASE1 = 0.5e-6                  # phase 1 ends half a period before phase 2, as phs falls
COLUMNS = ["adcp", "adcn", "phs", "s1p", "s1n", "s2p", "s2n"]


def level(x) -> measure.Ringing:
    """The DC level of the window's samples beside the ringing of the design's pole pair."""
    try:
        return measure.tones_ringing(x, pl.FS, [], model.design_biquad().poles())
    except measure.MeasureError as e:
        raise SystemExit(f"offset: {e}") from None


def reading(t, v: dict, vdd: float, plates: model.Biquad) -> dict:
    """The bench's figures from the deck's vectors on their time axis, with the run's plate counts."""
    try:
        ts, out = pl.sampled(t, v["adcp"] - v["adcn"], v["phs"], vdd)
    except measure.MeasureError as e:
        raise SystemExit(f"offset: {e}") from None
    sel = (ts >= T_START) & (ts < T_END)
    if np.count_nonzero(sel) != N_SAMPLES:
        raise SystemExit(f"offset: expected {N_SAMPLES} samples from {T_START * 1e6:g} us, "
                         f"found {np.count_nonzero(sel)}")
    ts = ts[sel]
    fit = {"out": level(out[sel]),
           "e1": level(np.interp(ts, t, v["s1n"] - v["s1p"])),
           "e2": level(np.interp(ts - PHASE1, t, v["s2n"] - v["s2p"]))}
    shares = [float(np.real(model.offset_transfer(plates, k, 0.0))) * fit[f"e{k}"].offset for k in (1, 2)]
    return {"offset_v": fit["out"].offset, "ota1_offset_v": fit["e1"].offset, "ota2_offset_v": fit["e2"].offset,
            "ota1_share_v": shares[0], "ota2_share_v": shares[1],
            "rest_v": fit["out"].offset - sum(shares),
            "residual_v": {name: f.rms_residual for name, f in fit.items()}}


def figures(vdd: float, plates: model.Biquad) -> dict:
    """The bench's figures from offset.dat in the run folder."""
    t, v = pl.load("offset.dat", COLUMNS)
    return reading(t, v, vdd, plates)


if __name__ == "__main__":
    vdd = float(os.environ.get("SIGNOFF_VDD", "3.3"))
    if "SIGNOFF_NETLIST" not in os.environ:
        raise SystemExit("offset: SIGNOFF_NETLIST is not set: OTA1's share needs the run's plate counts")
    try:
        plates = model.plate_counts([os.environ["SIGNOFF_NETLIST"], ROOT / "spice" / "biquad.spice"])
    except (OSError, model.ModelError) as e:
        raise SystemExit(f"offset: the run's plate counts: {e}") from None
    fig = figures(vdd, plates)
    print(f"offset_mv = {fig['offset_v'] * 1e3:.4f}")
    print(f"fit_residual_uv = {fig['residual_v']['out'] * 1e6:.3g}")
    print(f"ota1_offset_uv = {fig['ota1_offset_v'] * 1e6:.2f}")
    print(f"ota1_fit_residual_uv = {fig['residual_v']['e1'] * 1e6:.3g}")
    print(f"ota2_offset_uv = {fig['ota2_offset_v'] * 1e6:.2f}")
    print(f"ota2_fit_residual_uv = {fig['residual_v']['e2'] * 1e6:.3g}")
    print(f"ota1_share_mv = {fig['ota1_share_v'] * 1e3:.4f}")
    print(f"rest_mv = {fig['rest_v'] * 1e3:.4f}")
    sys.stdout.flush()
