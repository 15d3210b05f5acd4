"""The whole filter frozen in a clock phase, for the AC and noise benches (benches/stability.py,
benches/noise.py): the settling transient, every net held at its settled value, and the check that the
frozen .op reproduces the transient.

The filter, flattened, starts from rest (supplies and bias ramped in 2 us) and settles by a transient with
its input at VCM (30 clock cycles); every net of the filter is recorded late in phase 1 and late in phase 2.
The transient runs with rshunt = 10 GOhm and cshunt = 1 fF (as every top-level bench); the frozen decks do
not, since the holds set every net. In a frozen phase every net of the filter is held at its settled value
(bench only: `hold_lines`) and starts .op from it (.nodeset); .op must match the settled transient within
20 mV at every checked net (`op_check`). The psrr bench freezes its own record instead: `state_values` reads
the node voltages that ngspice's `wrnodev` writes where that run stops late in each phase.
"""
from __future__ import annotations

import re
from pathlib import Path

import numpy as np

from beglif import rig
from beglif.raw import read_raw, run_transient

# clock cycles to settle: after 30 us every filter net is within 0.66 mV of its value after 40 us at every
# corner (the summing nodes' common mode settles last; 1.7 mV after 25 us at ff_cold)
T_SETTLE = 30e-6
P1_LATE = 0.97e-6          # late in phase 1 (clk high from k+0.5 us to k+1.0 us)
P2_LATE = 1.47e-6          # late in phase 2
# Hold through 1 GOhm, not 1 TOhm. With 1 TOhm the frozen-phase .op finds no solution.
R_HOLD = "1e9"
OP_LIMIT_MV = 20.0
PHASES = ("p1", "p2")


def dut_nets(flat) -> list[str]:
    """Every net inside the filter and its two outputs (the other ports are driven by the bench)."""
    nets = {n for leaf in flat.leaves for n in leaf.nets} | {n for el in flat.elements for n in el.nets}
    return sorted(n for n in nets if n.startswith(flat.instance + ".") or n in ("voutp", "voutn"))


# Nets whose DC no path sets in a frozen phase: each OTA's outputs (its feedback is capacitive), the
# summing nodes and the switched plates that join them, the CMFB node and the refresh plates that join
# it. They are pinned at DC through 1e12 H to their settled values (0.04 Hz with their capacitance, an
# open circuit across the sweep), so that neither an OTA's DC gain nor the junction leakage of the off
# switches at 125 C (tens of pA, 51 mV through a 1 GOhm hold) moves them; every other net finds its own
# operating point and is checked against the transient. The biquad is xbq in beglif, the stages xbqa and
# xbqb in beglif4, whose stage A drives ap and an.
DC_OPEN = ("voutp", "voutn", "xdut.ap", "xdut.an")
DC_OPEN_PATTERN = re.compile(r"xdut\.xbq[ab]?\.(v1[pn]|s[12][pn]|k[1456]b[pn]|xota[12]\.(cmc|r[ab][pn]_t))$")


def dc_open(net: str) -> bool:
    return net in DC_OPEN or bool(DC_OPEN_PATTERN.match(net))


# The clock generator is frozen by construction: its inner nets (series-stack nodes that float between two
# off devices read 31 mV off the transient, set by leakage) are held like any other net but left out of the
# 20 mV check; its outputs, the phases, are checked.
UNCHECKED_PREFIX = "xdut.xclk."


def checked(net: str) -> bool:
    return not dc_open(net) and not net.startswith(UNCHECKED_PREFIX)


def settled_values(run: Path, head: str, flat, vdd: float, chip: str = "chip",
                   t_settle: float = T_SETTLE) -> dict[str, dict[str, float]]:
    """Transient with the clock running; every filter net late in phase 1 and late in phase 2 after t_settle.
    chip: the harness's part that holds the IP (chip: beglif, chip4: beglif4)."""
    return settled_at(run, head, flat, vdd, (t_settle,), chip)[t_settle]


def settled_at(run: Path, head: str, flat, vdd: float, times, chip: str = "chip"
               ) -> dict[float, dict[str, dict[str, float]]]:
    """One transient with the clock running to the last of times (s); for each time, every filter net late
    in phase 1 and late in phase 2 of the cycle that starts there: {time: {phase: {net: V}}}."""
    nets = dut_nets(flat)
    times = sorted(times)
    t_from, t_to = times[0] + P1_LATE, times[-1] + P2_LATE

    def deck(max_step: str) -> str:
        return f"""* stability: settling transient
{head}
.option {rig.TRAN_OPTIONS}
{rig.sources(chip=chip)}
.control
set num_threads=1
save {' '.join(f'v({n})' for n in nets)}
tran 5n {t_to + 0.02e-6} {t_from - 0.05e-6} {max_step} uic
write settle.raw
.endc
.end
"""
    _, step, notes = run_transient(deck, run, "settle")
    for note in notes:
        print(f"settle_note: {note}; the settled values come from the run with a {step} maximum step")
    raw = read_raw(run / "settle.raw")
    t = raw.time
    return {ts: {ph: {n: float(np.interp(ts + late, t, raw[n])) for n in nets}
                 for ph, late in (("p1", P1_LATE), ("p2", P2_LATE))}
            for ts in times}


