"""Beglif noise bench (command): integrated output noise, 10 Hz to 100 kHz, from the model, with the
sampled noise estimated from .noise. An estimate: ngspice has no periodic noise analysis, and its devices
are silent in transient. `python3 -m benches.noise` reads beglif; `python3 -m benches.noise beglif4` the
cascade, whose two stages each have the probes below (na_a, nb_a of stage A, na_b, nb_b of stage B).

1. The whole filter, flattened, settles as in the stability bench, and is frozen in each phase with every
   net held at its settled value (beglif.frozen: hold_lines). The frozen .op must match the settled
   transient within 20 mV (beglif.frozen.op_check).
2. In each frozen phase, .noise gives, integrated from 1 kHz to 10 GHz (the switches' bandwidth is about
   100 MHz), the variance that the phase's end leaves on the charge each integrator receives (the model's
   nA = (C1 v1 + C6 v6) / CA and nB = (C5 v5 + C4 v4) / CB, differential, read by bench-only probes that
   load nothing), and in phase 2 that of the output as the ADC reads it (d, on the ADC's capacitors, its
   switch made a noiseless resistor: see QUIET_ADC) and of nA + d, for their covariance. Switches, the
   prefilter's resistors and the OTAs all enter, each OTA coherently on every plate joined to its summing
   node; noise on VCM is common mode and cancels in the differences.
3. Each integrator's variance, summed over the two phases, must reach kT/C of its branches' plates (their
   capacitance at the corner, as simulated; kT at the corner's temperature): silent devices fail the bench.
4. The OTA with its bias (benches/ota_ac.sp, clock frozen in phase 1): .noise of the differential output
   over the differential gain gives its input-referred density, fitted as white + Kf / f from 10 Hz to
   100 kHz; each OTA's Kf / f enters the model as a slow offset of that OTA (beglif.model).
5. The model (beglif.model.noise_uvrms) shapes each part by its transfer to the output and integrates from
   10 Hz to 100 kHz.
In the cascade (beglif.model.cascade_noise_uvrms) stage A runs on swapped phases, so its phase 1 is the clock's
phase 2. At the end of the clock's phase 1 stage A's C6 and stage B's C1 both hold A's output: .noise of
na_a + na_b gives their covariance. The model shapes stage A's parts by A's transfer and then B's, and stage
B's by B's own; d is stage B's output as the ADC reads it.
Figures: out_uvrms (model) and each part's share, the sampled variances, the OTA's densities, op_error_mv.
Exits non-zero when a simulation or a check fails.
"""
from __future__ import annotations

import dataclasses
import json
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from beglif import frozen, model, rig
from beglif.figures import FigureError, read_figures
from beglif.netlist import flatten
from beglif.raw import read_raw, run_ngspice

ROOT = Path(__file__).resolve().parents[1]

K_BOLTZMANN = 1.380649e-23

# each branch capacitor of half p: (top plate at the OTA side, bottom plate at the driven side); half n mirrors
CAPS = {"C1": ("k1bp", "k1ap"), "C6": ("k6bp", "k6ap"), "C5": ("k5bp", "k5ap"), "C4": ("k4bp", "k4ap")}
# the charge each integrator receives, as a voltage on its integrating capacitor
PROBES = {"na": ("CA", ("C1", "C6")), "nb": ("CB", ("C5", "C4"))}
# what each frozen phase measures; nad = nA + d gives cov(nA2, d)
MEASURED = {"p1": ("na", "nb"), "p2": ("na", "nb", "d", "nad")}


@dataclass(frozen=True)
class Top:
    """A top level the bench reads: its subcircuit and the files above the cells, the harness's part that holds
    it, its stages (probe suffix: the stage's instance under the top and its subcircuit), what each frozen
    phase measures, and the probes that add two others (for a covariance)."""
    name: str
    files: tuple[str, ...]
    chip: str
    stages: dict[str, tuple[str, str]]
    measured: dict[str, tuple[str, ...]]
    sums: dict[str, tuple[str, str]]


