"""Each OTA's input-referred supply error, measured on the whole filter frozen in a clock phase, and the
ripple's phasor in a sampled record (for the common mode that the psrr run's record carries).

ngspice draws a seed's mismatch as it expands the netlist: each subcircuit in place, depth first, in the
order of its lines, each kit device taking its draws in turn (primitives draw nothing). The flat netlist
(beglif.netlist) keeps the kit devices in that order, and the frozen deck takes the bench's harness in the
psrr deck's order (the clock buffer, the filter, the ADC loads), so a seed draws the same values in both.
`draw_lines` prints every device's draws; `compare_draws` fails a frozen deck whose draws differ from the
psrr deck's.

In a frozen phase the switched capacitors neither load VCM nor carry the charge that sets each summing node's
and each output's common mode from one phase to the next: frozen, an OTA's pins barely move with the supply.
The OTA's error depends on that common mode through its mismatch as much as on the supply itself, so each
OTA's inputs and outputs are moved as in the psrr run (`ota_errors`): a source in series with the input
pair's gates moves the inputs' common mode, one in series with the CMFB sinks' gates the outputs'.
"""
from __future__ import annotations

import copy
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from beglif import frozen, measure, model, rig
from beglif import post as pl
from beglif.figures import FigureError, read_figures
from beglif.raw import RawError, read_raw


class SupplyError(Exception):
    """A frozen-phase supply measurement that cannot be made or read, or draws that differ."""


@dataclass(frozen=True)
class Ota:
    """An OTA of the biquad: its flat instance and the nets of its pins."""
    inst: str
    inp: str
    inn: str
    outp: str
    outn: str


# spice/biquad.spice: OTA2's outputs are crossed onto the ports
OTAS = {1: Ota("xdut.xbq.xota1", "xdut.xbq.s1p", "xdut.xbq.s1n", "xdut.xbq.v1p", "xdut.xbq.v1n"),
        2: Ota("xdut.xbq.xota2", "xdut.xbq.s2p", "xdut.xbq.s2n", "voutn", "voutp")}
VCM = "xdut.vcm"
RIPPLE_LINE = "BVDD vdd 0 V = {vdd} * v(ramp)"
F_RIPPLE = 10e3


def biquad_net(net: str) -> str:
    """A biquad net's name in the filter's flat netlist (spice/beglif.spice: its outputs are the filter's)."""
    return {"outp": "voutp", "outn": "voutn"}.get(net, f"xdut.xbq.{net}")


# ---------------------------------------------------------------- the frozen deck

def cut_gates(flat, ota: Ota) -> dict[str, list[str]]:
    """The devices whose gates the measurement drives, found by their nets (the extracted OTA renames and
    splits devices): the input pair's fingers on inp ('p': source and drain on tail and fn) and on inn ('n':
    tail and fp), and the CMFB sinks ('c': one diffusion on sn or sp, the other on the bulk)."""
    net = lambda n: f"{ota.inst}.{n}"  # noqa: E731
    found: dict[str, list[str]] = {"p": [], "n": [], "c": []}
    for m in flat.mos:
        if not m.name.startswith(ota.inst + "."):
            continue
        sd = {m.d, m.s}
        if sd == {net("tail"), net("fn")}:
            found["p"].append(m.name)
        elif sd == {net("tail"), net("fp")}:
            found["n"].append(m.name)
        elif sd & {net("sn"), net("sp")} and m.b in sd:
            found["c"].append(m.name)
    gates = {m.name: m.g for m in flat.mos}
    for tag, want in (("p", ota.inp), ("n", ota.inn), ("c", net("cmc"))):
        on = sorted({gates[d] for d in found[tag]})
        if on != [want]:
            raise SupplyError(f"{ota.inst}: gates of '{tag}' on {on or 'no device'}, expected {want}")
    return found


def brk(k: int, tag: str) -> str:
    """The net that OTA k's cut gates ('p', 'n' or 'c') move to."""
    return f"xdut.bk{k}{tag}"


def cut(flat):
    """A copy of the flat netlist with each OTA's pair and CMFB sinks on their own gate nets, and the
    sources that join each to the net it left (0 V; their AC drives the measurement)."""
    flat = copy.deepcopy(flat)
    leaves = {leaf.name: leaf for leaf in flat.leaves}
    sources = []
    for k, ota in OTAS.items():
        for tag, devices in cut_gates(flat, ota).items():
            ret = leaves[devices[0]].nets[1]
            for d in devices:
                leaves[d].nets[1] = brk(k, tag)
            sources.append(f"VK{k}{tag.upper()} {ret} {brk(k, tag)} dc 0 ac 0")
    return flat, sources


