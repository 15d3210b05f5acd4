<!-- Written by doc/datasheet.py (`make datasheet`) from one sign-off run. Edit the generator, not this file. -->
# Beglif datasheet

## The IP

Beglif is a fully differential switched-capacitor low-pass filter for IHP SG13G2. It has a second-order
Butterworth response with a 20 kHz corner and is clocked at 1 MHz. It runs at 3.0 to 3.6 V and -40 to 125 C.
You place it ahead of a sensor ADC that samples 2 pF a side. Capacitor ratios and the clock set its response,
and the response holds after ten years of modelled ageing.

```
 vin+ -Rs-+--Rpre 3k-+--------------+   +-----------+        +-----------+
          |          = Cpre (diff)  +-->| K1 ->OTA1 |--V1--->| K5 ->OTA2 |--+-- vout+ --> ADC, 2 pF
 vin- -Rs-+--Rpre 3k-+--------------+   |   CA      |<--K6---|  CB  K4   |  +-- vout- --> ADC, 2 pF
                      prefilter         +-----------+        +-----------+
 clk ----> clkgen --> p1 p1d p2 p2d and complements --> every switch; phs (ADC sampling phase)
 iref ---> bias ----> vbp vbpc vbnc vbn vcmfb, vcm = VDD/2
```

The biquad's transfer is H(z) = K1 K5 z / [(1 + K4) z^2 + (K5 K6 - K4 - 2) z + 1], with K1 = K6 = 4/45 and
K4 = K5 = 4/21 set by whole 0.25 pF plates. OTA1 integrates K1 and K6 in phase 2, and OTA2 integrates K5
and K4 in phase 1. At fs = 1 MHz the plate counts alone give 0 dB at DC, -0.23 dB at 10 kHz, -2.99 dB at
20 kHz and -27.8 dB at 100 kHz (calc).

## Pins

| pin | direction | what |
|---|---|---|
| vinp, vinn | in | differential input, common mode at VDD/2, from a source of about 1 kOhm a side |
| voutp, voutn | out | differential output, common mode at VDD/2; read it at the end of phs |
| clk | in | 0/VDD logic clock, 1 MHz, 50 % duty |
| phs | out | the phase in which the output is held; drive the ADC's sampling switches with it |
| iref | in | bias current: sink 10 uA out of the pin |
| vdd, vss | supply | 3.0 to 3.6 V |

## Operating conditions

| condition | value |
|---|---|
| supply | 3.0 to 3.6 V |
| temperature | -40 to 125 C |
| clock | 1 MHz, 0/VDD, 2 ns edges |
| input | 1 Vpp differential full scale (2 Vpp headroom, doc/thd_2vpp.md) |
| load | 2 pF a side through the ADC's sampling switch, closed during phs |

Every result below is given at four corners:

| corner | process, supply, temperature |
|---|---|
| tt | tt, 3.3 V, 27 C |
| ss_hot | ss, 3.0 V, 125 C |
| ss_cold | ss, 3.0 V, -40 C |
| ff_cold | ff, 3.6 V, -40 C |

## Results

Every figure below comes from the clean-clone check of 55e4b3e (.ci/run, 2026-12-26).
The netlist is transistors, with both OTAs **extracted** and every other block **schematic**, unless the
bench column says otherwise. The extracted OTA is Magic's extraction of the drawn layout, with each
device's fingers merged into one instance. A row marked **model** comes from beglif.model, with its
parameters from block simulations at the same corner. Where a row holds two values, they are two fixed
mismatch seeds. The worst margin is the smallest distance to the limit over corners and seeds. A negative
margin misses the limit.

