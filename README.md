# Beglif

Beglif is a fully differential switched-capacitor low-pass filter IP for IHP SG13G2. It gives a
second-order Butterworth response with a 20 kHz corner and is clocked at 1 MHz. It uses sg13_hv MOS,
cap_cmim and rppd, and runs at 3.0 to 3.6 V and -40 to 125 C. It is the band-limiting stage ahead of the
ADC of an automotive sensor interface that shares its 3.3 V supply with digital logic. Its response stays
within its limits after ten years of modelled transistor ageing.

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

The OTA with its CMFB is drawn. `layout/ota.py` places the kit's PCells one at a time and writes every
wire as a segment or a via (`make layout`). The input pair is common-centroid in two rows, ABBA over
BAAB, with a dummy gate abutted at each row end. Each mirror and cascode pair is interdigitated in one row
with end dummies, and every via that carries current has two cuts or more. The CMFB is one cell, placed
mirrored beside each side of the core. `make layout-plot` draws its picture, `doc/plots/ota_layout.png`.
`make extracted` extracts it with Magic, merges each device's fingers back into one instance
(`layout/merge_fingers.py`) and checks that the halves of every matched pair agree within 2 % in drain
area and wiring capacitance (`layout/balance.py`). Every row simulates that netlist. The datasheet gives
its size.

## Results

Every figure of the datasheet comes from one run of `make check` on a clean clone of commit bc7943c,
2026-12-25. The run ended SIGNOFF PASS for both configurations. The filter met all 25 rows and caught all
6 planted faults. The drawn OTA passed the kit's DRC deck, LVS and its own row, and its planted layout
fault was caught. The whole filter is simulated with both OTAs extracted and every other block schematic.
The clock generator's own rows come from its bench alone, schematic. Some rows come from the model, and
the datasheet marks them.

