# Aged drift: bounds beside the numerical floor

With the project's coefficients of the ageing law (n = 0.25, gamma_G = 2/V, gamma_D = 1/V, assumptions:
`beglif/stress.py`) the most stressed devices are in the clock generator, and no OTA or bias device moves by
more than about 1.3 mV, so the aged drift row by itself shows a small perturbation. `make ageing-bound` runs
the ageing bench, then its fresh and aged 20 kHz tone runs with larger shifts, and prints each drift of the
gain at 20 kHz beside the numerical floor: the fresh run again with half the maximum step (5 ns in place of
10 ns), whose difference from the fresh run bounds what the simulator alone moves.

Figures of `make ageing-bound` at ss_hot (ss, 3.0 V, 125 C), 2026-12-24; stress run at tt, 3.6 V, 125 C.
Schematic (transistors, estimated wire loads) with a model of ageing. The state run was commit e766f3c with
`benches/rig.py` changed (`git diff --stat benches/rig.py` not empty: the clock through the chip's clock
buffer `clkdrv` of `benches/harness.spice` in place of 50 Ohm) and `spice/clkgen.spice` changed (delay
stages A with a 1.5 um / 0.4 um PMOS), as the bench's `cells.spice` holds them. The bench's fresh deck and
flat netlist were checked to be the ones that the bound runs were written with.

| case | largest OTA / bias shift, mV | drift (aged - fresh), dB | floor, dB |
|---|---|---|---|
| project coefficients (the bench's aged run) | 1.30 / 0.63 | -6.9e-5 | 2.1e-5 |
| 50 mV on every MOS (218) | 50 / 50 | -1.42e-4 | 2.1e-5 |
| 50 mV on the 70 MOS of the two OTAs only | 50 / 0 | +3.89e-4 | 2.1e-5 |
| law at gamma_G = 1/V, most stressed device at 50 mV | 3.81 / 6.07 | -1.52e-4 | 2.1e-5 |

The fresh gain at 20 kHz was -3.0132 dB. Every drift is 3 to 19 times the floor and at most 3.9e-4 dB,
against 0.15 dB for the row and 0.05 dB for its stretch: with 50 mV on every device, or on the OTAs alone,
the response still holds, as its capacitor ratios set it. The project coefficients' drift stands only 3.3
times above the floor.

The run took 65 CPU-minutes (38 minutes of wall time, at most 2 ngspice at a time): the bench 19 minutes,
the four added tone runs 19 minutes.