| row | limit | tt | ss_hot | ss_cold | ff_cold | worst margin | bench |
|---|---|---|---|---|---|---|---|
| dc_gain: differential DC gain, whole circuit on transistors | >= -0.2 and <= 0.2 dB | -0.0231 | -0.0323 | -0.0316 | -0.0169 | 0.1677 | response |
| gain_20k: differential gain at 20 kHz, whole circuit on transistors | >= -3.5 and <= -2.5 dB | -3.009 | -3.021 | -3.016 | -3 | 0.4789 | response |
| stopband: main function at every corner: gain at 100 kHz, whole circuit on transistors | <= -25 dB | -27.91 | -27.95 | -27.94 | -27.88 | 2.884 | response |
| function_tt: main function at typical: the 1 Vpp differential 10 kHz tone passes within 0.3 dB of the ideal Butterworth -0.26 dB | >= -0.56 and <= 0.04 dB | -0.2496 |  |  |  | 0.2896 | thd |
| thd: THD of a 1 Vpp differential 10 kHz tone, whole circuit on transistors | <= -60 dB | -106.4 |  |  |  | 46.39 | thd |
| psrr: differential supply rejection of a 100 mV 10 kHz tone on VDD, fixed-seed mismatch, transistors | >= 45 dB | 81.95 / 74.47 | 82.08 / 74.68 | 81.58 / 73.99 | 81.3 / 74.81 | 28.99 | psrr |
| psrr_stretch: stretch: supply rejection of 60 dB | >= 60 dB (stretch) | 81.95 / 74.47 | 82.08 / 74.68 | 81.58 / 73.99 | 81.3 / 74.81 | 13.99 | psrr |
| noise: integrated differential output noise, 10 Hz to 100 kHz, model (kT/C estimated from .noise) | <= 150 uV | 80.4 | 89.56 | 68.39 | 74.01 | 60.44 | noise, **model** |
| power: supply power of the whole circuit, transistors | <= 2.5 mW | 1.521 |  |  |  | 0.979 | response |
| aged_drift: change of the gain at 20 kHz after ten years of modelled ageing, transistors | <= 0.15 dB |  | 5.195e-05 |  |  | 0.1499 | ageing |
| aged_drift_stretch: stretch: aged drift within 0.05 dB | <= 0.05 dB (stretch) |  | 5.195e-05 |  |  | 0.04995 | ageing |
| pm_ota1_p1: first OTA, differential loop, phase-1 feedback network | >= 60 deg | 95.25 | 96.71 | 96.15 | 91.8 | 31.8 | stability |
| pm_ota1_p2: first OTA, differential loop, phase-2 feedback network | >= 60 deg | 100.3 | 109.1 | 104.4 | 94.08 | 34.08 | stability |
| pm_ota2_p1: second OTA, differential loop, phase-1 feedback network, with the ADC load as that phase connects it | >= 60 deg | 95.96 | 97.92 | 97.08 | 92.39 | 32.39 | stability |
| pm_ota2_p2: second OTA, differential loop, phase-2 feedback network, with the ADC load as that phase connects it | >= 60 deg | 99.9 | 108 | 103.5 | 94.73 | 34.73 | stability |
| pm_cm1: first OTA, common-mode feedback loop, worse of the two phases | >= 60 deg | 98.94 | 105.2 | 102 | 95 | 35 | stability |
| pm_cm2: second OTA, common-mode feedback loop, worse of the two phases | >= 60 deg | 98.87 | 103.6 | 101.5 | 95.52 | 35.52 | stability |
| startup: with a 0.1 V differential DC input, from the end of a 10 us supply ramp to both outputs settled: common mode within 50 mV of VCM, differential within 5 mV of its final value | <= 50 us | 18.19 | 18.42 | 19.78 | 17.56 | 30.22 | startup |
| model_gain_20k: the model's gain at 20 kHz against the transistors' at the same corner | <= 0.2 dB | 0.0024 | 0.0059 | 0.0011 | 0.0008 | 0.1941 | model, **model** |
| startup_final: differential output at the end of the start-up record, within 5 mV of the 0.1 V input times the nominal DC gain (+1) | >= 0.095 and <= 0.105 V | 0.09987 | 0.09979 | 0.09992 | 0.0999 | 0.00479 | startup |
| polarity_tt: differential output level with a +0.1 V differential DC input, 20 to 35 us from rest at tt: the 0.1 V input times the nominal DC gain (+1), within 5 mV; the planted fault input_crossed is judged on it | >= 0.095 and <= 0.105 V | 0.09974 |  |  |  | 0.00474 | polarity |
| pm_cm1_tt: first OTA's common-mode loop at tt, as the row pm_cm1: the planted fault cmfb_open is judged on it | >= 60 deg | 98.94 |  |  |  | 38.94 | stability |
| pm_cm2_tt: second OTA's common-mode loop at tt, as the row pm_cm2: the planted fault cmfb_open_ota2 is judged on it | >= 60 deg | 98.87 |  |  |  | 38.87 | stability |
| clk_gap: clock generator: smallest non-overlap between conducting pairs of opposite phases (p1d off to p2 on, p2d off to p1 on), at the gates of both TG devices | >= 5 ns | 9.582 | 15.12 | 8.573 | 6.343 | 1.343 | clkgen, clock generator alone, schematic |
| clk_gap_tt: clock generator's smallest non-overlap at tt, as the row clk_gap: the planted fault nor1_fed_from_p2 is judged on it | >= 5 ns | 9.582 |  |  |  | 4.582 | clkgen, clock generator alone, schematic |
| clk_span: clock generator: widest non-overlap between conducting pairs of opposite phases (p1 off to p2d on, p2 off to p1d on), at the gates of both TG devices | <= 25 ns | 15.15 | 23.79 | 13.78 | 10.31 | 1.207 | clkgen, clock generator alone, schematic |
| clk_delay: clock generator: p1 pair fully off to p1d pair starting to turn off, and the same for p2 to p2d, the smaller of the two | >= 3 ns | 5.231 | 8.149 | 4.859 | 3.739 | 0.739 | clkgen, clock generator alone, schematic |
| clk_current: clock generator: average supply current over one clock period, driving its estimated load (12 TG gates and 100 fF of wire on each phase line) | <= 30 uA | 9.847 | 8.326 | 7.428 | 11.97 | 18.03 | clkgen, clock generator alone, schematic |

