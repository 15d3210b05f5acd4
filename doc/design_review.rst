Design review
=============

This is the project's review table. Each finding gives its failing case, its severity, the fix and the
test or run that holds the design to the fix. Where that test is not built yet, the row says so, and the
item stands in ``signoff/pending``.

The plan was reviewed before design work by reviewers who had only the specification and the plan. They
worked concrete cases by hand, without simulation, and reported faults with their failing cases. Each
finding below was checked against the z-domain equations, and the plan was changed before design. A
second reading of the plan added case S1.

.. list-table::
   :header-rows: 1
   :widths: 4 34 9 26 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With arrays of one 1 pF unit, CA = CB = 7.60 Cu and K4*CB = 1.48 Cu round to 8/8/1 (-0.05 dB at
       20 kHz), 8/8/2 (-6.06 dB) or 7/7/1 (+0.97 dB). All lie outside -3.5 to -2.5 dB. The gain at 20 kHz
       equals Q and moves 0.09 dB per 1 % of K4.
     - blocks gain_20k
     - Use whole plates of Cu = 0.25 pF, with CA = 45, CB = 21 and 4 units in every switched branch. That
       gives -2.99 dB at 20 kHz and -27.8 dB at 100 kHz.
     - ``tests/test_model.py`` reads the plate counts from ``spice/biquad.spice`` and checks the response
       within 0.05 dB. Rows dc_gain, gain_20k and stopband (response bench) run at every corner.
   * - R2
     - K5 = K6 gives V1 a DC gain of 1.48 and a peak of 1.52 near 10 kHz. That is +-0.38 V a side at
       1 Vpp and +-0.76 V at 2 Vpp, beyond the OTA's VCM +- 0.5 V.
     - risks thd, function_tt
     - Set K5 = K4, so that V1 peaks at 1.035 times the input. Full scale is the specification's 1 Vpp,
       and 2 Vpp is datasheet headroom.
     - The thd bench prints ``v1_peak_swing_v``, with rows thd and function_tt. ``make thd-2vpp`` runs the
       same transient at 2 Vpp once at tt and records it in ``doc/thd_2vpp.md``.
   * - R3
     - Input loading, (Rs + Rpre)*fs*K1CA, is 2 % at 20 kOhm. A 2 % trim of a 1 pF branch is not
       buildable. Uncorrected, it costs -0.18 dB at ss_hot, which with the other allocations fails
       dc_gain.
     - risks dc_gain
     - Keep Rs + Rpre <= 5 kOhm. Rpre is 3.0 kOhm rppd per leg (4.3 kOhm with Rs at res wcs), so the loss
       is at most 0.5 % and needs no correction.
     - Row dc_gain at every corner (response bench). ``make crossings`` runs the prefilter and the other
       blocks with ss and bcs, and ff and wcs, passives (``doc/crossings.md``).
   * - R4
     - Switches frozen for AC or .noise leave the summing nodes and the SC CMFB node on capacitors only.
       ``.op`` then sets them from leakage, the open CM loop takes the output common mode to a rail, and
       the phase margin is read on cascodes in triode. OTA2's transfer phase has no ADC load, so attaching
       2 pF overstates its margin.
     - risks all pm rows and the noise model
     - Settle by a transient, hold every capacitor-only node at its settled value (bench only), and fail
       unless ``.op`` matches the transient within 20 mV. Freeze the ADC switch with phs. As built, every
       net of the filter is held through 1 GOhm, not 1 TOhm, since with 1 TOhm the ``.op`` has no
       solution (``doc/failures.md``). At the MHz crossovers 1 GOhm is 1e-4 of the smallest node
       impedance. The nets that no DC path sets in a frozen phase are pinned through 1e12 H, open across
       the sweep. They are the summing nodes and the plates that join them, each OTA's outputs, and the
       CMFB node and its refresh plates. The 20 mV check runs on every other net.
     - ``benches/stability.py`` prints ``op_error_mv`` over every other net and fails past 20 mV, with
       rows pm_*. ``benches/noise.py`` freezes and holds the filter with the same functions for row noise.
   * - R5
     - The ageing flow passes with nothing aged. Shifts keyed to renamed instances, a PMOS shift with the
       NMOS sign, or a short but well-formed raw file read as a full period all give about 0 dB drift.
     - risks aged_drift, silently
     - One shift per MOS, and an unmatched device raises. The raw file's time axis spans exactly one
       period. NMOS and PMOS current drop about gm*dVth, and the bench checks that the worst device moved.
     - ``tests/test_stress.py``, ``tests/test_aged.py``, ``tests/test_raw.py``. The planted patch
       ``tests/faults/pmos_shift_sign.patch`` (a deliberate test bug) must fail them. The ageing bench.
   * - R6
     - With the input at VCM the differential output stays at zero by symmetry, so half the start-up row
       can never fail. The filter's own settling (52 cycles to 1 %) was not budgeted against 50 us.
     - risks startup
     - Apply a 0.1 V differential DC input. Budget 20 cycles for bias and CMFB plus 30 for the filter.
     - Row startup (startup bench) at every corner. ``make mc`` (``doc/mc.md``) runs five seeds at tt. On
       the first OTA the reading missed for three seeds, whose output offsets (up to -12.4 mV) kept them
       beyond 5 mV of the nominal 0.1 V, though each settled to its own final value in 17 to 18.3 us; it
       stood open as ``mismatch_startup``. On the redesigned OTA every seed meets the row, and
       ``mismatch_startup`` has left ``signoff/pending``.
   * - R7
     - A 30 us stress window is 3 % off settled (58 % with CMFB start-up first). Under the exponential
       law that skews the relative shifts by tens of percent.
     - minor
     - Settle for at least 100 us, and check that two consecutive periods agree within 1 mV. As built,
       this is judged on what the flow integrates: each device's damage over the two periods, as the
       gate voltage that would make the difference. Node-wise, clock-edge placement alone reads 7 to
       27 mV.
     - ``benches/ageing.py`` prints ``stress_settle_mv`` and fails past 1 mV.
       ``tests/test_ageing_bench.py`` holds its known answers.
   * - R8
     - Block currents of 250 + 300 + 60 + 30 uA, 2.11 mW, exceed the top block's 2.0 mW budget.
     - minor
     - Budget OTA1 230, OTA2 270, bias and divider 50 and clock 30 uA, at most 1.95 mW.
     - Row power (response bench). Each block's current is printed inside sign-off at every corner. The
       model bench prints each OTA's and the bias block's (``i_ota_ua``, ``i_bias_ua``, from its OTA
       deck). The clock generator's bench prints its own, held to 30 uA by the project's row
       ``clk_current``.
   * - S1
     - The start-up row times the output to "its final value". Read as the record's last sample, a filter
       stuck at 0 V differential, or a slow tail still 15 mV off at 50 us, meets it and passes.
     - risks startup, silently
     - The final value is the 0.1 V input times the nominal DC gain (+1, non-inverting). The output must
       stay within 5 mV of it, and its common mode within 50 mV of VCM, from the reported time to the
       end.
     - ``benches/startup.py`` and row startup at every corner. The project's own row ``startup_final``
       in ``signoff/beglif.toml`` holds ``startup.final_dm_v`` within 5 mV of 0.1 V. The planted fault
       ``tests/faults/input_crossed.patch`` crosses the prefilter's outputs into the biquad. That gives a
       running filter that settles at -0.1 V, which a last-sample reading would pass, and it must fail
       row startup.

