"""Beglif fixed-seed mismatch runs (`make mc`, `make psrr-mc`, `make offset-mc`, outside CI): the table of each
seed's figures.

Reads the run folders that `signoff sim CONFIG BENCHES --corner C --samples N` leaves under OUT/spec/BENCH/:
`C` (nominal models; startup and response only, since the psrr and offset rows run mismatch samples alone)
and `C_sample_K` (mismatch models, `.option seed` as its deck states), each with the post script's figures.
CONFIG is signoff/beglif.toml, or benches/records.toml for the offset bench. Per run: start-up time to the
nominal final value and to the run's own, and the final differential output (startup); DC gain, gain at
20 kHz and the differential output offset (response: the mean of the outputs at the +0.25 V and -0.25 V DC
levels); with both, the run's own final value less its offset, which holds the filter's polarity and gain
apart from its offset; supply rejection (psrr); the output offset with the input at VCM, each OTA's
input-referred offset, OTA1's share of the output offset and the rest (offset). Below the runs: the mean,
sigma and 3 sigma of each figure over the seeds, and how many seeds meet each limit. A run that is missing
or did not print its figures makes the script exit 1; a figure outside its row is recorded.

    python3 -m benches.mc OUT --samples N [--benches "startup response"] [--corner tt]
"""
from __future__ import annotations

import argparse
import datetime
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from beglif.figures import FigureError, read_figures

ROOT = Path(__file__).resolve().parents[1]


class McError(Exception):
    """A run folder that is missing, or a deck without its one seed line."""


@dataclass(frozen=True)
class Column:
    bench: str
    name: str              # the table's figure
    lo: float | None
    hi: float | None
    row: str               # the specification's row it is judged on, or "" for none


# bench "startup+response": a figure from both runs of one seed
COLUMNS = [
    Column("startup", "settle_us", None, 50.0, "startup"),
    Column("startup", "final_dm_v", 0.095, 0.105, "startup_final"),
    Column("startup", "settle_own_us", None, 50.0, "startup to its own final value"),
    Column("response", "dc_gain_db", -0.2, 0.2, "dc_gain"),
    Column("response", "gain_20k_db", -3.5, -2.5, "gain_20k"),
    Column("response", "offset_mv", None, None, ""),
    Column("startup+response", "final_less_offset_v", 0.095, 0.105, "own final value less offset"),
    Column("psrr", "psrr_db", 45.0, None, "psrr"),
    Column("offset", "offset_mv", None, None, ""),
    Column("offset", "ota1_offset_uv", None, None, ""),
    Column("offset", "ota2_offset_uv", None, None, ""),
    Column("offset", "ota1_share_mv", None, None, ""),
    Column("offset", "rest_mv", None, None, ""),
]
# further limits counted below the table: (figure, limit, row)
COUNTS = [("psrr_db", 60.0, "psrr_stretch")]
# benches whose rows run without mismatch as well, so that the run has a nominal folder
NOMINAL = {"startup", "response"}
# the configuration that holds each bench, where it is not signoff/beglif.toml
CONFIG = {"offset": "benches/records.toml"}
OFFSET_FIGURES = ["offset_mv", "ota1_offset_uv", "ota2_offset_uv", "ota1_share_mv", "rest_mv"]


def bench_figures(bench: str, post_log: str) -> dict[str, float]:
    """The table's figures of one run of bench from its post script's output."""
    if bench == "startup":
        return read_figures(post_log, ["settle_us", "final_dm_v", "settle_own_us", "own_final_v"])
    if bench == "response":
        f = read_figures(post_log, ["dc_gain_db", "gain_20k_db", "out_hi_v", "out_lo_v"])
        return {"dc_gain_db": f["dc_gain_db"], "gain_20k_db": f["gain_20k_db"],
                "offset_mv": 0.5 * (f["out_hi_v"] + f["out_lo_v"]) * 1e3}
    if bench == "psrr":
        return read_figures(post_log, ["psrr_db"])
    if bench == "offset":
        return read_figures(post_log, OFFSET_FIGURES)
    raise McError(f"no reading for bench '{bench}'")


def config_of(benches: list[str]) -> str:
    """The configuration that holds every one of the benches."""
    configs = {CONFIG.get(b, "signoff/beglif.toml") for b in benches}
    if len(configs) != 1:
        raise McError(f"the benches {' '.join(benches)} stand in different configurations: "
                      f"{', '.join(sorted(configs))}")
    return configs.pop()


