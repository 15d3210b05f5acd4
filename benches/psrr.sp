* Beglif psrr: 100 mV peak 10 kHz on VDD, input at VCM; differential supply rejection, transistors
* Record: 85 clock cycles; the ripple starts at 0.5 us. One window of 50 samples from 35 us, 2.5 time
* constants (11.5 us) of the filter's pole pair after the start-up, read from the ADC's 2 pF load at the end
* of phs; post script psrr.py fits the ripple's tone and the offset beside that pair's ringing, which carries
* the settling of a mismatch sample's offset. The ADC has its own supply.
.include $ROOT/spice/biquad.spice
.include $ROOT/spice/beglif.spice
.include $ROOT/benches/harness.spice
* start from rest: every supply and bias ramps from 0 in 0.5 us (uic: no operating point is computed); the
* mismatch runs stalled in the sub-threshold range of a 2 us ramp at ff_cold (doc/failures.md)
VRAMP ramp 0 PWL(0 0 0.5u 1)
BVDDA vdda 0 V = {vdd} * v(ramp)
BVREF vref 0 V = {vdd/2} * v(ramp)
* the IP's supply carries the ripple; the ADC, the clock's logic and the input common mode stay quiet
BVDD vdd 0 V = {vdd} * v(ramp) + (time > 0.5u ? 0.1*sin(2*pi*10e3*(time-0.5u)) : 0)
BCMIN cm 0 V = {vdd/2} * v(ramp)
RSP cm vinp 1k
RSN cm vinn 1k
* clock: 0/VDD logic, 1 MHz, 2 ns edges, into the chip's clock buffer (clkdrv) on the digital supply vddd;
* iref sunk with 10 MOhm beside it; both ramp in
VCLKN clkn 0 PULSE(0 1 0.5u 2n 2n 498n 1u)
BCLK clks 0 V = {vdd} * v(ramp) * v(clkn)
BVDDD vddd 0 V = {vdd} * v(ramp)
XCLKDRV clks clk vddd 0 clkdrv
BIREF iref 0 I = 10u * v(ramp)
RIREF iref 0 10meg
XDUT vinp vinn voutp voutn clk phs iref vdd 0 beglif
XADCP voutp adcp phs vref vdda 0 adcload
XADCN voutn adcn phs vref vdda 0 adcload
.option method=gear reltol=1e-4 rshunt=1e10 cshunt=1e-15
.control
set num_threads=1
save v(adcp) v(adcn) v(phs)
tran 5n 85u 0 10n uic
wrdata psrr.dat v(adcp) v(adcn) v(phs)
.endc
.end