TOPS = {
    "beglif": Top("beglif", ("biquad.spice", "beglif.spice"), "chip", {"": ("xbq", "biquad")}, MEASURED,
                  {"nad": ("na", "d")}),
    # na_ab = nA of A + nA of B at the end of phase 1 (A's C6 and B's C1 hold A's output); nad_b = nA of B + d
    "beglif4": Top("beglif4", ("biquad4a.spice", "biquad4b.spice", "beglif4.spice"), "chip4",
                   {"_a": ("xbqa", "biquad4a"), "_b": ("xbqb", "biquad4b")},
                   {"p1": ("na_a", "nb_a", "na_b", "nb_b", "na_ab"), "p2": ("na_a", "nb_a", "na_b", "nb_b", "d", "nad_b")},
                   {"na_ab": ("na_a", "na_b"), "nad_b": ("na_b", "d")}),
}
OTA_FIT_BAND = (10.0, 100e3)
OTA_FIT_TOLERANCE = 0.25   # largest relative misfit of white + Kf / f over the fit band


class NoiseError(Exception):
    """A variance, density or capacitance that is missing, not a number, or below its kT/C floor."""


def branch_plates(flat, plates: model.Biquad, stage: str = "xbq") -> dict[str, list[str]]:
    """The flat names of each branch's cap_cmim plates in half p of the stage (its instance under the top); their
    count must be the model's."""
    out = {}
    for name, (top, bot) in CAPS.items():
        nets = [f"{flat.instance}.{stage}.{top}", f"{flat.instance}.{stage}.{bot}"]
        out[name] = [leaf.name for leaf in flat.leaves if leaf.model == "cap_cmim" and leaf.nets[:2] == nets]
        if len(out[name]) != getattr(plates, name):
            raise NoiseError(f"{name}: {len(out[name])} plates between {nets[0]} and {nets[1]}, "
                             f"the model counts {getattr(plates, name)}")
    return out


def cap_diff(name: str, inst: str = "xdut.xbq") -> str:
    """v(top) - v(bottom) of branch `name`, half p less half n."""
    top, bot = CAPS[name]
    tn, bn = model.mirror(top), model.mirror(bot)
    return f"(v({inst}.{top})-v({inst}.{bot})-v({inst}.{tn})+v({inst}.{bn}))"


def probe_lines(plates: dict[str, model.Biquad], top: Top = TOPS["beglif"]) -> list[str]:
    """Bench-only probes: behavioural sources that read node voltages and drive only their own node. plates: each
    stage's counts by its probe suffix."""
    lines = []
    for suffix, (inst, _) in top.stages.items():
        for probe, (integ, branches) in PROBES.items():
            c_int = getattr(plates[suffix], integ)
            terms = " + ".join(f"{getattr(plates[suffix], b) / c_int:.10g}*{cap_diff(b, f'xdut.{inst}')}"
                               for b in branches)
            lines.append(f"B{(probe + suffix).upper()} {probe}{suffix} 0 V = {terms}")
    lines.append("BD d 0 V = v(adcp)-v(adcn)")
    for name, (x, y) in top.sums.items():
        lines.append(f"B{name.upper()} {name} 0 V = v({x})+v({y})")
    return lines


# The ADC's own sampling noise (its switch onto 2 pF, kT/C about 64 uV differential) is the ADC's, not the
# filter's. In the phase that it samples, its switch becomes its on-resistance at VCM, noiseless, measured
# on a tgate beside the circuit; the ADC then sees the filter's output through its own bandwidth.
QUIET_ADC = """XRON rona ronb vdda 0 vdda 0 tgate
VRONA rona 0 {vdd/2}
VRONB ronb 0 {vdd/2-1m}
RADCP voutp adcp 1k noisy=0
RADCN voutn adcn 1k noisy=0
XCSP adcp 0 cap_cmim w=36.5u l=36.5u
XCSN adcn 0 cap_cmim w=36.5u l=36.5u"""
ADC_LINE = rig.harness("adc")


def quiet_adc(bench: str) -> str:
    """The bench's lines with the ADC loads (the harness's adc part) replaced by QUIET_ADC; the bench must
    take that part once."""
    if bench.count(ADC_LINE + "\n") != 1:
        raise NoiseError(f"the bench does not hold '{ADC_LINE}' once")
    return bench.replace(ADC_LINE, QUIET_ADC)