def seed_of(run_sp: str) -> int:
    m = re.findall(r"^\.option\s+seed\s*=\s*(\d+)", run_sp, re.M | re.I)
    if len(m) != 1:
        raise McError(f"expected one '.option seed=N' line in the deck, found {len(m)}")
    return int(m[0])


def run_names(samples: int, corner: str = "tt", nominal: bool = True, seed: int | None = None) -> list[str]:
    """The run folders' names: signoff sim names sample K of draw S (--seed S) C_sample_{S*10000 + K}."""
    base = 0 if seed is None else seed * 10000
    return [corner] * nominal + [f"{corner}_sample_{base + k}" for k in range(1, samples + 1)]


def collect(out: Path, benches: list[str], samples: int, corner: str = "tt",
            seed: int | None = None) -> tuple[dict, dict, list[str]]:
    """Figures and seeds of each run name; errors as text (a run that cannot be read)."""
    names = run_names(samples, corner, nominal=bool(NOMINAL & set(benches)), seed=seed)
    figures: dict[str, dict[str, float]] = {n: {} for n in names}
    seeds: dict[str, int] = {}
    errors = []
    for bench in benches:
        for name in run_names(samples, corner, nominal=bench in NOMINAL, seed=seed):
            folder = out / "spec" / bench / name
            try:
                # a command bench (benches/deck.py) leaves command.log and header.spice; a plain deck
                # leaves post.log and run.sp
                post, deck = ((folder / "command.log", folder / "header.spice") if (folder / "command.log").is_file()
                              else (folder / "post.log", folder / "run.sp"))
                if not post.is_file():
                    raise McError(f"{post} is missing (the run did not finish)")
                figures[name].update(bench_figures(bench, post.read_text()))
                if name != corner:
                    drawn = seed_of(deck.read_text())
                    if seeds.setdefault(name, drawn) != drawn:
                        raise McError(f"seed {drawn} differs from the other bench's {seeds[name]}")
            except (McError, FigureError, OSError) as e:
                errors.append(f"{bench} {name}: {e}")
    for f in figures.values():
        if "own_final_v" in f and "offset_mv" in f:
            f["final_less_offset_v"] = f["own_final_v"] - f["offset_mv"] * 1e-3
    return figures, seeds, errors


def met(col: Column, v: float) -> bool:
    return (col.lo is None or v >= col.lo) and (col.hi is None or v <= col.hi)


def worst(col: Column, values: list[float]) -> float:
    """The value furthest outside, or nearest the edge of, the column's row; the largest magnitude when
    the column has no row."""
    if not values:
        raise McError(f"no value of {col.name}")
    if col.lo is None and col.hi is None:
        return max(values, key=abs)
    def margin(v: float) -> float:
        return min(v - col.lo if col.lo is not None else math.inf, col.hi - v if col.hi is not None else math.inf)
    return min(values, key=margin)


def stats(values: list[float]) -> tuple[float, float]:
    """Mean and sample standard deviation (n - 1) of the seeds' values."""
    if len(values) < 2:
        raise McError(f"a mean and sigma need at least 2 values, got {len(values)}")
    m = sum(values) / len(values)
    return m, math.sqrt(sum((v - m) ** 2 for v in values) / (len(values) - 1))


def table(figures: dict, seeds: dict, benches: list[str], samples: int, corner: str = "tt",
          seed: int | None = None) -> str:
    cols = [c for c in COLUMNS if set(c.bench.split("+")) <= set(benches)]
    nominal = bool(NOMINAL & set(benches))
    names = run_names(samples, corner, nominal, seed)
    lines = ["| run | seed | " + " | ".join(c.name for c in cols) + " |",
             "|---|---|" + "---|" * len(cols),
             "| row | | " + " | ".join(_limit(c) for c in cols) + " |"]
    for name in names:
        label = "nominal (no mismatch)" if name == corner else name.replace(f"{corner}_", "")
        seed = str(seeds.get(name, "")) if name != corner else "-"
        cells = []
        for c in cols:
            v = figures[name].get(c.name)
            if v is None:
                cells.append("-" if name == corner and c.bench not in NOMINAL else "failed")
            else:
                cells.append(f"{v:.4g}" if met(c, v) else f"**{v:.4g}**")
        lines.append(f"| {label} | {seed} | " + " | ".join(cells) + " |")
    sampled = names[1:] if nominal else names
    summary = {"worst sample": [], "mean": [], "sigma": [], "3 sigma": [], "seeds within the row": []}
    for c in cols:
        vals = [figures[n][c.name] for n in sampled if c.name in figures[n]]
        if len(vals) < 2:
            for v in summary.values():
                v.append("-")
            continue
        m, sd = stats(vals)
        summary["worst sample"].append(f"{worst(c, vals):.4g}")
        summary["mean"].append(f"{m:.4g}")
        summary["sigma"].append(f"{sd:.4g}")
        summary["3 sigma"].append(f"{3 * sd:.4g}")
        summary["seeds within the row"].append(
            f"{sum(met(c, v) for v in vals)} of {len(sampled)}" if c.row else "-")
    lines += [f"| {k} | | " + " | ".join(v) + " |" for k, v in summary.items()]
    for name, limit, row in COUNTS:
        if any(c.name == name for c in cols):
            vals = [figures[n][name] for n in sampled if name in figures[n]]
            lines.append(f"\n{name}: {sum(v >= limit for v in vals)} of {len(sampled)} seeds at or above "
                         f"{limit:g} ({row}).")
    return "\n".join(lines)