See the results in [the datasheet's table](doc/datasheet.md#results), with each row's limit, the figure at
each corner, the worst margin and the bench. The datasheet also defines the corners and gives the error
budget, the noise by part, the supply rejection beside the model's, the response over corners and the
alias rejection. `signoff/pending` lists what is still open.

The drawn OTA alone has a row of its own, the open-loop DC gain with the outputs at VCM +- 0.5 V a side
(`benches/ota_ac.sp`, extracted). At its limit of 60 dB the finite gain takes about a ninth of the DC
gain row's 0.2 dB. It read 76.1 dB at tt, 75.0 dB at ss_hot, 74.6 dB at ss_cold and 74.7 dB at ff_cold
in the check of bc7943c, on the redrawn OTA.
The project's own rule script (`layout/rules.py`) checks two of the kit's rules on the GDS. LU.b is met,
with the farthest N+ 17.6 um from a tie. No space beside wide metal is under its limit.

The supply rejection meets its 60 dB stretch at every corner for both seeds. Mismatch sets it: the OTA's
input pair, long enough that its length draw moves little with the input common mode, and its cascoded
tail keep the OTA's supply error at about 60 uV/V at one sigma (`make ota-mismatch`). Ten further seeds at
ss_cold read 72.2 to 83.4 dB (`make psrr-mc`, `doc/mc.md`). The model's supply coupling now measures each
OTA's supply error on the filter's own netlist frozen in each phase, with the same mismatch draws as the
psrr run, and adds the capacitors against VCM's ripple; it still reads 1.5 to 5.1 dB off the transistors,
which stands open as `supply_model` in `signoff/pending`.

A fixed-seed mismatch run (`make mc`, `doc/mc.md`) gives each seed's output offset, -0.9 to 3.0 mV over
five seeds at tt (sigma 1.55 mV). The specification sets no offset, and the datasheet gives it. Every seed
settles to its own final value within 18.3 us, and its final value less its offset is 0.1001 V.

The ageing run integrates each device's stress over one settled clock period at tt, 3.6 V, 125 C. Two
periods agree within 0.15 mV of equivalent gate stress. The run shifts the most stressed device by 50 mV
and the others by the same law, then runs the fresh and aged filter at ss_hot. The largest shifts fall on
the clock generator's delay inverters, whose timing the response does not depend on. The law's
coefficients (n = 0.25, gamma_G = 2/V, gamma_D = 1/V) are the project's assumptions. The Ilmenau
dissertation "Modelling of reliability in the design and verification of mixed-signal circuits"
(section 4.4) gives the forms of the degradation models, not values for this kit. With these
coefficients no OTA or bias device moves by more than 1.1 mV (the check of 330e39f). So `make
ageing-bound` records the drift with 50 mV on every MOS, on the OTAs alone and with gamma_G = 1/V, beside
the numerical floor (`doc/ageing_bound.md`). `doc/plots/ageing_shifts.png` shows the shifts (model of
ageing, schematic).

`doc/plots/response_tt.png` shows the response: schematic samples over the model's H(z), from the response
run of an earlier check.

## What you need

- The IHP SG13G2 kit under `PDK_ROOT`.
- ngspice 45.
- Python 3 with numpy, scipy, matplotlib and pytest. `requirements.txt` pins them, with KLayout's Python
  module for the layout (set `PYTHON_EXE` to use another interpreter for it).
- **signoff**, the project's sign-off tool. Run `signoff help` for its commands.

`signoff run` prints one verdict as its last line, and only **SIGNOFF PASS** is signed off. **SIGNOFF
OPEN** means that everything that failed stands in `signoff/pending`, with its reason. A PASS covers what
`signoff/beglif.toml` and `signoff/ota.toml` configure. The first holds the specification's rows and
planted faults. The second holds the drawn OTA: the kit's DRC deck, LVS, and its own row on the extracted
OTA alone. The parts not built yet (the later work), what is still open and the check's CPU time stand in
`signoff/pending`. No release is cut while a row stands there.

The filter's only logic is its clock generator, drawn in transistors (`spice/clkgen.spice`). Its own bench
(`benches/clkgen.sp`) judges it at every corner, on the project's rows `clk_gap`, `clk_span`, `clk_delay`
and `clk_current` and the planted fault `nor1_fed_from_p2`. Nothing is synthesised, so the project has no
OpenROAD flow, no Icarus reset test and no Liberty view.

## How you run it

- Run `make check` to test the project. It is the test command, and `.ci/run` calls it. It runs pytest
  (about 20 s), draws and extracts the layout from source, and measures two of the kit's rules on it with
  `layout/rules.py` (LU.b and the space beside wide metal). Then it runs `signoff run` on every
  configuration in `signoff/` and writes the datasheet into `build/datasheet/`, so a generator that fails
  fails the check. On 8 cores, with nothing else running, it took 26.4 minutes and 161 CPU-minutes on a
  clean clone of 20447ea (2026-12-25): 21.7 minutes for the specification rows and 4.1 for the planted
  faults, which run after them. The budget is 30 minutes and 240 CPU-minutes.
- Run `make test` for pytest alone, about 20 s.
- `.ci/run` installs what the project uses (`requirements.txt`), prints `signoff/pending` and runs
  `make check`.
- Run `make sim` to simulate the response at the typical corner on transistors. It takes about 10 minutes
  and writes its plot under `build/plots/`. The committed `doc/plots/response_tt.png` is a copy made on
  purpose.
- Run `make layout` to draw the OTA into `build/layout/ota.gds`, in a few seconds. Run `make extracted` for
  its extracted netlist and `make layout-plot` for its picture.
- Run `make datasheet` after `make check` (or `signoff run signoff/beglif.toml`) to write
  `doc/datasheet.md` and its plots from that run and the model. It takes seconds.
- Run `make ageing` for the ageing flow at ss_hot, with the table of the largest threshold shifts. It
  takes about 11 minutes and writes its plot under `build/plots/`.
- Run `make ageing-bound` for the drift with 50 mV on every MOS, on the OTAs alone and with
  gamma_G = 1/V, beside the numerical floor (`doc/ageing_bound.md`). It runs the ageing bench, then four
  tone runs two at a time. The run that `doc/ageing_bound.md` records, on the 121-cycle tone records of
  that time, took 74 CPU-minutes and 44 minutes; the tone records are now 66 cycles.
- Run `make thd-2vpp` for the 2 Vpp headroom run at tt (design review R2), recorded in
  `doc/thd_2vpp.md`. It is one whole-filter transient of 135 cycles, an estimated 8 to 10 CPU-minutes.
- Run `make crossings` for each block's bench at the crossings of the specification's ranges
  (`doc/crossings.md`). It takes about 9 CPU-minutes, 5 minutes on 2 cores.
- Run `make ota-mismatch` for the OTA's supply error under mismatch, device by device at every corner
  (`doc/ota_mismatch.md`), in under a minute.
- Run `make mc` for the start-up and response benches at tt with five fixed mismatch seeds
  (`doc/mc.md`). It is 12 runs of 65 and 145 cycles, two at a time, about 110 CPU-minutes.
- Run `make psrr-mc` for the psrr bench at ss_cold on ten seeds that are not the check's (`doc/mc.md`),
  two at a time, about 70 CPU-minutes.

The top-level decks (`benches/response.sp`, `thd.sp`, `psrr.sp`, `startup.sp`) are plain ngspice decks, and
`benches/harness.spice` holds what surrounds the IP in them, by part. `python3 -m benches.deck NAME` runs
one with the corner's models and cells, then its post script. Every bench runs as a module from the
project's root, as `signoff/beglif.toml` names them.

Each transistor record that reads a gain or a tone starts at least 2.5 time constants (11.5 us) of the
filter's pole pair after the start or the last step. Its reading fits the DC level and the tones beside
the free ringing of that pair (`beglif.measure.tones_ringing`), whose poles start at the design's and
move to the filter's own. A whole-filter transient can stop with
"timestep too small" at a point that its step sequence happens to hit (`doc/failures.md`). The runner then
runs it again from the start with a 5 ns, then a 4 ns maximum step in place of 10 ns. It prints a note that
names the stopped run, and takes the figures from the run that reached its end. The command benches'
transients do the same.

## The folders

| folder | holds |
|---|---|
| `spice/` | the blocks, hand-written subcircuits |
| `benches/` | ngspice decks and their post scripts, the deck runner `deck.py`, the command benches (`stability`, `noise`, `model`, `ageing`), the crossing and mismatch scripts and the block decks |
| `beglif/` | Python: raw reader, netlist flattening, measurements, ageing law, aged netlist, model, and what the benches share (`rig`, `post`, `frozen`, `figures`, `ageing_runs`) |
| `layout/` | the OTA's layout script, the finger merge of its extraction, the balance check of its halves, the project's own rule script (LU.b, wide-metal space) |
| `tests/` | pytest known answers, with their inputs in `cases/` and the planted test bugs in `faults/` |
| `signoff/` | `beglif.toml`, the locked limits' copy, `ota.toml` and its own limits, `pending` |
| `doc/` | `datasheet.md` and its generator, `design_review.rst`, `failures.md`, the records of the crossings, the mismatch runs, the OTA's mismatch by device, the ageing bounds and the 2 Vpp run, plots |
