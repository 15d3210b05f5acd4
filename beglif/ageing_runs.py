"""The ageing bench's runs that benches/ageing_bound.py reads again or repeats: the window of the stress
record, and the tone run of the filter at the sign-off corner with its gain at 20 kHz.
"""
from __future__ import annotations

from pathlib import Path

import numpy as np

from beglif import post as pl
from beglif import rig
from beglif import model
from beglif.measure import tones_ringing
from beglif.raw import Raw

PORTS_IN_BENCH = ["vinp", "vinn", "voutp", "voutn", "clk", "phs", "iref", "vdd", "0"]   # vss is ground
PERIOD = 1e-6               # clock period
STRESS_T0 = 100e-6          # start of the two saved periods (>= 100 us of settling)
TONE_OPTIONS = rig.TRAN_OPTIONS
TONE_F = 20e3
TONE_AMP = 0.25             # V peak differential
# 40 ADC samples from 25 us (as the response bench reads 20 kHz), read beside the ringing of the filter's pole
# pair: the drift is a difference of two runs, so what is left of the settling cancels in it. On the records
# of the check of d2de5fd (ss_hot) 40 samples read a drift of 5.20e-5 dB against 5.46e-5 dB from the whole
# period of 50, within the bench's numerical floor of 1.9e-5 dB (doc/ageing_bound.md)
TONE_T0 = 25e-6
TONE_SAMPLES = 40
TONE_T1 = TONE_T0 + TONE_SAMPLES * PERIOD
GAIN_20K_DESIGN_DB = -2.99  # the biquad's design gain at 20 kHz (spice/biquad.spice)
GAIN_20K_SANE_DB = 1.5      # the fresh run must be a working filter: within this of the design value


class BenchError(Exception):
    """A check of the ageing bench, or of its bounds, that failed."""


def window(raw: Raw, t0: float, t1: float) -> Raw:
    """The part of a transient plot from t0 to t1; the points nearest t0 and t1 must lie within 1 ppb of
    the span of them (simulator points on a breakpoint), else BenchError."""
    t = raw.time
    tol = 1e-9 * (t1 - t0)
    i0, i1 = int(np.argmin(np.abs(t - t0))), int(np.argmin(np.abs(t - t1)))
    if abs(t[i0] - t0) > tol or abs(t[i1] - t1) > tol or i1 <= i0:
        raise BenchError(f"no time point at {t0:.9g} s and at {t1:.9g} s (is the breakpoint there?)")
    sl = slice(i0, i1 + 1)
    return Raw(raw.plotname, list(raw.names), list(raw.types), {k: v[sl].copy() for k, v in raw.data.items()})


def includes(header: Path, cells: Path, flat: Path) -> str:
    """The corner's header, the cells and the flat filter; rig.sources brings the harness."""
    return f".include {header}\n.include {cells}\n.include {flat}\n"


def tone_deck(label: str, header: Path, cells: Path, flat: Path, save: list[str], max_step: str = "10n") -> str:
    a = TONE_AMP / 2
    return f"""* Beglif ageing: {label} filter at the sign-off corner, 20 kHz tone of {TONE_AMP:g} V peak differential
{includes(header, cells, flat)}{rig.sources(f"SIN(0 {a:g} {TONE_F:g})", f"SIN(0 {-a:g} {TONE_F:g})")}
.option {TONE_OPTIONS}
.control
set num_threads=1
set filetype=binary
save {' '.join(save)}
tran 5n {TONE_T1 + 0.5e-6:.9g} 0 {max_step} uic
write {label}.raw
.endc
.end
"""


def gain_20k(raw: Raw, vdd: float) -> float:
    """Gain at 20 kHz of a tone run: TONE_SAMPLES ADC samples from TONE_T0, the tone fitted beside the free
    ringing of the biquad's pole pair."""
    t = raw.time
    ts, out = pl.sampled(t, raw["adcp"] - raw["adcn"], raw["phs"], vdd)
    x = out[(ts >= TONE_T0) & (ts < TONE_T1)]
    n = int(round((TONE_T1 - TONE_T0) / PERIOD))
    if len(x) != n:
        raise BenchError(f"expected {n} ADC samples in the measured window, found {len(x)}")
    fit = tones_ringing(x, pl.FS, [TONE_F], model.design_biquad().poles())
    return float(20 * np.log10(fit.tones[0].amplitude / TONE_AMP))
