# Design failures

Each note names a failure that this design met. It tells you what you see, why it happens and what to do.
A note marked "attempt" records an attempt at a row that is still missed. The notes are grouped by topic,
oldest first within each group.

## Blocks

### The transmission gate's on-resistance exceeds 2 kOhm at ss_hot

If you size the transmission gate at ss, 3.0 V, -40 C, it fails when hot. An NMOS of 2 um and a PMOS of
6 um give 1.75 kOhm at the cold corner. The mobility loss at 125 C makes that 2.26 kOhm at ss, 3.0 V,
125 C.

Size it with an NMOS of 2.5 um and a PMOS of 7.5 um. The worst is then 1.79 kOhm, at ss_hot, and it reads
1.41 kOhm at ss_cold (`benches/tgate_ron.sp`).

### The clock generator's delays are too short at the fast corner

The first delay stages had L = 2 um inverters loaded by 97 fF and 38 fF of cmim. At ff_cold they gave a
3.2 ns non-overlap and a 1.9 ns p1 -> p1d delay. Their delays spread about 2.8 times from there to ss_hot.

Use L = 4 um delay inverters with cmim plates of 9 x 9 um and 5.5 x 5.5 um. They give 6.5 ns and 3.9 ns at
ff_cold (`benches/clkgen.sp`).

### phs rises with p2

With p2d rising together with p2, phs = AND(s2, p2) rose only 0.2 ns after p2.

Take p2d as the AND's input instead. phs then rises 0.4 to 0.9 ns after p2 and falls 9 to 24 ns before it.

### The p1 -> p2d span exceeds the plan's 25 ns budget at ss_hot

The conducting pair p1 (off) -> p2d (on) spans the p1 -> p1d delay plus the gap. It read 30.5 ns at ss_hot
against 10.6 ns at ff_cold, a spread of 2.9 times between those corners.

