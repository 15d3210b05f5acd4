"""Bounds on the aged drift: `python3 -m benches.ageing_bound AGEING_RUN_DIR OUT_DIR` (make ageing-bound).

AGEING_RUN_DIR is the ageing bench's run folder (signoff sim ... ageing --corner ss_hot): its header.spice and
cells.spice, its stress record and its fresh and aged tone runs. This script adds, with the same header, cells and
tone deck (beglif.ageing_runs), one tone run a case in OUT_DIR/CASE:

    all_50mv     50 mV on every MOS (|Vth| up, as in the aged netlist)
    ota_50mv     50 mV on the devices of the two OTAs, 0 V elsewhere
    gamma_g_1    the law with gamma_G = 1/V on the bench's stress record, the worst device at 50 mV
    fresh_half   the fresh netlist at half the tone run's maximum step

and prints the gain at 20 kHz of each case against the bench's fresh run, the bench's own aged run (the project's
coefficients) among them, beside the numerical floor |fresh_half - fresh|. Two ngspice runs at a time. The bench's
fresh deck and flat netlist must be the ones that its functions write now, else the cases would run on another
circuit or in other surroundings.
"""

from __future__ import annotations

import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from beglif import ageing_runs as runs
from beglif.aged import write_aged, write_fresh
from beglif.ageing_runs import BenchError
from beglif.measure import MeasureError
from beglif.netlist import NetlistError, flatten
from beglif.raw import RawError, SimError, read_raw, run_ngspice
from beglif.stress import AgeingParams, StressError, check_period, shifts, worst

ROOT = Path(__file__).resolve().parents[1]

BOUND_V = 0.050
OTA_INSTANCES = ("xdut.xbq.xota1", "xdut.xbq.xota2")
BIAS_INSTANCES = ("xdut.xbias",)
GAMMA_G_BOUND = 1.0         # 1/V, against the project's 2/V
HALF_STEP = "5n"            # the tone run's maximum step is 10 ns
SAVE = ["v(adcp)", "v(adcn)", "v(phs)"]


# ---------------------------------------------------------------- pure functions (tests/test_ageing_bench.py)

def devices_under(names, instances) -> list[str]:
    """The device names that lie under any of the instance paths ('inst.' prefix), in the order given.

    An instance under which no device lies raises BenchError (a renamed instance would bound nothing).
    """
    names = list(names)
    if not instances:
        raise BenchError("no instance to pick devices under")
    picked = set()
    for inst in instances:
        found = {n for n in names if n.startswith(inst.lower() + ".")}
        if not found:
            raise BenchError(f"no device under instance '{inst}'")
        picked |= found
    return [n for n in names if n in picked]


def flat_shifts(names, dv: float, chosen=None) -> dict[str, float]:
    """dv on every device in `chosen` (all of them when None), 0 V on the rest; `chosen` must be among `names`."""
    names = list(names)
    if chosen is None:
        chosen = names
    unknown = set(chosen) - set(names)
    if unknown:
        raise BenchError(f"{len(unknown)} chosen device(s) naming no MOS, e.g. {sorted(unknown)[:3]}")
    pick = set(chosen)
    return {n: (dv if n in pick else 0.0) for n in names}


def header_vdd(text: str) -> float:
    """The supply of a corner header: its one `.param vdd=` line, else BenchError."""
    found = re.findall(r"(?im)^\s*\.param\s+vdd\s*=\s*([0-9.eE+-]+)\s*$", text)
    if len(found) != 1:
        raise BenchError(f"header: {len(found)} '.param vdd=NUMBER' lines, one expected")
    return float(found[0])


# ---------------------------------------------------------------- the runs

def _need(path: Path) -> Path:
    if not path.is_file():
        raise BenchError(f"{path} is missing (run the ageing bench first: it must pass)")
    return path


