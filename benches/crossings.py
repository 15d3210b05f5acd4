"""Beglif crossings (`make crossings`, outside CI): each block's shortest bench once at the crossings of the
specification's ranges, judged against the block budgets.

Each run is a block deck (tgate_ron.sp, clkgen.sp, ota_ac.sp, ota_settle.sp, and the prefilter deck below)
with its own .lib, .temp and .param vdd lines replaced by a header written here from the kit's corner
libraries, in its own folder under build/crossings/, two ngspice at a time. A miss of a budget is recorded;
a run that does not simulate or does not print its figures makes the script exit 1.

    python3 -m benches.crossings [--out build/crossings] [--only NAME,...]
"""
from __future__ import annotations

import argparse
import datetime
import math
import os
import re
import resource
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from beglif import rig
from beglif.figures import FigureError, read_figures
from beglif.raw import SimError, run_ngspice

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent

IREF = 10e-6               # the bench's nominal iref
RS = 1e3                   # the bench's source resistance per side


class CrossingError(Exception):
    """A deck that cannot be put at a crossing, or a figure that cannot be judged."""


@dataclass(frozen=True)
class Crossing:
    name: str
    process: str           # tt, ss, ff: cornerMOShv.lib mos_<process>
    vdd: float
    temp: float
    res: str               # typ, bcs, wcs: cornerRES.lib res_<res>
    cap: str               # typ, bcs, wcs: cornerCAP.lib cap_<cap>
    iref: float = IREF
    about: str = ""

    def label(self) -> str:
        s = f"{self.process}, {self.vdd:.1f} V, {self.temp:g} C, res/cap {self.res}/{self.cap}"
        if self.iref != IREF:
            s += f", iref {self.iref * 1e6:g} uA"
        return s


# The project's corners pair ss with res/cap wcs and ff with bcs; the first two crossings keep that pairing,
# the next three swap it (passives against transistors).
CROSSINGS = [
    Crossing("tt", "tt", 3.3, 27, "typ", "typ", about="reference: the typical corner"),
    Crossing("ff_hot_3v0", "ff", 3.0, 125, "bcs", "bcs", about="fast and hot at low supply"),
    Crossing("ss_cold_3v6", "ss", 3.6, -40, "wcs", "wcs", about="slow and cold at high supply"),
    Crossing("ss_bcs_hot", "ss", 3.0, 125, "bcs", "bcs", about="slow MOS, fast passives, hot"),
    Crossing("ss_bcs_cold", "ss", 3.0, -40, "bcs", "bcs", about="slow MOS, fast passives, cold"),
    Crossing("ff_wcs_cold", "ff", 3.6, -40, "wcs", "wcs", about="fast MOS, slow passives, cold"),
    Crossing("tt_iref_m20", "tt", 3.3, 27, "typ", "typ", iref=8e-6, about="iref -20 % at typical"),
    Crossing("tt_iref_p20", "tt", 3.3, 27, "typ", "typ", iref=12e-6, about="iref +20 % at typical"),
    Crossing("ss_hot_iref_m20", "ss", 3.0, 125, "wcs", "wcs", iref=8e-6, about="iref -20 % at ss_hot"),
    Crossing("ss_hot_iref_p20", "ss", 3.0, 125, "wcs", "wcs", iref=12e-6, about="iref +20 % at ss_hot"),
]


@dataclass(frozen=True)
class Budget:
    """A block budget. per_iref: a current that mirrors iref, so its budget, written at the nominal 10 uA,
    scales with the crossing's iref (architecture, blocks and ports)."""
    figure: str
    lo: float | None       # inclusive
    hi: float | None       # inclusive
    source: str
    per_iref: bool = False

    def limits(self, iref: float = IREF) -> tuple[float | None, float | None]:
        k = iref / IREF if self.per_iref else 1.0
        return (None if self.lo is None else self.lo * k), (None if self.hi is None else self.hi * k)

    def met(self, value: float, iref: float = IREF) -> bool:
        if not math.isfinite(value):
            return False
        lo, hi = self.limits(iref)
        return (lo is None or value >= lo) and (hi is None or value <= hi)

    def text(self, iref: float = IREF) -> str:
        lo, hi = self.limits(iref)
        if lo is not None and hi is not None:
            s = f"{lo:g} to {hi:g}"
        else:
            s = f">= {lo:g}" if lo is not None else f"<= {hi:g}"
        return s + (" at 10 uA, x iref/10 uA" if self.per_iref and iref == IREF else "")


# ------------------------------------------------------------------------------------------------ readings

def tgate_figures(raw: dict[str, float]) -> dict[str, float]:
    return {"ron_max_kohm": raw["ron_max"] / 1e3, "ron_vcm_kohm": raw["ron_vcm"] / 1e3}