Use MOS gate capacitors in the delay stages (see "The cmim delay capacitors stop the whole-filter
transient"). The spread then falls to 2.3 times. With 20 % less delay capacitance the span is 23.8 ns at
ss_hot, with 6.3 ns of gap and 3.8 ns of p1 -> p1d delay at ff_cold (`benches/clkgen.sp`).

## Convergence of the whole filter

### The whole filter has no operating point

If you ask ngspice for the operating point of the whole filter, with `.op` or as the transient's initial
point, gmin and source stepping both fail. The clock generator's latch has two stable states, and the
summing nodes and CMFB nodes sit on capacitors only. `.ic` on the summing nodes does not help. With
`rshunt` the solver settles into a dead state, with the outputs at VDD and the CMFB node at 0 V.

Start every top-level bench from rest instead. Ramp the supplies, the clock, iref and the input common mode
from 0 in 2 us, and run the transient with `uic`, as the chip itself starts.

### The transient stops with "timestep too small" at clock edges

The transient stopped just after a clock edge (p1 falling), at 0.8 us to 19 us depending on the options
(`reltol=1e-3` or `1e-4`, trapezoidal or gear, `xmu`). ngspice always reported the input node. Plain
resistors in place of every rppd failed alike, while ideal bias voltages in place of the bias block ran
through. The nodes that rang from step to step were the clock generator's series-stack and delay nodes,
which float on femtofarads while their devices are off.

Set `.option rshunt=1e10`, a simulator option that puts 10 GOhm from every node to ground. Use it with gear
integration and `reltol=1e-4`. Against the summing nodes' 13 pF it is a 0.13 s time constant. Against the
OTA's output resistance of a few MOhm it is a 0.1 % change of gain. With it 30 us ran in 110 s at tt, about
3.7 s of CPU per clock cycle.

### The cmim delay capacitors stop the whole-filter transient

Even with `rshunt`, runs stopped at clock edges with "timestep too small". Node dumps showed the clock
generator's delay nodes moving at every failure. The kit's cmim has a 55 mOhm series resistor. On a node
driven by a 0.3 um / 4 um inverter (about 1 uS) it leaves the Newton step ill-conditioned. A diagnostic,
not committed, showed it: with a copy of the cmim model without its series resistor on the clock
generator's four delay capacitors only, the 90 us start-up run went through.

Load the delay nodes with MOS gate capacitors instead, NMOS to vss and PMOS to vdd. They are flat within
+-20 % over the swing, and they are kit devices that the solver handles.

### The psrr runs with mismatch stall in the supply ramp at ff_cold

With the fixed-seed mismatch draws at ff, 3.6 V, -40 C, both samples stopped at 0.43 us with "timestep too
small". The supply was at 0.77 V, every device was below threshold and the clock generator's delay nodes
were undecided. Without mismatch the same deck had run through.

Ramp the psrr bench's supplies in 0.5 us (0.2 us also ran), so that the circuit spends little time below
threshold. Start-up itself is the startup bench's to judge, with its 10 us ramp.

### The second psrr sample at ff_cold stops at 170 us

With the 0.5 us ramp the first ff_cold sample ran through (63.9 dB). The second stopped at 170 us at a
clock edge, with "timestep too small". On that very deck a 5 ns maximum step ran through (62.7 dB), and so
did `rshunt=1e9` (62.6 dB). `reltol=5e-5` was slower and not needed.

Give the psrr bench a maximum time step of 5 ns. It is a purely numerical change, and the circuit is
untouched.

### A crossed input pair stops the start-up run at ss_cold

With the prefilter's outputs crossed into the biquad (the planted fault `input_crossed`), the start-up run
at ss_cold stopped at 4.57 us, with the supply at 1.4 V and "timestep too small" at net clk. On the clean
tt start-up deck, a 20 ns maximum step, `chgtol=1e-12`, `trtol=20` or `reltol=3e-4` stopped the same way
between 3.2 and 19 us. These were runs of 2026-12-24, 12 to 20 us each, outside sign-off. `itl4=60`
changed nothing, so Newton does not fail for want of iterations.

Each stop ends with the step cut to about 1e-20 s. There the capacitor stamps outweigh the 10 GOhm shunts
by some 18 decades, so cutting the step makes the matrix worse, not the step easier. The clean design had
run through at every corner on the step sequence it happened to take.

Add `cshunt=1e-15` in every top-level bench beside `rshunt`. It puts 1 fF from every net of the netlist to
ground, under any net's wiring capacitance. With it the crossed-input case runs through at all four
corners and settles at -0.0996 to -0.0998 V, so the start-up rows fail, a clean catch. The `trtol=20` deck
runs through too. The clean start-up figures are unchanged to 0.05 us and 0.1 mV.

It does not cure every case. The 20 ns step and `chgtol=1e-12` decks, and the planted CMFB-open fault at
ff_cold, still stop between 3.1 and 3.7 us of the ramp, with the supply near 1.1 V. 2 fF ran the last one
through, while 3 fF and 5 fF did not. `cshunt=1e-14` and `1e-13` (and `rshunt=1e9`) ran every one of these
through, but neither is taken. 10 fF on every net takes the clock generator's widest span at ss_hot from
23.8 ns to 27.6 ns, past its 25 ns budget (`clkgen.sp` at ss, 3.0 V, 125 C; 1 fF gives 24.2 ns). 1 GOhm
leaks 1.65 nA from each summing node. The clock generator has about 1 ns of that budget left for wiring,
so keep its nets short when you draw it.

### The response run at ff_cold stops at 234 us

In the whole check of 2026-12-24 the response run at ff_cold stopped at 234.0006 us with "timestep too
small". It was the new 260-cycle record, with `cshunt`. The stop fell in the clock's falling edge, while the
clock generator's input buffer switched. A rerun of the same deck stopped at the same instant, so the stop
is deterministic, not a machine's. Every other run of that check went through.

On the start-up decks that stop the same way (above), the linear solver (KLU), `pivrel`, `pivtol`, `gmin`
and `itl4` move nothing. The failing instant stays the same to six digits. Any change of the step sequence
moves the stop away or elsewhere. So the cause is a point that a step sequence can hit, not a setting.

As for psrr, give the response bench a 5 ns maximum step. All four corners then ran through. tt, ss_hot
and ss_cold were unchanged to the fourth decimal. ff_cold read -0.016 dB at DC, -2.998 dB at 20 kHz and
-27.88 dB at 100 kHz. The cause of these stops is not fixed. A change of circuit or record can meet one
again, and a stopped run fails the check.

### A whole-filter transient stops at some step sequences: the runner retries it

With the clock buffer and a 10 ns maximum step, the response run at ff_cold stopped at 0.617 us of the
supply ramp with "timestep too small". Runs of the same filter with a tone input had gone through 100 us
at ff_cold, and the psrr runs at ff_cold went through. The cause is not found (see the notes above). A
stop depends on the step sequence, which every change of circuit, stimulus or corner moves.

The runner `beglif.raw.run_transient` therefore runs a transient that stops this way again from t = 0,
with the next maximum step of 10 ns, 5 ns and 4 ns, three times at most. The bench prints a note naming the
stopped run, and the figures come from a run that reached its end. The top-level decks run through
`benches/deck.py`, and the command benches call it for their transients. The ageing bench runs fresh and
aged on the same step. The ff_cold response run that stopped with 10 ns ran through with 5 ns. It read
-0.0175 dB at DC, -3.0008 dB at 20 kHz and -27.88 dB at 100 kHz.

## The stability bench: the filter frozen in a phase

### The frozen-phase `.op` has no solution with 1 TOhm holds

If you hold every net of the filter through 1 TOhm at its settled value, `.op` diverges to NaN in gmin and
source stepping. In ngspice a second `.op`, after altering 1 GOhm holds to 1 TOhm, does not start from the
first solution. With `rshunt` the solver converged to a dead state.

Hold through 1 GOhm instead. Those holds converge.

### The frozen-phase `.op` misses the transient by up to 1.1 V

In a frozen phase each OTA's feedback is capacitive, so its DC loop is open. 76 dB of gain turns the
microvolts by which the held inputs differ from a DC balance into volts at its outputs. The output common
mode does the same against the held CMFB node.

Pin those nets, the OTA outputs and the CMFB nodes, at DC through 1e12 H to their settled values. With
their capacitance that is 0.04 Hz, open across a sweep from 10 kHz. Every other net stays free and is
checked against the transient within 20 mV.

### Leakage at 125 C moves the summing nodes 51 mV in the frozen `.op`

At ss_hot the junction leakage of the off switches on a summing node, tens of pA, drags that
capacitor-only node through its 1 GOhm hold. It lands 51 mV from the transient. This is the failure mode
that design review R4 named.

Pin every net that no DC path sets in a frozen phase through 1e12 H. These are the summing nodes, the
switched plates that join them, the CMFB node and its refresh plates, and each OTA's outputs. The nets with
a DC path of their own stay free. They read 0.1 to 0.25 mV from the transient at ss_hot, ss_cold and
ff_cold.

## Ageing

### The stress window misses its first point

ngspice kept no time point at the start of the saved window, even with a bench pulse edge there. Two
points also landed femtoseconds apart on one breakpoint.

Save from 20 ns before the window and cut it at the breakpoint. Take the nearest point within 1 ppb of the
span.

### Two settled periods differ node by node by 7 to 27 mV

On the clock generator's nodes the simulator places an edge a few picoseconds differently from one period
to the next, on slopes of 25-40 V/ns. Glitch depths depend on its step control. Only `reltol=1e-5 trtol=1`
read under 1 mV, at about 10 s of CPU a clock cycle (18.6 min for the stress run).

Compare the two periods on what the flow integrates instead. That is each device's damage integral, as the
equivalent gate voltage |ln(I2/I1)| n / gamma_G. The bench prints the node-wise figure beside it.

### The fresh tone run loads no device models

In `make ageing-bound` on 72375d1 (2026-12-26) the ageing bench's fresh tone run stopped at once with
"Unknown model type psp103va", while the aged run beside it ran through. The two runs share the bench's
folder, and each copied the kit's `.spiceinit` into it as it started. The second copy rewrote the file in
place while the first ngspice read it, so that run loaded no OSDI models.

Replace the init file whole (copy it under a name of its own, then rename it) in `beglif.raw.run_ngspice`,
so that a reader sees the old file or the new one, never a half-written one.

## Noise

### The ADC's own sampling noise reads as the filter's

The first run of the completed noise model at tt read the output as the ADC samples it (frozen phase 2,
`.noise` of the filter's output pins). It read 160 uV rms, half of it above 600 MHz, and the model's total
104 uV. At those frequencies the output node carries the thermal noise of the ADC's own sampling switch
into its 2 pF. That is the ADC's kT/C, about 64 uV differential, and the filter's pins see every frequency
the switch passes.

In the phase that the ADC samples, replace each ADC switch by its on-resistance at VCM and make it
noiseless (`noisy=0`). The noise bench measures that resistance on a tgate beside the circuit (919 Ohm at
tt) and reads the noise on the ADC's capacitors. That part read 67 uV, and the total 81.8 uV.

### `setplot noiseN` misses its plot after an extra `.op`

The noise bench read each analysis's totals from the plots `noise2`, `noise4` and so on, by number. The
ADC's on-resistance needs a second `op`. With it, ngspice numbered the noise plots from `noise3`, so every
total read as an empty vector and the run stopped.

Read `onoise_total` right after each `noise`. Its totals plot is then the current one.

## Sign-off, benches and planted faults

### The start-up case S1 as a goal measures nothing

The second review's case S1 was first kept as a [[goal]] on the start-up bench's figure
`startup.final_dm_v`. The whole-project run (spec 17 of 17 met) then failed its goals check, since a goal
sees only the specification rows' figures, not a bench's own.

Make the case a project [[spec]] row. It is `startup_final`, in `signoff/beglif.toml` (not in the locked
limits), judged at every corner like the locked rows.

### The planted fault cmfb_open is not a clean catch (listed miss)

The fault puts the CMFB sinks on the reference line, which opens the common-mode loop. The whole-project
run found the start-up row failed at tt, not settled, with the common mode 76 mV off VCM. At ss_hot it was
met, since the replica-biased sinks hold the common mode within 36 mV of VCM. At ss_cold and ff_cold the
start-up simulation stopped with "timestep too small", and a crash is no catch.

It was not fixed then. The case stayed in and stood in `signoff/pending` as a listed miss, until a fault
that the start-up row catches cleanly at every corner was built. Design review V6 later aimed the fault at
the common-mode loop's stability rows instead (see "The planted fault cmfb_open is built without its
extraction").

### The clock generator's `meas` results read as figures in seconds and amperes

As a sign-off deck, `benches/clkgen.sp` printed each `meas` result (`t1_off_n = 2.76e-06`,
`iavg = -9.8e-06`) beside its figures. signoff judges every `name = number` line of a deck.

Write every `meas` to `meas.txt`, and print only the figures, in ns and uA. A failed `meas` still voids the
run. The record went from 3.45 us to 2.45 us, about 43 CPU-seconds a corner. The second period reads as
the third did, within 1 ps and 0.1 nA at tt.

### The planted fault cmfb_open is built without its extraction

In the check of 98ebced both `cmfb_open` entries went uncaught. Their build remade the GDS (`make layout`)
but not the extracted netlist. signoff refused the stale netlist as no extraction of the patched cell, so
pm_cm1 and pm_cm2 gave no value.

Build the fault with `build = "make extracted"`, which draws the layout and extracts it. A run of the
stability bench at ff_cold on a patched copy, built that way, read 0 deg on both common-mode rows.

### The layout build of cmfb_open_ota2 crashes beside another build

In the clean-clone check of 18e68d1 the build of `cmfb_open_ota2` stopped in the kit's PCell library. As
the library loads, it writes and deletes `bondpad_code_pre.py` in the temp folder. The build of
`cmfb_open`, running at the same time, had deleted it first. That check (2026-12-24) ran lock 2 of 2 and
spec 18 of 18 in 2615 s. It took 68.2 minutes of wall time and 21,721 s of user time, and ended SIGNOFF
FAIL for beglif, exit 2.

`layout/ota.py` now gives each run a temp folder of its own. Four builds at once then ran through. The
clean-clone check of 1c3911a, which has the fix, passed (see its record under "CI time").

## Layout of the OTA

### The first DRC run fails three rules

The first GDS of `layout/ota.py`, with the core rows only, failed the kit's deck on three rules.

- TGO.e: each PCell draws its own thick-oxide marker, and neighbours closer than 0.86 um broke the rule.
  Draw one marker over each group of devices.
- M2.d: a dummy's gate bar, 0.4 x 0.3 um, was under the 0.144 um2 minimum area. Make every bar at least
  0.5 um long.
- M2.b: via pads 0.31 um tall on bars 0.30 um tall left notches of 5 nm. Make pads and bars both
  0.32 um.

With the CMFB blocks, TM1.a failed where a capacitor's TopMetal1 tab met the plate. From the corner to the
corner it was 1.5 um against 1.64 um. Start the tab 2.5 um inside the plate.

### LVS stops at supply rows joined only through the substrate

The three vss tap rows, and the two vdd rows, were each wired to their own devices. They met one another
only through the substrate and the well. signoff's LVS stops there, since the CMFB sinks' sources reached
the port vss only through the substrate.

Join the rows of a supply with a Metal3 column at each side, running on to its channel track. The first
column sat 0.26 um from a dummy's column, and their Via2 cuts stood 0.2 um apart (V2.b). The columns now
sit 17.5 um and 18.3 um from the axis.

### The clock tracks couple 15 fF into the CMFB node

In the first track order the CMFB node's Metal4 track ran beside p2 across the whole width, about 160 um.
Magic extracted 15 fF from cmc to p2, and 14 fF between the two clock lines of each phase.

Group the clocks together, with vdd and vss between them and cmc. cmc now couples 29 fF to vss and under
1.5 fF to every clock line.

### Every extracted finger is a device, and it costs about a third more CPU

Magic extracts each finger as a device of its own: 104 in the OTA against 35 in the schematic, 12 of them
dummies. The response bench at tt (`signoff sim`, 2026-12-24, two runs side by side) took 1954 s of CPU
with Magic's netlist against 1198 s on the schematic, 63 % more.

Merge parallel fingers back into one instance each with `layout/merge_fingers.py`. It sets `ng` to the
number of fingers, sums the junction areas on their nets and drops the shorted dummies. All of Magic's
capacitors are kept. Both configurations simulate the merged netlist (`extracted`), and signoff checks
that it matches the schematic. The same bench on it took 1173 s, with the same figures as on Magic's
netlist to 0.0001 dB: -0.0248 dB at DC, and -3.0104 dB at 20 kHz against -3.0105 dB. Per clock cycle the
whole filter with the extracted OTA costs about 4.9 s of CPU (1173 s for 240 cycles, three runs side by
side).

### The redrawn OTA: LVS counts a dummy gate on vss as a device

The OTA was redrawn for its new sizes with the pair in two rows (ABBAABBA over BAABBAAB) and each mirror
and cascode pair in one row (ABBAABBAAB), each row ended by a dummy gate abutted on its diffusion. A dummy
with its gate on vss and its outer strip on the drain net (fn, fp, sn, sp, tc) is a device to LVS, which
the schematic does not have. Put the dummy's gate, source and drain all on the end strip's net.

Magic then gives each such dummy a junction that is not drawn, 35 um2 of area and 470 um of perimeter on
each fold node. `layout/merge_fingers.py` leaves out every device whose gate, source and
drain share one net, as LVS does, which also drops their real junction (16 um2 a fold node). Their gate
capacitance to the bulk on fn, fp, sn and sp is not simulated.

### The redrawn OTA's halves differ by 5 % in capacitance

In the first balanced drawing fn and fp differed by 5.2 % and sn and sp by 5.9 %: one half's bar lay next
to the row's gate bar and the other's did not. Each pair of half bars now lies between two copies of the
gate bar, and the halves swap levels from row to row: 0.11 %. The CMFB blocks were not true mirror images
(the switches were not mirrored; ran_b and rap_b differed by 1.5 %); the CMFB is now one cell placed
twice, mirrored, 0.00 %. `layout/balance.py` (run by `make extracted`) prints each matched pair's drain
area and each differential net pair's wiring capacitance, and fails beyond 2 %.

Two DRC rules broke on the way: the PMOS cascodes' separate diffusions broke pSD.b (one pSD now covers the
row), and the dummy gates' vias broke M1.b and V1.b (each dummy's lead ends on a Metal1 bridge). With the
CMFB blocks in a line beside the core the OTA took 18,947 um2; stood beside it, 10,393 um2 (85 x 122 um).

