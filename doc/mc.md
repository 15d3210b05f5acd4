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
seed from each deck and fails if they differ). Below the runs it gives the mean, sigma and 3 sigma of each
figure and how many seeds meet each row. Expect about 110 CPU-minutes (55 minutes on 2 cores).

`make psrr-mc` runs the psrr bench at ss_cold on ten seeds that are not the check's (`--seed 2`: seeds
20001 to 20010), about 120 CPU-minutes (an hour on 2 cores), and tabulates each seed's supply rejection, their mean and sigma and
how many meet 45 dB (the row) and 60 dB (the stretch) into `build/psrr_mc/table.md`.

`make offset-mc` runs the offset bench (`benches/offset.sp`, held in `benches/records.toml`) at tt and at
ss_cold on the same ten seeds. The filter starts from rest with its input at VCM from a quiet source through
1 kOhm a side. `benches/offset.py` reads three levels over the 25 samples from 25 us to the record's end at
50 us, each beside the free ringing of the pole pair: the output offset from the ADC's samples; OTA1's
input-referred offset E1 = v(s1n) - v(s1p) at the end of phase 2, where it integrates; and OTA2's E2 at the
end of phase 1. At DC the output carries ((C1 + C6) / C6) E1 = 2 E1 from OTA1 (`ota1_share_mv`) and nothing
from OTA2, which the outer loop corrects. `rest_mv` is the output offset less OTA1's share: the switches'
charge and the capacitors. Two rows of `benches/records.toml` hold the rms residual of the output's fit
within 10 uV and of OTA1's within 5 uV. The tables go into `build/offset_mc/tt/table.md` and
`build/offset_mc/ss_cold/table.md`.

A figure outside its row is in bold; a seed that misses stays in the table; a run that is missing or
printed no figures fails the target. The records below are oldest first. The first two are from an earlier
design and say so; the last three are the design as it stands.

## Start-up with two seeds, 2026-12-24

