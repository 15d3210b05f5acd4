# Design failures

Each design failure met on the way, with its cause and its fix. Newest last. "Attempt" marks a recorded
attempt at a row that is still missed.

## tgate: on-resistance over 2 kOhm at ss_hot
Cause: first sized at ss, 3.0 V, -40 C (NMOS 2 um, PMOS 6 um gave 1.75 kOhm there), but the mobility loss
at 125 C made it 2.26 kOhm at ss, 3.0 V, 125 C. Fix: NMOS 2.5 um, PMOS 7.5 um: 1.79 kOhm worst (ss_hot),
1.41 kOhm at ss_cold (`benches/tgate_ron.sp`).

## clkgen: delays too short at the fast corner
Cause: the first delay stages (L = 2 um inverters, 97 fF and 38 fF cmim) gave a 3.2 ns non-overlap and a
1.9 ns p1 -> p1d delay at ff_cold, with a spread of about 2.8 times to ss_hot. Fix: L = 4 um delay inverters
and 9 x 9 um / 5.5 x 5.5 um cmim: 6.5 ns and 3.9 ns at ff_cold (`benches/clkgen.sp`).

## clkgen: phs rose with p2
Cause: with p2d rising together with p2, phs = AND(s2, p2) rose only 0.2 ns after p2. Fix: p2d is the AND's
input: phs rises 0.4 to 0.9 ns after p2 and falls 9 to 24 ns before it.

## clkgen: the p1 -> p2d span exceeded the 25 ns plan budget at ss_hot
Cause: the conducting pair p1 (off) -> p2d (on) spans the p1 -> p1d delay plus the gap: 30.5 ns at ss_hot
against 10.6 ns at ff_cold, a spread of 2.9 times between those corners. Fix: with MOS gate capacitors in
the delay stages (next note) the spread fell to 2.3 times, and 20 % less delay capacitance gives 23.8 ns at
ss_hot with 6.3 ns of gap and 3.8 ns of p1 -> p1d delay at ff_cold (`benches/clkgen.sp`).

## Top level: no operating point
Cause: the whole filter's `.op` (and the transient's initial operating point) fails in gmin and source
stepping: the clock generator's latch has two states and the summing nodes and the CMFB nodes are on
capacitors only. `.ic` on the summing nodes did not help; `rshunt` converged to a dead state (outputs at
VDD, CMFB node at 0 V). Fix: every top-level bench starts from rest, with the supplies, the clock, iref and
the input common mode ramped from 0 in 2 us, `uic`, as the chip starts.

## Top level: "timestep too small" at clock edges
Cause: the transient stopped just after a clock edge (p1 falling), at 0.8 us to 19 us depending on the
options (`reltol=1e-3` or `1e-4`, trapezoidal or gear, `xmu`), always reported at the input node; plain
resistors in place of every rppd failed alike, and ideal bias voltages in place of the bias block ran
through. The nodes that rang from step to step were the clock generator's series-stack and delay nodes,
which float on femtofarads while their devices are off. Fix: `.option rshunt=1e10` (10 GOhm from every
node to ground, a simulator option; against the summing nodes' 13 pF it is a 0.13 s time constant, against
the OTA's output resistance of a few MOhm a 0.1 % change of gain) with gear integration and `reltol=1e-4`:
30 us in 110 s at tt, about 3.7 s of CPU per clock cycle.

## clkgen: cmim delay capacitors stopped the whole-filter transient
Cause: even with `rshunt`, runs stopped at clock edges ("timestep too small"); node dumps showed the clock
generator's delay nodes moving at every failure. With a copy of the cmim model without its 55 mOhm series
resistor on the clock generator's four delay capacitors only (a diagnostic, not committed), the 90 us
start-up run went through. The kit's series resistor on a node driven by a 0.3 um / 4 um inverter (about
1 uS) leaves the Newton step ill-conditioned. Fix: the delay loads are MOS gate capacitors (NMOS to vss and
PMOS to vdd, flat within +-20 % over the swing), kit devices that the solver handles.

