* Beglif startup: 10 us supply ramp with a 0.1 V differential DC input; settling of both outputs
* The supply, iref and the input common mode ramp together from 0 (the front end shares the supply); the
* record runs 55 clock cycles past the ramp, 5 past the 50 us row, so a run that never settles fails it.
* Post script startup.py reads the ADC's samples at the end of phs.
.include $ROOT/spice/biquad.spice
.include $ROOT/spice/beglif.spice
.lib $ROOT/benches/harness.spice cells
VDD vdd 0 PWL(0 0 10u {vdd})
VDDA vdda 0 {vdd}
VREF vref 0 {vdd/2}
ECM cm 0 vdd 0 0.5
VDIFP sp cm 0.05
VDIFN cm sn 0.05
RSP sp vinp 1k
RSN sn vinn 1k
* the clock's logic supply ramps with VDD too
VCLKN clkn 0 PULSE(0 1 0.5u 2n 2n 498n 1u)
BCLK clks 0 V = v(vdd) * v(clkn)
BVDDD vddd 0 V = v(vdd)
* iref ramps with VDD: 10 uA at full supply
BIREF iref 0 I = 10u * min(1, max(0, v(vdd) / {vdd}))
.lib $ROOT/benches/harness.spice chip
.lib $ROOT/benches/harness.spice adc
.option method=gear reltol=1e-4 rshunt=1e10 cshunt=1e-15
.control
set num_threads=1
save v(adcp) v(adcn) v(phs)
tran 5n 65u 0 10n uic
wrdata startup.dat v(adcp) v(adcn) v(phs)
.endc
.end