### With the extracted OTA the supply rejection misses its stretch (54 to 60 dB)

In the check of 98ebced the supply rejection read 54.0 to 59.9 dB at the four corners, with two mismatch
seeds. The schematic had read 61.3 to 65.0 dB in the check of 330e39f. The row's 45 dB is met, and the
stretch of 60 dB is not.

Runs of 2026-12-24 at ss_cold (`signoff sim ... psrr --samples 0`) show where it comes from. Without
mismatch the extracted filter reads 106.6 dB and the schematic 152.9 dB, so the layout's own asymmetry
lies about 50 dB below the figure. An input pair drawn AABBBBAA shares each drain strip between two fingers
of its own device, so fn and fp have equal junctions, where ABBAABBA gives fn 15.9 um2 against 11.4 um2.
It read 54.02 / 59.39 dB against 53.99 / 59.48 dB, no change. The rejection is set by the mismatch draws.
A seed's draws fall on the extracted devices, which differ in name and order from the schematic's.

Nothing is changed. The pair stays ABBAABBA, and the stretch row gates nothing.

### The OTA's mismatch turns the input common mode's supply ripple into a differential error

The stretch of 60 dB was missed for seed 1 at every corner (54.0 to 54.7 dB, extracted). `make
ota-mismatch` (`doc/ota_mismatch.md`) shifts one device of the OTA at a time by one sigma of the kit's law
and reads the OTA's input-referred supply error, with the input common mode moving 0.72 V per volt of
supply, as in the filter. On the OTA of 2c4288b it read 291 to 328 uV/V at one sigma over the corners:

- the input pair's length draw, 191 to 211 uV/V a half at L = 0.7u. The common mode moves the pair's
  source, and its threshold moves by body effect, by an amount that depends on L. At an input common mode
  of 0.5 V/V it read a quarter less, at 1.0 V/V a quarter more.
- the CMFB sinks' threshold draws, 68 to 86 uV/V a half, and the fold sources' threshold and length, 20
  to 32. Their mismatch is referred to the input through gm ratios, and the pair's gm moves with the tail
  current, which the simple tail let follow the common mode.

Fix: the pair at 120u/1.4u (34 uV/V a half; 2u would give 15 at twice the area), and the tail cascoded
from vbnc, which leaves the sinks at 14 to 26 and the fold sources at 6 to 14 uV/V. The OTA's error is now
52 to 66 uV/V at one sigma. The psrr bench at ss_cold, schematic, read 70.6 dB for seed 1 and 73.4 dB for
seed 2 (`signoff sim ... psrr --corner ss_cold --schematic`), against 53.9 and 59.5 dB with the old OTA
extracted. The OTA alone keeps 74.6 to 76.1 dB of DC gain with the swing (schematic, `signoff sim
signoff/ota.toml ota_gain --schematic`), and the phase margins at ss_hot and ss_cold are 96.7 to 110.7
deg. The tail and its cascode keep VDS - VDSAT at 0.12 and 0.13 V at ss_cold.

## The supply rejection's model

### The model's supply deck finds no operating point at ff_cold, seed 2

In the clean-clone check of b182db8 (2026-12-25) the psrr bench's run at ff_cold sample 2 reached its end
(59.9 dB), but its post script stopped. The OTA supply deck (`benches/ota_supply.sp`, two OTAs with their
DC feedback through 1e12 H) failed gmin and source stepping with that draw at -40 C. So the row had no
value and the spec check ended in ERROR, with 21 of 22 rows and faults 6 of 6. The check ended SIGNOFF
FAIL for beglif, exit 2, after 70.9 minutes of wall time and 23,695 s of user time (395 CPU-minutes),
with other runs beside it.

`.nodeset` every OTA port at VCM. The deck then solved with each of the check's eight headers (four
corners, two seeds).

### For seed 1 the model reads 22 to 26 dB more rejection than the transistors

With the eight headers of that check, the model's supply rejection takes each OTA's supply error at its
input as that OTA's offset. It read 59.5 to 60.4 dB for seed 2, within 0.5 dB of the transistors' 59.5 to
59.9 dB at every corner. For seed 1 it read 76.5 to 79.9 dB, where the transistors read 54.0 to 54.7 dB.

The path that sets seed 1's rejection is not in the model. The OTAs' supply errors are 2 to 10 times
smaller there. The capacitors against VCM's ripple (about -90 dB) and the clock edges' charge are left
out. The path is not identified yet, and it stands open as `supply_model` in `signoff/pending`.

