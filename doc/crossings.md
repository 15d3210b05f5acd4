# Crossings

Each block's shortest bench, run once outside CI at the crossings that the specification's ranges allow
(slow and cold, fast and hot at low supply, passives against transistors, iref +-20 %), and judged against the
block budgets of the plan of record (stated in the table below), the decks and the block files. Run `make crossings`
to repeat it: 7 to 9 CPU-minutes of ngspice, 4 to 5 minutes on 2 cores. It writes one folder a run under
`build/crossings/`, prints the table below and exits 1 only when a run does not simulate or print its
figures; a missed budget is recorded, as here.

`benches/crossings.py` writes each run's header from the kit's corner libraries (`cornerMOShv.lib mos_*`,
`cornerRES.lib res_*`, `cornerCAP.lib cap_*`, `.temp`, `.param vdd`) in place of the deck's own lines. The
first two crossings keep the project's pairing of passives with process (ss with wcs, ff with bcs); the next
three swap it. ss with bcs passives runs at both 125 C and -40 C. iref +-20 % runs on the two benches that
carry iref (`ota_ac.sp`, `ota_settle.sp`, which hold the bias block), at tt and at ss_hot. The prefilter
deck is the prefilter from the bench's 1 kOhm per side, as in the model bench, swept for its pole.

## Record of 2026-12-24

Command: `make crossings` (`python3 benches/crossings.py`), 2026-12-24, on commit e766f3c (with the working tree's changes), and again on 8c74b80 (the blocks and block decks unchanged), which printed the same table (7.4 CPU-minutes, 3.8 minutes); schematic (transistors, estimated wire loads); 38 runs, 8.9 CPU-minutes of ngspice.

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
| budget | >= 70 | >= 70 |  | >= 60 | <= 230 | <= 50 |
| tt | 76.21 | 75.49 | 35.22 | 86.94 | 204.9 | 40.81 |
| ff_hot_3v0 | 75.64 | 73.94 | 29.53 | 87.11 | 204.6 | 40.67 |
| ss_cold_3v6 | 76 | 75.04 | 39.11 | 86.8 | 205.3 | 40.92 |
| ss_bcs_hot | 75.56 | 73.66 | 28.1 | 87.37 | 204.4 | 40.7 |
| ss_bcs_cold | 75.16 | 74.4 | 38.92 | 86.78 | 204.1 | 40.88 |
| ff_wcs_cold | 76.07 | 75.1 | 41.28 | 86.53 | 205.6 | 40.84 |
| tt_iref_m20 | 76.37 | 75.69 | 30.8 | 86.93 | 165 | 34.89 |
| tt_iref_p20 | 76.04 | 75.25 | 39.3 | 86.94 | **244.9** | 46.73 |
| ss_hot_iref_m20 | 75.87 | 74.54 | 23.94 | 87.67 | 164.4 | 32.9 |
| ss_hot_iref_p20 | 75.2 | 72.51 | 30.93 | 87.7 | **244.3** | 44.73 |

### ota_settle (ota_settle.sp)

| crossing | t_settle_ns | step_v | cm_err_mv |
|---|---|---|---|
| budget | <= 250 | 0.95 to 1.05 |  |
| tt | 141.2 | 0.9998 | 1.398 |
| ff_hot_3v0 | 152.9 | 0.9997 | -0.4339 |
| ss_cold_3v6 | 136 | 0.9998 | 2.83 |
| ss_bcs_hot | 156.9 | 0.9997 | 0.9673 |
| ss_bcs_cold | 135.9 | 0.9997 | 5.356 |
| ff_wcs_cold | 134.2 | 0.9998 | 1.522 |
| tt_iref_m20 | 163.6 | 0.9998 | 0.4031 |
| tt_iref_p20 | 126.2 | 0.9998 | 2.339 |
| ss_hot_iref_m20 | 182.5 | 0.9997 | 0.001355 |
| ss_hot_iref_p20 | 142 | 0.9997 | 1.77 |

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

- tt_iref_p20 (tt, 3.3 V, 27 C, res/cap typ/typ, iref 12 uA), ota_ac: i_ota_ua = 244.9 against <= 230 (block budget: OTA1 <= 230 uA (the tighter of the two))
- ss_hot_iref_p20 (ss, 3.0 V, 125 C, res/cap wcs/wcs, iref 12 uA), ota_ac: i_ota_ua = 244.3 against <= 230 (block budget: OTA1 <= 230 uA (the tighter of the two))

## Misses, and the closest margins

**OTA supply current at iref +20 %** (`ota_ac.sp`): 244.9 uA at tt and 244.3 uA at ss_hot, against OTA1's
230 uA (its block budget). The OTA's tail and fold sources are 10-unit mirrors of iref, so its current
follows iref: 205 uA at 10 uA, 165 uA at -20 %, 245 uA at +20 %. The 230 uA budget has 11 % of margin at
the nominal iref, less than the 20 % tolerance; OTA2's 270 uA holds. Not mended here. Two fixes are open:
hold the block current budgets at the nominal iref and show the power row at iref +20 % (the whole filter's
1.518 mW at tt scales to at most about 1.82 mW, an estimate not simulated, against 2.5 mW); or scale the
OTA's tail, fold sources and sinks together by 0.9 (about 185 uA nominal, 221 uA at +20 %) and rerun the
settling at ss_hot with iref -20 %, which reads 182.5 ns now against 250 ns.

Every other figure holds at every crossing. The closest margins:

| figure | worst | crossing | budget |
|---|---|---|---|
| prefilter pole | 956.5 kHz | ss_bcs_cold | 300 kHz to 1 MHz |
| clock generator, widest span | 23.79 ns | ss_bcs_hot | <= 25 ns (the whole filter's 1 fF `cshunt` adds about 0.4 ns, `doc/failures.md`) |
| clock generator, narrowest non-overlap | 6.34 ns | ff_wcs_cold | >= 5 ns |
| tgate on-resistance | 1.79 kOhm | ss_bcs_hot | <= 2 kOhm |
| OTA settling to 0.05 % | 182.5 ns | ss_hot_iref_m20 | <= 250 ns |
| OTA DC gain at VCM +- 0.5 V a side | 72.5 dB | ss_hot_iref_p20 | >= 70 dB |

Not run here: the whole filter at these crossings (only the block benches), and the top-level benches at
iref +-20 %. The phase margin read by `ota_ac.sp` (3 pF a side, no switch resistance) is a lower bound; the
loop margins of the filter are the stability bench's.
