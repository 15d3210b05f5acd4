"""The psrr bench's reading against long records (`make psrr-window`, outside CI).

    python3 -m benches.psrr_window OUT

OUT holds the runs of `signoff sim benches/records.toml psrr_long --corner tt,ss_hot,ss_cold,ff_cold --samples 2`:
the psrr deck run to 255 us at the check's corners and seeds. For each run the table gives the bench's reading
(one whole ripple period from 35 us, with the offset's drift), the reading of the bench before it (half a period
from 35 us, no drift term), the whole period without the drift term, and the long reading, two whole periods
from 55 us with the drift term; and each reading less the long one. A bench reading more than 0.3 dB from the
long one is in bold and counted. A run that is missing or unreadable makes the script exit 1.
"""
from __future__ import annotations

import datetime
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from beglif import measure, supply
from beglif import post as pl

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
SAMPLES = (1, 2)
T_RECORD = 255e-6
LIMIT_DB = 0.3


@dataclass(frozen=True)
class Reading:
    name: str
    t_start: float
    n_samples: int
    drift: bool


BENCH = Reading("bench: 1 period from 35 us", supply.READ_START, supply.READ_SAMPLES, True)
READINGS = (BENCH,
            Reading("before: 1/2 period from 35 us, no drift", supply.READ_START, supply.READ_SAMPLES // 2, False),
            Reading("1 period from 35 us, no drift", supply.READ_START, supply.READ_SAMPLES, False))
LONG = Reading("long: 2 periods from 55 us", 55e-6, 2 * supply.READ_SAMPLES, True)


class WindowError(Exception):
    """A run that is missing or cannot be read."""


def vdd_of(header: str) -> float:
    found = re.findall(r"(?im)^\s*\.param\s+vdd\s*=\s*([0-9.eE+-]+)\s*$", header)
    if len(found) != 1:
        raise WindowError(f"expected one '.param vdd=' line in the header, found {len(found)}")
    return float(found[0])


def readings(ts, out) -> dict[str, float]:
    """psrr_db of each reading of READINGS and LONG on one run's samples."""
    if ts[-1] < T_RECORD - 2 * pl.PERIOD:
        raise WindowError(f"the record ends at {ts[-1] * 1e6:.1f} us, not at {T_RECORD * 1e6:g} us")
    out_db = {}
    for r in READINGS + (LONG,):
        a = supply.ripple_amplitude(ts, out, r.t_start, r.n_samples, r.drift)
        out_db[r.name] = float(20 * np.log10(supply.RIPPLE / a))
    return out_db


def run_readings(folder: Path) -> dict[str, float]:
    try:
        vdd = vdd_of((folder / "header.spice").read_text())
        t, v = pl.load("psrr.dat", ["adcp", "adcn", "phs"], folder)
        ts, out = pl.sampled(t, v["adcp"] - v["adcn"], v["phs"], vdd)
        return readings(ts, out)
    except (OSError, SystemExit, ValueError, measure.MeasureError, supply.SupplyError) as e:
        raise WindowError(f"{folder.name}: {e}") from None


def table(runs: dict[str, dict[str, float]]) -> tuple[str, int]:
    """The markdown table of every run, and how many bench readings lie beyond LIMIT_DB of the long one."""
    cols = [r.name for r in READINGS]
    lines = ["| run | " + " | ".join(cols + [LONG.name]) + " | " + " | ".join(f"{c.split(':')[0]} - long"
                                                                        for c in cols) + " |",
             "|---|" + "---|" * (2 * len(cols) + 1)]
    misses = 0
    for name, db in runs.items():
        diffs = []
        for c in cols:
            d = db[c] - db[LONG.name]
            far = c == BENCH.name and abs(d) > LIMIT_DB
            misses += far
            diffs.append(f"**{d:+.2f}**" if far else f"{d:+.2f}")
        lines.append(f"| {name} | " + " | ".join(f"{db[c]:.2f}" for c in cols + [LONG.name]) + " | "
                     + " | ".join(diffs) + " |")
    return "\n".join(lines), misses


def main(argv: list[str]) -> int:
    if len(argv) != 1:
        print("usage: python3 -m benches.psrr_window OUT", file=sys.stderr)
        return 2
    out = Path(argv[0])
    runs, errors = {}, []
    for corner in CORNERS:
        for k in SAMPLES:
            name = f"{corner}_sample_{k}"
            try:
                runs[name] = run_readings(out / "spec" / "psrr_long" / name)
            except WindowError as e:
                errors.append(str(e))
    text = (f"Command: `signoff sim benches/records.toml psrr_long --corner {','.join(CORNERS)} --samples "
            f"{len(SAMPLES)} -j 4 --out {argv[0]}`, then `python3 -m benches.psrr_window {argv[0]}`; tabulated "
            f"{datetime.date.today().isoformat()}. psrr_db of each reading, and each less the long one (dB).\n\n")
    if runs:
        body, misses = table(runs)
        text += body + (f"\n\nThe bench's reading lies within {LIMIT_DB:g} dB of the long one at "
                        f"{len(runs) - misses} of {len(runs)} runs.\n")
    if errors:
        text += "\nRuns that could not be read:\n\n" + "\n".join(f"- {e}" for e in errors) + "\n"
    out.mkdir(parents=True, exist_ok=True)
    (out / "table.md").write_text(text)
    print(text)
    return 1 if errors or not runs else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
