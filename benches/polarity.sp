* Beglif polarity: a +0.1 V differential DC input; the output's DC level, non-inverting at gain 1
* Record: 35 clock cycles from rest. Post script polarity.py reads the ADC's samples at the end of phs from
* 20 us beside the ringing of the filter's pole pair.
.include $ROOT/spice/biquad.spice
.include $ROOT/spice/beglif.spice
.lib $ROOT/benches/harness.spice cells
* start from rest: every supply and bias ramps from 0 in 0.5 us (uic: no operating point is computed)
VRAMP ramp 0 PWL(0 0 0.5u 1)
.lib $ROOT/benches/harness.spice supplies
* a quiet supply; +-50 mV a side about VCM, through the front end's 1 kOhm a side
BVDD vdd 0 V = {vdd} * v(ramp)
BCMIN cm 0 V = {vdd/2} * v(ramp)
VSP sp cm dc 0.05
VSN sn cm dc -0.05
RSP sp vinp 1k
RSN sn vinn 1k
.lib $ROOT/benches/harness.spice clock
.lib $ROOT/benches/harness.spice logic
.lib $ROOT/benches/harness.spice chip
.lib $ROOT/benches/harness.spice adc
.option method=gear reltol=1e-4 rshunt=1e10 cshunt=1e-15
.control
set num_threads=1
save v(adcp) v(adcn) v(phs)
tran 5n 35u 0 10n uic
wrdata polarity.dat v(adcp) v(adcn) v(phs)
.endc
.end
