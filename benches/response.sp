* Beglif response: DC gain from two DC levels, gain at 20 kHz and 100 kHz, power, whole circuit on transistors
* Record (117 clock cycles): a 20 kHz + 100 kHz two-tone of 0.25 V peak each from 2.2 us, on a differential DC
* level of +0.25 V to 65 us and -0.25 V after it. Two windows of 40 samples, from 25 us and from 12 us after
* the DC step, each at least 2.5 time constants (11.5 us) of the filter's pole pair after the start-up or
* the step; post script response.py fits the DC level and both tones beside that pair's ringing. Figures
* from the ADC's 2 pF load at the end of phs.
.include $ROOT/spice/biquad.spice
.include $ROOT/spice/beglif.spice
.lib $ROOT/benches/harness.spice cells
* start from rest: every supply and bias ramps from 0 in 2 us (uic: no operating point is computed)
VRAMP ramp 0 PWL(0 0 2u 1)
BVDD vdds 0 V = {vdd} * v(ramp)
VIDD vdds vdd 0                     $ ammeter: the IP's supply current
.lib $ROOT/benches/harness.spice supplies
* input: differential signal through the front end's 1 kOhm per side, common mode at VDD/2
VSIGDC sigdc 0 PWL(0 0.25 65u 0.25 65.2u -0.25)
BSIGAC sigac 0 V = time > 2.2u ? 0.25*sin(2*pi*20e3*(time-2.2u)) + 0.25*sin(2*pi*100e3*(time-2.2u)) : 0
ESIGP sp cm sigdc 0 0.5
ESIGQ spx sp sigac 0 0.5
ESIGN sn cm sigdc 0 -0.5
ESIGR snx sn sigac 0 -0.5
BCMIN cm 0 V = {vdd/2} * v(ramp)
RSP spx vinp 1k
RSN snx vinn 1k
.lib $ROOT/benches/harness.spice clock
.lib $ROOT/benches/harness.spice logic
.lib $ROOT/benches/harness.spice chip
.lib $ROOT/benches/harness.spice adc
.option method=gear reltol=1e-4 rshunt=1e10 cshunt=1e-15
.control
set num_threads=1
save v(adcp) v(adcn) v(phs) v(sigdc) v(sigac) i(vidd) v(vdd) v(xdut.xbq.v1p) v(xdut.xbq.v1n)
tran 5n 117u 0 10n uic
wrdata response.dat v(adcp) v(adcn) v(phs) i(vidd) v(vdd)
.endc
.end
