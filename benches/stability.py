"""Beglif stability bench (command): phase margin of every OTA loop, with the switches frozen per phase.

    python3 -m benches.stability [TOP]      TOP: beglif (default) or beglif4, the fourth-order cascade

Method (design review R4):
1. The whole filter, flattened, settles from rest by a transient with its input at VCM, and every net of the
   filter is recorded late in phase 1 and late in phase 2 (beglif.frozen).
2. For each phase the clock input is held (high: phase 1, low: phase 2), so the clock generator holds its
   switches, the ADC's switch included (phs), as in that phase. Every net of the filter is held at its
   settled value and starts .op from it; the bench fails unless .op matches the settled transient within
   20 mV at every checked net (beglif.frozen: hold_lines, op_check).
3. Each loop is broken by Tian's method (a 0 V source in series and a current injection at the break,
   two AC runs): the differential loop of each OTA at its input pair's gates, driven differentially;
   the common-mode loop of each OTA at the gates of its CMFB-controlled sinks (net cmc). Devices are
   found by their nets (`loop_devices`), since the extracted OTA renames them and splits them into fingers.
   Tv = -v(return)/v(amplifier side) with the voltage injected, Ti = -i(return)/i(amplifier side) with the
   current injected, T = (Tv Ti - 1)/(Tv + Ti + 2). Phase margin: 180 deg + arg T, the worst over every
   unity crossing of |T| (`phase_margin`).

Figures, p1 and p2 being the clock's phases (clk high, clk low): for beglif, pm_ota1_p1_deg ... pm_ota2_p2_deg
(differential), pm_cm1_deg, pm_cm2_deg (worse phase); for beglif4, pm_a1_p1_deg ... pm_b2_p2_deg (stage A,
stage B; OTA1, OTA2), pm_cm_a1_deg ... pm_cm_b2_deg; for both, op_error_mv and the unity-gain frequencies of
the worst crossings. A loop that is not a working negative-feedback loop reads 0 deg, with a
`stability_fail:` line that says why. Exits non-zero when a simulation fails or the operating-point check
fails.
"""
from __future__ import annotations

import copy
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from beglif import rig
from beglif.frozen import PHASES, T_SETTLE, OpError, hold_lines, op_check, settled_values
from beglif.netlist import Element, flatten
from beglif.raw import read_raw, run_ngspice

ROOT = Path(__file__).resolve().parents[1]
# The AC sweep of each injection: 25 points a decade read a one- or two-pole margin within 0.1 deg.
AC_START, AC_STOP, AC_PER_DECADE = 10e3, 2e9, 25
# Accept a loop only if arg T lies within +-90 deg at the sweep start (see `phase_margin`).
START_PHASE_DEG = 90.0

# name: (OTA instance, kind: dm the differential loop, cm the common-mode loop)
LOOPS = {
    "ota1": ("xdut.xbq.xota1", "dm"),
    "ota2": ("xdut.xbq.xota2", "dm"),
    "cm1": ("xdut.xbq.xota1", "cm"),
    "cm2": ("xdut.xbq.xota2", "cm"),
}
LOOPS4 = {
    "a1": ("xdut.xbqa.xota1", "dm"),
    "a2": ("xdut.xbqa.xota2", "dm"),
    "b1": ("xdut.xbqb.xota1", "dm"),
    "b2": ("xdut.xbqb.xota2", "dm"),
    "cm_a1": ("xdut.xbqa.xota1", "cm"),
    "cm_a2": ("xdut.xbqa.xota2", "cm"),
    "cm_b1": ("xdut.xbqb.xota1", "cm"),
    "cm_b2": ("xdut.xbqb.xota2", "cm"),
}


@dataclass(frozen=True)
class Top:
    """An IP the bench serves: its files under spice/ above the cells, the harness part that holds it, its
    loops, and the time it settles for before it is frozen."""
    files: tuple[str, ...]
    chip: str
    loops: dict
    t_settle: float = T_SETTLE


TOPS = {
    "beglif": Top(("biquad.spice", "beglif.spice"), "chip", LOOPS),
    "beglif4": Top(("biquad4a.spice", "biquad4b.spice", "beglif4.spice"), "chip4", LOOPS4),
}


