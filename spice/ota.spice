* Folded-cascode OTA with switched-capacitor CMFB

.subckt ota inp inn outp outn p1 p1b p2 p2b vcm vcmfb vbp vbpc vbnc vbn vdd vss
* 200 uA at tt; the CMFB draws no static current

* Input pair, 50 uA each, moderate inversion: 6.25 uA a 15 um finger, gm/Id about 15 at tt.
* Make L 1.4u, so that a length draw adds only 34 uV/V a half at 1 sigma to the supply error
* (design notes, "Input pair length").
* Eight fingers each, ABBA over BAAB in two rows with a dummy gate abutted at each row end.
XMIP fn inp tail vss sg13_hv_nmos w=120u l=1.4u ng=8
XMIN fp inn tail vss sg13_hv_nmos w=120u l=1.4u ng=8
* Tail, 100 uA: ten bias units (5u/1u at 10 uA) under ten cascode units (10u/1u), gates on vbn and vbnc,
* so the tail copies the bias block's replica device for device.
* Cascode the tail, to hold the pair's gm against the supply (design notes, "Tail cascode").
XMT tc vbn vss vss sg13_hv_nmos w=50u l=1u ng=10
XMTC tail vbnc tc vss sg13_hv_nmos w=100u l=1u ng=10

* PMOS fold sources, 100 uA each: ten bias units (12u/1u at 10 uA)
XMPSN fn vbp vdd vdd sg13_hv_pmos w=120u l=1u ng=10
XMPSP fp vbp vdd vdd sg13_hv_pmos w=120u l=1u ng=10
* PMOS cascodes, 50 uA each, the slew current of each output: five bias units (10u/0.5u at 10 uA).
* Short L keeps the fold pole high.
XMPCN outn vbpc fn vdd sg13_hv_pmos w=50u l=0.5u ng=5
XMPCP outp vbpc fp vdd sg13_hv_pmos w=50u l=0.5u ng=5

* NMOS cascodes, 50 uA each: five bias units (10u/1u at 10 uA).
* L = 1u: the NMOS side sets the output resistance (gm ro about 90, against 50 at 0.5u).
XMNCN outn vbnc sn vss sg13_hv_nmos w=50u l=1u ng=5
XMNCP outp vbnc sp vss sg13_hv_nmos w=50u l=1u ng=5
* CMFB-controlled sinks, 50 uA each: five bias units (5u/1u at 10 uA); vcmfb is their gate at that current
XMSN sn cmc vss vss sg13_hv_nmos w=25u l=1u ng=5
XMSP sp cmc vss vss sg13_hv_nmos w=25u l=1u ng=5

* CMFB sense caps, 250 fF each: twice the cmc gate load (about 130 fF), so the CM loop keeps most of its gain.
* Top plate on cmc, bottom plate (the larger parasitic) on the driven output.
XCSN cmc outn cap_cmim w=12.8u l=12.8u
XCSP cmc outp cap_cmim w=12.8u l=12.8u

* Refresh caps, 152 fF each (Cr/Cs = 0.6, design notes, "Common-mode feedback"). Each set holds
* vcm - vcmfb in one phase and stands across (out, cmc) in the other.
* set A: charged in p1 between vcm (bottom) and vcmfb (top), across outX/cmc in p2
XCRAN ran_t ran_b cap_cmim w=10u l=10u
XCRAP rap_t rap_b cap_cmim w=10u l=10u
* set B: charged in p2, across outX/cmc in p1
XCRBN rbn_t rbn_b cap_cmim w=10u l=10u
XCRBP rbp_t rbp_b cap_cmim w=10u l=10u

* CMFB switches, minimum size: their charge is common mode and small against 152 fF.
* Bottom plates swing with the outputs (VCM +- 0.5 V): transmission gates.
* Top plates sit near vcmfb (0.8 to 1.0 V), where an NMOS with its gate at VDD conducts well alone.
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
