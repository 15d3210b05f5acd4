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

Every figure below comes from the clean-clone check of cd48a36 (.ci/run, 2026-12-25).
The netlist is transistors, with both OTAs **extracted** and every other block **schematic**, unless the
bench column says otherwise. The extracted OTA is Magic's extraction of the drawn layout, with each
device's fingers merged into one instance. A row marked **model** comes from beglif.model, with its
parameters from block simulations at the same corner. Where a row holds two values, they are two fixed
mismatch seeds. The worst margin is the smallest distance to the limit over corners and seeds. A negative
margin misses the limit.

| row | limit | tt | ss_hot | ss_cold | ff_cold | worst margin | bench |
|---|---|---|---|---|---|---|---|
| dc_gain: differential DC gain, whole circuit on transistors | >= -0.2 and <= 0.2 dB | -0.0216 | -0.0314 | -0.0297 | -0.0148 | 0.1686 | response |
| gain_20k: differential gain at 20 kHz, whole circuit on transistors | >= -3.5 and <= -2.5 dB | -3.007 | -3.02 | -3.013 | -2.999 | 0.48 | response |
| stopband: main function at every corner: gain at 100 kHz, whole circuit on transistors | <= -25 dB | -27.91 | -27.95 | -27.94 | -27.88 | 2.884 | response |
| function_tt: main function at typical: the 1 Vpp differential 10 kHz tone passes within 0.3 dB of the ideal Butterworth -0.26 dB | >= -0.56 and <= 0.04 dB | -0.2485 |  |  |  | 0.2885 | thd |
| thd: THD of a 1 Vpp differential 10 kHz tone, whole circuit on transistors | <= -60 dB | -105 |  |  |  | 45.02 | thd |
| psrr: differential supply rejection of a 100 mV 10 kHz tone on VDD, fixed-seed mismatch, transistors | >= 45 dB | 54.41 / 59.68 | 54.15 / 59.83 | 53.94 / 59.47 | 54.65 / 59.88 | 8.938 | psrr |
| psrr_stretch: stretch: supply rejection of 60 dB | >= 60 dB (stretch) | 54.41 / 59.68 | 54.15 / 59.83 | 53.94 / 59.47 | 54.65 / 59.88 | -6.062 | psrr |
| noise: integrated differential output noise, 10 Hz to 100 kHz, model (kT/C estimated from .noise) | <= 150 uV | 81.82 | 92.51 | 69.83 | 74.32 | 57.49 | noise, **model** |
| power: supply power of the whole circuit, transistors | <= 2.5 mW | 1.521 |  |  |  | 0.9789 | response |
| aged_drift: change of the gain at 20 kHz after ten years of modelled ageing, transistors | <= 0.15 dB |  | 5.624e-05 |  |  | 0.1499 | ageing |
| aged_drift_stretch: stretch: aged drift within 0.05 dB | <= 0.05 dB (stretch) |  | 5.624e-05 |  |  | 0.04994 | ageing |
| pm_ota1_p1: first OTA, differential loop, phase-1 feedback network | >= 60 deg | 103 | 101.1 | 102.1 | 100.6 | 40.62 | stability |
| pm_ota1_p2: first OTA, differential loop, phase-2 feedback network | >= 60 deg | 109.9 | 120.9 | 115.6 | 102 | 42.02 | stability |
| pm_ota2_p1: second OTA, differential loop, phase-1 feedback network, with the ADC load as that phase connects it | >= 60 deg | 104.5 | 103.3 | 104.1 | 101.7 | 41.66 | stability |
| pm_ota2_p2: second OTA, differential loop, phase-2 feedback network, with the ADC load as that phase connects it | >= 60 deg | 106.9 | 117 | 111.8 | 100.6 | 40.58 | stability |
| pm_cm1: first OTA, common-mode feedback loop, worse of the two phases | >= 60 deg | 101.3 | 108.5 | 104.7 | 96.85 | 36.85 | stability |
| pm_cm2: second OTA, common-mode feedback loop, worse of the two phases | >= 60 deg | 100.2 | 106.1 | 103 | 96.65 | 36.65 | stability |
| startup: with a 0.1 V differential DC input, from the end of a 10 us supply ramp to both outputs settled: common mode within 50 mV of VCM, differential within 5 mV of its final value | <= 50 us | 18.19 | 18.41 | 19.77 | 17.55 | 30.23 | startup |
| model_gain_20k: the model's gain at 20 kHz against the transistors' at the same corner | <= 0.2 dB | 0.0186 | 0.0139 | 0.0194 | 0.0203 | 0.1797 | model, **model** |
| startup_final: differential output at the end of the start-up record, within 5 mV of the 0.1 V input times the nominal DC gain (+1) | >= 0.095 and <= 0.105 V | 0.09988 | 0.09978 | 0.09993 | 0.0999 | 0.00478 | startup |
| startup_tt: start-up at tt, as the row startup: the planted fault input_crossed is judged on it | <= 50 us | 18.19 |  |  |  | 31.81 | startup |
| pm_cm1_tt: first OTA's common-mode loop at tt, as the row pm_cm1: the planted fault cmfb_open is judged on it | >= 60 deg | 101.3 |  |  |  | 41.35 | stability |
| pm_cm2_tt: second OTA's common-mode loop at tt, as the row pm_cm2: the planted fault cmfb_open_ota2 is judged on it | >= 60 deg | 100.2 |  |  |  | 40.25 | stability |
| clk_gap: clock generator: smallest non-overlap between conducting pairs of opposite phases (p1d off to p2 on, p2d off to p1 on), at the gates of both TG devices | >= 5 ns | 9.582 | 15.12 | 8.573 | 6.343 | 1.343 | clkgen, clock generator alone, schematic |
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