## stability: the frozen-phase `.op` had no solution
Cause: with every net of the filter held through 1 TOhm at its settled value, `.op` diverged to NaN in
gmin and source stepping (a second `.op` after altering 1 GOhm holds to 1 TOhm does not start from the
first solution in ngspice); with `rshunt` it converged to a dead state. Fix: 1 GOhm holds, which converge.

## stability: the frozen-phase `.op` missed the transient by up to 1.1 V
Cause: in a frozen phase each OTA's feedback is capacitive, so its DC loop is open: 76 dB of gain turns the
microvolts by which the held inputs differ from a DC balance into volts at its outputs; likewise the output
common mode against the held CMFB node. Fix: those nets (OTA outputs, CMFB nodes) are pinned at DC through
1e12 H to their settled values (0.04 Hz with their capacitance, open across a sweep from 10 kHz); every other
net is free and checked against the transient within 20 mV.

## ageing: the stress window missed its first point
Cause: ngspice kept no time point at the start of the saved window, even with a bench pulse edge there; two
points also landed femtoseconds apart on one breakpoint. Fix: save from 20 ns before the window and cut it
at the breakpoint, taking the nearest point within 1 ppb of the span.

## ageing: settled periods differed node by node by 7 to 27 mV
Cause: on the clock generator's nodes the simulator places an edge a few picoseconds differently from one
period to the next, on slopes of 25-40 V/ns, and glitch depths depend on its step control; only
`reltol=1e-5 trtol=1` read under 1 mV, at about 10 s of CPU a clock cycle (18.6 min for the stress run).
Fix: the two periods are compared on what the flow integrates, each device's damage integral, as the
equivalent gate voltage |ln(I2/I1)| n / gamma_G; the node-wise figure is printed beside it.