Review of the first landed circuit
----------------------------------

The whole check of commit e766f3c was run on a clean clone, and the benches, measurements, ageing flow and
files were read. Each finding below has its failing case, the fix and what now covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 34 9 26 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - ``phase_margin`` assumed negative feedback. A loop of the wrong sign read about 260 deg and passed,
       and a loop already past -180 deg at the sweep start read 280 deg.
     - risks every pm row, silently
     - The loop must have arg T within +-90 deg and \|T\| > 1 at the sweep start. The margin is the worst
       over every unity crossing and must lie within 0 to 180 deg. A loop that fails this, or a
       common-mode loop whose sinks' gates are not on the CMFB node, reads 0 deg with a
       ``stability_fail:`` line, so its row fails. The bench still stops on a simulation that fails.
     - ``tests/test_stability.py`` checks ``loop_gain`` against an analytic loop, one- and two-pole
       margins, a wrong-sign loop, a loop past -180 deg, a loop with no crossing, \|T\| < 1 at the start,
       the worse phase picked in both orders, and the sinks off the CMFB node. The planted fault
       ``cmfb_open`` fails the project rows pm_cm1_tt and pm_cm2_tt at tt (two entries, W9); the rows
       pm_cm1 and pm_cm2 hold the same figures at every corner.
   * - V2
     - The post scripts of psrr, thd and startup had no known answers. Reading the ripple peak to peak
       would move psrr by 6 dB unseen, and a slow drift in the psrr record leaked into the tone.
     - risks psrr, thd, startup
     - Each post script reads through a function of arrays. psrr fits the tone with an offset and a
       linear term.
     - ``tests/test_psrr_post.py`` (a known ripple, a factor of 2, a drift beside the tone),
       ``tests/test_thd_post.py`` (known second and third harmonics), ``tests/test_startup_post.py``
       (outputs stuck at 0 V, settled at -0.1 V, common mode 60 mV off).
   * - V3
     - Every time-varying known answer of the stress integrator was on a uniform grid. An integrator that
       ignored the time spacing passed them all and was 67 times off on a 10 ns gate pulse in 2 ns steps.
       The trapezoid overstated a steep exponential 2.9 times on a 0.72 V step.
     - risks aged_drift
     - Each linear segment of the exponent is integrated exactly, h (e^x1 - e^x0) / (x1 - x0).
     - ``tests/test_stress.py`` has a ramp on a cubic grid and the 10 ns pulse, with tolerances the old
       integrators fail.
   * - V4
     - With the project's coefficients every OTA and bias device moves by about 1 mV or less, so the
       drift row alone shows a sub-millivolt perturbation.
     - evidence gap
     - ``beglif/stress.py`` and the README state n, gamma_G and gamma_D as the project's assumptions.
       ``make ageing-bound`` runs 50 mV on every MOS, on the OTAs alone, and the law at gamma_G = 1/V,
       beside the numerical floor.
     - ``doc/ageing_bound.md`` (recorded run).
   * - V5
     - The whole check cost 419 CPU-minutes (63 minutes on 8 cores). On 2 cores it would run past CI's
       120 minutes, and the extracted OTA adds to every run.
     - blocks the drawn core
     - Every top-level bench drives the clock pin through a clock buffer, with a 10 ns maximum step in
       place of 5 ns. Records are cut to settling plus whole periods where a longer record read the same,
       and ``cmfb_open`` runs on the stability bench. Looser step control and a clock generator with fewer
       groups of transitions were tried and not taken (``doc/failures.md``). The extracted OTA is
       simulated with each device's fingers merged into one instance (``layout/merge_fingers.py``).
       Magic's finger-by-finger netlist cost 63 % more CPU in the response bench, and the merged one the
       same as the schematic.
     - The check's wall and user time in ``doc/failures.md``. The row ``ci_time`` stood in
       ``signoff/pending`` while the check cost more than 240 CPU-minutes or 30 minutes, and left it with
       the check of 20447ea (26.4 minutes, 161 CPU-minutes). It stands there again since the check of
       cfe3de2 (44.1 minutes, 309 CPU-minutes on a slower machine; Y1 lengthened the psrr runs).
   * - V6
     - The planted fault ``cmfb_open`` was aimed at the start-up row, which the replica-biased sinks still
       met at ss_hot.
     - fault not caught
     - Aim it at the common-mode loop's stability figures, one entry for each OTA. With the OTA drawn,
       the patch makes the slip in the schematic and the layout alike. LVS then matches, and the
       extracted netlist carries it. The stability bench finds the sinks by their nets.
     - The faults check of the whole run, on the project rows pm_cm1_tt and pm_cm2_tt at tt (W9).
   * - V7
     - The noise bench accepted any positive variance, so silent devices would read 15 to 20 uV and pass.
       The OTA's noise reaches C1 and C6 coherently but was summed as independent.
     - risks noise
     - Each integrator's sampled variance, summed over the two phases, must reach kT/C of its branches'
       plates at the corner, and the stability bench's 20 mV operating-point check applies. The bench
       reads the charge each integrator receives, (C1 v1 + C6 v6) / CA and (C5 v5 + C4 v4) / CB,
       differential. An OTA's noise on every plate of its summing node then adds coherently, and VCM's
       cancels. The output as the ADC samples it and its covariance with what C6 samples enter with their
       correlation. Each OTA's 1/f noise enters as a slow offset through its own transfer.
     - ``tests/test_noise_bench.py`` (the floor, the probes, the covariance, the 1/f fit) and
       ``tests/test_model.py`` (the charge equations against each transfer, known answers for each part,
       a wrong sign of the covariance caught). The noise bench runs at every corner.

