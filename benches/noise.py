"""Beglif noise bench (command): integrated output noise, 10 Hz to 100 kHz, from the model, with the
sampled (kT/C) noise of each switched capacitor estimated from .noise. An estimate: ngspice has no
periodic noise analysis, and its devices are silent in transient.

1. The whole filter, flattened, settles as in the stability bench (its functions are reused), and is
   frozen in each phase with every net held at its settled value (benches/stability.py: hold_lines).
   The frozen .op must match the settled transient within 20 mV (stability.op_check).
2. In each frozen phase, .noise gives the noise voltage across each switched capacitor of one half
   circuit, integrated from 1 kHz to 10 GHz (the switches' bandwidth is about 100 MHz): the variance
   that the phase's end samples onto it. The switches, the prefilter's resistors and the OTA's noise
   at its summing node all enter; the OTA's own noise that reaches the output directly in the hold
   phase is not counted (listed in signoff/pending with the model).
3. Each branch's variance, summed over the two phases, must reach kT/C of its plates (their capacitance
   at the corner, as simulated; kT at the corner's temperature): silent devices fail the bench. One phase
   alone may read below kT/C: the plates' parasitic capacitance to ground adds to C, and C4 sits inside
   OTA2's loop in phase 1.
4. The model (beglif.model.noise_uvrms) folds each variance as 2 s2 / fs, shapes it by its branch's
   transfer to the output, integrates 10 Hz to 100 kHz and adds both halves.
Figures: out_uvrms (model), the variance of each branch per phase and its kT/C in uV rms, op_error_mv.
Exits non-zero when a simulation or a check fails.
"""
from __future__ import annotations

import os
import re
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(HERE))

from beglif import model  # noqa: E402
from beglif.raw import read_raw, run_ngspice  # noqa: E402
import rig  # noqa: E402
import stability as st  # noqa: E402

K_BOLTZMANN = 1.380649e-23

# each branch capacitor of half p: (top plate at the OTA side, bottom plate at the driven side)
CAPS = {"C1": ("k1bp", "k1ap"), "C6": ("k6bp", "k6ap"), "C5": ("k5bp", "k5ap"), "C4": ("k4bp", "k4ap")}


class NoiseError(Exception):
    """A variance or capacitance that is missing, not a number, or below its kT/C floor."""


def branch_plates(flat, plates: model.Biquad) -> dict[str, list[str]]:
    """The flat names of each branch's cap_cmim plates in half p; their count must be the model's."""
    out = {}
    for name, (top, bot) in CAPS.items():
        nets = [f"{flat.instance}.xbq.{top}", f"{flat.instance}.xbq.{bot}"]
        out[name] = [leaf.name for leaf in flat.leaves if leaf.model == "cap_cmim" and leaf.nets[:2] == nets]
        if len(out[name]) != getattr(plates, name):
            raise NoiseError(f"{name}: {len(out[name])} plates between {nets[0]} and {nets[1]}, "
                             f"the model counts {getattr(plates, name)}")
    return out


def noise_deck(head: str, flat, held: dict[str, float], clk_level: float,
               plate_names: dict[str, list[str]]) -> str:
    analyses = []
    for k, (name, (top, bot)) in enumerate(CAPS.items()):
        # each noise analysis makes two plots: the spectrum, then the totals (noise2, noise4, ...)
        analyses.append(f"noise v(xdut.xbq.{top}, xdut.xbq.{bot}) vnin dec 10 1k 10g\n"
                        f"setplot noise{2 * k + 2}\n"
                        f"let s2_{name} = onoise_total^2\n"
                        f'echo "s2_{name} = $&s2_{name}"')
    # each plate's capacitance at the corner: the kit's cap_cmim holds one capacitor, c1
    caps = [f"let c_{name} = {' + '.join(f'@c.{p}.c1[capacitance]' for p in plate_names[name])}\n"
            f'echo "c_{name} = $&c_{name}"' for name in CAPS]
    return f"""* noise: frozen phase, noise across each switched capacitor of one half
{head}
{flat.spice()}
{rig.sources(clk_level=f'{clk_level:g}')}
{chr(10).join(st.hold_lines(held))}
* the input that .noise refers to: a source of its own, apart from the circuit (only output noise is read)
VNIN nin 0 dc 0 ac 1
RNIN nin 0 1k
.control
set num_threads=1
op
write op.raw all
{chr(10).join(caps)}
{chr(10).join(analyses)}
.endc
.end
"""


