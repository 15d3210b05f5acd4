* Prefilter: anti-alias RC

.subckt prefilter inp inn outp outn vss
* 3.0 kOhm rppd a leg at typ (260 Ohm/sq). With the 1 kOhm source, Rs + Rpre stays under 5 kOhm at
* every res corner, so the 1 pF K1 branch loads the DC gain by at most R*fs*C = 0.5 %. 1 um wide keeps
* the +-10 % corner spread dominant over edge variation.
XRP inp outp vss rppd w=1u l=11.4u b=0
XRN inn outn vss rppd w=1u l=11.4u b=0
* Cdiff 24 pF across the outputs sets the differential pole, with C = 2 Cdiff + Cgnd = 50 pF a side at
* cap_typ (calc). The pole is 796 kHz at typ, (1k + 3.0k) * 50 pF; 956 kHz at bcs, (1k + 2.7k) * 45 pF;
* 673 kHz at wcs, (1k + 3.3k) * 55 pF. All lie inside the 300 kHz to 1 MHz budget, with at most
* 0.003 dB droop at 20 kHz. The 50 pF a side holds the 1 pF branch's charge-sharing step to 2 % of the
* signal, recovered within the phase (tau = 4.3 kOhm * 51 pF = 0.22 us at wcs, 0.47 us available).
* Ten 40 um plates of 2.41 pF, half with the top plate on each side, so that the bottom-plate
* parasitic loads both legs alike.
XCD1  outp outn cap_cmim w=40u l=40u
XCD2  outp outn cap_cmim w=40u l=40u
XCD3  outp outn cap_cmim w=40u l=40u
XCD4  outp outn cap_cmim w=40u l=40u
XCD5  outp outn cap_cmim w=40u l=40u
XCD6  outn outp cap_cmim w=40u l=40u
XCD7  outn outp cap_cmim w=40u l=40u
XCD8  outn outp cap_cmim w=40u l=40u
XCD9  outn outp cap_cmim w=40u l=40u
XCD10 outn outp cap_cmim w=40u l=40u
* Common-mode pole, 2.0 pF a side, bottom plate on vss
XCGP outp vss cap_cmim w=36.5u l=36.5u
XCGN outn vss cap_cmim w=36.5u l=36.5u
* Estimated wire loads, 30 fF on each output run to the biquad
CWP outp vss 30f
CWN outn vss 30f
.ends prefilter
