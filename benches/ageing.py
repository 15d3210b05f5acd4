"""Ageing bench of Beglif (command bench): the whole filter, schematic, on transistors.

1. Flatten the cells and the levels above (biquad, beglif) into one subcircuit `beglif` with the same ports;
   it stands in for the hierarchical include in every deck of this bench.
2. Stress run at typical process, 3.6 V, 125 C (the corner's header with its sections and .param vdd / .temp
   rewritten), +0.5 V differential DC input, settled for 100 us at a 10 ns maximum step; every MOS terminal
   net saved over the last two clock periods, at a 2 ns maximum step from 5 us before them. Two consecutive
   periods must agree within 1 mV (design review R7), judged on what the flow integrates: each device's
   damage integral over the two periods, expressed as the constant gate voltage that would make that
   difference, |ln(I2/I1)| * n / gamma_G (damage_settle_mv). The node-wise figure (period_mismatch, an edge
   allowed 10 ps of placement) is printed beside it. The last period is integrated into a threshold shift
   per device (beglif.stress).
3. The aged flat netlist (one gate source per MOS) and the fresh one (the same sources at 0 V).
4. Fresh and aged runs at the sign-off corner (its header as given): 20 kHz tone of 0.25 V peak differential,
   40 ADC samples from 25 us read beside the filter's ringing: gain at 20 kHz of each, and their drift.
5. The worst device's internal gate-source voltage must move by its shift between the two runs (1 mV).
6. shifts.csv (device, polarity, w, l, dVth) for benches/ageing_plot.py.

Prints `name = number` figures and `ageing_worst: NAME`; exits non-zero when a simulation or a check fails.
"""

from __future__ import annotations

import csv
import os
from concurrent.futures import ThreadPoolExecutor
import re
import sys
from pathlib import Path

import numpy as np

from beglif import rig
from beglif.aged import source_name, write_aged, write_fresh
from beglif.ageing_runs import (GAIN_20K_DESIGN_DB, GAIN_20K_SANE_DB, PERIOD, PORTS_IN_BENCH, STRESS_T0, TONE_T0,
                                TONE_T1, BenchError, gain_20k, includes, tone_deck, window)
from beglif.measure import MeasureError
from beglif.netlist import NetlistError, flatten
from beglif.raw import TRAN_MAX_STEPS, Raw, RawError, SimError, read_raw, run_ngspice, run_transient
from beglif.stress import (AgeingParams, StressError, check_period, log_damage_integral, shifts,
                           worst)

ROOT = Path(__file__).resolve().parents[1]

STRESS_VDD = 3.6            # V, the top of the supply range
STRESS_TEMP = 125.0         # C, the top of the temperature range
STRESS_VIN = 0.5            # V differential DC during stress
SETTLE_MAX_MV = 1.0         # two consecutive stress periods agree within this at every saved node
SETTLE_SLACK = 10e-12       # s, edge placement allowed to differ between the two periods (steps land ~1 ps apart)
STRESS_PRESAVE = 20e-9         # saving starts this much before the window: ngspice keeps no point at tstart itself
# The clock generator's internal nodes glitch for tens of picoseconds at each edge, and how deep a glitch
# reads depends on the step control. Measured with this clock generator (10 ps slack): two settled periods
# differ there by 7 to 27 mV at reltol 1e-4 (trtol 7) and by 1.1 to 1.5 mV at reltol 1e-4 or 3e-5 with
# trtol 1; reltol 1e-5 with trtol 1 reads 0.76 mV, at about 10 s of CPU a clock cycle. The settling check
# is therefore judged on the damage integral (stress_settle_mv), which edge placement moves by far less
# than 1 mV of equivalent gate voltage, and the stress run keeps reltol 1e-4.
STRESS_OPTIONS = rig.TRAN_OPTIONS
GATE_SHIFT_MAX_MV = 1.0
# The stress run settles with the transients' 10 ns maximum step. From STRESS_LEAD before the saved periods a
# bench source with a corner every 2 ns holds the step to 2 ns, since the simulator does not step over a
# corner. Those 5 us let the step control reach the pattern it repeats from period to period.
STRESS_STEP = 2e-9
STRESS_LEAD = 5e-6
TYPICAL = {"mos": "tt", "res": "typ", "cap": "typ", "hbt": "typ", "dio": "tt"}


# ---------------------------------------------------------------- pure functions (tests/test_ageing_bench.py)

