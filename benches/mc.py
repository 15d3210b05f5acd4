"""Beglif fixed-seed mismatch run (`make mc`, outside CI): the table of each seed's start-up and response.

Reads the run folders that `signoff sim signoff/beglif.toml startup response --corner tt --samples N`
leaves under OUT/spec/BENCH/: `tt` (nominal models) and `tt_sample_K` (mismatch models, `.option seed`
as its deck states), each with the post script's figures in post.log. Per run: start-up time and final
differential output (startup), DC gain, gain at 20 kHz and the differential output offset (response: the
mean of the outputs at the +0.25 V and -0.25 V DC levels). A run that is missing or did not print its
figures makes the script exit 1; a figure outside its row is recorded.

    python3 -m benches.mc OUT --samples N [--benches "startup response"]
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


COLUMNS = [
    Column("startup", "settle_us", None, 50.0, "startup"),
    Column("startup", "final_dm_v", 0.095, 0.105, "startup_final"),
    Column("response", "dc_gain_db", -0.2, 0.2, "dc_gain"),
    Column("response", "gain_20k_db", -3.5, -2.5, "gain_20k"),
    Column("response", "offset_mv", None, None, ""),
]


def bench_figures(bench: str, post_log: str) -> dict[str, float]:
    """The table's figures of one run of bench from its post script's output."""
    if bench == "startup":
        return read_figures(post_log, ["settle_us", "final_dm_v"])
    if bench == "response":
        f = read_figures(post_log, ["dc_gain_db", "gain_20k_db", "out_hi_v", "out_lo_v"])
        return {"dc_gain_db": f["dc_gain_db"], "gain_20k_db": f["gain_20k_db"],
                "offset_mv": 0.5 * (f["out_hi_v"] + f["out_lo_v"]) * 1e3}
    raise McError(f"no reading for bench '{bench}'")


def seed_of(run_sp: str) -> int:
    m = re.findall(r"^\.option\s+seed\s*=\s*(\d+)", run_sp, re.M | re.I)
    if len(m) != 1:
        raise McError(f"expected one '.option seed=N' line in the deck, found {len(m)}")
    return int(m[0])


def run_names(samples: int) -> list[str]:
    return ["tt"] + [f"tt_sample_{k}" for k in range(1, samples + 1)]


def collect(out: Path, benches: list[str], samples: int) -> tuple[dict, dict, list[str]]:
    """Figures and seeds of each run name; errors as text (a run that cannot be read)."""
    figures: dict[str, dict[str, float]] = {n: {} for n in run_names(samples)}
    seeds: dict[str, int] = {}
    errors = []
    for bench in benches:
        for name in run_names(samples):
            folder = out / "spec" / bench / name
            try:
                # a command bench (benches/deck.py) leaves command.log and header.spice; a plain deck
                # leaves post.log and run.sp
                post, deck = ((folder / "command.log", folder / "header.spice") if (folder / "command.log").is_file()
                              else (folder / "post.log", folder / "run.sp"))
                if not post.is_file():
                    raise McError(f"{post} is missing (the run did not finish)")
                figures[name].update(bench_figures(bench, post.read_text()))
                if name != "tt":
                    seed = seed_of(deck.read_text())
                    if seeds.setdefault(name, seed) != seed:
                        raise McError(f"seed {seed} differs from the other bench's {seeds[name]}")
            except (McError, FigureError, OSError) as e:
                errors.append(f"{bench} {name}: {e}")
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


def table(figures: dict, seeds: dict, benches: list[str], samples: int) -> str:
    cols = [c for c in COLUMNS if c.bench in benches]
    lines = ["| run | seed | " + " | ".join(c.name for c in cols) + " |",
             "|---|---|" + "---|" * len(cols),
             "| row | | " + " | ".join(_limit(c) for c in cols) + " |"]
    for name in run_names(samples):
        label = "nominal (no mismatch)" if name == "tt" else name.replace("tt_", "")
        seed = str(seeds.get(name, "")) if name != "tt" else "-"
        cells = []
        for c in cols:
            v = figures[name].get(c.name)
            cells.append("failed" if v is None else (f"{v:.4g}" if met(c, v) else f"**{v:.4g}**"))
        lines.append(f"| {label} | {seed} | " + " | ".join(cells) + " |")
    worst_cells = []
    for c in cols:
        vals = [figures[n][c.name] for n in run_names(samples)[1:] if c.name in figures[n]]
        worst_cells.append(f"{worst(c, vals):.4g}" if vals else "-")
    lines.append("| worst sample | | " + " | ".join(worst_cells) + " |")
    return "\n".join(lines)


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
    args = ap.parse_args(argv)
    benches = args.benches.split()
    unknown = set(benches) - {c.bench for c in COLUMNS}
    if not benches or unknown:
        print(f"mc: benches must be among startup, response (got {args.benches!r})", file=sys.stderr)
        return 1
    if args.samples < 2:
        print("mc: at least 2 samples", file=sys.stderr)
        return 1
    out = Path(args.out)
    figures, seeds, errors = collect(out, benches, args.samples)
    text = (f"Command: `signoff sim signoff/beglif.toml {' '.join(benches)} --corner tt --samples {args.samples}"
            f" -j 2 --out {args.out}`, then `python3 -m benches.mc {args.out} --samples {args.samples}"
            f" --benches \"{' '.join(benches)}\"`; tabulated {datetime.date.today().isoformat()}; "
            f"schematic (transistors, estimated wire loads; the kit's mismatch models, tt, 3.3 V, 27 C).\n\n"
            f"{table(figures, seeds, benches, args.samples)}\n")
    if errors:
        text += "\nRuns that could not be read:\n\n" + "\n".join(f"- {e}" for e in errors) + "\n"
    out.mkdir(parents=True, exist_ok=True)
    (out / "table.md").write_text(text)
    print(text)
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