def netlist_of(out: Path, benches: list[str]) -> str:
    """How the runs simulated the OTA, from the cells each run was given (cells.spice)."""
    kinds = set()
    for bench in benches:
        for cells in (out / "spec" / bench).glob("*/cells.spice"):
            text = cells.read_text()
            kinds.add("extracted" if re.search(r"^\* ota, extracted", text, re.M) else "schematic")
    if not kinds:
        raise McError("no run left its cells (cells.spice): the netlist is unknown")
    if kinds == {"extracted"}:
        return "the OTA extracted, the other blocks schematic with estimated wire loads"
    if kinds == {"schematic"}:
        return "schematic, with estimated wire loads"
    raise McError("some runs simulated the extracted OTA and others its schematic")


def _limit(c: Column) -> str:
    if c.lo is not None and c.hi is not None:
        return f"{c.row}: {c.lo:g} to {c.hi:g}"
    if c.lo is not None:
        return f"{c.row}: >= {c.lo:g}"
    if c.hi is not None:
        return f"{c.row}: <= {c.hi:g}"
    return "(recorded)"


def main(argv: list[str]) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("out")
    ap.add_argument("--samples", type=int, required=True)
    ap.add_argument("--benches", default="startup response")
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--seed", type=int, default=None, help="the draw of samples passed to signoff sim")
    ap.add_argument("--schematic", action="store_true", help="the runs were made with signoff sim --schematic")
    args = ap.parse_args(argv)
    benches = args.benches.split()
    known = {b for c in COLUMNS for b in c.bench.split("+")}
    if not benches or set(benches) - known:
        print(f"mc: benches must be among {', '.join(sorted(known))} (got {args.benches!r})", file=sys.stderr)
        return 1
    if args.samples < 2:
        print("mc: at least 2 samples", file=sys.stderr)
        return 1
    try:
        config = config_of(benches)
    except McError as e:
        print(f"mc: {e}", file=sys.stderr)
        return 1
    out = Path(args.out)
    figures, seeds, errors = collect(out, benches, args.samples, args.corner, args.seed)
    try:
        netlist = netlist_of(out, benches)
        if args.schematic != netlist.startswith("schematic"):
            raise McError(f"the runs simulated {netlist.split(',')[0]}, which --schematic "
                          f"{'claims' if not args.schematic else 'denies'} otherwise")
    except McError as e:
        errors.append(str(e))
        netlist = "netlist unknown"
    seed = f" --seed {args.seed}" if args.seed is not None else ""
    seed += " --schematic" if args.schematic else ""
    text = (f"Command: `signoff sim {config} {' '.join(benches)} --corner {args.corner} --samples "
            f"{args.samples}{seed} -j 2 --out {args.out}`, then `python3 -m benches.mc {args.out} --samples "
            f"{args.samples} --benches \"{' '.join(benches)}\" --corner {args.corner}{seed}`; tabulated "
            f"{datetime.date.today().isoformat()}; transistors, {netlist}, the kit's mismatch models.\n\n"
            f"{table(figures, seeds, benches, args.samples, args.corner, args.seed)}\n")
    if errors:
        text += "\nRuns that could not be read:\n\n" + "\n".join(f"- {e}" for e in errors) + "\n"
    out.mkdir(parents=True, exist_ok=True)
    (out / "table.md").write_text(text)
    print(text)
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
