"""Beglif model bench (command): the model's gain at 20 kHz against the transistors' at the same corner.

Block simulations at the corner give the model its parameters:
  - the prefilter alone (AC, from the bench's 1 kOhm per side): its transfer P(f) at 20 kHz, its -3 dB
    frequency and its DC series resistance R = Rs + Rpre;
  - one unit plate (AC): Cu at the corner, so the input branch is C1 = (plate count) * Cu;
  - the OTA with its bias (benches/ota_ac.sp, the clock frozen): its DC gain A0, unity-gain frequency and
    supply currents (each OTA's, and the bias block's with its divider);
  - the kit's cap_cmim mismatch law (read from its mismatch library) for the unit plate's sigma.
The model (beglif.model.Filter): |H(z)| from the netlist's plate counts, times |P(f)|, times the input
loading (the prefilter node as C1 samples it at the end of phase 1, the periodic RC of R, the prefilter's
capacitance from its pole and C1), times the finite-gain and settling factors of the two integrators; the
plates' mismatch as a 3-sigma spread. The transistors: the whole filter with a 20 kHz tone of 0.25 V peak
differential, read from the ADC's 2 pF load from 25 us beside the ringing of the pole pair (as the response
bench). Figures: model_gain_20k_db,
tran_gain_20k_db, gain_20k_err_db = |model - transistors| (the record's reading and what the model leaves
out: the switches' charge injection and resistance), each factor of the model in dB, the model at DC and
100 kHz, the gain from 980 kHz to its 20 kHz alias, and the parameters. Exits non-zero when a simulation
fails.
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
from beglif.blocks import ota_deck, prefilter_deck
from beglif.figures import figure
from beglif.measure import tones_ringing
from beglif.raw import read_raw, run_ngspice, run_transient

ROOT = Path(__file__).resolve().parents[1]

F = 20e3
AMP = 0.25                 # V peak differential
T0 = 25e-6                 # after the start from rest, as the response bench's first window
N_WINDOW = 40              # ADC samples read, beside the pole pair's ringing
T1 = T0 + N_WINDOW / model.FS
RS = 1e3                   # the bench's source resistance per side
FS = model.FS
# the kit's cap_cmim mismatch law, under PDK_ROOT (beglif.model.cmim_sigma reads it)
KIT_CAP_MISMATCH = "ihp-sg13g2/libs.tech/ngspice/models/capacitors_mod_mismatch.lib"


def tone_deck(head: str, max_step: str = "10n") -> str:
    a = AMP / 2
    return f"""* model: the whole filter on transistors, 20 kHz tone of {AMP:g} V peak differential
{head}
.include {ROOT / 'spice' / 'biquad.spice'}
.include {ROOT / 'spice' / 'beglif.spice'}
{rig.sources(f"SIN(0 {a:g} {F:g})", f"SIN(0 {-a:g} {F:g})")}.option {rig.TRAN_OPTIONS}
.control
set num_threads=1
save v(adcp) v(adcn) v(phs)
tran 5n {T1 + 0.5e-6:.9g} 0 {max_step} uic
write tone.raw
.endc
.end
"""


def main() -> int:
    run = Path(os.environ["SIGNOFF_DIR"])
    header, cells = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    head = f".include {header}\n.include {cells}"

    unit = model.unit_plate([cells, ROOT / "spice" / "biquad.spice"])
    log_pre = run_ngspice(prefilter_deck(head, unit), run, "prefilter")
    log_ota = run_ngspice(ota_deck(head), run, "ota")
    _, step, notes = run_transient(lambda s: tone_deck(head, s), run, "tone")
    for note in notes:
        print(f"tone_note: {note}; the transistors' gain comes from the run with a {step} maximum step")

    rleg, p_mag, cu = figure(log_pre, "rleg_ohm"), figure(log_pre, "p_mag"), figure(log_pre, "cu_f")
    pole = figure(log_pre, "pole_hz")
    a0_db, gbw = figure(log_ota, "dc_gain_db"), figure(log_ota, "gbw_mhz") * 1e6
    plates = model.plate_counts([cells, ROOT / "spice" / "biquad.spice"])
    filt = model.Filter(plates, prefilter_mag=p_mag, r_source=RS + rleg, c_unit=cu, prefilter_pole=pole,
                        a0=10 ** (a0_db / 20), gbw=gbw)
    g_model = float(filt.gain_db(F))
    # the same model at DC and 100 kHz, the prefilter as its one pole
    at = {f: model.Filter(plates, prefilter_mag=model.prefilter(f, pole), r_source=RS + rleg, c_unit=cu,
                          prefilter_pole=pole, a0=10 ** (a0_db / 20), gbw=gbw) for f in (1.0, 100e3, FS - F)}
    sigma_unit = (model.cmim_sigma(Path(os.environ["PDK_ROOT"]) / KIT_CAP_MISMATCH)
                  / np.sqrt(unit[0] * unit[1] * 1e12))

    raw = read_raw(run / "tone.raw")
    ts, out = pl.sampled(raw.time, raw["adcp"] - raw["adcn"], raw["phs"], vdd)
    x = out[(ts >= T0) & (ts < T1)]
    if len(x) != N_WINDOW:
        raise SystemExit(f"model: expected {N_WINDOW} ADC samples from {T0 * 1e6:g} us, found {len(x)}")
    fit = tones_ringing(x, pl.FS, [F], plates.poles())
    g_tran = float(20 * np.log10(fit.tones[0].amplitude / AMP))

    print(f"rleg_kohm = {rleg / 1e3:.4f}")
    print(f"prefilter_20k_db = {20 * np.log10(p_mag):.5f}")
    print(f"prefilter_pole_khz = {pole / 1e3:.2f}")
    print(f"cu_pf = {cu * 1e12:.5f}")
    print(f"a0_db = {a0_db:.2f}")
    print(f"gbw_mhz = {gbw / 1e6:.3f}")
    print(f"i_ota_ua = {figure(log_ota, 'i_ota_ua'):.2f}")
    print(f"i_bias_ua = {figure(log_ota, 'i_bias_ua'):.2f}")
    print(f"ideal_20k_db = {float(plates.gain_db(F)):.4f}")
    print(f"loading_db = {20 * np.log10(filt.loading):.5f}")
    print(f"finite_gain_db = {20 * np.log10(filt.finite_gain):.5f}")
    print(f"settling_db = {20 * np.log10(filt.settling):.6f}")
    print(f"model_dc_gain_db = {float(at[1.0].gain_db(1.0)):.4f}")
    print(f"model_gain_100k_db = {float(at[100e3].gain_db(100e3)):.3f}")
    print(f"alias_980k_db = {float(at[FS - F].gain_db(F)):.3f}")
    print(f"mismatch_3sigma_dc_db = {3 * model.mismatch_sigma_db(filt, 1.0, sigma_unit):.5f}")
    print(f"mismatch_3sigma_20k_db = {3 * model.mismatch_sigma_db(filt, F, sigma_unit):.5f}")
    print(f"model_gain_20k_db = {g_model:.4f}")
    print(f"tran_gain_20k_db = {g_tran:.4f}")
    print(f"gain_20k_err_db = {abs(g_model - g_tran):.4f}")
    # the model's inputs beside the run, for the datasheet's response and budget (make datasheet)
    (run / "model.json").write_text(json.dumps({
        "plates": dataclasses.asdict(plates), "r_source_ohm": RS + rleg, "c_unit_f": cu, "a0_db": a0_db,
        "gbw_hz": gbw, "prefilter_pole_hz": pole, "prefilter_20k": p_mag, "sigma_unit": sigma_unit,
        "tran_gain_20k_db": g_tran, "i_ota_ua": figure(log_ota, "i_ota_ua"),
        "i_bias_ua": figure(log_ota, "i_bias_ua")}, indent=1))
    return 0


if __name__ == "__main__":
    sys.exit(main())