def main(argv: list[str]) -> int:
    if len(argv) != 3:
        print("usage: python3 -m benches.ageing_bound AGEING_RUN_DIR OUT_DIR", file=sys.stderr)
        return 2
    bench, out = Path(argv[1]).resolve(), Path(argv[2]).resolve()
    header, cells = _need(bench / "header.spice"), _need(bench / "cells.spice")
    vdd = header_vdd(header.read_text())

    flat = flatten([cells, ROOT / "spice" / "biquad.spice", ROOT / "spice" / "beglif.spice"], "beglif",
                   connections=runs.PORTS_IN_BENCH)
    if flat.spice() != _need(bench / "beglif_flat.spice").read_text():
        raise BenchError("the flat netlist differs from the bench's (spice/biquad.spice or beglif.spice changed since)")
    names = [m.name for m in flat.mos]
    raw = runs.window(read_raw(_need(bench / "stress.raw")), runs.STRESS_T0, runs.STRESS_T0 + 2 * runs.PERIOD)
    last = runs.window(raw, runs.STRESS_T0 + runs.PERIOD, runs.STRESS_T0 + 2 * runs.PERIOD)
    check_period(last, runs.PERIOD)
    law = shifts(last, flat.mos, AgeingParams(period_s=runs.PERIOD))
    law_g1 = shifts(last, flat.mos, AgeingParams(gamma_g=GAMMA_G_BOUND, period_s=runs.PERIOD))
    ota = devices_under(names, OTA_INSTANCES)
    bias = devices_under(names, BIAS_INSTANCES)
    for tag, s in (("project", law), ("gamma_g_1", law_g1)):
        print(f"{tag}_worst: {worst(s)[0]}")
        print(f"{tag}_ota_max_mv = {1e3 * max(s[n] for n in ota):.4f}")
        print(f"{tag}_bias_max_mv = {1e3 * max(s[n] for n in bias):.4f}")
    print(f"n_mos = {len(names)}")
    print(f"n_ota_mos = {len(ota)}")

    # the bench's fresh deck must come out again as it ran: same surroundings (beglif.rig) and options as now
    ran = _need(bench / "fresh.cir").read_text()
    saved = re.search(r"(?m)^save (.+)$", ran)
    if saved is None or ran != runs.tone_deck("fresh", header, cells, bench / "beglif_fresh.spice",
                                                saved.group(1).split()):
        raise BenchError(f"{bench / 'fresh.cir'} differs from the tone deck written now: run the ageing bench again")

    cases = {"all_50mv": flat_shifts(names, BOUND_V), "ota_50mv": flat_shifts(names, BOUND_V, ota),
             "gamma_g_1": law_g1, "fresh_half": None}
    decks = {}
    for case, s in cases.items():
        folder = out / case
        folder.mkdir(parents=True, exist_ok=True)
        if s is None:
            nl = write_fresh(flat, folder / "beglif_fresh.spice")
            decks[case] = runs.tone_deck(case, header, cells, nl, SAVE, max_step=HALF_STEP)
        else:
            nl = write_aged(flat, s, folder / "beglif_aged.spice")
            decks[case] = runs.tone_deck(case, header, cells, nl, SAVE)
    with ThreadPoolExecutor(max_workers=2) as pool:
        done = [pool.submit(run_ngspice, deck, out / case, case) for case, deck in decks.items()]
        for d in done:
            d.result()

    g_fresh = runs.gain_20k(read_raw(_need(bench / "fresh.raw")), vdd)
    if abs(g_fresh - runs.GAIN_20K_DESIGN_DB) > runs.GAIN_20K_SANE_DB:
        raise BenchError(f"fresh gain at 20 kHz {g_fresh:.3f} dB is not a working filter's")
    gains = {"project": runs.gain_20k(read_raw(_need(bench / "aged.raw")), vdd)}
    gains.update({case: runs.gain_20k(read_raw(out / case / f"{case}.raw"), vdd) for case in cases})
    floor = abs(gains.pop("fresh_half") - g_fresh)
    print(f"gain_20k_fresh_db = {g_fresh:.6f}")
    for case, g in gains.items():
        print(f"drift_20k_{case}_db = {g - g_fresh:.3e}")
    print(f"floor_20k_db = {floor:.3e}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (BenchError, SimError, RawError, StressError, MeasureError, NetlistError, KeyError, OSError) as e:
        print(f"ageing_bound: {type(e).__name__}: {e}", file=sys.stderr)
        sys.exit(1)
