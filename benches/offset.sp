* Beglif offset: input at VCM from a quiet source; differential output offset and each OTA's input offset
* Record: 50 clock cycles from rest. Post script offset.py reads the ADC's samples at the end of phs and the
* summing nodes at the end of each OTA's integrating phase, from 25 us beside the ringing of the filter's
* pole pair.
.include $ROOT/spice/biquad.spice
.include $ROOT/spice/beglif.spice
.lib $ROOT/benches/harness.spice cells
* start from rest: every supply and bias ramps from 0 in 0.5 us (uic: no operating point is computed)
VRAMP ramp 0 PWL(0 0 0.5u 1)
.lib $ROOT/benches/harness.spice supplies
* a quiet supply; the input common mode at VCM, through the front end's 1 kOhm a side
BVDD vdd 0 V = {vdd} * v(ramp)
BCMIN cm 0 V = {vdd/2} * v(ramp)
RSP cm vinp 1k
RSN cm vinn 1k
.lib $ROOT/benches/harness.spice clock
.lib $ROOT/benches/harness.spice logic
.lib $ROOT/benches/harness.spice chip
.lib $ROOT/benches/harness.spice adc
.option method=gear reltol=1e-4 rshunt=1e10 cshunt=1e-15
.control
set num_threads=1
save v(adcp) v(adcn) v(phs) v(xdut.xbq.s1p) v(xdut.xbq.s1n) v(xdut.xbq.s2p) v(xdut.xbq.s2n)
tran 5n 50u 0 10n uic
wrdata offset.dat v(adcp) v(adcn) v(phs) v(xdut.xbq.s1p) v(xdut.xbq.s1n) v(xdut.xbq.s2p) v(xdut.xbq.s2n)
.endc
.end
