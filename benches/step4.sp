* Beglif4 step: a differential DC level from rest; its settled output, the start-up and power, transistors
* Record: 105 clock cycles from rest with a differential DC input of {level} V. benches/step4.py runs it at
* +0.25 V and -0.25 V side by side and reads each from the ADC's samples at the end of phs from 50 us, 2.5
* time constants (21 us) of the slowest pole pair, beside both stages' pole pairs.
.param level=0.25
.include $ROOT/spice/biquad4a.spice
.include $ROOT/spice/biquad4b.spice
.include $ROOT/spice/beglif4.spice
.lib $ROOT/benches/harness.spice cells
* start from rest: every supply and bias ramps from 0 in 2 us (uic: no operating point is computed)
VRAMP ramp 0 PWL(0 0 2u 1)
BVDD vdds 0 V = {vdd} * v(ramp)
VIDD vdds vdd 0                     $ ammeter: the IP's supply current
.lib $ROOT/benches/harness.spice supplies
* input: the DC level through the front end's 1 kOhm per side, common mode at VDD/2
VSIG sig 0 dc {level}
ESIGP sp cm sig 0 0.5
ESIGN sn cm sig 0 -0.5
BCMIN cm 0 V = {vdd/2} * v(ramp)
RSP sp vinp 1k
RSN sn vinn 1k
.lib $ROOT/benches/harness.spice clock
.lib $ROOT/benches/harness.spice logic
.lib $ROOT/benches/harness.spice chip4
.lib $ROOT/benches/harness.spice adc
.option method=gear reltol=1e-4 rshunt=1e10 cshunt=1e-15
.control
set num_threads=1
save v(adcp) v(adcn) v(phs) i(vidd) v(vdd)
tran 5n 105u 0 10n uic
wrdata step4.dat v(adcp) v(adcn) v(phs) i(vidd) v(vdd)
.endc
.end
