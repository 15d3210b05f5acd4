* Beglif OTA supply sensitivity: two OTAs, each with its own mismatch draw, on one bias block
*
* For the model's supply coupling (psrr bench, post script psrr.py). Each OTA as in benches/ota_ac.sp: open
* loop at AC, each output fed back to the opposite input through 1e12 H at DC, its output common mode held
* at vcm by a bench servo on its CMFB control net (DC only), the clock frozen in phase 1 with the switch
* gates on the supply that drives them, 3 pF a side. The OTAs, the bias block and the gate levels share
* one supply. Run 1: 1 V AC on the supply, the differential output of each OTA. Run 2: 1 V differential AC
* at both OTAs' inputs, their gains. Figures at 10 kHz, real and imaginary parts of each ratio
* (e_k = output in run 1 / gain in run 2: the supply's error at OTA k's input, per volt):
*   e1_re, e1_im, e2_re, e2_im
.param vdd=3.3
.param acs=1
.param acd=0
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27
.include ../spice/ota.spice
.include ../spice/bias.spice
.option rshunt=1e12

Vdd vdd 0 dc {vdd} ac {acs}
Iref iref 0 10u
Rref iref 0 10meg
Xb iref vbp vbpc vbnc vbn vcmfb vcm vdd 0 bias

* clock frozen in p1: p1 and p2b at the supply, p1b and p2 at ground
Vp1 p1 vdd 0
Vp2b p2b vdd 0
Vp1b p1b 0 0
Vp2 p2 0 0

X1 i1p i1n o1p o1n p1 p1b p2 p2b vcm vcmfb vbp vbpc vbnc vbn vdd 0 ota
X2 i2p i2n o2p o2n p1 p1b p2 p2b vcm vcmfb vbp vbpc vbnc vbn vdd 0 ota

* DC feedback, open at AC
L1p o1n f1p 1e12
V1p i1p f1p 0
L1n o1p f1n 1e12
V1n i1n f1n 0
L2p o2n f2p 1e12
V2p i2p f2p 0
L2n o2p f2n 1e12
V2n i2n f2n 0
* AC drive, differential, through 1 F (run 2)
Vacp acp vcm dc 0 ac {acd/2}
Vacn acn vcm dc 0 ac {acd/2} 180
C1p acp i1p 1
C1n acn i1n 1
C2p acp i2p 1
C2n acn i2n 1
* output common-mode servos, DC only
E1cm c1 0 vol='v(vcmfb) + 5*((v(o1p)+v(o1n))/2 - v(vcm))'
L1cm c1 x1.cmc 1e12
E2cm c2 0 vol='v(vcmfb) + 5*((v(o2p)+v(o2n))/2 - v(vcm))'
L2cm c2 x2.cmc 1e12
* loads
CL1p o1p 0 3p
CL1n o1n 0 3p
CL2p o2p 0 3p
CL2n o2n 0 3p

* Start the operating point with every OTA port at VCM. Without it, ff at -40 C with one mismatch draw found
* no operating point.
.nodeset v(o1p)={vdd/2} v(o1n)={vdd/2} v(o2p)={vdd/2} v(o2n)={vdd/2}
.nodeset v(i1p)={vdd/2} v(i1n)={vdd/2} v(i2p)={vdd/2} v(i2n)={vdd/2}

.control
set num_threads=1
op
ac lin 1 10k 10k
let s1 = v(o1p) - v(o1n)
let s2 = v(o2p) - v(o2n)
alterparam acs=0
alterparam acd=1
reset
ac lin 1 10k 10k
let e1 = ac1.s1 / ((v(o1p) - v(o1n)) / (v(i1p) - v(i1n)))
let e2 = ac1.s2 / ((v(o2p) - v(o2n)) / (v(i2p) - v(i2n)))
let e1_re = real(e1)
let e1_im = imag(e1)
let e2_re = real(e2)
let e2_im = imag(e2)
print e1_re e1_im e2_re e2_im
.endc
.end
