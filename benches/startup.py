"""Post script of the startup bench: time from the end of the supply ramp until both outputs stay settled.

Settled: the output common mode within 50 mV of VCM (the corner's nominal VDD/2), and the differential
output within 5 mV of its nominal final value, the 0.1 V input times the nominal DC gain (+1: the filter is
non-inverting), and both stay so to the end of the record. A filter stuck at a wrong output never meets the
final value, so it cannot pass on its own last sample.

Beside it, settle_own_us: the same time to the run's own final value (the mean of its last N_OWN samples)
in place of the nominal one. A mismatch sample's output offset moves its final value by several mV, so a
mismatch run (`make mc`) reads its settling there, and checks polarity and gain apart, by the final value
less the offset of the response run at the same seed. Stuck at a wrong output, a filter settles to its own
value at once: this figure alone proves nothing, and no row judges it.
"""
import os

import numpy as np

from beglif import measure
from beglif import post as pl

T_RAMP = 10e-6                   # the deck's supply ramp
T_RECORD = 65e-6                 # the deck's record length
N_SAMPLES = round((T_RECORD - T_RAMP) * pl.FS)     # clock cycles past the ramp
FINAL = 0.1 * 1.0                # input times the nominal DC gain, with its sign
TOL_DM = 5e-3
TOL_CM = 50e-3
N_OWN = 5                        # samples averaged for the run's own final value


def reading(t, v: dict, vdd: float) -> dict:
    """settle_us, final_dm_v, final_cm_v and whether it settled, from the deck's vectors on their time axis.

    Never settled: settle_us is the record's length past the ramp, a lower bound."""
    ts, dm = pl.sampled(t, v["adcp"] - v["adcn"], v["phs"], vdd)
    _, cm = pl.sampled(t, 0.5 * (v["adcp"] + v["adcn"]), v["phs"], vdd)
    past = (ts >= T_RAMP) & (ts < T_RECORD)
    if np.count_nonzero(past) != N_SAMPLES:
        raise SystemExit(f"startup: expected {N_SAMPLES} samples from {T_RAMP * 1e6:g} us to "
                         f"{T_RECORD * 1e6:g} us, found {np.count_nonzero(past)}")
    ts, dm, cm = ts[past], dm[past], cm[past]

    def settle(final: float) -> tuple[float, bool]:
        # one error figure for both bands: settled while it stays at or below 1 to the end of the record
        err = np.maximum(np.abs(dm - final) / TOL_DM, np.abs(cm - vdd / 2) / TOL_CM)
        try:
            return measure.settle_time(ts, err, 0.0, 1.0, T_RAMP), True
        except measure.MeasureError:
            return T_RECORD, False

    t_set, settled = settle(FINAL)
    own = float(np.mean(dm[-N_OWN:]))
    t_own, settled_own = settle(own)
    return {"settle_us": (t_set - T_RAMP) * 1e6, "final_dm_v": float(dm[-1]), "final_cm_v": float(cm[-1]),
            "settled": settled, "settle_own_us": (t_own - T_RAMP) * 1e6, "own_final_v": own,
            "settled_own": settled_own}


def figures(vdd: float) -> dict:
    """The bench's figures from startup.dat in the run folder."""
    t, v = pl.load("startup.dat", ["adcp", "adcn", "phs"])
    return reading(t, v, vdd)


if __name__ == "__main__":
    fig = figures(float(os.environ.get("SIGNOFF_VDD", "3.3")))
    print(f"settle_us = {fig['settle_us']:.2f}")
    if not fig["settled"]:
        # never settled: the record length past the ramp is a lower bound; it fails the 50 us row
        print("startup_note: not settled by the end of the record; the figure is a lower bound")
    print(f"final_dm_v = {fig['final_dm_v']:.5f}")
    print(f"final_cm_v = {fig['final_cm_v']:.5f}")
    print(f"settle_own_us = {fig['settle_own_us']:.2f}")
    if not fig["settled_own"]:
        print("startup_note: not settled to its own final value by the end of the record; a lower bound")
    print(f"own_final_v = {fig['own_final_v']:.5f}")