### The model's supply rejection on the filter's own draws: 1.5 to 5.1 dB off (attempt 1 at supply_model)

The psrr bench now measures each OTA's input-referred supply error on the filter's own flat netlist frozen
in each phase (`beglif.supply`), after a 15 us settling run. The frozen decks print every device's draws,
and the bench fails unless they match a run of the psrr deck's netlist that stops before its transient.
Frozen, the switched capacitors neither load VCM nor set the summing nodes' common mode, so each OTA's
pins are moved as the psrr record shows them move (OTA1's inputs about 0.63 V per volt of supply, VCM
0.43 to 0.45). The capacitors' own draws against VCM's ripple are added, and the input loading is the
prefilter node sampled at the end of phase 1 (the model row at tt fell from 0.019 to 0.001 dB,
schematic).

In the check of bc7943c (extracted OTA) the model read 85.8 to 87.1 dB for seed 1 against the
transistors' 81.5 to 82.0 dB, and 71.5 to 72.9 dB for seed 2 against 73.9 to 75.4 dB. On the old OTA the
gap had been 22 to 26 dB. With the redesigned OTA the OTAs' share and the capacitors' share are of the
same size (at ff_cold seed 1: OTA1 76.0 dB, capacitors 75.9 dB, OTA2 104 dB), so their phases decide the
sum, and a path the model leaves out (the clock edges' supply-dependent charge) is no longer far below it.
`supply_model` stays in `signoff/pending` with these figures.

### Further attempts at the supply model, and the psrr reading's own spread (attempts 2 to 4 at supply_model)

These ran on the schematic (`--schematic`, 2026-12-25) on a branch after the version in the product. None
is in the product; their code is not merged.

- Attempt 2, the clock edges as plain channel charge, each switch's charge split half and half between
  its sides: seed 2 then read 4.7 to 11 dB off.
- Attempt 3, the edges measured over one clock period of the frozen filter with the switches' mismatch
  on and off, at two supplies: steady against the step (0.2 % between 0.2 and 0.1 ns), but it moved with
  the settled state (at tt seed 1, 0.90e-4 at -42 deg after a 15 us settle, 0.20e-4 at +3 deg after
  40 us, against 0.42e-4 at -47 deg needed). Not taken.
- Attempt 4, the edges from the switches' own W L draws with the share of channel charge that each plate
  keeps set from one run at tt: within 1.5 dB of the bench's reading at 4 of 8 runs, and within 1.5 dB
  of 255-cycle records of the same runs at 7 of 8. That count includes the run at tt on which the share
  was set, so 6 of the 7 runs that did not set it held (ff_cold seed 2 missed: -1.95 dB).

The bench's own reading spreads too. Its 85-cycle record reads the 10 kHz ripple over half a period beside
the pole pair's ringing; the same decks run to 255 us and read over 105 to 255 us differ from it by -2.0
to +5.4 dB (ff_cold seed 2: 80.7 dB against 75.3). Every reading of both lengths lies above 69.9 dB, so the
rows psrr and psrr_stretch hold either way, but no model can match the short reading closer than its own
spread. Two traps met on the way: `mm_ok=0` on one device skips its draws and shifts every later
device's (take a device's mismatch out by compensating w, l and a gate source instead), and a batch deck
with no analysis makes ngspice exit 1 (end a draws-only deck with `quit 0`).

What the short reading lacks is the rest of the period. The same eight 255-cycle records were read again over
other windows (2026-12-25, `tones_ringing`, schematic OTA). One whole period from 35 us (35 to 135 us, beside
the ringing) reads within -0.28 to +0.14 dB of the reading over 105 to 255 us at every run. Half periods from
35, 45 or 55 us read -4.2 to +5.4 dB off it. Over half a period the tone's sine part and the offset are nearly
the same function, so a drift of the offset by a part in a thousand (a few uV on an offset of some mV, against
an output ripple of 8 to 20 uV) moves the tone by decibels. Freeing a further real pole (the summing nodes'
common mode, 0.85 a cycle) or a linear term in the half-period fit made it worse (-9.8 to +7.9 dB). A whole
period costs 50 more cycles a run, 400 over the eight runs (about 27 CPU-minutes at 4 s a cycle). A list
schedule of the check's runs (their durations in the check of d2de5fd, in the order signoff starts them) with
those lengths ends the specification rows about 2.4 minutes later, which brings the whole check back to about
30 minutes of wall time (`ci_time`). `supply_model` stays in `signoff/pending` after these attempts.

### Half a ripple period reads a drifting offset as ripple

The psrr bench read its 8 to 20 uV output ripple over 50 samples, half a 10 kHz period. Over half a period
the tone's sine part, the offset and a slow drift of the offset are nearly the same function, so a drift of a
few uV, a part in a thousand of a few-mV offset, moved the reading by decibels on the schematic's draws
(the note above), though it happened to hold on the check's own.

Read one whole ripple period from 35 us instead, with the offset and a linear drift beside the pole pair's
ringing: the record is 135 cycles, not 85. On 255-cycle records of the check's eight runs (2026-12-26, both
OTAs extracted) that reading lies within -0.19 to +0.29 dB of two whole periods from 55 us, and the
half-period reading within -0.34 to +0.22 dB (`doc/psrr_window.md`). Without its drift term a whole period
reads closer still on these records (-0.22 to +0.08 dB), but a drift of 1e-3 of a 5 mV offset a period takes
it up to 1 dB off a 10 uV ripple; with it the reading is exact there. Over the same window, freeing a real
pole at the summing nodes' common mode read up to 0.38 dB off the long reading, and fitting the ripple's
second and third harmonics beside the drift up to 1.8 dB.

## Mismatch

### Start-up read against the nominal final value counts the output offset

In `make mc` (five seeds at tt, 2026-12-24, `doc/mc.md`) the start-up reading missed for seeds 1, 3 and 5
(54.4 us, and not settled in 65 us), and `startup_final` missed for seeds 3 and 5. Since design review S1
the bench times the output to the nominal 0.1 V. These seeds' output offsets (5.1, 7.1 and -12.4 mV, from
the response bench at the same seeds) keep them beyond 5 mV of it. Timed to their own final values they
settle in 17.0 to 18.3 us.

It was not fixed on that OTA: the specification sets no offset, and widening the project row would loosen
it, so it stood open in `signoff/pending` as `mismatch_startup`. The redesigned OTA closed it: on five seeds
every start-up meets the row, and each seed's final value less its offset is 0.1001 V (`doc/mc.md`), so
`mismatch_startup` has left `signoff/pending`.

## CI time

### The whole check takes about an hour on 8 cores, against the plan's 16 to 18 minutes