Each block's supply current comes from the model bench's OTA deck, with the clock frozen, and from the
clock generator's bench. The OTA is extracted here and the other blocks are schematic.

| block, uA | budget | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| each OTA (OTA1, OTA2 alike) | 230, 270 | 205 | 204 | 204 | 206 |
| bias block with its VCM divider | 50 | 41 | 39 | 39 | 43 |
| clock generator | 30 | 9.8 | 8.3 | 7.4 | 12.0 |

The specification sets no limit on the output offset. Over ten mismatch seeds that the check does not use,
the differential output offset has a mean of 1.1 mV and a sigma of 4.0 mV at tt and at ss_cold, 12 mV at
3 sigma (`make offset-mc`, [Fixed-seed mismatch runs](mc.md); transistors, both OTAs extracted). With ten
seeds the sigma is known to about a quarter. OTA1's input offset sets it: twice OTA1's offset is 90 to 99 %
of the output offset at every seed, and OTA2's offset does not reach the output at DC. If your ADC needs
less, calibrate the offset out or ask for an offset-compensated mode. The supply rejection over ten
further seeds at ss_cold is 73.0 to 85.9 dB (`make psrr-mc`, the same record).

## Error budget

The model splits each gain figure into the share of each source, in dB at each corner. Compare their sum
with the transistors and with the row's limit. Capacitor mismatch is the kit's cap_cmim law on the unit
plate, as a 3-sigma spread of both half circuits, and it is not in the sum. The input loading is the
prefilter node as C1 samples it at the end of phase 1: the node recovers within the phase, so it loses less
than the average droop fs C1 R. The row "transistors - model" is what remains: the reading of the response
bench's record, and what the model leaves out, the switches' charge injection and resistance. The model's
own row, model_gain_20k, holds it within 0.2 dB at 20 kHz.

**DC gain** (row dc_gain: 0 +- 0.2 dB), dB

| source | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| H(z) of the plate counts | 4.8e-10 | 4.8e-10 | 4.8e-10 | 4.8e-10 |
| prefilter | -6.9e-12 | -9.9e-12 | -9.5e-12 | -4.7e-12 |
| input loading | -0.0149 | -0.0224 | -0.0215 | -0.0090 |
| finite OTA gain | -0.0032 | -0.0032 | -0.0038 | -0.0036 |
| OTA settling | 0 | 0 | 0 | 0 |
| model (sum) | -0.0181 | -0.0256 | -0.0253 | -0.0125 |
| capacitor mismatch, 3 sigma (+-) | 0.0101 | 0.0101 | 0.0101 | 0.0101 |
| transistors (response bench) | -0.0231 | -0.0323 | -0.0316 | -0.0169 |
| transistors - model: the record's reading, the switches' charge and resistance | -0.0050 | -0.0067 | -0.0063 | -0.0044 |

**gain at 20 kHz, less the Butterworth -3.01 dB** (row gain_20k: -3.0 +- 0.5 dB), dB

| source | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| H(z) of the plate counts | 0.0250 | 0.0250 | 0.0250 | 0.0250 |
| prefilter | -0.0028 | -0.0040 | -0.0038 | -0.0019 |
| input loading | -0.0149 | -0.0224 | -0.0215 | -0.0090 |
| finite OTA gain | -0.0032 | -0.0032 | -0.0038 | -0.0036 |
| OTA settling | 0 | 0 | 0 | 0 |
| model (sum) | 0.0042 | -0.0045 | -0.0040 | 0.0106 |
| capacitor mismatch, 3 sigma (+-) | 0.0126 | 0.0126 | 0.0126 | 0.0126 |
| transistors (response bench) | 0.0017 | -0.0108 | -0.0058 | 0.0100 |
| transistors - model: the record's reading, the switches' charge and resistance | -0.0025 | -0.0063 | -0.0018 | -0.0006 |
| ageing, ten years (ageing bench; ss_hot only) |  | 0.000052 |  |  |

**gain at 100 kHz** (row stopband: at most -25 dB), dB

| source | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| H(z) of the plate counts | -27.8234 | -27.8234 | -27.8234 | -27.8234 |
| prefilter | -0.0684 | -0.0977 | -0.0939 | -0.0472 |
| input loading | -0.0149 | -0.0224 | -0.0215 | -0.0090 |
| finite OTA gain | -0.0032 | -0.0032 | -0.0038 | -0.0036 |
| OTA settling | 0 | 0 | 0 | 0 |
| model (sum) | -27.9099 | -27.9468 | -27.9425 | -27.8831 |
| capacitor mismatch, 3 sigma (+-) | 0.0110 | 0.0110 | 0.0110 | 0.0110 |
| transistors (response bench) | -27.9125 | -27.9527 | -27.9427 | -27.8843 |
| transistors - model: the record's reading, the switches' charge and resistance | -0.0026 | -0.0059 | -0.0002 | -0.0012 |