From an earlier design: the first OTA, schematic. Run `make mc MC_SAMPLES=2 MC_BENCHES=startup` on the working tree of commit e766f3c (`benches/startup.sp` as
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

From an earlier design: the first OTA, schematic. Run on commit 330e39f (the top-level decks as the whole check of that commit ran them): `signoff sim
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
-12.4 mV on the earlier OTA. These five seeds happened to be small: ten further seeds read a sigma of 4.0 mV
(`make offset-mc`, below). Read against the nominal final value, as the row `startup` reads it without
mismatch, every seed now settles within 50 us too (42.2 us at worst, seed 4, whose offset is 3.0 mV).

## Supply rejection on ten further seeds (`make psrr-mc`), 2026-12-26

The psrr bench as it reads now, one whole ripple period from 35 us, on commit d52e92c: 117 CPU-minutes
(7,034 s of user time) and 48.0 minutes with `-j 3` in place of the target's `-j 2` (the figures do not
depend on it), on a machine shared with other runs. Transistors: both OTAs extracted, the other blocks
schematic.

Command: `signoff sim signoff/beglif.toml psrr --corner ss_cold --samples 10 --seed 2 -j 2 --out build/psrr_mc`, then `python3 -m benches.mc build/psrr_mc --samples 10 --benches "psrr" --corner ss_cold --seed 2`; tabulated 2026-12-26; transistors, the OTA extracted, the other blocks schematic with estimated wire loads, the kit's mismatch models.

| run | seed | psrr_db |
|---|---|---|
| row | | psrr: >= 45 |
| sample_20001 | 20001 | 80.1 |
| sample_20002 | 20002 | 76.6 |
| sample_20003 | 20003 | 85.88 |
| sample_20004 | 20004 | 77.44 |
| sample_20005 | 20005 | 78.93 |
| sample_20006 | 20006 | 83.62 |
| sample_20007 | 20007 | 75.53 |
| sample_20008 | 20008 | 73.47 |
| sample_20009 | 20009 | 74.77 |
| sample_20010 | 20010 | 72.98 |
| worst sample | | 72.98 |
| mean | | 77.93 |
| sigma | | 4.262 |
| 3 sigma | | 12.78 |
| seeds within the row | | 10 of 10 |

psrr_db: 10 of 10 seeds at or above 60 (psrr_stretch).

Every seed meets 60 dB: 73.0 to 85.9 dB, mean 77.9 dB. The same seeds read over half a ripple period, as
the bench read before (2026-12-25, commit 47b6718), gave 72.2 to 83.4 dB.

From an earlier design: the schematic of the new sizes before the OTA was redrawn (commit 0ac6c6c), read over
half a ripple period, gave 70.7 to 92.6 dB:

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

## Output offset on ten seeds (`make offset-mc`), 2026-12-26

Run `make offset-mc` on commit 9091fd9: 85.7 CPU-minutes, 43.1 minutes on 2 cores (tt 19.8 minutes,
ss_cold 23.2), on a machine shared with other runs. Transistors: both OTAs extracted, other blocks
schematic.

At tt:

Command: `signoff sim benches/records.toml offset --corner tt --samples 10 --seed 2 -j 2 --out build/offset_mc/tt`, then `python3 -m benches.mc build/offset_mc/tt --samples 10 --benches "offset" --corner tt --seed 2`; tabulated 2026-12-26; transistors, the OTA extracted, the other blocks schematic with estimated wire loads, the kit's mismatch models.

| run | seed | offset_mv | ota1_offset_uv | ota2_offset_uv | ota1_share_mv | rest_mv |
|---|---|---|---|---|---|---|
| row | | (recorded) | (recorded) | (recorded) | (recorded) | (recorded) |
| sample_20001 | 20001 | -1.446 | -692 | -2170 | -1.384 | -0.0616 |
| sample_20002 | 20002 | 1.777 | 848.4 | -102.1 | 1.697 | 0.0799 |
| sample_20003 | 20003 | 0.4987 | 223.8 | 360.3 | 0.4476 | 0.0512 |
| sample_20004 | 20004 | -4.73 | -2294 | -916.6 | -4.588 | -0.1418 |
| sample_20005 | 20005 | 2.439 | 1191 | 1540 | 2.381 | 0.0572 |
| sample_20006 | 20006 | 9.943 | 4793 | 1404 | 9.585 | 0.3576 |
| sample_20007 | 20007 | 1.647 | 776.6 | 1049 | 1.553 | 0.0944 |
| sample_20008 | 20008 | 1.175 | 583.5 | -1620 | 1.167 | 0.0076 |
| sample_20009 | 20009 | 2.749 | 1300 | -2958 | 2.599 | 0.1499 |
| sample_20010 | 20010 | -3.399 | -1689 | -2483 | -3.377 | -0.0215 |
| worst sample | | 9.943 | 4793 | -2958 | 9.585 | 0.3576 |
| mean | | 1.065 | 504 | -589.7 | 1.008 | 0.05729 |
| sigma | | 4.007 | 1939 | 1673 | 3.878 | 0.1346 |
| 3 sigma | | 12.02 | 5818 | 5020 | 11.63 | 0.4039 |
| seeds within the row | | - | - | - | - | - |

At ss_cold:

Command: `signoff sim benches/records.toml offset --corner ss_cold --samples 10 --seed 2 -j 2 --out build/offset_mc/ss_cold`, then `python3 -m benches.mc build/offset_mc/ss_cold --samples 10 --benches "offset" --corner ss_cold --seed 2`; tabulated 2026-12-26; transistors, the OTA extracted, the other blocks schematic with estimated wire loads, the kit's mismatch models.

| run | seed | offset_mv | ota1_offset_uv | ota2_offset_uv | ota1_share_mv | rest_mv |
|---|---|---|---|---|---|---|
| row | | (recorded) | (recorded) | (recorded) | (recorded) | (recorded) |
| sample_20001 | 20001 | -1.424 | -686.5 | -2059 | -1.373 | -0.0511 |
| sample_20002 | 20002 | 1.817 | 864.2 | -149.5 | 1.728 | 0.0885 |
| sample_20003 | 20003 | 0.5629 | 259.1 | 518.3 | 0.5183 | 0.0446 |
| sample_20004 | 20004 | -4.732 | -2294 | -870.5 | -4.587 | -0.1451 |
| sample_20005 | 20005 | 2.553 | 1243 | 1451 | 2.486 | 0.0669 |
| sample_20006 | 20006 | 10 | 4848 | 1399 | 9.697 | 0.3069 |
| sample_20007 | 20007 | 1.512 | 728.9 | 1117 | 1.458 | 0.0546 |
| sample_20008 | 20008 | 1.253 | 623.1 | -1447 | 1.246 | 0.0069 |
| sample_20009 | 20009 | 2.837 | 1350 | -2797 | 2.7 | 0.1367 |
| sample_20010 | 20010 | -3.366 | -1667 | -2464 | -3.333 | -0.0329 |
| worst sample | | 10 | 4848 | -2797 | 9.697 | 0.3069 |
| mean | | 1.102 | 527 | -530.1 | 1.054 | 0.0476 |
| sigma | | 4.024 | 1953 | 1625 | 3.907 | 0.1212 |
| 3 sigma | | 12.07 | 5860 | 4876 | 11.72 | 0.3637 |
| seeds within the row | | - | - | - | - | - |

At tt the output offset has a mean of 1.07 mV, a sigma of 4.01 mV and a 3 sigma of 12.0 mV over the ten
seeds. At ss_cold the mean is 1.10 mV, the sigma 4.02 mV and the 3 sigma 12.1 mV. With ten seeds a sigma is
uncertain by about a quarter (one standard error, 1 / sqrt(2 (n - 1))). The five seeds of `make mc` above
read a sigma of 1.55 mV.

OTA1 sets the offset. Its share is 90 to 99 % of the output offset at every seed, with the same sign, so
the share's sign (E1 = v(s1n) - v(s1p), +2 E1 at the output) holds on the run. OTA1's input-referred offset
has a sigma of 1.94 mV at tt and 1.95 mV at ss_cold. OTA2's has a sigma of 1.67 mV and 1.63 mV, and does not
reach the output: fitted over the seeds beside OTA1's offset, the rest moves by -0.007 mV (tt) and
-0.008 mV (ss_cold) for each mV of OTA2's offset.

The rest has a sigma of 0.13 mV at tt and 0.12 mV at ss_cold, and follows OTA1's offset: a straight-line fit
over the seeds gives 0.066 mV of rest for each mV of E1 at tt and 0.060 at ss_cold (correlation 0.96 and
0.97), and leaves a scatter of 0.04 and 0.03 mV. So at DC the output carries about 2.06 E1, where the plate
counts give 2. About 33 fF on the top plate of each of the K1 and K6 branches, which switches between VCM
and the summing node, would add that much: together they carry 66 fF times E1 onto the summing node each
cycle, and C6 balances it with 0.066 E1 at the output. The top
plate carries a 10 fF wire load and the junctions of two switches; whether they reach 33 fF was not
simulated, and the split of the rest by source stays open.

The offset hardly depends on the corner. Each seed's output offset at ss_cold lies within 0.14 mV of its
value at tt, and each OTA1 offset within 56 uV.

The fits leave 0.003 to 0.011 uV rms at tt and 0.003 to 0.028 uV at ss_cold at the output, and at most
0.0044 uV on OTA1's nodes, so both rows of `benches/records.toml` are met at every seed.