## stability: leakage at 125 C moved the summing nodes 51 mV in the frozen `.op`
Cause: at ss_hot the junction leakage of the off switches on a summing node (tens of pA) drags that
capacitor-only node through its 1 GOhm hold, 51 mV from the transient: the failure mode design review R4
named. Fix: every net that no DC path sets in a frozen phase (the summing nodes, the switched plates that
join them, the CMFB node and its refresh plates, each OTA's outputs) is pinned through 1e12 H; the nets with
a DC path of their own stay free: 0.1 to 0.25 mV from the transient at ss_hot, ss_cold and ff_cold.

## psrr: the mismatch runs at ff_cold stalled during the supply ramp
Cause: with the fixed-seed mismatch draws at ff, 3.6 V, -40 C both samples stopped at 0.43 us ("timestep too
small") with the supply at 0.77 V, every device below threshold and the clock generator's delay nodes
undecided; without mismatch the same deck had run through. Fix: the psrr bench ramps its supplies in 0.5 us
(0.2 us also ran), so the circuit spends little time below threshold; start-up itself is the startup
bench's, with its 10 us ramp.

## psrr: the second mismatch sample at ff_cold stalled at 170 us
Cause: with the 0.5 us ramp the first ff_cold sample ran through (63.9 dB), the second stopped at 170 us
("timestep too small") at a clock edge. Attempts on that very deck: a 5 ns maximum step ran through
(62.7 dB), `rshunt=1e9` ran through (62.6 dB), `reltol=5e-5` was slower and not needed. Fix: the psrr bench's
maximum time step is 5 ns (a purely numerical change; the circuit is untouched).

## sign-off: the start-up case S1 as a goal measured nothing
Cause: the second review's case S1 was first kept as a [[goal]] on the start-up bench's figure
`startup.final_dm_v`; the whole-project run (spec 17 of 17 met) then failed its goals check, since a goal
sees only the specification rows' figures, not a bench's own. Fix: the case is a project [[spec]] row,
`startup_final`, in `signoff/beglif.toml` (not in the locked limits), judged at every corner like the
locked rows.

## planted fault cmfb_open: not a clean catch (listed miss)
Cause: with the CMFB sinks on the reference line (the common-mode loop open), the whole-project run found the
start-up row failed at tt (not settled, common mode 76 mV off VCM) but met at ss_hot (the replica-biased
sinks hold the common mode within 36 mV of VCM), and the start-up simulation stopped ("timestep too small")
at ss_cold and ff_cold; a crash is no catch. Not fixed: the case stays in and stands in `signoff/pending`
as a listed miss until a fault that the start-up row catches cleanly at every corner is built.

## benches: a crossed input pair stopped the start-up run at ss_cold
Cause: with the prefilter's outputs crossed into the biquad (the planted fault `input_crossed`), the start-up
run at ss_cold stopped at 4.57 us, the supply at 1.4 V, with "timestep too small" at net clk; on the clean
tt start-up deck a 20 ns maximum step, `chgtol=1e-12`, `trtol=20` or `reltol=3e-4` stopped the same way
between 3.2 and 19 us (runs of 2026-12-24, 12 to 20 us each, outside sign-off). `itl4=60` changed
nothing: Newton does not fail for want of iterations. Each stop ends with the step cut to about 1e-20 s,
where the capacitor stamps outweigh the 10 GOhm shunts by some 18 decades, so cutting the step makes the
matrix worse, not the step easier. The clean design had run through at every corner on the step sequence it
happened to take. Fix: `cshunt=1e-15`, 1 fF from every net of the netlist to ground (under any net's wiring
capacitance), in every top-level bench beside `rshunt`. With it the crossed-input case runs through at all
four corners (settling at -0.0996 to -0.0998 V: the start-up rows fail, a clean catch), the `trtol=20` deck
runs through, and the clean start-up figures are unchanged to 0.05 us and 0.1 mV. Not every case: the
20 ns step and `chgtol=1e-12` decks, and the planted CMFB-open fault at ff_cold, still stop between 3.1 and
3.7 us of the ramp (the supply near 1.1 V), and 2 fF ran the last through while 3 fF and 5 fF did not.
`cshunt=1e-14` and `1e-13` (and `rshunt=1e9`) ran every one of these through, but 10 fF on every net takes
the clock generator's widest span at ss_hot from 23.8 ns to 27.6 ns, past its 25 ns budget (`clkgen.sp` at
ss, 3.0 V, 125 C; 1 fF gives 24.2 ns), and 1 GOhm leaks 1.65 nA from each summing node; neither is taken.
The clock generator has about 1 ns of that budget left for wiring: the layout must keep its nets short.

## CI: the whole check takes about an hour on 8 cores, against the plan's 16 to 18 minutes
Cause: the plan's budget (about 105 CPU-minutes) assumed about 1.1 s of CPU per clock cycle; the whole filter
takes 3.7 s a cycle at tt. In 20 us of the start-up deck ngspice accepts 12 100 time points, 600 a cycle,
about 300 of them in the 50 ns after each clock edge, where the clock generator's five groups of transitions
and the switches' charge steps are resolved in 10 to 30 ps steps; 84 % of the time is the evaluation of the
230 PSP transistors. Runs at tt, eight side by side (2026-12-24): response 20.2 min, ageing 16.2, thd 15.5,
psrr 12.5 a sample, model 7.6, startup 5.5, stability 2.9, noise 2.7. Attempts: the KLU solver gave no
gain; a 50 ns maximum step 5 %, `trtol=10` 11 %; the looser settings above stop in the supply ramp.
Fix so far: shorter records where the measurement allows it. The response bench puts its two tones on the
two DC levels (260 cycles, was 330): over windows of whole periods of both tones the DC mean and the two
tone amplitudes are orthogonal. The psrr bench reads its 10 kHz period from 60 us (160 cycles, was 200):
on the tt run of seed 2 that window read 62.87 dB against 63.02 dB from 100 us. Not met: the CI time stands
in `signoff/pending` (row `ci_time`) with its measured figure: 41.1 min for the clean-clone check of
3f86f6f (58.6 min before these changes).

## response: the ff_cold run stopped at 234 us
Cause: in the whole check of 2026-12-24 the response run at ff_cold (the new 260-cycle record, with
`cshunt`) stopped at 234.0006 us with "timestep too small", in the clock's falling edge while the clock
generator's input buffer switched; a rerun of the same deck stopped at the same instant, so the stop is
deterministic, not a machine's. Every other run of that check went through. Attempts on the start-up
decks that stop the same way (above): the linear solver (KLU), `pivrel`, `pivtol`, `gmin` and `itl4` move
nothing, the failing instant is the same to six digits; any change of the step sequence moves the stop away
or elsewhere, so the cause is a point that a step sequence can hit, not a setting. Fix, as for psrr: the
response bench's maximum step is 5 ns; all four corners ran through, with tt, ss_hot and ss_cold unchanged
to the fourth decimal (ff_cold: DC -0.016 dB, -2.998 dB at 20 kHz, -27.88 dB at 100 kHz). Not fixed: the
cause of these stops; a change of circuit or record can meet one again, and a stopped run fails the check.

## CPU per clock cycle: looser step control stops the run (attempt 1 at ci_time)
The whole check of e766f3c cost 419 CPU-minutes, about 5 s of CPU a clock cycle of the whole filter at the
corners. Runs of 40 to 100 us of the whole filter with a 20 kHz tone (2026-12-24, outside sign-off, one
ngspice a run, several side by side, so seconds are comparable only within one group):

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

On the settings that run through, `trtol=20` moved the ADC samples by at most 13 uV (0.002 dB of the 70 mV rms
output) and the trapezoidal rule by 1.3 uV, so accuracy is not what holds them back: every looser setting stops
with "timestep too small" at some corner. Diagnostic runs on six stopping cases (tt, ss_hot and ff_cold,
3 to 12 us each) moved the stop but removed it from no set: the KLU solver, `gmin=1e-10`, `abstol` from
1e-11 to 1e-9, 1 pF at each input pin, plain resistors in place of the prefilter's rppd, the prefilter's
cmim without their series resistor, a clock without breakpoints (a tanh edge), and a clock held until the
supply ramp ends. The stops fall in the supply ramp (0.4 to 0.8 us, VDD near 1 V, where the clock
generator's latch is between states) and at clock edges. The node named is nearly always `vinp`, the
first node that no source sets, so it names no culprit: at the failing step every node fails Newton's test.
Not fixed: the step control stays at gear, `reltol=1e-4`, `trtol` 7.

## CPU per clock cycle: the clock generator's groups of transitions (attempt 2 at ci_time)
With the clock buffer at tt, 747 time points a cycle (10 ns maximum step): each clock edge is followed by
four groups of transitions, each resolved in 50 to 100 ps steps, 340 points an edge: the input edge with
phs (100 points), pN turning off (50), pNd turning off (65), the other phase turning on (85); the rest of
the half cycle takes 40 points. Delay stage A delays both edges of pN, so pN turns off 13 ns after the
clock edge. Attempt: a short PMOS in delay stage A (1.5 um / 0.4 um), so that only the turn-on is
delayed: pN then turns off 2 ns after the edge and the edge has three groups; the gaps moved from 6.4 to
5.9 ns (ff_cold) and from 15.2 to 14.1 ns (ss_hot), the widest span from 23.8 to 22.4 ns. The merged
group took as many points as the two it replaced: 718 points a cycle (-4 %), -7 % CPU, and phs then fell
only 0.8 ns (ff_cold) to 1.6 ns (ss_hot) before p2, against 9 to 18 ns. Not taken: 7 % does not pay for
that margin on the ADC's sampling instant.

## CI time: records cut to settling plus whole periods (attempt 3 at ci_time)
Each record was read, at tt, from a longer run of the same stimulus (clock buffer, 10 ns maximum step,
2026-12-24, outside sign-off) or against the new record in the whole check of 330e39f:
- response, 260 to 240 cycles: the first window starts 60 us after the start and the DC step comes at
  110 us, 80 us before the second window. The 240-cycle record read -0.0243 dB at DC, -3.0093 dB at
  20 kHz and -27.9108 dB at 100 kHz against -0.0224, -3.0068 and -27.9101 dB from the 260-cycle record:
  within 0.0025 dB. The second window cannot start earlier: 70 us after the step it reads 0.009 dB off
  at 20 kHz, since the filter's step response rings at 14 kHz and decays in 11 us.
- thd, 250 to 220 cycles: the window from 120 us reads -0.2476 dB and -101.4 dB of THD against
  -0.2477 dB and -103.1 dB from 150 us; from 100 us it reads -92.9 dB, the filter's own settling
  leaking into the harmonics.
- startup, 90 to 75 cycles: 65 cycles past the ramp against the row's 50 us; every corner settled by
  20 us in the earlier checks.
- psrr stays at 160 cycles: with the offset and linear term fitted, windows of one period from 40 or
  50 us read up to 3.5 dB off the window from 60 us (seed 2 at tt: 63.68 and 64.14 against 65.02 dB),
  and half-period windows vary by 1 dB.
- The planted fault `cmfb_open` runs the stability bench (42 cycles and the AC sweeps) instead of the
  start-up bench, two entries, one for each OTA's common-mode row.
- The model bench still runs its own 121-cycle transistor record at each corner: signoff takes a figure
  named `model.gain_20k_err_db` only from the bench named `model` (`signoff help spec`: figure =
  BENCH.NAME), so the response bench cannot print it from its own record.

## Whole-filter transients: a retry on "timestep too small"
With the clock buffer and a 10 ns maximum step, the response run at ff_cold stopped at 0.617 us of the
supply ramp ("timestep too small"), although runs of the same filter with a tone input had gone through
100 us at ff_cold; the psrr runs at ff_cold went through. Cause: not found (see the notes above); a stop
depends on the step sequence, which every change of circuit, stimulus or corner moves. Fix: the runner
`beglif.raw.run_transient` runs a transient that stops this way again from t = 0 with the next maximum
step of 10 ns, 5 ns, 4 ns (a count of three at most), and the bench prints a note naming the stopped run;
the figures come from a run that reached its end. The top-level decks run through `benches/deck.py`,
the command benches call it for their transients, and the ageing bench runs fresh and aged on the same
step. The ff_cold response run that stopped with 10 ns ran through with 5 ns: -0.0175 dB at DC,
-3.0008 dB at 20 kHz, -27.88 dB at 100 kHz.

## CI: the whole check of 330e39f, 375 CPU-minutes against 240 (ci_time stays open)
`.ci/run` on a clean clone of 330e39f (2026-12-24, 8 cores, nothing else running, `/usr/bin/time`): 68.3
minutes of wall time and 22,480 s of user time (375 CPU-minutes), SIGNOFF PASS; 43.4 minutes for the
specification rows and 24.5 for the planted faults, which signoff runs one after another, each fault's
corners side by side. The check of e766f3c took 63 minutes and 25,120 s (419 CPU-minutes). The whole
filter costs about 4.8 s of CPU a clock cycle with eight runs side by side (response at tt: 1159 s for 240
cycles; psrr at tt: 741 s for 160; startup at tt: 373 s for 75), the same as before: the clock buffer added
about 7 % of time points, the 10 ns maximum step in place of 5 ns took about 10 % off response and psrr.
What came off is records (response 260 to 240 cycles, thd 250 to 220, startup 90 to 75) and the faults'
bench (`cmfb_open` on the stability bench). After the three attempts above the check stays above its
240 CPU-minutes; it stands in `signoff/pending` as `ci_time` with this figure.

## mismatch: start-up read against the nominal final value counts the output offset
In `make mc` (five seeds at tt, 2026-12-24, `doc/mc.md`) the start-up reading missed for seeds 1, 3 and 5
(54.4 us, and not settled in 65 us) and `startup_final` for seeds 3 and 5. Cause: since design review S1 the
bench times the output to the nominal 0.1 V, and these seeds' output offsets (5.1, 7.1 and -12.4 mV, from
the response bench at the same seeds) keep them beyond 5 mV of it; timed to their own final values they
settle in 17.0 to 18.3 us. Not fixed: the specification sets no offset, and widening the project row
would loosen it. Open in `signoff/pending` (`mismatch_startup`).
Last check of the session: `.ci/run` on a clean clone of 42212ab with `../shared` beside it (2026-12-24):
SIGNOFF PASS (spec 18 of 18, faults 5 of 5), 65.1 minutes of wall time, 21,900 s of user time
(365 CPU-minutes).

## OTA layout: first DRC run, three rules
The first GDS of `layout/ota.py` (the core rows only) failed the kit's deck on three rules. TGO.e: each
PCell draws its own thick-oxide marker, and neighbours closer than 0.86 um broke the rule. Fix: one marker
over each group of devices. M2.d: a dummy's gate bar (0.4 x 0.3 um) was under the 0.144 um2 minimum area.
Fix: every bar is at least 0.5 um long. M2.b: via pads 0.31 um tall on bars 0.30 um tall left notches of
5 nm. Fix: pads and bars are both 0.32 um. With the CMFB blocks, TM1.a failed at the corner where a
capacitor's TopMetal1 tab met the plate: from the corner to the corner it was 1.5 um against 1.64 um. Fix:
the tab starts 2.5 um inside the plate.

## OTA layout: LVS, supply rows joined only through the substrate
Cause: the three vss tap rows (and the two vdd rows) were each wired to their own devices, but to one
another only through the substrate and the well. signoff's LVS stops there: the CMFB sinks' sources reached
the port vss only through the substrate. Fix: a Metal3 column at each side joins the rows of a supply and
runs on to its channel track. The first column sat 0.26 um from a dummy's column, and their Via2 cuts
stood 0.2 um apart (V2.b). The columns moved to 17.5 um and 18.3 um from the axis.

## OTA layout: the clock tracks coupled 15 fF into the CMFB node
Cause: in the first track order the CMFB node's Metal4 track ran beside p2 across the whole width (about
160 um): Magic extracted 15 fF from cmc to p2, and 14 fF between the two clock lines of each phase. Fix:
the clocks are grouped together, with vdd and vss between them and cmc. cmc now couples 29 fF to vss and
under 1.5 fF to every clock line.