def loop_devices(flat, ota: str, kind: str) -> list[tuple[str, int, str]]:
    """(device, sign, tag) for each gate that a loop breaks at, found by the OTA's internal nets:
    the input pair's fingers (source and drain on tail and fn: tag p; tail and fp: tag n) for the
    differential loop, the CMFB-controlled sinks (one of source and drain on sn or sp, the other on
    the bulk) for the common-mode loop, whatever net their gates sit on."""
    net = lambda n: f"{ota}.{n}"  # noqa: E731
    found = []
    for m in flat.mos:
        if not m.name.startswith(ota + "."):
            continue
        sd = {m.d, m.s}
        if kind == "dm" and sd == {net("tail"), net("fn")}:
            found.append((m.name, +1, "p"))
        elif kind == "dm" and sd == {net("tail"), net("fp")}:
            found.append((m.name, -1, "n"))
        elif kind == "cm" and sd & {net("sn"), net("sp")} and m.b in sd:
            found.append((m.name, +1, "c"))
    if kind == "dm":
        whole = {tag for _, _, tag in found} == {"p", "n"}
    else:
        sides = {side for name, _, _ in found for m in flat.mos if m.name == name
                 for side in ("sn", "sp") if net(side) in (m.d, m.s)}
        whole = sides == {"sn", "sp"}
    if not whole:
        raise SystemExit(f"stability: the {'input pair' if kind == 'dm' else 'CMFB sinks'} of {ota} "
                         f"are not in the netlist (found {sorted(n for n, _, _ in found)})")
    return found


def broken(flat, loop: str, loops: dict = LOOPS):
    """A copy of the flat netlist with the loop's amplifier-side gates moved to break nets.

    loops: the top's loops (LOOPS: beglif, LOOPS4: beglif4). Returns the copy and a list of (return net,
    amplifier net, sign) for each break point."""
    ota, kind = loops[loop]
    cuts = loop_devices(flat, ota, kind)
    flat = copy.deepcopy(flat)
    points = {}
    leaves = {lf.name: lf for lf in flat.leaves}
    for name, sign, tag in cuts:
        leaf = leaves[name]
        ret = leaf.nets[1]
        if tag in points and points[tag][0] != ret:
            raise SystemExit(f"stability: the gates broken together for {loop} sit on {points[tag][0]} and {ret}")
        amp = f"{flat.instance}.brk{tag}"
        leaf.nets[1] = amp
        points[tag] = (ret, amp, sign)
    return flat, list(points.values())


def cm_gate_fault(flat, loop: str, loops: dict = LOOPS) -> str | None:
    """Why a common-mode loop of loops cannot regulate by construction: its sinks' gates are not on the CMFB
    node, or no device's gate is. None for a sound loop (and for the differential loops)."""
    ota, kind = loops[loop]
    if kind != "cm":
        return None
    cmc = f"{ota}.cmc"
    sinks = {name for name, _, _ in loop_devices(flat, ota, "cm")}
    off = sorted(f"{m.name} on {m.g}" for m in flat.mos if m.name in sinks and m.g != cmc)
    if off:
        return f"the CMFB sinks' gates are not on the CMFB node {cmc}: {'; '.join(off)}"
    if not any(m.g == cmc for m in flat.mos):
        return f"no device's gate sits on the CMFB node {cmc}"
    return None


def loop_deck(head: str, flat, points, held: dict[str, float], vdd: float, clk_level: float,
              inject: str, chip: str = "chip") -> str:
    """One AC deck: frozen phase, holds, Tian's voltage ('v') or current ('i') injection; chip: the
    harness part that holds the IP."""
    flat = copy.deepcopy(flat)
    for k, (ret, amp, sign) in enumerate(points):
        vac = f"ac {sign}" if inject == "v" else ""
        iac = f"ac {sign}" if inject == "i" else ""
        flat.elements.append(Element(f"v.brk{k}", f"vbrk{k}", [ret, amp], f"dc 0 {vac}".strip()))
        flat.elements.append(Element(f"i.brk{k}", f"ibrk{k}", ["0", amp], f"dc 0 {iac}".strip()))
    holds = hold_lines(held)
    saves = " ".join(f"v({r}) v({a}) v.xdut.vbrk{k}#branch" for k, (r, a, _) in enumerate(points))
    return f"""* stability: frozen phase, loop injection {inject}
{head}
{flat.spice()}
{rig.sources(clk_level=f'{clk_level:g}', chip=chip)}
{chr(10).join(holds)}
.control
set num_threads=1
op
write op.raw all
save {saves}
ac dec {AC_PER_DECADE} {AC_START:g} {AC_STOP:g}
write ac_{inject}.raw
.endc
.end
"""


