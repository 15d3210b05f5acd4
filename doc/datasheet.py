"""Beglif datasheet generator (`make datasheet`): doc/datasheet.md and its plots, from one sign-off run of
the filter and the model.

    python3 -m doc.datasheet [--run build/signoff/beglif] [--run4 build/signoff/beglif4] [--name "what run"]

Reads, from the run folder of `signoff run signoff/beglif.toml` (or `make check`): spec/values.csv (every
row at every corner and sample), and beside the model and noise benches' runs, model.json and noise.json
(the model's parameters at each corner, written by benches/model.py and benches/noise.py). Limits and
row texts come from signoff/beglif.limits.toml and signoff/beglif.toml. The model (beglif.model) then gives
the full response, the alias rejection, the error budget and the noise density. The cascade's section reads
the same from the run folder of `signoff run signoff/beglif4.toml` (rows from signoff/beglif4.limits.toml,
model.json of benches/model4.py, noise.json of benches/noise.py). Writes doc/datasheet.md,
doc/plots/response_corners.png, noise_density.png, psrr.png and cascade_response.png. A missing input
fails; nothing is filled in.
"""
from __future__ import annotations

import argparse
import csv
import datetime
import json
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

from beglif import model
from beglif.stress import AgeingParams

ROOT = Path(__file__).resolve().parent.parent

import matplotlib  # noqa: E402
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
CORNER_TEXT = {"tt": "tt, 3.3 V, 27 C", "ss_hot": "ss, 3.0 V, 125 C", "ss_cold": "ss, 3.0 V, -40 C",
               "ff_cold": "ff, 3.6 V, -40 C"}
FC, FS = 20e3, model.FS
BUTTERWORTH_20K_DB = -3.0103
PLOT_DPI = 80

# The results table states its netlist source once, above it (transistors: OTA extracted, other blocks
# schematic). A row from another source says so beside its bench.
MODEL_ROWS = {"noise"}


def row_source(name: str) -> str:
    """The netlist source of one row where it differs from the table's, or ''."""
    if name in MODEL_ROWS or name.startswith("model"):
        return "**model**"
    if name.startswith("clk_"):
        return "clock generator alone, schematic"
    return ""


class DatasheetError(Exception):
    """An input the datasheet needs is missing or garbled."""


def read_values(path: Path) -> dict[str, dict[str, float]]:
    """spec/values.csv: {row: {where: value}}; where is a corner, or 'corner sample N'."""
    if not path.is_file():
        raise DatasheetError(f"{path} is missing: run `make check` or `signoff run signoff/beglif.toml` first")
    out: dict[str, dict[str, float]] = {}
    with open(path, newline="") as fh:
        reader = csv.DictReader(fh)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise DatasheetError(f"{path}: expected the columns row, where, value")
        for rec in reader:
            try:
                out.setdefault(rec["row"], {})[rec["where"]] = float(rec["value"])
            except (TypeError, ValueError):
                raise DatasheetError(f"{path}: {rec} has no number") from None
    if not out:
        raise DatasheetError(f"{path} holds no rows")
    return out


def read_rows(files=("beglif.limits.toml", "beglif.toml")) -> list[dict]:
    """Every [[spec]] row of the given files of signoff/ (the locked limits and the project's configuration),
    in their order."""
    rows = []
    for name in files:
        with open(ROOT / "signoff" / name, "rb") as fh:
            rows += tomllib.load(fh).get("spec", [])
    return rows


def read_json(run: Path, bench: str, corner: str, name: str) -> dict:
    path = run / "spec" / bench / corner / name
    try:
        return json.loads(path.read_text())
    except (OSError, ValueError) as e:
        raise DatasheetError(f"{path}: {e}") from None


def filters(m: dict, f) -> model.Filter:
    """The model filter of one corner (model.json), the prefilter as its pole, at the frequencies f."""
    return model.Filter(model.Biquad(**m["plates"]), prefilter_mag=model.prefilter(f, m["prefilter_pole_hz"]),
                        r_source=m["r_source_ohm"], c_unit=m["c_unit_f"], prefilter_pole=m["prefilter_pole_hz"],
                        a0=10 ** (m["a0_db"] / 20), gbw=m["gbw_hz"])


def budget(m: dict) -> dict[str, tuple[float, float, float]]:
    """Each source's share (dB) of the DC gain, the 20 kHz gain error and the 100 kHz gain, at one corner."""
    plates = model.Biquad(**m["plates"])
    f = np.array([1.0, FC, 100e3])
    filt = filters(m, f)
    design = plates.gain_db(f)
    shares = {
        "H(z) of the plate counts": (float(design[0]), float(design[1] - BUTTERWORTH_20K_DB), float(design[2])),
        "prefilter": tuple(float(x) for x in 20 * np.log10(model.prefilter(f, m["prefilter_pole_hz"]))),
        "input loading": (20 * np.log10(filt.loading),) * 3,
        "finite OTA gain": (20 * np.log10(filt.finite_gain),) * 3,
        "OTA settling": (20 * np.log10(filt.settling),) * 3,
    }
    total = filt.gain_db(f)
    shares["model (sum)"] = (float(total[0]), float(total[1] - BUTTERWORTH_20K_DB), float(total[2]))
    spread = [3 * model.mismatch_sigma_db(filters(m, x), x, m["sigma_unit"]) for x in f]
    shares["capacitor mismatch, 3 sigma (+-)"] = tuple(spread)
    return shares


def fmt(x: float, digits: int = 3) -> str:
    if x == 0:
        return "0"
    if abs(x) < 10 ** -digits:
        return f"{x:.1e}"
    return f"{x:.{digits}f}"