### Noise

These figures are model. They are an estimate from `.noise` on the filter frozen in each phase, since
ngspice has no periodic noise analysis. The ADC's own sampling noise belongs to the ADC and is left out.

| part, uV rms 10 Hz - 100 kHz | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| sampled into OTA1 (C1, C6: switches, source, OTA1 coherently) | 44.2 | 48.2 | 37.2 | 41.3 |
| sampled into OTA2 (C5, C4: switches, OTA2 coherently, OTA1's output) | 49.2 | 54.2 | 41.5 | 45.6 |
| OTA2's output as the ADC samples it, less what C6 takes back | 31.9 | 33.4 | 26.5 | 30.8 |
| OTA1's 1/f noise (a slow offset, twice at the output) | 29.2 | 36.2 | 26.4 | 24.2 |
| OTA2's 1/f noise (corrected by the loop at low frequencies) | 14.7 | 18.2 | 13.3 | 12.2 |
| total (limit 150 uV) | 80.4 | 89.6 | 68.4 | 74.0 |
| OTA input-referred white noise, nV/rtHz | 5.40 | 7.58 | 3.74 | 4.11 |
| OTA 1/f corner, kHz | 925 | 722 | 1570 | 1094 |

![output noise density](plots/noise_density.png)

### Supply rejection

The transistors read a 100 mV 10 kHz tone on VDD, with the input at VCM, for two fixed mismatch seeds at
each corner (row psrr, at least 45 dB; stretch 60 dB). The supply reaches the differential output only
through mismatch. Beside each run stands the model's supply coupling (beglif.model.supply_coupling) for
the same corner and seed, split into its paths:

- Each OTA turns the supply's ripple into an error at its input. This error is measured on the filter's own
  netlist, frozen in each phase, with the run's mismatch draws (the bench compares them device by device)
  and with the OTA's pins moved in common mode as the run moves them. Each phase's error reaches the
  output as that OTA's error at that phase's end does.
- The capacitors' own draws meet the common-mode ripple on their plates. C1 samples VCM against the quiet
  input, so VCM's ripple, about 0.43 V per volt of supply in the filter, reaches the output through the
  C1 and C6 draws.

The model leaves out the clock edges. The switches' channel charge follows the supply through their gate
swing and their channel's common mode, and their W L mismatch makes it differential.

The transistors' figure is read over one whole ripple period from 35 us, with the offset and its drift
beside the pole pair's ringing. On the check's own draws it lies within -0.19 to +0.29 dB of two whole
periods of 255 us records, where the half-period reading of earlier checks spread by -4.2 to +5.4 dB on
other draws ([the reading against long records](psrr_window.md)).

The model's paths nearly cancel. Where the OTAs' share and the capacitors' share are of the same size, as
for seed 1, their sum moves by several dB for 1 dB or a few degrees on either, so the model is held to
1.5 dB only where each path is known within a fraction of a dB and a few degrees. It misses that at every
corner and stands open as `supply_model` in signoff/pending. The clock edges' charge, which it leaves out,
measured of the size of the remainder on the schematic (doc/failures.md, attempts 2 to 4 at supply_model).

| corner, seed | transistors (psrr bench), dB | model, dB | OTAs' share, dB | capacitors' share, dB | OTA1, OTA2 error at the input, uV/V (phase 1 / phase 2) |
|---|---|---|---|---|---|
| tt, 1 | 81.9 | 86.6 | 76.0 | 76.2 | 77 / 77, 3 / 4 |
| tt, 2 | 74.5 | 71.9 | 84.8 | 70.2 | 25 / 25, 22 / 22 |
| ss_hot, 1 | 82.1 | 87.1 | 75.8 | 76.5 | 79 / 79, 1 / 3 |
| ss_hot, 2 | 74.7 | 72.8 | 82.3 | 70.6 | 33 / 33, 31 / 31 |
| ss_cold, 1 | 81.6 | 85.7 | 75.7 | 76.5 | 79 / 79, 6 / 6 |
| ss_cold, 2 | 74.0 | 72.2 | 84.8 | 70.5 | 26 / 26, 21 / 21 |
| ff_cold, 1 | 81.3 | 86.3 | 76.2 | 75.9 | 76 / 76, 4 / 5 |
| ff_cold, 2 | 74.8 | 71.5 | 85.1 | 70.0 | 24 / 24, 22 / 22 |

![supply rejection](plots/psrr.png)

## Response

![response over corners](plots/response_corners.png)

The lines are the model's full response from 10 Hz to 500 kHz at each corner. The points are the
transistors' from the response bench: DC (drawn at 10 Hz), 20 kHz and 100 kHz. The prefilter is the
filter's only guard against aliasing, so an input near the 1 MHz clock reaches the output at its alias.
Keep such inputs out of the filter's input.

| model, dB | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| prefilter pole, kHz | 793 | 663 | 677 | 956 |
| input at 980 kHz, output at its 20 kHz alias | -7.0 | -8.0 | -7.9 | -6.1 |
| input at 999 kHz, output at its 1 kHz alias | -4.1 | -5.2 | -5.0 | -3.2 |

## Ageing

Row aged_drift (ageing bench, ss_hot) compares the gain at 20 kHz after ten years of modelled ageing
with its fresh value, on transistors with both OTAs extracted. The ageing law is a power law in time with
exponential voltage acceleration. Its coefficients n = 0.25, gamma_G = 2/V and
gamma_D = 1/V are this project's assumptions. They are normalised so that the most stressed
device shifts 50 mV (beglif/stress.py). The drift is therefore the response of this netlist to that
assumed pattern of shifts. You find bounds with 50 mV on every device in doc/ageing_bound.md
(`make ageing-bound`).

![ageing shifts](plots/ageing_shifts.png)

## Layout

The OTA with its CMFB is drawn from the kit's PCells (layout/ota.py). It measures 85 x 122 um, 10,393 um2.
It is DRC clean in the kit's deck and matches in LVS (signoff/ota.toml). The halves of every matched
pair agree within 2 % in drain area and wiring capacitance (layout/balance.py, run by `make extracted`).
The prefilter, switches, capacitor arrays, clock generator and bias are not drawn.

![OTA layout](plots/ota_layout.png)

## Beglif4, the fourth-order cascade

Beglif4 gives a fourth-order Butterworth response at the same 20 kHz corner, for a system that needs more
than the second-order filter's 28 dB at 100 kHz. It has the pins, supply, clock, bias and load of beglif,
and is built of the same leaf blocks: the prefilter, two biquads of beglif's form with their own plate
counts, one clock generator and one bias block. Stage A integrates on the swapped phases, so that stage B
samples A's output while A holds it. Stage B runs on the standard phases, so it holds during `phs` and
the ADC samples a settled output, as in beglif.

| stage | CA | CB | C1 | C6 | C5 | C4 | pole f0, kHz | pole Q | phases |
|---|---|---|---|---|---|---|---|---|---|
| A | 47 | 19 | 4 | 4 | 4 | 5 | 20.09 | 0.5402 | swapped: integrates K1, K6 in phase 1 |
| B | 17 | 50 | 2 | 2 | 7 | 5 | 19.95 | 1.3154 | standard: integrates K1, K6 in phase 2 |

Each stage's pole is read as s = fs ln z (calc). Each lies within 0.5 % in f0 and Q of the bilinear
Butterworth pole of its stage, Q 0.5412 and 1.3066 prewarped at 20 kHz (`tests/test_cascade.py`).
The plate counts alone give, at DC, 10 kHz, 20 kHz and 100 kHz: 0.00 | 0.01 | -2.93 | -55.31 dB (calc). Stage A's OTA1 output
peaks at 1.25 times the input (at DC), and stage B's at 0.97 times near 15.8 kHz, so each integrator
stays within VCM +- 0.5 V at 1 Vpp (calc). `spice/stages.py` writes both stage files from their plate counts.

### Results

These rows are the project's own, in `signoff/beglif4.limits.toml`; the specification gives the cascade
none. The model and stability rows are held at every corner. The transistor function is held at tt, each
figure on its own record of about 100 cycles, read from 50 us beside both pole pairs' ringing. The
cascade's full transistor rows at every corner are in [the cascade's corner record](cascade.md)
(`make cascade-corners`). The netlist is transistors, with the four OTAs extracted and every other block
schematic, except where the bench column says model or clock generator alone.

