* Transmission gate

.subckt tgate a b en enb vdd vss
* NMOS switch. 2.5 um keeps Ron under 2 kOhm over VCM +- 0.5 V at ss, 3.0 V, 125 C, where mobility
* is lowest. No wider, to keep charge injection and the clock load small.
Xn a en b vss sg13_hv_nmos w=2.5u l=0.45u

* Make the PMOS 3x the NMOS width. Near 1.9 V at ss, 3.0 V, -40 C the NMOS is almost off by
* body effect, and the PMOS carries the current. Minimum length, for the least gate charge.
Xp a enb b vdd sg13_hv_pmos w=7.5u l=0.4u
.ends tgate
