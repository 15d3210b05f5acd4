"""Beglif4 model bench (command): the cascade's model at the corner, and at tt its gain at 20 kHz against the
transistors'.

Block simulations at the corner give the model its parameters (beglif.blocks): the prefilter from the bench's
1 kOhm per side (|P| at 20 kHz, its pole, R = Rs + Rpre), one unit plate, and the OTA with its bias
(benches/ota_ac.sp: A0, and GBW with 3 pF a side). The model (beglif.model.CascadeFilter): |H_A(z) H_B(z)| of
the netlists' plate counts, times |P(f)|, stage A's input loading, and each stage's finite gain, settling and
hold settling onto its load (stage A's OTA2 onto its C6 and stage B's C1, stage B's onto its C6 and the ADC).
At DC and 100 kHz the prefilter is its one pole.

At tt the transistors: the whole cascade with a 20 kHz tone of 0.25 V peak differential from rest, read from
the ADC's 2 pF load over one tone period from 50 us (2.4 time constants of stage B's pair, 21 us), beside both
stages' pole pairs (design review X5).

Figures: dc_gain_db, gain_20k_db, gain_100k_db (model), each factor in dB and the parameters; at tt
tran_20k_db, model_err_20k_db = |model - transistors| and the fit's residual and poles. Exits non-zero when a
simulation fails.
"""
from __future__ import annotations

import dataclasses
import json
import os
import sys
from pathlib import Path

import numpy as np

from beglif import model, rig
from beglif import post as pl
from beglif.blocks import block_figures
from beglif.measure import tones_ringing
from beglif.raw import read_raw, run_transient

ROOT = Path(__file__).resolve().parents[1]
STAGE_FILES = [ROOT / "spice" / f for f in ("biquad4a.spice", "biquad4b.spice")]

F = 20e3
AMP = 0.25                 # V peak differential
T0 = 50e-6                 # from rest: 2.4 time constants of the slowest pair
N_WINDOW = 50              # ADC samples read, one period of 20 kHz
T1 = T0 + N_WINDOW / model.FS
TRAN_CORNER = "tt"         # the transistor record runs at this corner alone


def tone_deck(head: str, max_step: str = "10n") -> str:
    a = AMP / 2
    includes = "\n".join(f".include {f}" for f in STAGE_FILES + [ROOT / "spice" / "beglif4.spice"])
    return f"""* model: the whole cascade on transistors, 20 kHz tone of {AMP:g} V peak differential
{head}
{includes}
{rig.sources(f"SIN(0 {a:g} {F:g})", f"SIN(0 {-a:g} {F:g})", chip="chip4")}.option {rig.TRAN_OPTIONS}
.control
set num_threads=1
save v(adcp) v(adcn) v(phs)
tran 5n {T1 + 0.5e-6:.9g} {T0 - 1e-6:.9g} {max_step} uic
write tone.raw
.endc
.end
"""


def cascade_plates(cells) -> model.Cascade:
    """The two stages' plate counts from their netlists, flattened with the corner's cells."""
    return model.Cascade(model.plate_counts([cells, STAGE_FILES[0]], top="biquad4a"),
                         model.plate_counts([cells, STAGE_FILES[1]], top="biquad4b"))


def window_gain(ts: np.ndarray, out: np.ndarray, poles) -> tuple[float, np.ndarray, float]:
    """(gain at 20 kHz in dB, the fitted poles, the fit's rms residual in V) from the ADC's samples (instants ts,
    values out, V differential): the N_WINDOW samples from T0, fitted beside the ringing of the given poles. A
    window of another length fails."""
    x = out[(ts >= T0) & (ts < T1)]
    if len(x) != N_WINDOW:
        raise SystemExit(f"model: expected {N_WINDOW} ADC samples from {T0 * 1e6:g} us, found {len(x)}")
    fit = tones_ringing(x, pl.FS, [F], poles)
    return float(20 * np.log10(fit.tones[0].amplitude / AMP)), np.array(fit.poles), fit.rms_residual


