* Beglif bench harness: what surrounds the IP on the chip, for every top-level bench. Hand-written.
* Not part of the IP. Take it by part, `.lib $ROOT/benches/harness.spice PART` (an .include of the whole
* file fails): cells, supplies, clock, logic, chip (chip4 for the cascade), adc, in that order among the
* deck's own lines. The deck brings its ramp (node ramp, 0 to 1), the IP's supply (vdd), the input common mode (cm) and its input
* through the front end's 1 kOhm per side, and its own clock and logic supply where it does not take them.
* Keep the voltage sources (V, and B with V =) of the parts and the deck in this order: another order
* changes the transient's time steps.

.lib cells
* adcload: the ADC's sampling input on one side: a tgate closed while phs is high onto a 2 pF cap_cmim,
* which a second tgate resets to the ADC's own reference (vref) while phs is low. phsb comes from an
* inverter of the ADC's own supply (vdda), so the ADC draws nothing from the IP's supply.
.subckt adcload in cap phs vref vdda vss
XINV1 phsb phs vss vss sg13_hv_nmos w=1u l=0.45u     $ ADC-side inverter for the complement of phs
XINV2 phsb phs vdda vdda sg13_hv_pmos w=2u l=0.4u
XSW  in cap phs phsb vdda vss tgate                  $ sampling switch, closed during phs
XRST vref cap phsb phs vdda vss tgate                $ reset to the ADC reference outside phs
XCS  cap vss cap_cmim w=36.5u l=36.5u                $ 2.0 pF sampling capacitor (top plate on the sampled node)
.ends adcload
*
* clkdrv: the chip's clock buffer ahead of the clk pin, on the digital supply (vddd): two kit inverters and
* 20 fF of pin wiring, so the clock reaches the IP with a real edge from a real driver. The second inverter
* (2 um / 5 um) drives the clock generator's input buffer and the wiring in about 0.3 ns at tt.
.subckt clkdrv in out vddd vss
XN1 inb in vss vss sg13_hv_nmos w=1u l=0.45u
XP1 inb in vddd vddd sg13_hv_pmos w=2.5u l=0.4u
XN2 out inb vss vss sg13_hv_nmos w=2u l=0.45u
XP2 out inb vddd vddd sg13_hv_pmos w=5u l=0.4u
CW out vss 20f
.ends clkdrv
.endl cells

.lib supplies
* the ADC's own supply and reference, from rest with the deck's ramp
BVDDA vdda 0 V = {vdd} * v(ramp)
BVREF vref 0 V = {vdd/2} * v(ramp)
.endl supplies

.lib clock
* clock: 0/VDD logic, 1 MHz, 2 ns edges, ramped in with the deck's ramp
VCLKN clkn 0 PULSE(0 1 0.5u 2n 2n 498n 1u)
BCLK clks 0 V = {vdd} * v(ramp) * v(clkn)
.endl clock

.lib logic
* the clock buffer's digital supply (vddd) and iref, ramped in with the deck's ramp
BVDDD vddd 0 V = {vdd} * v(ramp)
BIREF iref 0 I = 10u * v(ramp)
.endl logic

.lib chip
* the clock (clks) through the chip's clock buffer on vddd; iref sunk with 10 MOhm beside it; the IP
XCLKDRV clks clk vddd 0 clkdrv
RIREF iref 0 10meg
XDUT vinp vinn voutp voutn clk phs iref vdd 0 beglif
.endl chip

.lib chip4
* as chip, with the fourth-order cascade beglif4 (the same ports) as the IP
XCLKDRV clks clk vddd 0 clkdrv
RIREF iref 0 10meg
XDUT vinp vinn voutp voutn clk phs iref vdd 0 beglif4
.endl chip4

.lib adc
* the ADC's two sampling inputs, on its own supply and reference
XADCP voutp adcp phs vref vdda 0 adcload
XADCN voutn adcn phs vref vdda 0 adcload
.endl adc