def results_table(values, rows) -> str:
    lines = ["| row | limit | " + " | ".join(CORNERS) + " | worst margin | bench |",
             "|---|---|" + "---|" * len(CORNERS) + "---|---|"]
    for r in rows:
        got = values.get(r["name"])
        if got is None:
            lines.append(f"| {r['name']} | | " + " | ".join("not run" for _ in CORNERS) + " | | |")
            continue
        lim = []
        if "min" in r:
            lim.append(f">= {r['min']:g}")
        if "max" in r:
            lim.append(f"<= {r['max']:g}")
        limit = " and ".join(lim) + f" {r.get('unit', '')}" + (" (stretch)" if r.get("stretch") else "")
        cells, margins = [], []
        for c in CORNERS:
            here = [v for w, v in got.items() if w == c or w.startswith(c + " sample")]
            cells.append(" / ".join(f"{v:.4g}" for v in here))
            for v in here:
                if "min" in r:
                    margins.append(v - r["min"])
                if "max" in r:
                    margins.append(r["max"] - v)
        margin = f"{min(margins):.4g}" if margins else ""
        bench = r.get("figure", "").split(".")[0]
        src = row_source(r["name"])
        lines.append(f"| {r['name']}: {r.get('about', '')} | {limit} | " + " | ".join(cells)
                     + f" | {margin} | {bench}" + (f", {src}" if src else "") + " |")
    return "\n".join(lines)


BUDGET_FIGURES = (  # (title, row whose transistor value it is, offset of the target, limit text)
    ("DC gain", "dc_gain", 0.0, "0 +- 0.2 dB"),
    ("gain at 20 kHz, less the Butterworth -3.01 dB", "gain_20k", BUTTERWORTH_20K_DB, "-3.0 +- 0.5 dB"),
    ("gain at 100 kHz", "stopband", 0.0, "at most -25 dB"),
)


def budget_table(models: dict, values) -> str:
    budgets = {c: budget(models[c]) for c in CORNERS}
    out = []
    for k, (title, row, offset, limit) in enumerate(BUDGET_FIGURES):
        lines = [f"**{title}** (row {row}: {limit}), dB", "",
                 "| source | " + " | ".join(CORNERS) + " |", "|---|" + "---|" * len(CORNERS)]
        for name in budgets[CORNERS[0]]:
            lines.append(f"| {name} | " + " | ".join(fmt(budgets[c][name][k], 4) for c in CORNERS) + " |")
        tran = {c: values[row][c] - offset for c in CORNERS}
        lines.append("| transistors (response bench) | " + " | ".join(fmt(tran[c], 4) for c in CORNERS) + " |")
        lines.append("| transistors - model: the record's reading, the switches' charge and resistance | "
                     + " | ".join(fmt(tran[c] - budgets[c]["model (sum)"][k], 4) for c in CORNERS) + " |")
        if row == "gain_20k" and "aged_drift" in values:
            lines.append("| ageing, ten years (ageing bench; ss_hot only) | "
                         + " | ".join(fmt(values["aged_drift"].get(c, float("nan")), 6)
                                      if c in values["aged_drift"] else "" for c in CORNERS) + " |")
        out.append("\n".join(lines))
    return "\n\n".join(out)


def supply_table(supplies: dict) -> str:
    lines = ["| corner, seed | transistors (psrr bench), dB | model, dB | OTAs' share, dB | capacitors' share, dB | "
             "OTA1, OTA2 error at the input, uV/V (phase 1 / phase 2) |",
             "|---|---|---|---|---|---|"]
    for (c, k), sup in sorted(supplies.items(), key=lambda x: (CORNERS.index(x[0][0]), x[0][1])):
        try:
            parts = {name: complex(*sup["parts"][name]) for name in ("ota1", "ota2", "capacitors")}
            e = {name: abs(complex(*sup["errors"][name])) for name in ("e1_p1", "e1_p2", "e2_p1", "e2_p2")}
            row = (f"| {c}, {k} | {sup['psrr_db']:.1f} | {sup['psrr_model_db']:.1f} | "
                   f"{-20 * np.log10(abs(parts['ota1'] + parts['ota2'])):.1f} | "
                   f"{-20 * np.log10(abs(parts['capacitors'])):.1f} | "
                   f"{1e6 * e['e1_p1']:.0f} / {1e6 * e['e1_p2']:.0f}, {1e6 * e['e2_p1']:.0f} / {1e6 * e['e2_p2']:.0f} |")
        except (KeyError, TypeError, ValueError, ZeroDivisionError) as err:
            raise DatasheetError(f"psrr {c} sample {k}: supply.json lacks or garbles {err}") from None
        lines.append(row)
    return "\n".join(lines)


def currents_table(models: dict, values) -> str:
    """Each block's supply current (design review R8): the OTA and bias from the model bench's OTA deck,
    the clock generator from its own bench (row clk_current)."""
    lines = ["| block, uA | budget | " + " | ".join(CORNERS) + " |", "|---|---|" + "---|" * len(CORNERS),
             "| each OTA (OTA1, OTA2 alike) | 230, 270 | "
             + " | ".join(f"{models[c]['i_ota_ua']:.0f}" for c in CORNERS) + " |",
             "| bias block with its VCM divider | 50 | "
             + " | ".join(f"{models[c]['i_bias_ua']:.0f}" for c in CORNERS) + " |",
             "| clock generator | 30 | " + " | ".join(f"{values['clk_current'][c]:.1f}" for c in CORNERS) + " |"]
    return "\n".join(lines)


