"""The cascade's transistor rows at every corner (`make cascade-corners`, outside CI): doc/cascade.md from the runs.

    python3 -m benches.cascade_corners OUT DOC

OUT holds one folder a bench of signoff/beglif4.toml, as the target leaves them: OUT/BENCH/spec/BENCH/RUN/
command.log, RUN the corner (nominal models) or CORNER_sample_K (mismatch seed K: the psrr bench), and
OUT/BENCH.time, the signoff run's wall, user and system seconds. Each figure stands against its row of
signoff/beglif4.limits.toml; the supply rejection, which has no row there, against beglif's rows psrr and
psrr_stretch (signoff/beglif.limits.toml). A figure outside its row is in bold. A run that is missing or printed
no figures is recorded as such, and the script exits 1.
"""
from __future__ import annotations

import math
import re
import sys
import textwrap
import tomllib
from dataclasses import dataclass
from pathlib import Path

from beglif.figures import FigureError, read_figures
from beglif.provenance import ProvenanceError, commit_and_date, netlists

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "beglif4.limits.toml"
REFERENCE = ROOT / "signoff" / "beglif.limits.toml"
CONFIG = "signoff/beglif4.toml"
SAMPLES = 2                      # mismatch seeds of the psrr bench
# the -j of each bench's signoff sim (Makefile, CASCADE_RUNS); a step run is two ngspice
JOBS = {"step": 1, "tone20k": 1, "tone100k": 1, "thd": 2, "psrr": 3}


@dataclass(frozen=True)
class Figure:
    bench: str
    name: str
    row: str                     # its row in signoff/beglif4.limits.toml, or "" for none
    reference: tuple[str, ...] = ()   # rows of signoff/beglif.limits.toml it is set against instead


FIGURES = [
    Figure("step", "dc_gain_db", "dc_gain"),
    Figure("tone20k", "gain_db", "gain_20k"),
    Figure("tone100k", "gain_db", "stopband"),
    Figure("thd", "thd_db", "thd"),
    Figure("thd", "gain_10k_db", ""),
    Figure("step", "power_mw", "power"),
    Figure("step", "startup_us", "startup"),
    Figure("psrr", "psrr_db", "", ("psrr", "psrr_stretch")),
    Figure("thd", "v1a_peak_swing_v", ""),
    Figure("thd", "outa_peak_swing_v", ""),
    Figure("thd", "v1b_peak_swing_v", ""),
    Figure("thd", "out_peak_swing_v", ""),
]
BENCHES = list(dict.fromkeys(f.bench for f in FIGURES))
SAMPLED = {"psrr"}


class CornersError(Exception):
    """A limits file that does not hold the rows the record names."""


@dataclass(frozen=True)
class Row:
    name: str
    lo: float | None
    hi: float | None
    unit: str

    def met(self, v: float) -> bool:
        return (self.lo is None or v >= self.lo) and (self.hi is None or v <= self.hi)

    def margin(self, v: float) -> float:
        """Distance inside the row (negative outside it)."""
        return min(v - self.lo if self.lo is not None else math.inf, self.hi - v if self.hi is not None else math.inf)

    def text(self) -> str:
        if self.lo is not None and self.hi is not None:
            return f"{self.name}: {self.lo:g} to {self.hi:g} {self.unit}"
        return f"{self.name}: {'>=' if self.lo is not None else '<='} {self.lo if self.lo is not None else self.hi:g} {self.unit}"


def rows(path: Path, wanted: dict[str, str]) -> dict[str, Row]:
    """The rows named in wanted ({row: figure}) from a limits file; a row missing or on another figure raises."""
    text = tomllib.loads(path.read_text())
    found = {s["name"]: s for s in text.get("spec", [])}
    out = {}
    for name, figure in wanted.items():
        if name not in found:
            raise CornersError(f"{path.name} has no row {name}")
        if found[name]["figure"] != figure:
            raise CornersError(f"{path.name}: row {name} judges {found[name]['figure']}, not {figure}")
        s = found[name]
        out[name] = Row(name, s.get("min"), s.get("max"), s.get("unit", ""))
    return out


def corners(path: Path = LIMITS) -> list[tuple[str, str]]:
    """(name, conditions) of each corner of the limits file, in its order."""
    return [(c["name"], f"{c['process']}, {c['vdd']:g} V, {c['temp']:g} C")
            for c in tomllib.loads(path.read_text())["corner"]]


def run_names(bench: str, corner: str) -> list[str]:
    return [f"{corner}_sample_{k}" for k in range(1, SAMPLES + 1)] if bench in SAMPLED else [corner]


def collect(out: Path, corner_names: list[str]) -> tuple[dict, list[str], list[str], set[str]]:
    """({(bench, run): {figure: value}}, the runner's notes, the runs that cannot be read, the netlists)."""
    values, notes, errors, nets = {}, [], [], set()
    for bench in BENCHES:
        names = [f.name for f in FIGURES if f.bench == bench]
        for corner in corner_names:
            for run in run_names(bench, corner):
                folder = out / bench / "spec" / bench / run
                log = folder / "command.log"
                try:
                    text = log.read_text()
                    values[(bench, run)] = read_figures(text, names, once=True)
                    nets.add(netlists((folder / "cells.spice").read_text()))
                except FileNotFoundError as e:
                    errors.append(f"{bench} {run}: {Path(e.filename).name} is missing (the run did not finish)")
                    continue
                except (FigureError, ProvenanceError, OSError) as e:
                    errors.append(f"{bench} {run}: {e}")
                    continue
                notes += [f"{bench} {run}: {line.split(':', 1)[1].strip()}" for line in text.splitlines()
                          if re.match(r"^\w+_note:", line)]
    return values, notes, errors, nets