| row | limit | tt | ss_hot | ss_cold | ff_cold | worst margin | bench |
|---|---|---|---|---|---|---|---|
| dc_gain: differential DC gain, whole cascade on transistors, from a +0.25 V level read beside both pole pairs' ringing from 50 us | >= -0.2 and <= 0.2 dB | -0.0222 |  |  |  | 0.1778 | step |
| gain_20k: differential gain at 20 kHz, whole cascade on transistors, its own record read beside both pole pairs' ringing from 50 us | >= -3.5 and <= -2.5 dB | -2.948 |  |  |  | 0.448 | tone20k |
| stopband: differential gain at 100 kHz, whole cascade on transistors, its own record read beside both pole pairs' ringing from 50 us | <= -50 dB | -55.41 |  |  |  | 5.407 | tone100k |
| thd: THD of a 1 Vpp differential 10 kHz tone, whole cascade on transistors | <= -60 dB | -81.09 |  |  |  | 21.09 | thd |
| power: supply power of the whole cascade, transistors | <= 3.5 mW | 2.889 |  |  |  | 0.6114 | step |
| startup: from the supply's ramp to the output within 1 % of its settled value for a +0.25 V input, transistors | <= 100 us | 85.07 |  |  |  | 14.93 | step |
| model_20k: the model's gain at 20 kHz against the transistors' own record at 20 kHz, magnitude of the difference | <= 0.2 dB | 0.0037 |  |  |  | 0.1963 | model, **model** |
| model_dc_gain: differential DC gain, model (the two stages with the interstage loading, OTA gain from the OTA bench at the corner) | >= -0.2 and <= 0.2 dB | -0.0212 | -0.0288 | -0.0291 | -0.0161 | 0.1709 | model, **model** |
| model_gain_20k: differential gain at 20 kHz, model | >= -3.5 and <= -2.5 dB | -2.952 | -2.961 | -2.961 | -2.946 | 0.4457 | model, **model** |
| model_stopband: differential gain at 100 kHz, model | <= -50 dB | -55.4 | -55.44 | -55.44 | -55.38 | 5.377 | model, **model** |
| noise: integrated differential output noise, 10 Hz to 100 kHz, model (each stage's sampled noise from .noise, shaped by the later stage) | <= 150 uV | 123 | 137.2 | 104.7 | 113 | 12.83 | noise, **model** |
| pm_a1_p1: stage A, OTA1, differential loop, frozen in clock phase 1 (clk high) | >= 60 deg | 101.1 | 109.4 | 105 | 95.1 | 35.1 | stability |
| pm_a1_p2: stage A, OTA1, differential loop, frozen in clock phase 2 (clk low) | >= 60 deg | 95.15 | 96.63 | 96.04 | 91.71 | 31.71 | stability |
| pm_a2_p1: stage A, OTA2, differential loop, frozen in clock phase 1 (clk high) | >= 60 deg | 97.17 | 103.5 | 100.1 | 92.4 | 32.4 | stability |
| pm_a2_p2: stage A, OTA2, differential loop, frozen in clock phase 2 (clk low) | >= 60 deg | 95.9 | 98.05 | 97.1 | 92.3 | 32.3 | stability |
| pm_b1_p1: stage B, OTA1, differential loop, frozen in clock phase 1 (clk high) | >= 60 deg | 103.1 | 101.7 | 102.6 | 101.3 | 41.27 | stability |
| pm_b1_p2: stage B, OTA1, differential loop, frozen in clock phase 2 (clk low) | >= 60 deg | 91.75 | 98.21 | 94.58 | 87.22 | 27.22 | stability |
| pm_b2_p1: stage B, OTA2, differential loop, frozen in clock phase 1 (clk high) | >= 60 deg | 100.6 | 99.65 | 100.2 | 98.84 | 38.84 | stability |
| pm_b2_p2: stage B, OTA2, differential loop, frozen in clock phase 2 (clk low) | >= 60 deg | 98.17 | 106.3 | 102 | 92.79 | 32.79 | stability |
| pm_cm_a1: stage A, OTA1, common-mode feedback loop, worse of the two phases | >= 60 deg | 102.1 | 105.5 | 104.9 | 98.36 | 38.36 | stability |
| pm_cm_a2: stage A, OTA2, common-mode feedback loop, worse of the two phases | >= 60 deg | 101.1 | 102.8 | 102.6 | 97.71 | 37.71 | stability |
| pm_cm_b1: stage B, OTA1, common-mode feedback loop, worse of the two phases | >= 60 deg | 92.31 | 96.81 | 94.59 | 89.48 | 29.48 | stability |
| pm_cm_b2: stage B, OTA2, common-mode feedback loop, worse of the two phases | >= 60 deg | 97.36 | 102.8 | 100.1 | 94.01 | 34.01 | stability |
| clk_gap: clock generator with the cascade's load (24 TG gates and 160 fF of wire a phase line): smallest non-overlap between conducting pairs of opposite phases | >= 5 ns | 9.668 | 15.23 | 8.697 | 6.415 | 1.415 | clkgen, clock generator alone, schematic |
| clk_span: clock generator with the cascade's load: widest non-overlap between conducting pairs of opposite phases | <= 25 ns | 15.2 | 23.86 | 13.89 | 10.36 | 1.143 | clkgen, clock generator alone, schematic |
| clk_delay: clock generator with the cascade's load: p1 pair fully off to p1d pair starting to turn off, and the same for p2, the smaller | >= 3 ns | 5.103 | 7.934 | 4.739 | 3.662 | 0.662 | clkgen, clock generator alone, schematic |
| clk_current: clock generator with the cascade's load: average supply current over one clock period | <= 30 uA | 13 | 11.14 | 10.22 | 15.48 | 14.52 | clkgen, clock generator alone, schematic |

The cascade draws 2.89 mW at tt (row power).

### Response

![cascade response over corners](plots/cascade_response.png)

The lines are the model's full response at each corner: the two stages with stage A's input loading,
each stage's finite gain and settling, and each stage's hold onto its load. The points are the
transistors' at tt.

### Noise

These figures are model, an estimate from `.noise` on the cascade frozen in each phase, as for beglif.
Stage A's parts reach the output through stage B's transfer.

| part, uV rms 10 Hz - 100 kHz | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| stage A's parts, through stage B | 85.2 | 95.2 | 72.5 | 78.0 |
| stage B's own parts | 88.8 | 98.7 | 75.6 | 81.8 |
| total | 123.0 | 137.2 | 104.7 | 113.0 |

### Capacitor area

The two stages hold 332 unit plates in both half circuits, 54,906 um2 of MIM (0.055 mm2,
plates alone, without wiring or spacing).

## Design notes

These notes give the reasons behind a few sizes of the OTA and the derivations behind the model's
equations. Each figure says whether it comes from a calculation (calc), the model or a simulation of the
schematic, and what made it. They do not come from the run that the results above come from.

### Input pair length

In the filter the input common mode of OTA1 moves with the supply, because the sensor's common mode is
quiet and C1 and C6 are referenced to VCM = VDD/2. The pair's source follows the input common mode, and
its threshold moves with its source by body effect, by an amount that depends on L. A length draw between
the two halves therefore turns the supply's ripple into a differential error at the OTA's input.

`make ota-mismatch` shifts one device of the OTA at a time by one sigma of the kit's law, with the input
common mode moving 0.72 V per volt of supply (schematic, the OTA alone). The pair's length draw gives
200 uV/V a half at L = 0.7u, 34 at 1.4u and 15 at 2u. L = 1.4u removes most of that error at half the
area of 2u. The record [OTA supply error under mismatch, device by device](ota_mismatch.md) gives each
device's share at today's sizes and every corner.

### Tail cascode

Without a cascode the tail current moves with the input common mode and with the supply, and the pair's
gm moves with it. The mismatch of the CMFB sinks and the fold sources is referred to the input through gm
ratios, so their share of the supply error then moves with the supply too: 70 and 22 uV/V at one sigma
without the cascode, 17 and 8 with it (`make ota-mismatch`, schematic). The tail and its cascode keep
VDS - VDSAT at 0.12 to 0.13 V at ss_cold, as the sinks do (schematic).

### Common-mode feedback

Each sense capacitor Cs (250 fF) joins an output to cmc, whose load is the sinks' gates, about 130 fF
(an estimate). At about twice that load the divider from the outputs to cmc keeps most of the common-mode loop's gain.

Each refresh capacitor Cr (152 fF) holds vcm - vcmfb in one phase and stands across its output and cmc in
the other, so the common mode is refreshed every half period. The loop settles where
v(out) - v(cmc) = vcm - vcmfb on every Cs. The output common mode is then vcm when the sinks need exactly
vcmfb, which the bias block sets as their gate voltage at their nominal current. With Cr/Cs = 0.6 and half
the cmc gate load counted beside each Cs, the common-mode error falls to about 0.67 of itself each half
period (calc).

### Input loading

Each leg's source resistance R = Rs + Rpre drives the prefilter node, whose capacitance to AC ground is
c_pre in a half circuit. In phase 1 (T1, half a period) the input branch c_branch, reset to VCM in phase 2,
shares its charge with c_pre and then charges through R with tau1 = R (c_pre + c_branch). In phase 2 the
node recovers alone with tau2 = R c_pre. The branch keeps the node's value at the end of phase 1. In the
periodic steady state it samples L times a slow input:

    L = 1 - a1 (1 - r) / (1 - a1 a2 r),   a1 = exp(-T1 / tau1),   a2 = exp(-T2 / tau2),
    r = c_pre / (c_pre + c_branch)

With tau far above the period, L tends to 1 - fs c_branch R, the average droop. With R = 4 kOhm,
c_pre = 50 pF and c_branch = 1 pF (tau2 = 0.2 us) the loss is 0.43 of the average droop (calc). The
clock's 5 to 25 ns of non-overlap shorten T1 and move L by 0.4e-4 to 2.2e-4 there, under 0.002 dB (calc).

### Finite gain and settling

The model's gain is |H(z)| |P(f)| L (1 - eps_A) (1 - eps_s). |P(f)| is the prefilter's transfer from the
source: a block simulation's value at the figure's frequency, or one real pole. L is the input loading
above, with c_pre = 1 / (2 pi R pole) from the prefilter's pole with the source.

eps_A = [(1 + K1 + K6) + (1 + K4 + K5)] / A0 is the first-order charge-transfer error of the two
integrators at an OTA DC gain A0, about 4e-4 at 76 dB (calc). eps_s is the error that linear settling
leaves in each transfer phase, exp(-2 pi GBW beta t), summed over the two integrators, with
beta = 1 / (1 + K1 + K6) for OTA1 and 1 / (1 + K4 + K5) for OTA2, and t the phase less its non-overlap.

### Noise of the phase ends

Each integrator's island, its summing node and the plates joined to it, keeps its charge while its
switches are open. Its state, the OTA's output less its summing node, then moves only by the charge that
the switched plates bring at each phase end. That charge acts as a voltage on the integrating capacitor.
With v_k the differential voltage on plate k (top less bottom plate, half p less half n) and
D = (1 + K4) z^2 + (K5 K6 - K4 - 2) z + 1:

- nA = (C1 v1 + C6 v6) / CA enters OTA1 at the end of phases 1 and 2, as K1 Vin does. It reaches the
  output through K5 z / D.
- nB = (C5 v5 + C4 v4) / CB enters OTA2 as K5 V1 does, and reaches the output through (z - 1) / D.
- The ADC reads the output in phase 2 as the state plus d, what OTA2's output carries then (transfer 1).
  In phase 2 C6 samples that same output, so nA2 and d are correlated: nA2 = rho d + r, with
  rho = cov(nA2, d) / var(d). d then reaches the output through 1 + rho K5 z / D, which is about 0 at low
  frequencies, because C6 takes d back and the loop corrects it.

Each white sample with a bandwidth far above fs is independent of the next, so its one-sided density is
2 s2 / fs for a variance s2.

An OTA's 1/f noise changes little over a clock period. It acts as a slow input offset E of that OTA, the
same at both phase ends, and the same charge equations give its transfer to the output Y:

- OTA1: Y / E1 = K5 z (z + K1 + K6 - 1) / D, which is (K1 + K6) / K6 = 2 at DC.
- OTA2: Y / E2 = -(z - 1) ((1 + K4 + K5) z - 1) / D, which is 0 at DC, since the outer loop corrects it.

The OTAs' own noise reaches the sampled variances through nA, nB and d, coherently. Only its 1/f part is
added apart, from the OTA's input-referred density. Above 1 kHz that part is also in the sampled variances,
folded as if white, so it is counted twice there and the total is an upper bound.

### Supply paths

The supply reaches the differential output only through mismatch. A 10 kHz ripple changes little over a
clock period, so each path acts as a slow charge at the phase ends. Every ripple is a phasor of the
continuous waveform, per volt of the supply's. The output Y is read at the end of phase 2, so a sample at
the end of phase 1, half a period earlier, carries z^(-1/2).

Each OTA's mismatch turns the ripple on its supply, bias lines and pins' common mode into a differential
error e at its input, per volt of supply. The psrr bench measures it on the filter frozen in each phase.
The error differs between the phases, since the OTA's load, feedback and pins differ, so each phase's
error enters at its own phase end. With e at the end of phase 1 (a) and of phase 2 (b) of a period, the
charge equations give:

| OTA, phase end | Y / E | |
|---|---|---|
| OTA1 a, holds | K5 z (z - 1) / D | V1 steps by the change of e1 in the hold |
| OTA1 b, integrates | K5 (K1 + K6) z / D | |
| OTA2 a, integrates | -K5 z (z - 1) / D | |
| OTA2 b, holds | -(z - 1) ((1 + K4) z - 1) / D | the output steps by it as the ADC reads |

Each OTA's two transfers sum to its transfer for a slow offset (Noise of the phase ends), which holds for
an error alike at both phase ends. Only the integrating phase's error reaches the output at DC.

The capacitors' mismatch meets the common mode that the ripple brings to their plates: VCM, each OTA's
inputs x and outputs o, and the filter's input u. With D_k = (C_k of half p - C_k of half n) / C_k, the
charge equations of each half leave a charge into OTA1 at the end of phase 2, which enters as an input
sample does (transfer K1 K5 z / D):

    X = D1 (x1 - vcm_b - vcm_a + u_a) + (C6/C1) D6 (x1 - o2) + (CA/C1) DA (1 - 1/z) (x1 - o1)

and one into OTA2 at the end of phase 1, which enters as V1 does (transfer K5 z (z - 1) / D):

    W = -[D5 (x2 - o1) + (C4/C5) D4 (x2 - o2) + (CB/C5) DB (1 - 1/z) (x2 - o2)]

C1 samples VCM less the input and gives VCM less the summing node. A quiet input therefore leaves D1 and
D6 against about half the ripple on VCM, which gives -76 dB at one sigma of the plates' draws with the VCM
ripple of the section Supply rejection (calc).
