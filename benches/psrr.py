"""Post script of the psrr bench: differential supply rejection of a 100 mV peak 10 kHz ripple on VDD, and
beside it the model's (beglif.model.supply_coupling), each path's share and the OTAs' supply errors.

The model's inputs at the run's corner and seed:
  - the common-mode ripple at each phase end of VCM and of each OTA's inputs and outputs, read from this run's
    record (psrr_cm.raw) beside the ringing of the filter's poles and of the summing nodes' common mode. In
    the filter the switched capacitors load VCM, which then carries 0.43 V per volt of supply rather than
    0.5, and each summing node's common mode follows VCM and the outputs only through CA or CB, a pole at
    CA / (CA + C1 + C6) = 0.85 a period: OTA1's inputs carry about 0.63 V/V, 12 degrees late.
  - each OTA's input-referred supply error in each phase, on the filter's own flat netlist frozen in that
    phase (beglif.supply) at this run's own state late in each phase of the cycle at the ripple's zero
    crossing (the deck's wrnodev files), its pins' common mode moved to the run's.
  - the plates' own draws, printed by the frozen decks and by a run of this deck's netlist that stops before
    its transient; the bench fails unless both drew the same values for every device.
"""
import json
import os
import sys
from pathlib import Path

import numpy as np

from beglif import frozen, measure, model, rig, supply
from beglif import post as pl
from beglif.netlist import flatten
from beglif.raw import RawError, SimError, read_raw, run_ngspice

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent

RIPPLE = supply.RIPPLE
F_RIPPLE = supply.F_RIPPLE
# one whole ripple period from 35 us, to the end of the deck's 135 us record
T_START, N_SAMPLES = supply.READ_START, supply.READ_SAMPLES
T_END = T_START + N_SAMPLES * pl.PERIOD
# the filter's state for the model's frozen phases, written by the deck's stops (wrnodev) late in phase 1 and
# late in phase 2 (clk high from k + 0.5 to k + 1.0 us) of the cycle at the ripple's zero crossing: VDD is
# then 3.3 mV and 0.2 mV above its nominal value; the stop lands within a few ns of its time
FREEZE_P1 = 49.97e-6
FREEZE_P2 = 50.47e-6
FREEZE_SLACK = 20e-9
PHASE1 = 0.5e-6                  # phase 1 ends half a period before phase 2, as phs falls


def reading(ts, out) -> dict:
    """psrr_db and the output ripple (V peak) from the ADC's samples of the differential output, over one
    whole ripple period from T_START."""
    try:
        a = supply.ripple_amplitude(ts, out, T_START, N_SAMPLES)
    except (supply.SupplyError, measure.MeasureError) as e:
        raise SystemExit(f"psrr: {e}") from None
    return {"psrr_db": float(20 * np.log10(RIPPLE / a)), "ripple_out_v": a}


def figures(vdd: float) -> dict:
    """The bench's figures from psrr.dat in the run folder."""
    t, v = pl.load("psrr.dat", ["adcp", "adcn", "phs"])
    ts, out = pl.sampled(t, v["adcp"] - v["adcn"], v["phs"], vdd)
    return reading(ts, out)


# each common mode of beglif.model.CommonMode as the mean of two of the record's nets
CM_NETS = {"vcm": ("xdut.vcm", "xdut.vcm"), "x1": ("xdut.xbq.s1p", "xdut.xbq.s1n"),
           "x2": ("xdut.xbq.s2p", "xdut.xbq.s2n"), "o1": ("xdut.xbq.v1p", "xdut.xbq.v1n"),
           "o2": ("voutp", "voutn")}


def common_mode(raw, vdd: float, plates: model.Biquad) -> dict[str, model.CommonMode]:
    """Each phase end's common-mode ripple per volt of supply ripple, from the record: the window's samples at
    the end of phase 2 (as phs falls) and half a period earlier (phase 1), each read beside the ringing of the
    biquad's pole pair and the summing nodes' common-mode poles (beglif.supply.ripple_phasor). The filter's
    input comes from a quiet source: u = 0."""
    try:
        t, phs = raw.time, raw["phs"]
        ts2, _ = pl.sampled(t, t, phs, vdd)
    except (KeyError, measure.MeasureError) as e:
        raise SystemExit(f"psrr: psrr_cm.raw: {e}") from None
    ts2 = ts2[(ts2 >= T_START) & (ts2 < T_END)]
    if len(ts2) != N_SAMPLES:
        raise SystemExit(f"psrr: psrr_cm.raw: expected {N_SAMPLES} samples from {T_START * 1e6:g} us, "
                         f"found {len(ts2)}")
    poles = list(plates.poles()) + [complex(plates.CA / (plates.CA + plates.C1 + plates.C6)),
                                    complex(plates.CB / (plates.CB + plates.C5 + plates.C4))]
    out = {}
    for phase, ts in (("p1", ts2 - PHASE1), ("p2", ts2)):
        try:
            def at(net):
                return np.interp(ts, t, raw[net])
            ref = supply.ripple_phasor(ts, at("vdd"), poles)
            cm = {name: supply.ripple_phasor(ts, (at(a) + at(b)) / 2, poles) / ref
                  for name, (a, b) in CM_NETS.items()}
        except (KeyError, measure.MeasureError, supply.SupplyError) as e:
            raise SystemExit(f"psrr: psrr_cm.raw: {e}") from None
        out[phase] = model.CommonMode(**cm)
    return out


