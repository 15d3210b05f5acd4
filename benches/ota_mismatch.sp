* Beglif OTA supply error under mismatch: one OTA and its bias, the input common mode moving with the supply
* The fixture of benches/ota_fixture/, the outputs at VCM (vod = 0), and the input common mode driven at kcm
* volts per volt of supply, as the filter moves OTA1's (0.72 V/V: the sensor's common mode is quiet and C1, C6
* are referenced to VCM = VDD/2). Run 1: 1 V AC on the supply (acs), the differential output and input.
* Run 2: 1 V differential AC at the inputs (acd), the gain. Figures at 10 kHz, the psrr bench's ripple:
*   e_re, e_im: the supply's error referred to the input, e = v_od,1 / A - v_id,1, V per V of supply
.param kcm=0.72
.param acs=1
.param acd=0
.param vod=0
.include $ROOT/spice/bias.spice

Vdd vdd 0 dc {vdd} ac {acs}
* the chip's bias generator sinks 10 uA out of iref
Iref iref 0 10u
.include $ROOT/benches/ota_fixture/bias.spice

* clock frozen in p1, the switch gates on the supply that drives them
Vp1 p1 vdd 0
Vp2b p2b vdd 0
Vp1b p1b 0 0
Vp2 p2 0 0

X1 inp inn outp outn p1 p1b p2 p2b vcm vcmfb vbp vbpc vbnc vbn vdd 0 ota
.include $ROOT/benches/ota_fixture/feedback.spice

* AC drive: common mode kcm per volt of supply (run 1), 1 V differential (run 2)
Vacp acp 0 dc 0 ac {kcm*acs + acd/2}
Vacn acn 0 dc 0 ac {kcm*acs - acd/2}
.include $ROOT/benches/ota_fixture/load.spice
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
