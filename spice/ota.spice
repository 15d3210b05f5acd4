* Folded-cascode OTA with switched-capacitor CMFB

.subckt ota inp inn outp outn p1 p1b p2 p2b vcm vcmfb vbp vbpc vbnc vbn vdd vss

* ---- input pair and tail. The OTA draws 200 uA at tt; its CMFB draws no static current.
* 50 uA each, moderate inversion (6.25 uA per 15 um finger, gm/Id about 15 at tt). L = 1.4u: the pair's
* threshold moves with its source (body effect) and that move depends on L, so a length draw turns the
* input common mode's 0.72 V per volt of supply into a differential error: 200 uV/V at 1 sigma for each
* half at L = 0.7u, 34 at 1.4u, 15 at 2u (make ota-mismatch: the OTA alone, one device's draw at a
* time); 1.4u takes most of it at half of 2u's area. Eight fingers each, drawn in two rows ABBA over
* BAAB with a dummy gate abutted at each row end
XMIP fn inp tail vss sg13_hv_nmos w=120u l=1.4u ng=8
XMIN fp inn tail vss sg13_hv_nmos w=120u l=1.4u ng=8
* tail 100 uA: ten bias-unit NMOS (5u/1u at 10 uA) under ten cascode units (10u/1u), gates from the
* replica's vbn and vbnc (bias.spice), so the tail copies the replica device for device. Without the
* cascode the tail current moves with the input common mode, and with the supply, and the pair's gm with
* it: the sinks' and fold sources' mismatch, referred to the input through gm ratios, then moves
* with the supply (70 and 22 uV/V at 1 sigma, 17 and 8 with the cascode, make ota-mismatch). VDS - VDSAT
* of each is 0.12 to 0.13 V at ss_cold, as for the sinks
XMT tc vbn vss vss sg13_hv_nmos w=50u l=1u ng=10
XMTC tail vbnc tc vss sg13_hv_nmos w=100u l=1u ng=10

* ---- PMOS fold current sources, 100 uA each: ten bias units (12u/1u at 10 uA)
XMPSN fn vbp vdd vdd sg13_hv_pmos w=120u l=1u ng=10
XMPSP fp vbp vdd vdd sg13_hv_pmos w=120u l=1u ng=10
* ---- PMOS cascodes, 50 uA each: five bias units (10u/0.5u at 10 uA); short L keeps the fold pole high.
* 50 uA a side is also the slew current of each output (folded cascode: +-I_branch)
XMPCN outn vbpc fn vdd sg13_hv_pmos w=50u l=0.5u ng=5
XMPCP outp vbpc fp vdd sg13_hv_pmos w=50u l=0.5u ng=5

* ---- NMOS cascodes, 50 uA each: five bias units (10u/1u at 10 uA); L = 1u for gm*ro (the
* NMOS side sets the output resistance: about 90 against 50 at L = 0.5u)
XMNCN outn vbnc sn vss sg13_hv_nmos w=50u l=1u ng=5
XMNCP outp vbnc sp vss sg13_hv_nmos w=50u l=1u ng=5
* ---- CMFB-controlled sinks, 50 uA each: five bias units (5u/1u at 10 uA), gate cmc ~ vcmfb. The bias
* block's vcmfb is the gate voltage these sinks need for nominal current.
XMSN sn cmc vss vss sg13_hv_nmos w=25u l=1u ng=5
XMSP sp cmc vss vss sg13_hv_nmos w=25u l=1u ng=5

* ---- CMFB sense caps: 250 fF each, about twice the cmc gate load (about 130 fF) so the CM loop
* keeps most of its gain; top plate (PLUS) on cmc, bottom plate (MINUS, the larger parasitic)
* on the driven output
XCSN cmc outn cap_cmim w=12.8u l=12.8u
XCSP cmc outp cap_cmim w=12.8u l=12.8u