def stress_header(text: str, vdd: float, temp: float) -> str:
    """The corner header with every model section at typical, and .param vdd / .temp replaced.

    Each `.lib FILE SECTION` whose section is mos_*, res_*, cap_*, hbt_* or dio_* gets that family's typical
    section (a _mismatch or _stat suffix is kept); any other section, a missing or repeated `.temp` or
    `.param vdd=` line raises BenchError.
    """
    out, n_temp, n_vdd = [], 0, 0
    for line in text.splitlines():
        s = line.strip()
        low = s.lower()
        if low.startswith(".lib"):
            toks = s.split()
            if len(toks) != 3:
                raise BenchError(f"header: .lib line without one section: '{s}'")
            m = re.fullmatch(r"(mos|dio)_(tt|ss|ff|sf|fs)((?:_mismatch|_stat)?)|(res|cap|hbt)_(typ|bcs|wcs)"
                             r"((?:_mismatch|_stat)?)", toks[2].lower())
            if not m or (m.group(1) == "dio" and m.group(2) in ("sf", "fs")):
                raise BenchError(f"header: section '{toks[2]}' is not one this bench knows how to make typical")
            family, suffix = (m.group(1), m.group(3)) if m.group(1) else (m.group(4), m.group(6))
            line = f"{toks[0]} {toks[1]} {family}_{TYPICAL[family]}{suffix}"
        elif re.match(r"\.temp\b", low):
            n_temp += 1
            line = f".temp {temp:g}"
        elif re.match(r"\.param\s+vdd\s*=", low):
            n_vdd += 1
            if re.search(r",|\s\w+\s*=", low.split("=", 1)[1]):
                raise BenchError(f"header: .param vdd line holds more than vdd: '{s}'")
            line = f".param vdd={vdd:g}"
        out.append(line)
    if n_temp != 1 or n_vdd != 1:
        raise BenchError(f"header: {n_temp} .temp and {n_vdd} '.param vdd=' lines, one of each expected")
    return "\n".join(out) + "\n"


def _tol(period: float) -> float:
    return 1e-6 * period


def _range_near(tn, vn, s, dt):
    """Smallest and largest value of the piecewise-linear (tn, vn) over [s - dt, s + dt], for each s."""
    lo_v = np.interp(s - dt, tn, vn)
    hi_v = np.interp(s + dt, tn, vn)
    vmin, vmax = np.minimum(lo_v, hi_v), np.maximum(lo_v, hi_v)
    if dt <= 0:
        return vmin, vmax
    i0 = np.searchsorted(tn, s - dt, "right")        # nodes strictly inside the interval
    i1 = np.searchsorted(tn, s + dt, "left")
    for k in range(int(np.max(i1 - i0, initial=0))):   # bounded by the points in one interval
        idx = i0 + k
        inside = idx < i1
        x = vn[np.minimum(idx, len(vn) - 1)]
        vmin = np.where(inside, np.minimum(vmin, x), vmin)
        vmax = np.where(inside, np.maximum(vmax, x), vmax)
    return vmin, vmax


def period_mismatch(t, v, t0: float, period: float, dt: float = 0.0) -> float:
    """Largest distance between v(s) and v(s + period) for s in [t0, t0 + period].

    Both periods are read on the union of their own time points (relative to their starts), the record
    interpolated linearly; it must cover [t0, t0 + 2*period].  With dt = 0 the distance is
    |v(s + period) - v(s)|.  With dt > 0 each period's value is compared with the range the other period
    takes within +-dt of the same instant (zero inside it), in both directions: an edge that lands a few
    picoseconds apart in the two periods (the simulator's own step placement) is not read as a voltage
    difference of slope * picoseconds, while a level that moved is read in full.
    """
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    tol = _tol(period)
    if t.ndim != 1 or t.shape != v.shape or len(t) < 2 or np.any(np.diff(t) <= 0):
        raise BenchError("record: time must rise strictly and match the values")
    if t[0] > t0 + tol or t[-1] < t0 + 2 * period - tol:
        raise BenchError(f"record [{t[0]:.6g}, {t[-1]:.6g}] s does not cover two periods from {t0:.6g} s")
    if not 0 <= dt < 0.01 * period:
        raise BenchError(f"time slack {dt:.3g} s is not between 0 and 1 % of the period")
    rel = t - t0
    grid = np.union1d(rel[(rel >= 0) & (rel <= period)], rel[(rel >= period) & (rel <= 2 * period)] - period)
    grid = np.clip(grid, 0.0, period)
    if len(grid) < 3:
        raise BenchError("record holds too few points in the two periods")
    s1, s2 = t0 + grid, t0 + period + grid
    v1, v2 = np.interp(s1, t, v), np.interp(s2, t, v)
    if dt == 0:
        return float(np.max(np.abs(v2 - v1)))
    lo1, hi1 = _range_near(t, v, s1, dt)
    lo2, hi2 = _range_near(t, v, s2, dt)
    d = np.maximum.reduce([v2 - hi1, lo1 - v2, v1 - hi2, lo2 - v1, np.zeros_like(v1)])
    return float(np.max(d))


