"""Beglif OTA supply error under mismatch, device by device (`make ota-mismatch`, outside CI).

The supply reaches the filter's differential output through the OTAs' mismatch. For each device of the OTA
(the CMFB's switches left out: frozen, they only conduct) and each of its two kinds of draw in the kit's
law, a threshold shift and a length shift, benches/ota_mismatch.sp is run with that device alone shifted,
and the change of the OTA's input-referred supply error e is scaled to one sigma of the draw:

    s_k = |e(shifted) - e(nominal)| / step * sigma_k,        sigma_e = sqrt(sum s_k^2)

A threshold shift is a source in series with the device's gate (1 mV; the kit's wrapper fixes delvto);
a length shift is the instance's l plus 3 nm. Sigmas from the kit's mismatch files (sg13g2_hv_*_delvto_mm
over sqrt(W L), dl_mm absolute). The current-factor draw (factuo) is left out: the wrapper gives no handle
on it. The table gives each device's share at each corner of the project and the total; OTA1's e reaches
the output about twice, so 20 log10(2 sigma_e) is the supply rejection at one sigma from this path alone.

    python3 -m benches.ota_mismatch [--out build/ota_mismatch] [--record doc/ota_mismatch.md] [--ota FILE]
"""
from __future__ import annotations

import argparse
import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from beglif import provenance
from beglif.figures import FigureError, read_figures
from beglif.raw import RawError, SimError, read_raw, run_ngspice

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "ota_mismatch.sp"
KIT_MODELS = "ihp-sg13g2/libs.tech/ngspice/models"
VT_STEP = 1e-3
DL_STEP = 3e-9
SWITCH_GATES = {"p1", "p1b", "p2", "p2b"}
# the project's corners: MOS process, passives, temperature, supply
CORNERS = {"tt": ("tt", "typ", 27, 3.3), "ss_hot": ("ss", "wcs", 125, 3.0),
           "ss_cold": ("ss", "wcs", -40, 3.0), "ff_cold": ("ff", "bcs", -40, 3.6)}


class MismatchError(Exception):
    """A netlist, kit file or log that this script cannot read."""


@dataclass(frozen=True)
class Device:
    name: str
    kind: str              # "n" or "p"
    gate: str
    w: float               # um
    l: float               # um
    line: int              # index of its line in the OTA's file