Review of the drawn OTA, the model and the datasheet
----------------------------------------------------

Each finding below has its failing case, the fix and what covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 34 9 26 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - The model's supply coupling came from ``benches/ota_supply.sp``, whose OTAs draw other mismatch
       values than the filter's at the same seed (ngspice draws in netlist order). The 22 to 26 dB gap of
       seed 1 was that; seed 2's agreement was a coincidence.
     - high
     - ``beglif.supply`` measures each OTA's input-referred supply error on the filter's own flat
       netlist frozen in each phase. The frozen decks print every device's draws, and the psrr bench
       fails unless they equal those of a run of the psrr deck's netlist. ``benches/ota_supply.sp`` is
       gone.
     - The psrr bench prints ``psrr_model_db`` beside ``psrr_db`` at every corner and seed, with each
       path's share; ``tests/test_supply.py``. In the check of cfe3de2, with the bench's whole-period
       reading (Y1), the model reads 1.8 to 5.1 dB off the transistors, against the 1.5 dB it is held to:
       ``supply_model`` stays in ``signoff/pending`` after four attempts (``doc/failures.md``, Y2).
   * - W2
     - The supply deck moved OTA1's input common mode at 0.5 V per volt of supply; in the filter it
       moves about 0.72 V/V. Driving it at 0.75 V/V moved seed 1 from 55.4 to 53.2 dB.
     - medium
     - Frozen, the switched capacitors set no common mode, so each OTA's inputs and outputs are moved as
       the psrr record shows them move, by sources in series with the pair's and the sinks' gates.
       ``make ota-mismatch`` drives the OTA alone at 0.72 V/V.
     - As W1. ``doc/ota_mismatch.md``.
   * - W3
     - The model called VCM's ripple against the capacitor mismatch about -90 dB; it is -74 dB at one
       sigma. The input-loading term used the average droop of the prefilter node, not its sampled
       value, so the model read 0.019 dB low at every corner, the whole residual row of the error
       budget, which was labelled clock edges.
     - medium, low
     - The capacitors' own draws against VCM's ripple are a term of the model. The input loading is the
       prefilter node sampled at the end of phase 1. The error budget's residual row names what it now
       holds.
     - ``tests/test_model.py`` (known answers for both terms). The model row reads 0.0008 to 0.0059 dB
       in the check of cfe3de2, against 0.014 to 0.020 dB before the fix.
   * - W4
     - The model bench's own transistor record read the 20 kHz gain 0.010 dB above the response bench at
       every corner. It was read over one period from 70 us and had not settled. About 40 % of the model
       row's 0.021 to 0.028 dB was that record.
     - medium
     - Every transistor record that reads a gain fits the tones beside the free ringing of the biquad's
       pole pair (``beglif.measure.tones_ringing``), from 2.5 time constants after the last disturbance.
       The pole pair starts at the design's and moves freely, so a wrong filter's ringing is fitted at
       its own poles. The model bench reads 40 samples from 25 us, the response bench two windows of 40
       samples (from 25 us and from 12 us after its step), the thd bench one period from 35 us, the psrr
       bench one ripple period from 35 us (Y1).
     - ``tests/test_ringing.py`` (the design filter read exactly, and filters with K4 or the corner 20 %
       off read at their own true gain within 0.02 dB). At tt the model bench's record now reads
       -3.0077 dB against the response bench's -3.0073 dB. ``doc/failures.md`` ("Records read beside the
       filter's ringing (attempt 4 at ci_time)") holds the short readings against the long records at
       every corner.
   * - W5
     - The input pair was one row ABBAABBA. Both row ends, 39 % more drain area (15.9 against
       11.4 um2) and 50 % more perimeter sat on the inp half, and the dummies were separate actives
       1.2 um away.
     - medium
     - The pair is drawn in two rows, ABBAABBA over BAABBAAB, fingers sharing strips, so each half has
       one row's ends. A dummy gate is abutted at the finger pitch on each row end, on the same
       diffusion, with gate, source and drain on the end strip's net (LVS counts a dummy gated to vss).
     - ``layout/balance.py``, run by ``make extracted`` and so by ``make check``: each half of every
       matched pair has 22.80 um2 of extracted drain area and 123.0 um of perimeter, and the build fails
       beyond 2 %. ``tests/test_balance.py`` holds the script (2.1 % fails, 1.9 % passes, in both orders).
   * - W6
     - The mirrors and cascodes stood side by side, not interdigitated (pair centres 5.9 to 15.3 um
       apart). The fold sources refer their mismatch to the input almost one to one, so any gradient
       becomes offset and supply leakage.
     - medium
     - Each mirror and cascode pair is interdigitated in one row, ABBAABBAAB (five units a half; each
       half's centre is a tenth of a unit off the row's centre), with end dummies. The halves' bars swap
       levels from row to row and each lies between two copies of its row's gate bar, so the wiring
       capacitance of fn and fp, sn and sp, outn and outp agrees within 0.16 %.
     - ``signoff run signoff/ota.toml``: DRC, LVS and the OTA's row at every corner, and the planted
       fault ``pair_finger_swapped`` caught by LVS. Every row of ``signoff/beglif.toml`` simulates the
       extracted OTA. ``layout/balance.py`` prints the capacitance of each differential net pair.
   * - W7
     - Every bar-to-bar connection had one via: the whole 100 uA tail passed one Via2 at each end of its
       column, and nothing measured current density.
     - low
     - Every via that carries a bias or supply current has two cuts or more; gate connections keep
       one. The tap rows have a cut every micron.
     - The drawing (``layout/ota.py``), DRC and LVS. No check measures current density yet: that is the
       rail current-density row of the specification's later work, open in ``signoff/pending`` as
       ``rail_current_density``.
   * - W8
     - Supply rejection was 54.0 dB for seed 1 at ss_cold (stretch 60 dB missed), and the output offset
       reached -12.4 mV. ``make ota-mismatch`` found the path: the input pair's length draw, through the
       body effect of a source that follows the input common mode (0.72 V/V of supply), gave 191 to
       211 uV/V a half at one sigma; the sinks' and fold sources' threshold draws, referred to the input
       through a pair gm that followed the simple tail's current, 68 to 86 and 20 to 32.
     - medium
     - The pair at 120u/1.4u and the tail cascoded from vbnc: the OTA's supply error is 52 to 66 uV/V at
       one sigma against 291 to 328 (``doc/ota_mismatch.md``).
     - Rows psrr and psrr_stretch at every corner for both seeds (extracted: 74.0 to 82.1 dB in the check
       of cfe3de2). ``make psrr-mc``: ten further seeds at ss_cold in ``doc/mc.md``. ``make offset-mc``:
       the output offset on ten seeds (Y7).
   * - W9
     - The fault stage took 20 of the check's 57.5 minutes. Each fault got one core, so
       ``input_crossed`` ran the start-up bench at four corners one after another, and the two
       ``cmfb_open`` entries ran a 42-cycle transient before a catch that needs no simulation.
     - medium: CI time
     - Each fault is aimed at a project row of tt alone: ``input_crossed`` at ``polarity_tt``, the output
       level of a 35-cycle polarity run (it was aimed at ``startup_tt``, a 65-cycle run, until the
       whole-period supply rejection lengthened the rows), the two ``cmfb_open`` entries at
       ``pm_cm1_tt`` and ``pm_cm2_tt``, and ``nor1_fed_from_p2`` at ``clk_gap_tt``. The rows
       ``startup_final``, ``pm_cm1``, ``pm_cm2`` and ``clk_gap`` keep the same properties at every corner.
       A catch before the settling run is not taken: signoff voids a figure that the command prints alike
       at every corner without reading the corner (``doc/failures.md``, "A catch made before any
       simulation is no catch").
     - The check's wall and user time in ``doc/failures.md``, where every fault is caught.
   * - W10
     - Style. A quarter of the block files' comments were bare labels, 34 of them "estimated wire load".
       The block files opened with 16 to 22 lines of summary. The documents never addressed the reader
       and began with provenance. One ``name = number`` reader was copied into four benches,
       ``ota_gain.sp`` repeated 58 of ``ota_ac.sp``'s 60 lines, ``thd_2vpp.sp`` copied ``thd.sp``, five
       decks repeated the stimulus block, and benches imported other benches.
     - low
     - Each block file opens with a title a few words long. Group labels that carry the value replace
       the repeated wire-load notes, and each size keeps its reason beside its device, without history.
       The README runs from the design to its results, what you need, how you run it and the folders. It
       links to the datasheet's table instead of copying its numbers. The datasheet begins with the IP,
       its pins and conditions, and states its netlist source once above the results. Each note of
       ``doc/failures.md`` reads as a guide, grouped by topic. What the benches share lives in the
       package: ``beglif.rig`` (the bench surroundings), ``beglif.post`` (the post scripts' reading),
       ``beglif.frozen`` (the frozen phase and its holds), ``beglif.ageing_runs`` (the ageing bench's runs
       that its bounds repeat) and ``beglif.figures`` (the one reader). Benches run as modules from the
       project's root. ``ota_ac.sp`` is the one OTA circuit, ``thd.sp`` takes the tone's amplitude as a
       parameter, and ``benches/harness.spice`` holds the stimulus by part.
     - Comments only in ``spice/``: every netlist line, name, value and order is unchanged. The decks
       were written out before and after and their element lines compared, in order; the stability,
       start-up and OTA gain benches gave identical figures and waveforms at tt.
       ``tests/test_datasheet.py`` holds the datasheet generator and ``tests/test_figures.py`` the reader.
       What Y5 and Y6 found left of it is mended under those rows.
   * - W11
     - An input near the 1 MHz clock reaches the output at its alias only 6 to 8 dB down (980 kHz), and
       one at exactly 1 MHz, the chip's own clock among them, lands at DC about 4 dB down: the
       prefilter's pole (663 to 956 kHz) is the only guard.
     - application risk, no row
     - No change to this filter. An input branch sampled on both phases would put a zero at the clock
       (-30 dB at 980 kHz, -56 dB at 999 kHz, -0.004 dB at 20 kHz); that is a later mode.
     - The datasheet's alias table (model, every corner) tells the integrator what reaches the output.

Review of the redesigned OTA, the check's time and the documents
----------------------------------------------------------------

The whole check of commit 084f264 was run on a clean clone, the OTA's netlist, its layout plot and balance
report, the psrr bench's records and the documents were read, and further cases were run on draws and
conditions that the project does not use. Each finding below has its failing case, the fix and what covers
it.

.. list-table::
   :header-rows: 1
   :widths: 4 34 9 26 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Y1
     - The psrr bench read its 8 to 20 uV output ripple over 50 samples, half a 10 kHz period, where the
       tone's sine part and a drifting offset are nearly the same function. On the check's own draws it
       happened to hold; on the schematic's draws the same window moved by -4.2 to +5.4 dB, and
       ``make psrr-mc`` read ten other draws with it.
     - low-medium
     - The bench reads one whole ripple period from 35 us (a 135-cycle record, 85 before), with the
       offset and its linear drift beside the pole pair's ringing (``beglif.supply.ripple_amplitude``).
       The inverted-ripple pair was not taken: two runs of 85 cycles cost more than one of 135.
     - ``tests/test_psrr_post.py``: a 10 uV ripple on a 5 mV offset that drifts by 1e-3 of itself a
       period, with the ringing, reads within 0.1 dB at two phases of the ripple, where the half-period
       reading is 0.4 and 0.6 dB off. ``make psrr-window`` (``doc/psrr_window.md``): at the check's
       eight runs the reading lies within -0.19 to +0.29 dB of two whole periods of a 255-cycle record;
       ``tests/test_psrr_window.py``. ``make psrr-mc`` rerun with it (``doc/mc.md``). Rows psrr and
       psrr_stretch keep their limits, corners and seeds.
   * - Y2
     - The model's supply gap is the model's, not the bench's: for seed 1 it reads about 4 to 5 dB above
       the transistors at every corner. Its OTA and capacitor paths nearly cancel, so their sum moves by
       several dB for 1 dB or a few degrees on either.
     - medium (model)
     - None yet. The psrr bench prints each path's share beside the sum, and the datasheet states the
       sum's sensitivity. The path that the model leaves out, the clock edges' charge, had four recorded
       attempts (``doc/failures.md``); the next comes once the specification's later work is built, with
       any coefficient set at one run and judged at the others.
     - Open: ``supply_model`` in ``signoff/pending``, with the check's figures.
   * - Y3
     - Records and plots of the OTA before its redesign: the 2 Vpp record, the ageing bound (70 MOS in
       the OTAs, 72 now), the ageing-shift plot, the response plot with no run named, and the README's
       "two periods agree" figure.
     - medium
     - ``make thd-2vpp``, ``make ageing-bound``, the ageing plot and ``make sim`` rerun on today's design
       (both OTAs extracted). Each plot names its command, commit and date and reads the run's netlists
       from its cells file (``beglif/provenance.py``). The 2 Vpp record says that it is generated and by
       which command. Records kept from an earlier design say so in their first line (``doc/mc.md``,
       ``doc/crossings.md``). The rerun found a race: two ngspice runs sharing a folder each rewrote the
       kit's ``.spiceinit`` while the other read it; ``beglif.raw.run_ngspice`` now replaces it whole.
     - ``doc/thd_2vpp.md``, ``doc/ageing_bound.md``, ``doc/plots/ageing_shifts.png`` and
       ``doc/plots/response_tt.png``, each naming its run; ``tests/test_provenance.py``,
       ``tests/test_thd_2vpp.py``, ``tests/test_raw.py`` (the init file replaced whole).
   * - Y4
     - The documents contradicted ``signoff/pending`` and each other: two checks named, ``mismatch_startup``
       and ``ci_time`` said to stand open, V1 and V6 against W9, two W10 rows, W4 citing a missing
       section, an attempt's "7 of 8" counting the run its share was set on; the reader was rarely
       addressed.
     - medium
     - Each corrected; ``signoff/pending`` says in its header what it holds. The README and the datasheet
       name the same check, and the README links to the datasheet and the records instead of copying
       their figures.
     - Read at review: README.md, doc/datasheet.py, doc/design_review.rst, doc/mc.md, doc/failures.md
       (the notes named there), signoff/pending.
   * - Y5
     - 17 % of comments were bare labels; the OTA gave its size reasons in five paragraphs of 39 to 128
       words; the model had comments of 31 and 21 lines.
     - low
     - One short line beside each device of ``spice/ota.spice``; the derivations once, in the datasheet's
       design notes, which each line names. The model's comments say what the code computes and name
       the notes.
     - Every netlist line of ``spice/ota.spice`` compared byte for byte with the earlier file, and the
       model's code lines; the planted fault ``cmfb_open`` regenerated against it and every patch applied
       in a copy. ``tests/test_datasheet.py`` checks that the design notes are written and that every
       pointer to them names one of their parts.
   * - Y6
     - ``benches/psrr.py`` imported ``benches.deck``; ``beglif/supply.py`` repeated the ``name = number``
       reader; ``ota_ac.sp`` and ``ota_mismatch.sp`` shared 24 lines of set-up; the crossings and 2 Vpp
       runs printed nothing for minutes.
     - low
     - ``deck_text`` lives in ``beglif.rig``; the draws are read by ``beglif.figures.read_figures`` (with
       ``once``, a name printed twice fails); the OTA decks take their shared bias, feedback and load
       from ``benches/ota_fixture/`` in place (their order kept, since it moves the solver's result by
       0.007 dB); both record scripts print when each run starts and ends.
     - ``tests/test_supply.py``, ``tests/test_figures.py``, ``tests/test_deck_runner.py``,
       ``tests/test_rig.py``. ``signoff sim signoff/ota.toml ota_gain`` and the OTA mismatch run printed
       every figure unchanged (to 10 digits) before and after.
   * - Y7
     - The output offset came from five seeds at tt (sigma 1.55 mV in the datasheet); five further draws
       read 3.1, -6.3, 7.9, -4.8 and -3.1 mV.
     - medium
     - ``make offset-mc``: an offset bench (input at VCM, 50 cycles) on ten seeds of a set that the check
       does not use, at tt and ss_cold, with each OTA's input-referred offset read on the filter's own
       draws at the end of its integrating phase. The datasheet gives the offset with its sample count.
       The split of the rest by source (the switches' charge, the capacitors) stays open, for an
       offset-compensated mode.
     - ``doc/mc.md``: sigma 4.0 mV and 3 sigma 12 mV at both corners; twice OTA1's offset is 90 to 99 % of
       the output offset at every seed, OTA2's does not reach it. ``tests/test_offset_post.py``,
       ``tests/test_mc.py``. The split by source: open.

Review of the plan's later work
-------------------------------

The fourth-order cascade ``beglif4`` is built (``signoff/beglif4.toml``). The rail current density and the
capacitor arrays are not built yet.

.. list-table::
   :header-rows: 1
   :widths: 4 34 9 26 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - X1
     - The cascade costs about 6.3 s of CPU a clock cycle (368 MOS) and settles in about 150 us. One
       response record with two settlings and two windows is 400 cycles, 42 minutes on one core, and THD
       needs 290 cycles: alone it breaks a 45-minute check.
     - high
     - The check runs the cascade's stability, model and noise at every corner and its transistor function
       at tt as separate records of at most 105 cycles (THD 150), side by side, each read from 50 us beside
       both pole pairs. ``make check`` runs ``signoff/beglif.toml`` and ``signoff/beglif4.toml`` side by
       side with 5 and 3 of the 8 cores. ``make cascade-corners`` runs the full transistor rows at every
       corner.
     - The checks of 085bf7f and 55e4b3e (``doc/failures.md``, attempt 7 at ci_time): the cascade's 27
       rows ran in 49 to 69 minutes beside the filter's, and the whole check took 66 to 71 minutes, over
       the 45-minute budget (``ci_time`` in ``signoff/pending``). ``doc/cascade.md``
       (``make cascade-corners`` on 55e4b3e): every row met at every corner, 8.5 CPU-hours.
   * - X2
     - With stage B on the swapped phases, ``phs`` falls inside B's transfer phase: the ADC loads B's OTA2
       while it integrates (about 3.3 pF instead of 1.3 pF) and samples it 6 to 15 ns before it settles.
     - medium-high
     - Stage A on the swapped phases and stage B on the standard ones (``spice/beglif4.spice``), so B holds
       during p2, which contains ``phs``, as in ``beglif``. The model counts each stage's hold onto its load:
       A's OTA2 onto its C6 and B's C1, B's onto its C6 and the ADC.
     - The cascade's stability rows (pm_b2_p1, pm_b2_p2 at every corner) and its 20 kHz rows gain_20k and
       model_20k at tt; ``tests/test_model_cascade.py`` (the hold loads).
   * - X3
     - The plan's offset budget of 3 sigma 10 mV was below what the sizes gave (3 sigma 13 to 15 mV from
       the kit's law; 18 to 30 mV for the cascade), and the mismatch run's start-up missed for three of
       five seeds only because their offsets kept the output beyond 5 mV of the nominal value.
     - medium
     - No offset budget: the offset is recorded, and the datasheet gives it. A mismatch run times the
       start-up to the run's own final value and checks the final value less the same seed's offset
       against the input times the gain, so polarity and gain stay checked (design review S1).
     - ``make mc`` (``doc/mc.md``): on the redesigned OTA, extracted, every seed settles to its own final
       value within 18.3 us, and its final value less its offset is 0.1001 V. ``make offset-mc`` gives the
       offset on ten further seeds (Y7). ``tests/test_mc.py`` and ``tests/test_startup_post.py`` hold the
       readings (an offset of either sign, an inverted output).
   * - X5
     - A fit of the known pole pair beside the tone can absorb a wrong filter. With one pair fitted at the
       design's poles, a filter with K4 20 % low reads -1.25 dB against its true -1.00 dB with a small
       residual.
     - medium-low
     - ``tones_ringing`` fits the ringing at poles that start at the design's and move within half their
       decay rate and angle, solved with the tones for each trial, and every window starts at least 2.5
       time constants after the last disturbance.
     - ``tests/test_ringing.py``: K4 20 % low and high, and the corner 20 % low and high, each read at its
       own true gain at 20 kHz and 100 kHz within 0.02 dB, with the fitted pole at the filter's own. For the
       cascade, whose records fit both stages' pole pairs from 50 us (2.4 time constants of stage B's
       pair): ``tests/test_tone4_post.py``, ``tests/test_thd4_post.py`` and ``tests/test_model4_bench.py``
       read a cascade with both pairs 20 % off at its own gain, and one pair fitted alone misreads it.
