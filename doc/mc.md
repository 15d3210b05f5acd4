# Fixed-seed mismatch run

The start-up and response benches at tt (3.3 V, 27 C) with the kit's mismatch models (MOS, rppd and cmim), one run for each fixed
seed beside one with the nominal models: each seed's start-up time and final differential output
(startup), DC gain, gain at 20 kHz and differential output offset (response: the mean of the outputs at
the +0.25 V and -0.25 V DC levels). Run `make mc` for the full run: five seeds (`MC_SAMPLES=5`) of both
benches, `signoff sim signoff/beglif.toml startup response --corner tt --samples 5 -j 2 --out build/mc`,
then `benches/mc.py` tabulates the run folders into `build/mc/table.md`. Sample K runs with
`.option seed=K` on both benches (the table reads the seed from each deck and fails if they differ). A
figure outside its row is recorded in bold; a run that is missing or printed no figures fails the target.
Expect about 170 CPU-minutes (six start-up runs of about 6 minutes and six response runs of about
20 minutes), 1.5 hours on 2 cores.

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
