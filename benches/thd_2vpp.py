"""The 2 Vpp headroom record: the thd deck with its tone doubled, amp=1 (bench thd_2vpp of benches/records.toml).

    python3 -m benches.thd_2vpp OUT DOC    `make thd-2vpp`: the bench once at tt under OUT, then its record DOC

The record says whether THD is below -60 dB either way; a run that fails or prints no figures is recorded
as failed, and exits 1.
"""
from __future__ import annotations

import datetime
import os
import re
import resource
import subprocess
import sys
import textwrap
import time
from pathlib import Path

from beglif.figures import FigureError, read_figures

ROOT = Path(__file__).resolve().parents[1]
LINEAR = 0.5                     # the OTAs' linear range a side, about VCM
THD_MAX = -60.0                  # the thd row's bar, which judges 1 Vpp
FIGURES = ("thd_db", "gain_10k_db", "v1_peak_swing_v", "out_peak_swing_v")
CONFIG, BENCH, CORNER = "benches/records.toml", "thd_2vpp", "tt"
DECK = "thd"                     # the deck the bench runs, and the prefix of the runner's notes


class RecordError(Exception):
    """A run that is missing, failed, or printed no figures."""


def collect(out: Path, returncode: int, printed: str) -> tuple[dict, list[str], list[str]]:
    """(figures, notes of stopped runs, the cells simulated from their schematic) of the run under out."""
    log = out / "spec" / BENCH / CORNER / "command.log"
    if returncode != 0:
        raise RecordError(f"signoff sim exited {returncode}; see {os.path.relpath(log.parent, ROOT)}")
    if not log.is_file():
        raise RecordError(f"{os.path.relpath(log, ROOT)} is missing (the run did not finish)")
    text = log.read_text()
    found = re.search(r"^Not a sign-off\. (?:Schematic of (.*?)|Extracted netlists); runs in", printed, re.M)
    if not found:
        raise RecordError("signoff sim did not say which cells were extracted")
    plain = [name.strip() for name in (found[1] or "").split(",") if name.strip()]
    notes = [line.split(":", 1)[1].strip() for line in text.splitlines() if line.startswith(f"{DECK}_note:")]
    try:
        return read_figures(text, FIGURES), notes, plain
    except FigureError as e:
        raise RecordError(str(e)) from None


def netlists(plain: list[str]) -> str:
    ota = "**extracted OTA** (Magic's extraction, fingers merged)" if "ota" not in plain else "**schematic OTA**"
    others = [name for name in plain if name != "ota"]
    return ota + (f", **schematic** elsewhere ({', '.join(others)}: transistors, estimated wire loads)" if others else "")


def source_state() -> str:
    def git(*args):
        return subprocess.run(["git", *args], cwd=ROOT, capture_output=True, text=True, check=True).stdout

    commit = git("rev-parse", "--short", "HEAD").strip()
    changed = sorted(line[3:] for line in git("status", "--porcelain").splitlines() if line[3:] != "doc/thd_2vpp.md")
    return f"working tree of commit {commit}" + (f" (changed or new: {', '.join(changed)})" if changed else ", clean")