## Extracted OTA: every finger a device, about a third more CPU
Cause: Magic extracts each finger as a device of its own, 104 in the OTA against 35 in the schematic (12 of
them dummies). The response bench at tt (`signoff sim`, 2026-12-24, two runs side by side) took 1954 s of
CPU with Magic's netlist against 1198 s on the schematic, 63 % more. Fix: `layout/merge_fingers.py` merges
parallel fingers back into one instance each, with `ng` = the number of fingers and the junction areas
summed on their nets, and drops the shorted dummies. All of Magic's capacitors are kept. The merged netlist
is the one that both configurations simulate (`extracted`), and signoff checks that it matches the
schematic. The same bench on it took 1173 s, with the same figures as on Magic's netlist to 0.0001 dB
(-0.0248 dB at DC, -3.0104 dB at 20 kHz against -3.0105 dB). Per clock cycle the whole filter with the
extracted OTA costs about 4.9 s of CPU (1173 s for 240 cycles, three runs side by side).

## Extracted OTA: the supply rejection's stretch missed (54 to 60 dB)
In the check of 98ebced the supply rejection read 54.0 to 59.9 dB at the four corners (two mismatch seeds),
where the schematic had read 61.3 to 65.0 dB; the row's 45 dB is met, the stretch of 60 dB is not. Runs
of 2026-12-24 at ss_cold (`signoff sim`): without mismatch the extracted filter reads 106.6 dB and the
schematic 152.9 dB, so the layout's own asymmetry is about 50 dB below the figure. The input pair drawn
AABBBBAA (each drain strip shared by two fingers of its own device, so fn and fp have equal junctions,
where ABBAABBA gives fn 15.9 um2 against 11.4 um2) read 54.02 / 59.39 dB against 53.99 / 59.48 dB: no
change. Cause: the rejection is set by the mismatch draws, and a seed's draws fall on the extracted devices,
which differ in name and order from the schematic's. Not changed: the pair stays ABBAABBA; the stretch row
gates nothing.