The plan's budget, about 105 CPU-minutes, assumed about 1.1 s of CPU per clock cycle. The whole filter
takes 3.7 s a cycle at tt. In 20 us of the start-up deck ngspice accepts 12 100 time points, 600 a cycle.
About 300 of them fall in the 50 ns after each clock edge, where the clock generator's five groups of
transitions and the switches' charge steps are resolved in 10 to 30 ps steps. 84 % of the time is the
evaluation of the 230 PSP transistors. Runs at tt, eight side by side (2026-12-24), took 20.2 min for
response, 16.2 for ageing, 15.5 for thd, 12.5 a sample for psrr, 7.6 for model, 5.5 for startup, 2.9 for
stability and 2.7 for noise. The KLU solver gave no gain. A 50 ns maximum step gained 5 % and `trtol=10`
11 %, and the looser settings stop in the supply ramp (attempt 1 below, and "A crossed input pair stops
the start-up run at ss_cold").

So far the fix is shorter records where the measurement allows it. The response bench puts its two tones
on the two DC levels, 260 cycles where it was 330. Over windows of whole periods of both tones the DC mean
and the two tone amplitudes are orthogonal. The psrr bench reads its 10 kHz period from 60 us, 160 cycles
where it was 200. On the tt run of seed 2 that window read 62.87 dB against 63.02 dB from 100 us.

The target is not met. The CI time stands in `signoff/pending` (row `ci_time`) with its measured figure:
41.1 min for the clean-clone check of 3f86f6f, 58.6 min before these changes.

### Looser step control stops the run (attempt 1 at ci_time)

The whole check of e766f3c cost 419 CPU-minutes, about 5 s of CPU a clock cycle of the whole filter at the
corners. The table holds runs of 40 to 100 us of the whole filter with a 20 kHz tone (2026-12-24, outside
sign-off). Each run is one ngspice, several ran side by side, so seconds compare only within one group.

| clock drive, step control | tt, CPU a cycle | time points a cycle | at the other corners |
|---|---|---|---|
| 50 Ohm, gear, reltol 1e-4, 10 ns maximum step (the old benches) | 3.85 s | 700 | (ran in the old checks) |
| clock buffer, the same, 5 ns maximum step | 4.2 s | 834 | |
| clock buffer, the same, 10 ns maximum step | 4.9 s (8 runs side by side) | 747 | ff_cold 100 us ran |
| clock buffer, 50 ns maximum step | | | stopped at 10.0 us (tt) |
| clock buffer, `trtol=20`, 50 ns maximum step | 3.3 s | 477 | stopped at 31.5 us (ss_hot, ff_cold), 41.5 us (ss_cold) |
| clock buffer, `trtol=20`, 10 ns maximum step | | | stopped at 63 us (tt), 92.5 us (ss_cold), 44.5 us (ff_cold) |
| clock buffer, trapezoidal, 5 ns maximum step | 3.3 s | 644 | stopped at 1.05 us (ss_cold, 10 ns step) |
| clock buffer, `reltol=3e-4` or `1e-3`, or `chgtol=1e-13` | | | stopped at 0.58 to 5.0 us (tt) |

Accuracy is not what holds the looser settings back. On the settings that run through, `trtol=20` moved
the ADC samples by at most 13 uV (0.002 dB of the 70 mV rms output), and the trapezoidal rule by 1.3 uV.
But every looser setting stops with "timestep too small" at some corner.

Diagnostic runs on six stopping cases (tt, ss_hot and ff_cold, 3 to 12 us each) moved the stop but removed
it from no set. They tried the KLU solver, `gmin=1e-10`, `abstol` from 1e-11 to 1e-9, 1 pF at each input
pin, plain resistors in place of the prefilter's rppd, and the prefilter's cmim without their series
resistor. They also tried a clock without breakpoints (a tanh edge) and a clock held until the supply ramp
ends. The stops fall in the supply ramp (0.4 to 0.8 us, VDD near 1 V, where the clock generator's latch is
between states) and at clock edges. The node named is nearly always `vinp`, the first node that no source
sets, so it names no culprit. At the failing step every node fails Newton's test.

Nothing is changed. The step control stays at gear, `reltol=1e-4` and `trtol` 7.

### The clock generator's groups of transitions (attempt 2 at ci_time)

With the clock buffer at tt there are 747 time points a cycle (10 ns maximum step). Each clock edge is
followed by four groups of transitions, each resolved in 50 to 100 ps steps, 340 points an edge. They are
the input edge with phs (100 points), pN turning off (50), pNd turning off (65) and the other phase
turning on (85). The rest of the half cycle takes 40 points. Delay stage A delays both edges of pN, so pN
turns off 13 ns after the clock edge.

The attempt put a short PMOS in delay stage A (1.5 um / 0.4 um), so that only the turn-on is delayed. pN
then turns off 2 ns after the edge, and the edge has three groups. The gaps moved from 6.4 to 5.9 ns
(ff_cold) and from 15.2 to 14.1 ns (ss_hot), and the widest span from 23.8 to 22.4 ns. The merged group
took as many points as the two it replaced: 718 points a cycle (-4 %) and -7 % CPU. phs then fell only
0.8 ns (ff_cold) to 1.6 ns (ss_hot) before p2, against 9 to 18 ns.

It is not taken. 7 % does not pay for that margin on the ADC's sampling instant.

### Records cut to settling plus whole periods (attempt 3 at ci_time)

Each record was read at tt, either from a longer run of the same stimulus (clock buffer, 10 ns maximum
step, 2026-12-24, outside sign-off) or against the new record in the whole check of 330e39f.

- response, 260 to 240 cycles. The first window starts 60 us after the start, and the DC step comes at
  110 us, 80 us before the second window. The 240-cycle record read -0.0243 dB at DC, -3.0093 dB at
  20 kHz and -27.9108 dB at 100 kHz, against -0.0224, -3.0068 and -27.9101 dB from the 260-cycle record,
  within 0.0025 dB. The second window cannot start earlier. 70 us after the step it reads 0.009 dB off at
  20 kHz, since the filter's step response rings at 14 kHz and decays in 11 us.
- thd, 250 to 220 cycles. The window from 120 us reads -0.2476 dB and -101.4 dB of THD, against
  -0.2477 dB and -103.1 dB from 150 us. From 100 us it reads -92.9 dB, as the filter's own settling leaks
  into the harmonics.
- startup, 90 to 75 cycles. That leaves 65 cycles past the ramp against the row's 50 us. Every corner
  settled by 20 us in the earlier checks.
- psrr stays at 160 cycles. With the offset and linear term fitted, windows of one period from 40 or 50 us
  read up to 3.5 dB off the window from 60 us (seed 2 at tt: 63.68 and 64.14 against 65.02 dB).
  Half-period windows vary by 1 dB.
- The planted fault `cmfb_open` runs the stability bench (42 cycles and the AC sweeps) instead of the
  start-up bench, in two entries, one for each OTA's common-mode row.
- The model bench still runs its own 121-cycle transistor record at each corner. signoff takes a figure
  named `model.gain_20k_err_db` only from the bench named `model` (`signoff help spec`: figure =
  BENCH.NAME), so the response bench cannot print it from its own record.

### The check of 330e39f: 375 CPU-minutes against 240 (ci_time stays open)

`.ci/run` ran on a clean clone of 330e39f (2026-12-24, 8 cores, nothing else running, `/usr/bin/time`). It
took 68.3 minutes of wall time and 22,480 s of user time (375 CPU-minutes), and ended SIGNOFF PASS. The
specification rows took 43.4 minutes and the planted faults 24.5. signoff runs them one after another, with
each fault's corners side by side. The check of e766f3c had taken 63 minutes and 25,120 s (419
CPU-minutes).

The whole filter costs about 4.8 s of CPU a clock cycle with eight runs side by side, the same as before.
The response run at tt took 1159 s for 240 cycles, psrr at tt 741 s for 160, and startup at tt 373 s for
75. The clock buffer added about 7 % of time points, and the 10 ns maximum step in place of 5 ns took about
10 % off response and psrr. What came off is records (response 260 to 240 cycles, thd 250 to 220, startup
90 to 75) and the faults' bench (`cmfb_open` on the stability bench). After the three attempts above the
check stays above its 240 CPU-minutes. It stands in `signoff/pending` as `ci_time` with this figure.

### The check of 42212ab: 365 CPU-minutes

`.ci/run` ran on a clean clone of 42212ab with `../shared` beside it (2026-12-24). It ended SIGNOFF PASS
(spec 18 of 18, faults 5 of 5), with 65.1 minutes of wall time and 21,900 s of user time (365
CPU-minutes).

### The check with the extracted OTA: 382 CPU-minutes against 240 (ci_time stays open)

`.ci/run` ran on a clean clone of 90a3f6a with `../shared` beside it (2026-12-24, 8 cores,
`/usr/bin/time`). It ended SIGNOFF PASS for `beglif` (spec 18 of 18, faults 5 of 5) and for `ota`. It took
67.9 minutes of wall time and 22,936 s of user time (382 CPU-minutes): 2632 s for the specification rows
and 1413 s for the faults. The check of 98ebced took 68.5 minutes and 22,030 s.

With the fingers merged, the extracted OTA costs about what the schematic did: 4.9 s of CPU a clock cycle
against 4.8. The two `cmfb_open` entries now build the extraction, which adds to the faults' time.

### The check of 1c3911a: 378 CPU-minutes against 240 (ci_time stays open)

`.ci/run` ran on a clean clone of 1c3911a with `../shared` beside it (2026-12-25, 8 cores, empty HOME,
`/usr/bin/time`). It ended SIGNOFF PASS for `beglif` and for `ota`, exit 0. For `beglif` it ran lock 2 of
2, spec 18 of 18 in 3040 s, and faults 5 of 5 in 1448 s, both `cmfb_open` builds among them. It took 75.4
minutes of wall time and 22,686 s of user time (378 CPU-minutes).

Other simulations shared the machine for most of the run. They lengthened the wall time against the 67.9
minutes of 90a3f6a. The CPU per clock cycle of the whole filter is unchanged, about 4.9 s.