def record(sim: str, when: str, state: str, outcome: dict) -> str:
    """The text of the record: what was run, and its figures or why there are none."""
    head = (
        "# Headroom: THD of a 2 Vpp differential tone\n\n"
        "The specification's full scale is 1 Vpp differential, which the thd row judges at tt; the OTAs' linear\n"
        "range is VCM +- 0.5 V a side so that the datasheet can show 2 Vpp as headroom. `make thd-2vpp` runs the\n"
        "thd bench's whole-filter transient with the tone doubled, a 2 Vpp differential 10 kHz tone, once at tt\n"
        "(3.3 V, 27 C) on transistors, outside CI, and reads it as the thd bench does: THD of harmonics 2 to 5 and\n"
        "the gain at 10 kHz from the ADC's samples over one 10 kHz period from 35 us, fitted beside the filter's\n"
        "ringing, and the peak swing a side of V1 (the first integrator's output) and of the filter's output\n"
        "about VCM on the transient over that period. No other corner and no mismatch sample was run. You repeat\n"
        "it with `make thd-2vpp`.\n\n"
        + _fill(f"Run: `make thd-2vpp` (`{sim}`), {when}, on the {state}. "
                f"Netlists: {outcome.get('netlists', f'as {CONFIG} configures them')}.") + "\n\n")
    if "error" in outcome:
        return head + _fill(f"**The run failed: {outcome['error']}.** It gave no figures.") + "\n"
    f = outcome["figures"]
    verdict = (f"**THD passes: {f['thd_db']:.1f} dB is below {THD_MAX:g} dB.**" if f["thd_db"] < THD_MAX else
               f"**THD fails: {f['thd_db']:.1f} dB is not below {THD_MAX:g} dB.**")

    def within(v):
        return "within" if v <= LINEAR else "beyond"

    text = head + (
        "| figure | 2 Vpp | bar |\n|---|---|---|\n"
        f"| THD, harmonics 2 to 5 | {f['thd_db']:.1f} dB | below {THD_MAX:g} dB (the thd row's, at 1 Vpp) |\n"
        f"| gain at 10 kHz | {f['gain_10k_db']:.3f} dB | recorded (row function_tt judges 1 Vpp) |\n"
        f"| V1's peak swing a side | {f['v1_peak_swing_v']:.3f} V | recorded (linear range {LINEAR:g} V) |\n"
        f"| output's peak swing a side | {f['out_peak_swing_v']:.3f} V | recorded (linear range {LINEAR:g} V) |\n\n"
        + _fill(f"{verdict} V1 swings {within(f['v1_peak_swing_v'])} the OTAs' linear range of VCM +- {LINEAR:g} V "
                f"a side, the output {within(f['out_peak_swing_v'])} it.") + "\n")
    for note in outcome.get("notes", []):
        text += "\n" + _fill(f"The deck runner's note: {note}.") + "\n"
    if "cpu_s" in outcome:
        text += "\n" + _fill(f"The run took {outcome['cpu_s'] / 60:.1f} CPU-minutes (signoff, the deck runner and one "
                             f"ngspice) and {outcome['wall_s'] / 60:.1f} minutes of wall time.") + "\n"
    return text


def _fill(paragraph: str) -> str:
    return textwrap.fill(paragraph, 110, break_long_words=False, break_on_hyphens=False)


def run_signoff(out: Path) -> tuple[int, str, float, float]:
    """(exit code, what signoff printed, CPU seconds, wall seconds) of the bench's one run at tt."""
    before, start = resource.getrusage(resource.RUSAGE_CHILDREN), time.monotonic()
    done = subprocess.run(["signoff", "sim", CONFIG, BENCH, "--corner", CORNER, "-j", "1", "--out", str(out)],
                          cwd=ROOT, stdout=subprocess.PIPE, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    sys.stdout.write(done.stdout)
    cpu = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    return done.returncode, done.stdout, cpu, time.monotonic() - start


def main(argv: list[str], run=run_signoff, state=source_state) -> int:
    if len(argv) != 2:
        print(__doc__, file=sys.stderr)
        return 2
    out, doc = Path(argv[0]).resolve(), Path(argv[1])
    sim = f"signoff sim {CONFIG} {BENCH} --corner {CORNER} -j 1 --out {os.path.relpath(out, ROOT)}"
    source = state()
    returncode, printed, cpu, wall = run(out)
    outcome = {"cpu_s": cpu, "wall_s": wall}
    try:
        found, notes, plain = collect(out, returncode, printed)
        outcome |= {"figures": found, "notes": notes, "netlists": netlists(plain)}
    except RecordError as e:
        outcome = {"error": str(e)}
    text = record(sim, datetime.date.today().isoformat(), source, outcome)
    doc.write_text(text)
    print(text)
    return 1 if "error" in outcome else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