def noise_table(noises: dict) -> str:
    names = ("integrator1", "integrator2", "ota2_hold", "ota1_flicker", "ota2_flicker", "total")
    text = {"integrator1": "sampled into OTA1 (C1, C6: switches, source, OTA1 coherently)",
            "integrator2": "sampled into OTA2 (C5, C4: switches, OTA2 coherently, OTA1's output)",
            "ota2_hold": "OTA2's output as the ADC samples it, less what C6 takes back",
            "ota1_flicker": "OTA1's 1/f noise (a slow offset, twice at the output)",
            "ota2_flicker": "OTA2's 1/f noise (corrected by the loop at low frequencies)",
            "total": "total (limit 150 uV)"}
    lines = ["| part, uV rms 10 Hz - 100 kHz | " + " | ".join(CORNERS) + " |", "|---|" + "---|" * len(CORNERS)]
    for n in names:
        lines.append(f"| {text[n]} | " + " | ".join(f"{noises[c]['parts_uvrms'][n]:.1f}" for c in CORNERS) + " |")
    lines.append("| OTA input-referred white noise, nV/rtHz | "
                 + " | ".join(f"{1e9 * np.sqrt(noises[c]['ota_white_v2hz']):.2f}" for c in CORNERS) + " |")
    lines.append("| OTA 1/f corner, kHz | "
                 + " | ".join(f"{noises[c]['ota_kf_v2'] / noises[c]['ota_white_v2hz'] / 1e3:.0f}" for c in CORNERS)
                 + " |")
    return "\n".join(lines)


def plot_response(models, values, path: Path, name: str) -> None:
    f = np.logspace(1, np.log10(500e3), 500)
    fig, ax = plt.subplots(figsize=(6.4, 3.6))
    for c in CORNERS:
        ax.semilogx(f, filters(models[c], f).gain_db(f), lw=1, label=f"model, {c}")
    for c in CORNERS:
        ax.plot([10.0, FC, 100e3], [values["dc_gain"][c], values["gain_20k"][c], values["stopband"][c]], "k.", ms=5)
    ax.plot([], [], "k.", label="transistors (response bench), each corner")
    ax.axhspan(-3.5, -2.5, xmin=0, xmax=1, color="g", alpha=0.08)
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("gain (dB)")
    ax.set_ylim(-45, 3)
    ax.grid(alpha=0.3, which="both")
    ax.legend(fontsize=7)
    ax.set_title(f"Beglif response, model over corners; {name}", fontsize=7)
    fig.tight_layout()
    fig.savefig(path, dpi=PLOT_DPI)
    plt.close(fig)


def plot_noise(models, noises, path: Path, name: str) -> None:
    f = np.logspace(1, 5, 400)
    fig, ax = plt.subplots(figsize=(6.4, 3.6))
    for c in CORNERS:
        n = noises[c]
        sampled = model.SampledNoise(**n["sampled_v2"])
        dens = model.noise_density(model.Biquad(**models[c]["plates"]), sampled, f,
                                   flicker=(n["ota_kf_v2"], n["ota_kf_v2"]))
        ax.loglog(f, 1e9 * np.sqrt(sum(dens.values())), lw=1, label=f"{c}: {n['parts_uvrms']['total']:.0f} uV rms")
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("output noise (nV/rtHz, differential)")
    ax.grid(alpha=0.3, which="both")
    ax.legend(fontsize=7)
    ax.set_title(f"Beglif output noise density, model (estimate from .noise); {name}", fontsize=7)
    fig.tight_layout()
    fig.savefig(path, dpi=PLOT_DPI)
    plt.close(fig)


def plot_psrr(values, supplies, path: Path, name: str) -> None:
    fig, ax = plt.subplots(figsize=(6.4, 3.0))
    got = values["psrr"]
    for k, c in enumerate(CORNERS):
        pts = [v for w, v in sorted(got.items()) if w.startswith(c + " sample")]
        ax.plot([k - 0.05] * len(pts), pts, "ko", ms=4, label="transistors" if k == 0 else None)
        mod = [s["psrr_model_db"] for (cc, _), s in supplies.items() if cc == c]
        ax.plot([k + 0.05] * len(mod), mod, "bs", ms=4, mfc="none", label="model" if k == 0 else None)
    ax.axhline(45, color="r", lw=1, label="row: 45 dB")
    ax.axhline(60, color="g", lw=1, ls="--", label="stretch: 60 dB")
    ax.set_xticks(range(len(CORNERS)), CORNERS)
    ax.set_ylabel("supply rejection (dB)")
    ax.legend(fontsize=7)
    ax.grid(alpha=0.3)
    ax.set_title(f"Beglif supply rejection, 100 mV 10 kHz on VDD, two mismatch seeds; {name}", fontsize=7)
    fig.tight_layout()
    fig.savefig(path, dpi=PLOT_DPI)
    plt.close(fig)


