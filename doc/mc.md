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

## Not run yet

The full run, five seeds of both the start-up and the response benches, waits until the top-level decks
stop changing; this record then gets its table, and the offset, DC gain and gain at 20 kHz of each seed.
