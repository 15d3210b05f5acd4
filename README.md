# Beglif

Beglif is a fully differential switched-capacitor low-pass filter IP for IHP SG13G2: a second-order
Butterworth response with a 20 kHz corner, clocked at 1 MHz, on sg13_hv MOS, cap_cmim and rppd, at 3.0 to
3.6 V and -40 to 125 C. It is the band-limiting stage ahead of the ADC of an automotive sensor interface
that shares its 3.3 V supply with digital logic, and its response is held to its limits after ten years of
modelled transistor ageing.

Its technique is **ratio-defined, ageing-tolerant filtering**: the response depends only on capacitor
ratios (whole 0.25 pF unit plates) and the clock; bottom-plate sampling with delayed phases makes charge
injection signal-independent; and every DC-biased device takes its gate voltage from a replica in the bias
block, so a threshold shift moves the bias and the device together.

```
 bench            |                          beglif (top)                                   | bench
 vin+ -Rs 1k-+--Rpre 3k-+--------------+   +-----------+        +-----------+            |
             |          = Cpre (diff)  +-->| K1 ->OTA1 |--V1--->| K5 ->OTA2 |--+-- vout+ -+- TG -- 2 pF
 vin- -Rs 1k-+--Rpre 3k-+--------------+   |   CA      |<--K6---|  CB  K4   |  +-- vout- -+- TG -- 2 pF
                         prefilter         +-----------+        +-----------+            |   (ADC load,
 clk -----> clkgen --> p1 p1d p2 p2d and complements --> every switch; phs -------------+   sampled on phs)
 iref ----> bias ----> vbp vbpc vbnc vbn vcmfb, vcm = VDD/2
```

Blocks, one a file in `spice/` (each size explained beside its device): `prefilter`, `biquad`
(Fleischer-Laker, CA = 45, CB = 21, every switched branch 4 unit plates), `ota` (folded cascode with
switched-capacitor CMFB), `tgate`, `clkgen` (non-overlapping four-phase generator in transistors), `bias`
(replica cascode bias from a 10 uA `iref`, VDD/2 divider) and the top `beglif`.

The OTA with its CMFB is drawn: `layout/ota.py` places the kit's PCells one at a time and writes every wire
as a segment or a via (`make layout`). The input pair is one common-centroid row ABBAABBA with a dummy at
each end; each mirrored pair of the folded cascode sits side by side in one orientation with its dummies;
the CMFB of each output lies to its side, mirrored about the OTA's axis, with its capacitors over a channel
of Metal4 tracks. 158 x 93 um (`doc/plots/ota_layout.png`, from `make layout-plot`). Magic's extraction,
with each device's fingers merged back into one instance (`layout/merge_fingers.py`, `make extracted`), is
the OTA that every row simulates in both configurations.

## Results

Every figure below comes from the whole filter with both OTAs **extracted** (`layout/ota.py`, Magic's
extraction with each device's fingers merged) and the other blocks **schematic** (transistors; the prefilter,
biquad switches and capacitors, clock generator and bias are not drawn), except those tagged **model**; the
clock generator's own rows come from its bench alone, schematic. All come from one whole check, `.ci/run`
(`make check`) on a clean clone of commit bdf4bba, 2026-12-25, which ended SIGNOFF PASS for both
configurations (`beglif`: spec 22 of 22, planted faults 6 of 6; `ota`: DRC, LVS, its row and its layout
fault), at the corner named (tt: 3.3 V, 27 C; ss_hot: ss, 3.0 V, 125 C; ss_cold: ss, 3.0 V, -40 C;
ff_cold: ff, 3.6 V, -40 C). The check of b182db8 gave the same figures for every row but the supply
rejection, which had no value at ff_cold seed 2 there (`doc/failures.md`). `doc/datasheet.md` has the
full table with margins, the error budget, the noise by part, the supply rejection beside the model's, the
response over corners and the alias rejection. `signoff/pending` lists what is still open.

