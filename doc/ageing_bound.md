# Aged drift: bounds beside the numerical floor

This record bounds how far ageing can move the gain at 20 kHz. With the project's coefficients of the
ageing law (n = 0.25, gamma_G = 2/V, gamma_D = 1/V, assumptions: `beglif/stress.py`), the most stressed
devices are in the clock generator, and no OTA or bias device moves by more than 1.1 mV. The aged-drift row
by itself therefore tests a small perturbation. Here the bench's tone run is given larger shifts: 50 mV on
every MOS, 50 mV on the OTAs alone, and the law with gamma_G = 1/V. Each drift stands beside the numerical
floor, the fresh run again with half the maximum step (5 ns in place of 10 ns). Its difference from the
fresh run is what the simulator alone moves.

Run `make ageing-bound` to repeat it. It runs the ageing bench at ss_hot, then the four tone runs two at a
time under `build/ageing_bound/`, and prints the figures below. This file is written by hand from that
printout.

## Record of 2026-12-26

`make ageing-bound` ran on commit 46c1cf5 on 2026-12-26. The stress run is at tt, 3.6 V, 125 C, and the
tone runs at ss_hot (ss, 3.0 V, 125 C), each a 66-cycle record. The netlists are transistors: both OTAs
extracted (Magic's extraction, fingers merged) and the other blocks schematic, with estimated wire loads.
The shifts are the ageing model's. The filter has 220 MOS, 72 of them in the two OTAs (36 each). The bound
script checked that the bench's fresh deck and flat netlist are the ones that its runs were written with.

| case | largest OTA / bias shift, mV | drift (aged - fresh), dB | drift / floor |
|---|---|---|---|
| project coefficients (the bench's aged run) | 1.10 / 0.54 | -5.20e-5 | 5.4 |
| 50 mV on every MOS (220) | 50 / 50 | -1.34e-4 | 14 |
| 50 mV on the 72 MOS of the two OTAs only | 50 / 0 | +4.58e-4 | 48 |
| law at gamma_G = 1/V, most stressed device at 50 mV | 3.40 / 5.44 | -9.97e-5 | 10 |

The fresh gain at 20 kHz is -3.0207 dB, and the floor is 9.6e-6 dB. In the same run the ageing bench's
two settled stress periods agreed within 0.85 mV of equivalent gate stress (its limit is 1 mV), and its
most stressed device is the clock generator's `xda1_p`, at 50 mV.

What the bound shows: no case moves the gain at 20 kHz by more than 4.6e-4 dB, against 0.15 dB for the
row and 0.05 dB for its stretch. That holds with 50 mV on every device and with 50 mV on the OTAs alone,
since capacitor ratios set the response. Every drift stands 5 to 48 times above the floor.

The run took 48.6 CPU-minutes (2,918 s of user and system time) and 29.6 minutes of wall time, at most 2
ngspice at a time, with other simulations sharing the machine's 8 cores. A first run, on 72375d1, stopped in
the bench's fresh tone run; see "The fresh tone run loads no device models" in `doc/failures.md`.
