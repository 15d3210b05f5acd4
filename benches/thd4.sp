* Beglif4 thd: differential 10 kHz tone, 1 Vpp (amp=0.5), THD and gain at 10 kHz, whole cascade on transistors
* Record: 150 clock cycles; the tone starts at 0.5 us. One 10 kHz period (100 samples) from 50 us, 2.5 time
* constants (21 us) of the slowest pole pair, from the ADC's 2 pF load at the end of phs; post script thd4.py
* fits the tone and its harmonics beside both stages' pole pairs. Also each integrator's swing per side.
.param amp=0.5
.include $ROOT/spice/biquad4a.spice
.include $ROOT/spice/biquad4b.spice
.include $ROOT/spice/beglif4.spice
.lib $ROOT/benches/harness.spice cells
* start from rest: every supply and bias ramps from 0 in 2 us (uic: no operating point is computed)
VRAMP ramp 0 PWL(0 0 2u 1)
BVDD vdd 0 V = {vdd} * v(ramp)
.lib $ROOT/benches/harness.spice supplies
* input: peak differential amp through the front end's 1 kOhm per side, common mode at VDD/2
BSIG sig 0 V = time > 0.5u ? {amp}*sin(2*pi*10e3*(time-0.5u)) : 0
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
save v(adcp) v(adcn) v(phs) v(xdut.vcm) v(xdut.xbqa.v1p) v(xdut.xbqa.v1n) v(xdut.ap) v(xdut.an)
save v(xdut.xbqb.v1p) v(xdut.xbqb.v1n) v(voutp) v(voutn)
tran 5n 150u 0 10n uic
wrdata thd4.dat v(adcp) v(adcn) v(phs) v(xdut.vcm) v(xdut.xbqa.v1p) v(xdut.xbqa.v1n) v(xdut.ap) v(xdut.an) v(xdut.xbqb.v1p) v(xdut.xbqb.v1n) v(voutp) v(voutn)
.endc
.end