def worst(row: Row, vs: list[float]) -> float:
    """The value nearest the edge of the row, or furthest outside it."""
    if not vs:
        raise CornersError(f"no value against row {row.name}")
    return min(vs, key=row.margin)


def cell(v: float | None, judged: list[Row]) -> str:
    if v is None:
        return "missing"
    text = f"{v:.4g}"
    return text if all(r.met(v) for r in judged) else f"**{text}**"


def table(values: dict, corner_names: list[str], own: dict[str, Row], ref: dict[str, Row]) -> str:
    lines = ["| bench | figure | row | " + " | ".join(corner_names) + " | worst |",
             "|---|---|---|" + "---|" * (len(corner_names) + 1)]
    for f in FIGURES:
        judged = [own[f.row]] if f.row else [ref[r] for r in f.reference]
        label = "; ".join(r.text() for r in judged) if judged else "(recorded)"
        if f.reference:
            label = f"none; beglif's {label}"
        cells, got = [], []
        for corner in corner_names:
            vs = [values.get((f.bench, run), {}).get(f.name) for run in run_names(f.bench, corner)]
            got += [v for v in vs if v is not None]
            cells.append(" / ".join(cell(v, judged) for v in vs))
        w = f"{worst(judged[0], got):.4g}" if judged and got else "-"
        lines.append(f"| {f.bench} | {f.name} | {label} | " + " | ".join(cells) + f" | {w} |")
    return "\n".join(lines)


def times(out: Path, n_corners: int) -> tuple[str, float]:
    """Each bench's signoff sim time as text, and their CPU seconds summed (the benches with a time file)."""
    lines, total = ["| bench | runs | ngspice at a time | wall, min | CPU, min |", "|---|---|---|---|---|"], 0.0
    for bench in BENCHES:
        path = out / f"{bench}.time"
        runs = n_corners * (SAMPLES if bench in SAMPLED else 1)
        at_once = JOBS[bench] * (2 if bench == "step" else 1)
        try:
            wall, user, system = (float(x) for x in path.read_text().split()[-3:])
        except (OSError, ValueError):
            lines.append(f"| {bench} | {runs} | {at_once} | not recorded | not recorded |")
            continue
        total += user + system
        lines.append(f"| {bench} | {runs} | {at_once} | {wall / 60:.1f} | {(user + system) / 60:.1f} |")
    return "\n".join(lines), total


def record(out: Path, command: str, state: str) -> tuple[str, bool]:
    """The text of doc/cascade.md and whether every run was read."""
    corner_list = corners()
    names = [c for c, _ in corner_list]
    own = rows(LIMITS, {f.row: f"{f.bench}.{f.name}" for f in FIGURES if f.row})
    ref = rows(REFERENCE, {r: "psrr.psrr_db" for f in FIGURES for r in f.reference})
    values, notes, errors, nets = collect(out, names)
    cpu_table, cpu = times(out, len(names))
    net = nets.pop() if len(nets) == 1 else ("netlists differ between runs: " + "; ".join(sorted(nets)) if nets
                                              else "no run left its cells")
    fill = lambda s: textwrap.fill(s, 110, break_long_words=False, break_on_hyphens=False)  # noqa: E731
    text = "\n\n".join([
        "# Beglif4: the cascade's transistor rows at every corner",
        fill(f"Generated by `benches/cascade_corners.py` (`{command}`, run by `make cascade-corners`) from the runs "
             f"under `{out.relative_to(ROOT) if out.is_relative_to(ROOT) else out}`; tabulated on the {state}. Edit "
             "the script, not this file."),
        fill("Each bench of `signoff/beglif4.toml` ran with `signoff sim ... --corner "
             f"{','.join(names)}`, the psrr bench with `--samples {SAMPLES}` (mismatch seeds 1 to {SAMPLES}), the "
             f"others on the nominal models. Netlists: {net}. Corners: "
             + "; ".join(f"{c} ({cond})" for c, cond in corner_list) + "."),
        fill("The rows of `signoff/beglif4.limits.toml` judge these figures at tt in CI; here each is set against "
             "the same row at every corner. The cascade has no supply-rejection row: its figure stands against "
             "beglif's rows psrr and psrr_stretch, one value a seed (seed 1 / seed 2). A figure outside its row is "
             "in bold. The swings are each integrator's peak a side about VCM at 1 Vpp, against the plan's linear "
             "range of 0.5 V."),
        table(values, names, own, ref),
        "CPU and wall time of each bench's signoff run:\n\n" + cpu_table
        + (f"\n\nIn all, {cpu / 3600:.1f} CPU-hours." if cpu else ""),
    ]) + "\n"
    if notes:
        text += "\nNotes of the runs:\n\n" + "\n".join(f"- {n}" for n in notes) + "\n"
    if errors:
        text += "\nRuns that could not be read:\n\n" + "\n".join(f"- {e}" for e in errors) + "\n"
    return text, not errors


def main(argv: list[str]) -> int:
    if len(argv) != 2:
        print(__doc__, file=sys.stderr)
        return 2
    out, doc = Path(argv[0]).resolve(), Path(argv[1])
    try:
        state = commit_and_date(ROOT)
        text, complete = record(out, f"python3 -m benches.cascade_corners {' '.join(argv)}", state)
    except (CornersError, ProvenanceError, OSError, KeyError, tomllib.TOMLDecodeError) as e:
        print(f"cascade_corners: {e}", file=sys.stderr)
        return 1
    doc.write_text(text)
    print(text)
    return 0 if complete else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
