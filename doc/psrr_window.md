# The supply rejection's reading against long records

The psrr bench reads the 8 to 20 uV output ripple of a 100 mV, 10 kHz ripple on VDD from the ADC's samples
over one whole ripple period from 35 us (100 samples), with an offset and its linear drift beside the free
ringing of the filter's pole pair (`benches/psrr.py`). Over half a period, as the bench read before, the
tone's sine part and a drifting offset are nearly the same function: a drift of a part in a thousand of a
few-mV offset moves the tone by tenths of a dB to dB (`tests/test_psrr_post.py` holds that case as a known
answer).

`make psrr-window` runs the psrr deck to 255 us at the check's four corners and its two seeds, and reads each
record four ways: the bench's reading; the half-period reading that the bench used before; one whole period
without the drift term; and the long reading, two whole periods from 55 us with the drift term. The bench's
reading must lie within 0.3 dB of the long one at every run.

## The check's eight runs, 2026-12-26

The deck, post script and circuits of commit d52e92c, run with `-j 8` in place of the target's `-j 4` (the
figures do not depend on it): 147 CPU-minutes (8,792 s of user time), 20.7 minutes of wall time.
Transistors: both OTAs extracted, the other blocks schematic; the kit's mismatch models, seeds 1 and 2.

Command: `signoff sim benches/records.toml psrr_long --corner tt,ss_hot,ss_cold,ff_cold --samples 2 -j 4 --out build/psrr_window`, then `python3 -m benches.psrr_window build/psrr_window`; tabulated 2026-12-26. psrr_db of each reading, and each less the long one (dB).

| run | bench: 1 period from 35 us | before: 1/2 period from 35 us, no drift | 1 period from 35 us, no drift | long: 2 periods from 55 us | bench - long | before - long | 1 period from 35 us, no drift - long |
|---|---|---|---|---|---|---|---|
| tt_sample_1 | 81.95 | 81.85 | 81.94 | 81.98 | -0.03 | -0.13 | -0.03 |
| tt_sample_2 | 74.47 | 74.06 | 74.38 | 74.39 | +0.08 | -0.34 | -0.01 |
| ss_hot_sample_1 | 82.08 | 81.97 | 82.05 | 82.27 | -0.19 | -0.29 | -0.22 |
| ss_hot_sample_2 | 74.68 | 74.47 | 74.47 | 74.39 | +0.29 | +0.08 | +0.08 |
| ss_cold_sample_1 | 81.58 | 81.68 | 81.54 | 81.60 | -0.02 | +0.08 | -0.06 |
| ss_cold_sample_2 | 73.99 | 73.93 | 74.06 | 74.09 | -0.10 | -0.16 | -0.03 |
| ff_cold_sample_1 | 81.30 | 81.39 | 81.30 | 81.41 | -0.11 | -0.01 | -0.11 |
| ff_cold_sample_2 | 74.81 | 75.22 | 74.96 | 75.00 | -0.19 | +0.22 | -0.03 |

The bench's reading lies within 0.3 dB of the long one at 8 of 8 runs.

The whole-period reading holds at every run, from -0.19 to +0.29 dB of the long one. The half-period reading
spread from -0.34 to +0.22 dB on these draws, and by -4.2 to +5.4 dB on the schematic's draws of an earlier
OTA (`doc/failures.md`). The drift term costs some scatter: without it one whole period reads within
-0.22 to +0.08 dB here, but on a 10 uV ripple a drift of 1e-3 of a 5 mV offset a period takes it up to 1.0 dB
off, as the ripple's phase falls, where the bench's reading stays within 0.01 dB (a synthetic record).