def default_name() -> str:
    def git(*args):
        return subprocess.run(["git", *args], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    commit = git("rev-parse", "--short", "HEAD") or "unknown"
    dirty = " with changes in the working tree" if git("status", "--porcelain", "--untracked-files=no") else ""
    return f"signoff run of commit {commit}{dirty}, {datetime.date.today().isoformat()}"


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--run", default=str(ROOT / "build" / "signoff" / "beglif"))
    ap.add_argument("--run4", default=str(ROOT / "build" / "signoff" / "beglif4"))
    ap.add_argument("--name", default="", help="the run that made the figures (default: git HEAD and today)")
    ap.add_argument("--short", default="", help="the run in a few words, for the plots' titles (default: --name)")
    ap.add_argument("--out", default=str(ROOT / "doc" / "datasheet.md"))
    ap.add_argument("--plots", default=str(ROOT / "doc" / "plots"))
    args = ap.parse_args(argv)
    run, name = Path(args.run), args.name or default_name()
    short = args.short or name
    try:
        values = read_values(run / "spec" / "values.csv")
        rows = read_rows()
        models = {c: read_json(run, "model", c, "model.json") for c in CORNERS}
        noises = {c: read_json(run, "noise", c, "noise.json") for c in CORNERS}
        supplies = {(c, k): read_json(run, "psrr", f"{c}_sample_{k}", "supply.json")
                    for c in CORNERS for k in (1, 2)}
        for need in ("dc_gain", "gain_20k", "stopband", "psrr", "noise", "clk_current"):
            missing = [c for c in CORNERS if not any(w.startswith(c) for w in values.get(need, {}))]
            if missing:
                raise DatasheetError(f"row {need} has no value at {missing}")
        run4 = Path(args.run4)
        values4 = read_values(run4 / "spec" / "values.csv")
        rows4 = read_rows(("beglif4.limits.toml",))
        models4 = {c: read_json(run4, "model", c, "model.json") for c in CORNERS}
        noises4 = {c: read_json(run4, "noise", c, "noise.json") for c in CORNERS}
        for need in ("dc_gain", "gain_20k", "stopband", "power"):
            if "tt" not in values4.get(need, {}):
                raise DatasheetError(f"beglif4: row {need} has no value at tt")
        text = render(values, rows, models, noises, supplies, name)
        text += cascade_section(values4, rows4, models4, noises4)
        text += design_notes()
    except DatasheetError as e:
        print(f"datasheet: {e}", file=sys.stderr)
        return 1
    plots = Path(args.plots)
    plots.mkdir(parents=True, exist_ok=True)
    plot_response(models, values, plots / "response_corners.png", short)
    plot_noise(models, noises, plots / "noise_density.png", short)
    plot_psrr(values, supplies, plots / "psrr.png", short)
    plot_cascade(models4, values4, plots / "cascade_response.png", short)
    Path(args.out).write_text(text)
    print(f"datasheet: wrote {args.out} and four plots in {plots} from {run} and {run4}")
    return 0


def render(values, rows, models, noises, supplies, name) -> str:
    alias = " | ".join(f"{float(filters(models[c], FS - FC).gain_db(FC)):.1f}" for c in CORNERS)
    near = " | ".join(f"{float(filters(models[c], FS - 1e3).gain_db(1e3)):.1f}" for c in CORNERS)
    pole = " | ".join(f"{models[c]['prefilter_pole_hz'] / 1e3:.0f}" for c in CORNERS)
    return TEMPLATE.format(
        name=name, results=results_table(values, rows), budget=budget_table(models, values),
        noise=noise_table(noises), supply=supply_table(supplies), currents=currents_table(models, values),
        law=AgeingParams(), dvth_mv=1e3 * AgeingParams().dvth_max,
        alias=alias, near=near, pole=pole, corners=" | ".join(CORNERS),
        corner_rows="\n".join(f"| {c} | {CORNER_TEXT[c]} |" for c in CORNERS),
        dashes="---|" * len(CORNERS))


# ---------------------------------------------------------------- the fourth-order cascade

def cascade_filter(m: dict, f) -> model.CascadeFilter:
    """The cascade's model at one corner (model.json of benches/model4.py), the prefilter as its pole."""
    try:
        stages = model.Cascade(model.Biquad(**m["plates_a"]), model.Biquad(**m["plates_b"]))
        return model.CascadeFilter(stages, prefilter_mag=model.prefilter(f, m["prefilter_pole_hz"]),
                                   r_source=m["r_source_ohm"], c_unit=m["c_unit_f"],
                                   prefilter_pole=m["prefilter_pole_hz"], a0=10 ** (m["a0_db"] / 20),
                                   gbw=m["gbw_hz"])
    except (KeyError, TypeError, model.ModelError) as e:
        raise DatasheetError(f"beglif4 model.json lacks or garbles {e}") from None


def cascade_plates(m: dict) -> tuple[model.Biquad, model.Biquad]:
    try:
        return model.Biquad(**m["plates_a"]), model.Biquad(**m["plates_b"])
    except (KeyError, TypeError) as e:
        raise DatasheetError(f"beglif4 model.json lacks or garbles {e}") from None


def plot_cascade(models4, values4, path: Path, name: str) -> None:
    f = np.logspace(1, np.log10(500e3), 500)
    fig, ax = plt.subplots(figsize=(6.4, 3.6))
    for c in CORNERS:
        ax.semilogx(f, cascade_filter(models4[c], f).gain_db(f), lw=1, label=f"model, {c}")
    ax.plot([10.0, FC, 100e3], [values4["dc_gain"]["tt"], values4["gain_20k"]["tt"], values4["stopband"]["tt"]],
            "k.", ms=6, label="transistors, tt (step, tone20k, tone100k)")
    ax.axhspan(-3.5, -2.5, color="g", alpha=0.08)
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("gain (dB)")
    ax.set_ylim(-90, 3)
    ax.grid(alpha=0.3, which="both")
    ax.legend(fontsize=7)
    ax.set_title(f"Beglif4 response, model over corners; {name}", fontsize=7)
    fig.tight_layout()
    fig.savefig(path, dpi=PLOT_DPI)
    plt.close(fig)


def cascade_area_um2(m: dict) -> tuple[int, float]:
    """(unit plates of both half circuits, their area in um^2) from the stages' plate counts and one plate's
    drawn size (the netlists' cap_cmim w and l)."""
    w, l = model.unit_plate([ROOT / "spice" / "tgate.spice", ROOT / "spice" / "ota.spice",
                             ROOT / "spice" / "biquad4a.spice"], top="biquad4a")
    plates = 2 * sum(sum(m[k].values()) for k in ("plates_a", "plates_b"))
    return plates, plates * w * l * 1e12


CASCADE_NOISE = (
    ("a_", "stage A's parts, through stage B"),
    ("b_", "stage B's own parts"),
)


def cascade_noise_table(noises4: dict) -> str:
    lines = ["| part, uV rms 10 Hz - 100 kHz | " + " | ".join(CORNERS) + " |", "|---|" + "---|" * len(CORNERS)]
    try:
        for prefix, text in CASCADE_NOISE:
            cells = []
            for c in CORNERS:
                parts = noises4[c]["parts_uvrms"]
                cells.append(f"{np.sqrt(sum(v ** 2 for k, v in parts.items() if k.startswith(prefix))):.1f}")
            lines.append(f"| {text} | " + " | ".join(cells) + " |")
        lines.append("| total | " + " | ".join(f"{noises4[c]['parts_uvrms']['total']:.1f}" for c in CORNERS) + " |")
    except (KeyError, TypeError) as e:
        raise DatasheetError(f"beglif4 noise.json lacks or garbles {e}") from None
    return "\n".join(lines)


def cascade_section(values4, rows4, models4, noises4) -> str:
    for c in CORNERS:
        cascade_filter(models4[c], FC)
    m = models4["tt"]
    a, b = cascade_plates(m)
    stage_rows = []
    for label, st, phases in (("A", a, "swapped: integrates K1, K6 in phase 1"),
                              ("B", b, "standard: integrates K1, K6 in phase 2")):
        p = st.poles()[0]
        s = np.log(p) * FS
        f0, q = abs(s) / (2 * np.pi), abs(s) / (-2 * s.real)
        stage_rows.append(f"| {label} | {st.CA} | {st.CB} | {st.C1} | {st.C6} | {st.C5} | {st.C4} | "
                          f"{f0 / 1e3:.2f} | {q:.4f} | {phases} |")
    plates, area = cascade_area_um2(m)
    f = np.array([1.0, 10e3, FC, 100e3])
    ideal = model.Cascade(a, b).gain_db(f)
    return CASCADE_TEMPLATE.format(
        stages="\n".join(stage_rows), results=results_table(values4, rows4),
        noise=cascade_noise_table(noises4), power=values4["power"]["tt"], plates=plates, area=area,
        area_mm2=area / 1e6, ideal=" | ".join(f"{x:.2f}" for x in ideal))


CASCADE_TEMPLATE = """
## Beglif4, the fourth-order cascade

Beglif4 gives a fourth-order Butterworth response at the same 20 kHz corner, for a system that needs more
than the second-order filter's 28 dB at 100 kHz. It has the pins, supply, clock, bias and load of beglif,
and is built of the same leaf blocks: the prefilter, two biquads of beglif's form with their own plate
counts, one clock generator and one bias block. Stage A integrates on the swapped phases, so that stage B
samples A's output while A holds it. Stage B runs on the standard phases, so it holds during `phs` and
the ADC samples a settled output, as in beglif.

| stage | CA | CB | C1 | C6 | C5 | C4 | pole f0, kHz | pole Q | phases |
|---|---|---|---|---|---|---|---|---|---|
{stages}

Each stage's pole is read as s = fs ln z (calc). Each lies within 0.5 % in f0 and Q of the bilinear
Butterworth pole of its stage, Q 0.5412 and 1.3066 prewarped at 20 kHz (`tests/test_cascade.py`).
The plate counts alone give, at DC, 10 kHz, 20 kHz and 100 kHz: {ideal} dB (calc). Stage A's OTA1 output
peaks at 1.25 times the input (at DC), and stage B's at 0.97 times near 15.8 kHz, so each integrator
stays within VCM +- 0.5 V at 1 Vpp (calc). `spice/stages.py` writes both stage files from their plate counts.

### Results

These rows are the project's own, in `signoff/beglif4.limits.toml`; the specification gives the cascade
none. The model and stability rows are held at every corner. The transistor function is held at tt, each
figure on its own record of about 100 cycles, read from 50 us beside both pole pairs' ringing. The
cascade's full transistor rows at every corner are in [the cascade's corner record](cascade.md)
(`make cascade-corners`). The netlist is transistors, with the four OTAs extracted and every other block
schematic, except where the bench column says model or clock generator alone.

{results}

The cascade draws {power:.2f} mW at tt (row power).

### Response

![cascade response over corners](plots/cascade_response.png)

The lines are the model's full response at each corner: the two stages with stage A's input loading,
each stage's finite gain and settling, and each stage's hold onto its load. The points are the
transistors' at tt.

### Noise

These figures are model, an estimate from `.noise` on the cascade frozen in each phase, as for beglif.
Stage A's parts reach the output through stage B's transfer.

{noise}

### Capacitor area

The two stages hold {plates} unit plates in both half circuits, {area:,.0f} um2 of MIM ({area_mm2:.3f} mm2,
plates alone, without wiring or spacing).
"""


def design_notes() -> str:
    """The section "Design notes": the derivations behind the sizes of spice/ota.spice and the equations of
    beglif.model, which point here by the titles of its parts. Its figures do not come from the run."""
    return """
## Design notes

These notes give the reasons behind a few sizes of the OTA and the derivations behind the model's
equations. Each figure says whether it comes from a calculation (calc), the model or a simulation of the
schematic, and what made it. They do not come from the run that the results above come from.

### Input pair length

In the filter the input common mode of OTA1 moves with the supply, because the sensor's common mode is
quiet and C1 and C6 are referenced to VCM = VDD/2. The pair's source follows the input common mode, and
its threshold moves with its source by body effect, by an amount that depends on L. A length draw between
the two halves therefore turns the supply's ripple into a differential error at the OTA's input.

`make ota-mismatch` shifts one device of the OTA at a time by one sigma of the kit's law, with the input
common mode moving 0.72 V per volt of supply (schematic, the OTA alone). The pair's length draw gives
200 uV/V a half at L = 0.7u, 34 at 1.4u and 15 at 2u. L = 1.4u removes most of that error at half the
area of 2u. The record [OTA supply error under mismatch, device by device](ota_mismatch.md) gives each
device's share at today's sizes and every corner.

### Tail cascode

Without a cascode the tail current moves with the input common mode and with the supply, and the pair's
gm moves with it. The mismatch of the CMFB sinks and the fold sources is referred to the input through gm
ratios, so their share of the supply error then moves with the supply too: 70 and 22 uV/V at one sigma
without the cascode, 17 and 8 with it (`make ota-mismatch`, schematic). The tail and its cascode keep
VDS - VDSAT at 0.12 to 0.13 V at ss_cold, as the sinks do (schematic).

### Common-mode feedback

Each sense capacitor Cs (250 fF) joins an output to cmc, whose load is the sinks' gates, about 130 fF
(an estimate). At about twice that load the divider from the outputs to cmc keeps most of the common-mode loop's gain.

Each refresh capacitor Cr (152 fF) holds vcm - vcmfb in one phase and stands across its output and cmc in
the other, so the common mode is refreshed every half period. The loop settles where
v(out) - v(cmc) = vcm - vcmfb on every Cs. The output common mode is then vcm when the sinks need exactly
vcmfb, which the bias block sets as their gate voltage at their nominal current. With Cr/Cs = 0.6 and half
the cmc gate load counted beside each Cs, the common-mode error falls to about 0.67 of itself each half
period (calc).

### Input loading

Each leg's source resistance R = Rs + Rpre drives the prefilter node, whose capacitance to AC ground is
c_pre in a half circuit. In phase 1 (T1, half a period) the input branch c_branch, reset to VCM in phase 2,
shares its charge with c_pre and then charges through R with tau1 = R (c_pre + c_branch). In phase 2 the
node recovers alone with tau2 = R c_pre. The branch keeps the node's value at the end of phase 1. In the
periodic steady state it samples L times a slow input:

    L = 1 - a1 (1 - r) / (1 - a1 a2 r),   a1 = exp(-T1 / tau1),   a2 = exp(-T2 / tau2),
    r = c_pre / (c_pre + c_branch)

With tau far above the period, L tends to 1 - fs c_branch R, the average droop. With R = 4 kOhm,
c_pre = 50 pF and c_branch = 1 pF (tau2 = 0.2 us) the loss is 0.43 of the average droop (calc). The
clock's 5 to 25 ns of non-overlap shorten T1 and move L by 0.4e-4 to 2.2e-4 there, under 0.002 dB (calc).

### Finite gain and settling

The model's gain is |H(z)| |P(f)| L (1 - eps_A) (1 - eps_s). |P(f)| is the prefilter's transfer from the
source: a block simulation's value at the figure's frequency, or one real pole. L is the input loading
above, with c_pre = 1 / (2 pi R pole) from the prefilter's pole with the source.

eps_A = [(1 + K1 + K6) + (1 + K4 + K5)] / A0 is the first-order charge-transfer error of the two
integrators at an OTA DC gain A0, about 4e-4 at 76 dB (calc). eps_s is the error that linear settling
leaves in each transfer phase, exp(-2 pi GBW beta t), summed over the two integrators, with
beta = 1 / (1 + K1 + K6) for OTA1 and 1 / (1 + K4 + K5) for OTA2, and t the phase less its non-overlap.

### Noise of the phase ends

Each integrator's island, its summing node and the plates joined to it, keeps its charge while its
switches are open. Its state, the OTA's output less its summing node, then moves only by the charge that
the switched plates bring at each phase end. That charge acts as a voltage on the integrating capacitor.
With v_k the differential voltage on plate k (top less bottom plate, half p less half n) and
D = (1 + K4) z^2 + (K5 K6 - K4 - 2) z + 1:

- nA = (C1 v1 + C6 v6) / CA enters OTA1 at the end of phases 1 and 2, as K1 Vin does. It reaches the
  output through K5 z / D.
- nB = (C5 v5 + C4 v4) / CB enters OTA2 as K5 V1 does, and reaches the output through (z - 1) / D.
- The ADC reads the output in phase 2 as the state plus d, what OTA2's output carries then (transfer 1).
  In phase 2 C6 samples that same output, so nA2 and d are correlated: nA2 = rho d + r, with
  rho = cov(nA2, d) / var(d). d then reaches the output through 1 + rho K5 z / D, which is about 0 at low
  frequencies, because C6 takes d back and the loop corrects it.

Each white sample with a bandwidth far above fs is independent of the next, so its one-sided density is
2 s2 / fs for a variance s2.

An OTA's 1/f noise changes little over a clock period. It acts as a slow input offset E of that OTA, the
same at both phase ends, and the same charge equations give its transfer to the output Y:

- OTA1: Y / E1 = K5 z (z + K1 + K6 - 1) / D, which is (K1 + K6) / K6 = 2 at DC.
- OTA2: Y / E2 = -(z - 1) ((1 + K4 + K5) z - 1) / D, which is 0 at DC, since the outer loop corrects it.

The OTAs' own noise reaches the sampled variances through nA, nB and d, coherently. Only its 1/f part is
added apart, from the OTA's input-referred density. Above 1 kHz that part is also in the sampled variances,
folded as if white, so it is counted twice there and the total is an upper bound.

### Supply paths

The supply reaches the differential output only through mismatch. A 10 kHz ripple changes little over a
clock period, so each path acts as a slow charge at the phase ends. Every ripple is a phasor of the
continuous waveform, per volt of the supply's. The output Y is read at the end of phase 2, so a sample at
the end of phase 1, half a period earlier, carries z^(-1/2).

Each OTA's mismatch turns the ripple on its supply, bias lines and pins' common mode into a differential
error e at its input, per volt of supply. The psrr bench measures it on the filter frozen in each phase.
The error differs between the phases, since the OTA's load, feedback and pins differ, so each phase's
error enters at its own phase end. With e at the end of phase 1 (a) and of phase 2 (b) of a period, the
charge equations give:

| OTA, phase end | Y / E | |
|---|---|---|
| OTA1 a, holds | K5 z (z - 1) / D | V1 steps by the change of e1 in the hold |
| OTA1 b, integrates | K5 (K1 + K6) z / D | |
| OTA2 a, integrates | -K5 z (z - 1) / D | |
| OTA2 b, holds | -(z - 1) ((1 + K4) z - 1) / D | the output steps by it as the ADC reads |

Each OTA's two transfers sum to its transfer for a slow offset (Noise of the phase ends), which holds for
an error alike at both phase ends. Only the integrating phase's error reaches the output at DC.

The capacitors' mismatch meets the common mode that the ripple brings to their plates: VCM, each OTA's
inputs x and outputs o, and the filter's input u. With D_k = (C_k of half p - C_k of half n) / C_k, the
charge equations of each half leave a charge into OTA1 at the end of phase 2, which enters as an input
sample does (transfer K1 K5 z / D):

    X = D1 (x1 - vcm_b - vcm_a + u_a) + (C6/C1) D6 (x1 - o2) + (CA/C1) DA (1 - 1/z) (x1 - o1)

and one into OTA2 at the end of phase 1, which enters as V1 does (transfer K5 z (z - 1) / D):

    W = -[D5 (x2 - o1) + (C4/C5) D4 (x2 - o2) + (CB/C5) DB (1 - 1/z) (x2 - o2)]

C1 samples VCM less the input and gives VCM less the summing node. A quiet input therefore leaves D1 and
D6 against about half the ripple on VCM, which gives -76 dB at one sigma of the plates' draws with the VCM
ripple of the section Supply rejection (calc).
"""


TEMPLATE = """<!-- Written by doc/datasheet.py (`make datasheet`) from one sign-off run. Edit the generator, not this file. -->
# Beglif datasheet

## The IP

Beglif is a fully differential switched-capacitor low-pass filter for IHP SG13G2. It has a second-order
Butterworth response with a 20 kHz corner and is clocked at 1 MHz. It runs at 3.0 to 3.6 V and -40 to 125 C.
You place it ahead of a sensor ADC that samples 2 pF a side. Capacitor ratios and the clock set its response,
and the response holds after ten years of modelled ageing.

```
 vin+ -Rs-+--Rpre 3k-+--------------+   +-----------+        +-----------+
          |          = Cpre (diff)  +-->| K1 ->OTA1 |--V1--->| K5 ->OTA2 |--+-- vout+ --> ADC, 2 pF
 vin- -Rs-+--Rpre 3k-+--------------+   |   CA      |<--K6---|  CB  K4   |  +-- vout- --> ADC, 2 pF
                      prefilter         +-----------+        +-----------+
 clk ----> clkgen --> p1 p1d p2 p2d and complements --> every switch; phs (ADC sampling phase)
 iref ---> bias ----> vbp vbpc vbnc vbn vcmfb, vcm = VDD/2
```

The biquad's transfer is H(z) = K1 K5 z / [(1 + K4) z^2 + (K5 K6 - K4 - 2) z + 1], with K1 = K6 = 4/45 and
K4 = K5 = 4/21 set by whole 0.25 pF plates. OTA1 integrates K1 and K6 in phase 2, and OTA2 integrates K5
and K4 in phase 1. At fs = 1 MHz the plate counts alone give 0 dB at DC, -0.23 dB at 10 kHz, -2.99 dB at
20 kHz and -27.8 dB at 100 kHz (calc).

## Pins

| pin | direction | what |
|---|---|---|
| vinp, vinn | in | differential input, common mode at VDD/2, from a source of about 1 kOhm a side |
| voutp, voutn | out | differential output, common mode at VDD/2; read it at the end of phs |
| clk | in | 0/VDD logic clock, 1 MHz, 50 % duty |
| phs | out | the phase in which the output is held; drive the ADC's sampling switches with it |
| iref | in | bias current: sink 10 uA out of the pin |
| vdd, vss | supply | 3.0 to 3.6 V |

## Operating conditions

| condition | value |
|---|---|
| supply | 3.0 to 3.6 V |
| temperature | -40 to 125 C |
| clock | 1 MHz, 0/VDD, 2 ns edges |
| input | 1 Vpp differential full scale (2 Vpp headroom, doc/thd_2vpp.md) |
| load | 2 pF a side through the ADC's sampling switch, closed during phs |

Every result below is given at four corners:

| corner | process, supply, temperature |
|---|---|
{corner_rows}

## Results

Every figure below comes from the {name}.
The netlist is transistors, with both OTAs **extracted** and every other block **schematic**, unless the
bench column says otherwise. The extracted OTA is Magic's extraction of the drawn layout, with each
device's fingers merged into one instance. A row marked **model** comes from beglif.model, with its
parameters from block simulations at the same corner. Where a row holds two values, they are two fixed
mismatch seeds. The worst margin is the smallest distance to the limit over corners and seeds. A negative
margin misses the limit.

{results}

Each block's supply current comes from the model bench's OTA deck, with the clock frozen, and from the
clock generator's bench. The OTA is extracted here and the other blocks are schematic.

{currents}

The specification sets no limit on the output offset. Over ten mismatch seeds that the check does not use,
the differential output offset has a mean of 1.1 mV and a sigma of 4.0 mV at tt and at ss_cold, 12 mV at
3 sigma (`make offset-mc`, [Fixed-seed mismatch runs](mc.md); transistors, both OTAs extracted). With ten
seeds the sigma is known to about a quarter. OTA1's input offset sets it: twice OTA1's offset is 90 to 99 %
of the output offset at every seed, and OTA2's offset does not reach the output at DC. If your ADC needs
less, calibrate the offset out or ask for an offset-compensated mode. The supply rejection over ten
further seeds at ss_cold is 73.0 to 85.9 dB (`make psrr-mc`, the same record).

## Error budget

The model splits each gain figure into the share of each source, in dB at each corner. Compare their sum
with the transistors and with the row's limit. Capacitor mismatch is the kit's cap_cmim law on the unit
plate, as a 3-sigma spread of both half circuits, and it is not in the sum. The input loading is the
prefilter node as C1 samples it at the end of phase 1: the node recovers within the phase, so it loses less
than the average droop fs C1 R. The row "transistors - model" is what remains: the reading of the response
bench's record, and what the model leaves out, the switches' charge injection and resistance. The model's
own row, model_gain_20k, holds it within 0.2 dB at 20 kHz.

{budget}

### Noise

These figures are model. They are an estimate from `.noise` on the filter frozen in each phase, since
ngspice has no periodic noise analysis. The ADC's own sampling noise belongs to the ADC and is left out.

{noise}

![output noise density](plots/noise_density.png)

### Supply rejection

The transistors read a 100 mV 10 kHz tone on VDD, with the input at VCM, for two fixed mismatch seeds at
each corner (row psrr, at least 45 dB; stretch 60 dB). The supply reaches the differential output only
through mismatch. Beside each run stands the model's supply coupling (beglif.model.supply_coupling) for
the same corner and seed, split into its paths:

- Each OTA turns the supply's ripple into an error at its input. This error is measured on the filter's own
  netlist, frozen in each phase, with the run's mismatch draws (the bench compares them device by device)
  and with the OTA's pins moved in common mode as the run moves them. Each phase's error reaches the
  output as that OTA's error at that phase's end does.
- The capacitors' own draws meet the common-mode ripple on their plates. C1 samples VCM against the quiet
  input, so VCM's ripple, about 0.43 V per volt of supply in the filter, reaches the output through the
  C1 and C6 draws.

The model leaves out the clock edges. The switches' channel charge follows the supply through their gate
swing and their channel's common mode, and their W L mismatch makes it differential.

The transistors' figure is read over one whole ripple period from 35 us, with the offset and its drift
beside the pole pair's ringing. On the check's own draws it lies within -0.19 to +0.29 dB of two whole
periods of 255 us records, where the half-period reading of earlier checks spread by -4.2 to +5.4 dB on
other draws ([the reading against long records](psrr_window.md)).

The model's paths nearly cancel. Where the OTAs' share and the capacitors' share are of the same size, as
for seed 1, their sum moves by several dB for 1 dB or a few degrees on either, so the model is held to
1.5 dB only where each path is known within a fraction of a dB and a few degrees. It misses that at every
corner and stands open as `supply_model` in signoff/pending. The clock edges' charge, which it leaves out,
measured of the size of the remainder on the schematic (doc/failures.md, attempts 2 to 4 at supply_model).

{supply}

![supply rejection](plots/psrr.png)

## Response

![response over corners](plots/response_corners.png)

The lines are the model's full response from 10 Hz to 500 kHz at each corner. The points are the
transistors' from the response bench: DC (drawn at 10 Hz), 20 kHz and 100 kHz. The prefilter is the
filter's only guard against aliasing, so an input near the 1 MHz clock reaches the output at its alias.
Keep such inputs out of the filter's input.

| model, dB | {corners} |
|---|{dashes}
| prefilter pole, kHz | {pole} |
| input at 980 kHz, output at its 20 kHz alias | {alias} |
| input at 999 kHz, output at its 1 kHz alias | {near} |

## Ageing

Row aged_drift (ageing bench, ss_hot) compares the gain at 20 kHz after ten years of modelled ageing
with its fresh value, on transistors with both OTAs extracted. The ageing law is a power law in time with
exponential voltage acceleration. Its coefficients n = {law.n:g}, gamma_G = {law.gamma_g:g}/V and
gamma_D = {law.gamma_d:g}/V are this project's assumptions. They are normalised so that the most stressed
device shifts {dvth_mv:g} mV (beglif/stress.py). The drift is therefore the response of this netlist to that
assumed pattern of shifts. You find bounds with 50 mV on every device in doc/ageing_bound.md
(`make ageing-bound`).

![ageing shifts](plots/ageing_shifts.png)

## Layout

The OTA with its CMFB is drawn from the kit's PCells (layout/ota.py). It measures 85 x 122 um, 10,393 um2.
It is DRC clean in the kit's deck and matches in LVS (signoff/ota.toml). The halves of every matched
pair agree within 2 % in drain area and wiring capacitance (layout/balance.py, run by `make extracted`).
The prefilter, switches, capacitor arrays, clock generator and bias are not drawn.

![OTA layout](plots/ota_layout.png)
"""


if __name__ == "__main__":
    sys.exit(main())