def transistor_gain(run: Path, head: str, vdd: float, poles) -> tuple[float, np.ndarray, float]:
    """`window_gain` of the cascade's tone record, run in `run`."""
    _, step, notes = run_transient(lambda s: tone_deck(head, s), run, "tone")
    for note in notes:
        print(f"tone_note: {note}; the transistors' gain comes from the run with a {step} maximum step")
    raw = read_raw(run / "tone.raw")
    ts, out = pl.sampled(raw.time, raw["adcp"] - raw["adcn"], raw["phs"], vdd)
    return window_gain(ts, out, poles)


def f0_q(p: complex) -> tuple[float, float]:
    """f0 (Hz) and Q of a z-plane pole at the clock rate."""
    s = np.log(p) * model.FS
    return abs(s) / (2 * np.pi), abs(s) / (-2 * s.real)


def main() -> int:
    run = Path(os.environ["SIGNOFF_DIR"])
    header, cells = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    corner = os.environ["SIGNOFF_CORNER"]
    head = f".include {header}\n.include {cells}"

    stages = cascade_plates(cells)
    unit = model.unit_plate([cells, STAGE_FILES[0]], top="biquad4a")
    if model.unit_plate([cells, STAGE_FILES[1]], top="biquad4b") != unit:
        raise SystemExit("model: the two stages are not built of one unit plate")
    blk = block_figures(run, head, unit)

    def cascade(prefilter_mag) -> model.CascadeFilter:
        return model.CascadeFilter(stages, prefilter_mag=prefilter_mag, r_source=blk.r_source, c_unit=blk.c_unit,
                                   prefilter_pole=blk.pole, a0=blk.a0, gbw=blk.gbw)

    filt = cascade(blk.p_mag)
    g_20k = float(filt.gain_db(F))
    g_dc = float(cascade(model.prefilter(1.0, blk.pole)).gain_db(1.0))
    g_100k = float(cascade(model.prefilter(100e3, blk.pole)).gain_db(100e3))

    print(f"rleg_kohm = {blk.r_leg / 1e3:.4f}")
    print(f"prefilter_20k_db = {20 * np.log10(blk.p_mag):.5f}")
    print(f"prefilter_pole_khz = {blk.pole / 1e3:.2f}")
    print(f"cu_pf = {blk.c_unit * 1e12:.5f}")
    print(f"a0_db = {blk.a0_db:.2f}")
    print(f"gbw_mhz = {blk.gbw / 1e6:.3f}")
    print(f"i_ota_ua = {blk.i_ota_ua:.2f}")
    print(f"i_bias_ua = {blk.i_bias_ua:.2f}")
    for s, c in filt.hold_load.items():
        print(f"hold_load_{s}_pf = {c * 1e12:.3f}")
    print(f"ideal_20k_db = {float(stages.gain_db(F)):.4f}")
    for name, db in filt.factors_db().items():
        print(f"{name}_db = {db:.6f}")
    print(f"dc_gain_db = {g_dc:.4f}")
    print(f"gain_20k_db = {g_20k:.4f}")
    print(f"gain_100k_db = {g_100k:.3f}")
    record = {"plates_a": dataclasses.asdict(stages.a), "plates_b": dataclasses.asdict(stages.b),
              "r_source_ohm": blk.r_source, "c_unit_f": blk.c_unit, "a0_db": blk.a0_db, "gbw_hz": blk.gbw,
              "prefilter_pole_hz": blk.pole, "prefilter_20k": blk.p_mag, "gain_20k_db": g_20k}

    if corner == TRAN_CORNER:
        g_tran, fitted, residual = transistor_gain(run, head, vdd, stages.poles())
        for name, p in zip(("a", "b"), fitted):
            f0, q = f0_q(p)
            print(f"tran_pole_{name}_khz = {f0 / 1e3:.3f}")
            print(f"tran_pole_{name}_q = {q:.4f}")
        print(f"tran_residual_uv = {residual * 1e6:.2f}")
        print(f"tran_20k_db = {g_tran:.4f}")
        print(f"model_err_20k_db = {abs(g_20k - g_tran):.4f}")
        record["tran_20k_db"] = g_tran
    # the model's inputs beside the run
    (run / "model.json").write_text(json.dumps(record, indent=1))
    return 0


if __name__ == "__main__":
    sys.exit(main())