def devices(ota: str) -> list[Device]:
    """The OTA's MOS instances, the CMFB's switches (gates on a clock phase) left out."""
    out = []
    for i, line in enumerate(ota.splitlines()):
        m = re.match(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+sg13_hv_([np])mos\b(.*)$", line, re.I)
        if not m:
            continue
        w = re.search(r"\bw=([0-9.]+)u\b", m.group(7))
        l = re.search(r"\bl=([0-9.]+)u\b", m.group(7))
        if not w or not l:
            raise MismatchError(f"no w=..u and l=..u on {m.group(1)}")
        if re.search(r"\bm=", m.group(7)):
            raise MismatchError(f"{m.group(1)} has m=: the law's area is per instance")
        if m.group(3) in SWITCH_GATES:
            continue
        out.append(Device(m.group(1), m.group(6), m.group(3), float(w.group(1)), float(l.group(1)), i))
    if not out:
        raise MismatchError("no MOS instance in the OTA")
    return out


def shifted(ota: str, dev: Device, kind: str) -> str:
    """The OTA's text with one device shifted: 'vt' a series gate source of VT_STEP lowering its gate
    (a threshold VT_STEP higher for an NMOS), 'dl' its length DL_STEP longer."""
    lines = ota.splitlines()
    words = lines[dev.line].split()
    if kind == "vt":
        words[2] = f"{dev.gate}_shift"
        lines[dev.line] = " ".join(words) + f"\nVSHIFT {dev.gate}_shift {dev.gate} dc {-VT_STEP:g}"
    elif kind == "dl":
        lines[dev.line] = re.sub(r"\bl=[0-9.]+u\b", f"l={(dev.l * 1e-6 + DL_STEP) * 1e6:.6g}u", lines[dev.line])
    else:
        raise MismatchError(f"no shift '{kind}'")
    return "\n".join(lines) + "\n"


def kit_law(models: Path) -> dict[str, float]:
    """delvto_mm and dl_mm of each type from the kit's mismatch files, once the law is the one read here."""
    params = (models / "sg13g2_moshv_mismatch.lib").read_text()
    law = (models / "sg13g2_moshv_mod_mismatch.lib").read_text().replace(" ", "")
    out = {}
    for t in ("nmos", "pmos"):
        if f"delvto='agauss(0,sg13g2_hv_{t}_delvto_mm/sqrt(m*l*w*1e12)" not in law:
            raise MismatchError(f"the kit's {t} threshold draw is not delvto_mm / sqrt(m l w)")
        for p in ("delvto_mm", "dl_mm"):
            m = re.search(rf"^\.param\s+sg13g2_hv_{t}_{p}\s*=\s*([0-9.eE+-]+)", params, re.M)
            if not m:
                raise MismatchError(f"no sg13g2_hv_{t}_{p} in the kit's mismatch parameters")
            out[f"{t[0]}_{p}"] = float(m.group(1))
    return out


def sigmas(dev: Device, law: dict[str, float]) -> dict[str, float]:
    return {"vt": law[f"{dev.kind}_delvto_mm"] / math.sqrt(dev.w * dev.l), "dl": law[f"{dev.kind}_dl_mm"]}


def share(e_shift: complex, e_nom: complex, step: float, sigma: float) -> float:
    """One draw's share of the supply error at one sigma, V/V."""
    return abs(e_shift - e_nom) / step * sigma


def total(shares) -> float:
    return math.sqrt(sum(s * s for s in shares))


def error_of(log: str) -> complex:
    try:
        f = read_figures(log, ["e_re", "e_im"])
    except FigureError as err:
        raise MismatchError(f"the deck: {err}") from None
    return complex(f["e_re"], f["e_im"])


def nodesets(op_raw: Path) -> str:
    """.nodeset lines for every node of the nominal run's operating point: a shifted run starts from it
    (at ff_cold a 1 mV shift on a cascode's gate found no operating point from the deck's own start)."""
    try:
        op = read_raw(op_raw)
    except RawError as e:
        raise MismatchError(f"the nominal operating point: {e}") from None
    nodes = [n for n, t in zip(op.names, op.types) if t == "voltage" and n.startswith("v(")]
    if not nodes:
        raise MismatchError(f"no node voltage in {op_raw}")
    return "".join(f".nodeset {n}={float(op.data[n].real[0]):.6g}\n" for n in nodes)


def deck(ota: str, corner: str, models: Path, kcm: float, start: str = "") -> str:
    process, passives, temp, vdd = CORNERS[corner]
    text = DECK.read_text().replace("$ROOT", str(ROOT))
    title, _, body = text.partition("\n")
    return (f"{title}\n.lib {models}/cornerMOShv.lib mos_{process}\n.lib {models}/cornerRES.lib res_{passives}\n"
            f".lib {models}/cornerCAP.lib cap_{passives}\n.temp {temp:g}\n.param vdd={vdd:g}\n"
            f".param kcm={kcm:g}\n{ota}\n{start}{body.replace('.param kcm=0.72', '')}")


def run_corner(corner: str, ota: str, models: Path, out: Path, kcm: float) -> tuple[list, float]:
    law = kit_law(models)
    devs = devices(ota)
    folder = out / corner
    e = {"nominal": error_of(run_ngspice(deck(ota, corner, models, kcm), folder / "nominal", "ota_mismatch"))}
    start = nodesets(folder / "nominal" / "op.raw")
    jobs = [(f"{d.name}_{k}", d, k) for d in devs for k in ("vt", "dl")]

    def run(job):
        name, d, k = job
        return error_of(run_ngspice(deck(shifted(ota, d, k), corner, models, kcm, start), folder / name,
                                    "ota_mismatch"))

    with ThreadPoolExecutor(max_workers=2) as pool:          # at most 2 ngspice at a time
        e.update(zip([j[0] for j in jobs], pool.map(run, jobs)))
    rows = []
    for d in devs:
        s = sigmas(d, law)
        rows.append((d, s["vt"], share(e[f"{d.name}_vt"], e["nominal"], VT_STEP, s["vt"]),
                     share(e[f"{d.name}_dl"], e["nominal"], DL_STEP, s["dl"])))
    return rows, total(x for r in rows for x in r[2:])


def main(argv: list[str]) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--out", default=str(ROOT / "build" / "ota_mismatch"))
    ap.add_argument("--record", default=None, help="also write the table here (doc/ota_mismatch.md)")
    ap.add_argument("--kcm", type=float, default=0.72, help="input common mode, V per V of supply")
    ap.add_argument("--ota", default=str(ROOT / "spice" / "ota.spice"), help="the OTA's netlist (another design)")
    args = ap.parse_args(argv)
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        print("ota_mismatch: PDK_ROOT is not set", file=sys.stderr)
        return 1
    models = Path(pdk) / KIT_MODELS
    ota = Path(args.ota).read_text()
    parts = []
    try:
        for corner in CORNERS:
            rows, sig = run_corner(corner, ota, models, Path(args.out), args.kcm)
            lines = [f"### {corner}\n", "| device | W/L, um | sigma Vt, mV | threshold, uV/V | length, uV/V |",
                     "|---|---|---|---|---|"]
            lines += [f"| {d.name} | {d.w:g}/{d.l:g} | {svt * 1e3:.2f} | {a * 1e6:.1f} | {b * 1e6:.1f} |"
                      for d, svt, a, b in rows]
            lines.append(f"\nTotal at one sigma: {sig * 1e6:.1f} uV/V; OTA1's share of the supply rejection "
                         f"from this path alone at one sigma, 20 log10(2 sigma): {-20 * math.log10(2 * sig):.1f} dB.\n")
            parts.append("\n".join(lines))
    except (MismatchError, SimError, OSError) as e:
        print(f"ota_mismatch: {e}", file=sys.stderr)
        return 1
    text = (f"# OTA supply error under mismatch, device by device\n\nGenerated by `python3 -m benches.ota_mismatch"
            f"{' --record ' + args.record if args.record else ''}` on {provenance.commit_and_date(ROOT)}: "
            f"{Path(args.ota).resolve().relative_to(ROOT) if Path(args.ota).resolve().is_relative_to(ROOT) else args.ota} (schematic) and its bias, input common mode at {args.kcm:g} V per V of supply, "
            f"10 kHz. Each figure is one device's draw at one sigma of the kit's law, its share of the OTA's "
            f"input-referred supply error; the current-factor draw is left out.\n\n" + "\n".join(parts))
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    (out / "table.md").write_text(text)
    if args.record:
        Path(args.record).write_text(text)
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
