"""What a plot says of the run that made it: the netlists of its cells file, and the commit and date."""
from __future__ import annotations

import datetime
import re
import subprocess
from pathlib import Path

# Records and plots under doc/ are what a run writes, not what it runs.
RECORD = re.compile(r"^doc/.*\.(md|png)$")


class ProvenanceError(ValueError):
    """A cells file that signoff did not write, or a folder whose commit git cannot give."""


def netlists(cells: str) -> str:
    """The netlists of a run, from the cells file that signoff wrote into its folder (cells.spice).

    signoff opens the file with '* The cells of bench NAME' and marks each extracted cell with
    '* NAME, extracted by ...'; every other cell is its schematic.
    """
    if not cells.startswith("* The cells of bench "):
        raise ProvenanceError("not a cells file of signoff: no '* The cells of bench' first line")
    names = {n.lower() for n in re.findall(r"(?im)^\s*\.subckt\s+(\S+)", cells)}
    if "ota" not in names:
        raise ProvenanceError("the cells file holds no subcircuit ota")
    extracted = {n.lower() for n in re.findall(r"(?m)^\* (\S+), extracted by ", cells)}
    if extracted - names:
        raise ProvenanceError(f"extracted cells without a subcircuit: {sorted(extracted - names)}")
    if not extracted:
        return "transistors, every block schematic"
    if extracted == {"ota"}:
        return "transistors, both OTAs extracted, other blocks schematic"
    return f"transistors, {', '.join(sorted(extracted))} extracted, other blocks schematic"


def commit_and_date(root: Path) -> str:
    """'commit abc1234, YYYY-MM-DD' from git and the clock; a change to anything but doc/'s records and
    plots is named, since the run would not be the commit's."""
    def git(*args):
        done = subprocess.run(["git", *args], cwd=root, capture_output=True, text=True)
        if done.returncode != 0:
            raise ProvenanceError(f"git {' '.join(args)}: {done.stderr.strip()}")
        return done.stdout

    commit = git("rev-parse", "--short", "HEAD").strip()
    changed = sorted(line[3:] for line in git("status", "--porcelain", "--untracked-files=all").splitlines() if not RECORD.match(line[3:]))
    state = f"commit {commit}" + (f" with changes to {', '.join(changed)}" if changed else "")
    return f"{state}, {datetime.date.today().isoformat()}"
