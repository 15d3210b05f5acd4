# Aged drift: bounds beside the numerical floor

With the project's coefficients of the ageing law (n = 0.25, gamma_G = 2/V, gamma_D = 1/V, assumptions:
`beglif/stress.py`) the most stressed devices are in the clock generator, and no OTA or bias device moves by
more than 1.1 mV, so the aged drift row by itself shows a small perturbation. `make ageing-bound` runs
the ageing bench, then its fresh and aged 20 kHz tone runs with larger shifts, and prints each drift of the
gain at 20 kHz beside the numerical floor: the fresh run again with half the maximum step (5 ns in place of
10 ns), whose difference from the fresh run bounds what the simulator alone moves.

Figures of `make ageing-bound` at ss_hot (ss, 3.0 V, 125 C), 2026-12-24, on commit 8c74b80 (the circuit, the
benches' surroundings and the ageing bench as in the whole check of 330e39f: the clock through the chip's
clock buffer `clkdrv`); stress run at tt, 3.6 V, 125 C. Schematic (transistors, estimated wire loads) with
a model of ageing. The bench's fresh deck and flat netlist were checked to be the ones that the bound runs
were written with.

| case | largest OTA / bias shift, mV | drift (aged - fresh), dB | floor, dB |
|---|---|---|---|
| project coefficients (the bench's aged run) | 1.11 / 0.54 | -4.5e-5 | 1.9e-5 |
| 50 mV on every MOS (218) | 50 / 50 | -1.60e-4 | 1.9e-5 |
| 50 mV on the 70 MOS of the two OTAs only | 50 / 0 | +5.90e-4 | 1.9e-5 |
| law at gamma_G = 1/V, most stressed device at 50 mV | 3.42 / 5.44 | -1.31e-4 | 1.9e-5 |

The fresh gain at 20 kHz was -3.0121 dB. Every drift is 2.4 to 31 times the floor and at most 5.9e-4 dB,
against 0.15 dB for the row and 0.05 dB for its stretch: with 50 mV on every device, or on the OTAs alone,
the response still holds, as its capacitor ratios set it. The project coefficients' drift stands only 2.4
times above the floor.

The run took 74 CPU-minutes (4446 s of user time) and 44 minutes of wall time, at most 2 ngspice at a time,
beside the five-seed mismatch run of `doc/mc.md`.