# Each run is one AC point: 's' 1 V on the IP's supply; 'dK' 1 V across OTA K's input gates; 'cK' 1 V on both
# of them; 'oK' 1 V on OTA K's CMFB sinks' gates.
RUNS = {"s": ["vrip acmag=1"]}
for _k in OTAS:
    RUNS[f"d{_k}"] = [f"vk{_k}p acmag=0.5", f"vk{_k}n acmag=0.5", f"vk{_k}n acphase=180"]
    RUNS[f"c{_k}"] = [f"vk{_k}p acmag=1", f"vk{_k}n acmag=1"]
    RUNS[f"o{_k}"] = [f"vk{_k}c acmag=1"]
QUIET = ["vrip acmag=0"] + [f"vk{k}{t} acmag=0" for k in OTAS for t in "pnc"] + [f"vk{k}n acphase=0" for k in OTAS]


def saved_nets() -> list[str]:
    nets = [VCM]
    for k, ota in OTAS.items():
        nets += [ota.outp, ota.outn, brk(k, "p"), brk(k, "n"), brk(k, "c")]
    return nets


def supply_deck(head: str, flat_cut, sources: list[str], held: dict[str, float], clk_level: float,
                draws: str) -> str:
    """The filter frozen in one phase (beglif.frozen: holds, .op from the settled values), its supply alone
    carrying the ripple source, and one AC point at the ripple's frequency for each of RUNS."""
    bench = rig.sources(clk_level=f"{clk_level:g}")
    if bench.count(RIPPLE_LINE) != 1:
        raise SupplyError(f"the bench does not hold '{RIPPLE_LINE}' once")
    bench = bench.replace(RIPPLE_LINE, RIPPLE_LINE + " + v(rip)\nVRIP rip 0 dc 0 ac 0")
    runs = []
    for name, alters in RUNS.items():
        runs += [f"alter {a}" for a in QUIET + alters]
        runs += [f"ac lin 1 {F_RIPPLE:g} {F_RIPPLE:g}", f"write ac_{name}.raw"]
    return f"""* psrr model: the filter frozen in a phase, each OTA's supply error
{head}
{flat_cut.spice()}
{bench}
{chr(10).join(sources)}
{chr(10).join(frozen.hold_lines(held))}
.control
set num_threads=1
{draws}
op
write op.raw all
save {' '.join(f'v({n})' for n in saved_nets())}
{chr(10).join(runs)}
.endc
.end
"""


def read_runs(folder: Path) -> dict[str, dict[str, complex]]:
    """Each run's saved nets (complex, at the ripple's frequency) from its raw file; missing or garbled
    raises."""
    out = {}
    for name in RUNS:
        try:
            raw = read_raw(folder / f"ac_{name}.raw")
        except (OSError, RawError) as e:
            raise SupplyError(f"run {name}: {e}") from None
        f = np.real(raw.scale)
        if len(f) != 1 or not abs(f[0] - F_RIPPLE) < 1e-6 * F_RIPPLE:
            raise SupplyError(f"run {name}: expected one point at {F_RIPPLE:g} Hz")
        out[name] = {}
        for net in saved_nets():
            if net not in raw:
                raise SupplyError(f"run {name}: {net} was not saved")
            x = complex(np.asarray(raw[net]).ravel()[0])
            if not np.isfinite(x):
                raise SupplyError(f"run {name}: {net} is not a number")
            out[name][net] = x
    return out


# ---------------------------------------------------------------- the OTAs' errors

def pins(run: dict[str, complex], k: int) -> dict[str, complex]:
    """OTA k in one run: differential output and input (at its gates), the inputs' and outputs' common
    mode, and its CMFB sinks' gate."""
    ota = OTAS[k]
    gp, gn = run[brk(k, "p")], run[brk(k, "n")]
    return {"od": run[ota.outp] - run[ota.outn], "id": gp - gn, "icm": (gp + gn) / 2,
            "ocm": (run[ota.outp] + run[ota.outn]) / 2, "sink": run[brk(k, "c")]}