| row (bench) | limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| DC gain (response) | 0 +- 0.2 dB | -0.025 | -0.034 | -0.032 | -0.018 |
| gain at 20 kHz (response) | -3.0 +- 0.5 dB | -3.010 | -3.023 | -3.018 | -3.002 |
| gain at 100 kHz (response) | <= -25 dB | -27.91 | -27.95 | -27.94 | -27.88 |
| THD, 1 Vpp 10 kHz (thd) | < -60 dB | -103.2 |  |  |  |
| gain at 10 kHz, 1 Vpp (thd) | -0.56 to 0.04 dB | -0.248 |  |  |  |
| supply rejection, 2 mismatch seeds (psrr) | >= 45 dB (stretch 60) | 54.4 / 59.7 | 54.1 / 59.7 | 54.0 / 59.5 | 54.7 / 59.9 |
| output noise 10 Hz-100 kHz (noise, **model**, estimate from .noise) | < 150 uVrms | 81.8 | 92.5 | 69.8 | 74.3 |
| power (response) | <= 2.5 mW | 1.521 |  |  |  |
| aged drift of the 20 kHz gain, 10 years (ageing, **model** of ageing on this netlist) | <= 0.15 dB (stretch 0.05) |  | 5.2e-05 |  |  |
| phase margin, OTA1 phase 1 / phase 2 (stability) | >= 60 deg | 103.0 / 109.9 | 101.1 / 120.9 | 102.1 / 115.6 | 100.6 / 102.0 |
| phase margin, OTA2 phase 1 / phase 2 (stability) | >= 60 deg | 104.5 / 106.9 | 103.3 / 117.0 | 104.1 / 111.8 | 101.7 / 100.6 |
| phase margin, CMFB loops OTA1 / OTA2 (stability) | >= 60 deg | 101.3 / 100.2 | 108.5 / 106.1 | 104.7 / 103.0 | 96.8 / 96.7 |
| start-up with 0.1 V input (startup) | <= 50 us | 18.2 | 18.4 | 19.8 | 17.6 |
| output at the end of start-up, project row `startup_final` (startup) | 0.1 V +- 5 mV | 0.0995 | 0.0994 | 0.0995 | 0.0996 |
| model against transistors, gain at 20 kHz (model) | <= 0.2 dB | 0.026 | 0.021 | 0.027 | 0.028 |
| clock non-overlap, narrowest / widest, project rows `clk_gap`, `clk_span` (clkgen, clock generator alone) | 5 to 25 ns | 9.6 / 15.2 | 15.1 / 23.8 | 8.6 / 13.8 | 6.3 / 10.3 |
| clock p1 -> p1d delay, project row `clk_delay` (clkgen) | >= 3 ns | 5.23 | 8.15 | 4.86 | 3.74 |
| clock generator supply current, project row `clk_current` (clkgen) | <= 30 uA | 9.8 | 8.3 | 7.4 | 12.0 |

