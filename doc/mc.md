# Fixed-seed mismatch runs

`make mc` runs the start-up and response benches at tt (3.3 V, 27 C) with the kit's mismatch models (MOS,
rppd and cmim), one run for each fixed seed beside one with the nominal models:
`signoff sim signoff/beglif.toml startup response --corner tt --samples 5 -j 2 --out build/mc`, then
`benches/mc.py` tabulates the run folders into `build/mc/table.md`. For each seed it gives the start-up
time to the nominal final value (the row `startup`) and to the run's own final value, the final
differential output, the DC gain, the gain at 20 kHz, the differential output offset (the response bench:
the mean of the outputs at the +0.25 V and -0.25 V DC levels), and the run's own final value less that
offset, which must lie within 5 mV of the 0.1 V input times the gain, so that polarity and gain stay
checked apart from the offset. Sample K runs with `.option seed=K` on both benches (the table reads the
seed from each deck and fails if they differ). Below the runs it gives the mean and sigma of each figure
and how many seeds meet each row. Expect about 110 CPU-minutes (55 minutes on 2 cores).

`make psrr-mc` runs the psrr bench at ss_cold on ten seeds that are not the check's (`--seed 2`: seeds
20001 to 20010), about 70 CPU-minutes (36 minutes on 2 cores), and tabulates each seed's supply rejection, their mean and sigma and
how many meet 45 dB (the row) and 60 dB (the stretch) into `build/psrr_mc/table.md`.

A figure outside its row is in bold; a seed that misses stays in the table; a run that is missing or
printed no figures fails the target. The records below are oldest first; the last two are the design as
it stands.

## Start-up with two seeds, 2026-12-24

Run `make mc MC_SAMPLES=2 MC_BENCHES=startup` on the working tree of commit e766f3c (`benches/startup.sp` as
committed): 18.0 CPU-minutes, 12.2 minutes on 2 cores. **Schematic** (transistors, estimated wire loads).

| run | seed | settle_us | final_dm_v |
|---|---|---|---|
| row | | startup: <= 50 | startup_final: 0.095 to 0.105 |
| nominal (no mismatch) | - | 18.19 | 0.09968 |
| sample_1 | 1 | 19.48 | 0.09636 |
| sample_2 | 2 | 18.69 | 0.09874 |
| worst sample | | 19.48 | 0.09636 |

With seed 1 the final output sits 3.6 mV below 0.1 V, inside the 5 mV of row `startup_final`, which CI
judges without mismatch.

## Five seeds, 2026-12-24