### The check of bdf4bba: 326 CPU-minutes against 240 (ci_time stays open)

`.ci/run` ran on a clean clone of bdf4bba with `../shared` beside it (2026-12-25, 8 cores, empty HOME,
nothing else running, `/usr/bin/time`). It ended SIGNOFF PASS for `beglif` (lock 2 of 2, spec 22 of 22 in
2229 s, faults 6 of 6 in 1184 s) and for `ota`. Then it wrote the datasheet into build/datasheet/ and
exited 0. It took 57.5 minutes of wall time and 19,557 s of user time (326 CPU-minutes).

The new clock generator rows and fault add about 6 CPU-minutes. The noise bench's probes and OTA noise run
and the psrr bench's supply deck add a few more. The checks of 1c3911a (378 CPU-minutes) and b182db8 (395)
ran with other simulations beside them. On a quiet machine the same runs take less user time, so the
figures of a loaded run overstate the budget. The CPU per clock cycle of the whole filter is unchanged,
about 4.9 s on a loaded machine.

In this check the start-up run at ff_cold stopped in the supply ramp with a 10 ns maximum step and ran
through with 5 ns. Every other run went through on its first step. The check of b182db8 had given the same
figures for every row but the supply rejection, which had no value at ff_cold seed 2 there.

### Records read beside the filter's ringing (attempt 4 at ci_time)

The records were as long as they were because each reading waited for the filter to settle: five time
constants of the pole pair (11.5 us each) before a window of whole tone periods. A fit removes that wait.
`beglif.measure.tones_ringing` reads the DC level and the tones beside the free ringing of the biquad's
pole pair. The pair starts at the design's poles and moves within half its decay rate and angle, and the
linear part is solved exactly for each trial. A filter whose poles are 20 % off (K4 or the corner, either
way) is read at its own true gain within 0.02 dB in `tests/test_ringing.py`, so the fit cannot absorb a
wrong filter. Every window starts at least 2.5 time constants after the last disturbance.

On 40 samples the fit is steady. On 25 to 30 samples the free poles wander and the DC level moves by up to
0.01 dB from one start to the next. Half a 10 kHz period of THD does not work at all: the harmonics and the
ringing are then nearly the same function (-90 dB read on 80 samples where the whole period reads -105 dB).

Each new reading was checked on the records of the old benches at every corner, run once in full
(`signoff sim`, 2026-12-25, OTA extracted, the other blocks schematic):

| bench | old record, reading | new record, reading | short reading minus the old one |
|---|---|---|---|
| response | 240 cycles, windows from 60 us and 80 us after the step | 145 cycles, 40 samples from 35 us and from 30 us after the step | DC +0.0023 to +0.0027 dB, 20 kHz +0.0031 to +0.0047 dB, 100 kHz -0.0022 to -0.0010 dB |
| psrr | 160 cycles, one period from 60 us with an offset and a linear term | 85 cycles, 50 samples from 35 us | -0.06 to +0.12 dB over the eight runs |
| model | 121 cycles, one period from 70 us | 76 cycles, 40 samples from 35 us | -0.0076 dB at tt: the old record had not settled |
| thd | 220 cycles, one period from 120 us | 135 cycles, one period from 35 us, harmonics 2 to 5 fitted | gain at 10 kHz within 1e-5 dB, THD -105.0 dB against -103.2 dB (ringing had leaked into the harmonics) |

The old readings carried their own settling. Fitted over the late windows of the same records, the
response reads within 0.0013 dB of the short reading at every corner, while the old readings lay 0.0027 to
0.0035 dB below the late fit at DC and 20 kHz. The model bench's record now reads -3.0077 dB at tt against the response bench's
-3.0073 dB, where it read 0.010 dB above it.

The new decks at tt gave the same figures: response -0.0216, -3.0073 and -27.912 dB, psrr 54.41 and
59.68 dB for the two seeds (54.44 and 59.73 from the old record), model row 0.0186 dB (0.026 before), thd
-0.2485 dB and -105.0 dB.

