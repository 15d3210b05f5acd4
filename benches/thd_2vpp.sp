* Beglif thd_2vpp: 2 Vpp differential 10 kHz tone, THD, gain at 10 kHz and swing per side, whole circuit on transistors
* The thd deck with the tone doubled and the outputs saved; keep the rest as thd.sp has it (tests/test_thd_2vpp.py).
* Record: 220 clock cycles; the tone starts at 0.5 us; 120 us to settle, then one 10 kHz period
* (100 samples) from the ADC's 2 pF load at the end of phs (post script thd_2vpp.py).
.include $ROOT/spice/biquad.spice
.include $ROOT/spice/beglif.spice
.include $ROOT/benches/harness.spice
* start from rest: every supply and bias ramps from 0 in 2 us (uic: no operating point is computed)
VRAMP ramp 0 PWL(0 0 2u 1)
BVDD vdd 0 V = {vdd} * v(ramp)
BVDDA vdda 0 V = {vdd} * v(ramp)
BVREF vref 0 V = {vdd/2} * v(ramp)
BSIG sig 0 V = time > 0.5u ? 1.0*sin(2*pi*10e3*(time-0.5u)) : 0
ESIGP sp cm sig 0 0.5
ESIGN sn cm sig 0 -0.5
BCMIN cm 0 V = {vdd/2} * v(ramp)
RSP sp vinp 1k
RSN sn vinn 1k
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
save v(adcp) v(adcn) v(phs) v(xdut.xbq.v1p) v(xdut.xbq.v1n) v(xdut.vcm) v(voutp) v(voutn)
tran 5n 220u 0 10n uic
wrdata thd_2vpp.dat v(adcp) v(adcn) v(phs) v(xdut.xbq.v1p) v(xdut.xbq.v1n) v(xdut.vcm) v(voutp) v(voutn)
.endc
.end
