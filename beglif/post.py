"""Reading for the benches' post scripts: the deck's wrdata table, sampled at the end of phs.

Each top-level deck writes `wrdata NAME.dat v1 v2 ...`; ngspice writes each vector beside its own copy of the
time axis, so column 0 is time and the vectors sit in columns 1, 3, 5, ...
"""
import os

import numpy as np

from beglif import measure

FS = 1e6          # clock frequency
PERIOD = 1 / FS
GUARD = 5e-9      # sample this long before phs falls: the ADC's switch opens with phs


def run_dir():
    """The run folder that signoff names, else the current folder (for make targets)."""
    return os.environ.get("SIGNOFF_DIR", os.getcwd())


def load(name, columns, folder=None):
    """Read NAME.dat from the run folder (or from folder); return time and a dict of the named vectors."""
    path = os.path.join(folder or run_dir(), name)
    if not os.path.exists(path):
        raise SystemExit(f"{name}: missing (the simulation did not write it)")
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 2 * len(columns):
        raise SystemExit(f"{name}: expected {2 * len(columns)} columns, found {data.shape}")
    if not np.all(np.isfinite(data)):
        raise SystemExit(f"{name}: non-finite values")
    t = data[:, 0]
    return t, {c: data[:, 2 * k + 1] for k, c in enumerate(columns)}


def sampled(t, v, phs, vdd):
    """The ADC's sampling instants (the end of each phs) and the values of v there."""
    times = measure.samples_at_falling(t, t, t, phs, vdd / 2, GUARD)   # time sampled at itself
    return times, measure.samples_at_falling(t, v, t, phs, vdd / 2, GUARD)


def window(times, values, t0, t1):
    """The samples whose instants lie in [t0, t1)."""
    sel = (times >= t0) & (times < t1)
    return values[sel]


# The cascade's records are read from 50 us: 2.5 time constants (21 us) of its slowest pole pair after the start.
CASCADE_READ = 50e-6


def ringing_window(times, values, t0, n, freqs, poles, drift=False) -> measure.Ringing:
    """Offset and tones of the n samples whose instants lie in [t0, t0 + n periods), read beside the free
    ringing of every pole pair given (beglif.measure.tones_ringing, with a linear drift if asked). A window
    that does not hold exactly n samples raises MeasureError."""
    rec = window(times, values, t0, t0 + n * PERIOD)
    if len(rec) != n:
        raise measure.MeasureError(f"expected {n} samples from {t0 * 1e6:g} us, found {len(rec)}")
    return measure.tones_ringing(rec, FS, freqs, poles, drift=drift)