def model_figures(run: Path, header: str, cells: str, vdd: float, cm: dict[str, model.CommonMode]) -> dict:
    """The model's supply coupling at the ripple's frequency: each OTA's error on the filter frozen in each
    phase, the plates' draws against the common mode."""
    head = f".include {header}\n.include {cells}"
    flat = flatten([cells, ROOT / "spice" / "biquad.spice", ROOT / "spice" / "beglif.spice"], "beglif")
    plates = model.plate_counts([cells, ROOT / "spice" / "biquad.spice"])
    draws, drawn = supply.draw_lines(flat), supply.draw_names(flat)
    try:
        deck = rig.deck_text((HERE / "psrr.sp").read_text(), header, cells, ROOT)
        psrr_draws = supply.read_draws(run_ngspice(supply.parse_only(deck, draws), run / "draws", "draws"), drawn)
        nets = frozen.dut_nets(flat)
        values = {ph: frozen.state_values((run / f"state_{ph}.ic").read_text(), nets, t, t + FREEZE_SLACK)
                  for ph, t in zip(frozen.PHASES, (FREEZE_P1, FREEZE_P2))}
        flat_cut, sources = supply.cut(flat)
        errors, shown = {}, {}
        for phase, clk_level in zip(frozen.PHASES, (vdd, 0.0)):
            sub = run / f"supply_{phase}"
            log = run_ngspice(supply.supply_deck(head, flat_cut, sources, values[phase], clk_level, draws), sub,
                              "supply")
            mine = supply.read_draws(log, drawn)
            count = supply.compare_draws(mine, psrr_draws)
            frozen.op_check(read_raw(sub / "op.raw"), values[phase], f"psrr model {phase}")
            target = {"x1": cm[phase].x1, "x2": cm[phase].x2, "o1": cm[phase].o1, "o2": cm[phase].o2}
            for k, e in supply.ota_errors(supply.read_runs(sub), target).items():
                errors[(k, phase)] = e
            shown[phase] = mine
        mismatch = model.plate_mismatch(supply.branch_halves(flat, psrr_draws, model.BRANCHES))
        parts = model.supply_coupling(plates, errors, F_RIPPLE, mismatch, cm)
    except (OSError, rig.DeckError, SimError, RawError, frozen.OpError, supply.SupplyError,
            model.ModelError) as e:
        raise SystemExit(f"psrr: the model's supply coupling: {e}") from None
    pair = {f"ota{k}_{tag}": f"{supply.cut_gates(flat, ota)[tag][0]}.delvto_uv"
            for k, ota in supply.OTAS.items() for tag in ("p", "n")}
    return {"parts": parts, "errors": errors, "mismatch": mismatch, "draws_compared": count,
            "pair_draws": {name: (psrr_draws[d], shown["p1"][d], shown["p2"][d]) for name, d in pair.items()},
            "psrr_model_db": model.supply_rejection_db(parts)}


def db(y: complex) -> float:
    return float(-20 * np.log10(abs(y))) if abs(y) > 0 else float("inf")


if __name__ == "__main__":
    vdd = float(os.environ.get("SIGNOFF_VDD", "3.3"))
    fig = figures(vdd)
    print(f"psrr_db = {fig['psrr_db']:.3f}")
    print(f"ripple_out_uv = {fig['ripple_out_v'] * 1e6:.3f}")
    sys.stdout.flush()
    if "SIGNOFF_HEADER" not in os.environ or "SIGNOFF_NETLIST" not in os.environ:
        raise SystemExit("psrr: SIGNOFF_HEADER and SIGNOFF_NETLIST are not set: the model's supply coupling "
                         "needs the corner's models and cells")
    header, cells = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    try:
        cm_raw = read_raw(Path(pl.run_dir()) / "psrr_cm.raw")
    except (OSError, RawError) as e:
        raise SystemExit(f"psrr: psrr_cm.raw: {e}") from None
    cm = common_mode(cm_raw, vdd, model.plate_counts([cells, ROOT / "spice" / "biquad.spice"]))
    m = model_figures(Path(pl.run_dir()), header, cells, vdd, cm)
    # each OTA's pair as the psrr deck and the frozen decks drew it (every device is compared)
    for name, (in_psrr, in_p1, in_p2) in m["pair_draws"].items():
        print(f"draw_{name}_psrr_uv = {in_psrr:.3f}")
        print(f"draw_{name}_frozen_p1_uv = {in_p1:.3f}")
        print(f"draw_{name}_frozen_p2_uv = {in_p2:.3f}")
    print(f"draws_compared = {m['draws_compared']}")
    print(f"vcm_ripple_v_per_v = {abs(cm['p2'].vcm):.4f}")
    print(f"ota1_input_cm_v_per_v = {abs(cm['p2'].x1):.4f}")
    print(f"ota1_input_cm_deg = {np.degrees(np.angle(cm['p2'].x1)):.2f}")
    for (k, phase), e in sorted(m["errors"].items()):
        print(f"e{k}_{phase}_uv_per_v = {abs(e) * 1e6:.3f}")
        print(f"e{k}_{phase}_deg = {np.degrees(np.angle(e)):.2f}")
    for name, y in m["parts"].items():
        print(f"{name}_db = {db(y):.3f}")
    print(f"psrr_model_db = {m['psrr_model_db']:.3f}")
    # the figures beside the run, for the datasheet (make datasheet)
    (Path(pl.run_dir()) / "supply.json").write_text(json.dumps({
        "psrr_db": fig["psrr_db"], "psrr_model_db": m["psrr_model_db"],
        "errors": {f"e{k}_{ph}": [e.real, e.imag] for (k, ph), e in m["errors"].items()},
        "parts": {name: [y.real, y.imag] for name, y in m["parts"].items()},
        "mismatch": m["mismatch"]}, indent=1))
