* Beglif4 psrr: 100 mV peak 10 kHz on VDD, input at VCM; differential supply rejection of the cascade, transistors
* Record: 150 clock cycles; the ripple starts at 0.5 us. One whole ripple period (100 samples) from 50 us, 2.5
* time constants (21 us) of the slowest pole pair, from the ADC's 2 pF load at the end of phs; post script
* psrr4.py fits the ripple's tone, the offset and its drift beside both stages' pole pairs. The ADC has its own
* supply.
.include $ROOT/spice/biquad4a.spice
.include $ROOT/spice/biquad4b.spice
.include $ROOT/spice/beglif4.spice
.lib $ROOT/benches/harness.spice cells
* start from rest in 0.5 us, as benches/psrr.sp: mismatch runs stall in a 2 us ramp at ff_cold
VRAMP ramp 0 PWL(0 0 0.5u 1)
.lib $ROOT/benches/harness.spice supplies
* the IP's supply carries the ripple; the ADC, the clock's logic and the input common mode stay quiet
BVDD vdd 0 V = {vdd} * v(ramp) + (time > 0.5u ? 0.1*sin(2*pi*10e3*(time-0.5u)) : 0)
BCMIN cm 0 V = {vdd/2} * v(ramp)
RSP cm vinp 1k
RSN cm vinn 1k
.lib $ROOT/benches/harness.spice clock
.lib $ROOT/benches/harness.spice logic
.lib $ROOT/benches/harness.spice chip4
.lib $ROOT/benches/harness.spice adc
.option method=gear reltol=1e-4 rshunt=1e10 cshunt=1e-15
.control
set num_threads=1
save v(adcp) v(adcn) v(phs)
tran 5n 150u 0 10n uic
wrdata psrr4.dat v(adcp) v(adcn) v(phs)
.endc
.end