def hold_lines(held: dict[str, float]) -> list[str]:
    """Each net of the filter held at its settled value: pinned at DC through 1e12 H where no DC path
    sets it, else through R_HOLD; the settled values are also the operating point's starting guess."""
    lines = []
    for k, (net, v) in enumerate(sorted(held.items())):
        if dc_open(net):
            lines.append(f"LH{k} {net} hold{k} 1e12\nVH{k} hold{k} 0 {v:.6f}")
        else:
            lines.append(f"RH{k} {net} hold{k} {R_HOLD}\nVH{k} hold{k} 0 {v:.6f}")
    lines += [f".nodeset v({net})={v:.6f}" for net, v in sorted(held.items())]
    return lines


class OpError(Exception):
    """The frozen-phase .op does not reproduce the settled transient (`error_v` set), or cannot be
    compared with it (`error_v` None)."""

    def __init__(self, message: str, error_v: float | None = None):
        super().__init__(message)
        self.error_v = error_v


def op_error(op, held: dict[str, float]) -> tuple[float, str]:
    """(largest |.op - settled value| in V, its net) over the checked nets (`checked`).

    `op` maps a net name to its .op vector (a Raw); a checked net missing from it or not finite raises."""
    free = {n: v for n, v in held.items() if checked(n)}
    if not free:
        raise OpError("no checked net in the settled values")
    missing = [n for n in free if n not in op]
    if missing:
        raise OpError(f"{len(missing)} checked nets missing from the .op, e.g. {missing[0]}")
    err = {n: abs(float(np.asarray(op[n]).real.ravel()[0]) - v) for n, v in free.items()}
    bad = [n for n, e in err.items() if not np.isfinite(e)]
    if bad:
        raise OpError(f".op or settled value of {bad[0]} is not finite")
    net = max(err, key=err.get)
    return err[net], net


def op_check(op, held: dict[str, float], where: str) -> float:
    """The .op error (V) of one frozen phase; raises OpError past OP_LIMIT_MV (design review R4)."""
    err, net = op_error(op, held)
    if err * 1e3 > OP_LIMIT_MV:
        raise OpError(f"{where}: .op differs from the settled transient by {err * 1e3:.1f} mV at {net} "
                      f"(limit {OP_LIMIT_MV:g} mV)", err)
    return err


def settle_drift(early: dict[str, dict[str, float]], late: dict[str, dict[str, float]]
                 ) -> tuple[float, str, str]:
    """(largest |late - early| in V, its phase, its net) over every net of both phases: how far the values
    settled at one time still move by a later one. Both maps are {phase: {net: V}} with the same phases
    and nets; a phase or net missing from either, or a value that is not finite, raises OpError."""
    if not early or set(early) != set(late):
        raise OpError(f"phases {sorted(early)} and {sorted(late)} differ or are none")
    worst = None
    for ph in sorted(early):
        a, b = early[ph], late[ph]
        if not a or set(a) != set(b):
            diff = sorted(set(a) ^ set(b))
            raise OpError(f"{ph}: the nets differ ({len(diff)}, e.g. {diff[0] if diff else 'none given'})")
        for n in sorted(a):
            d = abs(b[n] - a[n])
            if not np.isfinite(d):
                raise OpError(f"{ph}: {n} is not finite")
            if worst is None or d > worst[0]:
                worst = (d, ph, n)
    return worst


# ngspice's `wrnodev` file: a comment header with the time, then one `.ic v(NET) = VALUE` line a node
STATE_TIME = re.compile(r"^\* Recorded at simulation time: (\S+)$")
STATE_LINE = re.compile(r"^\.ic v\(([^()\s]+)\) = (\S+)$")


def state_values(text: str, nets: list[str], t_from: float, t_to: float) -> dict[str, float]:
    """Each of nets from a node-voltage file that ngspice's `wrnodev` wrote in a transient stopped in
    [t_from, t_to] (s). A time outside it, a line that is neither a comment nor `.ic v(NET) = VALUE`, a net
    given twice, a value that is not finite or one of nets missing fails (OpError)."""
    t, values = None, {}
    for k, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line:
            continue
        m = STATE_TIME.match(line)
        if m:
            if t is not None:
                raise OpError(f"state file: line {k}: a second time")
            try:
                t = float(m.group(1))
            except ValueError:
                raise OpError(f"state file: line {k} unread: {line[:60]}") from None
            continue
        if line.startswith("*"):
            continue
        m = STATE_LINE.match(line)
        try:
            net, value = m.group(1), float(m.group(2))
        except (AttributeError, ValueError):
            raise OpError(f"state file: line {k} unread: {line[:60]}") from None
        if net in values:
            raise OpError(f"state file: {net} given twice")
        if not np.isfinite(value):
            raise OpError(f"state file: {net} = {value}")
        values[net] = value
    if t is None:
        raise OpError("state file: no simulation time")
    if not t_from <= t <= t_to:
        raise OpError(f"state file: recorded at {t * 1e6:g} us, outside {t_from * 1e6:g} to "
                      f"{t_to * 1e6:g} us")
    missing = [n for n in nets if n not in values]
    if missing:
        raise OpError(f"state file: {len(missing)} nets missing, e.g. {missing[0]}")
    return {n: values[n] for n in nets}