The ageing bench reads its fresh and aged tones over one period from 25 us with the same fit. Its stress run
settles at the transients' 10 ns maximum step. A bench source with a corner every 2 ns holds the step to
2 ns from 5 us before the two saved periods, since the simulator does not step over a corner. With the
corners only from the saved periods on, the two periods differed by 1.18 mV of equivalent gate stress on
the clock generator's `xdhs_n`, past the bench's 1 mV. The step control had not yet reached the pattern it
repeats from period to period. With 5 us of lead they differ by 0.59 mV (0.58 mV with 2 ns throughout). The
shifts of all 218 devices agree with the 2 ns-throughout run within 0.031 mV (0.1 %), and the largest OTA
shift is 1.109 mV in both. The drift at ss_hot reads 5.62e-5 dB against 5.19e-5 dB from the old bench, 0.43e-5
dB apart, within the numerical floor of 1.9e-5 dB that `doc/ageing_bound.md` recorded then, on the first OTA
(it records 9.6e-6 dB on today's).

The faults run shorter. `input_crossed` is aimed at `startup_tt`, the start-up row at tt alone, and the two
`cmfb_open` entries at `pm_cm1_tt` and `pm_cm2_tt`, the common-mode rows at tt alone (see the next note).
Each fault then runs one record. The start-up record is 65 cycles, 5 past the 50 us row.

### A catch made before any simulation is no catch

The first cut of the faults' fix let the stability bench read a common-mode loop whose sinks' gates are off
the CMFB node as 0 deg at once, before its settling run, and simulate nothing else. The clean-clone check
of 66a9b8c (2026-12-25) then failed on both `cmfb_open` entries. signoff reported "the command never read
$SIGNOFF_HEADER and printed the same at every corner", and a figure that no corner bears on is no catch.

Keep the bench's settling run and frozen-phase AC for every run, so that each figure is simulated at its
corner. The structural check still names the reason beside the 0 deg of a loop that is open by
construction. To keep the fault stage short, aim each entry at a row of one corner instead (`pm_cm1_tt`,
`pm_cm2_tt`), as `input_crossed` is. Each entry then runs the stability bench once, at tt.

That check otherwise ran through. It met all 23 rows in 1376 s of its specification stage, and the fault
stage took 240 s with 4 of 6 faults caught. It took 27.4 minutes of wall time and 9952 s of user time (166
CPU-minutes) up to the failed faults, without the drawn OTA's configuration, which `make check` runs after
the filter's.

### The check of cd48a36: 161 CPU-minutes and 24.7 minutes (ci_time met)

`.ci/run` ran on a clean clone of cd48a36 with `../shared` beside it (2026-12-25, 8 cores, empty HOME,
nothing else running, `/usr/bin/time`). It ended SIGNOFF PASS for `beglif` (lock 2 of 2, spec 25 of 25 in
1248 s, faults 6 of 6 in 204 s) and for `ota`, wrote the datasheet into build/datasheet/ and exited 0. It
took 24.7 minutes of wall time and 9,683 s of user time (161 CPU-minutes), within the 30 minutes and 240
CPU-minutes of the budget, so `ci_time` has left `signoff/pending`.

The check simulates about 2,700 clock cycles of the whole filter: response 4 x 145, psrr 8 x 85, model
4 x 76, ageing 102 and 2 x 76, startup 4 x 65, thd 135, stability and noise 4 x 42 each, and the faults'
start-up and two stability runs at tt. With the AC and noise analyses, pytest and the layout counted in,
that is about 3.6 s of CPU a clock cycle on a full machine. The specification rows start in the order of
the locked rows, so the ageing bench (12 minutes from its stress run to its tone runs) starts about 10
minutes in and ends with the model benches, about 21 minutes in.

The new records read within 0.005 dB of the check of bdf4bba at every corner: DC gain +0.0022 to +0.0032
dB, 20 kHz +0.0030 to +0.0046 dB, 100 kHz -0.0021 to -0.0011 dB. The supply rejection reads within 0.12 dB
of it for every seed, the model row 0.014 to 0.020 dB (0.021 to 0.028 before), THD -105.0 dB (-103.2
before), and every other row as before. The start-up run at ff_cold stopped in the supply ramp with a 10 ns
maximum step and ran through with 5 ns, as in the check of bdf4bba.

### The check of 0b5b380: 176 CPU-minutes and 27.8 minutes

`.ci/run` ran again on a clean clone of 0b5b380, which changed only text and comments after cd48a36
(2026-12-25, same conditions). It ended SIGNOFF PASS for `beglif` (spec 25 of 25 in 1427 s, faults 6 of 6
in 208 s) and for `ota`, and exited 0. It took 27.8 minutes of wall time and 10,560 s of user time
(176 CPU-minutes). Every figure in spec/values.csv equals that of cd48a36, and the same start-up run at
ff_cold was retried with a 5 ns step. The same work thus took 9 % more CPU time than in the check of
cd48a36, so the wall time varies from about 25 to 28 minutes on this machine: about 2 minutes of margin to
the 30 minutes.

### The check of bc7943c: 193 CPU-minutes, 35.9 minutes with other simulations beside it

`.ci/run` ran on a clean clone of bc7943c with `../shared` beside it (2026-12-25, 8 cores, empty HOME,
`/usr/bin/time`), the redesigned and redrawn OTA and the psrr bench's frozen-phase model in it. Two other
ngspice runs shared the machine throughout. It ended SIGNOFF PASS for `beglif` (lock 2 of 2, spec 25 of 25
in 1907 s, faults 6 of 6 in 204 s) and for `ota`, wrote the datasheet and exited 0. Wall 35:53, user
11,561 s (193 CPU-minutes), against 27.8 minutes and 176 CPU-minutes for 0b5b380 on a quiet machine.

The CPU rose by about 10 %: the psrr bench's 15 us settling run and frozen AC runs before its model, and
the OTA's extra tail cascode. About 4.1 s of CPU per simulated clock cycle, over the check's some 2,820 cycles (a loaded machine). The wall time of this
run is over the 30 minutes; a quiet machine is expected near 30 (about 1.1 times 27.8 minutes), with
little margin.

### The check of b6271f3 on a quiet machine: 32.8 minutes against 30 (ci_time open again)

`.ci/run` on a clean clone of b6271f3 (2026-12-25, 8 cores, empty HOME, nothing else running,
`/usr/bin/time`): SIGNOFF PASS for `beglif` (spec 25 of 25 in 1695 s, faults 6 of 6 in 243 s) and for
`ota`, exit 0, the same values.csv as the check of bc7943c. Wall 32:51, user 11,183 s (186 CPU-minutes):
within 240 CPU-minutes, but 2.8 minutes over the 30. About 4.0 s of CPU per simulated clock cycle.

The margin of 2 minutes left by 0b5b380 is gone: the psrr bench's settling and frozen runs before its
model and the OTA's tail cascode added about 10 CPU-minutes. It stands open as `ci_time` in
`signoff/pending`. The psrr bench's frozen phase could take its settled values from the psrr record itself
in place of a separate 15 us run (eight runs of 15 cycles).

The check of d2de5fd (the same code, 2026-12-25, quiet machine): SIGNOFF PASS for `beglif` (spec 25 of 25
in 1447 s, faults 6 of 6 in 240 s) and `ota`, exit 0, wall 28:40, user 11,171 s (186 CPU-minutes). Two
quiet runs of the same work took 28.7 and 32.8 minutes, so `ci_time` stays open until the margin is real.


### The check's longest chain is the ageing bench (attempt 5 at ci_time)

In the check of d2de5fd the specification rows were bound by their CPU and by one chain. signoff starts the
benches in the order of the locked rows, so the ageing bench, queued after the response, thd, psrr and noise
runs, started 11.5 minutes in and ran 12.6 minutes (a 102-cycle stress run, then its two tone runs side by
side). The rows ended at 24.1 minutes, about 3 minutes after the other benches, and the planted faults added
4.0 minutes after them (the start-up run of `input_crossed` at tt). Three cuts, each checked at one corner
(`signoff sim`, 2026-12-25, extracted OTA):

- The psrr bench takes the frozen state for its model from its own record: the deck stops late in phase 1
  and late in phase 2 of the cycle at the ripple's zero crossing (49.97 and 50.47 us) and writes every node
  with `wrnodev`, in place of a separate 15 us settling run (57 s of the bench's 6.4 minutes). At tt the
  OTAs' supply errors moved by at most 0.12 uV/V and the model by at most 0.04 dB. The stops add two time
  points and so change the steps after them: the reading moved by +0.15 dB (seed 1, 81.85 dB) and -0.28 dB
  (seed 2, 74.06 dB), inside the short reading's own spread (see the supply model's notes above).
- The stability and noise benches settle for 30 us before they freeze, not 40 us. Every filter net is
  then within 0.66 mV of its value after 40 us at every corner (the summing nodes' common mode settles last:
  1.7 mV after 25 us at ff_cold); a node inside the clock generator moves 1.0 mV and is not checked. At tt
  every phase margin, the .op error (0.178 mV) and the output noise (80.398 uVrms) read as in the check.
- The ageing bench reads each tone over 40 samples from 25 us, not 50, as the response bench reads 20 kHz:
  its tone runs are 66 cycles, not 76. The check's own records read a drift of 5.20e-5 dB over 40 samples
  against 5.46e-5 dB over 50, within the bench's numerical floor of 1.9e-5 dB; the run at ss_hot read
  5.195e-5 dB and every other figure as in the check.

`.ci/run` on a clean clone of 20447ea, which holds the three cuts (2026-12-25, 8 cores, empty HOME, nothing
else running, `/usr/bin/time`): SIGNOFF PASS for `beglif` (lock 2 of 2, spec 25 of 25 in 1301 s, faults 6
of 6 in 247 s) and for `ota`, datasheet written, exit 0. Wall 26:23, user 9,653 s (161 CPU-minutes), within
the 30 minutes and 240 CPU-minutes, so `ci_time` has left `signoff/pending`. The psrr runs took 4.7 to 6.1
minutes, the stability and noise runs 1.6 to 1.9, and the ageing bench 10.6 from 11.1 minutes in, ending
the rows at 21.7 minutes. The check simulates about 2,570 clock cycles of the whole filter (it was about
2,820), about 3.75 s of CPU a cycle. Every figure in spec/values.csv equals that of the check of d2de5fd
except psrr (-0.28 to +0.15 dB, the stops' two time points), aged_drift (5.195e-5 dB) and two phase
margins at ss_hot (0.01 deg). The planted faults still take 4.1 minutes after the rows, the start-up run
of `input_crossed` at tt setting their length.

The check of 4dd2240 (20447ea with text and one tidied signature, 2026-12-25, same conditions): SIGNOFF PASS
for `beglif` (spec 25 of 25 in 1339 s, faults 6 of 6 in 214 s) and `ota`, exit 0, wall 26:32, user 10,054 s
(168 CPU-minutes); spec/values.csv equals that of 20447ea.

### The whole-period supply rejection takes the check to 38.7 minutes (attempt 6 at ci_time)

`.ci/run` on a clean clone of b344bdb, which reads the supply rejection over a whole ripple period (2026-12-26,
8 cores, empty HOME, nothing else running, `/usr/bin/time`): SIGNOFF PASS for `beglif` (lock 2 of 2, spec 25
of 25 in 1911 s, faults 6 of 6 in 347 s) and for `ota`, datasheet written, exit 0. Wall 38:42, user 14,776 s
(246 CPU-minutes): over both the 30 minutes and the 240 CPU-minutes.

Two causes. The psrr runs are 135 cycles, not 85: 400 more cycles over the eight runs. And this machine is
slower than the one of the earlier checks: under the same full load its stability and noise runs took 2.5 to
2.9 minutes against 1.6 to 1.9, and its whole-filter transients about 4.9 s of CPU a clock cycle against 3.75.
The check is bound by its CPU: the rows run eight at a time in the locked rows' order, and the last to start
(the model bench) ended the rows. The planted faults then added 5.8 minutes, set by `input_crossed` (the
start-up run at tt, 65 cycles) and by `nor1_fed_from_p2` (the clock generator's bench at four corners one after
another, 220 s).

Cuts, each checked on the check's own records or at tt (`signoff sim`, 2026-12-26, extracted OTAs):

- The response bench reads its windows from 25 us and from 12 us after its DC step (2.6 time constants), with
  the step at 65 us: 117 cycles, not 145. On the check's records at every corner the earlier windows read DC
  gain, 20 kHz and 100 kHz within 0.002 dB of the bench's; the new deck at tt read -0.0231, -3.0086 and
  -27.913 dB and 1.521 mW, against -0.0229, -3.0081, -27.913 and 1.521.
- The model bench reads its 40 samples from 25 us: 66 cycles, not 76. On the check's records the earlier
  window reads within 0.0005 dB at every corner; at tt the model row read 0.0024 dB against 0.0025.
- `input_crossed` is judged on a polarity run at tt (`benches/polarity.sp`, 35 cycles from rest, the output's
  level for a +0.1 V input, row `polarity_tt` within 5 mV of 0.1 V), where it reads -0.0997 V; the clean
  design reads 0.0997 V. `nor1_fed_from_p2` is judged on `clk_gap_tt`, the clock generator's gap at tt alone.
  The row `startup_tt`, kept only for the fault, is gone: `startup` holds the same figure at tt.
- Starting the psrr window earlier was tried on the 255-cycle records and not taken: from 20 to 30 us the
  reading spread up to 0.6 dB off the long reading at ss_hot, against 0.29 dB from 35 us.

`.ci/run` on a clean clone of cfe3de2, which holds these cuts (2026-12-26, same conditions): SIGNOFF PASS for
`beglif` (lock 2 of 2, spec 26 of 26 in 2388 s, faults 6 of 6 in 193 s) and for `ota`, datasheet written,
exit 0. Wall 44:03, user 18,562 s (309 CPU-minutes). The fault stage fell from 347 s to 193 s as planned, but
the same simulations ran slower than an hour before on the same machine: the eight psrr runs, unchanged, took
779 to 869 s against 628 to 713 s, the thd run 903 s against 645, the stability runs 165 to 202 s against
149 to 173. The check simulates about 2,820 clock cycles (it was about 2,980 in the check of b344bdb and
2,570 in that of 4dd2240): 6.6 s of CPU a cycle here, 5.0 s an hour before, 3.9 s in the check of 4dd2240 on
the machine of the earlier checks. At 3.9 s a cycle the same work would take about 184 CPU-minutes and, by
the check of 4dd2240 scaled with its cycles, about 28 minutes. Measured here, the check is over both budgets:
`ci_time` stands in `signoff/pending` with these figures.

`.ci/run` on a clean clone of c54e5e3, which differs from cfe3de2 in text and the response plot only
(2026-12-26, same conditions): SIGNOFF PASS for `beglif` (lock 2 of 2, spec 26 of 26 in 2505 s, faults 6 of 6
in 272 s) and for `ota`, datasheet written, exit 0. Wall 47:19, user 18,929 s (315 CPU-minutes), 6.7 s of CPU a
clock cycle. Every row's figure equals that of the check of cfe3de2, which the datasheet gives. `ci_time` stays
open.

The commits b344bdb, cfe3de2 and c54e5e3 named above were made on a machine that was shut down before they
landed; their work was recovered as uncommitted changes and committed again in one commit on 2026-12-26
(the one that adds this paragraph). The checks above ran on those commits, not on it; the datasheet and plots
name them until the next clean-clone check regenerates them.

## The fourth-order cascade

### The cascade costs 13 s of CPU a clock cycle, twice the filter's

The dev run of af35303 at tt (`signoff sim signoff/beglif4.toml` with its seven benches, 2026-12-26, 8 cores,
seven benches side by side, extracted OTAs) took 35.8 minutes and 10,192 s of CPU. Each 100-cycle tone record
took 22 to 24 minutes, 13 to 14 s of CPU a clock cycle, at 771 accepted time points a cycle; the 150-cycle
THD record took 35 minutes. The stability and noise benches took 8.1 and 6.8 minutes at one corner, most of
it the 30 us settling transient that each runs before it freezes the cascade. In the same hour the
second-order filter's polarity record at tt took 8.1 s of CPU a clock cycle (283 s for 35 cycles), against
6.6 s in the check of cfe3de2: this machine is slower than that of the last check, and the cascade has
twice the OTAs and switches of the filter.

The time-outs of the cascade's benches were first set from the filter's (30 to 45 minutes). At these
speeds its THD record would end within 10 minutes of its time-out with the check's load beside it. Each is
now about twice the dev run's time (`signoff/beglif4.toml`). A time-out fails the row, so a slower machine
must not decide the verdict; a run that never ends is still stopped.

The cascade adds about 240 CPU-minutes to the check: the transistor records at tt (170), stability, noise,
model and clock generator at the three other corners (47) and the planted fault's 20 kHz record at tt (24).
With the filter's 310 to 380 CPU-minutes the check needs at least 550 CPU-minutes, 69 minutes on 8 cores,
against 45. The filter runs with `-j 5` and the cascade with `-j 3`, whose step bench runs two ngspice: at
these estimates both end at about 75 minutes.

### The planted fault named a row that does not exist

The check of 085bf7f ended SIGNOFF FAIL for `beglif4` on its faults alone: `b_damping_crossed` named
`spec:gain_20k_tt`, and its run judged nothing ("only the rows gain_20k_tt were run"). The row is `gain_20k`,
held at tt alone by its corner list; beglif's faults name rows such as `polarity_tt` because those rows are
named so. `signoff validate` reads the key's form, not whether the row exists, so only a whole check finds
it. The fault now names `spec:gain_20k`. Every one of the 27 rows of the cascade passed in that check, and
`beglif` passed all 26 rows and 6 faults.

### The check with the cascade: 66 to 71 minutes against 45 (attempt 7 at ci_time)

`.ci/run` on a clean clone of 085bf7f (2026-12-26, 8 cores, empty HOME, nothing else running,
`/usr/bin/time`): SIGNOFF PASS for `beglif` (spec 26 of 26 in 3933 s, faults 6 of 6 in 205 s) and for
`ota`; SIGNOFF FAIL for `beglif4` on its misnamed fault alone (spec 27 of 27 in 4129 s). Wall 1:10:32, user
32,068 s (534 CPU-minutes). The two `signoff run`s ended their rows within a minute of each other: the
split of 5 and 3 cores balances them.

`.ci/run` on a clean clone of 55e4b3e, the same benches with the fault's row named (same conditions, an hour
later): SIGNOFF PASS for `beglif` (spec 26 of 26 in 2842 s, faults 6 of 6 in 161 s), for `beglif4` (lock 1
of 1, spec 27 of 27 in 2912 s, fault 1 of 1 in 962 s: the faulted cascade reads +27.9 dB at 20 kHz) and for
`ota`, datasheet written, exit 0. Wall 1:06:07, user 24,017 s (400 CPU-minutes). The rows ran with nothing
else beside them. In the last 8 minutes, while the cascade's fault ran alone on one core, `make
cascade-corners` ran at nice 10 on the seven idle cores; the wall above includes them.

The machine's speed moved by a third between the two checks: the filter's 117-cycle response records took
about 690 s in the second (5.9 s of CPU a clock cycle), the cascade's 100-cycle tones 1,100 s (11 s a cycle)
against 1,750 s in the first. The whole check is bound by its CPU, and the cascade's fault adds a tail of
16 minutes on one core after its rows.

Each cut below keeps every row, limit and corner; each was estimated, none is made yet:

- Aim `b_damping_crossed` at a short record of the cascade's DC level (about 40 cycles, read beside both
  pole pairs), so that the tail falls from 16 to about 6 minutes. Crossed, K4 = 5/50 puts stage B's poles
  at a radius of 1/sqrt(1 - 0.1) = 1.054, so its error grows about eightfold in 40 cycles.
- Read gain_20k and model_20k on one 20 kHz record: 100 cycles fewer, about 18 CPU-minutes.
- Start the cascade's THD record first (its rows start in the order of `signoff/beglif4.limits.toml`).

With them the check would still need about 370 CPU-minutes at this machine's best speed, 50 minutes on 8
cores. The 45-minute budget needs the speed of the machine of the earlier checks (3.9 s of CPU a clock cycle
of the filter) as well. `ci_time` stays open in `signoff/pending` with these figures.

`make cascade-corners` on a clean clone of 55e4b3e (2026-12-26, nice 10; its first 8 minutes beside the end of
the check above, then alone): 28 ngspice runs in 76 minutes, 8.5 CPU-hours (30,389 s of user time), every row
met at every corner (`doc/cascade.md`). The cascade's 100-cycle tones took 59 CPU-minutes for four corners,
about 9 s of CPU a clock cycle. Three supply-rejection runs on mismatch seeds (ss_cold seeds 1 and 2, ff_cold
seed 2) stopped in the first 0.2 us of the supply's ramp and ran again from the start with a 5 ns maximum step,
as the runner does for the filter's decks.
