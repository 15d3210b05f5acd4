* Beglif bench harness: what surrounds the IP on the chip, for every top-level bench. Hand-written.
* Not part of the IP. Included by the benches through $ROOT.
*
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
