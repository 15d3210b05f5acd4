# Beglif

Beglif is a fully differential switched-capacitor low-pass filter IP for IHP SG13G2. It gives a
second-order Butterworth response with a 20 kHz corner and is clocked at 1 MHz. It uses sg13_hv MOS,
cap_cmim and rppd, and runs at 3.0 to 3.6 V and -40 to 125 C. It is the band-limiting stage ahead of the
ADC of an automotive sensor interface that shares its 3.3 V supply with digital logic. Its response stays
within its limits after ten years of modelled transistor ageing. Its variant `beglif4` is a
fourth-order Butterworth cascade of two such biquads at the same corner, with the same pins and leaf blocks.

Its technique is **ratio-defined, ageing-tolerant filtering**. The response depends only on capacitor
ratios, in whole 0.25 pF unit plates, and on the clock. Bottom-plate sampling with delayed phases makes
charge injection independent of the signal. Every DC-biased device takes its gate voltage from a replica
in the bias block, so a threshold shift moves the bias and the device together.

```
 bench            |                          beglif (top)                                   | bench
 vin+ -Rs 1k-+--Rpre 3k-+--------------+   +-----------+        +-----------+            |
             |          = Cpre (diff)  +-->| K1 ->OTA1 |--V1--->| K5 ->OTA2 |--+-- vout+ -+- TG -- 2 pF
 vin- -Rs 1k-+--Rpre 3k-+--------------+   |   CA      |<--K6---|  CB  K4   |  +-- vout- -+- TG -- 2 pF
                         prefilter         +-----------+        +-----------+            |   (ADC load,
 clk -----> clkgen --> p1 p1d p2 p2d and complements --> every switch; phs -------------+   sampled on phs)
 iref ----> bias ----> vbp vbpc vbnc vbn vcmfb, vcm = VDD/2
```

Each block is one file in `spice/`, with the reason for each size beside its device:

- `prefilter`, the anti-alias RC.
- `biquad`, a Fleischer-Laker biquad with CA = 45 and CB = 21 unit plates and 4 plates in every switched
  branch.
- `ota`, a folded cascode with switched-capacitor common-mode feedback (CMFB).
- `tgate`, the transmission gate of every switch.
- `clkgen`, a non-overlapping four-phase clock generator in transistors.
- `bias`, the replica cascode bias from a 10 uA `iref`, with the VDD/2 divider.
- `beglif`, the top level.
- `biquad4a` and `biquad4b`, the cascade's two stages: stage A with Q 0.54 on the swapped phases, stage B
  with Q 1.31 on the standard ones, so that stage B holds during `phs`. `spice/stages.py` writes both from
  their plate counts.
- `beglif4`, the cascade's top level, with the pins of `beglif`.

The OTA with its CMFB is drawn. `layout/ota.py` places the kit's PCells one at a time and writes every
wire as a segment or a via. The input pair is common-centroid in two rows, ABBA over BAAB, with a dummy
gate abutted at each row end. Each mirror and cascode pair is interdigitated in one row with end dummies,
and every via that carries current has two cuts or more. The CMFB is one cell, placed mirrored beside each
side of the core. Magic extracts it, each device's fingers are merged back into one instance, and every
filter row simulates that netlist for both OTAs. The datasheet gives its size and picture.

## Results

Every figure of the datasheet comes from one run of `make check` on a clean clone of commit 55e4b3e,
2026-12-26. The run ended SIGNOFF PASS for all three configurations. The filter met all 26 rows and caught
all 6 planted faults. The cascade met all 27 of its rows and caught its planted fault. The drawn OTA passed
the kit's DRC deck, LVS and its own row, and its planted layout fault was caught. Both filters are simulated
with every OTA extracted and every other block schematic; rows marked model come from the model.

| variant | order | gain at 20 kHz | gain at 100 kHz | noise (model) | power at tt | rows | planted faults |
|---|---|---|---|---|---|---|---|
| `beglif` | 2 | -3.00 to -3.02 dB | -27.88 to -27.95 dB | 68 to 90 uV | 1.52 mW | 26 of 26 | 6 of 6 |
| `beglif4` | 4 | -2.95 dB at tt | -55.41 dB at tt | 105 to 137 uV | 2.89 mW | 27 of 27 | 1 of 1 |

