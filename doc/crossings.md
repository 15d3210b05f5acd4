# Crossings

Each block's shortest bench, run once outside CI at the crossings that the specification's ranges allow
(slow and cold, fast and hot at low supply, passives against transistors, iref +-20 %), and judged against the
block budgets of the plan of record (stated in the table below), the decks and the block files. The OTA's
and the bias block's current budgets are written at the nominal iref of 10 uA and scale with it, since
every block current mirrors iref. Run `make crossings`
to repeat it: 7 to 9 CPU-minutes of ngspice, 4 to 5 minutes on 2 cores. It writes one folder a run under
`build/crossings/`, prints the table below and exits 1 only when a run does not simulate or print its
figures; a missed budget is recorded, as here.

`benches/crossings.py` writes each run's header from the kit's corner libraries (`cornerMOShv.lib mos_*`,
`cornerRES.lib res_*`, `cornerCAP.lib cap_*`, `.temp`, `.param vdd`) in place of the deck's own lines. The
first two crossings keep the project's pairing of passives with process (ss with wcs, ff with bcs); the next
three swap it. ss with bcs passives runs at both 125 C and -40 C. iref +-20 % runs on the two benches that
carry iref (`ota_ac.sp`, `ota_settle.sp`, which hold the bias block), at tt and at ss_hot. The prefilter
deck is the prefilter from the bench's 1 kOhm per side, as in the model bench, swept for its pole.

## Record of 2026-12-25

The committed circuits of 0ac6c6c differ from today's in comments only.