def ota_errors(runs: dict[str, dict[str, complex]], target: dict[str, complex]) -> dict[int, complex]:
    """Each OTA's input-referred error per volt of supply, e = v_od / A - v_id (A = v_od / v_id with the gates
    driven apart), with its inputs' common mode at target['x1'], target['x2'] and its outputs' at
    target['o1'], target['o2'] (each per volt of supply).

    The runs are linear: the supply run plus a_j times each common-mode drive (cK, oK) is the filter with its
    supply rippled and those drives on. The four a_j put the four common modes on their targets."""
    for key in ("x1", "x2", "o1", "o2"):
        if not np.isfinite(complex(target.get(key, np.nan))):
            raise SupplyError(f"common-mode target {key} is missing or not a number")
    drives = [f"c{k}" for k in OTAS] + [f"o{k}" for k in OTAS]

    def cms(run):
        return np.array([pins(run, k)["icm"] for k in OTAS] + [pins(run, k)["ocm"] for k in OTAS])

    want = np.array([target[f"x{k}"] for k in OTAS] + [target[f"o{k}"] for k in OTAS])
    m = np.column_stack([cms(runs[d]) for d in drives])
    if not abs(np.linalg.det(m)) > 1e-6:
        raise SupplyError("the common-mode drives do not move the OTAs' pins")
    a = np.linalg.solve(m, want - cms(runs["s"]))
    errors = {}
    for k in OTAS:
        d = pins(runs[f"d{k}"], k)
        if not abs(d["id"]) > 0:
            raise SupplyError(f"OTA{k}: its gates did not move in run d{k}")
        gain = d["od"] / d["id"]
        total = {n: pins(runs["s"], k)[n] + sum(a[j] * pins(runs[drv], k)[n] for j, drv in enumerate(drives))
                 for n in ("od", "id")}
        errors[k] = complex(total["od"] / gain - total["id"])
    return errors


# ---------------------------------------------------------------- draws

def _draws(leaf) -> list[tuple[str, str]]:
    """(ngspice expression of one drawn parameter, its tag) for each draw of one kit device: a MOS's threshold
    (uV), width and length less the drawn size (nm); a cap_cmim plate's scale (ppm from 1)."""
    if leaf.model.startswith("sg13_") and leaf.model.endswith(("_nmos", "_pmos")):
        dev = f"@n.{leaf.name}.n{leaf.model}"
        w, l = leaf.params["w"], leaf.params["l"]
        return [(f"{dev}[delvto] * 1e6", "delvto_uv"), (f"({dev}[w] - {w:.12g}) * 1e9", "dw_nm"),
                (f"({dev}[l] - {l:.12g}) * 1e9", "dl_nm")]
    if leaf.model == "cap_cmim":
        return [(f"(@c.{leaf.name}.c1[scale] - 1) * 1e6", "scale_ppm")]
    return []


def draw_names(flat) -> list[str]:
    """NAME.TAG of every draw of the filter's kit devices (`_draws`), in netlist order."""
    return [f"{leaf.name}.{tag}" for leaf in flat.leaves for _, tag in _draws(leaf)]


def draw_lines(flat) -> str:
    """Control lines that print every draw of the filter's kit devices (`_draws`) as `draw NAME.TAG = VALUE`;
    ngspice draws as it reads the netlist, so no analysis is needed."""
    lines = []
    for k, leaf in enumerate(flat.leaves):
        for j, (expr, tag) in enumerate(_draws(leaf)):
            lines.append(f"let dr{k}_{j} = {expr}")
            lines.append(f'echo "draw {leaf.name}.{tag} = $&dr{k}_{j}"')
    return "\n".join(lines)


def read_draws(log: str, names) -> dict[str, float]:
    """Each named draw as a log printed it (`draw NAME = VALUE`, beglif.figures); one missing, printed twice
    or not a number raises."""
    names = list(names)
    if not names:
        raise SupplyError("no draw to read")
    try:
        found = read_figures(log, [f"draw {n}" for n in names], once=True)
    except FigureError as e:
        raise SupplyError(str(e)) from None
    return {n: found[f"draw {n}"] for n in names}