def noise_deck(head: str, flat, held: dict[str, float], clk_level: float, plates: dict[str, model.Biquad],
               plate_names: dict[str, list[str]], probes, top: Top = TOPS["beglif"]) -> str:
    """One frozen phase: .op, then .noise of each probe. plates: each stage's counts by its probe suffix;
    plate_names: the plates of each branch by its name and suffix (C1, C1_a, ...)."""
    analyses = []
    for probe in probes:
        # each noise analysis leaves its totals plot the current one (an `op` or `alter` renumbers the plots)
        analyses.append(f"noise v({probe}) vnin dec 10 1k 10g\n"
                        f"let s2_{probe} = onoise_total^2\n"
                        f'echo "s2_{probe} = $&s2_{probe}"')
    # each plate's capacitance at the corner: the kit's cap_cmim holds one capacitor, c1
    caps = [f"let c_{name} = {' + '.join(f'@c.{p}.c1[capacitance]' for p in plate_names[name])}\n"
            f'echo "c_{name} = $&c_{name}"' for name in plate_names]
    bench = rig.sources(clk_level=f'{clk_level:g}', chip=top.chip)
    ron = ""
    if "d" in probes:
        bench = quiet_adc(bench)
        ron = "let ron = 1m / abs(i(vronb))\nalter radcp = $&ron\nalter radcn = $&ron\necho \"ron_adc = $&ron\"\nop"
    return f"""* noise: frozen phase, the charge each integrator receives and the output the ADC reads
{head}
{flat.spice()}
{bench}
{chr(10).join(frozen.hold_lines(held))}
{chr(10).join(probe_lines(plates, top))}
* the input that .noise refers to: a source of its own, apart from the circuit (only output noise is read)
VNIN nin 0 dc 0 ac 1
RNIN nin 0 1k
.control
set num_threads=1
op
{ron}
write op.raw all
{chr(10).join(caps)}
{chr(10).join(analyses)}
.endc
.end
"""


def printed(log: str, prefix: str, names) -> dict[str, float]:
    """The figure `PREFIX_<name>` of the log for each name (beglif.figures); each a positive number."""
    try:
        found = read_figures(log, [f"{prefix}_{name}" for name in names])
    except FigureError as e:
        raise NoiseError(str(e)) from None
    out = {}
    for name in names:
        x = found[f"{prefix}_{name}"]
        if not x > 0:
            raise NoiseError(f"{prefix}_{name} = {x} is not a positive number")
        out[name] = x
    return out


def sampled_noise(s2: dict[str, dict[str, float]]) -> model.SampledNoise:
    """The model's sampled variances from the two phases' printed ones."""
    p1, p2 = s2["p1"], s2["p2"]
    return model.SampledNoise(a1=p1["na"], a2=p2["na"], b1=p1["nb"], b2=p2["nb"], d=p2["d"],
                              cov_a2_d=(p2["nad"] - p2["na"] - p2["d"]) / 2)


def cascade_sampled_noise(s2: dict[str, dict[str, float]]) -> model.CascadeSampledNoise:
    """The cascade model's sampled variances from the two clock phases' printed ones, each stage in its own
    phases: stage A's phase 1 is the clock's phase 2. Stage A's d is not measured (the model takes it from
    stage B's input sample)."""
    p1, p2 = s2["p1"], s2["p2"]
    a = model.SampledNoise(a1=p2["na_a"], a2=p1["na_a"], b1=p2["nb_a"], b2=p1["nb_a"], d=0.0, cov_a2_d=0.0)
    b = model.SampledNoise(a1=p1["na_b"], a2=p2["na_b"], b1=p1["nb_b"], b2=p2["nb_b"], d=p2["d"],
                           cov_a2_d=(p2["nad_b"] - p2["na_b"] - p2["d"]) / 2)
    return model.CascadeSampledNoise(a, b, cov_a2a_a1b=(p1["na_ab"] - p1["na_a"] - p1["na_b"]) / 2)


def ktc_floor(cap: dict[str, float], plates: model.Biquad, temp_c: float) -> dict[str, float]:
    """kT/C floor (V^2) of each probe over both phases: each plate of each half carries at least kT/C_k,
    seen on the integrating capacitor as (C_k / C_int)^2 kT / C_k. C_int is counted in the same unit
    plate as its branches."""
    kt = K_BOLTZMANN * (temp_c + 273.15)
    floor = {}
    for probe, (integ, branches) in PROBES.items():
        unit = cap[branches[0]] / getattr(plates, branches[0])
        c_int = getattr(plates, integ) * unit
        floor[probe] = sum(2 * kt * cap[b] / c_int**2 for b in branches)
    return floor


