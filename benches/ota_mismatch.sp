* Beglif OTA supply error under mismatch: one OTA and its bias, the input common mode moving with the supply
* The OTA as in benches/ota_ac.sp (DC feedback through 1e12 H, output common mode held at vcm by a DC servo
* on x1.cmc, clock frozen in p1, 3 pF a side), but its input common mode driven at kcm volts per volt of
* supply through 1 F, as the filter moves OTA1's (0.72 V/V: the sensor's common mode is quiet and C1, C6
* are referenced to VCM = VDD/2). Run 1: 1 V AC on the supply (acs), the differential output and input.
* Run 2: 1 V differential AC at the inputs (acd), the gain. Figures at 10 kHz, the psrr bench's ripple:
*   e_re, e_im: the supply's error referred to the input, e = v_od,1 / A - v_id,1, V per V of supply
.param kcm=0.72
.param acs=1
.param acd=0
.include $ROOT/spice/bias.spice
.option rshunt=1e12

Vdd vdd 0 dc {vdd} ac {acs}
Iref iref 0 10u
Rref iref 0 10meg
Xb iref vbp vbpc vbnc vbn vcmfb vcm vdd 0 bias

* clock frozen in p1, the switch gates on the supply that drives them
Vp1 p1 vdd 0
Vp2b p2b vdd 0
Vp1b p1b 0 0
Vp2 p2 0 0

X1 inp inn outp outn p1 p1b p2 p2b vcm vcmfb vbp vbpc vbnc vbn vdd 0 ota

* DC feedback, open at AC
Lfbp outn fbp 1e12
Vfbp inp fbp 0
Lfbn outp fbn 1e12
Vfbn inn fbn 0
* AC drive through 1 F: common mode kcm per volt of supply (run 1), 1 V differential (run 2)
Vacp acp 0 dc 0 ac {kcm*acs + acd/2}
Vacn acn 0 dc 0 ac {kcm*acs - acd/2}
Cacp acp inp 1
Cacn acn inn 1
* output common-mode servo, DC only
Ecm cmd 0 vol='v(vcmfb) + 5*((v(outp)+v(outn))/2 - v(vcm))'
Lcm cmd x1.cmc 1e12
CLp outp 0 3p
CLn outn 0 3p
.nodeset v(outp)={vdd/2} v(outn)={vdd/2} v(inp)={vdd/2} v(inn)={vdd/2}

.control
set num_threads=1
op
write op.raw all
ac lin 1 10k 10k
let vod = v(outp) - v(outn)
let vid = v(inp) - v(inn)
alterparam acs=0
alterparam acd=1
reset
ac lin 1 10k 10k
let a = (v(outp) - v(outn)) / (v(inp) - v(inn))
let e = ac1.vod / a - ac1.vid
let e_re = real(e)
let e_im = imag(e)
print e_re e_im
.endc
.end
