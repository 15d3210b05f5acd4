"""Run one of the plain top-level decks as a command bench: `python3 -m benches.deck NAME [PARAM=VALUE ...]`.

The deck is benches/NAME.sp as written, each PARAM=VALUE in place of the value of its own `.param PARAM=`
line; each of the deck's own parameters is written out as its number at the deck's marks {PARAM} (ngspice
steps a transient otherwise for a .param in a B source's expression than for the number itself). This
runner puts signoff's header ($SIGNOFF_HEADER: the corner's models, temperature, seed and .param vdd)
and cells ($SIGNOFF_NETLIST) under its title line, replaces $ROOT by the project's folder and runs it with
ngspice in $SIGNOFF_DIR. If the run stops with "timestep too small", it is run again from t = 0 with the
next maximum step of beglif.raw.TRAN_MAX_STEPS, in place of the one on the deck's `tran` line (a count, not
a time, bounds the retries). Then the post script benches/NAME.py, given the same PARAM=VALUE arguments,
reads the run's data and prints the bench's figures; a `NAME_note:` line names each stopped run. Exits
non-zero when no run reaches its end or the post script fails.
"""
from __future__ import annotations

import os
import re
import subprocess
import sys
from pathlib import Path

from beglif.raw import SimError, run_transient
from beglif.rig import DeckError, deck_text

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent

# PARAM=VALUE arguments of the command line
PARAM = re.compile(r"([a-z][a-z0-9_]*)=(\S+)")


def main(argv: list[str]) -> int:
    if len(argv) < 2 or not re.fullmatch(r"[a-z0-9_]+", argv[1]) or not all(PARAM.fullmatch(a) for a in argv[2:]):
        print("usage: python3 -m benches.deck NAME [PARAM=VALUE ...] (runs benches/NAME.sp, then "
              "benches/NAME.py)", file=sys.stderr)
        return 2
    name, args = argv[1], argv[2:]
    try:
        run = Path(os.environ["SIGNOFF_DIR"])
        header, cells = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as e:
        print(f"{name}: {e.args[0]} is not set (run through signoff)", file=sys.stderr)
        return 2
    try:
        params = dict(PARAM.fullmatch(a).groups() for a in args)
        text = deck_text((HERE / f"{name}.sp").read_text(), header, cells, ROOT, params)
        # the deck's braces ({vdd}) stay: only the marker is filled
        _, step, notes = run_transient(lambda s: text.replace("{max_step}", s), run, name)
    except (OSError, DeckError, SimError) as e:
        print(f"{name}: {e}", file=sys.stderr)
        return 1
    for note in notes:
        print(f"{name}_note: {note}; the figures come from the run with a {step} maximum step")
    # the post script runs in the run folder, and finds the package through PYTHONPATH
    env = dict(os.environ, PYTHONPATH=os.pathsep.join(filter(None, [str(ROOT), os.environ.get("PYTHONPATH")])))
    post = subprocess.run([sys.executable, "-m", f"benches.{name}", *args], cwd=run, env=env,
                          capture_output=True, text=True)
    sys.stdout.write(post.stdout)
    sys.stderr.write(post.stderr)
    return post.returncode


if __name__ == "__main__":
    sys.exit(main(sys.argv))