def loop_gain(raw_v, raw_i, points) -> np.ndarray:
    """T from the two injections (Tian): differential when there are two break points."""
    def diff(raw, key):
        vals = [sign * raw[key(k, r, a)] for k, (r, a, sign) in enumerate(points)]
        return sum(vals)
    ret_v = diff(raw_v, lambda k, r, a: r)
    amp_v = diff(raw_v, lambda k, r, a: a)
    iy = diff(raw_i, lambda k, r, a: f"i(v.xdut.vbrk{k})")       # through the source, return -> amplifier
    inj = sum(abs(s) for *_, s in points)                          # the injected current, same sense
    ix = iy + inj
    tv = -ret_v / amp_v
    ti = -iy / ix
    return (tv * ti - 1) / (tv + ti + 2)


class LoopError(ValueError):
    """A loop gain whose phase margin cannot be read: wrong sign, no unity crossing, or out of range."""


def phase_margin(f: np.ndarray, t: np.ndarray) -> tuple[float, float]:
    """(phase margin in degrees, unity-gain frequency): the worst over every crossing of |T| through 1.

    T is the loop gain as `loop_gain` returns it: for negative feedback it is real and positive below the
    loop's poles. At the sweep start arg T must lie within +-90 deg and |T| must exceed 1: one pole below
    the start moves a loop of the right sign at most to -90 deg and one of the wrong sign (arg T = 180
    deg) at most to +90 deg, so the window takes the first and rejects the second. The phase is unwrapped
    from there; at each crossing (falling or rising) the margin is 180 deg + arg T, interpolated in
    log f. Raises LoopError for a loop outside the window, one with no crossing, or a margin outside
    0 to 180 deg.
    """
    f = np.asarray(f, dtype=float)
    t = np.asarray(t, dtype=complex)
    if f.ndim != 1 or f.shape != t.shape or len(f) < 2:
        raise LoopError(f"frequency and loop gain must be two equal 1-D arrays, got {f.shape} and {t.shape}")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(t))) or np.any(np.diff(f) <= 0) or f[0] <= 0:
        raise LoopError("the sweep is not finite and rising, or the loop gain is not finite")
    mag = np.abs(t)
    if np.any(mag == 0):
        raise LoopError("|T| is zero at some frequency")
    ph = np.degrees(np.unwrap(np.angle(t)))
    if not abs(ph[0]) < START_PHASE_DEG:
        raise LoopError(f"arg T = {ph[0]:.1f} deg at {f[0]:.4g} Hz: not negative feedback "
                        f"(accepted within +-{START_PHASE_DEG:g} deg)")
    if not mag[0] > 1:
        raise LoopError(f"|T| = {mag[0]:.3g} at the sweep start {f[0]:.4g} Hz: no loop gain to lose")
    lm, lf = np.log(mag), np.log(f)
    above = lm >= 0
    ks = np.nonzero(above[:-1] != above[1:])[0]
    if len(ks) == 0:
        raise LoopError(f"|T| never falls through 1 up to {f[-1]:.4g} Hz")
    crossings = []
    for k in ks:
        x = lm[k] / (lm[k] - lm[k + 1])
        fc = float(np.exp(lf[k] + x * (lf[k + 1] - lf[k])))
        margin = 180.0 + float(ph[k] + x * (ph[k + 1] - ph[k]))
        if not 0.0 < margin < 180.0:
            raise LoopError(f"phase margin {margin:.1f} deg at the unity crossing {fc:.4g} Hz "
                            "is outside 0 to 180 deg")
        crossings.append((margin, fc))
    return min(crossings)


