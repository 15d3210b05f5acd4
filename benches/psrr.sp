* Beglif psrr: 100 mV peak 10 kHz on VDD, input at VCM; differential supply rejection, transistors
* Record: 135 clock cycles; the ripple starts at 0.5 us. One window of one whole ripple period (100 samples)
* from 35 us, 2.5 time constants (11.5 us) of the filter's pole pair after the start-up, read from the ADC's
* 2 pF load at the end of phs; post script psrr.py fits the ripple's tone, the offset and its drift beside
* that pair's ringing, which carries the settling of a mismatch sample's offset. The ADC has its own supply.
* psrr_cm.raw keeps the supply, VCM and each OTA's pins, whose common-mode ripple the model's supply coupling
* takes.
.include $ROOT/spice/biquad.spice
.include $ROOT/spice/beglif.spice
.lib $ROOT/benches/harness.spice cells
* start from rest: every supply and bias ramps from 0 in 0.5 us (uic: no operating point is computed); the
* mismatch runs stalled in the sub-threshold range of a 2 us ramp at ff_cold (doc/failures.md)
VRAMP ramp 0 PWL(0 0 0.5u 1)
.lib $ROOT/benches/harness.spice supplies
* the IP's supply carries the ripple; the ADC, the clock's logic and the input common mode stay quiet
BVDD vdd 0 V = {vdd} * v(ramp) + (time > 0.5u ? 0.1*sin(2*pi*10e3*(time-0.5u)) : 0)
BCMIN cm 0 V = {vdd/2} * v(ramp)
RSP cm vinp 1k
RSN cm vinn 1k
.lib $ROOT/benches/harness.spice clock
.lib $ROOT/benches/harness.spice logic
.lib $ROOT/benches/harness.spice chip
.lib $ROOT/benches/harness.spice adc
.option method=gear reltol=1e-4 rshunt=1e10 cshunt=1e-15
* the record's end (make psrr-window runs it to 255 us)
.param tstop=135u
.control
set num_threads=1
save v(adcp) v(adcn) v(phs) v(vdd) v(xdut.vcm) v(voutp) v(voutn)
save v(xdut.xbq.s1p) v(xdut.xbq.s1n) v(xdut.xbq.v1p) v(xdut.xbq.v1n) v(xdut.xbq.s2p) v(xdut.xbq.s2n)
* the filter's state late in phase 1 and late in phase 2 of the cycle at the ripple's zero crossing (50.5 us),
* each node's voltage written by wrnodev, for the model's frozen phases (psrr.py, FREEZE_P1 and FREEZE_P2)
stop when time > 49.97u
tran 5n {tstop} 0 10n uic
wrnodev state_p1.ic
delete all
stop when time > 50.47u
resume
wrnodev state_p2.ic
delete all
resume
wrdata psrr.dat v(adcp) v(adcn) v(phs)
write psrr_cm.raw
.endc
.end
