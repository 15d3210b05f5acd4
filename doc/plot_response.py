"""Plot of the response bench (make sim): the ADC's samples of the differential output against the input.

Usage: python3 -m doc.plot_response RUN_DIR  (the folder of one response run, holding response.dat)
Writes build/plots/response_tt.png, which names its run (command, commit, date) and the run's netlists, read
from RUN_DIR/cells.spice. The committed doc/plots/response_tt.png is a copy made on purpose, never by `make sim`.
"""
import os
import sys

import matplotlib
import numpy as np

from beglif import model
from beglif import post as pl
from beglif.provenance import ProvenanceError, commit_and_date, netlists
from benches import response

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

HERE = os.path.dirname(os.path.abspath(__file__))
RUN = "make sim (signoff sim signoff/beglif.toml response --corner tt)"


def main(run_dir: str) -> None:
    os.environ["SIGNOFF_DIR"] = run_dir
    vdd = float(os.environ.get("SIGNOFF_VDD", "3.3"))
    root = os.path.join(HERE, "..")
    try:
        with open(os.path.join(run_dir, "cells.spice")) as fh:
            source = netlists(fh.read())
        run = f"run: {RUN}, {commit_and_date(root)}; {source}"
    except (OSError, ProvenanceError) as e:
        raise SystemExit(f"plot_response: {e}")
    t, v = pl.load("response.dat", ["adcp", "adcn", "phs", "idd", "vdd"])
    ts, out = pl.sampled(t, v["adcp"] - v["adcn"], v["phs"], vdd)
    fig, (a, b) = plt.subplots(2, 1, figsize=(7, 5.5))
    a.plot(ts * 1e6, out, ".", ms=2, label="ADC samples, vout+ - vout- (transistors)")
    a.set_xlabel("time (us)")
    a.set_ylabel("V")
    a.set_title("Beglif response at tt: 20 kHz + 100 kHz tones on +0.25 V, then -0.25 V DC", fontsize=10)
    a.legend(fontsize=8, loc="lower left")
    a.grid(alpha=0.3)
    quad = model.plate_counts([os.path.join(root, "spice", f) for f in ("tgate.spice", "ota.spice",
                                                                          "biquad.spice")])
    f = np.logspace(2, np.log10(4.9e5), 400)
    b.semilogx(f, quad.gain_db(f), label="model: H(z) from the netlist's plate counts")
    fig_t = response.figures(vdd)
    b.semilogx([100, 20e3, 100e3], [fig_t["dc_gain_db"], fig_t["gain_20k_db"], fig_t["gain_100k_db"]], "o",
               label="transistors at tt: DC (drawn at 100 Hz), 20 kHz, 100 kHz")
    b.set_xlabel("frequency (Hz)")
    b.set_ylabel("gain (dB)")
    b.set_ylim(-40, 3)
    b.grid(alpha=0.3, which="both")
    b.legend(fontsize=8)
    fig.text(0.01, 0.005, run, fontsize=6)
    fig.tight_layout(rect=(0, 0.02, 1, 1))
    dest = os.path.join(HERE, "..", "build", "plots", "response_tt.png")
    os.makedirs(os.path.dirname(dest), exist_ok=True)
    fig.savefig(dest, dpi=80)
    print(f"wrote {dest}")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit("usage: python3 -m doc.plot_response RUN_DIR")
    main(sys.argv[1])