def worse_phase(margins: dict[str, tuple[float, float]]) -> tuple[str, float, float]:
    """(phase, margin, unity-gain frequency) of the phase with the lower margin; ties go to the first."""
    if not margins:
        raise LoopError("no phase to compare")
    phase = min(margins, key=lambda ph: margins[ph][0])
    return phase, *margins[phase]


def main(argv: list[str]) -> int:
    if len(argv) > 1 or (argv and argv[0] not in TOPS):
        print(f"stability: usage: python3 -m benches.stability [{' | '.join(TOPS)}]", file=sys.stderr)
        return 2
    top = argv[0] if argv else "beglif"
    ip = TOPS[top]
    run = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "dev" / "stability"))
    run.mkdir(parents=True, exist_ok=True)
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        print("stability: SIGNOFF_HEADER and SIGNOFF_NETLIST must be set", file=sys.stderr)
        return 2
    vdd = float(os.environ["SIGNOFF_VDD"])
    head = f".include {header}\n.include {netlist}"
    flat = flatten([netlist, *(ROOT / "spice" / f for f in ip.files)], top)
    # every loop's break points, before the settling run: a missing or garbled OTA stops the bench here
    cuts = {loop: broken(flat, loop, ip.loops) for loop in ip.loops}

    # the settling run uses the same flat netlist as the loop runs
    head_flat = head + "\n" + flat.spice()
    values = settled_values(run, head_flat, flat, vdd, chip=ip.chip, t_settle=ip.t_settle)

    worst_op = 0.0
    failed = False
    pm, broken_loops = {}, {}
    for phase, clk_level in zip(PHASES, (vdd, 0.0)):
        held = values[phase]
        for loop in ip.loops:
            fault = cm_gate_fault(flat, loop, ip.loops)
            if fault:
                broken_loops[(phase, loop)] = fault
                continue
            cut, points = cuts[loop]
            raws = {}
            for inject in ("v", "i"):
                sub = run / f"{phase}_{loop}_{inject}"
                sub.mkdir(exist_ok=True)
                run_ngspice(loop_deck(head, cut, points, held, vdd, clk_level, inject, ip.chip), sub, "ac")
                raws[inject] = read_raw(sub / f"ac_{inject}.raw")
                try:
                    worst_op = max(worst_op, op_check(read_raw(sub / "op.raw"), held, f"{phase} {loop}"))
                except OpError as e:
                    print(f"stability: {e}", file=sys.stderr)
                    if e.error_v is None:
                        return 1
                    worst_op = max(worst_op, e.error_v)
                    failed = True
            f = np.real(raws["v"].scale)
            t = loop_gain(raws["v"], raws["i"], points)
            try:
                pm[(phase, loop)] = phase_margin(f, t)
            except LoopError as e:
                broken_loops[(phase, loop)] = str(e)

    # A loop that is not a working negative-feedback loop (wrong sign, no gain, no unity crossing, a
    # margin outside 0 to 180 deg, or sinks off the CMFB node) has no margin: its figure is printed as
    # 0 deg, which fails its row, with the reason beside it. The simulations themselves ran.
    for (phase, loop), why in broken_loops.items():
        pm[(phase, loop)] = (0.0, float("nan"))
        print(f"stability_fail: {phase} {loop}: {why}")
        print(f"stability: {phase} {loop}: {why}", file=sys.stderr)

    print(f"op_error_mv = {worst_op * 1e3:.3f}")
    for loop in (lp for lp, (_, kind) in ip.loops.items() if kind == "dm"):
        for phase in PHASES:
            m, fc = pm[(phase, loop)]
            print(f"pm_{loop}_{phase}_deg = {m:.2f}")
            if np.isfinite(fc):
                print(f"ugf_{loop}_{phase}_mhz = {fc / 1e6:.3f}")
    for cm in (lp for lp, (_, kind) in ip.loops.items() if kind == "cm"):
        _, m, _ = worse_phase({phase: pm[(phase, cm)] for phase in PHASES})
        print(f"pm_{cm}_deg = {m:.2f}")
        for phase in PHASES:
            if np.isfinite(pm[(phase, cm)][1]):
                print(f"ugf_{cm}_{phase}_mhz = {pm[(phase, cm)][1] / 1e6:.3f}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