def clkgen_figures(raw: dict[str, float]) -> dict[str, float]:
    """The narrowest non-overlap of the two pairs of edges, the widest span, the shortest pN -> pNd delay."""
    return {
        "gap_min_ns": min(raw["gap_12_ns"], raw["gap_21_ns"]),
        "span_max_ns": max(raw["span_12_ns"], raw["span_21_ns"]),
        "dly_min_ns": min(raw["dly_1_ns"], raw["dly_1b_ns"], raw["dly_2_ns"], raw["dly_2b_ns"]),
        "phs_inside_ns": min(raw["phs_rise_after_p2_ns"], raw["phs_fall_before_p2_ns"]),
        "skew_max_ns": raw["skew_max_ns"],
        "i_vdd_ua": raw["i_vdd_ua"],
    }


def ota_ac_figures(raw: dict[str, float]) -> dict[str, float]:
    return {k: raw[k] for k in ("dc_gain_db", "dc_gain_swing_db", "gbw_mhz", "pm_deg", "i_ota_ua", "i_bias_ua")}


def ota_settle_figures(raw: dict[str, float]) -> dict[str, float]:
    return {k: raw[k] for k in ("t_settle_ns", "step_v", "cm_err_mv")}


def prefilter_figures(raw: dict[str, float]) -> dict[str, float]:
    if raw["rleg_ohm"] <= 0:
        raise CrossingError(f"rleg_ohm = {raw['rleg_ohm']}: the leg's current has the wrong sign")
    return {"f_pole_khz": raw["f_pole_hz"] / 1e3, "r_in_kohm": (RS + raw["rleg_ohm"]) / 1e3,
            "droop_20k_db": raw["droop_20k_db"]}


# ------------------------------------------------------------------------------------------------ decks

def header(c: Crossing, models: Path) -> str:
    return (f"* crossing {c.name}: {c.label()}\n"
            f".lib {models}/cornerMOShv.lib mos_{c.process}\n"
            f".lib {models}/cornerRES.lib res_{c.res}\n"
            f".lib {models}/cornerCAP.lib cap_{c.cap}\n"
            f".temp {c.temp:g}\n"
            f".param vdd={c.vdd:g}\n")


def at_crossing(text: str, c: Crossing, models: Path, deck_dir: Path, iref: bool) -> str:
    """A block deck at crossing c: its title, the header, and its body without its own .lib, .temp and
    .param vdd lines; relative .include paths made absolute; with iref, its `Iref iref 0 10u` line set to
    c.iref (exactly one such line, else it raises)."""
    lines = text.splitlines()
    if not lines:
        raise CrossingError("empty deck")
    body = []
    for line in lines[1:]:
        low = line.strip().lower()
        if low.startswith((".lib", ".temp")) or re.match(r"\.param\s+vdd\s*=", low):
            continue
        m = re.match(r"(\.include\s+)(\S+)(.*)$", line.strip(), re.I)
        if m and not os.path.isabs(m.group(2)):
            line = f"{m.group(1)}{(deck_dir / m.group(2)).resolve()}{m.group(3)}"
        body.append(line)
    out = "\n".join(body)
    if iref:
        out, n = re.subn(r"^Iref\s+iref\s+0\s+10u\s*$", f"Iref iref 0 {c.iref:.6g}", out, flags=re.M | re.I)
        if n != 1:
            raise CrossingError(f"expected one 'Iref iref 0 10u' line, found {n}")
    return f"{lines[0]}\n{header(c, models)}{out}\n"


def prefilter_deck() -> str:
    """The prefilter from the bench's 1 kOhm per side: differential pole (-3 dB from its 1 kHz value),
    droop at 20 kHz, and one leg's DC resistance with 1 mV across it at the input common mode."""
    return f"""* Beglif prefilter: pole, droop at 20 kHz and DC leg
.include {ROOT / 'spice' / 'prefilter.spice'}
{rig.prefilter_fixture(RS)}.control
set num_threads=1
op
let rleg_ohm = 1m / i(vam)
echo "rleg_ohm = $&rleg_ohm"
ac dec 50 1k 100meg
let pn = mag(v(outp) - v(outn)) / mag(v(outp)[0] - v(outn)[0])
meas ac f_pole_hz when pn=0.70710678 fall=1
meas ac p20 find pn at=20k
let droop_20k_db = -20 * log10(p20)
echo "f_pole_hz = $&f_pole_hz"
echo "droop_20k_db = $&droop_20k_db"
.endc
.end
"""


