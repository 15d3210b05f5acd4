"""Beglif: ngspice raw reader, netlist flattening, ageing flow and measurements, and what the benches share
(the harness around the IP, post-script reading, the frozen filter, the figures reader)."""

from .raw import Raw, RawError, SimError, read_plots, read_raw, run_ngspice
from .netlist import FlatNetlist, Mos, NetlistError, flatten
from .stress import AgeingParams, StressError, check_period, damage_integral, shifts, worst
from .aged import AgedError, write_aged, write_fresh
from .measure import (MeasureError, dc_gain_db, power_mw, samples_at_falling, settle_time,
                      thd_db, tone)

__all__ = ["Raw", "RawError", "SimError", "read_plots", "read_raw", "run_ngspice",
           "FlatNetlist", "Mos", "NetlistError", "flatten",
           "AgeingParams", "StressError", "check_period", "damage_integral", "shifts", "worst",
           "AgedError", "write_aged", "write_fresh",
           "MeasureError", "dc_gain_db", "power_mw", "samples_at_falling", "settle_time",
           "thd_db", "tone"]
