* Biquad: Fleischer-Laker, fully differential

.subckt biquad inp inn outp outn p1 p1b p1d p1db p2 p2b p2d p2db vcm vbp vbpc vbnc vbn vcmfb vdd vss

* ---- OTAs, on the summing nodes s1p/s1n and s2p/s2n. OTA2's outputs are crossed onto the ports
* (its outp drives port outn), so the filter is non-inverting.
XOTA1 s1p s1n v1p v1n p1 p1b p2 p2b vcm vcmfb vbp vbpc vbnc vbn vdd vss ota
XOTA2 s2p s2n outn outp p1 p1b p2 p2b vcm vcmfb vbp vbpc vbnc vbn vdd vss ota

* ---- integrating capacitors, CA = 45 Cu across OTA1, CB = 21 Cu across OTA2: top plate on the summing
* node, bottom plate on the driven output
XCAP s1n v1p bq_cu45
XCAN s1p v1n bq_cu45
XCBP s2n outn bq_cu21
XCBN s2p outp bq_cu21

* Each switched branch is 4 Cu: K1 = K6 = 4/45, K4 = K5 = 4/21. Bottom-plate sampling: the OTA-side
* (top) plate switches on p1/p2, which open first, and the driven (bottom) plate, with the larger
* parasitic, on the delayed p1d/p2d. So charge injection does not depend on the signal.

* ---- K1: input branch into OTA1 (samples the input on p1d, dumps on p2) ----
XC1P k1bp k1ap bq_cu4
XC1N k1bn k1an bq_cu4
XS1AP  inp k1ap p1d p1db vdd vss tgate    $ input side samples vin+
XS1AN  inn k1an p1d p1db vdd vss tgate
XS1CP  vcm k1ap p2d p2db vdd vss tgate    $ input side to VCM while dumping
XS1CN  vcm k1an p2d p2db vdd vss tgate
XS1BP  vcm k1bp p1 p1b vdd vss tgate      $ OTA side to VCM while sampling (opens first)
XS1BN  vcm k1bn p1 p1b vdd vss tgate
XS1GP  s1n k1bp p2 p2b vdd vss tgate      $ OTA side to the summing node while dumping
XS1GN  s1p k1bn p2 p2b vdd vss tgate

* ---- K6: feedback from the (crossed) output into OTA1, non-delayed, during phase 2; OTA1 integrates
* K1 and K6 in phase 2 and holds in phase 1 ----
XC6P k6bp k6ap bq_cu4
XC6N k6bn k6an bq_cu4
XS6AP  outp k6ap p2d p2db vdd vss tgate   $ half p takes OTA2's outn pin (port outp): +K6 in V1
XS6AN  outn k6an p2d p2db vdd vss tgate
XS6CP  vcm k6ap p1d p1db vdd vss tgate    $ reset on phase 1
XS6CN  vcm k6an p1d p1db vdd vss tgate
XS6GP  s1n k6bp p2 p2b vdd vss tgate
XS6GN  s1p k6bn p2 p2b vdd vss tgate
XS6BP  vcm k6bp p1 p1b vdd vss tgate
XS6BN  vcm k6bn p1 p1b vdd vss tgate

* ---- K5: from V1 into OTA2, non-delayed, inverting, during phase 1; OTA2 integrates K5 and K4 in
* phase 1 and holds in phase 2, while the ADC samples it (phs) ----
XC5P k5bp k5ap bq_cu4
XC5N k5bn k5an bq_cu4
XS5AP  v1p k5ap p1d p1db vdd vss tgate
XS5AN  v1n k5an p1d p1db vdd vss tgate
XS5CP  vcm k5ap p2d p2db vdd vss tgate
XS5CN  vcm k5an p2d p2db vdd vss tgate
XS5GP  s2n k5bp p1 p1b vdd vss tgate
XS5GN  s2p k5bn p1 p1b vdd vss tgate
XS5BP  vcm k5bp p2 p2b vdd vss tgate
XS5BN  vcm k5bn p2 p2b vdd vss tgate

* ---- K4: damping across OTA2 during phase 1, discharged on phase 2 ----
XC4P k4bp k4ap bq_cu4
XC4N k4bn k4an bq_cu4
XS4AP  outn k4ap p1d p1db vdd vss tgate   $ half p: OTA2's own outp pin (port outn)
XS4AN  outp k4an p1d p1db vdd vss tgate
XS4CP  vcm k4ap p2d p2db vdd vss tgate
XS4CN  vcm k4an p2d p2db vdd vss tgate
XS4GP  s2n k4bp p1 p1b vdd vss tgate
XS4GN  s2p k4bn p1 p1b vdd vss tgate
XS4BP  vcm k4bp p2 p2b vdd vss tgate
XS4BN  vcm k4bn p2 p2b vdd vss tgate

* ---- Estimated wire loads, 15 fF on each summing node (short runs)
CWS1P s1p vss 15f
CWS1N s1n vss 15f
CWS2P s2p vss 15f
CWS2N s2n vss 15f
* 60 fF on each OTA output, with the CA and CB bottom plates to substrate, about 0.8 fF a plate
CWV1P v1p vss 60f
CWV1N v1n vss 60f
CWOP outp vss 60f
CWON outn vss 60f
* 20 fF on each branch's driven side, its bottom plate and switch wiring
CWK1AP k1ap vss 20f
CWK1AN k1an vss 20f
CWK6AP k6ap vss 20f
CWK6AN k6an vss 20f
CWK5AP k5ap vss 20f
CWK5AN k5an vss 20f
CWK4AP k4ap vss 20f
CWK4AN k4an vss 20f
* 10 fF on each branch's top-plate side
CWK1BP k1bp vss 10f
CWK1BN k1bn vss 10f
CWK6BP k6bp vss 10f
CWK6BN k6bn vss 10f
CWK5BP k5bp vss 10f
CWK5BN k5bn vss 10f
CWK4BP k4bp vss 10f
CWK4BN k4bn vss 10f
.ends biquad

* Unit-plate arrays (top plate first). One instance a plate, no m=, so each plate is drawn and draws
* its own mismatch.
* Cu = 0.25 pF: cap_cmim 12.86 um square, 1.5 fF/um^2 * 165.4 um^2 + 40 aF/um * 51.4 um
.subckt bq_cu4 top bot
XU1 top bot cap_cmim w=12.86u l=12.86u
XU2 top bot cap_cmim w=12.86u l=12.86u
XU3 top bot cap_cmim w=12.86u l=12.86u
XU4 top bot cap_cmim w=12.86u l=12.86u
.ends bq_cu4

.subckt bq_cu21 top bot
XA1 top bot bq_cu4
XA2 top bot bq_cu4
XA3 top bot bq_cu4
XA4 top bot bq_cu4
XA5 top bot bq_cu4
XU1 top bot cap_cmim w=12.86u l=12.86u   $ 5 x 4 + 1 = 21 Cu
.ends bq_cu21

.subckt bq_cu45 top bot
XA1  top bot bq_cu4
XA2  top bot bq_cu4
XA3  top bot bq_cu4
XA4  top bot bq_cu4
XA5  top bot bq_cu4
XA6  top bot bq_cu4
XA7  top bot bq_cu4
XA8  top bot bq_cu4
XA9  top bot bq_cu4
XA10 top bot bq_cu4
XA11 top bot bq_cu4
XU1  top bot cap_cmim w=12.86u l=12.86u  $ 11 x 4 + 1 = 45 Cu
.ends bq_cu45