* ---- refresh caps, 152 fF each (Cr/Cs = 0.6: the CM error falls to about 0.67 of itself each
* half period, calc, counting half the cmc gate load beside each Cs). Each set holds vcm - vcmfb and is
* placed across (out, cmc) in the other phase, so the common mode is refreshed every half period and
* settles where v(out) - v(cmc) = vcm - vcmfb on every Cs: the output common mode is vcm when the
* sinks need exactly vcmfb.
* set A: charged in p1 between vcm (bottom) and vcmfb (top), across outX/cmc in p2
XCRAN ran_t ran_b cap_cmim w=10u l=10u
XCRAP rap_t rap_b cap_cmim w=10u l=10u
* set B: charged in p2, across outX/cmc in p1
XCRBN rbn_t rbn_b cap_cmim w=10u l=10u
XCRBP rbp_t rbp_b cap_cmim w=10u l=10u

* ---- CMFB switches. Bottom plates swing with the outputs (VCM +-0.5 V): transmission gates,
* minimum devices (charge injection is common mode only and small against 152 fF).
* Top plates sit near vcmfb (~0.8-1.0 V): NMOS alone conducts well there with its gate at VDD.
* set A, phase p1: to vcm / vcmfb
XSA1NN ran_b p1 vcm vss sg13_hv_nmos w=0.6u l=0.45u
XSA1NP ran_b p1b vcm vdd sg13_hv_pmos w=1.2u l=0.4u
XSA1PN rap_b p1 vcm vss sg13_hv_nmos w=0.6u l=0.45u
XSA1PP rap_b p1b vcm vdd sg13_hv_pmos w=1.2u l=0.4u
XSA1TN ran_t p1 vcmfb vss sg13_hv_nmos w=0.6u l=0.45u
XSA1TP rap_t p1 vcmfb vss sg13_hv_nmos w=0.6u l=0.45u
* set A, phase p2: across output / cmc
XSA2NN ran_b p2 outn vss sg13_hv_nmos w=0.6u l=0.45u
XSA2NP ran_b p2b outn vdd sg13_hv_pmos w=1.2u l=0.4u
XSA2PN rap_b p2 outp vss sg13_hv_nmos w=0.6u l=0.45u
XSA2PP rap_b p2b outp vdd sg13_hv_pmos w=1.2u l=0.4u
XSA2TN ran_t p2 cmc vss sg13_hv_nmos w=0.6u l=0.45u
XSA2TP rap_t p2 cmc vss sg13_hv_nmos w=0.6u l=0.45u
* set B, phase p2: to vcm / vcmfb
XSB2NN rbn_b p2 vcm vss sg13_hv_nmos w=0.6u l=0.45u
XSB2NP rbn_b p2b vcm vdd sg13_hv_pmos w=1.2u l=0.4u
XSB2PN rbp_b p2 vcm vss sg13_hv_nmos w=0.6u l=0.45u
XSB2PP rbp_b p2b vcm vdd sg13_hv_pmos w=1.2u l=0.4u
XSB2TN rbn_t p2 vcmfb vss sg13_hv_nmos w=0.6u l=0.45u
XSB2TP rbp_t p2 vcmfb vss sg13_hv_nmos w=0.6u l=0.45u
* set B, phase p1: across output / cmc
XSB1NN rbn_b p1 outn vss sg13_hv_nmos w=0.6u l=0.45u
XSB1NP rbn_b p1b outn vdd sg13_hv_pmos w=1.2u l=0.4u
XSB1PN rbp_b p1 outp vss sg13_hv_nmos w=0.6u l=0.45u
XSB1PP rbp_b p1b outp vdd sg13_hv_pmos w=1.2u l=0.4u
XSB1TN rbn_t p1 cmc vss sg13_hv_nmos w=0.6u l=0.45u
XSB1TP rbp_t p1 cmc vss sg13_hv_nmos w=0.6u l=0.45u

.ends ota
