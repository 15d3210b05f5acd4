* Beglif4 tone: a 0.25 V peak differential tone at freq, its gain, whole cascade on transistors
* Record: 100 clock cycles from rest; the tone starts at 2.2 us. One window of 50 samples from 50 us, 2.5 time
* constants (21 us) of the slowest pole pair; post script tone4.py fits the tone and the offset beside both
* stages' pole pairs, from the ADC's 2 pF load at the end of phs.
.param freq=20e3
.include $ROOT/spice/biquad4a.spice
.include $ROOT/spice/biquad4b.spice
.include $ROOT/spice/beglif4.spice
.lib $ROOT/benches/harness.spice cells
* start from rest: every supply and bias ramps from 0 in 2 us (uic: no operating point is computed)
VRAMP ramp 0 PWL(0 0 2u 1)
BVDD vdd 0 V = {vdd} * v(ramp)
.lib $ROOT/benches/harness.spice supplies
* input: 0.25 V peak differential through the front end's 1 kOhm per side, common mode at VDD/2
BSIG sig 0 V = time > 2.2u ? 0.25*sin(2*pi*{freq}*(time-2.2u)) : 0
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
save v(adcp) v(adcn) v(phs)
tran 5n 100u 0 10n uic
wrdata tone4.dat v(adcp) v(adcn) v(phs)
.endc
.end