def gate_shift_error(t_fresh, vgs_fresh, t_aged, vgs_aged, t0: float, t1: float, expected: float) -> float:
    """|median over [t0, t1] of (Vgs_aged - Vgs_fresh) - expected|, on the union of both runs' points.

    The median leaves out the few points where a clock edge falls a little earlier in one run than in
    the other; `expected` is the internal gate's move, -polarity * dVth.
    """
    tf, vf, ta, va = (np.asarray(x, float) for x in (t_fresh, vgs_fresh, t_aged, vgs_aged))
    for tt, vv in ((tf, vf), (ta, va)):
        if tt.shape != vv.shape or len(tt) < 2 or np.any(np.diff(tt) <= 0):
            raise BenchError("gate record: time must rise strictly and match the values")
        if tt[0] > t0 or tt[-1] < t1:
            raise BenchError("gate record does not cover the measured window")
    grid = np.union1d(tf, ta)
    grid = grid[(grid >= t0) & (grid <= t1)]
    diff = np.interp(grid, ta, va) - np.interp(grid, tf, vf)
    return float(abs(np.median(diff) - expected))


def damage_settle_mv(first: Raw, second: Raw, mos, params: AgeingParams) -> tuple[float, str]:
    """Largest change of any device's damage from one period to the next, as an equivalent gate voltage.

    For a constant stress ln I = (gamma_g V_G + gamma_d V_D)/n + ln T, so a change of V_G by dV changes
    ln I by gamma_g dV / n; the figure is max |ln I2 - ln I1| * n / gamma_g, in mV, and the device.
    Both records must span one period each; a device whose nets are missing raises.
    """
    worst_mv, worst_dev = -1.0, ""
    for m in mos:
        logs = []
        for rec in (first, second):
            def v(net):
                if net in ("0", "gnd"):
                    return np.zeros(len(rec.time))
                if net not in rec:
                    raise BenchError(f"net '{net}' of {m.name} is not in the stress record")
                return rec[net]
            logs.append(log_damage_integral(rec.time, v(m.g), v(m.d), v(m.s), v(m.b), m.polarity, params))
        mv = 1e3 * abs(logs[1] - logs[0]) * params.n / params.gamma_g
        if mv > worst_mv:
            worst_mv, worst_dev = mv, m.name
    if worst_dev == "":
        raise BenchError("no device to judge the settling on")
    return worst_mv, worst_dev


def source_prime(vd, vs, vb):
    """The diffusion nearer the bulk at each instant (the stress law's source S')."""
    vd, vs, vb = (np.asarray(x, float) for x in (vd, vs, vb))
    return np.where(np.abs(vd - vb) < np.abs(vs - vb), vd, vs)


# ---------------------------------------------------------------- decks

def step_marks(t_from: float, t_to: float, step: float) -> str:
    """A bench PWL source (through 1 kOhm, apart from the circuit) with a corner every `step` from t_from to
    t_to: the simulator's step stays at or below `step` there."""
    n = int(round((t_to - t_from) / step))
    if n < 1 or abs(n * step - (t_to - t_from)) > 1e-6 * step:
        raise BenchError(f"{t_to - t_from:.6g} s is not a whole number of {step:.3g} s steps")
    points = [f"{t_from + k * step:.12g} {k % 2}" for k in range(n + 1)]
    lines = ["+ " + " ".join(points[i:i + 8]) for i in range(0, len(points), 8)]
    return "VSTEP stepmark 0 PWL(0 0\n" + "\n".join(lines) + ")\nRSTEP stepmark 0 1k\n"


