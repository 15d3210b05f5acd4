"""Table and plot of the ageing bench's threshold shifts: `python3 -m benches.ageing_plot RUN_DIR`.

Reads RUN_DIR/shifts.csv (written by benches/ageing.py), prints the ten largest shifts as a table and
writes build/plots/ageing_shifts.png: the distribution of dVth over all devices, NMOS and PMOS apart (the
committed doc/plots/ageing_shifts.png is a copy made on purpose). The figures are the ageing model's on the
netlists of RUN_DIR/cells.spice; the plot names them and the run (command, commit, date).
"""

import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from beglif.provenance import ProvenanceError, commit_and_date, netlists  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "plots" / "ageing_shifts.png"
RUN = "signoff sim signoff/beglif.toml ageing --corner ss_hot"
MAX_BYTES = 60_000


def read_shifts(path: Path) -> list[dict]:
    if not path.is_file():
        raise SystemExit(f"ageing_plot: {path} is missing (run the ageing bench first)")
    with open(path, newline="") as fh:
        rows = list(csv.DictReader(fh))
    need = {"device", "polarity", "w_um", "l_um", "dVth_mV"}
    if not rows or not need <= set(rows[0]):
        raise SystemExit(f"ageing_plot: {path} lacks rows or columns {sorted(need)}")
    for r in rows:
        r["dVth_mV"] = float(r["dVth_mV"])
        if not np.isfinite(r["dVth_mV"]) or r["dVth_mV"] < 0 or r["polarity"] not in ("n", "p"):
            raise SystemExit(f"ageing_plot: bad row for {r['device']}")
    return sorted(rows, key=lambda r: -r["dVth_mV"])


def main(argv: list[str]) -> int:
    if len(argv) != 2:
        raise SystemExit("usage: python3 -m benches.ageing_plot RUN_DIR")
    rows = read_shifts(Path(argv[1]) / "shifts.csv")
    cells = Path(argv[1]) / "cells.spice"
    try:
        label = f"model of ageing on {netlists(cells.read_text())}"
        run = f"run: {RUN}, {commit_and_date(ROOT)}"
    except (OSError, ProvenanceError) as e:
        raise SystemExit(f"ageing_plot: {e}")

    print(f"Threshold shifts after ten years ({label}; {run}); {len(rows)} devices")
    print(f"{'rank':>4}  {'device':<34} {'type':>4} {'W um':>7} {'L um':>6} {'dVth mV':>8}")
    for k, r in enumerate(rows[:10], 1):
        print(f"{k:>4}  {r['device']:<34} {r['polarity'] + 'mos':>4} {float(r['w_um']):>7.3g}"
              f" {float(r['l_um']):>6.3g} {r['dVth_mV']:>8.3f}")

    dv = np.array([r["dVth_mV"] for r in rows])
    pol = np.array([r["polarity"] for r in rows])
    top = max(dv.max(), 1e-3)
    edges = np.logspace(np.log10(max(dv[dv > 0].min(), top * 1e-6)) - 0.05, np.log10(top) + 0.05, 31)
    fig, ax = plt.subplots(figsize=(6.0, 3.4), dpi=90)
    ax.hist([np.clip(dv[pol == "n"], edges[0], None), np.clip(dv[pol == "p"], edges[0], None)], bins=edges,
            stacked=True, label=[f"NMOS ({np.sum(pol == 'n')})", f"PMOS ({np.sum(pol == 'p')})"],
            color=["tab:blue", "tab:orange"])
    ax.set_xscale("log")
    ax.set_xlabel("threshold shift |dVth| after 10 years (mV)")
    ax.set_ylabel("devices")
    ax.set_title(f"Beglif: {label}", fontsize=8)
    ax.annotate(f"worst: {rows[0]['device']} {rows[0]['dVth_mV']:.1f} mV", xy=(0.02, 0.92),
                xycoords="axes fraction", fontsize=7)
    ax.legend(fontsize=7, loc="upper center")
    fig.text(0.01, 0.01, run, fontsize=6)
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    OUT.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(OUT)
    plt.close(fig)
    size = OUT.stat().st_size
    if size > MAX_BYTES:
        raise SystemExit(f"ageing_plot: {OUT.name} is {size} bytes, over {MAX_BYTES}")
    print(f"wrote {OUT.relative_to(ROOT)} ({size} bytes)")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