def check_floor(sampled: model.SampledNoise, floor: dict[str, float]) -> None:
    """Raise unless each integrator's variance, summed over the phases, reaches its kT/C."""
    over = {"na": sampled.a1 + sampled.a2, "nb": sampled.b1 + sampled.b2}
    for probe, s2_min in floor.items():
        if not over[probe] >= s2_min:
            raise NoiseError(f"{probe}: variance {over[probe]:.4g} V^2 over both phases is below kT/C of its "
                             f"plates, {s2_min:.4g} V^2 ({1e6 * np.sqrt(s2_min):.1f} uV rms): are devices silent?")


def ota_noise_deck(head: str) -> str:
    """benches/ota_ac.sp with the corner's models and cells, and its .control replaced by a noise run."""
    return rig.at_corner("ota_ac.sp", head, control="""\
.control
set num_threads=1
op
ac dec 10 10 100meg
let adm = mag((v(outp)-v(outn))/(v(inp)-v(inn)))
noise v(outp,outn) vacp dec 10 10 100meg
setplot noise1
let ein2 = onoise_spectrum^2 / ac1.adm^2
wrdata ota_noise.dat ein2
.endc
.end""")


def fit_flicker(f: np.ndarray, s: np.ndarray, band=OTA_FIT_BAND) -> tuple[float, float, float]:
    """(S_white, Kf, worst relative misfit) of s(f) = S_white + Kf / f over the band, fitted in relative
    error; a density that is missing or not positive raises."""
    f, s = np.asarray(f, dtype=float), np.asarray(s, dtype=float)
    sel = (f >= band[0] * 0.999) & (f <= band[1] * 1.001)
    if sel.sum() < 10:
        raise NoiseError(f"only {int(sel.sum())} points of the OTA's density in {band[0]:g}-{band[1]:g} Hz")
    f, s = f[sel], s[sel]
    if not np.all(np.isfinite(s) & (s > 0)):
        raise NoiseError("the OTA's input-referred density is not positive everywhere")
    a = np.column_stack([np.ones_like(f), 1 / f]) / s[:, None]
    (white, kf), *_ = np.linalg.lstsq(a, np.ones_like(f), rcond=None)
    if not (white > 0 and kf >= 0):
        raise NoiseError(f"white + Kf / f does not fit the OTA's density (white {white:.3g}, Kf {kf:.3g})")
    misfit = float(np.max(np.abs((white + kf / f) / s - 1)))
    return float(white), float(kf), misfit


def read_density(path: Path) -> tuple[np.ndarray, np.ndarray]:
    """Frequency and density columns of ngspice's wrdata file; missing or garbled raises."""
    try:
        data = np.loadtxt(path)
    except (OSError, ValueError) as e:
        raise NoiseError(f"{path.name}: {e}") from None
    if data.ndim != 2 or data.shape[1] < 2 or len(data) < 10:
        raise NoiseError(f"{path.name}: expected two columns of at least 10 rows")
    return data[:, 0], data[:, 1]