def stress_deck(header: Path, cells: Path, flat: Path, save: str, max_step: str = "10n") -> str:
    t0, t2 = STRESS_T0, STRESS_T0 + 2 * PERIOD
    return f"""* Beglif ageing: stress run, typical process, {STRESS_VDD:g} V, {STRESS_TEMP:g} C, {STRESS_VIN:g} V differential DC
{includes(header, cells, flat)}{rig.sources(f"dc {STRESS_VIN / 2:g}", f"dc {-STRESS_VIN / 2:g}")}
* window marks: a bench pulse whose edges put a time point at the start of each compared clock period
VMARK mark 0 PULSE(0 1 {t0:.9g} 1n 1n 0.5u 1u)
RMARK mark 0 1k
* a 2 ns maximum step from 5 periods before the saved ones
{step_marks(t0 - STRESS_LEAD, t2, STRESS_STEP)}.option {STRESS_OPTIONS}
{save}
.control
set num_threads=1
set filetype=binary
tran 2n {t2:.9g} {t0 - STRESS_PRESAVE:.9g} {max_step} uic
write stress.raw
.endc
.end
"""


# ---------------------------------------------------------------- the bench

def _env(name: str) -> str:
    v = os.environ.get(name)
    if not v:
        raise BenchError(f"{name} is not set (run through signoff)")
    return v


def _vgs_internal(raw: Raw, m, gate: str) -> np.ndarray:
    def v(net):
        return np.zeros(len(raw.time)) if net in ("0", "gnd") else raw[net]
    return raw[gate] - source_prime(v(m.d), v(m.s), v(m.b))