## Error budget

The model splits each gain figure into the share of each source, in dB at each corner. Compare their sum
with the transistors and with the row's limit. Capacitor mismatch is the kit's cap_cmim law on the unit
plate, as a 3-sigma spread of both half circuits, and it is not in the sum. The row "transistors - model"
is what the model leaves out: charge injection and clock feedthrough at the clock edges, and the
switches' resistance in each transfer. The model's own row, model_gain_20k, holds it within 0.2 dB at
20 kHz.

**DC gain** (row dc_gain: 0 +- 0.2 dB), dB

| source | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| H(z) of the plate counts | 4.8e-10 | 4.8e-10 | 4.8e-10 | 4.8e-10 |
| prefilter | -6.9e-12 | -9.9e-12 | -9.5e-12 | -4.7e-12 |
| input loading | -0.0348 | -0.0417 | -0.0408 | -0.0289 |
| finite OTA gain | -0.0034 | -0.0037 | -0.0039 | -0.0035 |
| OTA settling | 0 | 0 | 0 | 0 |
| model (sum) | -0.0383 | -0.0454 | -0.0447 | -0.0324 |
| capacitor mismatch, 3 sigma (+-) | 0.0101 | 0.0101 | 0.0101 | 0.0101 |
| transistors (response bench) | -0.0216 | -0.0314 | -0.0297 | -0.0148 |
| transistors - model: the clock edges and what the model leaves out | 0.0167 | 0.0140 | 0.0150 | 0.0176 |

**gain at 20 kHz, less the Butterworth -3.01 dB** (row gain_20k: -3.0 +- 0.5 dB), dB

| source | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| H(z) of the plate counts | 0.0250 | 0.0250 | 0.0250 | 0.0250 |
| prefilter | -0.0028 | -0.0040 | -0.0038 | -0.0019 |
| input loading | -0.0348 | -0.0417 | -0.0408 | -0.0289 |
| finite OTA gain | -0.0034 | -0.0037 | -0.0039 | -0.0035 |
| OTA settling | 0 | 0 | 0 | 0 |
| model (sum) | -0.0160 | -0.0243 | -0.0235 | -0.0093 |
| capacitor mismatch, 3 sigma (+-) | 0.0126 | 0.0126 | 0.0126 | 0.0126 |
| transistors (response bench) | 0.0030 | -0.0097 | -0.0027 | 0.0116 |
| transistors - model: the clock edges and what the model leaves out | 0.0190 | 0.0146 | 0.0208 | 0.0209 |
| ageing, ten years (ageing bench; ss_hot only) |  | 0.000056 |  |  |

