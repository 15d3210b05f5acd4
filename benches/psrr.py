"""Post script of the psrr bench: differential supply rejection of a 100 mV peak 10 kHz ripple on VDD, and
beside it the model's (beglif.model.supply_rejection_db) from the OTAs' supply errors at the same corner
and seed (benches/ota_supply.sp). Whether the seed draws the same values for that deck's OTAs as for the
filter's is not checked."""
import json
import os
import sys
from pathlib import Path

import numpy as np

from beglif import measure, model, rig
from beglif import post as pl
from beglif.figures import FigureError, read_figures
from beglif.raw import SimError, run_ngspice

HERE = Path(__file__).resolve().parent

RIPPLE = 0.1                     # peak ripple on VDD
F_RIPPLE = 10e3
T_START = 35e-6                  # 2.5 time constants of the filter's pole pair after the start-up
N_SAMPLES = 50                   # half a ripple period, to the end of the deck's 85 us record
T_END = T_START + N_SAMPLES * pl.PERIOD


def reading(ts, out) -> dict:
    """psrr_db and the output ripple (V peak) from the ADC's samples of the differential output.

    The tone is fitted with an offset beside the free ringing of the biquad's pole pair, so that the
    settling of the offset stays out of it."""
    rec = pl.window(ts, out, T_START, T_END)
    if len(rec) != N_SAMPLES:
        raise SystemExit(f"psrr: expected {N_SAMPLES} samples from {T_START * 1e6:g} us, found {len(rec)}")
    a = measure.tones_ringing(rec, pl.FS, [F_RIPPLE], model.design_biquad().poles()).tones[0].amplitude
    if not a > 0:
        raise SystemExit("psrr: no ripple at the output")
    return {"psrr_db": float(20 * np.log10(RIPPLE / a)), "ripple_out_v": a}


def figures(vdd: float) -> dict:
    """The bench's figures from psrr.dat in the run folder."""
    t, v = pl.load("psrr.dat", ["adcp", "adcn", "phs"])
    ts, out = pl.sampled(t, v["adcp"] - v["adcn"], v["phs"], vdd)
    return reading(ts, out)


def supply_deck(head: str) -> str:
    """benches/ota_supply.sp with the corner's models and cells in place of its own."""
    return rig.at_corner("ota_supply.sp", head)


def supply_errors(log: str) -> tuple[complex, complex]:
    """(e1, e2) from the supply deck's log: each `eK_re = x` and `eK_im = y`; missing or garbled raises."""
    try:
        e = read_figures(log, ["e1_re", "e1_im", "e2_re", "e2_im"])
    except FigureError as err:
        raise SystemExit(f"psrr: the supply deck: {err}") from None
    return complex(e["e1_re"], e["e1_im"]), complex(e["e2_re"], e["e2_im"])


def model_figures(run: Path, header: str, cells: str) -> dict:
    """The model's supply rejection at the ripple's frequency, from the supply deck run at the corner."""
    try:
        log = run_ngspice(supply_deck(f".include {header}\n.include {cells}"), run / "ota_supply", "ota_supply")
    except SimError as e:
        raise SystemExit(f"psrr: the supply deck failed: {e}") from None
    e1, e2 = supply_errors(log)
    plates = model.plate_counts([cells, HERE.parent / "spice" / "biquad.spice"])
    return {"psrr_model_db": model.supply_rejection_db(plates, e1, e2, F_RIPPLE), "e1": e1, "e2": e2}


if __name__ == "__main__":
    fig = figures(float(os.environ.get("SIGNOFF_VDD", "3.3")))
    print(f"psrr_db = {fig['psrr_db']:.3f}")
    print(f"ripple_out_uv = {fig['ripple_out_v'] * 1e6:.3f}")
    sys.stdout.flush()
    if "SIGNOFF_HEADER" not in os.environ or "SIGNOFF_NETLIST" not in os.environ:
        raise SystemExit("psrr: SIGNOFF_HEADER and SIGNOFF_NETLIST are not set: the model's supply coupling "
                         "needs the corner's models and cells")
    m = model_figures(Path.cwd(), os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
    print(f"ota1_supply_uv_per_v = {abs(m['e1']) * 1e6:.3f}")
    print(f"ota2_supply_uv_per_v = {abs(m['e2']) * 1e6:.3f}")
    print(f"psrr_model_db = {m['psrr_model_db']:.3f}")
    # both figures beside the run, for the datasheet (make datasheet)
    (Path.cwd() / "supply.json").write_text(json.dumps({
        "psrr_db": fig["psrr_db"], "psrr_model_db": m["psrr_model_db"],
        "e1": [m["e1"].real, m["e1"].imag], "e2": [m["e2"].real, m["e2"].imag]}, indent=1))