Run on commit 330e39f (the top-level decks as the whole check of that commit ran them): `signoff sim
signoff/beglif.toml startup response --corner tt --samples 5 -j 6 --out build/mc` (six runs side by side in
place of the target's two; the figures do not depend on it), then `python3 benches/mc.py build/mc --samples
5 --benches "startup response"`. **Schematic** (transistors, estimated wire loads; the kit's mismatch
models for MOS, rppd and cmim). A figure outside its row is in bold.

| run | seed | settle_us | final_dm_v | dc_gain_db | gain_20k_db | offset_mv |
|---|---|---|---|---|---|---|
| row | | startup: <= 50 | startup_final: 0.095 to 0.105 | dc_gain: -0.2 to 0.2 | gain_20k: -3.5 to -2.5 | (recorded) |
| nominal (no mismatch) | - | 18.19 | 0.09954 | -0.0243 | -3.009 | -0.01 |
| sample_1 | 1 | **54.35** | 0.1046 | -0.0286 | -3.011 | 5.145 |
| sample_2 | 2 | 20.31 | 0.09638 | -0.0249 | -3.002 | -3.165 |
| sample_3 | 3 | **65** | **0.1067** | -0.021 | -3.006 | 7.065 |
| sample_4 | 4 | 31.55 | 0.1003 | -0.0248 | -3.01 | 0.74 |
| sample_5 | 5 | **65** | **0.08721** | -0.0247 | -3.003 | -12.36 |
| worst sample | | 65 | 0.08721 | -0.0286 | -3.011 | -12.36 |

The DC gain and the gain at 20 kHz hold at every seed, within 0.008 dB of the nominal run. The start-up
reading misses for seeds 1, 3 and 5, and `startup_final` for seeds 3 and 5: the bench times the output to
the nominal final value, 0.1 V (design review S1), and the output offsets of these seeds, 5.1, 7.1 and
-12.4 mV, keep the output beyond that row's 5 mV of it. Timed to its own final value instead (the mean of the
last five samples of the same records, with the bench's settling rule; read by a short script outside the
project's benches), every seed settles in 17.0 to 18.3 us, against 18.0 us without mismatch. The
specification has no offset row, and CI judges start-up without mismatch; this stands open in
`signoff/pending` (`mismatch_startup`).

| run | final value, V | settled to it, us |
|---|---|---|
| nominal | 0.09956 | 17.97 |
| sample_1 | 0.10466 | 17.93 |
| sample_2 | 0.09640 | 18.27 |
| sample_3 | 0.10667 | 17.03 |
| sample_4 | 0.10031 | 17.84 |
| sample_5 | 0.08723 | 18.15 |

## Five seeds on the redesigned OTA, 2026-12-25

The OTA with its pair at 120u/1.4u and its tail cascoded (`doc/failures.md`), drawn and extracted; run on
commit 47b6718 (the command below is `make mc`'s). **Extracted OTA**, the other blocks schematic.

Command: `signoff sim signoff/beglif.toml startup response --corner tt --samples 5 -j 2 --out build/mc`, then `python3 -m benches.mc build/mc --samples 5 --benches "startup response" --corner tt`; tabulated 2026-12-25; transistors, the OTA extracted, the other blocks schematic with estimated wire loads, the kit's mismatch models.

| run | seed | settle_us | final_dm_v | settle_own_us | dc_gain_db | gain_20k_db | offset_mv | final_less_offset_v |
|---|---|---|---|---|---|---|---|---|
| row | | startup: <= 50 | startup_final: 0.095 to 0.105 | startup to its own final value: <= 50 | dc_gain: -0.2 to 0.2 | gain_20k: -3.5 to -2.5 | (recorded) | own final value less offset: 0.095 to 0.105 |
| nominal (no mismatch) | - | 18.19 | 0.09987 | 18.23 | -0.0229 | -3.008 | -0.02 | 0.1001 |
| sample_1 | 1 | 18.39 | 0.09951 | 18.25 | -0.0214 | -3.002 | -0.405 | 0.1001 |
| sample_2 | 2 | 35.42 | 0.1012 | 18.32 | -0.0212 | -3.009 | 1.27 | 0.1001 |
| sample_3 | 3 | 17.99 | 0.1002 | 18.18 | -0.0223 | -3.017 | 0.295 | 0.1001 |
| sample_4 | 4 | 42.24 | 0.1029 | 18.24 | -0.0245 | -3.013 | 3.035 | 0.1001 |
| sample_5 | 5 | 18.28 | 0.09906 | 17.89 | -0.0177 | -3.01 | -0.88 | 0.1001 |
| worst sample | | 42.24 | 0.1029 | 18.32 | -0.0245 | -3.017 | 3.035 | 0.1001 |
| mean | | 26.46 | 0.1006 | 18.18 | -0.02142 | -3.01 | 0.663 | 0.1001 |
| sigma | | 11.5 | 0.00153 | 0.167 | 0.00246 | 0.00534 | 1.55 | 2.15e-05 |
| seeds within the row | | 5 of 5 | 5 of 5 | 5 of 5 | 5 of 5 | 5 of 5 | - | 5 of 5 |

Every seed settles to its own final value in 17.9 to 18.3 us, and its final value less its output offset
is 0.1001 V at every seed: the filter's gain and polarity hold apart from the offset. The output offsets
lie within -0.9 to 3.0 mV (sigma 1.55 mV over five seeds, 3 sigma about 4.7 mV), against 5.1, 7.1 and
-12.4 mV on the earlier OTA. Read against the nominal final value, as the row `startup` reads it without
mismatch, every seed now settles within 50 us too (42.2 us at worst, seed 4, whose offset is 3.0 mV).

## Supply rejection on ten further seeds (`make psrr-mc`), 2026-12-25

The same blocks and layout (commit 47b6718's), with `make psrr-mc`'s commands. **Extracted OTA**, the other blocks
schematic.

Command: `signoff sim signoff/beglif.toml psrr --corner ss_cold --samples 10 --seed 2 -j 2 --out build/psrr_mc`, then `python3 -m benches.mc build/psrr_mc --samples 10 --benches "psrr" --corner ss_cold --seed 2`; tabulated 2026-12-25; transistors, the OTA extracted, the other blocks schematic with estimated wire loads, the kit's mismatch models.

| run | seed | psrr_db |
|---|---|---|
| row | | psrr: >= 45 |
| sample_20001 | 20001 | 79.78 |
| sample_20002 | 20002 | 76.41 |
| sample_20003 | 20003 | 83.4 |
| sample_20004 | 20004 | 78.11 |
| sample_20005 | 20005 | 81.19 |
| sample_20006 | 20006 | 82.37 |
| sample_20007 | 20007 | 75.62 |
| sample_20008 | 20008 | 74.07 |
| sample_20009 | 20009 | 74.3 |
| sample_20010 | 20010 | 72.18 |
| worst sample | | 72.18 |
| mean | | 77.74 |
| sigma | | 3.83 |
| seeds within the row | | 10 of 10 |

psrr_db: 10 of 10 seeds at or above 60 (psrr_stretch).

Every seed meets 60 dB. The schematic, run the same way with `--schematic` on commit 0ac6c6c (the new sizes before
the OTA was redrawn), read 70.7 to 92.6 dB:

Command: `signoff sim signoff/beglif.toml psrr --corner ss_cold --samples 10 --seed 2 --schematic -j 2 --out build/psrr_mc`, then `python3 -m benches.mc build/psrr_mc --samples 10 --benches "psrr" --corner ss_cold --seed 2 --schematic`; tabulated 2026-12-25; transistors, schematic, with estimated wire loads, the kit's mismatch models.

| run | seed | psrr_db |
|---|---|---|
| row | | psrr: >= 45 |
| sample_20001 | 20001 | 74.15 |
| sample_20002 | 20002 | 71.4 |
| sample_20003 | 20003 | 76.28 |
| sample_20004 | 20004 | 74.1 |
| sample_20005 | 20005 | 92.57 |
| sample_20006 | 20006 | 81.57 |
| sample_20007 | 20007 | 70.68 |
| sample_20008 | 20008 | 80.28 |
| sample_20009 | 20009 | 72.3 |
| sample_20010 | 20010 | 79.52 |
| worst sample | | 70.68 |
| mean | | 77.29 |
| sigma | | 6.58 |
| seeds within the row | | 10 of 10 |

psrr_db: 10 of 10 seeds at or above 60 (psrr_stretch).

