"""Step bench of the cascade beglif4: DC gain from two levels, start-up and power, whole cascade on transistors.

    python3 -m benches.step4              the bench: benches/step4.sp at +0.25 V and at -0.25 V, side by side
                                          (two ngspice), each run by benches/deck.py in its own folder (hi/,
                                          lo/) of the run folder; prints the bench's figures
    python3 -m benches.step4 level=V      the deck's post script, as benches/deck.py runs it: one record

Each record is read from the ADC's samples from 50 us beside both stages' pole pairs: its settled output out_v,
the start-up from the start of the supply's ramp until the output stays within 1 % of out_v (startup_us), and
the supply power over the last 20 clock cycles. The DC gain is the difference of the two settled outputs over
the 0.5 V between the levels, so the output offset drops out of it. startup_us and power_mw are the +0.25 V
record's.
"""
from __future__ import annotations

import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from beglif import measure, model
from beglif import post as pl
from beglif.figures import FigureError, read_figures

ROOT = Path(__file__).resolve().parents[1]

LEVELS = {"hi": 0.25, "lo": -0.25}   # differential DC input of each record, V; a folder each
T_RECORD = 105e-6                # the deck's record
N_SAMPLES = 55                   # from 50 us to the record's end
BAND = 0.01                      # start-up: within 1 % of the settled output
N_POWER = 20                     # clock cycles averaged for the power
RECORD_FIGURES = ["out_v", "startup_us", "power_mw"]


def settled(ts, out) -> measure.Ringing:
    """The record's settled output: its offset over the window, beside both stages' pole pairs."""
    return pl.ringing_window(ts, out, pl.CASCADE_READ, N_SAMPLES, [], model.design_cascade().poles())


def startup(ts, out, final: float) -> tuple[float, bool]:
    """(us from t = 0, the start of the supply's ramp, until the samples stay within BAND of final; whether
    they do). A record whose last sample is outside the band has not settled: the record's length, a lower
    bound, and False."""
    band = BAND * abs(final)
    if not band > 0:
        raise measure.MeasureError("the settled output is 0 V: no band to settle into")
    if abs(out[-1] - final) > band:
        return T_RECORD * 1e6, False
    return measure.settle_time(ts, out, final, band, 0.0) * 1e6, True


def reading(t, v: dict, vdd: float) -> dict:
    """out_v, fit_residual_v, startup_us, settled and power_mw from the deck's vectors on their time axis t."""
    ts, out = pl.sampled(t, v["adcp"] - v["adcn"], v["phs"], vdd)
    fit = settled(ts, out)
    t_set, done = startup(ts, out, fit.offset)
    # ammeter VIDD: the current into the IP's supply pin
    p_mw = measure.power_mw(t, v["vdd"], v["idd"], pl.PERIOD, N_POWER)
    return {"out_v": fit.offset, "fit_residual_v": fit.rms_residual, "startup_us": t_set, "settled": done,
            "power_mw": p_mw}


def dc_gain(levels: list[tuple[float, float]]) -> measure.DcGain:
    """The DC gain from two (input level, settled output) pairs, in either order. An inverted gain raises."""
    if len(levels) != 2:
        raise measure.MeasureError(f"expected two levels, found {len(levels)}")
    (in_a, out_a), (in_b, out_b) = levels
    gain = measure.dc_gain_db([out_a], [out_b], [in_a], [in_b])
    if gain.sign != 1:
        raise measure.MeasureError("the DC gain is inverted; the filter is specified non-inverting")
    return gain


def level_of(args: list[str]) -> float:
    """The deck's level from the runner's `level=VALUE`; any other argument raises."""
    if len(args) != 1 or not args[0].startswith("level="):
        raise SystemExit(f"step4: expected one argument level=VALUE, got {' '.join(args) or 'none'}")
    try:
        return float(args[0].partition("=")[2])
    except ValueError:
        raise SystemExit(f"step4: '{args[0]}' is not a number") from None


def post(args: list[str]) -> int:
    """One record's figures, printed."""
    level_of(args)
    try:
        t, v = pl.load("step4.dat", ["adcp", "adcn", "phs", "idd", "vdd"])
        fig = reading(t, v, float(os.environ.get("SIGNOFF_VDD", "3.3")))
    except measure.MeasureError as e:
        raise SystemExit(f"step4: {e}") from None
    print(f"out_v = {fig['out_v']:.6f}")
    print(f"fit_residual_uv = {fig['fit_residual_v'] * 1e6:.4g}")
    print(f"startup_us = {fig['startup_us']:.2f}")
    if not fig["settled"]:
        print("step4_note: not within 1 % of its settled output by the record's end; startup_us is a lower bound")
    print(f"power_mw = {fig['power_mw']:.4f}")
    return 0


def run_level(run: Path, name: str, level: float) -> subprocess.CompletedProcess:
    """benches/deck.py on the step deck at one level, in its own folder run/name."""
    env = dict(os.environ, SIGNOFF_DIR=str(run / name))
    return subprocess.run([sys.executable, "-m", "benches.deck", "step4", f"level={level:g}"], cwd=ROOT, env=env,
                          capture_output=True, text=True)


def bench() -> int:
    """Both records side by side, then the bench's figures."""
    try:
        run = Path(os.environ["SIGNOFF_DIR"])
    except KeyError:
        print("step4: SIGNOFF_DIR is not set (run through signoff)", file=sys.stderr)
        return 2
    with ThreadPoolExecutor(max_workers=2) as pool:
        done = dict(zip(LEVELS, pool.map(lambda k: run_level(run, k, LEVELS[k]), LEVELS)))
    figs, failed = {}, False
    for name, proc in done.items():
        sys.stderr.write(proc.stderr)
        for line in proc.stdout.splitlines():
            if line.startswith("step4_note:"):
                print(f"step4_note: {name} ({LEVELS[name]:+g} V): {line.split(':', 1)[1].strip()}")
        if proc.returncode != 0:
            print(f"step4: the {LEVELS[name]:+g} V record failed (exit {proc.returncode}); see {run / name}",
                  file=sys.stderr)
            failed = True
            continue
        try:
            figs[name] = read_figures(proc.stdout, RECORD_FIGURES, once=True)
        except FigureError as e:
            print(f"step4: the {LEVELS[name]:+g} V record: {e}", file=sys.stderr)
            failed = True
    if failed:
        return 1
    try:
        gain = dc_gain([(LEVELS[k], figs[k]["out_v"]) for k in LEVELS])
    except measure.MeasureError as e:
        print(f"step4: {e}", file=sys.stderr)
        return 1
    print(f"dc_gain_db = {gain.db:.4f}")
    print(f"power_mw = {figs['hi']['power_mw']:.4f}")
    print(f"startup_us = {figs['hi']['startup_us']:.2f}")
    print(f"out_hi_v = {figs['hi']['out_v']:.6f}")
    print(f"out_lo_v = {figs['lo']['out_v']:.6f}")
    print(f"startup_lo_us = {figs['lo']['startup_us']:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(post(sys.argv[1:]) if len(sys.argv) > 1 else bench())
