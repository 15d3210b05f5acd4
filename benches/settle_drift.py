"""Settle check of the frozen benches (command): how far the filter's nets, settled from rest as the stability
and noise benches settle them (beglif.frozen), still move between two settle times.

    python3 -m benches.settle_drift [TOP] [EARLY_US LATE_US]     TOP: beglif (default) or beglif4; 30 40 us

One transient to LATE + 1.5 us; every net of the filter late in phase 1 and late in phase 2 of the cycles
that start at EARLY and at LATE. Figures: drift_mv over every net (its phase and net beside it) and
drift_checked_mv over the nets that the frozen .op is checked on (beglif.frozen.checked). Takes a signoff
bench's environment (SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_VDD); exits non-zero when the
run fails.
"""
from __future__ import annotations

import os
import sys
from pathlib import Path

from beglif import frozen
from beglif.netlist import flatten
from benches.stability import TOPS

ROOT = Path(__file__).resolve().parents[1]


def main(argv: list[str]) -> int:
    top = argv.pop(0) if argv and argv[0] in TOPS else "beglif"
    try:
        early, late = (float(a) * 1e-6 for a in argv) if argv else (30e-6, 40e-6)
    except ValueError:
        early = late = None
    if early is None or not 0 < early < late:
        print(f"settle_drift: usage: python3 -m benches.settle_drift [{' | '.join(TOPS)}] [EARLY_US LATE_US]",
              file=sys.stderr)
        return 2
    ip = TOPS[top]
    run = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    flat = flatten([netlist, *(ROOT / "spice" / f for f in ip.files)], top)
    head = f".include {header}\n.include {netlist}\n{flat.spice()}"
    values = frozen.settled_at(run, head, flat, vdd, (early, late), chip=ip.chip)
    a, b = values[early], values[late]
    print(f"settle_drift: {top}, {early * 1e6:g} us against {late * 1e6:g} us")
    for name, pick in (("drift", lambda n: True), ("drift_checked", frozen.checked)):
        d, phase, net = frozen.settle_drift(*({ph: {n: x for n, x in nets.items() if pick(n)}
                                               for ph, nets in v.items()} for v in (a, b)))
        print(f"{name}_mv = {d * 1e3:.3f}")
        print(f"{name}_at: {phase} {net}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