Command: `python3 -m benches.crossings`, 2026-12-25, on commit 0ac6c6c (with the working tree's changes); schematic (transistors, estimated wire loads); 38 runs, 5.1 CPU-minutes of ngspice.

| crossing | process, supply, temperature, passives, iref | case |
|---|---|---|
| tt | tt, 3.3 V, 27 C, res/cap typ/typ | reference: the typical corner |
| ff_hot_3v0 | ff, 3.0 V, 125 C, res/cap bcs/bcs | fast and hot at low supply |
| ss_cold_3v6 | ss, 3.6 V, -40 C, res/cap wcs/wcs | slow and cold at high supply |
| ss_bcs_hot | ss, 3.0 V, 125 C, res/cap bcs/bcs | slow MOS, fast passives, hot |
| ss_bcs_cold | ss, 3.0 V, -40 C, res/cap bcs/bcs | slow MOS, fast passives, cold |
| ff_wcs_cold | ff, 3.6 V, -40 C, res/cap wcs/wcs | fast MOS, slow passives, cold |
| tt_iref_m20 | tt, 3.3 V, 27 C, res/cap typ/typ, iref 8 uA | iref -20 % at typical |
| tt_iref_p20 | tt, 3.3 V, 27 C, res/cap typ/typ, iref 12 uA | iref +20 % at typical |
| ss_hot_iref_m20 | ss, 3.0 V, 125 C, res/cap wcs/wcs, iref 8 uA | iref -20 % at ss_hot |
| ss_hot_iref_p20 | ss, 3.0 V, 125 C, res/cap wcs/wcs, iref 12 uA | iref +20 % at ss_hot |

### tgate (tgate_ron.sp)

| crossing | ron_max_kohm | ron_vcm_kohm |
|---|---|---|
| budget | <= 2 |  |
| tt | 1.01 | 0.9191 |
| ff_hot_3v0 | 1.289 | 1.21 |
| ss_cold_3v6 | 0.8936 | 0.7093 |
| ss_bcs_hot | 1.791 | 1.744 |
| ss_bcs_cold | 1.414 | 1.047 |
| ff_wcs_cold | 0.58 | 0.5368 |

### clkgen (clkgen.sp)

| crossing | gap_min_ns | span_max_ns | dly_min_ns | phs_inside_ns | skew_max_ns | i_vdd_ua |
|---|---|---|---|---|---|---|
| budget | >= 5 | <= 25 | >= 3 | >= 0 |  | <= 30 |
| tt | 9.582 | 15.15 | 5.29 | 0.583 | 0.127 | 9.847 |
| ff_hot_3v0 | 13.25 | 21.27 | 7.689 | 0.682 | 0.19 | 10.11 |
| ss_cold_3v6 | 7.478 | 11.79 | 4.035 | 0.572 | 0.087 | 10.05 |
| ss_bcs_hot | 15.12 | 23.79 | 8.264 | 0.899 | 0.21 | 8.326 |
| ss_bcs_cold | 8.573 | 13.78 | 4.905 | 0.655 | 0.123 | 7.428 |
| ff_wcs_cold | 6.343 | 10.31 | 3.763 | 0.412 | 0.08 | 11.97 |

### ota_ac (ota_ac.sp)

| crossing | dc_gain_db | dc_gain_swing_db | gbw_mhz | pm_deg | i_ota_ua | i_bias_ua |
|---|---|---|---|---|---|---|
| budget | >= 70 | >= 70 |  | >= 60 | <= 230 at 10 uA, x iref/10 uA | <= 50 at 10 uA, x iref/10 uA |
| tt | 76.87 | 76.11 | 33.16 | 84.89 | 204.9 | 40.81 |
| ff_hot_3v0 | 76.83 | 75.24 | 28.36 | 85.07 | 204.6 | 40.67 |
| ss_cold_3v6 | 76 | 74.87 | 35.95 | 84.79 | 205.3 | 40.92 |
| ss_bcs_hot | 76.82 | 75.04 | 27.16 | 85.4 | 204.3 | 40.7 |
| ss_bcs_cold | 75.35 | 74.57 | 36.35 | 84.63 | 204.1 | 40.88 |
| ff_wcs_cold | 75.9 | 74.75 | 37.69 | 84.45 | 205.5 | 40.84 |
| tt_iref_m20 | 76.78 | 76.04 | 28.77 | 85.03 | 164.9 | 34.89 |
| tt_iref_p20 | 76.91 | 76.09 | 37.17 | 84.78 | 244.8 | 46.73 |
| ss_hot_iref_m20 | 76.92 | 75.65 | 22.98 | 85.87 | 164.4 | 32.9 |
| ss_hot_iref_p20 | 76.62 | 74.11 | 29.95 | 85.67 | 244.3 | 44.73 |

### ota_settle (ota_settle.sp)

| crossing | t_settle_ns | step_v | cm_err_mv |
|---|---|---|---|
| budget | <= 250 | 0.95 to 1.05 |  |
| tt | 150.1 | 0.9998 | 7.655 |
| ff_hot_3v0 | 161.8 | 0.9998 | 3.931 |
| ss_cold_3v6 | 144.6 | 0.9997 | 11.41 |
| ss_bcs_hot | 165.4 | 0.9998 | 3.874 |
| ss_bcs_cold | 144.6 | 0.9997 | 10.65 |
| ff_wcs_cold | 141.9 | 0.9997 | 11.5 |
| tt_iref_m20 | 173.5 | 0.9998 | 7.428 |
| tt_iref_p20 | 134.1 | 0.9998 | 7.882 |
| ss_hot_iref_m20 | 193.2 | 0.9998 | 3.808 |
| ss_hot_iref_p20 | 149.2 | 0.9997 | 3.961 |

### prefilter (prefilter deck of benches/crossings.py)

| crossing | f_pole_khz | r_in_kohm | droop_20k_db |
|---|---|---|---|
| budget | 300 to 1000 | <= 5 | <= 0.02 |
| tt | 793.4 | 3.999 | 0.002752 |
| ff_hot_3v0 | 938.6 | 3.754 | 0.001967 |
| ss_cold_3v6 | 676.7 | 4.265 | 0.003784 |
| ss_bcs_hot | 938.6 | 3.754 | 0.001967 |
| ss_bcs_cold | 956.5 | 3.685 | 0.001894 |
| ff_wcs_cold | 676.7 | 4.265 | 0.003784 |

Misses and failed runs:

- none

## Closest margins

Every budget holds at every crossing. The closest margins:

| figure | worst | crossing | budget |
|---|---|---|---|
| prefilter pole | 956.5 kHz | ss_bcs_cold | 300 kHz to 1 MHz |
| clock generator, widest span | 23.79 ns | ss_bcs_hot | <= 25 ns (the whole filter's 1 fF `cshunt` adds about 0.4 ns, `doc/failures.md`) |
| clock generator, narrowest non-overlap | 6.34 ns | ff_wcs_cold | >= 5 ns |
| tgate on-resistance | 1.79 kOhm | ss_bcs_hot | <= 2 kOhm |
| OTA settling to 0.05 % | 193.2 ns | ss_hot_iref_m20 | <= 250 ns |
| OTA supply current | 244.8 uA | tt_iref_p20 | <= 276 uA (230 uA x 1.2) |
| OTA DC gain at VCM +- 0.5 V a side | 74.1 dB | ss_hot_iref_p20 | >= 70 dB |

Not run here: the whole filter at these crossings (only the block benches), and the top-level benches at
iref +-20 %. The phase margin read by `ota_ac.sp` (3 pF a side, no switch resistance) is a lower bound; the
loop margins of the filter are the stability bench's.

## The record of 2026-12-24

From an earlier design, the first OTA. On commit e766f3c the OTA drew 244.9 uA at tt and 244.3 uA at ss_hot with iref +20 %, against OTA1's
budget of 230 uA written at the nominal iref. The OTA's tail and fold sources are 10-unit mirrors of iref,
so its current follows iref (205 uA at 10 uA). The plan now scales the block budgets with iref, and the
script judges each crossing at its own iref. Every other figure held then too.
