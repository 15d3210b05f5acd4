# Headroom: THD of a 2 Vpp differential tone

The specification's full scale is 1 Vpp differential, which the thd row judges at tt; the OTAs' linear
range is VCM +- 0.5 V a side so that the datasheet can show 2 Vpp as headroom. `make thd-2vpp` runs the
thd bench's whole-filter transient with the tone doubled, a 2 Vpp differential 10 kHz tone, once at tt
(3.3 V, 27 C) on transistors, outside CI, and reads it as the thd bench does: THD of harmonics 2 to 5 and
the gain at 10 kHz from the ADC's samples over the last 10 kHz period (120 to 220 us), and the peak swing
a side of V1 (the first integrator's output) and of the filter's output about VCM on the transient over
that period. No other corner and no mismatch sample was run. You repeat it with `make thd-2vpp`.

Run: `make thd-2vpp` (`signoff sim benches/records.toml thd_2vpp --corner tt -j 1 --out build/thd_2vpp`),
2026-12-25, on the working tree of commit 1c3911a (changed or new: Makefile, beglif/model.py,
benches/clkgen.sp, benches/noise.py, benches/records.toml, benches/thd_2vpp.py, benches/thd_2vpp.sp,
tests/test_model.py, tests/test_thd_2vpp.py). Netlists: **extracted OTA** (Magic's extraction, fingers
merged), **schematic** elsewhere (tgate, clkgen, bias, prefilter: transistors, estimated wire loads).

| figure | 2 Vpp | bar |
|---|---|---|
| THD, harmonics 2 to 5 | -92.2 dB | below -60 dB (the thd row's, at 1 Vpp) |
| gain at 10 kHz | -0.248 dB | recorded (row function_tt judges 1 Vpp) |
| V1's peak swing a side | 0.559 V | recorded (linear range 0.5 V) |
| output's peak swing a side | 0.529 V | recorded (linear range 0.5 V) |

**THD passes: -92.2 dB is below -60 dB.** V1 swings beyond the OTAs' linear range of VCM +- 0.5 V a side, the
output beyond it.

The run took 18.3 CPU-minutes (signoff, the deck runner and one ngspice) and 18.3 minutes of wall time.