def main(argv: list[str]) -> int:
    if len(argv) > 1 or (argv and argv[0] not in TOPS):
        raise SystemExit(f"noise: expected no argument or one of {', '.join(TOPS)}, got {' '.join(argv)}")
    top = TOPS[argv[0] if argv else "beglif"]
    run = Path(os.environ["SIGNOFF_DIR"])
    header, cells = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vdd, temp = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
    head = f".include {header}\n.include {cells}"
    flat = flatten([cells] + [ROOT / "spice" / f for f in top.files], top.name)
    plates = {suffix: model.plate_counts([cells, ROOT / "spice" / f"{sub}.spice"], top=sub)
              for suffix, (_, sub) in top.stages.items()}
    plate_names = {}
    try:
        for suffix, (inst, _) in top.stages.items():
            names = branch_plates(flat, plates[suffix], inst)
            plate_names.update({name + suffix: plist for name, plist in names.items()})
    except NoiseError as e:
        raise SystemExit(f"noise: {e}") from None
    values = frozen.settled_values(run, head + "\n" + flat.spice(), flat, vdd, chip=top.chip)

    s2, cap = {}, {}
    worst_op = 0.0
    failures = []
    for phase, clk_level in zip(frozen.PHASES, (vdd, 0.0)):
        sub = run / f"noise_{phase}"
        sub.mkdir(exist_ok=True)
        deck = noise_deck(head, flat, values[phase], clk_level, plates, plate_names, top.measured[phase], top)
        log = run_ngspice(deck, sub, "noise")
        try:
            worst_op = max(worst_op, frozen.op_check(read_raw(sub / "op.raw"), values[phase], f"noise {phase}"))
        except frozen.OpError as e:
            if e.error_v is None:
                raise SystemExit(f"noise: {e}") from None
            worst_op = max(worst_op, e.error_v)
            failures.append(str(e))
        try:
            s2[phase] = printed(log, "s2", top.measured[phase])
            cap = printed(log, "c", plate_names)
            if "d" in top.measured[phase]:
                print(f"ron_adc_ohm = {printed(log, 'ron', ['adc'])['adc']:.1f}")
        except NoiseError as e:
            raise SystemExit(f"noise: {phase}: {e}") from None
        for probe in top.measured[phase]:
            print(f"{probe}_{phase}_uvrms = {1e6 * np.sqrt(s2[phase][probe]):.3f}")

    ota_run = run / "ota_noise"
    run_ngspice(ota_noise_deck(f".include {header}\n.include {cells}"), ota_run, "ota_noise")
    try:
        white, kf, misfit = fit_flicker(*read_density(ota_run / "ota_noise.dat"))
        if top.name == "beglif":
            sampled = {"": sampled_noise(s2)}
            parts = model.noise_uvrms(plates[""], sampled[""], flicker=(kf, kf))
            covariances = {"cov_na2_d": sampled[""].cov_a2_d}
        else:
            cascade = cascade_sampled_noise(s2)
            # for the kT/C floors, stage B with its own input sample
            sampled = {"_a": cascade.a, "_b": cascade.b}
            parts = model.cascade_noise_uvrms(model.Cascade(plates["_a"], plates["_b"]), cascade, flicker=(kf, kf))
            covariances = {"cov_na2_d_b": cascade.b.cov_a2_d, "cov_na2a_na1b": cascade.cov_a2a_a1b}
    except (NoiseError, model.ModelError) as e:
        raise SystemExit(f"noise: {e}") from None

    floors = {suffix: ktc_floor({name: cap[name + suffix] for name in CAPS}, plates[suffix], temp)
              for suffix in top.stages}
    for suffix, floor in floors.items():
        for probe in PROBES:
            print(f"{probe}{suffix}_ktc_uvrms = {1e6 * np.sqrt(floor[probe]):.3f}")
    for name, c in covariances.items():
        print(f"{name}_uv2 = {c * 1e12:.4f}")
    print(f"ota_white_nv = {1e9 * np.sqrt(white):.3f}")
    print(f"ota_kf_nv2 = {kf * 1e18:.6g}")
    print(f"ota_flicker_corner_khz = {kf / white / 1e3:.4g}")
    print(f"ota_fit_misfit = {misfit:.4f}")
    print(f"op_error_mv = {worst_op * 1e3:.3f}")
    for name, v in parts.items():
        if name != "total":
            print(f"{name}_uvrms = {v:.3f}")
    print(f"out_uvrms = {parts['total']:.3f}")
    # the model's inputs beside the run, for the datasheet's density plot (make datasheet)
    record = {"sampled_v2": dataclasses.asdict(sampled[""])} if top.name == "beglif" else {
        "sampled_v2": {"a": dataclasses.asdict(cascade.a), "b": dataclasses.asdict(cascade.b),
                       "cov_a2a_a1b": cascade.cov_a2a_a1b}}
    record.update({"ota_white_v2hz": white, "ota_kf_v2": kf, "parts_uvrms": parts, "temp_c": temp})
    (run / "noise.json").write_text(json.dumps(record, indent=1))
    if misfit > OTA_FIT_TOLERANCE:
        failures.append(f"white + Kf / f misses the OTA's density by {100 * misfit:.0f} % "
                        f"(at most {100 * OTA_FIT_TOLERANCE:.0f} %)")
    for suffix, floor in floors.items():
        try:
            check_floor(sampled[suffix], floor)
        except NoiseError as e:
            failures.append(f"stage {suffix[1:].upper()}: {e}" if suffix else str(e))
    for msg in failures:
        print(f"noise: {msg}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