@dataclass(frozen=True)
class Bench:
    name: str
    deck: str | None            # a block deck in benches/, or None for the prefilter deck above
    printed: list[str]
    figures: object             # printed figures -> table figures
    budgets: list[Budget]
    iref: bool = False          # carries the bench's iref (and is run at the iref crossings)
    cells: tuple = ()           # blocks a signoff deck leaves to signoff, included here from spice/

    def text(self, c: Crossing, models: Path) -> str:
        if self.deck is None:
            return at_crossing(prefilter_deck(), c, models, ROOT / "benches", False)
        deck = (HERE / self.deck).read_text().replace("$ROOT", str(ROOT))
        title, _, body = deck.partition("\n")
        cells = "".join(f".include {ROOT / 'spice' / f'{cell}.spice'}\n" for cell in self.cells)
        return at_crossing(f"{title}\n{cells}{body}", c, models, HERE, self.iref)


BENCHES = [
    Bench("tgate", "tgate_ron.sp", ["ron_max", "ron_vcm"], tgate_figures,
          [Budget("ron_max_kohm", None, 2.0, "block budget: Ron <= 2 kOhm over VCM +- 0.5 V")]),
    Bench("clkgen", "clkgen.sp",
          ["gap_12_ns", "gap_21_ns", "span_12_ns", "span_21_ns", "dly_1_ns", "dly_1b_ns", "dly_2_ns", "dly_2b_ns",
           "phs_rise_after_p2_ns", "phs_fall_before_p2_ns", "skew_max_ns", "i_vdd_ua"], clkgen_figures,
          [Budget("gap_min_ns", 5.0, None, "block budget: non-overlap 5 to 25 ns"),
           Budget("span_max_ns", None, 25.0, "block budget: non-overlap 5 to 25 ns"),
           Budget("dly_min_ns", 3.0, None, "block budget: p1 -> p1d delay >= 3 ns"),
           Budget("phs_inside_ns", 0.0, None, "clkgen.sp: phs lies inside p2"),
           Budget("i_vdd_ua", None, 30.0, "block budget: clkgen <= 30 uA")], cells=("tgate", "clkgen")),
    Bench("ota_ac", "ota_ac.sp",
          ["dc_gain_db", "dc_gain_swing_db", "gbw_mhz", "pm_deg", "i_ota_ua", "i_bias_ua"], ota_ac_figures,
          [Budget("dc_gain_db", 70.0, None, "block budget: OTA DC gain >= 70 dB"),
           Budget("dc_gain_swing_db", 70.0, None, "block budget: DC gain >= 70 dB, linear swing VCM +- 0.5 V"),
           Budget("pm_deg", 60.0, None, "specification: phase margin >= 60 deg (3 pF a side, a lower bound)"),
           Budget("i_ota_ua", None, 230.0, "block budget: OTA1 <= 230 uA at iref 10 uA (the tighter of the two)",
                  per_iref=True),
           Budget("i_bias_ua", None, 50.0, "block budget: bias with the divider <= 50 uA at iref 10 uA",
                  per_iref=True)], iref=True,
          cells=("ota",)),
    Bench("ota_settle", "ota_settle.sp", ["t_settle_ns", "step_v", "cm_err_mv"], ota_settle_figures,
          [Budget("t_settle_ns", None, 250.0, "block budget: settling to 0.05 % in 250 ns"),
           Budget("step_v", 0.95, 1.05, "ota_settle.sp: the output steps by 1 V differential")], iref=True),
    Bench("prefilter", None, ["f_pole_hz", "rleg_ohm", "droop_20k_db"], prefilter_figures,
          [Budget("f_pole_khz", 300.0, 1000.0, "block budget: pole 300 kHz to 1 MHz"),
           Budget("r_in_kohm", None, 5.0, "block budget: Rs + Rpre <= 5 kOhm"),
           Budget("droop_20k_db", None, 0.02, "block budget: prefilter droop <= 0.02 dB")]),
]


def runs(crossings: list[Crossing]) -> list[tuple[Crossing, Bench]]:
    """Every bench at each crossing of process, supply, temperature or passives; only the benches that
    carry iref at the iref crossings."""
    return [(c, b) for c in crossings for b in BENCHES if c.iref == IREF or b.iref]


# ------------------------------------------------------------------------------------------------ results

@dataclass
class Result:
    crossing: Crossing
    bench: Bench
    figures: dict[str, float] | None = None
    error: str | None = None

    def misses(self) -> list[tuple[Budget, float]]:
        return [] if self.figures is None else judge(self.bench, self.figures, self.crossing.iref)


def judge(bench: Bench, figures: dict[str, float], iref: float = IREF) -> list[tuple[Budget, float]]:
    """The budgets that figures miss at the crossing's iref (a budget's figure that is absent raises)."""
    for b in bench.budgets:
        if b.figure not in figures:
            raise CrossingError(f"{bench.name}: no figure '{b.figure}' to judge")
    return [(b, figures[b.figure]) for b in bench.budgets if not b.met(figures[b.figure], iref)]