**gain at 100 kHz** (row stopband: at most -25 dB), dB

| source | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| H(z) of the plate counts | -27.8234 | -27.8234 | -27.8234 | -27.8234 |
| prefilter | -0.0684 | -0.0977 | -0.0939 | -0.0472 |
| input loading | -0.0348 | -0.0417 | -0.0408 | -0.0289 |
| finite OTA gain | -0.0034 | -0.0037 | -0.0039 | -0.0035 |
| OTA settling | 0 | 0 | 0 | 0 |
| model (sum) | -27.9301 | -27.9665 | -27.9620 | -27.9030 |
| capacitor mismatch, 3 sigma (+-) | 0.0110 | 0.0110 | 0.0110 | 0.0110 |
| transistors (response bench) | -27.9123 | -27.9529 | -27.9425 | -27.8837 |
| transistors - model: the clock edges and what the model leaves out | 0.0178 | 0.0136 | 0.0195 | 0.0193 |

### Noise

These figures are model. They are an estimate from `.noise` on the filter frozen in each phase, since
ngspice has no periodic noise analysis. The ADC's own sampling noise belongs to the ADC and is left out.

| part, uV rms 10 Hz - 100 kHz | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| sampled into OTA1 (C1, C6: switches, source, OTA1 coherently) | 43.8 | 48.1 | 36.8 | 40.8 |
| sampled into OTA2 (C5, C4: switches, OTA2 coherently, OTA1's output) | 49.1 | 54.2 | 41.4 | 45.4 |
| OTA2's output as the ADC samples it, less what C6 takes back | 30.3 | 32.1 | 25.1 | 29.0 |
| OTA1's 1/f noise (a slow offset, twice at the output) | 33.9 | 42.6 | 30.7 | 27.7 |
| OTA2's 1/f noise (corrected by the loop at low frequencies) | 17.1 | 21.4 | 15.4 | 13.9 |
| total (limit 150 uV) | 81.8 | 92.5 | 69.8 | 74.3 |
| OTA input-referred white noise, nV/rtHz | 5.11 | 7.28 | 3.57 | 3.83 |
| OTA 1/f corner, kHz | 1391 | 1082 | 2333 | 1645 |

![output noise density](plots/noise_density.png)

### Supply rejection

The transistors read a 100 mV 10 kHz tone on VDD, with the input at VCM, for two fixed mismatch seeds at
each corner (row psrr, at least 45 dB; stretch 60 dB). The supply reaches the differential output only
through mismatch. Beside each run stands the model's supply coupling (beglif.model.supply_rejection_db).
Two OTAs with the bias block at the same corner and seed (benches/ota_supply.sp) give each OTA's supply
error at its input, which reaches the output as that OTA's offset does. Whether a seed draws the same
values for that deck's OTAs as for the filter's is not checked. The model leaves out the capacitors'
mismatch against VCM's ripple and the clock edges' supply dependence. Where the model reads far more
rejection than the transistors, a path it leaves out sets the figure (`supply_model` in signoff/pending).

| corner, seed | transistors (psrr bench), dB | model, dB | OTA1, OTA2 supply error at the input, uV/V |
|---|---|---|---|
| tt, 1 | 54.4 | 77.0 | 70, 18 |
| tt, 2 | 59.7 | 60.1 | 318, 463 |
| ss_hot, 1 | 54.1 | 79.9 | 50, 11 |
| ss_hot, 2 | 59.8 | 59.8 | 333, 479 |
| ss_cold, 1 | 53.9 | 78.7 | 57, 21 |
| ss_cold, 2 | 59.5 | 59.5 | 342, 499 |
| ff_cold, 1 | 54.6 | 76.5 | 74, 20 |
| ff_cold, 2 | 59.9 | 60.4 | 308, 451 |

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
| input at 980 kHz, output at its 20 kHz alias | -7.0 | -8.1 | -7.9 | -6.1 |
| input at 999 kHz, output at its 1 kHz alias | -4.2 | -5.2 | -5.1 | -3.2 |

## Ageing

Row aged_drift (ageing bench, ss_hot) compares the gain at 20 kHz after ten years of modelled ageing
with its fresh value, on transistors with the OTA extracted. The ageing law is a power law in time with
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