## Planted fault cmfb_open: built without its extraction
In the check of 98ebced both `cmfb_open` entries went uncaught: their build remade the GDS (`make layout`)
but not the extracted netlist, and signoff refused the stale netlist as no extraction of the patched cell,
so pm_cm1 and pm_cm2 gave no value. Fix: `build = "make extracted"`, which draws the layout and extracts
it. A run of the stability bench at ff_cold on a patched copy, built that way, read 0 deg on both
common-mode rows.

## CI: the whole check with the extracted OTA, 382 CPU-minutes against 240 (ci_time stays open)
`.ci/run` on a clean clone of 90a3f6a with `../shared` beside it (2026-12-24, 8 cores, `/usr/bin/time`):
SIGNOFF PASS for `beglif` (spec 18 of 18, faults 5 of 5) and for `ota`; 67.9 minutes of wall time and
22,936 s of user time (382 CPU-minutes): 2632 s for the specification rows, 1413 s for the faults. The
check of 98ebced took 68.5 minutes and 22,030 s. With the fingers merged the extracted OTA costs about what
the schematic did (4.9 s of CPU a clock cycle against 4.8); the two `cmfb_open` entries now build the
extraction, which adds to the faults' time.

## Planted fault cmfb_open_ota2: its layout build crashed beside another
In the clean-clone check of 18e68d1 (2026-12-24: lock 2 of 2, spec 18 of 18 in 2615 s; 68.2 minutes of
wall time, 21,721 s of user time, SIGNOFF FAIL beglif, exit 2) the build of `cmfb_open_ota2` stopped in
the kit's PCell library: as it loads, it writes and deletes `bondpad_code_pre.py` in the temp folder, and
the build of `cmfb_open`, running at the same time, had deleted it first. Fix: `layout/ota.py` gives each
run a temp folder of its own. Four builds at once then ran through. The clean-clone check of 1c3911a,
which has the fix, passed (next note).