def printed(log: str, prefix: str) -> dict[str, float]:
    """The last `PREFIX_<branch> = value` line of the log for each branch; each a positive number."""
    out = {}
    for name in CAPS:
        found = re.findall(rf"^{prefix}_{name}\s*=\s*(\S+)\s*$", log, re.M)
        if not found:
            raise NoiseError(f"{prefix}_{name} was not printed")
        try:
            x = float(found[-1])
        except ValueError:
            raise NoiseError(f"{prefix}_{name} = {found[-1]} is not a number") from None
        if not (np.isfinite(x) and x > 0):
            raise NoiseError(f"{prefix}_{name} = {x} is not a positive number")
        out[name] = x
    return out


def ktc(cap: dict[str, float], temp_c: float) -> dict[str, float]:
    """kT/C (V^2) of each branch's capacitance (F) at temp_c (deg C)."""
    kt = K_BOLTZMANN * (temp_c + 273.15)
    return {name: kt / c for name, c in cap.items()}


def check_floor(sigma2: dict[str, float], floor: dict[str, float]) -> None:
    """Raise unless each branch's variance, summed over the phases, reaches its kT/C."""
    for name, s2_min in floor.items():
        s2 = sigma2.get(name)
        if s2 is None or not s2 >= s2_min:
            raise NoiseError(f"{name}: variance {s2} V^2 over both phases is below kT/C of its plates, "
                             f"{s2_min:.4g} V^2 ({1e6 * np.sqrt(s2_min):.1f} uV rms): are devices silent?")


def main() -> int:
    run = Path(os.environ["SIGNOFF_DIR"])
    header, cells = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vdd, temp = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
    head = f".include {header}\n.include {cells}\n.include {ROOT / 'benches' / 'harness.spice'}"
    flat = st.flatten([cells, ROOT / "spice" / "biquad.spice", ROOT / "spice" / "beglif.spice"], "beglif")
    plates = model.plate_counts([cells, ROOT / "spice" / "biquad.spice"])
    try:
        plate_names = branch_plates(flat, plates)
    except NoiseError as e:
        raise SystemExit(f"noise: {e}") from None
    values = st.settled_values(run, head + "\n" + flat.spice(), flat, vdd)

    sigma2 = {name: 0.0 for name in CAPS}
    cap = {}
    worst_op = 0.0
    failures = []
    for phase, clk_level in zip(st.PHASES, (vdd, 0.0)):
        sub = run / f"noise_{phase}"
        sub.mkdir(exist_ok=True)
        log = run_ngspice(noise_deck(head, flat, values[phase], clk_level, plate_names), sub, "noise")
        try:
            worst_op = max(worst_op, st.op_check(read_raw(sub / "op.raw"), values[phase], f"noise {phase}"))
        except st.OpError as e:
            if e.error_v is None:
                raise SystemExit(f"noise: {e}") from None
            worst_op = max(worst_op, e.error_v)
            failures.append(str(e))
        try:
            s2 = printed(log, "s2")
            cap = printed(log, "c")
        except NoiseError as e:
            raise SystemExit(f"noise: {phase}: {e}") from None
        for name in CAPS:
            sigma2[name] += s2[name]
            print(f"{name}_{phase}_uvrms = {1e6 * np.sqrt(s2[name]):.3f}")

    floor = ktc(cap, temp)
    for name in CAPS:
        print(f"{name}_ktc_uvrms = {1e6 * np.sqrt(floor[name]):.3f}")
    print(f"op_error_mv = {worst_op * 1e3:.3f}")
    print(f"out_uvrms = {model.noise_uvrms(plates, sigma2):.3f}")
    try:
        check_floor(sigma2, floor)
    except NoiseError as e:
        failures.append(str(e))
    for msg in failures:
        print(f"noise: {msg}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