def simulate(c: Crossing, bench: Bench, out: Path, models: Path) -> Result:
    folder = out / c.name / bench.name
    print(f"crossings: {time.strftime('%H:%M:%S')} {c.name} {bench.name} started", flush=True)
    start = time.monotonic()
    try:
        log = run_ngspice(bench.text(c, models), folder, bench.name, timeout_s=None)
        fig = bench.figures(read_figures(log, bench.printed))
        judge(bench, fig, c.iref)
        result = Result(c, bench, fig)
    except (SimError, CrossingError, FigureError, OSError) as e:
        result = Result(c, bench, error=str(e))
    print(f"crossings: {time.strftime('%H:%M:%S')} {c.name} {bench.name} ended "
          f"({'failed' if result.error else 'figures read'}) after {time.monotonic() - start:.0f} s", flush=True)
    return result


def table(results: list[Result]) -> str:
    """One table a bench: a row a crossing, misses in bold, failed runs named."""
    lines = []
    for bench in BENCHES:
        rows = [r for r in results if r.bench is bench]
        if not rows:
            continue
        names = next((list(r.figures) for r in rows if r.figures), [b.figure for b in bench.budgets])
        limits = {b.figure: b.text() for b in bench.budgets}
        lines.append(f"### {bench.name} ({bench.deck or 'prefilter deck of benches/crossings.py'})\n")
        lines.append("| crossing | " + " | ".join(names) + " |")
        lines.append("|---|" + "---|" * len(names))
        lines.append("| budget | " + " | ".join(limits.get(n, "") for n in names) + " |")
        for r in rows:
            if r.figures is None:
                lines.append(f"| {r.crossing.name} | **run failed: {r.error}** |" + " |" * (len(names) - 1))
                continue
            missed = {b.figure for b, _ in r.misses()}
            cells = [(f"**{r.figures[n]:.4g}**" if n in missed else f"{r.figures[n]:.4g}") for n in names]
            lines.append(f"| {r.crossing.name} | " + " | ".join(cells) + " |")
        lines.append("")
    return "\n".join(lines)


def miss_list(results: list[Result]) -> str:
    lines = []
    for r in results:
        if r.error:
            lines.append(f"- {r.crossing.name} ({r.crossing.label()}), {r.bench.name}: run failed: {r.error}")
        for b, v in r.misses():
            lines.append(f"- {r.crossing.name} ({r.crossing.label()}), {r.bench.name}: {b.figure} = {v:.4g}"
                         f" against {b.text(r.crossing.iref)} ({b.source})")
    return "\n".join(lines) if lines else "- none"


def main(argv: list[str]) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--out", default=str(ROOT / "build" / "crossings"))
    ap.add_argument("--only", default="", help="crossing names, with commas between them")
    args = ap.parse_args(argv)
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        print("crossings: PDK_ROOT is not set", file=sys.stderr)
        return 1
    models = Path(pdk) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    chosen = CROSSINGS
    if args.only:
        wanted = args.only.split(",")
        unknown = set(wanted) - {c.name for c in CROSSINGS}
        if unknown:
            print(f"crossings: unknown crossing {sorted(unknown)}", file=sys.stderr)
            return 1
        chosen = [c for c in CROSSINGS if c.name in wanted]
    out = Path(args.out)
    todo = runs(chosen)
    print(f"crossings: {len(todo)} runs under {out}, two at a time", flush=True)
    with ThreadPoolExecutor(max_workers=2) as pool:          # at most 2 ngspice at a time
        results = list(pool.map(lambda cb: simulate(*cb, out, models), todo))
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                            text=True).stdout.strip() or "unknown"
    crossings = "\n".join(f"| {c.name} | {c.label()} | {c.about} |" for c in chosen)
    report = (f"Command: `python3 -m benches.crossings{' --only ' + args.only if args.only else ''}`, "
              f"{datetime.date.today().isoformat()}, on commit {commit} (with the working tree's changes); "
              f"schematic (transistors, estimated wire loads); {len(todo)} runs, "
              f"{(cpu.ru_utime + cpu.ru_stime) / 60:.1f} CPU-minutes of ngspice.\n\n"
              f"| crossing | process, supply, temperature, passives, iref | case |\n|---|---|---|\n"
              f"{crossings}\n\n{table(results)}\nMisses and failed runs:\n\n{miss_list(results)}\n")
    out.mkdir(parents=True, exist_ok=True)
    (out / "table.md").write_text(report)
    print(report)
    return 1 if any(r.error for r in results) else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