def compare_draws(frozen_deck: dict[str, float], psrr_deck: dict[str, float]) -> int:
    """The number of draws compared; raises unless both decks drew the same value for every device."""
    if frozen_deck.keys() != psrr_deck.keys():
        only = sorted(frozen_deck.keys() ^ psrr_deck.keys())
        raise SupplyError(f"the decks print other devices, e.g. {only[0]}")
    differ = [n for n in frozen_deck if frozen_deck[n] != psrr_deck[n]]
    if differ:
        n = differ[0]
        raise SupplyError(f"{len(differ)} of {len(frozen_deck)} draws differ from the psrr deck's, e.g. {n}: "
                          f"{frozen_deck[n]:g} against {psrr_deck[n]:g}")
    return len(frozen_deck)


def parse_only(deck: str, draws: str) -> str:
    """A deck with its .control section replaced by the draw lines: ngspice reads the netlist, draws the
    mismatch and quits before any analysis (with status 0: in batch mode a deck without one fails)."""
    start = deck.lower().find(".control")
    if start < 0:
        raise SupplyError("the deck has no .control section")
    return deck[:start] + f".control\nset num_threads=1\n{draws}\nquit 0\n.endc\n.end\n"


def branch_halves(flat, draws: dict[str, float], branches: dict[str, tuple[str, str]]) -> dict[str, tuple]:
    """Each biquad branch's two halves as sums of their plates' scale draws (every plate is one unit, so the
    sums stand for the capacitances): {name: (half p, half n)}. branches maps a name to its half p's (top
    plate, bottom plate) nets; half n mirrors them (beglif.model.BRANCHES)."""
    from beglif.model import mirror
    out = {}
    for name, (top, bot) in branches.items():
        sums = []
        for t, b in ((top, bot), (mirror(top), mirror(bot))):
            want = [biquad_net(t), biquad_net(b)]
            plates = [leaf.name for leaf in flat.leaves if leaf.model == "cap_cmim" and leaf.nets[:2] == want]
            if not plates:
                raise SupplyError(f"{name}: no plate between {want[0]} and {want[1]}")
            missing = [p for p in plates if f"{p}.scale_ppm" not in draws]
            if missing:
                raise SupplyError(f"{name}: no draw printed for {missing[0]}")
            sums.append(sum(1 + 1e-6 * draws[f"{p}.scale_ppm"] for p in plates))
        out[name] = tuple(sums)
    return out


# ---------------------------------------------------------------- the psrr run's common mode

def ripple_phasor(ts, x, poles) -> complex:
    """The phasor of the ripple's tone in samples x taken at the instants ts (one a clock period, of the
    continuous waveform Re(P exp(j 2 pi f t))), read beside the free ringing of `poles`
    (beglif.measure.tones_ringing)."""
    ts = np.asarray(ts, dtype=float)
    if len(ts) < 2 or not np.allclose(np.diff(ts), ts[1] - ts[0], rtol=0, atol=1e-10):
        raise SupplyError("the samples are not one a clock period")
    fs = 1 / (ts[1] - ts[0])
    tone = measure.tones_ringing(x, fs, [F_RIPPLE], poles).tones[0]
    return complex(tone.amplitude * np.exp(1j * (tone.phase - 2 * np.pi * F_RIPPLE * ts[0])))


# ---------------------------------------------------------------- the psrr run's output ripple

RIPPLE = 0.1                     # peak ripple on VDD in the psrr deck
READ_START = 35e-6               # 2.5 time constants of the filter's pole pair after the start-up
# One whole ripple period. Over half a period the tone's sine part and a drifting offset are nearly the same
# function, and a drift of a part in a thousand moved the reading by dB.
READ_SAMPLES = 100


def ripple_amplitude(ts, out, t_start: float, n_samples: int, drift: bool = True) -> float:
    """The output ripple (V peak) over n_samples of the ADC's samples from t_start, fitted with an offset and
    a linear drift beside the free ringing of the biquad's pole pair, so that the settling and drift of the
    offset stay out of it. A window that does not hold n_samples, or no ripple, raises."""
    rec = pl.window(ts, out, t_start, t_start + n_samples * pl.PERIOD)
    if len(rec) != n_samples:
        raise SupplyError(f"expected {n_samples} samples from {t_start * 1e6:g} us, found {len(rec)}")
    a = measure.tones_ringing(rec, pl.FS, [F_RIPPLE], model.design_biquad().poles(), drift=drift).tones[0].amplitude
    if not a > 0:
        raise SupplyError("no ripple at the output")
    return a
