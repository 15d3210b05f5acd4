* Folded-cascode OTA with switched-capacitor CMFB

.subckt ota inp inn outp outn p1 p1b p2 p2b vcm vcmfb vbp vbpc vbnc vbn vdd vss

* ---- input pair and tail. The OTA draws 200 uA at tt; its CMFB draws no static current.
* 50 uA each, moderate inversion (12.5 uA per 15 um finger, gm/Id about 15 at tt, 12 at ss_hot);
* L = 0.7u for output resistance at the fold node (the pair's ro loads it). Four fingers each, drawn
* as one common-centroid row ABBAABBA with a dummy at each end
XMIP fn inp tail vss sg13_hv_nmos w=60u l=0.7u ng=4
XMIN fp inn tail vss sg13_hv_nmos w=60u l=0.7u ng=4
* tail 100 uA: ten bias-unit NMOS (5u/1u at 10 uA each) in parallel, gate from the replica vbn
XMT tail vbn vss vss sg13_hv_nmos w=50u l=1u ng=10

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