The drawn OTA alone (`signoff run signoff/ota.toml`, extracted): zero errors in the kit's DRC deck, an LVS
match, 14,621 um2, and its own row, the open-loop DC gain with the outputs at VCM +- 0.5 V a side
(`benches/ota_gain.sp`, at least 60 dB, about a ninth of the DC gain row's 0.2 dB): 75.5 dB at tt, 73.7 at
ss_hot, 74.4 at ss_cold and 75.1 at ff_cold (`signoff run signoff/ota.toml` on 98ebced, 2026-12-24; the
checks of 90a3f6a, 1c3911a and bdf4bba passed the same row). The project's own rule script on the GDS
(`layout/rules.py`): LU.b met with the farthest N+ 14.5 um from a tie, no space beside wide metal under
its limit.

The supply rejection reads 54 to 60 dB where the schematic read 61 to 65 dB (check of 330e39f): the row's
45 dB is met, the stretch of 60 dB is missed. The rejection is set by the mismatch draws, and the seeds' draws
fall on the extracted OTA's devices, which differ in name and order from the schematic's. Without mismatch
the extracted filter reads 106.6 dB at ss_cold (the schematic 152.9 dB; `signoff sim ... psrr --samples 0`,
2026-12-24), so the layout's own asymmetry lies some 50 dB below. The model's supply coupling (each OTA's
supply error from a block deck at the same corner and seed, entering as that OTA's offset) reads within
0.5 dB of the transistors for seed 2 at every corner, and 76 to 80 dB for seed 1, where the transistors read
54 dB: a path that the model leaves out sets seed 1's rejection (`supply_model` in `signoff/pending`). In
the check the start-up run at ff_cold
stopped in the supply ramp with a 10 ns maximum step and ran through with 5 ns (`doc/failures.md`); every
other run went through on its first step.

The ageing run integrates each device's stress over one settled clock period at tt, 3.6 V, 125 C (two
periods agree within 0.15 mV of equivalent gate stress), shifts the most stressed device by 50 mV and the
others by the same law, and runs the fresh and aged filter at ss_hot; the largest shifts fall on the clock
generator's delay inverters, whose timing the response does not depend on. The law's coefficients
(n = 0.25, gamma_G = 2/V, gamma_D = 1/V) are the project's assumptions: the Ilmenau dissertation
("Modelling of reliability in the design and verification of mixed-signal circuits", section 4.4) gives
the forms of the degradation models, not values for this kit. With them no OTA or bias device moves by more
than 1.1 mV (the check of 330e39f), so `make ageing-bound` records the drift with 50 mV on every MOS, on the OTAs alone and
with gamma_G = 1/V, beside the numerical floor (`doc/ageing_bound.md`). `doc/plots/ageing_shifts.png`
(model of ageing, schematic) shows the shifts, `doc/plots/response_tt.png` (schematic samples over the
model's H(z), from the response run of an earlier check) the response.

## Using it

The project needs ngspice 45, the IHP SG13G2 kit under `PDK_ROOT`, Python 3 with numpy, scipy, matplotlib
and pytest, and **signoff**, the project's sign-off tool (`signoff help`). `signoff run` prints one verdict
as its last line, and only **SIGNOFF PASS** is signed off; SIGNOFF OPEN means that everything that failed
stands in `signoff/pending`, with its reason. A PASS covers what `signoff/beglif.toml` (the specification's
rows and planted faults) and `signoff/ota.toml` (the drawn OTA: the kit's DRC deck, LVS, and its own row on
the extracted OTA alone) configure; the parts not built yet (the later work), what is still open and the
check's CPU time stand in `signoff/pending`, and no release is cut while a row stands there.

The filter's only logic is its clock generator, drawn in transistors (`spice/clkgen.spice`) and judged on
its own bench (`benches/clkgen.sp`: the project's rows `clk_gap`, `clk_span`, `clk_delay` and
`clk_current` at every corner, and the planted fault `nor1_fed_from_p2`). Nothing is synthesised, so the
project has no OpenROAD flow, no Icarus reset test and no Liberty view.

- Run `make sim` to simulate the response at the typical corner on transistors. It takes about
  20 minutes and writes its plot under `build/plots/`; the committed `doc/plots/response_tt.png` is a copy
  made on purpose.
- Run `make layout` to draw the OTA (`build/layout/ota.gds`, a few seconds), `make extracted` for its
  extracted netlist and `make layout-plot` for its picture.
- Run `make check`, the test command: pytest (about 20 s), the layout and its extraction from source, the
  project's own measure of two of the kit's rules on it (`layout/rules.py`: LU.b and the space beside wide
  metal), then `signoff run` on every configuration in `signoff/`. `.ci/run` installs what the project uses (`requirements.txt`), prints `signoff/pending` and
  runs `make check`. On 8 cores it took 57.5 minutes on a clean clone of bdf4bba (2026-12-25: 37 minutes
  for the specification rows, 20 for the planted faults, which run one after another) and 326 CPU-minutes,
  more than the 240 aimed for (`ci_time` in `signoff/pending`).
- Run `make ageing` for the ageing flow at ss_hot, with the table of the largest threshold shifts; it takes
  about 21 minutes and writes its plot under `build/plots/`.
- Run `make ageing-bound` for the drift with 50 mV on every MOS, on the OTAs alone and with gamma_G = 1/V,
  beside the numerical floor (`doc/ageing_bound.md`): the ageing bench, then four tone runs two at a time,
  about 74 CPU-minutes and 44 minutes.
- Run `make datasheet` after `make check` (or `signoff run signoff/beglif.toml`) to write
  `doc/datasheet.md` and its plots from that run and the model: the results with each figure's tag, the
  error budget, the noise, the supply rejection beside the model's, the full response and the alias
  rejection. It takes seconds; `make check` writes the same into `build/datasheet/`, so a generator that
  fails fails the check.
- Run `make thd-2vpp` for the 2 Vpp headroom run at tt (design review R2), recorded in `doc/thd_2vpp.md`:
  one whole-filter transient, about 10 to 18 CPU-minutes.
- Run `make crossings` for each block's bench at the crossings of the specification's ranges
  (`doc/crossings.md`): about 9 CPU-minutes, 5 minutes on 2 cores.
- Run `make mc` for the start-up and response benches at tt with five fixed mismatch seeds (`doc/mc.md`):
  about 150 CPU-minutes (12 runs of about 6 and 19 minutes each); the run of doc/mc.md took 37 minutes
  with six side by side (`make mc` runs two).

The top-level decks (`benches/response.sp`, `thd.sp`, `psrr.sp`, `startup.sp`) are plain ngspice decks;
`benches/deck.py` runs each one with the corner's models and cells. A whole-filter transient can stop
with "timestep too small" at a point that its step sequence happens to hit (`doc/failures.md`): the runner
then runs it again from the start with a 5 ns, then a 4 ns maximum step in place of 10 ns, prints a note
that names the stopped run, and takes the figures from the run that reached its end. The command benches'
transients do the same.

## The project

| folder | holds |
|---|---|
| `spice/` | the blocks, hand-written subcircuits |
| `benches/` | ngspice decks and their post scripts, the deck runner `deck.py`, the command benches (`stability`, `noise`, `model`, `ageing`), the crossing and mismatch scripts and the block decks |
| `beglif/` | Python: raw reader, netlist flattening, measurements, ageing law, aged netlist, model |
| `layout/` | the OTA's layout script, the finger merge of its extraction, the own rule script (LU.b, wide-metal space) |
| `tests/` | pytest known answers; `cases/` inputs written here; `faults/` planted test bugs |
| `signoff/` | `beglif.toml`, the locked limits' copy, `ota.toml` and its own limits, `pending` |
| `doc/` | `datasheet.md` and its generator, `design_review.rst`, `failures.md`, the records of the crossings, the mismatch run, the ageing bounds and the 2 Vpp run, plots |