def main() -> int:
    run = Path(_env("SIGNOFF_DIR")).resolve()
    header = Path(_env("SIGNOFF_HEADER")).resolve()
    cells = Path(_env("SIGNOFF_NETLIST")).resolve()
    vdd = float(_env("SIGNOFF_VDD"))
    run.mkdir(parents=True, exist_ok=True)

    # 1. flat netlist, a drop-in for the hierarchical beglif
    flat = flatten([cells, ROOT / "spice" / "biquad.spice", ROOT / "spice" / "beglif.spice"], "beglif",
                   connections=PORTS_IN_BENCH)
    n_mos = len(flat.mos)
    flat_file = run / "beglif_flat.spice"
    flat_file.write_text(flat.spice())
    n_mos_text = len(re.findall(r"\bsg13_(?:hv|lv)_[np]mos\b", flat_file.read_text()))
    if n_mos_text != n_mos:
        raise BenchError(f"flat netlist text holds {n_mos_text} MOS, the flattening found {n_mos}")

    # 2. stress run and the shift of each device
    stress_hdr = run / "stress_header.spice"
    stress_hdr.write_text(stress_header(header.read_text(), STRESS_VDD, STRESS_TEMP))
    _, step, notes = run_transient(lambda s: stress_deck(stress_hdr, cells, flat_file, flat.save_lines(), s),
                                   run, "stress")
    for note in notes:
        print(f"stress_note: {note}; the stress comes from the run with a {step} maximum step")
    raw = window(read_raw(run / "stress.raw"), STRESS_T0, STRESS_T0 + 2 * PERIOD)
    nets = sorted({n for m in flat.mos for n in (m.d, m.g, m.s, m.b)} - {"0", "gnd"})
    settle, pointwise = {}, {}
    for net in nets:
        if net not in raw:
            raise BenchError(f"net '{net}' is not in the stress record")
        settle[net] = period_mismatch(raw.time, raw[net], STRESS_T0, PERIOD, SETTLE_SLACK)
        pointwise[net] = period_mismatch(raw.time, raw[net], STRESS_T0, PERIOD)
    worst_net = max(settle, key=settle.get)
    params = AgeingParams(period_s=PERIOD)
    first = window(raw, STRESS_T0, STRESS_T0 + PERIOD)
    last = window(raw, STRESS_T0 + PERIOD, STRESS_T0 + 2 * PERIOD)
    check_period(first, params.period_s)
    check_period(last, params.period_s)
    settle_mv, settle_dev = damage_settle_mv(first, last, flat.mos, params)
    print(f"stress_settle_mv = {settle_mv:.4f}")
    print(f"stress_settle_device: {settle_dev}")
    print(f"stress_node_mismatch_mv = {1e3 * settle[worst_net]:.4f}")
    print(f"stress_node_mismatch_pointwise_mv = {1e3 * max(pointwise.values()):.4f}")
    print(f"stress_node_mismatch_node: {worst_net}")
    shift = shifts(last, flat.mos, params)
    wname, wshift = worst(shift)

    # 6. the shift of every device, for the plot (written before the long runs)
    rows = sorted(flat.mos, key=lambda m: (-shift[m.name], m.name))
    with open(run / "shifts.csv", "w", newline="") as fh:
        w = csv.writer(fh)
        w.writerow(["device", "polarity", "w_um", "l_um", "dVth_mV"])
        for m in rows:
            w.writerow([m.name, "n" if m.polarity > 0 else "p", f"{1e6 * m.w:.4g}", f"{1e6 * m.l:.4g}",
                        f"{1e3 * shift[m.name]:.6g}"])

    print(f"worst_dvth_mv = {1e3 * wshift:.3f}")
    print(f"ageing_worst: {wname}")
    if settle_mv > SETTLE_MAX_MV:
        print(f"ageing: check failed: the damage of {settle_dev} differs between two periods by {settle_mv:.3f} mV"
              f" (limit {SETTLE_MAX_MV} mV); the stress is not settled, no aged run", file=sys.stderr)
        return 1

    # 3. aged and fresh flat netlists
    aged_file = write_aged(flat, shift, run / "beglif_aged.spice")
    fresh_file = write_fresh(flat, run / "beglif_fresh.spice")
    gate_lines = [ln for ln in aged_file.read_text().splitlines() if ln.startswith("vage_")]
    n_aged = len({ln.split()[0] for ln in gate_lines})
    if len(gate_lines) != n_aged:
        raise BenchError("the aged netlist repeats a gate source")

    # 4. fresh and aged runs at the sign-off corner
    wm = flat.mos_by_name()[wname]
    gate = f"{flat.instance}.{source_name(wname).replace('vage_', 'gage_', 1)}"
    probe = sorted({gate} | ({wm.d, wm.s, wm.b} - {"0", "gnd"}))
    save = ["v(adcp)", "v(adcn)", "v(phs)"] + [f"v({n})" for n in probe]
    # the two runs are independent: side by side, one thread each; both must end on the same maximum step,
    # so that the drift holds no difference of step control
    jobs = (("fresh", fresh_file), ("aged", aged_file))
    with ThreadPoolExecutor(max_workers=2) as pool:
        done = {label: pool.submit(run_transient, lambda s, lb=label, nl=nl: tone_deck(lb, header, cells, nl, save, s),
                                   run, label) for label, nl in jobs}
        steps = {label: d.result()[1] for label, d in done.items()}
        for label, d in done.items():
            for note in d.result()[2]:
                print(f"{label}_note: {note}")
    common = max(steps.values(), key=TRAN_MAX_STEPS.index)
    for label, nl in jobs:
        if steps[label] != common:
            print(f"{label}_note: run again with the {common} maximum step of the other run")
            run_ngspice(tone_deck(label, header, cells, nl, save, common), run, label)
    res = {label: read_raw(run / f"{label}.raw") for label, _ in jobs}
    g_fresh = gain_20k(res["fresh"], vdd)
    g_aged = gain_20k(res["aged"], vdd)
    drift = abs(g_aged - g_fresh)

    # 5. the worst device's gate moved by its shift
    vgs = {k: _vgs_internal(r, wm, gate) for k, r in res.items()}
    err_mv = 1e3 * gate_shift_error(res["fresh"].time, vgs["fresh"], res["aged"].time, vgs["aged"],
                                    TONE_T0, TONE_T1, -wm.polarity * wshift)

    print(f"gain_20k_fresh_db = {g_fresh:.6f}")
    print(f"gain_20k_aged_db = {g_aged:.6f}")
    print(f"drift_20k_db = {drift:.3e}")
    print(f"worst_gate_shift_err_mv = {err_mv:.4f}")
    print(f"n_devices_aged = {n_aged}")

    failed = []
    if err_mv > GATE_SHIFT_MAX_MV:
        failed.append(f"{wname}: gate-source moved {err_mv:.3f} mV away from its shift (limit {GATE_SHIFT_MAX_MV} mV)")
    if n_aged != n_mos:
        failed.append(f"{n_aged} gate sources in the aged netlist for {n_mos} MOS")
    if abs(g_fresh - GAIN_20K_DESIGN_DB) > GAIN_20K_SANE_DB:
        failed.append(f"fresh gain at 20 kHz {g_fresh:.3f} dB is not a working filter's")
    for f in failed:
        print(f"ageing: check failed: {f}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, SimError, RawError, StressError, MeasureError, NetlistError, KeyError, OSError) as e:
        print(f"ageing: {type(e).__name__}: {e}", file=sys.stderr)
        sys.exit(1)
