* Beglif thd: differential 10 kHz tone, 1 Vpp (amp=0.5), THD and gain at 10 kHz, whole circuit on transistors
* Record: 135 clock cycles; the tone starts at 0.5 us. One 10 kHz period (100 samples) from 35 us, 2.5 time
* constants (11.5 us) of the filter's pole pair after the start, from the ADC's 2 pF load at the end of phs;
* post script thd.py fits the tone and its harmonics beside that pair's ringing. Also V1's and the output's
* swing per side. The 2 Vpp headroom record (benches/records.toml, bench thd_2vpp) runs it with amp=1.
.param amp=0.5
.include $ROOT/spice/biquad.spice
.include $ROOT/spice/beglif.spice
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
.lib $ROOT/benches/harness.spice chip
.lib $ROOT/benches/harness.spice adc
.option method=gear reltol=1e-4 rshunt=1e10 cshunt=1e-15
.control
set num_threads=1
save v(adcp) v(adcn) v(phs) v(xdut.xbq.v1p) v(xdut.xbq.v1n) v(xdut.vcm) v(voutp) v(voutn)
tran 5n 135u 0 10n uic
wrdata thd.dat v(adcp) v(adcn) v(phs) v(xdut.xbq.v1p) v(xdut.xbq.v1n) v(xdut.vcm) v(voutp) v(voutn)
.endc
.end