## CI: the check of 1c3911a, 378 CPU-minutes against 240 (ci_time stays open)
`.ci/run` on a clean clone of 1c3911a with `../shared` beside it (2026-12-25, 8 cores, empty HOME,
`/usr/bin/time`): SIGNOFF PASS for `beglif` (lock 2 of 2, spec 18 of 18 in 3040 s, faults 5 of 5 in
1448 s, both `cmfb_open` builds among them) and for `ota`, exit 0; 75.4 minutes of wall time and 22,686 s
of user time (378 CPU-minutes). Other simulations shared the machine for most of the run, which
lengthened the wall time against the 67.9 minutes of 90a3f6a; the CPU per clock cycle of the whole filter
is unchanged, about 4.9 s.

## noise: the ADC's own sampling noise read as the filter's
The first run of the completed noise model at tt read the output as the ADC samples it (frozen phase 2,
`.noise` of the filter's output pins) at 160 uV rms, half of it above 600 MHz, and the model's total at
104 uV. Cause: at those frequencies the output node carries the thermal noise of the ADC's own sampling
switch into its 2 pF, the ADC's kT/C (about 64 uV differential), and the filter's pins see every frequency
the switch passes. Fix: in the phase that the ADC samples, the noise bench replaces each ADC switch by its
on-resistance at VCM, measured on a tgate beside the circuit (919 Ohm at tt) and made noiseless
(`noisy=0`), and reads the noise on the ADC's capacitors: 67 uV, so the total read 81.8 uV.

## noise: `setplot noiseN` missed its plot after an extra `.op`
The noise bench read each analysis's totals from the plot `noise2`, `noise4`, ... by number. With the
second `op` that the ADC's on-resistance needs, ngspice numbered the noise plots from `noise3`, so every
total read as an empty vector and the run stopped. Fix: read `onoise_total` right after each `noise`,
whose totals plot is then the current one.

## clkgen: the deck's `meas` results read as figures in seconds and amperes
As a sign-off deck, benches/clkgen.sp printed each `meas` result (`t1_off_n = 2.76e-06`, `iavg = -9.8e-06`)
beside its figures, and signoff judges every `name = number` line of a deck. Fix: every `meas` writes to
`meas.txt`; the deck prints only its figures, in ns and uA. A failed `meas` still voids the run. The
record went from 3.45 us to 2.45 us (the second period reads as the third did, within 1 ps and 0.1 nA at
tt), about 43 CPU-seconds a corner.

## psrr: the model's supply deck found no operating point at ff_cold, seed 2
In the clean-clone check of b182db8 (2026-12-25) the psrr bench's run at ff_cold sample 2 reached its end
(59.9 dB) but its post script stopped: the OTA supply deck (benches/ota_supply.sp, two OTAs with their
DC feedback through 1e12 H) failed gmin and source stepping with that draw at -40 C, so the row had no
value and the spec check ended in ERROR (21 of 22 rows; faults 6 of 6; SIGNOFF FAIL beglif, exit 2, 70.9
minutes of wall time and 23,695 s of user time, 395 CPU-minutes, with a few runs of mine beside it). Fix: `.nodeset` every OTA port at VCM; the deck
then solved with each of the check's eight headers (four corners, two seeds).

## psrr model: seed 1 reads 22 to 26 dB more rejection than the transistors
With the eight headers of that check, the model's supply rejection (each OTA's supply error at its input,
as that OTA's offset) read 59.5 to 60.4 dB for seed 2, within 0.5 dB of the transistors' 59.5 to 59.9 dB at
every corner, and 76.5 to 79.9 dB for seed 1, where the transistors read 54.0 to 54.7 dB. The path that
sets seed 1's rejection is not in the model: the OTAs' supply errors are 2 to 10 times smaller there, and
the capacitors against VCM's ripple (about -90 dB) and the clock edges' charge are left out. Not
identified yet; open as `supply_model` in `signoff/pending`.

## CI: the check of bdf4bba, 326 CPU-minutes against 240 (ci_time stays open)
`.ci/run` on a clean clone of bdf4bba with `../shared` beside it (2026-12-25, 8 cores, empty HOME, nothing
else running, `/usr/bin/time`): SIGNOFF PASS for `beglif` (lock 2 of 2, spec 22 of 22 in 2229 s, faults
6 of 6 in 1184 s) and for `ota`, then the datasheet into build/datasheet/, exit 0; 57.5 minutes of wall
time and 19,557 s of user time (326 CPU-minutes). The new clock generator rows and fault add about 6
CPU-minutes, the noise bench's probes and OTA noise run and the psrr bench's supply deck a few more. The
checks of 1c3911a (378 CPU-minutes) and b182db8 (395) ran with other simulations beside them; on a quiet
machine the same runs take less user time, so the figures of a loaded run overstate the budget. The CPU
per clock cycle of the whole filter is unchanged, about 4.9 s on a loaded machine.