The `beglif` row gives its four corners. The check runs the cascade's transistor function at tt only; its
model, noise and stability rows hold at every corner. Its rows and limits are the project's own, in
[the datasheet's cascade section](doc/datasheet.md#beglif4-the-fourth-order-cascade).

See [the datasheet's table](doc/datasheet.md#results) for each row's limit, the figure at each corner, the
worst margin and the bench. The datasheet also defines the corners and gives the error budget, the noise
by part, the supply rejection beside the model's, the output offset, the response over corners, the alias
rejection and the design notes. `signoff/pending` lists what is still open: the model's supply rejection
(`supply_model`), the check's time (`ci_time`) and the specification's later work.

Records too long for the check, each made by a make target on today's design:

- [The supply rejection's reading against long records](doc/psrr_window.md): the psrr bench reads one
  whole ripple period, and at the check's eight runs it lies within 0.3 dB of two periods of a 255-cycle
  record.
- [Fixed-seed mismatch runs](doc/mc.md): start-up and response on five seeds, the supply rejection on ten
  further seeds, and the output offset on ten further seeds at tt and ss_cold, with each OTA's share.
- [The cascade's transistor rows at every corner](doc/cascade.md): response and THD, each within its
  row at every corner, and the supply rejection on two seeds, 68 to 90 dB.
- [Aged drift bounds](doc/ageing_bound.md), [2 Vpp headroom](doc/thd_2vpp.md),
  [crossings of the ranges](doc/crossings.md) and
  [the OTA's supply error by device](doc/ota_mismatch.md).

The ageing bench integrates each device's stress over one settled clock period at tt, 3.6 V and 125 C; in the
check of cfe3de2 two consecutive periods agreed within 0.85 mV of equivalent gate stress (its limit is
1 mV). The ageing law's coefficients (n = 0.25, gamma_G = 2/V, gamma_D = 1/V) are the project's assumptions. The
Ilmenau dissertation "Modelling of reliability in the design and verification of mixed-signal circuits"
(section 4.4) gives the forms of the degradation models, not values for this kit. With these coefficients
the largest shifts fall on the clock generator's delay inverters, whose timing the response does not
depend on, and the OTA and bias devices move by about a millivolt, so the bounds with 50 mV on every device
are recorded beside the row. `doc/plots/ageing_shifts.png` shows the shifts.

## What you need

- The IHP SG13G2 kit under `PDK_ROOT`.
- ngspice 45.
- Python 3 with numpy, scipy, matplotlib and pytest. `requirements.txt` pins them, with KLayout's Python
  module for the layout (set `PYTHON_EXE` to use another interpreter for it).
- **signoff**, the project's sign-off tool. Run `signoff help` for its commands.

`signoff run` prints one verdict as its last line, and only **SIGNOFF PASS** is signed off. **SIGNOFF
OPEN** means that everything that failed stands in `signoff/pending`, with its reason. A PASS covers what
`signoff/beglif.toml`, `signoff/beglif4.toml` and `signoff/ota.toml` configure. The first holds the
specification's rows and planted faults. The second holds the cascade's rows, which are the project's own
(`signoff/beglif4.limits.toml`, from the plan's section on the cascade), and its planted fault. The third
holds the drawn OTA: the kit's DRC deck, LVS, and its own row on the extracted OTA alone. `signoff/pending` holds the parts of the specification not built yet and the project's own open
rows, `supply_model` and `ci_time`. No release is cut while a row stands there.

The filter's only logic is its clock generator, drawn in transistors (`spice/clkgen.spice`). Its own bench
(`benches/clkgen.sp`) judges it at every corner, on the project's rows `clk_gap`, `clk_span`, `clk_delay`
and `clk_current`, and catches the planted fault `nor1_fed_from_p2` at tt. Nothing is synthesised, so the project has no
OpenROAD flow, no Icarus reset test and no Liberty view.

## How you run it

- Run `make check` to test the project. It is the test command, and `.ci/run` calls it. It runs pytest,
  draws and extracts the layout from source, and measures two of the kit's rules on it with
  `layout/rules.py` (LU.b and the space beside wide metal). Then it runs `signoff run` on every
  configuration in `signoff/`, the filter (`-j 5`) and the cascade (`-j 3`) side by side, and writes the
  datasheet into `build/datasheet/`, so a generator that fails fails the check. Its budget with the cascade
  is 45 minutes on 8 cores. The checks with the cascade took 71 minutes and 534 CPU-minutes (085bf7f)
  and 66 minutes and 400 CPU-minutes (55e4b3e). `doc/failures.md` records each check, and `ci_time` stands
  open in `signoff/pending`.
- Run `make test` for pytest alone, about 40 s.
- `.ci/run` installs what the project uses (`requirements.txt`), prints `signoff/pending` and runs
  `make check`.
- Run `make sim` to simulate the response at the typical corner on transistors. It takes about 10 minutes
  and writes its plot under `build/plots/`. The committed `doc/plots/response_tt.png` is a copy made on
  purpose.
- Run `make layout` to draw the OTA into `build/layout/ota.gds`, in a few seconds. Run `make extracted` for
  its extracted netlist and `make layout-plot` for its picture.
- Run `make datasheet` after `make check` (or `signoff run` on `signoff/beglif.toml` and
  `signoff/beglif4.toml`) to write `doc/datasheet.md` and its plots from those runs and the model. It
  takes seconds.
- Run `make ageing` for the ageing flow at ss_hot, with the table of the largest threshold shifts. It
  takes about 11 minutes and writes its plot under `build/plots/`.
- Run `make ageing-bound` for the drift with 50 mV on every MOS, on the OTAs alone and with
  gamma_G = 1/V, beside the numerical floor (`doc/ageing_bound.md`). It runs the ageing bench, then four
  tone runs two at a time, about 50 CPU-minutes and 30 minutes.
- Run `make thd-2vpp` for the 2 Vpp headroom run at tt (`doc/thd_2vpp.md`), one whole-filter transient of
  135 cycles, about 11 CPU-minutes.
- Run `make crossings` for each block's bench at the crossings of the specification's ranges
  (`doc/crossings.md`). It takes about 9 CPU-minutes, 5 minutes on 2 cores.
- Run `make ota-mismatch` for the OTA's supply error under mismatch, device by device at every corner
  (`doc/ota_mismatch.md`), in under a minute.
- Run `make mc` for the start-up and response benches at tt with five fixed mismatch seeds
  (`doc/mc.md`). It is 12 runs of 65 and 117 cycles, two at a time, about 110 CPU-minutes.
- Run `make psrr-mc` for the psrr bench at ss_cold on ten seeds that are not the check's (`doc/mc.md`),
  two at a time, about 120 CPU-minutes.
- Run `make offset-mc` for the output offset on ten seeds that are not the check's, at tt and ss_cold
  (`doc/mc.md`), 20 runs of 50 cycles, two at a time, about 86 CPU-minutes.
- Run `make cascade-corners` for the cascade's transistor rows at every corner (`doc/cascade.md`): the
  response (DC level, 20 kHz and 100 kHz, each on its own record), THD at 1 Vpp and 10 kHz, and the supply
  rejection on mismatch seeds 1 and 2. It is 28 ngspice runs of 100 to 150 cycles, nine at a time; on
  55e4b3e it took 8.5 CPU-hours and 76 minutes on 8 cores.
- Run `make psrr-window` for the psrr bench's reading against 255-cycle records at the check's corners and
  seeds (`doc/psrr_window.md`), four at a time, about 150 CPU-minutes.

The top-level decks (`benches/response.sp`, `thd.sp`, `psrr.sp`, `startup.sp`, `polarity.sp`, `offset.sp`)
are plain ngspice decks, and `benches/harness.spice` holds what surrounds the IP in them, by part.
`python3 -m benches.deck NAME` runs one with the corner's models and cells, then its post script. Every
bench runs as a module from the project's root, as `signoff/beglif.toml` names them.

Each transistor record that reads a gain or a tone starts at least 2.5 time constants (11.5 us) of the
filter's pole pair after the start or the last step. Its reading fits the DC level and the tones beside
the free ringing of that pair (`beglif.measure.tones_ringing`), whose poles start at the design's and
move to the filter's own. A whole-filter transient can stop with "timestep too small" at a point that its
step sequence happens to hit (`doc/failures.md`). The runner then runs it again from the start with a 5 ns,
then a 4 ns maximum step in place of 10 ns. It prints a note that names the stopped run, and takes the
figures from the run that reached its end. The command benches' transients do the same.

## The folders

| folder | holds |
|---|---|
| `spice/` | the blocks, hand-written subcircuits; the cascade's stages, written by `stages.py` from their plate counts |
| `benches/` | ngspice decks and their post scripts, the deck runner `deck.py`, the command benches (`stability`, `noise`, `model`, `ageing`; `model4` and `step4` for the cascade), the cascade's decks (`step4`, `tone4`, `thd4`, `psrr4`), the records' scripts, the OTA's block decks and their shared set-up (`ota_fixture/`) |
| `beglif/` | Python: raw reader, netlist flattening, measurements, ageing law, aged netlist, model, and what the benches share (`rig`, `post`, `frozen`, `figures`, `supply`, `ageing_runs`) |
| `layout/` | the OTA's layout script, the finger merge of its extraction, the balance check of its halves, the project's own rule script (LU.b, wide-metal space) |
| `tests/` | pytest known answers, with their inputs in `cases/` and the planted test bugs in `faults/` |
| `signoff/` | `beglif.toml` and the locked limits' copy, `beglif4.toml` and the cascade's own limits, `ota.toml` and its own limits, `pending` |
| `doc/` | `datasheet.md` and its generator, `design_review.rst`, `failures.md`, the records of the make targets above, plots |
